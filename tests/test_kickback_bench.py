"""Kickback bench on a behavioural comparator"""

import math
import re
import subprocess
import sys
from pathlib import Path

import pytest
from decks import run_deck
from PIL import Image

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "flash_comparator" / "kickback.sp"
MODEL = Path(__file__).parent / "cases" / "kickback" / "comparator.sp"
PLOT = ROOT / "benches" / "flash_comparator" / "plot_kickback.py"
PINS = ("vip", "vin", "vrp", "vrn")
NAMES = ("kick_mv",) + tuple(f"kick_{pin}_mv" for pin in PINS)


def make_deck(tap=0, offset=0.0, currents=(5e-6, 4e-6, 3e-6, 2e-6), factor_pos=1.0, factor_neg=1.0,
              width=1e-9, cpin=0.2e-12, quiet=1.0, clock=None, model=MODEL):
    body = BENCH.read_text().split("\n", 1)[1]
    if clock is not None:
        body, count = re.subn(r"(?m)^vclk .*$", clock, body)
        assert count == 1
    settings = " ".join(f"current_{pin}={current}" for pin, current in zip(PINS, currents))
    return "\n".join([
        "* kickback bench test",
        f".param vdd=1.2 tap={tap} offset={offset} width={width} cpin={cpin} quiet={quiet}",
        f".param {settings} factor_pos={factor_pos} factor_neg={factor_neg}",
        f".include {model}",
        body,
    ])


def run_bench(tmp_path, **settings):
    return run_deck(tmp_path, make_deck(**settings), NAMES)


def pulse_mv(current, width=1e-9, cpin=0.2e-12):
    """Peak of a rectangular current pulse into 1 kOhm parallel to the pin capacitance."""
    resistance = 1e3
    return 1e3 * abs(current) * resistance * (1 - math.exp(-width / (resistance * cpin)))


def test_kick_of_a_known_charge(tmp_path):
    # 8 uA for 1 ns into 1 kOhm and 0.5 pF: 8 mV x (1 - exp(-2)) = 6.917 mV
    figures, _ = run_bench(tmp_path, currents=(8e-6, 2e-6, 3e-6, 4e-6), cpin=0.5e-12)
    expected = pulse_mv(8e-6, cpin=0.5e-12)
    assert expected == pytest.approx(6.917, abs=0.001)
    assert figures["kick_mv"] == pytest.approx(expected, rel=0.05)
    assert figures["kick_vip_mv"] == pytest.approx(expected, rel=0.05)


@pytest.mark.parametrize("tap, offset", [(0, 7.3e-3), (31, -7.3e-3)])
def test_kick_beside_the_threshold_at_both_taps(tmp_path, tap, offset):
    figures, output = run_bench(tmp_path, tap=tap, offset=offset, currents=(2e-6, 3e-6, 4e-6, 1e-6))
    threshold = re.search(r"^kickback: threshold (\S+) mV from the nominal", output, re.M)
    assert float(threshold[1]) == pytest.approx(offset * 1e3, abs=0.05)
    assert figures["kick_mv"] == pytest.approx(pulse_mv(4e-6), rel=0.02)


@pytest.mark.parametrize("currents, worst", [
    ((6e-6, 2e-6, 3e-6, 4e-6), "vip"),
    ((2e-6, 3e-6, 4e-6, 6e-6), "vrn"),
])
def test_worst_pin_is_picked(tmp_path, currents, worst):
    figures, _ = run_bench(tmp_path, currents=currents)
    assert figures["kick_mv"] == pytest.approx(pulse_mv(6e-6), rel=0.02)
    for pin, current in zip(PINS, currents):
        assert figures[f"kick_{pin}_mv"] == pytest.approx(pulse_mv(current), rel=0.02)
    assert figures["kick_mv"] == figures[f"kick_{worst}_mv"]


@pytest.mark.parametrize("factor_pos, factor_neg", [(1.0, 0.6), (0.6, 1.0)])
def test_worse_sign_is_picked(tmp_path, factor_pos, factor_neg):
    figures, _ = run_bench(tmp_path, currents=(5e-6, 2e-6, 3e-6, 4e-6), factor_pos=factor_pos,
                           factor_neg=factor_neg)
    assert figures["kick_mv"] == pytest.approx(pulse_mv(5e-6), rel=0.02)


def test_kick_of_either_polarity_on_every_pin(tmp_path):
    # the same pulse on all four pins is a common-mode kick, which the bench must not cancel
    figures, _ = run_bench(tmp_path, currents=(-4e-6, -4e-6, -4e-6, -4e-6))
    for name in NAMES:
        assert figures[name] == pytest.approx(pulse_mv(4e-6), rel=0.02)


@pytest.mark.parametrize("kick_mv", [5.05, 4.95])
def test_kick_just_either_side_of_the_limit(tmp_path, kick_mv):
    # 1 ns into 1 kOhm and 0.2 pF settles to 99.3 % of I R
    current = kick_mv / pulse_mv(1.0)
    figures, _ = run_bench(tmp_path, currents=(current, 1e-6, 2e-6, 3e-6))
    assert figures["kick_mv"] == pytest.approx(kick_mv, abs=0.02)
    assert (figures["kick_mv"] > 5.0) == (kick_mv > 5.0)


@pytest.mark.parametrize("offset", [78.5e-3, -78.5e-3])
def test_threshold_just_inside_the_search_range(tmp_path, offset):
    figures, _ = run_bench(tmp_path, offset=offset)
    assert figures["kick_mv"] == pytest.approx(pulse_mv(5e-6), rel=0.02)


@pytest.mark.parametrize("offset", [79.5e-3, -79.5e-3])
def test_threshold_past_the_search_range_gives_no_figure(tmp_path, offset):
    figures, output = run_bench(tmp_path, offset=offset)
    assert figures == {}
    assert "kickback: the threshold lies outside the search range" in output


def test_clock_held_low_gives_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, clock="vclk clk 0 0")
    assert figures == {}
    assert "kickback: the clock shows no rising edge in a decision of the threshold search" in output


def test_clock_that_stops_before_the_measured_periods_gives_no_figure(tmp_path):
    # two edges serve each decision of the search and the two warm-up periods
    clock = "vclk clk 0 pulse(0 {vdd} {per/2} 50p 50p {per/2-50p} {per} 2)"
    figures, output = run_bench(tmp_path, clock=clock)
    assert figures == {}
    assert "kickback: the clock shows no rising edge in measured period 2 at +1 mV" in output


def test_comparator_that_never_decides_gives_no_figure(tmp_path):
    figures, output = run_bench(tmp_path, quiet=0.0)
    assert figures == {}
    assert "kickback: the comparator does not decide in the threshold search" in output


def test_comparator_that_stops_deciding_gives_no_figure(tmp_path):
    # the outputs stay low from 40 ns on, before the rising edge of measured period 3
    figures, output = run_bench(tmp_path, quiet=40e-9)
    assert figures == {}
    assert "kickback: the comparator does not decide at +1 mV in measured period 3" in output
    assert "kickback: the comparator does not decide at -1 mV in measured period 3" in output
    assert "measured period 2" not in output


def test_missing_comparator_gives_no_figure(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no comparator here\n")
    figures, output = run_bench(tmp_path, model=empty)
    assert figures == {}
    assert "unknown subckt" in output


def test_garbled_comparator_gives_no_figure(tmp_path):
    garbled = tmp_path / "garbled.sp"
    garbled.write_text(MODEL.read_text().replace(" outp outn vdd vss\n", " outp outn\n", 1))
    figures, output = run_bench(tmp_path, model=garbled)
    assert figures == {}
    assert "Too many parameters for subcircuit" in output


def signoff_folder(tmp_path, **settings):
    """A folder laid out as signoff leaves it, with the behavioural comparator as the cell."""
    folder = tmp_path / "signoff"
    deck = folder / "spec" / "kickback" / "tt_tap_0"
    deck.mkdir(parents=True)
    (deck / "cells.spice").write_text(MODEL.read_text())
    (deck / "run.sp").write_text(make_deck(model="cells.spice", **settings))
    (folder / "spice").mkdir()
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def run_plot(tmp_path, folder):
    out = tmp_path / "kickback_tt.png"
    result = subprocess.run([sys.executable, str(PLOT), str(folder), "--out", str(out)], cwd=ROOT,
                            capture_output=True, text=True, timeout=300)
    print(result.stdout, result.stderr)
    return result, out


def test_plot_of_a_signoff_folder(tmp_path):
    folder = signoff_folder(tmp_path, currents=(2e-6, 3e-6, 6e-6, 4e-6))
    result, out = run_plot(tmp_path, folder)
    assert result.returncode == 0
    assert "plot_kickback: wrote" in result.stdout
    text = Image.open(out).text
    assert text["Software"] == "benches/flash_comparator/plot_kickback.py"
    assert text["Description"] == ("Generated by benches/flash_comparator/plot_kickback.py from the deck "
                                   f"{folder / 'spec' / 'kickback' / 'tt_tap_0' / 'run.sp'}.")


def test_plot_of_a_missing_folder_fails(tmp_path):
    result, out = run_plot(tmp_path, tmp_path / "absent")
    assert result.returncode == 1
    assert "run.sp is missing" in result.stderr
    assert not out.exists()


def test_plot_of_a_deck_without_a_figure_fails(tmp_path):
    folder = signoff_folder(tmp_path, clock="vclk clk 0 0")
    result, out = run_plot(tmp_path, folder)
    assert result.returncode == 1
    assert "the deck printed kick_mv 0 times, not once" in result.stderr
    assert not out.exists()
