"""Looped table sweeps"""

import io
import os
import subprocess
from pathlib import Path
from string import Template

import numpy as np
import pytest

from dahgm import lut

CASES = Path(__file__).parent / "cases" / "lut"
GRID = lut.Grid(lengths=(0.13, 0.5), vsb=(0.0, 1.2), vgs_step=0.06, vds_step=0.12)
TABLE = ("sg13_lv_nmos", 5.0, "tt", 27)
NAME = "sg13_lv_nmos_w5-tt-27C"


def changed_deck(tmp_path, monkeypatch, old, new):
    # point the build at a copy of the sweep deck with one change
    text = lut.DECK.read_text()
    assert old in text
    deck = tmp_path / "sweep.sp"
    deck.write_text(text.replace(old, new))
    monkeypatch.setattr(lut, "DECK", deck)


def per_run_slice(folder, length, vsb):
    """One length and VSB in an ngspice run of its own, as the tables were built before."""
    tech, _ = lut.model_paths()
    device, width, corner, temp = TABLE
    deck = Template((CASES / "slice.sp").read_text()).substitute(
        models=tech / "models", corner=corner, temp=temp, model=device, width=f"{width:g}",
        length=f"{length:g}", bulk=f"{-vsb:g}", vgs_stop=f"{GRID.stop:g}",
        vgs_step=f"{GRID.vgs_step:g}", vds_stop=f"{GRID.stop:g}", vds_step=f"{GRID.vds_step:g}")
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck)
    (folder / ".spiceinit").write_text(lut.spiceinit(tech))
    env = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": lut.KIT}
    result = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout[-2000:]
    [(names, values)] = lut.read_raw(folder / "sweep.raw")
    return lut.sweep_quantities(names, values, device, width, length, vsb, GRID, str(folder))


def test_batched_build_equals_per_run_build(tmp_path):
    lut.build(root=tmp_path / "batched", tables=[TABLE], grid=GRID, stream=io.StringIO())
    table = lut.Table(tmp_path / "batched" / f"{NAME}.npz")
    worst = 0.0
    for il, length in enumerate(GRID.lengths):
        for iv, vsb in enumerate(GRID.vsb):
            alone = per_run_slice(tmp_path / f"l{length:g}-vsb{vsb:g}", length, vsb)
            for name in lut.QUANTITIES:
                looped, single = table.data[name][il, iv], alone[name]
                difference = np.abs(looped - single) / np.maximum(np.abs(single), 1e-300)
                worst = max(worst, float(difference.max()))
            print(f"L = {length:g} um, VSB = {vsb:g} V: largest relative difference so far {worst:.3g}")
    assert worst <= 1e-9


def test_skipped_alterparam_fails_the_table(tmp_path, monkeypatch):
    changed_deck(tmp_path, monkeypatch, "alterparam length =", "alterparam lenght =")
    out = tmp_path / "lut"
    with pytest.raises(lut.LutError, match=r"log reads .*(lenght|skipped)"):
        lut.build(root=out, tables=[TABLE], grid=GRID, stream=io.StringIO())
    assert not list(out.glob("*.npz"))

    # without the log, the slices themselves give the repeated length away
    raw = out / "runs" / NAME / "sweep.raw"
    with pytest.raises(lut.LutError, match=r"slice 3 .* L = 0.13 where the loop set 0.5; a loop step "
                                           r"was skipped or repeated"):
        lut.table_slices(raw, "sg13_lv_nmos", 5.0, GRID)


def test_aborted_point_fails_the_table(tmp_path, monkeypatch):
    # make the second length's sweep fail at VGS = 0.5 V
    changed_deck(tmp_path, monkeypatch, ".param length=${first_length}\n",
                 ".param length=${first_length} edge=10\nrx x 0 1k\nbx x 0 i={1e-6*ln(edge - v(g))}\n")
    text = lut.DECK.read_text().replace("    reset\n", "    if $$length = 0.5\n      alterparam edge = 0.5\n"
                                                     "    end\n    reset\n", 1)
    lut.DECK.write_text(text)
    out = tmp_path / "lut"
    with pytest.raises(lut.LutError, match=r"exit 1|log reads"):
        lut.build(root=out, tables=[TABLE], grid=GRID, stream=io.StringIO())
    log = (out / "runs" / NAME / "ngspice.log").read_text()
    assert "dc simulation(s) aborted" in log
    assert not list(out.glob("*.npz"))


def test_abort_line_in_the_log_fails_the_table(tmp_path, monkeypatch):
    # print an abort line from a run that otherwise ends well
    changed_deck(tmp_path, monkeypatch, "    destroy all\n", "    destroy all\n    echo analysis aborted\n")
    with pytest.raises(lut.LutError, match="log reads 'analysis aborted'"):
        lut.build(root=tmp_path / "lut", tables=[TABLE], grid=GRID, stream=io.StringIO())


def test_missing_slice_fails_the_table(tmp_path, monkeypatch):
    # stop the loop after the first length
    changed_deck(tmp_path, monkeypatch, "    destroy all\n", "    destroy all\n    if $$length = 0.5\n"
                 "      break\n    end\n")
    with pytest.raises(lut.LutError, match="3 slices where the grid has 4"):
        lut.build(root=tmp_path / "lut", tables=[TABLE], grid=GRID, stream=io.StringIO())
