"""Capacitances of devices with several fingers against direct AC runs"""

import numpy as np
import pytest
from test_lut import ngspice

from dahgm import lut

FREQUENCY = 1e6
LIMIT = 0.03


def direct_capacitances(folder, device, corner, temp, width, fingers, length, vgs, vds, vsb):
    """Capacitances of a device of this many fingers of one width, in F: Cgg, Cgs and Cgd
    from the gate current with the gate, source and drain driven in turn, the drain's
    and the source's own capacitance with the junction from their currents, and the
    model's junction capacitances from its operating point."""
    sign = -1 if device.endswith("pmos") else 1
    op = f"@n.x1.n{device}"
    omega = 2 * np.pi * FREQUENCY
    # the source, then the drain, driven alone: the gate current gives Cgs or Cgd, and
    # the driven terminal's own current its capacitance with the junction
    driven = "".join(f"alter {before} ac = 0\nalter v{pin} ac = 1\n"
                     f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}\n"
                     f"let gate_{name} = imag(i(vg)) / {omega!r}\n"
                     f"let {name} = -imag(i(v{pin})) / {omega!r}\nprint gate_{name} {name}\n"
                     for before, pin, name in (("vg", "s", "source"), ("vs", "d", "drain")))
    values = ngspice(folder, f"""* direct capacitances
.lib MODELS/cornerMOSlv.lib mos_{corner}
.options temp={temp}
vg g 0 dc {sign * vgs} ac 0
vd d 0 dc {sign * vds} ac 0
vs s 0 dc 0 ac 0
vb b 0 dc {-sign * vsb}
x1 d g s b {device} w={width * fingers:g}u l={length}u ng={fingers}
.control
set num_threads=1
op
let junction_drain = {op}[cjd]
let junction_source = {op}[cjs]
print junction_drain junction_source
alter vg ac = 1
ac lin 1 {FREQUENCY:g} {FREQUENCY:g}
let gate = -imag(i(vg)) / {omega!r}
print gate
{driven}.endc
.end
""")
    return {"CGG": values["gate"], "CGS": values["gate_source"], "CGD": values["gate_drain"],
            "CDD+CJD": values["drain"], "CSS+CJS": values["source"],
            "CJD": values["junction_drain"], "CJS": values["junction_source"]}


def looked_up(table, fingers, length, vgs, vds, vsb):
    """The same capacitances from the table, in F, for the whole device."""
    width = table.width * fingers
    bias = dict(VGS=vgs, L=length, VDS=vds, VSB=vsb, fingers=fingers)
    per_um = {name: table.look_up_bias(f"{name}_W", **bias) for name in ("CGG", "CGS", "CGD", "CJD", "CJS")}
    point = {name: value * width for name, value in per_um.items()}

    # Cdd and Css have no bias lookup: take them at the grid's VGS and VDS around the bias
    for name in ("CDD", "CSS"):
        point[name] = bias_lookup_of(table, name, fingers, length, vgs, vds, vsb) * width
    point["CDD+CJD"] = point.pop("CDD") + point["CJD"]
    point["CSS+CJS"] = point.pop("CSS") + point["CJS"]
    return point


def bias_lookup_of(table, name, fingers, length, vgs, vds, vsb):
    """A bias lookup of a stored capacitance that look_up_bias does not offer, made as it
    makes its own: linear in VGS, VDS and VSB, in 1/L, less the share of the part per device."""
    grid = table.at_length(name, length, logarithm=False)
    total = 0.0
    for ig, wg in lut._bracket(table.points["VGS"], vgs, "VGS"):
        for iv, wv in lut._bracket(table.points["VSB"], vsb, "VSB"):
            for idd, wd in lut._bracket(table.points["VDS"], vds, "VDS", low=0.0):
                total += wg * wv * wd * grid[iv][idd][ig]
    share = table._finger_share(f"{name}_W", fingers)[name]
    return total - share * table._device_part_at(name, length, vds, vgs, vsb)


def compare(tmp_path, device, corner, temp, width, fingers, length, vgs, vds, vsb):
    """Relative error of each lookup against the direct run, printed."""
    table = lut.open_table(device, corner, temp, width)
    direct = direct_capacitances(tmp_path / f"ng{fingers}", device, corner, temp, width, fingers,
                                 length, vgs, vds, vsb)
    looked = looked_up(table, fingers, length, vgs, vds, vsb)
    errors = {}
    for name, value in direct.items():
        errors[name] = looked[name] / value - 1
        print(f"{device} {corner} {temp} C, {fingers} x {width:g} um, L = {length:g} um: {name} "
              f"lookup {looked[name] * 1e15:.4f} fF, direct {value * 1e15:.4f} fF, {errors[name]:+.2%}")
    return errors


# Case G5 of the design review: a device of six 0.3 um fingers at L = 0.18 um, where the
# one-finger table times six gave 18.4 % more gate capacitance than an AC run
def test_six_fingers_at_the_reported_point(tmp_path):
    errors = compare(tmp_path, "sg13_lv_nmos", "tt", 27, 0.3, 6, 0.18, 0.716, 1.013, 0.111)
    misses = {name: f"{error:+.2%}" for name, error in errors.items() if abs(error) > LIMIT}
    assert not misses


@pytest.mark.parametrize("fingers", [1, 4])
def test_minimum_length_device_of_one_and_four_fingers(tmp_path, fingers):
    errors = compare(tmp_path, "sg13_lv_nmos", "tt", 27, 1.0, fingers, 0.13, 0.7, 0.6, 0.0)
    misses = {name: f"{error:+.2%}" for name, error in errors.items() if abs(error) > LIMIT}
    assert not misses


# Three points per device (corner, temperature, finger width, L, VGS, VDS and VSB): the
# NMOS points are those of the table check that found the fault, the PMOS points one at
# minimum length, one hot and slow and one cold and fast in triode; each off the grid
POINTS = [
    ("sg13_lv_nmos", "tt", 27, 0.3, 0.18, 0.716, 1.013, 0.111),
    ("sg13_lv_nmos", "fs", 27, 0.5, 0.138, 0.704, 1.162, 0.347),
    ("sg13_lv_nmos", "ss", 27, 0.15, 0.5, 0.919, 0.77, 0.249),
    ("sg13_lv_pmos", "tt", 27, 1.0, 0.13, 0.81, 0.63, 0.05),
    ("sg13_lv_pmos", "ss", 125, 0.5, 0.3, 0.67, 0.91, 0.31),
    ("sg13_lv_pmos", "ff", -40, 2.0, 0.75, 1.01, 0.21, 0.13),
]


# A listed miss: the model's operating-point Css, which the tables store, lies above the
# AC run's by a part that grows with the device's gm (0 % with the device off, 0.12 % at
# VGS = 0.4 V, 2.7 % at 0.7 V and 6.9 % at 1.2 V for one 1 um finger at L = 0.13 um, tt,
# VDS = 0.6 V), 2.9 % at this point with one finger
MISSES = {("sg13_lv_nmos", "fs", 6): "Css with the source junction, six fingers of 0.5 um at the fs "
          "point: lookup 3.092 fF against 2.996 fF from AC, +3.21 %"}


def limit_cases():
    for point in POINTS:
        for fingers in (1, 2, 6):
            reason = MISSES.get((point[0], point[1], fingers))
            marks = [pytest.mark.xfail(strict=True, reason=reason)] if reason else []
            yield pytest.param(*point, fingers, marks=marks)


@pytest.mark.parametrize("device, corner, temp, width, length, vgs, vds, vsb, fingers", limit_cases())
def test_every_capacitance_within_3_percent(tmp_path, device, corner, temp, width, length, vgs, vds,
                                            vsb, fingers):
    errors = compare(tmp_path, device, corner, temp, width, fingers, length, vgs, vds, vsb)
    misses = {name: f"{error:+.2%}" for name, error in errors.items() if abs(error) > LIMIT}
    assert not misses


# ---- the split into parts per finger and per device

def test_parity_of_the_junctions():
    # at an odd finger count every capacitance is n P + D, at an even one the drain
    # junction is n P and the source junction n P + 2 D
    table = lut.open_table("sg13_lv_nmos", "tt", 27, 0.3)
    for fingers, drain, source in ((3, 1, 1), (4, 0, 2)):
        share = table._finger_share("CJD_W", fingers)
        assert share["CJD"] == pytest.approx(1 - drain / fingers)
        assert share["CJS"] == pytest.approx(1 - source / fingers)
        assert share["CGG"] == pytest.approx(1 - 1 / fingers)


def test_one_finger_takes_the_one_finger_sweep():
    table = lut.open_table("sg13_lv_nmos", "tt", 27, 0.3)
    il, iv, idd, ig = 1, 2, 4, 30
    bias = dict(VGS=table.axes["VGS"][ig], L=table.axes["L"][il], VDS=table.axes["VDS"][idd],
                VSB=table.axes["VSB"][iv])
    for name in ("CGG", "CGS", "CGD", "CJD", "CJS"):
        assert table.look_up_bias(f"{name}_W", **bias, fingers=1) == pytest.approx(
            table.data[name][il, iv, idd, ig], rel=1e-12)


@pytest.mark.parametrize("call", [
    lambda table: table.look_up_bias("CGG_W", VGS=0.7, L=0.18, VDS=0.6),
    lambda table: table.look_up_switch("CJD_W", VGS=1.2, L=0.13),
    lambda table: table.look_up("GM_CGG", GM_ID=12, L=0.18, VDS=0.6),
], ids=["bias", "switch", "gm_id"])
def test_capacitance_without_a_finger_count_fails(call):
    table = lut.open_table("sg13_lv_nmos", "tt", 27, 0.3)
    with pytest.raises(lut.LutError, match="depends on the finger count; give the device's fingers"):
        call(table)


@pytest.mark.parametrize("fingers", [0, -2, 1.5, True, "6"])
def test_bad_finger_count_fails(fingers):
    table = lut.open_table("sg13_lv_nmos", "tt", 27, 0.3)
    with pytest.raises(lut.LutError, match=f"fingers must be a whole number of 1 or more, got {fingers!r}"):
        table.look_up_bias("CGG_W", VGS=0.7, L=0.18, VDS=0.6, fingers=fingers)


def test_gm_over_cgg_of_six_fingers_against_the_gate_lookup():
    # gm/Cgg at a gm/ID: gm per um from the one-finger sweep, Cgg of six fingers
    table = lut.open_table("sg13_lv_nmos", "tt", 27, 0.3)
    point = dict(GM_ID=12, L=0.18, VDS=0.6, VSB=0.2)
    gm = table.look_up("GM_W", **point)
    six = table.look_up("CGG_W", **point, fingers=6)
    one = table.look_up("CGG_W", **point, fingers=1)
    assert six < one
    assert table.look_up("GM_CGG", **point, fingers=6) == pytest.approx(gm / six, rel=1e-9)
