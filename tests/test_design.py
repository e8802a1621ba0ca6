"""Design files"""

from pathlib import Path

import pytest

from dahgm import design
from dahgm.cli import main

CASES = Path(__file__).parent / "cases" / "designs"
ROOT = Path(__file__).parent.parent


def test_flash_comparator_design_reads():
    inputs = ["input_p", "input_n", "reference_p", "reference_n"]
    data = design.load(ROOT / "designs" / "flash_comparator.toml", ["tail", *inputs])
    for name in inputs:
        assert data["device"][name] == {"kind": "nmos", "w": 1.0, "l": 0.26, "fingers": 1, "units": 4}


def test_unknown_kit_names_it():
    with pytest.raises(design.DesignError, match="kit 'nokit' is not supported"):
        design.load(CASES / "nokit.toml")


def test_kit_missing_under_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(design.DesignError, match="not installed under"):
        design.kit_root("ihp-sg13g2")


@pytest.mark.parametrize("case, devices, words", [
    ("missing_device.toml", ["tail"], "device 'tail' is missing"),
    ("garbled.toml", [], "not valid TOML"),
    ("bad_size.toml", ["tail"], "device.tail.w must be a positive number"),
    ("absent.toml", [], "does not exist"),
])
def test_bad_design_file_fails(case, devices, words):
    with pytest.raises(design.DesignError, match=words):
        design.load(CASES / case, devices)


def test_flash_comparator_reads_every_drawn_device():
    data = design.load_flash_comparator(ROOT / "designs" / "flash_comparator.toml")
    assert data["device"]["trim_unit"]["kind"] == "nmos"
    assert data["device"]["tail"]["fingers"] == 3
    assert data["trim"]["pass_units"] == 4


def test_flash_comparator_needs_its_pass_units(tmp_path):
    case = tmp_path / "flash_comparator.toml"
    text = (ROOT / "designs" / "flash_comparator.toml").read_text()
    case.write_text(text.replace("pass_units = 4", "pass_units = 0"))
    with pytest.raises(design.DesignError, match="trim.pass_units must be a whole number"):
        design.load_flash_comparator(case)


def test_flash_comparator_needs_its_trim_bits():
    with pytest.raises(design.DesignError, match="trim.magnitude_bits must be a whole number"):
        design.load_flash_comparator(CASES / "no_trim_bits.toml")


def test_flash_comparator_names_a_missing_device():
    with pytest.raises(design.DesignError, match="device 'clock_in_n' is missing"):
        design.load_flash_comparator(CASES / "missing_clock.toml")


def test_flash_comparator_needs_each_input_device(tmp_path):
    case = tmp_path / "flash_comparator.toml"
    text = (ROOT / "designs" / "flash_comparator.toml").read_text()
    case.write_text(text.replace("[device.reference_p]", "[device.reference]"))
    with pytest.raises(design.DesignError, match="device 'reference_p' is missing"):
        design.load_flash_comparator(case)


def test_command_names_the_kit(capsys):
    assert main(["check-design", str(CASES / "nokit.toml")]) == 1
    assert "nokit" in capsys.readouterr().err


@pytest.mark.parametrize("width", [0.25, 0.7, 4.0])
def test_device_at_a_width_that_is_not_swept_fails(tmp_path, width):
    case = tmp_path / "flash_comparator.toml"
    text = (ROOT / "designs" / "flash_comparator.toml").read_text()
    head, separator, rest = text.partition("[device.latch_n]\n")
    case.write_text(head + separator + rest.replace("w = 0.5\n", f"w = {width}\n", 1))
    with pytest.raises(design.DesignError, match=rf"device.latch_n.w = {width:g} um is not a swept "
                                                 "finger width"):
        design.load_flash_comparator(case)


@pytest.mark.parametrize("width", design.FINGER_WIDTHS)
def test_device_at_each_swept_width_reads(tmp_path, width):
    case = tmp_path / "flash_comparator.toml"
    text = (ROOT / "designs" / "flash_comparator.toml").read_text()
    head, separator, rest = text.partition("[device.latch_n]\n")
    case.write_text(head + separator + rest.replace("w = 0.5\n", f"w = {width}\n", 1))
    assert design.load_flash_comparator(case)["device"]["latch_n"]["w"] == width


def test_sizing_that_holds_no_table_is_named(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text("[1, 2]")
    with pytest.raises(design.DesignError, match=f"sizing {path} holds no table"):
        design.load_sizing(path)


@pytest.mark.parametrize("value, inside", [(0.26, True), (0.265, True), (0.2625, False), (0.13, True), (0.131, False)])
def test_drawing_grid(value, inside):
    assert design.on_grid(value) == inside
