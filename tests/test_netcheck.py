"""Netlist size check"""

import shutil
from pathlib import Path

import pytest

from dahgm import netcheck
from dahgm.cli import main

CASES = Path(__file__).parent / "cases" / "netlists"
ROOT = Path(__file__).parent.parent


def test_good_netlist_passes():
    devices = netcheck.check(CASES / "good.spice")
    sizes = {name: (width, length, fingers) for name, _model, width, length, fingers in devices}
    assert sizes["xm1"] == pytest.approx((0.15, 0.13, 1))
    assert sizes["xm2"] == pytest.approx((100.0, 100.0, 20))
    assert sizes["xp"] == pytest.approx((4.0, 0.26, 2))
    assert sizes["xq"] == pytest.approx((2.0, 0.26, 1))


@pytest.mark.parametrize("case, words", [
    ("narrow.spice", "w = 0.149 um"),
    ("wide.spice", "w = 100.1 um"),
    ("short.spice", "l = 0.129 um"),
    ("long.spice", "l = 100.1 um"),
    ("metres.spice", r"w = 4e\+06 um"),
    ("unswept.spice", r"xm1: fingers of 0.4 um \(w = 0.4 um, ng = 1\) are not one of the swept widths"),
    ("unswept_fingers.spice", r"xm1: fingers of 0.75 um \(w = 1.5 um, ng = 2\)"),
])
def test_size_just_past_a_bound_fails(case, words):
    with pytest.raises(netcheck.NetlistError, match=words):
        netcheck.check(CASES / case)


@pytest.mark.parametrize("case, words", [
    ("garbled.spice", "not a number"),
    ("truncated.spice", "cut off"),
    ("nosize.spice", "has no l"),
    ("absent.spice", "does not exist"),
    ("fingers.spice", "ng='two', which is not a whole number of fingers"),
])
def test_missing_or_garbled_netlist_fails(case, words):
    with pytest.raises(netcheck.NetlistError, match=words):
        netcheck.check(CASES / case)


def test_command_exit_status(capsys):
    assert main(["check-netlist", str(CASES / "good.spice")]) == 0
    assert main(["check-netlist", str(CASES / "narrow.spice")]) == 1
    assert "0.149" in capsys.readouterr().err


def test_committed_schematic_passes():
    devices = netcheck.check(ROOT / "cells" / "flash_comparator.spice")
    assert len(devices) > 40
