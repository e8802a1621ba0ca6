"""Flash comparator predictions against hand calculations"""

import math
from pathlib import Path

import numpy as np
import pytest

from dahgm import design, lut, predict

ROOT = Path(__file__).parent.parent
# the first cut, the topology that the models describe
FIRST_CUT = ROOT / "tests" / "cases" / "designs" / "first_cut.toml"


@pytest.fixture(scope="module")
def model():
    data = design.load(FIRST_CUT, predict.FIRST_CUT)
    return predict.Comparator(data, "tt", ROOT / "build" / "lut")


@pytest.mark.parametrize("reach", [0.0, 0.7, 1.5, 3.0])
def test_clipped_variance_against_an_integral(reach):
    sigma = 2.0
    x = np.linspace(reach, reach + 12 * sigma, 200001)
    density = np.exp(-x * x / (2 * sigma * sigma)) / (sigma * math.sqrt(2 * math.pi))
    expected = np.trapezoid((x - reach) ** 2 * density, x)
    assert predict.clipped_variance(sigma, reach) == pytest.approx(expected, rel=1e-4)


def test_raw_sigma_against_pelgrom_by_hand(model):
    # four devices of 4 x 1 um by 0.26 um at 3.9 mV um each; at tap 31 only vip and
    # vrp conduct, and the signal gain is half that of one conducting device
    single = 3.9e-3 / math.sqrt(4 * 1.0 * 0.26)
    assert model.raw_sigma(0) == pytest.approx(2 * single, rel=0.03)
    assert model.raw_sigma(31) == pytest.approx(2 * math.sqrt(2) * single, rel=0.03)


@pytest.mark.parametrize("tap", [0, 31])
def test_threshold_is_nominal_at_the_zero_code(model, tap):
    # the bisection of +-0.5 V in 18 steps resolves 3.8 uV
    assert abs(model.threshold(tap, 0)) < 5e-6


def test_trim_sense_and_symmetry(model):
    assert model.threshold(0, 1) < 0 < model.threshold(0, -1)
    assert model.threshold(0, 1) == pytest.approx(-model.threshold(0, -1), rel=1e-3)


def test_shared_level_by_hand(model):
    # charge of the latch source at VDD shared with the summing node from 0 V
    latch = (model.switch("source_cap", "CGG_W", 1.2) + model.switch("reset_source", "CJD_W", 0.0)
             + model.switch("isolation", "CJS_W", 0.0) + model.switch("latch_n", "CJS_W", 0.0))
    assert model.share == pytest.approx(1.2 * latch / (latch + model.summing_node), rel=1e-9)
    assert 0.3 < model.share < 0.5


def test_kickback_by_hand(model):
    # vip at tap 0: drain charge Cgd x V_share delivered over the jump time into 1 kOhm;
    # every device of the first cut has one finger
    table = lut.open_table("sg13_lv_nmos", "tt", 27, 1.0)
    coupling = table.look_up_bias("CGD_W", VGS=0.6, L=0.26, VDS=0.0, fingers=1) * 4.0
    gate = table.look_up_switch("CGG_W", VGS=0.6, L=0.26, fingers=1) * 4.0
    pull_up = lut.open_table("sg13_lv_pmos", "tt", 27, 1.0).look_up_switch("GON_W", VGS=1.2, L=0.13) * 1.0
    narrow = lut.open_table("sg13_lv_nmos", "tt", 27, 0.3)
    nmos = lut.open_table("sg13_lv_nmos", "tt", 27, 0.5)
    pmos = lut.open_table("sg13_lv_pmos", "tt", 27, 0.5)
    clock = (10.7e-15 + narrow.look_up_switch("CGG_W", VGS=1.2, L=0.8, fingers=1) * 0.3
             + 2 * nmos.look_up_switch("CGG_W", VGS=1.2, L=0.13, fingers=1) * 0.5
             + 2 * pmos.look_up_switch("CGG_W", VGS=1.2, L=0.13, fingers=1) * 0.5
             + 2 * pmos.look_up_switch("CGG_W", VGS=1.2, L=0.13, fingers=1) * 0.5)
    series = model.latch * model.summing_node / (model.latch + model.summing_node)
    isolation = nmos.look_up_switch("GON_W", VGS=1.2 - model.share, L=0.13, VSB=model.share) * 0.5
    jump = 2.2 * clock / pull_up + series / isolation
    kick = coupling * model.share / jump * 1e3 * (1 - math.exp(-jump / (1e3 * gate)))
    assert model.kickback(0) == pytest.approx(1e3 * kick, rel=0.01)


def test_missing_wiring_fails():
    data = design.load(FIRST_CUT, predict.FIRST_CUT)
    del data["wiring"]["clock_ff"]
    with pytest.raises(design.DesignError, match=r"needs \[wiring\]"):
        predict.Comparator(data, "tt", ROOT / "build" / "lut")


def test_unknown_corner_fails():
    data = design.load(FIRST_CUT, predict.FIRST_CUT)
    with pytest.raises(design.DesignError, match="corner 'fs' is not a sign-off corner"):
        predict.Comparator(data, "fs", ROOT / "build" / "lut")
