"""Trim bench and trim transfer on a behavioural comparator"""

import csv
import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import pytest
from decks import run_deck
from PIL import Image

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "flash_comparator" / "trim.sp"
TRANSFER = ROOT / "benches" / "flash_comparator" / "trim_transfer.py"
MODEL = Path(__file__).parent / "cases" / "trim" / "comparator.sp"
LIMIT = 20.0

spec = importlib.util.spec_from_file_location("trim_transfer", TRANSFER)
trim_transfer = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_transfer)


def header(tap=0, offset=0.0, step_up=0.4e-3, step_down=0.4e-3, swap=0, short=0, stuck=0):
    return "\n".join([
        "* trim bench test",
        f".param vdd=1.2 tap={tap} offset={offset} step_up={step_up} step_down={step_down}",
        f".param swap={swap} short={short} stuck={stuck}",
    ])


def run_bench(tmp_path, model=MODEL, codes=None, bench=BENCH, **values):
    body = bench.read_text().split("\n", 1)[1]
    if codes is not None:
        body = trim_transfer.with_codes(body, codes)
    deck = "\n".join([header(**values), f".include {model}", body])
    figures, output = run_deck(tmp_path, deck, ("offset_mv", "up_mv", "down_mv"))
    thresholds = {int(code): float(value) for code, value in
                  re.findall(r"^trim: code (-?\d+) threshold (\S+) mV", output, re.M)}
    return figures, thresholds, output


def resolution(output):
    match = re.search(r"threshold resolution (\S+) mV", output)
    assert match, "the bench states no resolution"
    return float(match.group(1))


@pytest.mark.parametrize("tap", [0, 31])
def test_span_and_offset_found(tmp_path, tap):
    figures, _, output = run_bench(tmp_path, tap=tap, offset=-4.6e-3)
    step = resolution(output)
    assert step <= 0.05
    assert figures["offset_mv"] == pytest.approx(-4.6, abs=step)
    assert figures["up_mv"] == pytest.approx(63*0.4, abs=step)
    assert figures["down_mv"] == pytest.approx(63*0.4, abs=step)


def test_edges_counted(tmp_path):
    _, _, output = run_bench(tmp_path)
    assert "3 codes, 48 clock edges" in output


def test_swapped_sign_bit_gives_negative_figures(tmp_path):
    figures, _, output = run_bench(tmp_path, offset=2e-3, swap=1)
    step = resolution(output)
    assert figures["up_mv"] == pytest.approx(-63*0.4, abs=step)
    assert figures["down_mv"] == pytest.approx(-63*0.4, abs=step)


@pytest.mark.parametrize("step_up, step_down", [(0.5e-3, 0.3e-3), (0.3e-3, 0.5e-3)])
def test_unequal_steps_each_in_its_own_direction(tmp_path, step_up, step_down):
    figures, _, output = run_bench(tmp_path, step_up=step_up, step_down=step_down)
    step = resolution(output)
    assert figures["up_mv"] == pytest.approx(63*step_up*1e3, abs=step)
    assert figures["down_mv"] == pytest.approx(63*step_down*1e3, abs=step)


@pytest.mark.parametrize("name", ["up_mv", "down_mv"])
@pytest.mark.parametrize("span", [19.9, 20.1])
def test_span_just_past_the_limit(tmp_path, name, span):
    steps = {"step_up": 0.4e-3, "step_down": 0.4e-3}
    steps["step_up" if name == "up_mv" else "step_down"] = span*1e-3/63
    figures, _, output = run_bench(tmp_path, offset=-3.3e-3, **steps)
    assert figures[name] == pytest.approx(span, abs=resolution(output))
    assert (figures[name] >= LIMIT) == (span > LIMIT)


@pytest.mark.parametrize("name, steps", [
    ("up_mv", {"step_up": 511e-3/63}),
    ("down_mv", {"step_down": 511e-3/63}),
])
def test_end_code_just_inside_the_search_range(tmp_path, name, steps):
    figures, _, output = run_bench(tmp_path, **steps)
    assert figures[name] == pytest.approx(511.0, abs=resolution(output))


@pytest.mark.parametrize("name, other, steps", [
    ("up_mv", "down_mv", {"step_up": 513e-3/63}),
    ("down_mv", "up_mv", {"step_down": 513e-3/63}),
])
def test_end_code_past_the_search_range_gives_no_figure(tmp_path, name, other, steps):
    figures, _, output = run_bench(tmp_path, **steps)
    assert name not in figures
    assert other in figures and "offset_mv" in figures
    assert "lies at the edge of the search range" in output


@pytest.mark.parametrize("offset", [0.52, -0.52])
def test_zero_code_past_the_search_range_gives_no_figure(tmp_path, offset):
    figures, _, output = run_bench(tmp_path, offset=offset)
    assert figures == {}
    assert "code 0 gives no threshold, because it lies at the edge" in output


def test_comparator_that_never_decides_gives_no_figure(tmp_path):
    figures, _, output = run_bench(tmp_path, stuck=1)
    assert figures == {}
    assert "the comparator did not decide" in output


def test_missing_comparator_gives_no_figure(tmp_path):
    empty = tmp_path / "empty.sp"
    empty.write_text("* no comparator here\n")
    figures, thresholds, _ = run_bench(tmp_path, model=empty)
    assert figures == {}
    assert thresholds == {}


def test_any_list_of_codes(tmp_path):
    codes = [-33, -32, -31, -1, 1, 31, 32, 33]
    figures, thresholds, output = run_bench(tmp_path, codes=codes, offset=1.5e-3,
                                            step_up=0.9e-3, step_down=1.1e-3, short=1.5)
    step = resolution(output)
    assert "8 codes, 128 clock edges" in output
    assert figures == {}
    assert sorted(thresholds) == sorted(codes)
    for code in codes:
        weight = (abs(code) - 1.5*(abs(code) >= 32))*(0.9 if code > 0 else -1.1)
        assert thresholds[code] == pytest.approx(1.5 - weight, abs=step)


def test_deck_needs_exactly_one_code_list():
    deck = BENCH.read_text()
    assert "set codes = ( 5 6 )" in trim_transfer.with_codes(deck, [5, 6])
    with pytest.raises(trim_transfer.TransferError):
        trim_transfer.with_codes(deck.replace("set codes =", "set code ="), [5])
    with pytest.raises(trim_transfer.TransferError):
        trim_transfer.with_codes(deck + "\nset codes = ( 1 )\n", [5])


def linear(step=1.0):
    return {code: -code*step for code in range(-63, 64)}


def test_monotonic_transfer_has_no_step_back():
    transfer = linear()
    transfer[5] = transfer[4]
    transfer[-5] = transfer[-4]
    assert trim_transfer.steps_back(transfer) == {"up": [], "down": []}


@pytest.mark.parametrize("code, after, direction", [(31, 32, "up"), (-31, -32, "down")])
def test_step_back_found_in_its_direction(code, after, direction):
    transfer = linear()
    transfer[after] = transfer[code] + (0.03 if direction == "up" else -0.03)
    found = trim_transfer.steps_back(transfer)
    assert [(a, b) for a, b, _ in found[direction]] == [(code, after)]
    assert found[direction][0][2] == pytest.approx(0.03)
    other = "down" if direction == "up" else "up"
    assert found[other] == []


def test_step_back_at_the_first_code():
    transfer = linear()
    transfer[1] = 0.5
    transfer[-1] = -0.5
    found = trim_transfer.steps_back(transfer)
    assert [(a, b) for a, b, _ in found["up"]] == [(0, 1)]
    assert [(a, b) for a, b, _ in found["down"]] == [(0, -1)]


def signoff_folder(tmp_path, models):
    """Lay out a run folder as signoff leaves it, with a behavioural comparator per tap."""
    folder = tmp_path / "signoff"
    body = BENCH.read_text().split("\n", 1)[1]

    # relax the step limit, which the behavioural comparator does not need
    assert body.count("tran 10p $tstop 0 50p") == 1
    body = body.replace("tran 10p $tstop 0 50p", "tran 10p $tstop 0 1n")
    for tap, values in models.items():
        deck = folder / "spec" / "trim" / f"tt_tap_{tap}"
        deck.mkdir(parents=True)
        (deck / "run.sp").write_text("\n".join([header(tap=tap, **values),
                                                ".include cells.spice", body]))
        (deck / "cells.spice").write_text(MODEL.read_text())
    (folder / "spice").mkdir(parents=True)
    (folder / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    return folder


def run_transfer(tmp_path, folder):
    result = subprocess.run([sys.executable, str(TRANSFER), str(folder),
                             "--csv", str(tmp_path / "out" / "transfer.csv"),
                             "--png", str(tmp_path / "out" / "transfer.png"),
                             "--scratch", str(tmp_path / "scratch")],
                            cwd=ROOT, capture_output=True, text=True, timeout=600)
    print(result.stdout[-3000:])
    print(result.stderr[-3000:])
    return result


def test_transfer_written_with_its_steps_back(tmp_path):
    folder = signoff_folder(tmp_path, {
        0: {"offset": -4.6e-3, "step_up": 1e-3, "step_down": 1.2e-3, "short": 2.5},
        31: {"offset": 3e-3, "step_up": 1.3e-3, "step_down": 0.8e-3},
    })
    result = run_transfer(tmp_path, folder)
    assert result.returncode == 0
    assert "tap 0: code 17 threshold" in result.stdout
    assert "tap 0, up: not monotonic, 1 of 63 steps move back" in result.stdout
    back = {(int(a), int(b)): float(amount) for a, b, amount in
            re.findall(r"code (-?\d+) to (-?\d+) moves back by (\S+) mV", result.stdout)}
    assert sorted(back) == [(-31, -32), (31, 32)]
    assert back[(31, 32)] == pytest.approx(1.5, abs=0.0313)
    assert back[(-31, -32)] == pytest.approx(1.8, abs=0.0313)
    assert "tap 31, up: monotonic over codes 0 to 63" in result.stdout
    assert "tap 31, down: monotonic over codes 0 to -63" in result.stdout

    rows = list(csv.DictReader(open(tmp_path / "out" / "transfer.csv")))
    assert len(rows) == 2*127
    values = {(int(row["tap"]), int(row["code"])): float(row["threshold_mv"]) for row in rows}
    assert values[(0, 0)] == pytest.approx(-4.6, abs=0.02)
    assert values[(0, 63)] == pytest.approx(-4.6 - 60.5, abs=0.02)
    assert values[(31, -63)] == pytest.approx(3 + 63*0.8, abs=0.02)

    # the figure names the script and the decks that made it
    note = Image.open(tmp_path / "out" / "transfer.png").info["Description"]
    assert "trim_transfer.py" in note
    assert str(folder / "spec" / "trim" / "tt_tap_31") in note


def test_transfer_fails_on_a_code_without_threshold(tmp_path):
    folder = signoff_folder(tmp_path, {0: {"step_up": 9e-3}, 31: {}})
    result = run_transfer(tmp_path, folder)
    assert result.returncode != 0
    assert "tap 0 code 63: it lies at the edge of the search range" in result.stderr
    assert "tap 0 code 56:" not in result.stderr
    assert not (tmp_path / "out").exists()


def test_transfer_fails_on_a_missing_deck(tmp_path):
    folder = signoff_folder(tmp_path, {0: {}})
    result = run_transfer(tmp_path, folder)
    assert result.returncode != 0
    assert "tt_tap_31/run.sp is missing" in result.stderr
    assert not (tmp_path / "out").exists()


def test_transfer_fails_on_a_deck_without_a_code_list(tmp_path):
    folder = signoff_folder(tmp_path, {0: {}, 31: {}})
    deck = folder / "spec" / "trim" / "tt_tap_31" / "run.sp"
    deck.write_text(deck.read_text().replace("set codes =", "set code ="))
    result = run_transfer(tmp_path, folder)
    assert result.returncode != 0
    assert "lists of codes" in result.stderr
    assert not (tmp_path / "scratch").exists()


def test_transfer_fails_on_a_missing_comparator(tmp_path):
    folder = signoff_folder(tmp_path, {0: {}, 31: {}})
    (folder / "spec" / "trim" / "tt_tap_0" / "cells.spice").write_text("* no comparator here\n")
    result = run_transfer(tmp_path, folder)
    assert result.returncode != 0
    assert "ngspice failed on tap 0" in result.stderr
    assert not (tmp_path / "out").exists()


def test_transient_that_does_not_pause_gives_no_figure(tmp_path):
    # end the transient before the last pause, as an ignored stop would
    text = BENCH.read_text()
    assert text.count("tran 10p $tstop 0 50p") == 1
    short = tmp_path / "short.sp"
    short.write_text(text.replace("tran 10p $tstop 0 50p", "tran 10p 300n 0 50p"))
    figures, thresholds, output = run_bench(tmp_path, bench=short)
    assert figures == {}
    assert "did not pause" in output
