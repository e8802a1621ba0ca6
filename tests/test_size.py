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
                                             r"\(tail_fingers 3, .*\) predicts .*noise_uv"):
        size.size(small(noise_uv=100), DESIGN, TABLES, jobs=1)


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
    choices, result = size.size(data, DESIGN, TABLES, jobs=1, limits=limits)
    assert choices["input_width"] == 0.5
    assert result["energy_fj"][0] > 0 and result["energy_fj"][1] == "ff"


def test_sized_result_is_written(tmp_path):
    path = tmp_path / "sizing.json"
    size.write(path, {"tail_fingers": 3}, {"energy_fj": (200.0, "ff", 31)})
    assert json.loads(path.read_text())["predicted"]["energy_fj"] == {"value": 200.0, "corner": "ff", "tap": 31}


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
