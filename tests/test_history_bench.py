"""Threshold history bench on a behavioural comparator"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches" / "flash_comparator"))
import history  # noqa: E402

CASES = ROOT / "tests" / "cases" / "history"


STEADY = '{"threshold_mv": 0.3, "state": {"h": 0.0, "m": 0.0}}\n'


def signoff_tree(folder, history_v, offset_v=0.3e-3, swing=1.0, steady=STEADY):
    """A signoff spec folder for tt, tap 0 whose extracted netlist is the behavioural
    comparator, with the noise bench's settled state; returns the spec folder."""
    spec = folder / "spec"
    run = spec / "noise" / "tt_tap_0"
    run.mkdir(parents=True)
    (run / "header.spice").write_text((CASES / "header.spice").read_text())
    cells = (CASES / "behavioural.spice").read_text()
    for name, value in (("HISTORY", history_v), ("OFFSET", offset_v), ("SWING", swing)):
        cells = cells.replace(name, f"{value!r}")
    (run / "cells.spice").write_text(cells)
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("")
    if steady is not None:
        (run / "steady.json").write_text(steady)
    return spec


def pending(folder, *rows):
    path = folder / "pending"
    path.write_text("# open items\nflash_comparator:spec:noise    2107 uV\n" + "".join(f"{row}\n" for row in rows))
    return path


def run(folder, spec, pending_path):
    return history.main(["--signoff", str(spec), "--out", str(folder / "out"), "--pending", str(pending_path),
                         "--points", "tt/0"])


@pytest.mark.parametrize("history_v, expected", [(0.07e-3, 0.07), (-0.07e-3, -0.07)],
                         ids=["ones_above", "zeros_above"])
def test_history_within_the_budget_in_both_orders(tmp_path, capsys, history_v, expected):
    spec = signoff_tree(tmp_path, history_v)
    assert run(tmp_path, spec, pending(tmp_path)) == 0
    printed = capsys.readouterr().out
    print(printed)
    # each threshold resolved to 20 uV, so the history holds within 20 uV
    line = next(line for line in printed.splitlines() if line.startswith("history: tt, tap 0"))
    measured = float(line.rsplit("history ", 1)[1].split()[0]) * 1e-3
    assert measured == pytest.approx(expected, abs=0.02)
    # the zero-code threshold of 0.3 mV lies between the two
    ones = float(line.split("after two ones ")[1].split()[0])
    zeros = float(line.split("after two zeros ")[1].split()[0])
    assert ones - zeros == pytest.approx(measured, abs=2e-4)
    assert (ones + zeros) / 2 == pytest.approx(0.3, abs=0.02)


@pytest.mark.parametrize("history_v", [0.13e-3, -0.13e-3], ids=["ones_above", "zeros_above"])
def test_history_past_the_budget_fails_unless_listed(tmp_path, capsys, history_v):
    spec = signoff_tree(tmp_path, history_v)
    assert run(tmp_path, spec, pending(tmp_path)) == 1
    assert "past the budget of 0.1 mV, and signoff/pending does not list history:flash_comparator:tt/0" \
        in capsys.readouterr().err
    listed = pending(tmp_path, "history:flash_comparator:tt/0    130 uV against 100 uV")
    assert run(tmp_path, spec, listed) == 0


def test_listed_point_within_the_budget_fails(tmp_path, capsys):
    spec = signoff_tree(tmp_path, 0.0)
    listed = pending(tmp_path, "history:flash_comparator:tt/0    130 uV against 100 uV")
    assert run(tmp_path, spec, listed) == 1
    assert "within the budget of 0.1 mV, yet signoff/pending lists" in capsys.readouterr().err


def test_undecided_comparator_fails(tmp_path, capsys):
    # outputs that never pass VDD/2 decide nothing
    spec = signoff_tree(tmp_path, 0.0, swing=0.45)
    assert run(tmp_path, spec, pending(tmp_path)) == 1
    assert "no decision in clock period 1" in capsys.readouterr().err


def test_threshold_outside_the_search_fails(tmp_path, capsys):
    # a comparator whose threshold lies 20 mV from the settled one never gives a zero there
    spec = signoff_tree(tmp_path, 0.0, offset_v=-20e-3)
    assert run(tmp_path, spec, pending(tmp_path)) == 1
    assert "no threshold within 16 mV of the zero-code threshold" in capsys.readouterr().err


@pytest.mark.parametrize("steady, words", [
    (None, "steady.json is missing"),
    ('{"state": {}}\n', "garbled"),
    ('{"threshold_mv": "tenth", "state": {}}\n', "garbled"),
    ('{"threshold_mv": 0.3, "state": {"h": NaN}}\n', "not finite"),
], ids=["missing", "without_threshold", "garbled", "not_finite"])
def test_bad_settled_state_fails(tmp_path, capsys, steady, words):
    spec = signoff_tree(tmp_path, 0.0, steady=steady)
    assert run(tmp_path, spec, pending(tmp_path)) == 1
    assert words in capsys.readouterr().err


def test_search_starts_from_the_settled_state(tmp_path):
    # the behavioural memory holds a one at the start, as the settled state says
    spec = signoff_tree(tmp_path, 0.0, steady='{"threshold_mv": 0.3, "state": {"h": 1.0, "m": 1.0}}\n')
    assert run(tmp_path, spec, pending(tmp_path)) == 0
    deck = (tmp_path / "out" / "tt_tap_0" / "after_ones.sp").read_text()
    assert ".ic v(xdut.h)=1.000000\n" in deck and ".ic v(xdut.m)=1.000000\n" in deck


def test_missing_run_folder_fails(tmp_path, capsys):
    spec = signoff_tree(tmp_path, 0.0)
    (spec / "noise" / "tt_tap_0" / "cells.spice").unlink()
    assert run(tmp_path, spec, pending(tmp_path)) == 1
    assert "cells.spice is missing" in capsys.readouterr().err


def test_netlist_that_ngspice_refuses_fails(tmp_path, capsys):
    spec = signoff_tree(tmp_path, 0.0)
    cells = spec / "noise" / "tt_tap_0" / "cells.spice"
    cells.write_text(cells.read_text().replace("boutn outn vss", "boutn outn"))
    assert run(tmp_path, spec, pending(tmp_path)) == 1
    assert "after_" in capsys.readouterr().err


def test_missing_pending_list_fails(tmp_path, capsys):
    spec = signoff_tree(tmp_path, 0.0)
    assert run(tmp_path, spec, tmp_path / "nothing") == 1
    assert "nothing is missing" in capsys.readouterr().err


def test_garbled_pending_row_fails(tmp_path):
    path = pending(tmp_path, "history:flash_comparator:tt-31    0.2 mV")
    with pytest.raises(history.HistoryError, match="names no corner and tap"):
        history.read_pending(path)


@pytest.mark.parametrize("first, second, expected", [(0.05, -0.12, ("ss", 31)), (-0.12, 0.05, ("tt", 0))])
def test_worst_point_by_magnitude_in_both_orders(first, second, expected):
    results = {("tt", 0): {"history_mv": first}, ("ss", 31): {"history_mv": second}}
    if expected == ("tt", 0):
        results = {("tt", 0): {"history_mv": first}, ("ss", 31): {"history_mv": second}}
    assert history.worst(results) == expected


@pytest.mark.parametrize("value, failing", [(0.1001, True), (0.0999, False), (-0.1001, True), (-0.0999, False)])
def test_budget_just_past_and_just_inside(value, failing):
    problems = history.judge({("ss", 31): {"history_mv": value}}, set())
    assert bool(problems) == failing


def test_bad_point_fails(capsys):
    assert history.main(["--points", "ss/15"]) == 1
    assert "point 'ss/15' names no corner and tap" in capsys.readouterr().err
