"""gm/ID tables against direct simulation and hand calculation"""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dahgm import lut

ROOT = Path(__file__).parent.parent
TABLES = ROOT / "build" / "lut"
KT_Q = 1.380649e-23 * 300.15 / 1.602176634e-19

# the kit's thermal-noise coefficient fnto: 1.0 for sg13_lv_nmos, 1.85 for sg13_lv_pmos
NOISE_FACTOR = {"sg13_lv_nmos": 1.0, "sg13_lv_pmos": 1.85}


def table(device, corner="tt", temp=27, width=5.0):
    path = TABLES / f"{lut.table_name(device, width, corner, temp)}.npz"
    if not path.is_file():
        pytest.fail(f"{path} is missing; build the tables with make lut")
    return lut.Table(path)


def ngspice(folder, deck):
    """Run a deck in its own folder and return the values it prints as name = value."""
    folder.mkdir(parents=True, exist_ok=True)
    tech = lut.model_paths()[0]
    (folder / ".spiceinit").write_text(lut.spiceinit(tech))
    (folder / "direct.sp").write_text(deck.replace("MODELS", str(tech / "models")))
    env = {**os.environ, "PDK": lut.KIT, "OMP_NUM_THREADS": "1"}
    result = subprocess.run(["ngspice", "-b", "direct.sp"], cwd=folder, env=env,
                            capture_output=True, text=True)
    print(result.stdout[-1500:])
    values = {name.lower(): float(value)
              for name, value in re.findall(r"^(\S+)\s*=\s*(\S+)", result.stdout, re.M)
              if re.match(r"^[-+0-9.]", value)}
    assert result.returncode == 0, f"ngspice failed in {folder}"
    return values


def direct_point(folder, device, width, fingers, gm_id, length, vds, vsb):
    """Bias a device at a gm/ID by a fine VGS sweep, then print ID, gm and Cgg from AC."""
    sign = -1 if device.endswith("pmos") else 1
    op = f"@n.x1.n{device}"
    deck = f"""* direct operating point
.lib MODELS/cornerMOSlv.lib mos_tt
vg g 0 dc 0 ac 1
vd d 0 dc {sign * vds}
vb b 0 dc {-sign * vsb}
x1 d g 0 b {device} w={width}u l={length}u ng={fingers}
.control
set num_threads=1
save v(g) i(vg) {op}[ids] {op}[gm]
dc vg {sign * 0.1} {sign * 1.2} {sign * 0.0005}
let ratio = {op}[gm] / {op}[ids]
meas dc vgate find v(g) when ratio={gm_id} cross=last
let vset = vgate
alter vg dc = $&vset
op
let drain = {op}[ids]
let gm = {op}[gm]
print drain gm
ac lin 1 1e6 1e6
let cgate = -imag(i(vg)) / (2 * pi * 1e6)
print cgate
.endc
.end
"""
    values = ngspice(folder, deck)
    return {"ID_W": values["drain"] / width, "GM_W": values["gm"] / width,
            "CGG_W": values["cgate"] / width}


@pytest.mark.parametrize("device", lut.DEVICES)
def test_lookup_matches_a_device_of_another_width(tmp_path, device):
    point = dict(GM_ID=15, L=0.26, VDS=0.6, VSB=0.0)
    looked = {name: table(device).look_up(name, **point, fingers=1) for name in ("ID_W", "GM_W", "CGG_W")}

    # a 4 um device of one finger, looked up in the 5 um table
    direct = direct_point(tmp_path, device, 4, 1, 15, 0.26, 0.6, 0.0)
    for name, value in looked.items():
        print(f"{device} {name}: lookup {value:.5g}, direct {direct[name]:.5g}")
        assert direct[name] == pytest.approx(value, rel=0.02, abs=0), name


def test_lookup_cgg_of_a_four_finger_device(tmp_path):
    # case G5: the one-finger table gave four fingers of 5 um 14 % more Cgg per um (NMOS)
    looked = table("sg13_lv_nmos").look_up("CGG_W", GM_ID=15, L=0.26, VDS=0.6, VSB=0.0, fingers=4)
    direct = direct_point(tmp_path, "sg13_lv_nmos", 20, 4, 15, 0.26, 0.6, 0.0)
    print(f"Cgg per um: lookup {looked:.5g}, direct {direct['CGG_W']:.5g}")
    assert direct["CGG_W"] == pytest.approx(looked, rel=0.02, abs=0)


def test_latch_nmos_at_vsb_of_0_75(tmp_path):
    point = dict(GM_ID=10, L=0.13, VDS=0.3, VSB=0.75)
    looked = {name: table("sg13_lv_nmos").look_up(name, **point) for name in ("ID_W", "GM_W")}
    direct = direct_point(tmp_path, "sg13_lv_nmos", 5, 1, 10, 0.13, 0.3, 0.75)
    for name, value in looked.items():
        print(f"latch {name}: lookup {value:.5g}, direct {direct[name]:.5g}")
        assert direct[name] == pytest.approx(value, rel=0.02, abs=0), name


def test_switch_at_vgs_of_1_2_and_vsb_of_0_78(tmp_path):
    looked = table("sg13_lv_nmos").look_up_switch("GON_W", VGS=1.2, L=0.13, VSB=0.78)

    # conductance from the current at 5 mV across the channel
    values = ngspice(tmp_path, """* switch operating point
.lib MODELS/cornerMOSlv.lib mos_tt
vg g 0 1.2
vd d 0 0.005
vb b 0 -0.78
x1 d g 0 b sg13_lv_nmos w=5u l=0.13u ng=1
.control
set num_threads=1
op
let conductance = -i(vd) / 0.005
print conductance
.endc
.end
""")
    direct = values["conductance"] / 5
    print(f"switch: lookup {looked:.5g} S/um, direct {direct:.5g} S/um")
    assert direct == pytest.approx(looked, rel=0.02, abs=0)


@pytest.mark.parametrize("device", lut.DEVICES)
@pytest.mark.parametrize("width", lut.WIDTHS)
def test_weak_inversion_limit_of_gm_id(device, width):
    peak = table(device, width=width).gm_id().max()
    print(f"{device} {width:g} um: largest gm/ID {peak:.2f} 1/V at tt, 27 C")
    assert 1 / (1.6 * KT_Q) < peak < 1 / (1.1 * KT_Q)


@pytest.mark.parametrize("device", lut.DEVICES)
@pytest.mark.parametrize("width", lut.WIDTHS)
def test_cold_fast_over_hot_slow_gm_id(device, width):
    cold = table(device, "ff", -40, width).gm_id().max()
    hot = table(device, "ss", 125, width).gm_id().max()
    print(f"{device} {width:g} um: ff -40 C {cold:.2f}, ss 125 C {hot:.2f}, ratio {cold / hot:.3f}")
    assert cold / hot == pytest.approx(398 / 233, rel=0.2, abs=0)


def saturated_gamma(tab):
    """gamma, gm/ID and L where the gm/ID lookup may go and VDS is 0.1 V past VGS - VTH."""
    vgs = tab.axes["VGS"][None, None, None, :]
    vds = tab.axes["VDS"][None, None, :, None]
    ratio = tab.gm_id()
    branch = np.arange(vgs.shape[-1])[None, None, None, :] >= np.argmax(ratio, axis=-1)[..., None]
    saturated = branch & (vds >= lut.GM_ID_MIN_VDS) \
        & (vds >= np.maximum(vgs - tab.data["VTH"], 0) + 0.1)
    gamma = tab.data["SID"] / (4 * tab.kt * tab.data["GM"])
    length = np.broadcast_to(tab.axes["L"][:, None, None, None], gamma.shape)
    return gamma[saturated], ratio[saturated], length[saturated]


PMOS_GAMMA = pytest.mark.xfail(strict=True, reason="the kit sets the PMOS thermal-noise "
                               "coefficient fnto to 1.85, and at L = 0.13 um in strong inversion "
                               "gamma reaches 2.04 to 2.18 at every corner of the 5 um table")


@pytest.mark.parametrize("device, width", [
    ("sg13_lv_nmos", 5.0), ("sg13_lv_nmos", 0.3),
    pytest.param("sg13_lv_pmos", 5.0, marks=PMOS_GAMMA), ("sg13_lv_pmos", 0.3),
])
def test_gamma_over_the_saturated_grid(device, width):
    outside = []
    for corner, temp in lut.CORNERS:
        gamma, gm_id, length = saturated_gamma(table(device, corner, temp, width))
        high = np.argmax(gamma)
        print(f"{device} {width:g} um {corner} {temp} C: gamma {gamma.min():.3f} to "
              f"{gamma[high]:.3f}, the largest at L = {length[high]:g} um, gm/ID = {gm_id[high]:.2f}")
        if not (gamma.min() > 0.5 and gamma.max() < 2.0):
            outside.append(f"{corner} {temp} C")
    assert not outside


@pytest.mark.parametrize("device", lut.DEVICES)
def test_gamma_at_the_weak_inversion_peak(device):
    # in weak inversion the channel noise is shot noise, so gamma = fnto x n / 2
    tab = table(device)
    ratio = tab.gm_id()
    where = np.unravel_index(np.argmax(ratio), ratio.shape)
    slope = 1 / (ratio[where] * KT_Q)
    gamma = tab.data["SID"][where] / (4 * tab.kt * tab.data["GM"][where])
    expected = NOISE_FACTOR[device] * slope / 2
    print(f"{device}: n = {slope:.3f}, gamma {gamma:.3f}, expected {expected:.3f}")
    assert gamma == pytest.approx(expected, rel=0.1, abs=0)


def test_overlap_is_in_the_gate_capacitance():
    # the model's own cgg at 5 um and minimum length is about 1.9 fF of the 8.1 fF in all
    tab = table("sg13_lv_nmos")
    il = list(tab.axes["L"]).index(0.13)
    idd = int(np.argmin(abs(tab.axes["VDS"] - 0.6)))
    ig = int(np.argmin(abs(tab.axes["VGS"] - 0.6)))
    cgg = tab.data["CGG"][il, 0, idd, ig] * 5
    print(f"Cgg of 5 um by 0.13 um at VGS = VDS = 0.6 V: {cgg * 1e15:.2f} fF")
    assert cgg == pytest.approx(8.1e-15, rel=0.03, abs=0)
    assert math.isclose(tab.width, 5.0)


@pytest.mark.parametrize("width, length, vgs, vds, vsb", [
    (0.3, 0.8, 1.19, 0.33, 0.0),
    (5.0, 0.26, 0.45, 0.31, 0.15),
])
def test_bias_lookup_off_the_grid(tmp_path, width, length, vgs, vds, vsb, table_width=None):
    looked = {name: table("sg13_lv_nmos", width=table_width or width).look_up_bias(
        name, VGS=vgs, L=length, VDS=vds, VSB=vsb) * width for name in ("ID_W", "GM_W")}
    values = ngspice(tmp_path, f"""* bias point
.lib MODELS/cornerMOSlv.lib mos_tt
vg g 0 {vgs}
vd d 0 {vds}
vb b 0 {-vsb}
x1 d g 0 b sg13_lv_nmos w={width}u l={length}u ng=1
.control
set num_threads=1
op
let drain = @n.x1.nsg13_lv_nmos[ids]
let gm = @n.x1.nsg13_lv_nmos[gm]
print drain gm
.endc
.end
""")
    print(f"ID: lookup {looked['ID_W']:.5g}, direct {values['drain']:.5g}; "
          f"gm: lookup {looked['GM_W']:.5g}, direct {values['gm']:.5g}")
    assert values["drain"] == pytest.approx(looked["ID_W"], rel=0.03, abs=0)
    assert values["gm"] == pytest.approx(looked["GM_W"], rel=0.03, abs=0)


@pytest.mark.xfail(strict=True, reason="at a fixed VGS a 4 um finger carries about 6 % less current "
                   "per um than the 5 um table gives, which is why fingers are drawn only at swept "
                   "widths; the gm/ID lookups are not affected")
def test_bias_lookup_of_a_4_um_finger_in_the_5_um_table(tmp_path):
    test_bias_lookup_off_the_grid(tmp_path, 4.0, 0.26, 0.45, 0.31, 0.15, table_width=5.0)


# ---- swept widths against direct runs

def direct_bias(folder, device, corner, temp, width, length, vgs, vds, vsb):
    """ID, gm, gds and Cgg per um of one finger at a bias, from an operating point and AC."""
    sign = -1 if device.endswith("pmos") else 1
    op = f"@n.x1.n{device}"
    values = ngspice(folder, f"""* direct bias point
.lib MODELS/cornerMOSlv.lib mos_{corner}
.options temp={temp}
vg g 0 dc {sign * vgs} ac 1
vd d 0 dc {sign * vds}
vb b 0 dc {-sign * vsb}
x1 d g 0 b {device} w={width}u l={length}u ng=1
.control
set num_threads=1
op
let drain = abs({op}[ids])
let gm = {op}[gm]
let gds = {op}[gds]
print drain gm gds
ac lin 1 1e6 1e6
let cgate = -imag(i(vg)) / (2 * pi * 1e6)
print cgate
.endc
.end
""")
    return {"ID_W": values["drain"] / width, "GM_W": values["gm"] / width,
            "GDS_W": values["gds"] / width, "CGG_W": values["cgate"] / width}


# Points where the old tables missed (device, corner, temp, drawn width, L, VGS, VDS, VSB),
# taken at the nearest swept width with the same bias.
MISSED_POINTS = [
    ("sg13_lv_nmos", "ss", 27, 2.04, 0.13, 0.634, 0.171, 0.051),
    ("sg13_lv_nmos", "tt", 27, 8.56, 0.492, 0.491, 0.399, 0.547),
    ("sg13_lv_nmos", "ff", -40, 9.28, 0.286, 0.583, 0.505, 0.287),
    ("sg13_lv_nmos", "ss", 125, 1.92, 0.26, 0.765, 0.716, 0.255),
    ("sg13_lv_pmos", "ff", -40, 9.02, 1.183, 0.56, 1.037, 0.515),
    ("sg13_lv_pmos", "ff", 27, 6.28, 0.312, 1.019, 0.169, 0.358),
    ("sg13_lv_pmos", "fs", 27, 5.0, 0.916, 0.405, 0.573, 0.401),
]


def nearest_swept(width):
    return min(lut.WIDTHS, key=lambda swept: abs(math.log(width / swept)))


@pytest.mark.parametrize("device, corner, temp, drawn, length, vgs, vds, vsb", MISSED_POINTS)
def test_lookup_at_a_swept_width_against_a_direct_run(tmp_path, device, corner, temp, drawn,
                                                      length, vgs, vds, vsb):
    width = nearest_swept(drawn)
    direct = direct_bias(tmp_path, device, corner, temp, width, length, vgs, vds, vsb)
    tab = lut.open_table(device, corner, temp, width)
    bias = dict(VGS=vgs, L=length, VDS=vds, VSB=vsb)
    misses = []
    for name in ("ID_W", "GM_W", "GDS_W", "CGG_W"):
        looked = tab.look_up_bias(name, **bias, fingers=1)
        error = looked / direct[name] - 1
        print(f"{device} {corner} {temp} C, {width:g} um: {name} lookup {looked:.5g}, direct "
              f"{direct[name]:.5g}, {error:+.2%}")
        if abs(error) > 0.05:
            misses.append(name)

    # the current at the direct run's gm/ID
    gm_id = direct["GM_W"] / direct["ID_W"]
    looked = tab.look_up("ID_W", GM_ID=gm_id, L=length, VDS=vds, VSB=vsb)
    error = looked / direct["ID_W"] - 1
    print(f"ID at gm/ID = {gm_id:.3f}: lookup {looked:.5g}, direct {direct['ID_W']:.5g}, {error:+.2%}")
    if abs(error) > 0.03:
        misses.append("ID at gm/ID")
    assert not misses


def test_length_between_swept_lengths_takes_its_neighbours():
    tab = table("sg13_lv_nmos")
    lengths = list(tab.axes["L"])
    below, above = 0.5 * (1 - 1e-3), 0.5 * (1 + 1e-3)
    low = lut._bracket(tab.axes["L"], below, "L", inverse=True)
    high = lut._bracket(tab.axes["L"], above, "L", inverse=True)
    assert [index for index, _ in low] == [lengths.index(0.36), lengths.index(0.5)]
    assert [index for index, _ in high] == [lengths.index(0.5), lengths.index(0.75)]

    # the weight of 0.36 um at L = 0.4 um, by hand in 1/L
    weights = dict(lut._bracket(tab.axes["L"], 0.4, "L", inverse=True))
    assert weights[lengths.index(0.36)] == pytest.approx((1 / 0.5 - 1 / 0.4) / (1 / 0.5 - 1 / 0.36))

    # a lookup just off 0.5 um lies between the neighbours' values, near 0.5 um's
    bias = dict(VGS=0.7, VDS=0.6, VSB=0.0)
    values = {length: tab.look_up_bias("ID_W", L=length, **bias) for length in (0.36, 0.5, 0.75)}
    for length, other in ((below, 0.36), (above, 0.75)):
        looked = tab.look_up_bias("ID_W", L=length, **bias)
        assert min(values[0.5], values[other]) <= looked <= max(values[0.5], values[other])
        assert looked == pytest.approx(values[0.5], rel=0.01)


@pytest.mark.parametrize("device", lut.DEVICES)
@pytest.mark.parametrize("width", lut.WIDTHS)
def test_each_swept_width_against_a_direct_run(tmp_path, device, width):
    # a bias between grid points on every axis, in moderate inversion and saturation
    length, vgs, vds, vsb = 0.4, 0.55, 0.45, 0.3
    direct = direct_bias(tmp_path, device, "tt", 27, width, length, vgs, vds, vsb)
    tab = lut.open_table(device, "tt", 27, width)
    for name in ("ID_W", "GM_W", "GDS_W", "CGG_W"):
        looked = tab.look_up_bias(name, VGS=vgs, L=length, VDS=vds, VSB=vsb, fingers=1)
        print(f"{device} {width:g} um: {name} lookup {looked:.5g}, direct {direct[name]:.5g}, "
              f"{looked / direct[name] - 1:+.2%}")
        assert looked == pytest.approx(direct[name], rel=0.05, abs=0), name
    gm_id = direct["GM_W"] / direct["ID_W"]
    looked = tab.look_up("ID_W", GM_ID=gm_id, L=length, VDS=vds, VSB=vsb)
    print(f"{device} {width:g} um: ID at gm/ID = {gm_id:.3f} lookup {looked:.5g}, "
          f"{looked / direct['ID_W'] - 1:+.2%}")
    assert looked == pytest.approx(direct["ID_W"], rel=0.03, abs=0)


# ---- below the first VDS step

@pytest.mark.parametrize("device, corner, temp, width, length, vgs, vds, vsb", [
    ("sg13_lv_nmos", "tt", 27, 0.5, 0.13, 1.1, 0.02, 0.05),     # a tail switch in triode
    ("sg13_lv_nmos", "ss", 125, 1.0, 0.26, 0.35, 0.03, 0.2),    # weak inversion
    ("sg13_lv_pmos", "ff", -40, 0.15, 3.0, 0.8, 0.045, 0.3),    # a long bias device
])
def test_current_below_the_first_vds_step_against_a_direct_run(tmp_path, device, corner, temp, width,
                                                               length, vgs, vds, vsb):
    # ID is zero at VDS = 0, so its logarithm cannot be interpolated there; the lookup
    # follows a cubic through both ends with the stored gds as slopes
    direct = direct_bias(tmp_path, device, corner, temp, width, length, vgs, vds, vsb)
    looked = lut.open_table(device, corner, temp, width).look_up_bias("ID_W", VGS=vgs, L=length, VDS=vds,
                                                                      VSB=vsb)
    print(f"{device} {corner}: ID lookup {looked:.5g}, direct {direct['ID_W']:.5g}")
    assert looked == pytest.approx(direct["ID_W"], rel=0.05)
