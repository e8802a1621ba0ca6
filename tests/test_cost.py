"""Cost-per-decision benchmark"""

import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
COST = ROOT / "benches" / "flash_comparator" / "cost.sh"


def test_missing_signoff_run_fails(tmp_path):
    result = subprocess.run(["bash", str(COST), str(tmp_path / "absent")], capture_output=True, text=True)
    assert result.returncode == 1
    assert "is missing; run signoff first" in result.stderr


def test_failed_simulation_fails(tmp_path):
    deck = tmp_path / "spec" / "decision" / "tt_tap_0"
    deck.mkdir(parents=True)
    (deck / "run.sp").write_text("* broken deck\nxdut a b nothing\n.end\n")
    (deck / "cells.spice").write_text("* no cells\n")
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / ".spiceinit").write_text("set num_threads=1\n")
    result = subprocess.run(["bash", str(COST), str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 1
    assert "cost:" in result.stderr
