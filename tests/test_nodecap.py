"""Node capacitance of the flash comparator"""

import math
import subprocess
from pathlib import Path

import pytest

from dahgm import design, lut, nodecap
from dahgm.cli import main

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "nodecap"
NETS = ["s1", "s2", "cs", "clki", "o1", "o2"]


def test_wiring_sums_every_capacitor_on_each_net():
    # by hand: s1 1 + 2.5 + 0.5, s2 0.5 + 3, cs 2.5 + 0.25
    totals = nodecap.wiring(CASES / "extracted.spice", NETS)
    assert totals["s1"] == pytest.approx(4.0e-15)
    assert totals["s2"] == pytest.approx(3.5e-15)
    assert totals["cs"] == pytest.approx(2.75e-15)
    assert totals["clki"] == pytest.approx(4.0e-15)


@pytest.mark.parametrize("first, second, expected", [(4.0, 3.5, "s1"), (3.5, 4.0, "s2")])
def test_worst_node_in_either_order(first, second, expected):
    assert nodecap.worst({"s1": first, "s2": second}) == (expected, max(first, second))


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "line 6: cannot read the value 'x0.5f'"),
    ("cut_off.spice", "has no .ends"),
    ("absent.spice", "does not exist"),
])
def test_bad_extraction_fails(case, words):
    with pytest.raises(nodecap.NodeCapError, match=words):
        nodecap.wiring(CASES / case, NETS)


def test_device_capacitance_matches_an_ac_run():
    # the tool's sum of the PSP terminal capacitances on s1 against Im(Y)/omega of an AC run at 1 GHz
    found = nodecap.devices(CASES / "one_device.spice", ["s1"], corner="tt")["s1"]
    root = design.kit_root("ihp-sg13g2")
    text = (CASES / "one_device.spice").read_text().replace(
        ".ends flash_comparator", "iprobe 0 s1 dc 0 ac 1u\n.ends flash_comparator")
    deck = "\n".join([
        "* ac check of the node capacitance",
        f".lib {root / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} mos_tt",
        ".temp 27", text,
        "vdd vdd 0 1.2", "vss vss 0 0", "vclk clk 0 0", "vip vip 0 0.6",
        "xdut clk vip 0 0 0 0 0 0 0 0 0 0 outp outn vdd vss flash_comparator",
        ".control", "set num_threads=1", "ac lin 1 1g 1g",
        "let y = 1u / v(xdut.s1)", "print imag(y)", ".endc", ".end"])
    folder = Path(__file__).parent / "cases" / "nodecap"
    import tempfile
    with tempfile.TemporaryDirectory() as scratch:
        (Path(scratch) / "ac.sp").write_text(deck)
        (Path(scratch) / ".spiceinit").write_text(lut.spiceinit(root / "libs.tech" / "ngspice"))
        done = subprocess.run(["ngspice", "-b", "ac.sp"], cwd=scratch, capture_output=True, text=True)
    line = next(line for line in done.stdout.splitlines() if line.strip().startswith("imag(y)"))
    measured = float(line.split("=")[1]) / (2 * math.pi * 1e9)
    print(f"s1: {found * 1e15:.3f} fF from the terminal capacitances, {measured * 1e15:.3f} fF from AC")
    assert found == pytest.approx(measured, rel=0.1)


def design_with_limit(tmp_path, limit):
    text = (ROOT / "designs" / "flash_comparator.toml").read_text()
    path = tmp_path / "flash_comparator.toml"
    path.write_text(text.replace("summing_node_ff = 25", f"summing_node_ff = {limit}"))
    return path


@pytest.mark.parametrize("margin, code", [(0.01, 0), (-0.01, 1)])
def test_summing_node_limit(tmp_path, capsys, margin, code):
    # s1 carries 4 fF of wiring in the case; put the limit 0.01 fF above and below its total
    devices = nodecap.devices(ROOT / "cells" / "flash_comparator.spice", ["s1", "s2"], corner="tt")
    total = (4.0e-15 + devices["s1"]) * 1e15
    design = design_with_limit(tmp_path, round(total + margin, 4))
    result = main(["nodecap", "--design", str(design), "--extracted", str(CASES / "extracted.spice")])
    output = capsys.readouterr()
    assert result == code
    assert ("over the design file's limit" in output.out) == bool(code)


def test_missing_limit_fails(tmp_path, capsys):
    text = (ROOT / "designs" / "flash_comparator.toml").read_text()
    path = tmp_path / "flash_comparator.toml"
    path.write_text(text.replace("summing_node_ff = 25", "summing_node = 25"))
    assert main(["nodecap", "--design", str(path), "--extracted", str(CASES / "extracted.spice")]) == 1
    assert "limits.summing_node_ff" in capsys.readouterr().err
