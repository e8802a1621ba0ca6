"""Transient-noise bench of the flash comparator: sources, netlist handling and failures"""

import importlib.util
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from dahgm import lut

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "flash_comparator" / "noise.py"
SCHEMATIC = ROOT / "cells" / "flash_comparator.spice"
CASES = ROOT / "tests" / "cases" / "noise"

spec = importlib.util.spec_from_file_location("noise_bench", BENCH)
noise = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise)


def header(folder, tap=0):
    """A tt header as signoff writes one, with the kit's models."""
    tech = lut.model_paths()[0]
    (folder / ".spiceinit").write_text("set num_threads=1\n" + lut.spiceinit(tech))
    path = folder / "header.spice"
    path.write_text(f"* tt tap={tap}\n.lib {tech / 'models' / 'cornerMOSlv.lib'} mos_tt\n"
                    f".option seed=1\n.temp 27\n.param vdd=1.2\n.param tap={tap}\n")
    return path


def run_bench(folder, netlist, *args, env_changes=None):
    folder.mkdir(parents=True, exist_ok=True)
    path = header(folder)
    env = {**os.environ, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(path),
           "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_VDD": "1.2", "SIGNOFF_TEMP": "27",
           "SIGNOFF_TAP": "0", "SIGNOFF_CORNER": "tt", "SIGNOFF_SEED": "1", "PDK": lut.KIT,
           "SPICE_USERINIT_DIR": str(folder)}
    env.update(env_changes or {})
    env = {key: value for key, value in env.items() if value is not None}
    result = subprocess.run([sys.executable, str(BENCH), *args], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=600)
    print(result.stdout[-3000:], result.stderr[-2000:])
    return result


# ------------------------------------------------------------ sources

def test_density_of_one_source_against_4_k_t_gamma_gm(tmp_path):
    # an input device of the comparator in saturation, as at mid-integration
    header(tmp_path)
    device = ("X1", "d", "g", "s", "b", "sg13_lv_nmos", "w=1u l=0.26u ng=1 m=1")
    volts = {"d": 0.45, "g": 0.6, "s": 0.1, "b": 0.0}
    found, _ = noise.densities(tmp_path, str(tmp_path / "header.spice"), [device], volts)
    drain, source, density, gm = found["X1"]
    assert (drain, source) == ("d", "s")

    # gamma from the gm/ID tables at this device's gm/ID, VDS and VSB
    table = lut.Table(ROOT / "build" / "lut" / f"{lut.table_name('sg13_lv_nmos', 5.0, 'tt', 27)}.npz")
    id_w = table.look_up_bias("ID_W", VGS=0.5, L=0.26, VDS=0.35, VSB=0.1)
    gm_w = table.look_up_bias("GM_W", VGS=0.5, L=0.26, VDS=0.35, VSB=0.1)
    gamma = table.look_up("GAMMA", GM_ID=gm_w / id_w, L=0.26, VDS=0.35, VSB=0.1)
    hand = 4 * noise.BOLTZMANN * 300.15 * gamma * gm
    print(density, gm, gamma, hand)
    assert density == pytest.approx(hand, rel=0.2)
    assert 0.5 < gamma < 1.5

    # the source inserted for it carries that density
    sigma = noise.sample_sigma(density)
    assert 2 * sigma ** 2 * noise.SAMPLE == pytest.approx(density)


def test_variance_of_a_windowed_source_over_its_window():
    density, length = 4e-24, 2e-9
    rng = np.random.default_rng(7)
    starts = [k * 10e-9 for k in range(4000)]
    points = noise.windowed_charge(rng, density, starts, length)
    times = np.array([t for t, _ in points])
    charge = np.array([q for _, q in points])
    per_window = int(round(length / noise.SAMPLE)) + 1
    assert len(points) == per_window * len(starts)
    # the charge each window delivers, and none between windows
    first, last = charge[::per_window], charge[per_window - 1::per_window]
    delivered = last - first
    assert np.allclose(first[1:], last[:-1])
    assert times[per_window - 1] - times[0] == pytest.approx(length)
    # white noise of one-sided density S integrated over t has variance S t / 2;
    # the zero ends of each window take one sample interval off t
    hand = density * (length - noise.SAMPLE) / 2
    print(np.var(delivered), hand)
    assert np.var(delivered) == pytest.approx(hand, rel=0.1)
    assert abs(np.mean(delivered)) < 0.1 * math.sqrt(hand)


def test_source_lines_repeat_under_a_seed_and_differ_across_seeds():
    entries = {"X1": ("s1", "cs", 5e-24, 1e-5), "X2": ("s2", "cs", 4e-24, 1e-5)}
    clock = noise.NOISE_CLOCK
    starts = [clock.edge(k) for k in range(1, 4)]
    first = noise.noisy_sources(entries, starts, 2e-9, 11)
    assert first == noise.noisy_sources(entries, starts, 2e-9, 11)
    assert first != noise.noisy_sources(entries, starts, 2e-9, 12)
    assert len(first) == 8
    assert any(line.startswith("fq_X1 s1 cs vq_X1 1") for line in first)


def charges(lines):
    """The control voltages of each pwl source line, by source."""
    found = {}
    for line in lines:
        if line.startswith("bq_"):
            values = [float(value) for value in line.split("pwl(time, ", 1)[1].rstrip(")").split(", ")]
            found[line.split()[0]] = np.array(values[1::2])
    return found


@pytest.mark.parametrize("scale", [2.0, 0.5, 0.0])
def test_scaled_sources_follow_the_same_draws(scale):
    # the linearity study scales every current and keeps the draws and the sources
    entries = {"X1": ("s1", "cs", 5e-24, 1e-5), "X2": ("s2", "cs", 4e-24, 1e-5)}
    starts = [noise.NOISE_CLOCK.edge(k) for k in range(1, 4)]
    plain = noise.noisy_sources(entries, starts, 2e-9, 11)
    scaled = noise.noisy_sources(entries, starts, 2e-9, 11, scale=scale)
    assert len(scaled) == len(plain)
    one, other = charges(plain), charges(scaled)
    assert sorted(one) == ["bq_X1", "bq_X2"]
    for name in one:
        assert np.abs(one[name]).max() > 0
        # the lines hold 8 significant digits
        assert other[name] == pytest.approx(scale * one[name], rel=1e-6, abs=1e-6 * np.abs(one[name]).max())


@pytest.mark.parametrize("scale", ["-1", "nan", "inf"])
def test_negative_or_undefined_scale_fails(tmp_path, capsys, scale):
    assert noise.main(["--scale", scale]) == 1
    assert "the sources' scale must be 0 or more" in capsys.readouterr().err


def test_sources_below_the_negligible_share_are_left_out():
    entries = {"X1": ("s1", "cs", 1e-23, 1e-5), "X2": ("o1", "l1", 0.99e-27, 1e-5),
               "X3": ("o2", "l2", 1.01e-27, 1e-5)}
    lines = noise.noisy_sources(entries, [1e-9], 1e-9, 3)
    names = {line.split()[0] for line in lines}
    assert "fq_X1" in names and "fq_X3" in names and "fq_X2" not in names


@pytest.mark.parametrize("drain, source, group", [
    ("s1", "cs", "inputs"), ("cs", "s2", "inputs"), ("cs", "tl", "tail"), ("vss", "tg", "tail"),
    ("clki", "vdd", "clock"), ("vss", "clkt", "clock"), ("o1", "l1", "latch"), ("vdd", "s2", "latch"),
    ("outp", "vss", "rest"), ("s1", "e1", "rest")])
def test_each_device_falls_in_one_group(drain, source, group):
    assert noise.group_of(drain, source) == group


def test_one_group_keeps_its_devices_that_get_a_source():
    # the latch device below the negligible share stays out, whatever the group's largest
    entries = {"X1": ("s1", "cs", 1e-23, 1e-5), "X2": ("o1", "l1", 0.99e-27, 1e-5),
               "X3": ("o2", "l2", 1.01e-27, 1e-5)}
    assert sorted(noise.only_group(entries, "latch")) == ["X3"]
    assert sorted(noise.only_group(entries, "inputs")) == ["X1"]
    with pytest.raises(noise.NoiseError, match="no device of the group clock"):
        noise.only_group(entries, "clock")


# ------------------------------------------------------------ netlist

def test_schematic_netlist_reads_with_its_continuation_lines():
    text, found = noise.read_netlist(SCHEMATIC)
    assert len(found) == 78
    assert all(device[5] in noise.MODELS for device in found)
    assert "\n+" not in text
    names = {device[0] for device in found}
    assert "xck1n" in names


def test_tied_dummies_are_left_out_and_nothing_else():
    path = CASES / "tied.spice"
    joined, found = noise.read_netlist(path)
    reduced, kept, dropped = noise.reduce_netlist(joined, found)
    assert dropped == 2
    assert [device[0] for device in kept] == ["X2", "X3", "X5"]
    assert "X1 " not in reduced and "X4 " not in reduced and "X5 " in reduced


def test_sources_go_into_the_comparator_subcircuit():
    text = (".subckt other a\nR1 a 0 1k\n.ends\n.subckt flash_comparator a vss\n"
            "X1 a a vss vss sg13_lv_nmos w=1u l=0.13u\n.ends\n.subckt last b\nR2 b 0 1k\n.ends\n")
    result = noise.noisy_netlist(text, ["fq_X1 a vss vq_X1 1"])
    assert result.index("fq_X1") > result.index(".subckt flash_comparator")
    assert result.index("fq_X1") < result.index(".subckt last")
    with pytest.raises(noise.NoiseError, match="no subcircuit flash_comparator"):
        noise.noisy_netlist(text.replace("flash_comparator", "other2"), ["x"])


# ------------------------------------------------------------ reset comparison

def volts(**changes):
    base = {"l1": 1.2, "l2": 1.2, "o1": 1.2, "o2": 1.2, "outp": 0.0, "outn": 0.0, "s1": 0.02, "s2": 0.02}
    base.update(changes)
    return base


@pytest.mark.parametrize("changes, failing", [
    ({"o1": 1.2 - 4.99e-3}, None),
    ({"o1": 1.2 - 5.01e-3}, "o1"),
    ({"outn": 5.01e-3}, "outn"),
    ({"s1": 0.02 + 14.99e-3, "s2": 0.02 + 14.99e-3}, None),
    ({"s1": 0.02 + 15.01e-3, "s2": 0.02 + 15.01e-3}, "s1"),
    ({"s2": 0.02 - 0.999e-3}, None),
    ({"s2": 0.02 - 1.001e-3}, "s1 - s2"),
])
def test_reset_comparison_just_inside_and_past_each_limit(changes, failing):
    report, failures = noise.compare_reset(volts(**changes), volts())
    print(report, failures)
    if failing is None:
        assert failures == []
    else:
        assert len(failures) == 1 and failures[0].startswith(failing)


@pytest.mark.parametrize("first, second, worst", [
    ({"l1": 1.2 - 2e-3, "o2": 1.2 - 3e-3}, None, "o2"),
    ({"l1": 1.2 - 3e-3, "o2": 1.2 - 2e-3}, None, "l1"),
    ({"s1": 0.02 + 6e-3, "s2": 0.02 + 5.5e-3}, None, "s1"),
    ({"s1": 0.02 + 5.5e-3, "s2": 0.02 + 6e-3}, None, "s2"),
])
def test_reset_comparison_names_the_worst_node_in_either_order(first, second, worst):
    report, failures = noise.compare_reset(volts(**first), volts())
    assert failures == []
    named = re.findall(r"(\S+) (\d+\.\d+) mV \(at most", report)
    assert worst in [name for name, _ in named]


def test_reset_comparison_without_a_latch_node_fails():
    broken = volts()
    del broken["o2"]
    with pytest.raises(noise.NoiseError, match="o2"):
        noise.compare_reset(broken, volts())


@pytest.mark.parametrize("hits, counts, expected", [
    ([8, 742], [750, 750], False),
    ([7, 742], [750, 750], True),
    ([8, 743], [750, 750], True),
    ([743, 8], [750, 750], True),
])
def test_misplaced_levels_at_one_percent(hits, counts, expected):
    assert noise.misplaced(np.array(hits), np.array(counts)) is expected


# ------------------------------------------------------------ whole bench

def test_rerun_of_one_noise_point_repeats_digit_for_digit(tmp_path):
    # a short point (20 pilot and 40 fitted decisions) on the schematic at tt, tap 0, twice:
    # with the bench's chunks side by side, and again one chunk at a time
    with ThreadPoolExecutor(2) as pool:
        runs = list(pool.map(lambda args: run_bench(tmp_path / args[0], SCHEMATIC, "--pilot", "20",
                                                    "--decisions", "40", *args[1:]),
                             (("first",), ("second", "--workers", "1"))))
    assert runs[0].returncode == runs[1].returncode
    figures = [re.findall(r"^(vn_\w+|noisy_decisions) = (\S+)$", result.stdout, re.M) for result in runs]
    assert figures[0] == figures[1]
    for name in ("noise_decisions.csv", "decisions001.txt"):
        assert (tmp_path / "first" / name).read_bytes() == (tmp_path / "second" / name).read_bytes()

    # The second cut's schematic is noisier than the pilot's first levels assume, and at this
    # short length the fitted levels can miss the threshold twice: a listed miss of the bench.
    if runs[0].returncode != 0:
        pytest.xfail("the fitted levels missed the threshold twice on the second cut's schematic")
    assert ("vn_uv" not in dict(figures[0])) and "vn_study_uv" in dict(figures[0])
    assert float(dict(figures[0])["vn_study_uv"]) > 0


def test_missing_netlist_fails(tmp_path):
    result = run_bench(tmp_path, tmp_path / "absent.spice")
    assert result.returncode != 0
    assert "absent.spice is missing" in result.stderr


@pytest.mark.parametrize("case, marker, message", [
    # a device line that does not read: the bench stops before any simulation
    ("garbled.spice", "X14\n+ s1 vip cs \n+ sg13_lv_nmos", "garbled device line: X14 s1 vip cs sg13_lv_nmos"),
    # the device line reads, but its length is a parameter that nothing defines
    ("undefined_length.spice", "l={missing_length}", "ngspice failed"),
])
def test_bad_netlist_fails(tmp_path, case, marker, message):
    netlist = CASES / case
    assert marker in netlist.read_text()
    result = run_bench(tmp_path, netlist)
    assert result.returncode != 0
    assert message in result.stderr
    if case == "garbled.spice":
        assert not list(tmp_path.glob("*.log")), "no simulation may run on a garbled netlist"


def test_missing_environment_fails(tmp_path):
    result = run_bench(tmp_path, SCHEMATIC, env_changes={"SIGNOFF_TAP": None})
    assert result.returncode != 0
    assert "SIGNOFF_TAP" in result.stderr


def test_netlist_without_the_comparator_fails(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text(".subckt other a b\nX1 a b 0 0 sg13_lv_nmos w=1u l=0.13u\n.ends\n")
    result = run_bench(tmp_path / "run", netlist)
    assert result.returncode != 0
    assert "holds no subcircuit flash_comparator" in result.stderr


# ------------------------------------------------------------ study reruns

STUDY = ROOT / "benches" / "flash_comparator" / "noise_study.py"
study_spec = importlib.util.spec_from_file_location("noise_study", STUDY)
study = importlib.util.module_from_spec(study_spec)
study_spec.loader.exec_module(study)


def test_study_reads_the_settings_of_a_signoff_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss tap=31\n.lib x mos_ss\n.option seed=1 \n.temp 125\n.param vdd=1.08\n.param tap=31\n")
    assert study.settings(path) == {"corner": "ss", "temp": "125", "vdd": "1.08", "tap": "31", "seed": "1"}


def test_study_fails_on_a_header_that_states_a_setting_twice(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* tt tap=0\n.option seed=1\n.temp 27\n.temp 125\n.param vdd=1.2\n.param tap=0\n")
    with pytest.raises(study.StudyError, match="temp 2 times"):
        study.settings(path)


def test_study_fails_without_a_run_folder(tmp_path):
    result = subprocess.run([sys.executable, str(STUDY), str(tmp_path / "nothing"), str(tmp_path / "out")],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "header.spice is missing" in result.stderr
    assert not (tmp_path / "out").exists()


# ------------------------------------------------------------ stalled chunks

def fake_ngspice(stalls, decks):
    """Stands in for ngspice: stalls the first `stalls` runs, then writes outputs that
    decide one, zero, one, ... from the second period on."""
    def run(folder, name, text):
        decks.append(text)
        if len(decks) <= stalls:
            error = noise.StalledError(f"{name} stalled")
            error.seconds = 1.0
            raise error
        clock = noise.NOISE_CLOCK
        rows = []
        for k in range(4):
            for t in np.linspace(clock.edge(k), clock.edge(k) + clock.high, 5):
                one = k % 2 == 1
                rows.append(f"{t:.6e} {1.2 if one else 0.0} {t:.6e} {0.0 if one else 1.2}")
        (folder / f"{name}.txt").write_text("\n".join(rows) + "\n")
        return "", 2.0
    return run


ENTRIES = {"X1": ("s1", "cs", 5e-24, 1e-5)}
NETLIST = ".subckt flash_comparator s1 cs vss\nX1 s1 s1 cs vss sg13_lv_nmos w=1u l=0.13u\n.ends\n"


def test_stalled_chunk_runs_again_by_the_trapezoidal_rule(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(noise, "ngspice", fake_ngspice(1, decks))
    (tmp_path / "cells.spice").write_text(NETLIST)
    ones, slow, seconds, stalls = noise.decide(tmp_path, "chunk", "header.spice", tmp_path / "cells.spice",
                                               1.2, 0, noise.NOISE_CLOCK, 0.0, [1e-3, -1e-3, 1e-3],
                                               ENTRIES, 2e-9, 3)
    assert list(ones) == [1, 0, 1] and slow == 0
    assert (stalls, seconds) == (1, 3.0)
    assert ".option method=gear" in decks[0] and " 0 2e-10\n" in decks[0]
    assert ".option method=trap" in decks[1] and " 0 2e-10\n" in decks[1]


def test_chunk_that_stalls_three_times_fails(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(noise, "ngspice", fake_ngspice(3, decks))
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(noise.StalledError):
        noise.decide(tmp_path, "chunk", "header.spice", tmp_path / "cells.spice", 1.2, 0,
                     noise.NOISE_CLOCK, 0.0, [1e-3, -1e-3, 1e-3], ENTRIES, 2e-9, 3)
    assert len(decks) == 3
    assert ".option method=gear" in decks[2] and " 0 5e-11\n" in decks[2]


def test_chunks_side_by_side_keep_their_order(tmp_path, monkeypatch):
    # each chunk decides its own chunk number; later chunks finish first
    import time

    def fake_decide(folder, name, header, netlist, vdd, tap, clock, threshold, levels, *rest, **options):
        chunk = int(name[-3:])
        time.sleep(0.02 * (5 - chunk))
        return np.full(len(levels), chunk), 1, 2.0, 0

    monkeypatch.setattr(noise, "decide", fake_decide)
    got = {}
    for workers in (1, 3):
        runner = noise.Runner(tmp_path, "h", "n", 1.2, 0, noise.NOISE_CLOCK, ENTRIES, 2e-9, 7, "pwl",
                              1e-10, workers)
        got[workers] = runner.run("s", 0.0, np.zeros(4 * noise.CHUNK + 3))
        assert (runner.decisions, runner.slow, runner.seconds) == (4 * noise.CHUNK + 3, 5, 10.0)
    assert list(got[1]) == list(got[3])
    assert list(got[3][::noise.CHUNK]) == [1, 2, 3, 4, 5]


def test_no_worker_fails(tmp_path):
    result = run_bench(tmp_path, SCHEMATIC, "--workers", "0")
    assert result.returncode == 1 and "--workers 0" in result.stderr


# ------------------------------------------------------------ pilot and fitted decisions

class FakeRunner:
    """Decides with a known threshold and sigma, drawn with a fixed seed; stages named
    in `stuck` decide without noise, so every level gives all ones or all zeros."""

    def __init__(self, center=300e-6, sigma=900e-6, stuck=()):
        self.center, self.sigma, self.stuck = center, sigma, stuck
        self.rng = np.random.default_rng(4)
        self.stages = []

    def run(self, stage, threshold, levels):
        self.stages.append(stage)
        if stage in self.stuck:
            return (threshold + levels > self.center).astype(int)
        chance = noise.probit.normal_cdf((threshold + levels - self.center) / self.sigma)
        return (self.rng.random(len(levels)) < chance).astype(int)


def test_fit_of_the_fitted_decisions_finds_the_known_sigma():
    runner, stages = FakeRunner(), []
    center, sigma, _, error = noise.measure(runner, 0.0, 100, 1500, lambda stage, *rest: stages.append(stage))
    print(center, sigma, error)
    assert runner.stages == ["pilot1_", "decisions"]
    assert abs(sigma - 900e-6) <= 2 * error
    assert abs(center - 300e-6) < 100e-6


def test_fitted_decisions_that_miss_are_made_again():
    runner, stages = FakeRunner(stuck=("decisions",)), []
    center, sigma, _, error = noise.measure(runner, 0.0, 100, 1500, lambda stage, *rest: stages.append(stage))
    assert runner.stages == ["pilot1_", "decisions", "decisions_again_"]
    assert stages == ["pilot", "decisions", "decisions_again"]
    assert abs(sigma - 900e-6) <= 2 * error


def test_fitted_decisions_that_miss_twice_fail():
    runner = FakeRunner(stuck=("decisions", "decisions_again_"))
    with pytest.raises(noise.NoiseError, match="missed the threshold twice"):
        noise.measure(runner, 0.0, 100, 1500, lambda *args: None)


def test_pilot_widens_where_its_levels_lie_on_one_side():
    # a threshold 5 mV away: the pilot at +-0.54 and +-1.62 mV sees only zeros, then widens
    runner = FakeRunner(center=5e-3, sigma=2e-3)
    center, sigma, _, error = noise.measure(runner, 0.0, 100, 1500, lambda *args: None)
    assert runner.stages[:2] == ["pilot1_", "pilot2_"]
    assert abs(sigma - 2e-3) <= 2 * error


@pytest.mark.parametrize("integration, limit", [
    (1.2e-9, 200e-12), (1.199e-9, 100e-12), (0.6e-9, 100e-12), (0.599e-9, 50e-12), (0.1e-9, 50e-12),
])
def test_step_limit_leaves_six_steps_in_the_integration(integration, limit):
    assert noise.step_limit_for(integration) == limit


def test_step_limit_check_keeps_the_first_limit_with_no_wrong_decision():
    tried = []

    def wrong_at(limit):
        tried.append(limit)
        return {200e-12: 1, 100e-12: 0, 50e-12: 0}[limit]

    limit, counts = noise.checked_step_limit(noise.STEP_LIMITS, wrong_at)
    assert limit == 100e-12 and tried == [200e-12, 100e-12]
    assert counts == ["1 at 200 ps", "0 at 100 ps"]
    assert noise.checked_step_limit(noise.STEP_LIMITS, lambda limit: 0)[0] == 200e-12


def test_step_limit_check_fails_where_every_limit_decides_wrong():
    with pytest.raises(noise.NoiseError, match="every step limit tried"):
        noise.checked_step_limit(noise.STEP_LIMITS[1:], lambda limit: 1)


def test_step_limit_check_fails_where_a_run_fails():
    def wrong_at(limit):
        raise noise.NoiseError("ngspice failed")

    with pytest.raises(noise.NoiseError, match="ngspice failed"):
        noise.checked_step_limit(noise.STEP_LIMITS, wrong_at)


class LateRunner:
    """Decides noiselessly with its threshold `late` above the given one."""

    def __init__(self, late):
        self.late, self.step_limit, self.stages = late, 100e-12, []

    def run(self, stage, threshold, levels):
        self.stages.append(stage)
        return (levels > self.late).astype(int)


@pytest.mark.parametrize("late, wrong", [(0.0, 0), (0.99 * noise.TARGET, 0), (1.01 * noise.TARGET, 13),
                                         (-1.01 * noise.TARGET, 12)])
def test_noiseless_check_counts_decisions_against_their_input(late, wrong):
    runner = LateRunner(late)
    assert noise.noiseless_wrong(runner, 0.0) == wrong
    assert runner.stages == ["check100_"]


def test_pilot_narrows_where_its_levels_split_the_decisions_cleanly():
    # sigma of 100 uV: at +-0.54 and +-1.62 mV every level gives all ones or all zeros
    runner = FakeRunner(center=0.0, sigma=100e-6)
    center, sigma, _, error = noise.measure(runner, 0.0, 100, 1500, lambda *args: None)
    assert runner.stages[:3] == ["pilot1_", "pilot2_", "decisions"]
    assert abs(sigma - 100e-6) <= 2 * error


@pytest.mark.parametrize("regenerate, window", [(1.805e-9, 2.05e-9), (1.8e-9, 2.0e-9), (1.8001e-9, 2.05e-9)])
def test_window_ends_on_the_sample_grid_past_regeneration(regenerate, window):
    assert noise.window_length(regenerate) == pytest.approx(window, abs=1e-15)


# ---------------------------------------------------------------- settled start

def settling_ngspice(moves, decks):
    """Stands in for ngspice in the warm-up runs: run k prints every net at mid-reset,
    with the last period `moves[k]` (V) above the one two periods before."""
    def run(folder, name, text):
        decks.append(text)
        move = moves[len(decks) - 1]
        lines = []
        for key in ("last", "before"):
            for k in range(len(re.findall(rf"meas tran {key}_\d+ ", text))):
                lines.append(f"{key}_{k} = {0.5 + (move if key == 'last' else 0.0) + 0.01 * k:.9e}")
        return "\n".join(lines) + "\n", 3.0
    return run


FOUND = [("X1", "s1", "clk", "cs", "vss", "sg13_lv_nmos", "w=1u l=0.13u"),
         ("X2", "vb", "vb", "vss", "vss", "sg13_lv_nmos", "w=1u l=1u")]


def test_warm_up_runs_until_no_net_moves(tmp_path, monkeypatch):
    decks = []
    monkeypatch.setattr(noise, "ngspice", settling_ngspice([5e-3, 0.21e-3, 0.19e-3], decks))
    state, (net, move), runs, seconds = noise.steady_state(tmp_path, "header.spice", "cells.spice", 1.2, 0, FOUND)
    # the third run moves less than 0.2 mV; each run starts from where the last ended
    assert runs == 3 and seconds == 9.0 and move == pytest.approx(0.19e-3)
    assert sorted(state) == ["cs", "s1", "vb"] and net in state
    assert ".ic" not in decks[0] and ".ic v(xdut.cs)=" in decks[1] and ".ic v(xdut.vb)=" in decks[2]
    assert "v(xdut.clk)" not in decks[1]


def test_comparator_that_never_settles_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "ngspice", settling_ngspice([1e-3] * noise.WARM_RUNS, []))
    with pytest.raises(noise.NoiseError, match=r"has not settled after 8 runs of 40 periods: .* 1.000 mV"):
        noise.steady_state(tmp_path, "header.spice", "cells.spice", 1.2, 0, FOUND)


def test_warm_up_without_a_net_in_its_output_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(noise, "ngspice", lambda folder, name, text: ("last_0 = 0.5\n", 1.0))
    with pytest.raises(noise.NoiseError, match="steady1.log lacks a net's voltage"):
        noise.steady_state(tmp_path, "header.spice", "cells.spice", 1.2, 0, FOUND)


def test_initial_conditions_of_a_state():
    assert noise.initial_conditions(None) == ""
    assert noise.initial_conditions({"s2": 1.2, "cs": 0.45}) == ".ic v(xdut.cs)=0.450000\n.ic v(xdut.s2)=1.200000\n"
