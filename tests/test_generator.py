"""Flash comparator generator"""

import subprocess
from pathlib import Path

import pytest

from dahgm import netcheck

ROOT = Path(__file__).parent.parent
HDL_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"


def generate(out, design=None):
    command = [str(HDL_PYTHON), str(ROOT / "hdl" / "flash_comparator.py"), str(out)]
    if design:
        command.append(str(design))
    return subprocess.run(command, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not HDL_PYTHON.exists():
        pytest.fail(".venv-hdl21 is missing; run make venvs")
    out = tmp_path_factory.mktemp("netlist") / "flash_comparator.spice"
    result = generate(out)
    assert result.returncode == 0, result.stderr
    return out


def test_generated_netlist_sizes_in_range(built):
    devices = netcheck.check(built)
    inputs = [size for name, _model, *size in devices if name in ("xip", "xin", "xrp", "xrn")]
    assert inputs == [pytest.approx([1.0, 0.26])] * 4


def test_generator_names_a_wrong_kit(tmp_path):
    design = tmp_path / "flash_comparator.toml"
    text = (ROOT / "designs" / "flash_comparator.toml").read_text()
    design.write_text(text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    result = generate(tmp_path / "out.spice", design)
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "out.spice").exists()
