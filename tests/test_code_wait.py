"""Code-wait study on a behavioural comparator"""

import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches" / "flash_comparator"))
import code_wait  # noqa: E402

CASES = ROOT / "tests" / "cases" / "code_wait"
OFFSET, STEP, TAU = 0.3e-3, 0.5e-3, 50e-9


def signoff_tree(folder, steady='{"threshold_mv": 0.3, "state": {"w": 0.0}}\n'):
    """A signoff spec folder for tt, tap 0 whose extracted netlist is the behavioural
    comparator, with a settled state at the zero code; returns the spec folder."""
    spec = folder / "spec"
    run = spec / "noise" / "tt_tap_0"
    run.mkdir(parents=True)
    (run / "header.spice").write_text((CASES / "header.spice").read_text())
    cells = (CASES / "behavioural.spice").read_text()
    for name, value in (("OFFSET", OFFSET), ("STEP", STEP), ("TAU", TAU)):
        cells = cells.replace(name, f"{value!r}")
    (run / "cells.spice").write_text(cells)
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("")
    if steady is not None:
        (run / "steady.json").write_text(steady)
    return spec


def hand_wait(code, delta):
    """The first decision whose output wakes after the threshold has come within delta
    of its settled value: STEP |code| exp(-t / TAU) < delta. Decision k wakes about
    1.3 ns (2.3 RC of the clock delay) after its edge at 6.25 ns + (k - 1) x 12.5 ns."""
    crossing = TAU * math.log(STEP * abs(code) / delta)
    return math.floor((crossing - 6.25e-9 - 1.3e-9) / 12.5e-9) + 2


@pytest.mark.parametrize("code", [16, -16])
def test_wait_against_the_hand_calculation(tmp_path, code):
    spec = signoff_tree(tmp_path)
    table = tmp_path / "wait.csv"
    assert code_wait.main(["--corners", "tt", "--codes", str(code), "--signoff", str(spec),
                           "--out", str(tmp_path / "out"), "--csv", str(table), "--jobs", "1"]) == 0
    row = next(csv.DictReader(table.open()))
    assert float(row["settled_mv"]) == pytest.approx((OFFSET - STEP * code) * 1e3, abs=0.04)
    # 0.5 mV: the threshold crosses inside decision 11's window; 1 mV: between 8 and 9
    assert (hand_wait(code, 0.5e-3), hand_wait(code, 1e-3)) == (12, 9)
    assert int(row["wait_0.5mv"]) == 12 and int(row["wait_1mv"]) == 9
    waits = [int(row[f"wait_{delta * 1e3:g}mv"]) for delta in code_wait.DELTAS]
    assert waits == sorted(waits, reverse=True)


def test_missing_settled_state_fails(tmp_path, capsys):
    spec = signoff_tree(tmp_path, steady=None)
    assert code_wait.main(["--corners", "tt", "--codes", "16", "--signoff", str(spec),
                           "--out", str(tmp_path / "out"), "--csv", str(tmp_path / "wait.csv")]) == 1
    assert "steady.json is missing" in capsys.readouterr().err
    assert not (tmp_path / "wait.csv").exists()


def test_code_outside_the_range_fails(tmp_path, capsys):
    assert code_wait.main(["--codes", "64", "--signoff", str(tmp_path), "--csv", str(tmp_path / "w.csv")]) == 1
    assert "code 64 lies outside -63 to 63" in capsys.readouterr().err


@pytest.mark.parametrize("code, pins", [
    (0, [0, 0, 0, 0, 0, 0, 0]), (1, [1, 0, 0, 0, 0, 0, 1]), (-1, [0, 0, 0, 0, 0, 0, 1]),
    (63, [1, 1, 1, 1, 1, 1, 1]), (-40, [0, 1, 0, 1, 0, 0, 0]),
])
def test_code_pins(code, pins):
    assert [level for _, level in code_wait.code_pins(code)] == pins


@pytest.mark.parametrize("ones, expected, first", [
    ([1] * 20, 1, 1),
    ([0, 0, 1] + [1] * 17, 1, 3),
    ([0] * 4 + [1] * 16, 1, 5),          # the last 16 agree: just reached
    ([0] * 5 + [1] * 15, 1, None),       # one decision short of 16
    ([1] * 19 + [0], 1, None),
    ([1, 0] * 10, 0, None),
])
def test_settled_from_needs_the_last_sixteen_decisions(ones, expected, first):
    assert code_wait.settled_from(ones, expected) == first


def test_settled_from_fails_on_too_few_decisions():
    with pytest.raises(code_wait.WaitError, match="not more than 16"):
        code_wait.settled_from([1] * 16, 1)


@pytest.mark.parametrize("above, below, wait", [(3, 7, 7), (7, 3, 7), (None, 3, None), (3, None, None)])
def test_wait_is_the_later_side_in_either_order(above, below, wait):
    assert code_wait.wait_of(above, below) == wait


def test_decisions_of_a_garbled_or_short_waveform_fail():
    with pytest.raises(code_wait.WaitError, match="3 columns, not 4"):
        code_wait.read_decisions(np.zeros((10, 3)), 4, "x.txt")
    time_axis = np.linspace(0, 20e-9, 200)
    data = np.column_stack([time_axis, np.zeros(200), time_axis, np.zeros(200)])
    with pytest.raises(code_wait.WaitError, match="stops before decision 2"):
        code_wait.read_decisions(data, 4, "x.txt")


def test_threshold_lines_of_another_code_or_count_fail():
    lines = "".join(f"trim: code 16 threshold {value} mV\n" for value in (-7.6, -7.7, -7.7))
    with pytest.raises(code_wait.WaitError, match=r"codes \(16 16 16\), not 4 at code 16"):
        code_wait.last_threshold(lines, 16, "x.log")
    lines += "trim: code 15 threshold -7.7 mV\n"
    with pytest.raises(code_wait.WaitError, match=r"codes \(16 16 16 15\)"):
        code_wait.last_threshold(lines, 16, "x.log")
    assert code_wait.last_threshold(lines.replace("code 15", "code 16"), 16, "x.log") == pytest.approx(-7.7e-3)
