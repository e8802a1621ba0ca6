"""Offset bench on a behavioural comparator"""

import re
from pathlib import Path

import pytest
from decks import bench_deck, run_deck

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "flash_comparator" / "offset.sp"
MODEL = Path(__file__).parent / "cases" / "offset" / "comparator.sp"
FIGURES = ("residual_mv", "bracket_mv", "trim_code", "clipped", "decisions")


def run_bench(tmp_path, offset, step=1e-3, tap=0, sense=1, stuck=0, model=MODEL, bench=BENCH):
    deck = bench_deck("offset bench test", [
        f".param vdd=1.2 tap={tap} offset={offset} step={step} sense={sense} stuck={stuck}",
    ], model, bench)
    return run_deck(tmp_path, deck, FIGURES)


def assert_residual(figures, expected_mv):
    # the printed residual is the middle of a bracket that holds the true one
    assert abs(figures["residual_mv"] - expected_mv) <= figures["bracket_mv"] + 1e-9
    assert figures["bracket_mv"] < 0.05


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


def test_search_stays_within_15_decisions(tmp_path):
    figures, output = run_bench(tmp_path, 21.45e-3)
    assert figures["decisions"] <= 15
    assert len(re.findall(r"^peakp\s*=", output, re.M)) == figures["decisions"] - 1


@pytest.mark.parametrize("offset, code, residual", [
    (63.6e-3, 63, 0.6),
    (-63.6e-3, -63, -0.6),
])
def test_offset_just_past_the_trim_range_is_clipped(tmp_path, offset, code, residual):
    figures, _ = run_bench(tmp_path, offset)
    assert figures["trim_code"] == code
    assert figures["clipped"] == 1
    assert_residual(figures, residual)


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


def test_threshold_beyond_reach_gives_no_figure(tmp_path):
    # a 600 mV step leaves both neighbours 300 mV away, past what 7 probes reach
    figures, output = run_bench(tmp_path, 0.3, step=0.6)
    assert "residual_mv" not in figures
    assert "lies more than" in output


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
    assert text.count("tran 10p 200n 0 50p") == 1
    short = tmp_path / "short.sp"
    short.write_text(text.replace("tran 10p 200n 0 50p", "tran 10p 100n 0 50p"))
    figures, output = run_bench(tmp_path, 7.3e-3, bench=short)
    assert figures == {}
    assert "did not pause" in output
