"""gm/ID table input and lookup rules"""

import io
import json
import math
import re
import shutil
from pathlib import Path

import numpy as np
import pytest

from dahgm import design, lut
from dahgm.cli import main

ROOT = Path(__file__).parent.parent
TABLES = ROOT / "build" / "lut"
NMOS = TABLES / "sg13_lv_nmos_w5-tt-27C.npz"
SMALL = lut.Grid(lengths=(0.26,), vsb=(0.0,))
ONE_TABLE = [("sg13_lv_nmos", 5.0, "tt", 27)]
CURVE = {"L": 0.26, "VDS": 0.6, "VSB": 0.0}

# EKV-like channel current per um at 27 C
THERMAL = lut.BOLTZMANN * 300.15 / 1.602176634e-19
SLOPE, VT, I0 = 1.3, 0.45, 1e-6


@pytest.fixture(scope="module")
def table():
    return lut.Table(NMOS)


def curve_index(axes):
    return tuple(int(np.argmin(abs(axes[name] - CURVE[name]))) for name in ("L", "VSB", "VDS"))


def files(folder):
    return sorted(path.relative_to(folder) for path in Path(folder).rglob("*"))


# ---- grid edges

@pytest.mark.parametrize("name, value", [
    ("L", 0.1299), ("L", 3.0001), ("VDS", 0.0599), ("VDS", 1.3201),
    ("VSB", -0.0001), ("VSB", 1.2001),
])
def test_lookup_just_outside_grid_fails(table, name, value):
    with pytest.raises(lut.LutError, match=re.escape(f"{name} = {value:g} lies outside")):
        table.look_up("ID_W", GM_ID=15, **{**CURVE, name: value})


@pytest.mark.parametrize("name, value", [
    ("L", 0.13), ("L", 3.0), ("VDS", 0.06), ("VDS", 1.32), ("VSB", 0.0), ("VSB", 1.2),
])
def test_lookup_just_inside_grid_is_finite(table, name, value):
    assert math.isfinite(table.look_up("ID_W", GM_ID=15, **{**CURVE, name: value}))


def test_gm_id_just_past_its_curve_fails(table):
    ratio = table.gm_id()[curve_index(table.axes)]
    peak = int(np.argmax(ratio))
    high, low = ratio[peak], ratio[peak:].min()
    for gm_id in (high * (1 + 1e-6), low * (1 - 1e-6)):
        with pytest.raises(lut.LutError, match="GM_ID = .* lies outside"):
            table.look_up("ID_W", gm_id, **CURVE)

    # check both ends of the branch are usable
    for gm_id in (high, low):
        assert math.isfinite(table.look_up("ID_W", gm_id, **CURVE))


@pytest.mark.parametrize("name, value", [
    ("VGS", -0.0001), ("VGS", 1.3201), ("L", 0.1299), ("L", 3.0001),
    ("VSB", -0.0001), ("VSB", 1.2001),
])
def test_switch_lookup_just_outside_grid_fails(table, name, value):
    point = {"VGS": 0.9, "L": 0.26, "VSB": 0.0, name: value}
    with pytest.raises(lut.LutError, match=re.escape(f"{name} = {value:g} lies outside")):
        table.look_up_switch("GON_W", **point)


@pytest.mark.parametrize("name, value", [
    ("VGS", 0.0), ("VGS", 1.32), ("L", 0.13), ("L", 3.0), ("VSB", 0.0), ("VSB", 1.2),
])
def test_switch_lookup_just_inside_grid_is_finite(table, name, value):
    point = {"VGS": 0.9, "L": 0.26, "VSB": 0.0, name: value}
    assert math.isfinite(table.look_up_switch("GON_W", **point))


@pytest.mark.parametrize("name, value", [
    ("VGS", -0.0001), ("VGS", 1.3201), ("VDS", -0.0001), ("VDS", 1.3201),
    ("L", 0.1299), ("L", 3.0001), ("VSB", -0.0001), ("VSB", 1.2001),
])
def test_bias_lookup_just_outside_grid_fails(table, name, value):
    point = {"VGS": 0.9, "L": 0.26, "VDS": 0.3, "VSB": 0.0, name: value}
    with pytest.raises(lut.LutError, match=re.escape(f"{name} = {value:g} lies outside")):
        table.look_up_bias("ID_W", **point)


def test_bias_lookup_on_grid_points_returns_the_stored_value(table):
    axes = table.axes
    stored = table.data["ID"][2, 1, 5, 30]
    looked = table.look_up_bias("ID_W", VGS=axes["VGS"][30], L=axes["L"][2], VDS=axes["VDS"][5],
                                VSB=axes["VSB"][1])
    assert looked == pytest.approx(stored, rel=1e-9)


def test_unknown_output_fails(table):
    with pytest.raises(lut.LutError, match="unknown output 'GON_W'"):
        table.look_up("GON_W", 15, **CURVE)
    with pytest.raises(lut.LutError, match="unknown switch output 'ID_W'"):
        table.look_up_switch("ID_W", VGS=0.9, L=0.26)
    with pytest.raises(lut.LutError, match="unknown bias output 'GM_CGG'"):
        table.look_up_bias("GM_CGG", VGS=0.9, L=0.26, VDS=0.3)


# ---- swept widths

@pytest.mark.parametrize("width", lut.WIDTHS)
def test_each_swept_width_opens_its_table(width):
    assert lut.width_for(width) == width
    table = lut.open_table("sg13_lv_nmos", "tt", 27, width, root=TABLES)
    assert table.width == width
    assert table.path.name == f"sg13_lv_nmos_w{width:g}-tt-27C.npz"


@pytest.mark.parametrize("width, words", [
    (0.25, "finger width 0.25 um is not swept"),
    (0.3 * (1 + 1e-6), "finger width 0.3 um is not swept"),
    (4.0, "finger width 4 um is not swept"),
    (10.0, "finger width 10 um is not swept"),
])
def test_width_that_is_not_swept_fails(width, words):
    with pytest.raises(lut.LutError, match=words):
        lut.open_table("sg13_lv_nmos", "tt", 27, width, root=TABLES)


@pytest.mark.parametrize("width", [0.0, -0.5, float("nan")])
def test_width_that_is_not_positive_fails(width):
    with pytest.raises(lut.LutError, match="finger width must be positive"):
        lut.width_for(width)


# ---- bad names

def test_unknown_corner_names_it():
    with pytest.raises(lut.LutError, match="corner 'nokit' is not a corner"):
        lut.open_table("sg13_lv_nmos", "nokit", 27, 5.0, root=TABLES)


def test_command_names_unknown_corner(capsys):
    argv = ["lookup", "sg13_lv_nmos", "ID_W", "--corner", "nokit", "--l", "0.26", "--gm-id", "15",
            "--vds", "0.6"]
    assert main(argv) == 1
    assert "nokit" in capsys.readouterr().err


def test_corner_at_unbuilt_temperature_fails():
    lut.open_table("sg13_lv_nmos", "ss", 27, 5.0, root=TABLES)
    with pytest.raises(lut.LutError, match="no table is built for corner ss at 0 C"):
        lut.open_table("sg13_lv_nmos", "ss", 0, 5.0, root=TABLES)


def test_device_not_swept_fails():
    with pytest.raises(lut.LutError, match="device 'sg13_hv_nmos' is not swept"):
        lut.open_table("sg13_hv_nmos", "tt", 27, 5.0, root=TABLES)


# ---- bad table files

def write_truncated(path):
    data = NMOS.read_bytes()
    path.write_bytes(data[:len(data) // 2])


def write_garbled(path):
    path.write_text("ID GM GDS\n0.1 0.2 0.3\n" * 50)


def write_without_gds(path):
    with np.load(NMOS) as data:
        arrays = {name: data[name] for name in data.files if name != "GDS"}
    np.savez(path, **arrays)


def write_without_device_part(path):
    with np.load(NMOS) as data:
        arrays = {name: data[name] for name in data.files if name != "DEVICE_CJS"}
    np.savez(path, **arrays)


def write_short_device_part(path):
    with np.load(NMOS) as data:
        arrays = {name: data[name] for name in data.files}
    arrays["DEVICE_CGG"] = arrays["DEVICE_CGG"][:, :, :-1]
    np.savez(path, **arrays)


@pytest.mark.parametrize("write, words", [
    (None, "does not exist"),
    (write_truncated, "cannot be read"),
    (write_garbled, "cannot be read"),
    (write_without_gds, "lacks 'GDS"),
    (write_without_device_part, "lacks 'DEVICE_CJS"),
    (write_short_device_part, r"DEVICE_CGG does not fill the grid \(10, 7, 12, 23\)"),
], ids=["missing", "truncated", "garbled", "without_gds", "without_device_part", "short_device_part"])
def test_bad_table_file_fails(tmp_path, write, words):
    path = tmp_path / "sg13_lv_nmos_w5-tt-27C.npz"
    if write:
        write(path)
    before = files(tmp_path)

    with pytest.raises(lut.LutError, match=re.escape(str(path)) + ".*" + words):
        lut.Table(path)
    assert files(tmp_path) == before


def test_renamed_table_file_fails(tmp_path):
    # copy the PMOS table under the NMOS name
    shutil.copy(TABLES / "sg13_lv_pmos_w5-tt-27C.npz", tmp_path / "sg13_lv_nmos_w5-tt-27C.npz")
    with pytest.raises(lut.LutError, match="sg13_lv_pmos, 5 um, tt at 27 C, not what its name says"):
        lut.open_table("sg13_lv_nmos", "tt", 27, 5.0, root=tmp_path)


# ---- raw reader

RAW_VALUES = np.array([[0.0, 0.6], [0.02, 0.6], [0.04, 0.6]])
RAW_VARIABLES = ["\t0\tv(g)\tvoltage", "\t1\tv(d)\tvoltage"]


def raw_file(path, variables=RAW_VARIABLES, points=3, cut=0):
    lines = ["Title: lut reader", "Plotname: DC transfer characteristic", "Flags: real",
             f"No. Variables: {len(variables)}"]
    if points is not None:
        lines.append(f"No. Points: {points}")
    lines += ["Variables:", *variables, "Binary:"]
    body = RAW_VALUES.astype("<f8").tobytes()
    path.write_bytes(("\n".join(lines) + "\n").encode() + body[:len(body) - cut])
    return path


def test_raw_file_reads_back(tmp_path):
    [(names, values)] = lut.read_raw(raw_file(tmp_path / "sweep.raw"))
    assert names == ["v(g)", "v(d)"]
    assert np.array_equal(values, RAW_VALUES)


def test_raw_file_of_two_plots_reads_back(tmp_path):
    first = raw_file(tmp_path / "first.raw").read_bytes()
    path = tmp_path / "sweep.raw"
    path.write_bytes(first + first)
    plots = lut.read_raw(path)
    assert len(plots) == 2
    assert all(np.array_equal(values, RAW_VALUES) for _, values in plots)

    # cut the second plot short
    path.write_bytes(first + first[:-4])
    with pytest.raises(lut.LutError, match="plot 2: .* cut off"):
        lut.read_raw(path)


@pytest.mark.parametrize("options, words", [
    ({"cut": 4}, "cut off"),
    ({"points": None}, "lacks its variable or point count"),
    ({"variables": ["\t0\tv(g)\tvoltage", "\tone\tv(d)\tvoltage"]}, "garbled variable line"),
], ids=["truncated", "no_point_count", "garbled_variable"])
def test_bad_raw_file_fails(tmp_path, options, words):
    with pytest.raises(lut.LutError, match=words):
        lut.read_raw(raw_file(tmp_path / "sweep.raw", **options))


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(lut.LutError, match="does not exist"):
        lut.read_raw(tmp_path / "sweep.raw")


# ---- table key and rebuild rule

def test_table_key_follows_its_inputs():
    deck = lut.DECK.read_text()
    models = "a" * 64
    key = lut.table_key(*ONE_TABLE[0], lut.GRID, models, deck)

    assert lut.table_key(*ONE_TABLE[0], lut.Grid(), models, deck) == key
    assert lut.table_key(*ONE_TABLE[0], lut.GRID, models, deck + "* note\n") != key
    assert lut.table_key(*ONE_TABLE[0], lut.GRID, "b" * 64, deck) != key
    assert lut.table_key(*ONE_TABLE[0], lut.Grid(lengths=(0.26,)), models, deck) != key
    assert lut.table_key("sg13_lv_nmos", 5.0, "ss", 27, lut.GRID, models, deck) != key


def fake_kit(root):
    """Copy the kit's ngspice folders as symbolic links; return the real and fake folders."""
    real = design.kit_root(lut.KIT) / "libs.tech" / "ngspice"
    tech = root / lut.KIT / "libs.tech" / "ngspice"
    for folder in ("models", "osdi"):
        (tech / folder).mkdir(parents=True)
        for source in (real / folder).iterdir():
            (tech / folder / source.name).symlink_to(source)
    return real, tech


def test_model_digest_follows_model_bytes(tmp_path, monkeypatch):
    digest = lut.model_digest()
    assert lut.model_digest() == digest
    real, tech = fake_kit(tmp_path)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert lut.model_digest() == digest

    # replace the link by a copy with one comment more
    corner = tech / "models" / "cornerMOSlv.lib"
    corner.unlink()
    corner.write_text((real / "models" / "cornerMOSlv.lib").read_text() + "* note\n")
    assert lut.model_digest() != digest


def count_runs(monkeypatch):
    runs = []
    real = lut.run_sweep

    def run(*args):
        runs.append(args[0])
        return real(*args)

    monkeypatch.setattr(lut, "run_sweep", run)
    return runs


def refuse_runs(*args):
    raise AssertionError(f"ngspice started for an up-to-date table in {args[0]}")


def test_build_writes_table_then_is_up_to_date(tmp_path, monkeypatch):
    runs = count_runs(monkeypatch)
    stream = io.StringIO()
    assert lut.build(root=tmp_path, tables=ONE_TABLE, grid=SMALL, stream=stream) == \
        ["sg13_lv_nmos_w5-tt-27C"]
    # one run with one finger, one of the capacitances with three
    assert [path.name for path in runs] == ["sg13_lv_nmos_w5-tt-27C", "sg13_lv_nmos_w5-tt-27C-ng3"]
    assert [path.name for path in tmp_path.glob("*.npz")] == ["sg13_lv_nmos_w5-tt-27C.npz"]
    table = lut.Table(tmp_path / "sg13_lv_nmos_w5-tt-27C.npz")
    assert math.isfinite(table.look_up("ID_W", 15, **CURVE))

    monkeypatch.setattr(lut, "run_sweep", refuse_runs)
    stream = io.StringIO()
    assert lut.build(root=tmp_path, tables=ONE_TABLE, grid=SMALL, stream=stream) == []
    assert "sg13_lv_nmos_w5-tt-27C is up to date" in stream.getvalue()


def test_changed_deck_rebuilds(tmp_path, monkeypatch):
    out = tmp_path / "lut"
    lut.build(root=out, tables=ONE_TABLE, grid=SMALL, stream=io.StringIO())
    path = out / "sg13_lv_nmos_w5-tt-27C.npz"
    key = lut.stored_key(path)

    # add a comment line below the deck's title line
    title, rest = lut.DECK.read_text().split("\n", 1)
    deck = tmp_path / "sweep.sp"
    deck.write_text(f"{title}\n* changed deck\n{rest}")
    monkeypatch.setattr(lut, "DECK", deck)
    runs = count_runs(monkeypatch)
    assert lut.build(root=out, tables=ONE_TABLE, grid=SMALL, stream=io.StringIO()) == \
        ["sg13_lv_nmos_w5-tt-27C"]
    assert len(runs) == 2
    assert lut.stored_key(path) not in (None, key)


def test_table_that_does_not_open_is_rebuilt(tmp_path):
    lut.build(root=tmp_path, tables=ONE_TABLE, grid=SMALL, stream=io.StringIO())
    path = tmp_path / "sg13_lv_nmos_w5-tt-27C.npz"

    # drop one quantity and keep the stored key
    with np.load(path) as data:
        arrays = {name: data[name] for name in data.files if name != "GDS"}
    np.savez(path, **arrays)
    with pytest.raises(lut.LutError, match="lacks 'GDS"):
        lut.Table(path)

    lut.build(root=tmp_path, tables=ONE_TABLE, grid=SMALL, stream=io.StringIO())
    assert math.isfinite(lut.Table(path).look_up("ID_W", 15, **CURVE))


@pytest.mark.parametrize("change, words", [
    ({"cap_fingers": 2}, "odd finger count of 3 or more, not 2"),
    ({"cap_fingers": 1}, "odd finger count of 3 or more, not 1"),
    ({"cap_vgs_step": 0.05}, "VGS step 0.05 V is not a whole multiple of the grid's 0.02 V"),
    ({"cap_vds_step": 0.03}, "VDS step 0.03 V is not a whole multiple of the grid's 0.06 V"),
    ({"cap_vds_step": 0.18, "vds_step": 0.06, "stop": 1.32}, "VDS step 0.18 V does not divide"),
], ids=["even", "one", "vgs_step", "vds_below_grid", "vds_not_dividing"])
def test_bad_capacitance_sweep_fails(change, words):
    grid = lut.Grid(**change)
    with pytest.raises(lut.LutError, match=re.escape(words)):
        grid.describe()


def test_table_key_follows_the_capacitance_sweep():
    deck = lut.DECK.read_text()
    key = lut.table_key(*ONE_TABLE[0], lut.GRID, "a" * 64, deck)
    assert lut.table_key(*ONE_TABLE[0], lut.Grid(cap_fingers=5), "a" * 64, deck) != key
    assert lut.table_key(*ONE_TABLE[0], lut.Grid(cap_vgs_step=0.04), "a" * 64, deck) != key


def test_table_key_ignores_width_type():
    deck = lut.DECK.read_text()
    assert lut.table_key("sg13_lv_nmos", 5, "tt", 27, lut.GRID, "a" * 64, deck) == \
        lut.table_key("sg13_lv_nmos", 5.0, "tt", 27, lut.GRID, "a" * 64, deck)


def test_build_reports_to_current_stdout(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(lut, "run_sweep", refuse_runs)
    lut.build(root=tmp_path, tables=[], grid=SMALL)
    assert "0 tables written" in capsys.readouterr().out


# ---- failed ngspice run

def test_failed_ngspice_run_names_its_log(tmp_path, monkeypatch):
    real, tech = fake_kit(tmp_path / "kit")

    # point the tt section at a model file that does not exist
    text = (real / "models" / "cornerMOSlv.lib").read_text()
    start = text.index(".LIB mos_tt\n")
    text = text[:start] + text[start:].replace(".include sg13g2_moslv_mod.lib",
                                               ".include missing_moslv_mod.lib", 1)
    corner = tech / "models" / "cornerMOSlv.lib"
    corner.unlink()
    corner.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))

    out = tmp_path / "lut"
    with pytest.raises(lut.LutError, match=r"ngspice\.log") as failure:
        lut.build(root=out, tables=ONE_TABLE, grid=SMALL, stream=io.StringIO())
    log = Path(str(failure.value).rsplit("see ", 1)[1])
    assert "missing_moslv_mod.lib" in log.read_text()
    assert not list(out.rglob("*.npz"))


@pytest.mark.parametrize("name", lut.MODEL_FILES)
def test_missing_model_file_is_named(tmp_path, monkeypatch, name):
    _, tech = fake_kit(tmp_path / "kit")
    (tech / name).unlink()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "kit"))

    out = tmp_path / "lut"
    with pytest.raises(lut.LutError, match=re.escape(f"{tech / name} is missing")):
        lut.build(root=out, tables=ONE_TABLE, grid=SMALL, stream=io.StringIO())
    assert not out.exists()


# ---- gm/ID branch

def ekv_current(vgs, leak):
    return I0 * np.log1p(np.exp((vgs - VT) / (2 * SLOPE * THERMAL))) ** 2 + leak


def ekv_gm(vgs):
    u = (vgs - VT) / (2 * SLOPE * THERMAL)
    return I0 * np.log1p(np.exp(u)) / (1 + np.exp(-u)) / (SLOPE * THERMAL)


def synthetic_table(folder, leak):
    """Write the tt NMOS table with one EKV curve plus leakage at CURVE."""
    with np.load(NMOS) as data:
        arrays = {name: np.array(data[name]) for name in data.files}
    meta = json.loads(str(arrays["meta"]))
    assert meta["temp"] == 27
    index = curve_index(arrays)
    vgs = arrays["VGS"]
    arrays["ID"][index] = ekv_current(vgs, leak)
    arrays["GM"][index] = ekv_gm(vgs)
    path = folder / f"synthetic-{leak:g}.npz"
    np.savez(path, **arrays)
    return lut.Table(path)


def analytic_vgs(gm_id, leak):
    """VGS above the analytic gm/ID peak where gm/ID falls to gm_id."""
    vgs = np.linspace(0.0, 1.32, 132001)
    ratio = ekv_gm(vgs) / ekv_current(vgs, leak)
    peak = int(np.argmax(ratio))
    return float(np.interp(gm_id, ratio[peak:][::-1], vgs[peak:][::-1]))


def test_leakage_moves_the_peak(tmp_path):
    tables = [synthetic_table(tmp_path, leak) for leak in (1e-11, 1e-8)]
    curves = [table.gm_id()[curve_index(table.axes)] for table in tables]
    early, late = (int(np.argmax(ratio)) for ratio in curves)
    assert 0 < early < late < len(curves[0]) - 1

    # check the lowest gm/ID sits at the top end, then at the bottom end
    assert curves[0][0] > curves[0][-1]
    assert curves[1][0] < curves[1][-1]


@pytest.mark.parametrize("leak", [1e-11, 1e-8], ids=["early_peak", "late_peak"])
@pytest.mark.parametrize("fraction", [0.2, 0.5, 0.95])
def test_gm_id_solves_above_the_peak(tmp_path, leak, fraction):
    table = synthetic_table(tmp_path, leak)
    vgs = table.axes["VGS"]
    ratio = table.gm_id()[curve_index(table.axes)]
    peak = int(np.argmax(ratio))
    floor = max(ratio[0], ratio[-1])
    gm_id = floor + fraction * (ratio[peak] - floor)
    assert ratio[:peak].min() < gm_id < ratio[peak]

    found = table.look_up("VGS", gm_id, **CURVE)
    expected = analytic_vgs(gm_id, leak)
    assert found > vgs[peak]
    assert found == pytest.approx(expected, abs=1e-3)
    current = table.look_up("ID_W", gm_id, **CURVE)
    assert current == pytest.approx(ekv_current(expected, leak), rel=0.005, abs=0)
