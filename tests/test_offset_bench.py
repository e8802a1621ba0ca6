"""Offset bench on a behavioural comparator"""

import re
from pathlib import Path

import pytest
from decks import bench_deck, run_deck

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "flash_comparator" / "offset.sp"
MODEL = Path(__file__).parent / "cases" / "offset" / "comparator.sp"
SETTLING = Path(__file__).parent / "cases" / "offset" / "settling.sp"
FIGURES = ("residual_mv", "bracket_mv", "trim_code", "clipped", "decisions", "periods")
SETTLE = 8


def run_bench(tmp_path, offset, step=1e-3, tap=0, sense=1, stuck=0, model=MODEL, bench=BENCH, settle=None,
              extra=""):
    deck = bench_deck("offset bench test", [
        f".param vdd=1.2 tap={tap} offset={offset} step={step} sense={sense} stuck={stuck} {extra}",
    ], model, bench)
    # set the settling count as signoff does, by a later .param
    if settle is not None:
        assert deck.count("\n.end\n") == 1
        deck = deck.replace("\n.end\n", f"\n.param settle={settle}\n.end\n")
    return run_deck(tmp_path, deck, FIGURES)


def run_settling(tmp_path, offset, lag, settle=None):
    return run_bench(tmp_path, offset, model=SETTLING, settle=settle, extra=f"lag={lag}")


def assert_residual(figures, expected_mv):
    # the printed residual is the middle of a bracket that holds the true one
    assert abs(figures["residual_mv"] - expected_mv) <= figures["bracket_mv"] + 1e-9
    assert figures["bracket_mv"] < 0.016


def expected_periods(figures, settle, neighbours=2):
    """Periods of a search from its decisions: warm-up, six code steps, settling at
    each neighbour and again at the last for its second reading, one period a trial."""
    trials = figures["decisions"] - 7 - (neighbours + 1)
    return (2 * settle + 2) + 6 * settle + (neighbours + 1) * settle + trials


@pytest.mark.parametrize("offset, code, residual", [
    (7.3e-3, 7, 0.3),
    (7.7e-3, 8, -0.3),
    (-7.3e-3, -7, -0.3),
    (-7.7e-3, -8, 0.3),
    (62.6e-3, 63, -0.4),
    (-62.6e-3, -63, 0.4),
])
def test_nearer_code_and_its_residual(tmp_path, offset, code, residual):
    figures, _ = run_bench(tmp_path, offset)
    assert figures["trim_code"] == code
    assert figures["clipped"] == 0
    assert_residual(figures, residual)
    assert abs(figures["residual_mv"]) <= 0.5


def test_search_at_tap_31(tmp_path):
    figures, _ = run_bench(tmp_path, 7.3e-3, tap=31)
    assert figures["trim_code"] == 7
    assert_residual(figures, 0.3)


def test_decisions_and_periods_counted(tmp_path):
    figures, output = run_bench(tmp_path, 21.45e-3)
    assert figures["trim_code"] == 21
    assert len(re.findall(r"^peakp\s*=", output, re.M)) == figures["decisions"]
    assert figures["periods"] == expected_periods(figures, SETTLE)
    # Each bracket starts 0.1 mV past the nominal input. Code 21 (0.45 mV)
    # closes in one trial and bisects in five, code 22 (0.55 mV) in two and six,
    # and code 21, read last, is read a second time.
    assert figures["decisions"] == 7 + 2 + 6 + 8 + 1 + 6


@pytest.mark.parametrize("settle", [1, 7])
def test_later_parameter_sets_the_settling_count(tmp_path, settle):
    figures, _ = run_bench(tmp_path, 7.3e-3, settle=settle)
    assert figures["trim_code"] == 7
    assert_residual(figures, 0.3)
    assert figures["periods"] == expected_periods(figures, settle)


@pytest.mark.parametrize("offset, code, residual", [
    (63.6e-3, 63, 0.6),
    (-63.6e-3, -63, -0.6),
])
def test_offset_just_past_the_trim_range_is_clipped(tmp_path, offset, code, residual):
    figures, _ = run_bench(tmp_path, offset)
    assert figures["trim_code"] == code
    assert figures["clipped"] == 1
    assert_residual(figures, residual)
    # only the end code is measured
    assert figures["periods"] == expected_periods(figures, SETTLE, neighbours=1)


def test_offset_far_past_the_trim_range_keeps_its_residual(tmp_path):
    figures, _ = run_bench(tmp_path, 103e-3)
    assert figures["trim_code"] == 63
    assert figures["clipped"] == 1
    assert abs(figures["residual_mv"] - 40.0) <= figures["bracket_mv"]
    assert figures["residual_mv"] > 30


def test_swapped_sign_bit_leaves_a_large_residual(tmp_path):
    figures, _ = run_bench(tmp_path, 7.3e-3, sense=-1)
    assert figures["clipped"] == 1
    assert abs(figures["residual_mv"]) > 30


def test_threshold_beyond_the_supply_gives_no_figure(tmp_path):
    # a 3 V step leaves both neighbours 1.5 V away, past the gallop's end at the supply
    figures, output = run_bench(tmp_path, 1.5, step=3.0)
    assert figures == {}
    assert "lies more than 1200 mV" in output


def test_comparator_that_never_decides_gives_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, 7.3e-3, stuck=1)
    assert figures == {}
    assert "no decision" in output


def test_missing_comparator_gives_no_figure(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no comparator here\n")
    figures, _ = run_bench(tmp_path, 7.3e-3, model=empty)
    assert figures == {}


def test_transient_that_does_not_pause_gives_no_figure(tmp_path):
    # end the transient before the last pause, as an ignored stop would
    text = BENCH.read_text()
    assert text.count("tran 10p $tstop 0 50p") == 1
    short = tmp_path / "short.sp"
    short.write_text(text.replace("tran 10p $tstop 0 50p", "tran 10p 500n 0 50p"))
    figures, output = run_bench(tmp_path, 7.3e-3, bench=short)
    assert figures == {}
    assert "did not pause" in output


def test_search_past_the_period_cap_gives_no_figure(tmp_path):
    text = BENCH.read_text()
    assert text.count("let value = 11*$settle + 150") == 1
    capped = tmp_path / "capped.sp"
    capped.write_text(text.replace("let value = 11*$settle + 150", "let value = 11*$settle + 10"))
    figures, output = run_bench(tmp_path, 7.3e-3, bench=capped)
    assert figures == {}
    assert "the search needs more than 98 clock periods" in output


@pytest.mark.parametrize("settle, words", [
    (2.5, "is not a whole number of clock periods"),
    (0, "is less than one clock period"),
])
def test_bad_settling_count_gives_no_figure(tmp_path, settle, words):
    figures, output = run_bench(tmp_path, 7.3e-3, settle=settle)
    assert figures == {}
    assert words in output


@pytest.mark.parametrize("offset, code, residual", [(7.3e-3, 7, 0.3), (-7.7e-3, -8, 0.3)])
def test_threshold_that_settles_within_the_count(tmp_path, offset, code, residual):
    # a lag of 0.3 periods leaves e^-13 of a code step after four periods
    figures, _ = run_settling(tmp_path, offset, lag=0.3)
    assert figures["trim_code"] == code
    assert figures["clipped"] == 0
    assert_residual(figures, residual)


def test_threshold_just_across_the_nominal_one_on_a_second_reading(tmp_path):
    # The code search reads code 7 before it has settled, and its neighbour
    # reading finds the threshold 20 uV on the other side of the nominal one.
    figures, _ = run_settling(tmp_path, 6.98e-3, lag=1)
    assert figures["trim_code"] == 7
    assert_residual(figures, -0.02)


def test_threshold_still_moving_fails_a_second_reading(tmp_path):
    # after a lag of eight periods a threshold read six periods after its code change still moves
    figures, output = run_settling(tmp_path, 7.3e-3, lag=8)
    assert figures == {}
    assert re.search(r"^offset: the threshold at code \d+ (crossed the nominal one|moved) by more than 0\.1 mV "
                     r"on a second reading", output, re.M)


def test_slow_threshold_passes_with_a_longer_settling_count(tmp_path):
    figures, _ = run_settling(tmp_path, 7.3e-3, lag=8, settle=40)
    assert figures["trim_code"] == 7
    assert_residual(figures, 0.3)
    assert figures["periods"] == expected_periods(figures, 40)


def test_threshold_far_from_settled_fails_on_a_second_reading(tmp_path):
    # a lag of 30 periods turns the code search's decisions
    figures, output = run_settling(tmp_path, 7.3e-3, lag=30)
    assert figures == {}
    assert "crossed the nominal one by more than 0.1 mV on a second reading" in output


def test_settling_comparator_without_its_lag_gives_no_figure(tmp_path):
    figures, _ = run_bench(tmp_path, 7.3e-3, model=SETTLING)
    assert figures == {}


def test_garbled_settling_count_gives_no_figure(tmp_path):
    figures, _ = run_settling(tmp_path, 7.3e-3, lag=0.3, settle="four")
    assert figures == {}
