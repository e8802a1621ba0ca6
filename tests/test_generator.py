"""Flash comparator generator"""

import json
import os
import subprocess
from pathlib import Path

import pytest

from dahgm import design as designs
from dahgm import netcheck, size

ROOT = Path(__file__).parent.parent
HDL_PYTHON = ROOT / ".venv-hdl21" / "bin" / "python"
PYTHON_EXE = Path(os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3"))
INPUTS = {"xip": "input_p", "xin": "input_n", "xrp": "reference_p", "xrn": "reference_n"}

# Count the quad units of each width and the gate bar levels they sit on.
QUAD_PROBE = """
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
top = layout.top_cell()
metal = layout.layer(8, 0)
active = layout.layer(1, 0)
levels = set()
for name in ("nmos_w1_l0p26_ng1", "nmos_w0p5_l0p26_ng1"):
    cell = layout.cell(name)
    placed = [i for i in top.each_inst() if i.cell_index == cell.cell_index()]
    edge = cell.dbbox_per_layer(active)
    for shape in cell.shapes(metal).each():
        box = shape.dbox
        if box.bottom >= edge.top:
            levels.update(round((i.dcplx_trans * box).center().y, 3) for i in placed)
    print(name, len(placed))
print("gate levels", len(levels))
"""


def sizing(tmp_path, change=None):
    """A sizing as dahgm size writes it, of the design file's own sizes, with one change
    made to it, in a file of the test's own."""
    data = designs.load_flash_comparator(ROOT / "designs" / "flash_comparator.toml")
    written = {"kit": data["kit"], "trim": data["trim"], "device": size.layout_ready(data)}
    if change:
        change(written)
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(written))
    return path


def generate(out, design=None):
    command = [str(HDL_PYTHON), str(ROOT / "hdl" / "flash_comparator.py"), str(out)]
    if design:
        command.append(str(design))
    return subprocess.run(command, capture_output=True, text=True)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if not HDL_PYTHON.exists():
        pytest.fail(".venv-hdl21 is missing; run make venvs")
    folder = tmp_path_factory.mktemp("netlist")
    out = folder / "flash_comparator.spice"
    result = generate(out, sizing(folder))
    assert result.returncode == 0, result.stderr
    return out


def test_generated_netlist_sizes_in_range(built):
    devices = netcheck.check(built)
    inputs = [size for name, _model, *size in devices if name in ("xip", "xin", "xrp", "xrn")]
    assert inputs == [pytest.approx([1.0, 0.26, 1])] * 4


def test_generator_names_a_wrong_kit(tmp_path):
    result = generate(tmp_path / "out.spice", sizing(tmp_path, lambda s: s.update(kit="nokit")))
    assert result.returncode != 0
    assert "nokit" in result.stderr
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("name, text, words", [
    ("sizing.json", None, "sizing {path} does not exist"),
    ("sizing.json", '{"kit": "ihp-sg13g2", "device": ', "sizing {path} is not valid JSON"),
    ("flash_comparator.toml", 'kit = "ihp-sg13g2"', "{path} is not a sizing"),
])
def test_generators_name_a_missing_or_garbled_sizing(tmp_path, name, text, words):
    path = tmp_path / name
    if text is not None:
        path.write_text(text)
    result = generate(tmp_path / "out.spice", path)
    assert result.returncode != 0
    assert words.format(path=path) in result.stderr
    assert not (tmp_path / "out.spice").exists()
    drawn, gds = draw(tmp_path, path)
    assert drawn.returncode != 0
    assert words.format(path=path) in drawn.stderr
    assert not gds.exists()


def test_generators_refuse_a_size_off_the_grid(tmp_path):
    path = sizing(tmp_path, lambda s: s["device"]["tail"].update(l=0.502))
    result = generate(tmp_path / "out.spice", path)
    assert result.returncode != 0
    assert "device.tail.l = 0.502 um is off the 5 nm drawing grid" in result.stderr


def sized_design(tmp_path, entry, key, value):
    # change one key of one device entry in a sizing of the design file's sizes
    return sizing(tmp_path, lambda s: s["device"][entry].update({key: value}))


def test_each_input_device_takes_its_own_width(tmp_path):
    design = sized_design(tmp_path, "input_p", "w", 0.5)
    out = tmp_path / "out.spice"
    result = generate(out, design)
    assert result.returncode == 0, result.stderr
    widths = {name: size[0] for name, _model, *size in netcheck.check(out) if name in INPUTS}
    assert widths == {"xip": pytest.approx(0.5), "xin": pytest.approx(1.0),
                      "xrp": pytest.approx(1.0), "xrn": pytest.approx(1.0)}


def test_fingers_multiply_the_finger_width(tmp_path):
    design = sized_design(tmp_path, "output_n", "fingers", 2)
    out = tmp_path / "out.spice"
    result = generate(out, design)
    assert result.returncode == 0, result.stderr
    sizes = {name: size for name, _model, *size in netcheck.check(out)}
    assert sizes["xob1n"] == pytest.approx([1.0, 0.13, 2])
    assert sizes["xln1"] == pytest.approx([1.0, 0.13, 2])


def draw(tmp_path, design):
    if not PYTHON_EXE.exists():
        pytest.fail(f"PYTHON_EXE={PYTHON_EXE} (Python with klayout) is missing")
    gds = tmp_path / "flash_comparator.gds"
    command = [str(PYTHON_EXE), str(ROOT / "layout" / "flash_comparator.py"), str(design), str(gds)]
    return subprocess.run(command, capture_output=True, text=True), gds


def test_layout_draws_each_input_width(tmp_path):
    result, gds = draw(tmp_path, sized_design(tmp_path, "input_p", "w", 0.5))
    assert result.returncode == 0, result.stderr
    probe = subprocess.run([str(PYTHON_EXE), "-c", QUAD_PROBE, str(gds)], capture_output=True, text=True)
    assert probe.returncode == 0, probe.stderr
    print(probe.stdout)

    # 12 full-width units and 8 dummies, 4 halved vip units; one gate level per quad row
    assert probe.stdout.split("\n")[:3] == ["nmos_w1_l0p26_ng1 20", "nmos_w0p5_l0p26_ng1 4", "gate levels 4"]


@pytest.mark.parametrize("entry, key, value, words", [
    ("reference_n", "l", 0.3, "device.reference_n has l = 0.3 but device.input_p has l = 0.26"),
    ("input_n", "units", 2, "device.input_n has units = 2 but device.input_p has units = 4"),
])
def test_layout_refuses_unmatched_quads(tmp_path, entry, key, value, words):
    design = sized_design(tmp_path, entry, key, value)
    result, gds = draw(tmp_path, design)
    assert result.returncode != 0
    assert str(design) in result.stderr and words in result.stderr
    assert not gds.exists()
