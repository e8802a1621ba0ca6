"""Decision bench on a behavioural comparator"""

from pathlib import Path

import pytest
from decks import bench_deck, run_deck

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "flash_comparator" / "decision.sp"
MODEL = Path(__file__).parent / "cases" / "decision" / "comparator.sp"


def run_bench(tmp_path, tap=0, offset=0.0, delay_pos=1e-9, delay_neg=1e-9,
              current_pos=10e-6, current_neg=10e-6, stuck=0, model=MODEL):
    deck = bench_deck("decision bench test", [
        f".param vdd=1.2 tap={tap} offset={offset} delay_pos={delay_pos} delay_neg={delay_neg}",
        f".param current_pos={current_pos} current_neg={current_neg} stuck={stuck}",
    ], model, BENCH)
    return run_deck(tmp_path, deck, ("offset_mv", "tdec_ns", "energy_fj"))


def test_threshold_and_delay_found(tmp_path):
    figures, _ = run_bench(tmp_path, offset=7.3e-3, delay_pos=1.2e-9, delay_neg=1.5e-9)
    assert figures["offset_mv"] == pytest.approx(7.3, abs=0.05)
    assert figures["tdec_ns"] == pytest.approx(1.5, abs=0.01)


def test_worst_delay_in_either_order(tmp_path):
    figures, _ = run_bench(tmp_path, delay_pos=1.5e-9, delay_neg=1.2e-9)
    assert figures["tdec_ns"] == pytest.approx(1.5, abs=0.01)


@pytest.mark.parametrize("current_pos, current_neg", [(10e-6, 20e-6), (20e-6, 10e-6)])
def test_energy_is_the_larger_charge_times_vdd(tmp_path, current_pos, current_neg):
    figures, _ = run_bench(tmp_path, current_pos=current_pos, current_neg=current_neg)
    # one output is high for 6.25 ns of the period: 20 uA x 6.25 ns x 1.2 V
    assert figures["energy_fj"] == pytest.approx(150.0, rel=0.02)


def test_threshold_at_tap_31(tmp_path):
    figures, _ = run_bench(tmp_path, tap=31, offset=-5e-3)
    assert figures["offset_mv"] == pytest.approx(-5.0, abs=0.05)


@pytest.mark.parametrize("offset", [78.5e-3, -78.5e-3])
def test_threshold_just_inside_the_search_range(tmp_path, offset):
    figures, _ = run_bench(tmp_path, offset=offset)
    assert figures["offset_mv"] == pytest.approx(offset * 1e3, abs=0.05)


@pytest.mark.parametrize("offset", [79.5e-3, -79.5e-3])
def test_threshold_past_the_search_range_gives_no_figure(tmp_path, offset):
    figures, output = run_bench(tmp_path, offset=offset)
    assert figures == {}
    assert "outside the search range" in output


def test_comparator_that_never_decides_gives_no_figure(tmp_path):
    figures, _ = run_bench(tmp_path, stuck=1)
    assert "tdec_ns" not in figures
    assert "energy_fj" not in figures


def test_missing_comparator_gives_no_figure(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no comparator here\n")
    figures, _ = run_bench(tmp_path, model=empty)
    assert figures == {}
