"""Sizing of the flash comparator from its targets"""

import copy
import json
import shutil
from pathlib import Path

import pytest

from dahgm import cli, design, size

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "flash_comparator.toml"
TABLES = ROOT / "build" / "lut"


def small(**targets):
    """The design with two candidates (input fingers of 0.5 and 1 um) and some targets changed."""
    data = design.load_flash_comparator(DESIGN)
    data["choices"] = {"tail_fingers": [3], "tail_length": [0.5], "input_width": [0.5, 1.0]}
    for name, sized in targets.items():
        data["targets"][name] = {"limit": data["targets"][name]["limit"], "sized": sized}
    return data


def test_infeasible_targets_fail_with_the_best_point():
    # a noise of 100 uV with an energy of 135 fJ
    with pytest.raises(size.SizeError, match=r"no candidate meets every target; the best "
                                             r"\(the design file's sizes\) predicts .*noise_uv"):
        size.size(small(noise_uv=100), DESIGN, TABLES, jobs=1)


def two_candidates(tmp_path):
    """A copy of the design file whose choices give two candidates besides its own sizes."""
    text = DESIGN.read_text()
    for name, values in (("tail_fingers", "[3]"), ("tail_length", "[0.5]"), ("input_width", "[0.5, 2.0]")):
        old = next(line for line in text.splitlines() if line.startswith(f"{name} = "))
        text = text.replace(old, f"{name} = {values}")
    path = tmp_path / "flash_comparator.toml"
    path.write_text(text)
    return str(path)


def test_infeasible_targets_write_nothing_without_best(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    status = cli.main(["size", "flash_comparator", "--tables", str(TABLES), "--out", str(out), "--jobs", "2",
                       "--design", two_candidates(tmp_path)])
    assert status == 1
    assert "no candidate meets every target" in capsys.readouterr().err
    assert not out.exists()


def test_best_writes_the_best_point_marked_as_short(tmp_path, capsys):
    out = tmp_path / "sizing.json"
    status = cli.main(["size", "flash_comparator", "--tables", str(TABLES), "--out", str(out), "--jobs", "2",
                       "--design", two_candidates(tmp_path), "--best"])
    assert status == 0
    assert "NO CANDIDATE MEETS EVERY TARGET" in capsys.readouterr().out
    written = json.loads(out.read_text())
    assert written["meets_targets"] is False
    # the generators read it as they read any sizing
    data = design.load_sizing(out)
    assert data["device"]["input_p"] == {"kind": "nmos", "w": 1.0, "l": 0.26, "fingers": 1, "units": 4}
    assert data["device"]["tail"]["fingers"] == written["device"]["tail"]["fingers"]


@pytest.mark.parametrize("order", [(0.5, 1.0), (1.0, 0.5)])
def test_feasible_targets_choose_the_least_energy(tmp_path, order):
    # loose limits and targets, in a limits file of the test's own, that both candidates
    # meet; the narrower input devices take less energy
    data = small()
    data["choices"]["input_width"] = list(order)
    loose = {name: 1e6 if sense == "max" else 1e-6 for name, (sense, _) in size.TARGETS.items()}
    data["targets"] = {name: {"limit": limit, "sized": limit / 10 if limit > 1 else limit * 10}
                       for name, limit in loose.items()}
    rows = [(spec, sense, loose[name]) for name, specs in size.SPEC_ROWS.items() for spec in specs
            for sense in [size.TARGETS[name][0]]]
    limits = tmp_path / "limits.toml"
    limits.write_text("".join(f"[[spec]]\nname = '{spec}'\n{sense} = {value}\n" for spec, sense, value in rows))
    chosen = size.size(data, DESIGN, TABLES, jobs=1, limits=limits)
    assert chosen.meets and chosen.label.endswith("input_width 0.5")
    assert chosen.design["device"]["input_n"]["w"] == 0.5
    assert chosen.result["energy_fj"][0] > 0 and chosen.result["energy_fj"][1] == "ff"


def test_sized_result_is_written(tmp_path):
    path = tmp_path / "sizing.json"
    data = design.load_flash_comparator(DESIGN)
    chosen = size.Chosen(size.candidate(data, 2, 1.0, 0.5), "tail_fingers 2", {"energy_fj": (200.0, "ff", 31)},
                         True, "least energy")
    size.write(path, chosen, {"energy_fj": 135.0}, data, DESIGN)
    written = json.loads(path.read_text())
    assert written["predicted"]["energy_fj"] == {"value": 200.0, "corner": "ff", "tap": 31}
    assert written["meets_targets"] is True
    assert written["device"]["tail"] == {"kind": "nmos", "w": 0.5, "l": 1.0, "fingers": 2, "units": 1}
    assert written["device"]["reference_p"]["w"] == 0.5


def test_a_size_off_the_grid_is_not_written(tmp_path):
    path = tmp_path / "sizing.json"
    data = design.load_flash_comparator(DESIGN)
    chosen = size.Chosen(size.candidate(data, 2, 0.502, 0.5), "tail_length 0.502", {}, True, "least energy")
    with pytest.raises(size.SizeError, match=r"device.tail.l = 0.502 um is off the 5 nm drawing grid"):
        size.write(path, chosen, {}, data, DESIGN)
    assert not path.exists()
    data["choices"]["tail_length"] = [0.5, 0.502]
    with pytest.raises(design.DesignError, match=r"choices.tail_length 0.502 um is off the 5 nm drawing grid"):
        size.read_choices(data, DESIGN)


def figures_of(**rows):
    """Figures of one candidate: every sized row at 1 (trim at 100) unless named."""
    result = {name: (100.0 if sense == "min" else 1.0, "tt", 0) for name, (sense, _) in size.TARGETS.items()}
    result.update({name: (value, "tt", 0) for name, value in rows.items()})
    return result


@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_short_of_every_target_the_choice_is_no_worse_than_the_design_files(order):
    # candidate 0 is the design file's sizes; candidate A has less noise but more kickback,
    # so it is not taken however small its shortfall; candidate B is better on noise and
    # no worse elsewhere, so it is
    targets = {name: 0.5 if sense == "max" else 200.0 for name, (sense, _) in size.TARGETS.items()}
    reference = figures_of(noise_uv=3.0, kickback_mv=2.0)
    worse_kick = figures_of(noise_uv=1.0, kickback_mv=2.1)
    better = figures_of(noise_uv=2.5, kickback_mv=2.0)
    results = [reference, None, None]
    results[order[0]], results[order[1]] = worse_kick, better
    index, why = size.choose(results, targets)
    assert index == order[1]
    assert "no worse than the design file's sizes" in why
    # with only the candidate that trades kickback for noise, the design file's sizes stay
    index, _ = size.choose([reference, worse_kick], targets)
    assert index == 0


@pytest.mark.parametrize("name, value, kept", [
    ("kickback_mv", 2.0, True), ("kickback_mv", 2.001, False),   # a largest row just past the reference
    ("trim_mv", 100.0, True), ("trim_mv", 99.9, False),          # a least row just past the reference
])
def test_no_worse_just_past_the_reference(name, value, kept):
    reference = figures_of(kickback_mv=2.0)
    assert size.no_worse(figures_of(**{"kickback_mv": 2.0, name: value}), reference) == kept


@pytest.mark.parametrize("change, message", [
    (lambda t: t.pop("noise_uv"), r"targets.noise_uv must be a table with limit and sized, got None"),
    (lambda t: t.update(noise_uv={"limit": 600}), r"targets.noise_uv must be a table with limit and sized"),
    (lambda t: t.update(noise_uv={"limit": 600, "sized": "540"}), r"targets.noise_uv.sized must be a positive"),
    (lambda t: t.update(noise_uv={"limit": 600, "sized": 601}), r"targets.noise_uv.sized = 601 leaves no margin"),
    (lambda t: t.update(trim_mv={"limit": 20, "sized": 19.9}), r"targets.trim_mv.sized = 19.9 leaves no margin"),
    (lambda t: t.update(speed={"limit": 1, "sized": 1}), r"unknown targets speed"),
    (lambda t: t.update(energy_fj={"limit": 160, "sized": 135}),
     r"targets.energy_fj.limit = 160 is not the specification's 150"),
    (lambda t: t.update(trim_mv={"limit": 19, "sized": 30}), r"targets.trim_mv.limit = 19 is not the specification's 20"),
])
def test_bad_targets_are_named(change, message):
    data = design.load_flash_comparator(DESIGN)
    change(data["targets"])
    with pytest.raises(design.DesignError, match=message):
        size.read_targets(data, DESIGN)


def test_missing_choices_and_bad_widths_are_named():
    data = design.load_flash_comparator(DESIGN)
    broken = copy.deepcopy(data)
    del broken["choices"]
    with pytest.raises(design.DesignError, match=r"\[choices\] is missing"):
        size.read_choices(broken, DESIGN)
    data["choices"]["input_width"] = [0.7]
    with pytest.raises(design.DesignError, match=r"choices.input_width 0.7 um is not a swept finger width"):
        size.read_choices(data, DESIGN)


def test_missing_table_fails_with_its_name(tmp_path, capsys):
    tables = tmp_path / "lut"
    shutil.copytree(TABLES, tables)
    (tables / "sg13_lv_nmos_w0.5-ss-125C.npz").unlink()
    status = cli.main(["size", "flash_comparator", "--tables", str(tables), "--out", str(tmp_path / "s.json"),
                       "--jobs", "1"])
    assert status == 1
    assert "sg13_lv_nmos_w0.5-ss-125C" in capsys.readouterr().err
    assert not (tmp_path / "s.json").exists()


class FakeModel:
    """Stands in for the second-cut model: each figure from a table by corner and tap."""
    values = {}

    def __init__(self, data, corner, root):
        self.corner = corner

    def figure(self, row, tap):
        return self.values.get((row, self.corner, tap), 1.0)

    def decision_time(self, tap):
        return self.figure("decision_time_ns", tap) * 1e-9

    def energy(self, tap):
        return self.figure("energy_fj", tap) * 1e-15

    def noise(self, tap):
        return self.figure("noise_uv", tap) * 1e-6

    def kickback(self, tap):
        return self.figure("kickback_mv", tap) * 1e-3

    def trim_range(self, tap):
        value = self.figure("trim_mv", tap) * 1e-3
        return {"trim_up": value, "trim_down": value}


@pytest.mark.parametrize("first, second", [(0.3, 0.2), (0.2, 0.3)])
def test_figures_keep_the_worst_point_in_either_order(monkeypatch, first, second):
    # the largest decision time at ss, and the smallest trim range over every point,
    # where every point not named gives 1
    monkeypatch.setattr(size.second_cut, "SecondCut", FakeModel)
    monkeypatch.setattr(FakeModel, "values", {
        ("decision_time_ns", "ss", 0): 10 * first, ("decision_time_ns", "ss", 31): 10 * second,
        ("trim_mv", "tt", 0): first, ("trim_mv", "ff", 31): second})
    result = size.figures((None, TABLES))
    value, corner, tap = result["decision_time_ns"]
    assert value == pytest.approx(3.0) and (corner, tap) == ("ss", 0 if first > second else 31)
    value, corner, tap = result["trim_mv"]
    assert value == pytest.approx(0.2) and (corner, tap) == (("ff", 31) if first > second else ("tt", 0))


@pytest.mark.parametrize("name, target, value, misses", [
    ("noise_uv", 540.0, 540.0, False), ("noise_uv", 540.0, 540.1, True),   # a largest target
    ("trim_mv", 30.0, 30.0, False), ("trim_mv", 30.0, 29.9, True),         # a least target
])
def test_shortfall_just_past_a_target(name, target, value, misses):
    result = {row: (1.0, "tt", 0) for row in size.TARGETS}
    result[name] = (value, "ss", 31)
    targets = {row: 2.0 if sense == "max" else 0.5 for row, (sense, _) in size.TARGETS.items()}
    targets[name] = target
    assert (size.shortfall(result, targets) > 0) == misses


@pytest.mark.parametrize("text, message", [
    (None, "cannot read the specification's limits"),
    ("[[spec]]\nname = 'energy'\n", "give no single max for decision_time_ns"),
    ("not toml [", "cannot read the specification's limits"),
])
def test_missing_or_garbled_limits_fail(tmp_path, text, message):
    limits = tmp_path / "limits.toml"
    if text is not None:
        limits.write_text(text)
    with pytest.raises(design.DesignError, match=message):
        size.read_targets(design.load_flash_comparator(DESIGN), DESIGN, limits)


def test_unequal_trim_limits_fail(tmp_path):
    text = size.LIMITS.read_text().replace('name = "trim_down"\nfigure = "trim.down_mv"\nmin = 20',
                                           'name = "trim_down"\nfigure = "trim.down_mv"\nmin = 25')
    assert "min = 25" in text
    (tmp_path / "limits.toml").write_text(text)
    with pytest.raises(design.DesignError, match="give no single min for trim_mv"):
        size.read_targets(design.load_flash_comparator(DESIGN), DESIGN, tmp_path / "limits.toml")
