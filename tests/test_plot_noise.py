"""Noise plot: the fit that it draws, and its failures"""

import subprocess
import sys
from pathlib import Path

from PIL import Image

ROOT = Path(__file__).resolve().parent.parent
PLOT = ROOT / "benches" / "flash_comparator" / "plot_noise.py"
CASES = ROOT / "tests" / "cases" / "noise"


def run_plot(folder, out):
    result = subprocess.run([sys.executable, str(PLOT), str(folder), "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    return result


def test_plot_fits_the_fitted_stage_only(tmp_path):
    # 49 of 750 ones at -1580 uV and 700 of 750 at +1240 uV: by hand, the probits are
    # -1.512 and +1.501, so sigma = 2820 / 3.013 = 936 uV and the threshold is -165 uV
    result = run_plot(CASES / "run", tmp_path / "noise.png")
    assert result.returncode == 0
    assert "decisions: threshold -165" in result.stdout
    assert "sigma 936" in result.stdout
    image = Image.open(tmp_path / "noise.png")
    assert "plot_noise.py" in image.info["Software"]


def test_missing_file_fails(tmp_path):
    result = run_plot(tmp_path, tmp_path / "noise.png")
    assert result.returncode != 0
    assert "noise_decisions.csv is missing" in result.stderr


def test_garbled_line_fails(tmp_path):
    result = run_plot(CASES / "garbled_run", tmp_path / "noise.png")
    assert result.returncode != 0
    assert "line 3" in result.stderr
    assert not (tmp_path / "noise.png").exists()
