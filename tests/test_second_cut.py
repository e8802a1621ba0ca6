"""Second-cut models of the flash comparator against hand calculations and ngspice"""

import math
import re
import subprocess
from pathlib import Path

import pytest

from dahgm import design, lut, predict, second_cut

ROOT = Path(__file__).parent.parent
DESIGN = ROOT / "designs" / "flash_comparator.toml"
TABLES = ROOT / "build" / "lut"
KT = second_cut.BOLTZMANN * 300.15


@pytest.fixture
def model():
    return second_cut.SecondCut(design.load_flash_comparator(DESIGN), "tt", TABLES)


def fixed(model, monkeypatch, **values):
    """Replace some of the model's quantities by given ones."""
    for name, value in values.items():
        monkeypatch.setattr(model, name, value if callable(value) else (lambda *args, v=value, **kw: v))


# ---------------------------------------------------------------- hand calculations

def test_noise_against_the_four_device_formula(model, monkeypatch):
    # four devices of gm 100 uS at 10 uA (gm/ID 10) and gamma 0.8; each side carries 20 uA
    # and integrates over 20 fF and 0.5 V, 10 fC; the signal gain is one device's gm
    gm, current, gamma, charge = 100e-6, 10e-6, 0.8, 20e-15 * 0.5
    gates = model.gates(0)
    fixed(model, monkeypatch, integration=(0.2, [2 * current, 2 * current], gates, 0.9),
          summing=20e-15, swing=0.5, gamma=gamma, signal_gain=gm,
          bias=lambda name, output, *args: {"GM_W": gm}[output])
    expected = math.sqrt(16 * KT * gamma / (gm / current * charge))
    assert model.noise(0) == pytest.approx(expected, rel=1e-9)


def test_kickback_against_r_c_dv_dt(model, monkeypatch):
    # summing node falling at 20 uA over 20 fF (1 V/ns) through 1 fF, and the common
    # source node falling 0.2 V in 0.1 ns (2 V/ns) through 3 fF: 1 kOhm x 7 uA
    fixed(model, monkeypatch, integration=(0.2, [20e-6, 20e-6], model.gates(0), 0.9),
          reset_common_source=0.4, summing=20e-15, tail_current=1.0, tail_on_time=0.1e-9,
          common_source=10e-15, input_gate_source=0.0,
          bias=lambda name, output, *args: {"CGD_W": 1e-15, "CGS_W": 3e-15}[output])
    assert model.kickback(0) == pytest.approx(1e3 * (1e-15 * 1e9 + 3e-15 * 2e9), rel=1e-9)


def test_kickback_common_source_limited_by_the_tail(model, monkeypatch):
    # a tail of 10 uA into 10 fF moves the common source node at 1 V/ns, slower than 2 V/ns
    fixed(model, monkeypatch, integration=(0.2, [0.0, 0.0], model.gates(0), 0.9),
          reset_common_source=0.4, summing=20e-15, tail_current=10e-6, tail_on_time=0.1e-9,
          common_source=10e-15, input_gate_source=0.0,
          bias=lambda name, output, *args: {"CGD_W": 1e-15, "CGS_W": 3e-15}[output])
    assert model.kickback(0) == pytest.approx(1e3 * 3e-15 * 1e9, rel=1e-9)


@pytest.mark.parametrize("larger", ["input_p", "reference_n"])
def test_kickback_is_the_worst_pin_in_either_order(model, monkeypatch, larger):
    # one pin's device couples 2 fF from its drain, the others 1 fF
    fixed(model, monkeypatch, integration=(0.2, [20e-6, 20e-6], model.gates(0), 0.9),
          reset_common_source=0.4, summing=20e-15, tail_current=1.0, tail_on_time=0.1e-9,
          common_source=10e-15, input_gate_source=0.0,
          bias=lambda name, output, *args: {"CGD_W": 2e-15 if name == larger else 1e-15, "CGS_W": 0.0}[output])
    assert model.kickback(0) == pytest.approx(1e3 * 2e-15 * 1e9, rel=1e-9)


def test_energy_against_c_v_squared(model, monkeypatch):
    fixed(model, monkeypatch, clock_nets=(1e-15, 2e-15, 3e-15), output=4e-15, stop=5e-15,
          summing=6e-15, latch_source=7e-15, latch_out=8e-15, common_source=9e-15,
          tail_nodes=10e-15, reset_common_source=0.4, bias_current=100e-9)
    vdd = 1.2
    charge = vdd * (1 + 2 + 3 + 4 + 5 + 2 * 6 + 2 * 7 + 8) * 1e-15 + 0.4 * 19e-15 + 100e-9 * 12.5e-9
    assert model.energy(0) == pytest.approx(charge * vdd, rel=1e-9)


def test_integration_time_within_the_decision_time(model, monkeypatch):
    # with every other phase set to nothing, the decision time is the summing node's
    # fall C dV / I: 20 fF over 0.5 V at 10 uA is 1 ns
    fixed(model, monkeypatch, clock_nets=(0.0, 0.0, 0.0), output=0.0, latch_out=0.0,
          summing=20e-15, latch_source=-20e-15, swing=0.5,
          integration=(0.2, [10e-6, 10e-6], model.gates(0), 0.9), signal_gain=1e-4)
    assert model.decision_time(0) == pytest.approx(1e-9, rel=1e-6)


def test_trim_range_is_the_whole_dac_against_the_gain(model, monkeypatch):
    fixed(model, monkeypatch, unit_current=100e-9, signal_gain=200e-6)
    assert model.trim_range(0) == {"trim_up": pytest.approx(63 * 0.5e-3), "trim_down": pytest.approx(63 * 0.5e-3)}


def test_residual_of_an_even_step(model, monkeypatch):
    # a step of 1 mV with matched units and the whole spread inside the range
    fixed(model, monkeypatch, unit_current=100e-9, signal_gain=100e-6, unit_spread=0.0,
          raw_sigma=1e-3)
    low, high = model.residual(0)
    assert high == pytest.approx(3 * 1e-3 / math.sqrt(12), rel=1e-6) and low == -high


@pytest.mark.parametrize("spread, larger", [(0.1, True), (0.0, False)])
def test_unit_mismatch_widens_the_residual(model, monkeypatch, spread, larger):
    fixed(model, monkeypatch, unit_current=100e-9, signal_gain=100e-6, unit_spread=spread,
          raw_sigma=1e-3)
    assert (model.residual(0)[1] > 3 * 1e-3 / math.sqrt(12) * 1.001) == larger


# ---------------------------------------------------------------- against ngspice

def test_tail_stack_and_trim_bias_against_an_operating_point(tmp_path, model):
    # the tail, stop and switch with gates at VDD and the drain at 0.2 V, and the trim bias
    # chain, solved from the tables and by ngspice at tt
    tech, _ = lut.model_paths()
    size = model.size

    def mos(name, d, g, s, b, key):
        kind = "sg13_lv_pmos" if size[key]["kind"] == "pmos" else "sg13_lv_nmos"
        fingers = size[key]["fingers"]
        return (f"x{name} {d} {g} {s} {b} {kind} w={size[key]['w'] * fingers:g}u "
                f"l={size[key]['l']:g}u ng={fingers}")

    chain = ["vdd"] + [f"p{k}" for k in range(1, model.stack)] + ["vc"]
    lines = ["* tail stack and trim bias", f".lib {tech / 'models' / 'cornerMOSlv.lib'} mos_tt",
             ".temp 27", "vdd vdd 0 1.2", "vcs cs 0 0.2",
             mos("t", "cs", "vdd", "tl", "0", "tail"), mos("s", "tl", "vdd", "tg", "0", "tail_stop"),
             mos("w", "tg", "vdd", "0", "0", "tail_switch")]
    lines += [mos(f"b{k}", chain[k + 1], "0", chain[k], "vdd", "bias_source") for k in range(model.stack)]
    lines += ["vmeter vc vcm 0", mos("c", "vcm", "vcm", "vb", "0", "bias_cascode"),
              mos("m", "vb", "vb", "0", "0", "bias_mirror"),
              ".control", "set num_threads=1", "op", "print -i(vcs) i(vmeter)", ".endc", ".end"]
    (tmp_path / "stack.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text(lut.spiceinit(tech))
    done = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=tmp_path, capture_output=True, text=True)
    tail = re.search(r"-i\(vcs\)\s*=\s*(\S+)", done.stdout)
    bias = re.search(r"i\(vmeter\)\s*=\s*(\S+)", done.stdout)
    assert done.returncode == 0 and tail and bias, done.stdout[-2000:] + done.stderr[-2000:]
    assert model.tail_current(0.2) == pytest.approx(float(tail.group(1)), rel=0.05)
    assert model.bias_current() == pytest.approx(float(bias.group(1)), rel=0.05)


# ---------------------------------------------------------------- inputs

def test_missing_wiring_entry_is_named():
    data = design.load_flash_comparator(DESIGN)
    del data["wiring"]["stop_ff"]
    with pytest.raises(design.DesignError, match=r"\[wiring\] lacks stop_ff"):
        second_cut.SecondCut(data, "tt", TABLES)


def test_second_cut_is_modelled_and_another_topology_is_not(capsys):
    data = design.load_flash_comparator(DESIGN)
    assert predict.modelled(data) == "second cut"
    del data["device"]["precharge"]
    import sys
    assert predict.predictions(data, stream=sys.stdout) == {}
    assert "no model of the second cut topology" in capsys.readouterr().out


def test_every_row_is_predicted_at_every_corner_and_tap():
    points = second_cut.corner_predictions(design.load_flash_comparator(DESIGN), "tt", TABLES)
    rows = {"decision_time", "energy", "noise", "kickback", "trim_up", "trim_down", "offset_trimmed"}
    assert {(row, tap) for row, _, tap in points} == {(row, tap) for row in rows for tap in (0, 31)}
    low, high = points["offset_trimmed", "tt", 0]
    assert low < 0 < high
    assert all(value > 0 for key, value in points.items() if key[0] != "offset_trimmed")
