"""Hot bench: its judgement, its parsing and a behavioural comparator"""

import csv
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches" / "flash_comparator"))
import hot  # noqa: E402

CASES = ROOT / "tests" / "cases" / "hot"
VDD = 1.32


def levels(high, low):
    """Outputs that give every expected decision with the given high and low levels."""
    return [(high, low) if want == 1 else (low, high) for want in hot.EXPECTED]


def test_full_levels_pass():
    rows = hot.judge(VDD, levels(0.9 * VDD + 1e-3, 0.1 * VDD - 1e-3))
    assert all(row["ok"] for row in rows)
    assert [row["decided"] for row in rows] == list(hot.EXPECTED)


@pytest.mark.parametrize("high, low", [(0.9 * VDD - 1e-3, 0.0), (VDD, 0.1 * VDD + 1e-3)])
def test_levels_just_past_the_bar_fail(high, low):
    rows = hot.judge(VDD, levels(high, low))
    assert not any(row["ok"] for row in rows)
    # the decision is still read, and only the level fails it
    assert [row["decided"] for row in rows] == list(hot.EXPECTED)


@pytest.mark.parametrize("outp, outn, want, decided, ok", [
    (VDD, 0.0, 1, 1, True), (0.0, VDD, 0, 0, True),
    (0.0, VDD, 1, 0, False), (VDD, 0.0, 0, 1, False),
    (0.25, 0.01, 1, None, False), (0.01, 0.25, 0, None, False),
])
def test_each_side(outp, outn, want, decided, ok):
    (row,) = hot.judge(VDD, [(outp, outn)], expected=(want,))
    assert (row["decided"], row["ok"]) == (decided, ok)


def printed(values=None):
    lines = [f"vdd = {VDD}"]
    for k in range(1, 9):
        lines += [f"outp_{k} = 1.3", f"outn_{k} = 0.0"]
    return "\n".join(values or lines) + "\n"


def test_parse_reads_every_decision():
    supply, pairs = hot.parse(printed(), "run.log")
    assert supply == VDD and pairs == [(1.3, 0.0)] * 8


@pytest.mark.parametrize("change, message", [
    (lambda lines: [line for line in lines if not line.startswith("outn_3")], "prints outn_3 0 times"),
    (lambda lines: lines + ["outp_5 = 1.2"], "prints outp_5 2 times"),
    (lambda lines: [line.replace("outp_2 = 1.3", "outp_2 = 1.3x") for line in lines], "outp_2 = 1.3x is not a number"),
    (lambda lines: lines + ["Error: measure  highp  find(AT) : out of interval"], "Error"),
    (lambda lines: ["vdd = 0"] + lines[1:], "is not a supply"),
])
def test_garbled_output_fails(change, message):
    lines = printed().splitlines()
    with pytest.raises(hot.HotError, match=message):
        hot.parse("\n".join(change(lines)) + "\n", "run.log")


def test_missing_netlist_fails(tmp_path, capsys):
    assert hot.main(["--netlist", str(tmp_path / "nothing.spice"), "--out", str(tmp_path / "out")]) == 1
    assert "nothing.spice is missing" in capsys.readouterr().err


def behavioural(folder, level):
    path = folder / "comparator.spice"
    path.write_text((CASES / "behavioural.spice").read_text().replace("LEVEL", f"{level!r}"))
    return path


@pytest.mark.parametrize("level, passes", [(1.0, True), (0.92, True), (0.88, False)])
def test_deck_against_the_hand_calculation(tmp_path, level, passes):
    """The deck on a comparator whose winning output is level x VDD: every decision
    follows the inputs' sign at taps -31 and 31, the outputs read level x 1.32 V and
    0 V, and the bar of 0.9 VDD passes 0.92 and fails 0.88."""
    out = tmp_path / "out"
    status = hot.main(["--netlist", str(behavioural(tmp_path, level)), "--out", str(out),
                       "--taps", "-31", "31", "--jobs", "2"])
    assert status == (0 if passes else 1)
    rows = list(csv.DictReader((out / "decisions.csv").open()))
    assert len(rows) == 16
    for row in rows:
        assert row["decided"] == row["expected"]
        high, low = (row["outp_v"], row["outn_v"]) if row["expected"] == "1" else (row["outn_v"], row["outp_v"])
        assert float(high) == pytest.approx(level * VDD, abs=2e-3)
        assert float(low) == pytest.approx(0.0, abs=2e-3)
        assert row["ok"] == str(int(passes))


def test_missing_kit_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    netlist = behavioural(tmp_path, 1.0)
    assert hot.main(["--netlist", str(netlist), "--out", str(tmp_path / "out"), "--taps", "0"]) == 1
    assert "is not installed under" in capsys.readouterr().err


def test_missing_simulator_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    netlist = behavioural(tmp_path, 1.0)
    assert hot.main(["--netlist", str(netlist), "--out", str(tmp_path / "out"), "--taps", "0"]) == 1
    assert "ngspice did not start" in capsys.readouterr().err
