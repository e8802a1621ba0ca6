"""Guard-ring check"""

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
PYTHON_EXE = Path(os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))
CHECK = ROOT / "layout" / "guard_rings.py"
CASES = ROOT / "tests" / "cases" / "guard_rings"


@pytest.fixture(scope="module")
def cases():
    if not PYTHON_EXE.exists():
        pytest.fail(f"PYTHON_EXE={PYTHON_EXE} (Python with klayout) is missing")
    result = subprocess.run([str(PYTHON_EXE), str(CASES / "make_cases.py")], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    print(result.stdout)
    return CASES


def run(path, *options):
    result = subprocess.run([str(PYTHON_EXE), str(CHECK), str(path), *options], capture_output=True, text=True)
    print(result.stdout)
    return result


def test_closed_rings_pass_with_hand_counts(cases):
    result = run(cases / "closed.gds")
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1] == "guard rings: pass"

    # The p+ centre line is 7.2 x 5.4 um, 20 and 15 pitches of 0.36 um, so
    # 2 x 21 + 2 x 14 = 70 contacts; the n-well one is 7.2 x 3.6 um, so
    # 2 x 21 + 2 x 9 = 60. Neighbours leave 0.36 - 0.16 = 0.20 um.
    assert "p+ ring 1: closed, outer 7.500 x 5.700 um" in result.stdout
    assert "n-well ring 1: closed, outer 7.500 x 3.900 um" in result.stdout
    assert "70 contacts, largest gap 0.200 um" in result.stdout
    assert "60 contacts, largest gap 0.200 um" in result.stdout
    assert "NMOS gates: 2 of 2 inside 1 closed p+ ring(s)" in result.stdout
    assert "PMOS gates: 1 of 1 inside 1 closed n-well ring(s)" in result.stdout


@pytest.mark.parametrize("case, says", [
    ("gap_one_step", "FAIL open p+ ring: diffusion (-0.150, -0.150; 7.350, 5.550) um does not close, "
                     "open at (3.000, -0.150; 3.005, 0.150) um"),
    ("nmos_outside_left", "FAIL 1 NMOS gate(s) not inside a closed p+ ring, at (-1.600, 2.000; -1.400, 2.600) um"),
    ("nmos_outside_right", "FAIL 1 NMOS gate(s) not inside a closed p+ ring, at (8.400, 2.000; 8.600, 2.600) um"),
    ("nmos_outside_bottom", "FAIL 1 NMOS gate(s) not inside a closed p+ ring, at (3.400, -1.500; 3.600, -0.900) um"),
    ("nmos_outside_top", "FAIL 1 NMOS gate(s) not inside a closed p+ ring, at (3.400, 5.800; 3.600, 6.400) um"),
    ("pmos_outside", "FAIL 1 PMOS gate(s) not inside a closed n-well ring, at (8.900, 8.500; 9.100, 9.100) um"),
    ("nwell_missing_contact", "FAIL n-well ring 1: contact gap of 0.560 um"),
    ("contact_gap_past_limit", "FAIL p+ ring 1: contact gap of 0.225 um"),
    ("ring_past_width", "FAIL p+ ring 1: narrower than 0.300 um"),
    ("poly_across_ring", "FAIL open p+ ring"),
    ("implant_cut", "FAIL open p+ ring"),
    ("no_p_ring", "NMOS gates: 0 of 2 inside 0 closed p+ ring(s)"),
])
def test_faulty_ring_fails(cases, case, says):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 1
    assert says in result.stdout
    assert result.stdout.splitlines()[-1].startswith("guard rings: FAIL")


@pytest.mark.parametrize("case", ["gaps_larger_left", "gaps_larger_right"])
def test_largest_gap_in_both_orders(cases, case):
    result = run(cases / f"{case}.gds")
    assert result.returncode == 1
    assert "57 contacts, largest gap 0.920 um" in result.stdout
    assert "contact gap of 0.920 um" in result.stdout
    assert "contact gap of 0.560 um" in result.stdout


@pytest.mark.parametrize("case, options, says", [
    ("missing", [], "FAIL GDS"),
    ("garbled", [], "FAIL cannot read GDS"),
    ("empty", [], "has 0 top cells"),
    ("two_tops", [], "has 2 top cells (block, spare)"),
    ("two_tops", ["--top", "absent"], "has no cell absent"),
])
def test_unreadable_input_fails(cases, case, options, says):
    result = run(cases / f"{case}.gds", *options)
    assert result.returncode == 2
    assert says in result.stdout
    assert result.stdout.splitlines()[-1] == "guard rings: FAIL"


def test_contact_gap_at_the_limit_passes(cases):
    result = run(cases / "contact_gap_at_limit.gds")
    assert result.returncode == 0
    assert "70 contacts, largest gap 0.220 um" in result.stdout


def test_named_top_cell_is_checked(cases):
    result = run(cases / "two_tops.gds", "--top", "block")
    assert result.returncode == 0
    assert "top cell block" in result.stdout
