"""gm/ID tables"""

import bisect
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
import zipfile
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path
from string import Template

import numpy as np

from . import design

KIT = "ihp-sg13g2"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")

WIDTHS = design.FINGER_WIDTHS
CORNERS = (("tt", 27), ("ss", 27), ("ff", 27), ("sf", 27), ("fs", 27), ("ss", 125), ("ff", -40))
SIGNOFF_CORNERS = {"tt": ("tt", 27), "ss": ("ss", 125), "ff": ("ff", -40)}
MODEL_FILES = ("models/cornerMOSlv.lib", "models/sg13g2_moslv_mod.lib",
               "models/sg13g2_moslv_parm.lib", "osdi/psp103.osdi", "osdi/psp103_nqs.osdi")
DECK = Path(__file__).with_name("sweep.sp")
ROOT = Path("build/lut")

# quantities stored per table from the one-finger sweep; all but VTH are per um of width
QUANTITIES = ("ID", "GM", "GDS", "GMB", "VTH", "SID", "CGG", "CGS", "CGD", "CDD", "CSS", "CJD", "CJS")
SAVED = ("ids", "gm", "gds", "gmb", "vth", "sid", "cgg", "cgs", "cgd", "cdd", "css",
         "cgsol", "cgdol", "cjd", "cjs")
AXES = ("L", "VSB", "VDS", "VGS")

# The kit's subcircuit gives each capacitance a part per device beside its part per
# finger: the gate overlaps have a part per device at any finger count, and the
# junctions follow the drain and source areas and perimeters that the subcircuit
# works out, which share the diffusion between fingers. With the part per finger P
# and the part per device D, a device of n fingers has n P + k D, where k is 1 for
# the gate, drain and source capacitances and for the junctions at an odd n, while
# at an even n the drain junction has k = 0 and the source junction k = 2. A second
# sweep with Grid.cap_fingers fingers gives D, stored per um of finger width on a
# coarser grid of VDS and VGS as DEVICE_<quantity>.
CAPACITANCES = ("CGG", "CGS", "CGD", "CDD", "CSS", "CJD", "CJS")
CAP_SAVED = ("cgg", "cgs", "cgd", "cdd", "css", "cgsol", "cgdol", "cjd", "cjs")
DEVICE_PARTS = tuple(f"DEVICE_{name}" for name in CAPACITANCES)
CAP_AXES = ("VDS_CAP", "VGS_CAP")

# gm/ID is 0/0 at VDS = 0, so gm/ID lookups use VDS of this or more
GM_ID_MIN_VDS = 0.05
BOLTZMANN = 1.380649e-23

OUTPUTS = ("ID_W", "GM_W", "GM_CGG", "GM_GDS", "GAMMA", "VGS", "VTH", "GMB_GM",
           "CGG_W", "CGS_W", "CGD_W", "CDD_W", "CSS_W", "CJD_W", "CJS_W")
SWITCH_OUTPUTS = ("GON_W", "CGG_W", "CJD_W", "CJS_W")
BIAS_OUTPUTS = ("ID_W", "GM_W", "GDS_W", "CGG_W", "CGS_W", "CGD_W", "CJD_W", "CJS_W")
# outputs that depend on the finger count, which their lookups must be given
FINGER_OUTPUTS = ("GM_CGG",) + tuple(f"{name}_W" for name in CAPACITANCES)


class LutError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple = (0.13, 0.18, 0.26, 0.36, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0)
    vgs_step: float = 0.02
    vds_step: float = 0.06
    stop: float = 1.32
    vsb: tuple = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)
    # the capacitances' second sweep: its finger count (odd, see CAPACITANCES) and steps
    cap_fingers: int = 3
    cap_vgs_step: float = 0.06
    cap_vds_step: float = 0.12

    def vgs(self):
        return _axis(self.stop, self.vgs_step, "VGS")

    def vds(self):
        return _axis(self.stop, self.vds_step, "VDS")

    def capacitance_grid(self):
        """The grid of the capacitances' second sweep: its points are points of this grid."""
        if not (isinstance(self.cap_fingers, int) and self.cap_fingers >= 3 and self.cap_fingers % 2):
            raise LutError(f"the capacitances' second sweep needs an odd finger count of 3 or more, "
                           f"not {self.cap_fingers!r}")
        for name, step, fine in (("VGS", self.cap_vgs_step, self.vgs_step),
                                 ("VDS", self.cap_vds_step, self.vds_step)):
            ratio = step / fine
            if ratio < 1 - 1e-9 or abs(ratio - round(ratio)) > 1e-9:
                raise LutError(f"the capacitances' {name} step {step:g} V is not a whole multiple "
                               f"of the grid's {fine:g} V")
        return Grid(lengths=self.lengths, vgs_step=self.cap_vgs_step, vds_step=self.cap_vds_step,
                    stop=self.stop, vsb=self.vsb, cap_fingers=self.cap_fingers,
                    cap_vgs_step=self.cap_vgs_step, cap_vds_step=self.cap_vds_step)

    def describe(self):
        coarse = self.capacitance_grid()
        return {"L": list(self.lengths), "VSB": list(self.vsb),
                "VDS": self.vds().tolist(), "VGS": self.vgs().tolist(),
                "cap_fingers": self.cap_fingers, "VDS_CAP": coarse.vds().tolist(),
                "VGS_CAP": coarse.vgs().tolist()}


def _axis(stop, step, name):
    count = stop / step
    if abs(count - round(count)) > 1e-9:
        raise LutError(f"the {name} step {step:g} V does not divide the sweep's end, {stop:g} V")
    return np.round(np.arange(round(count) + 1) * step, 9)


GRID = Grid()


def temp_tag(temp):
    return f"{temp}C" if temp >= 0 else f"n{-temp}C"


def table_name(device, width, corner, temp):
    return f"{device}_w{width:g}-{corner}-{temp_tag(temp)}"


def width_for(finger_width):
    """The swept width of a device of this finger width (um); raise for any other width."""
    if not (isinstance(finger_width, (int, float)) and finger_width > 0):
        raise LutError(f"finger width must be positive, got {finger_width!r} um")
    width = design.swept_width(finger_width)
    if width is None:
        swept = ", ".join(f"{value:g}" for value in WIDTHS)
        raise LutError(f"finger width {finger_width:g} um is not swept; the tables hold {swept} um")
    return width


def check_corner(corner, temp):
    if corner not in {name for name, _ in CORNERS}:
        known = ", ".join(sorted({name for name, _ in CORNERS}))
        raise LutError(f"corner '{corner}' is not a corner of cornerMOSlv ({known})")
    if (corner, temp) not in CORNERS:
        built = ", ".join(f"{name} at {t} C" for name, t in CORNERS)
        raise LutError(f"no table is built for corner {corner} at {temp} C; tables exist for {built}")


def check_device(device):
    if device not in DEVICES:
        raise LutError(f"device '{device}' is not swept; the tables hold {', '.join(DEVICES)}")


# ---- sweeps

def model_paths():
    tech = design.kit_root(KIT) / "libs.tech" / "ngspice"
    paths = [tech / name for name in MODEL_FILES]
    for path in paths:
        if not path.is_file():
            raise LutError(f"model file {path} is missing")
    return tech, paths


def model_digest():
    digest = hashlib.sha256()
    _, paths = model_paths()
    for path in paths:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def table_key(device, width, corner, temp, grid, models, deck_text):
    identity = {"device": device, "width": float(width), "corner": corner, "temp": temp,
                "grid": grid.describe(), "models": models,
                "deck": hashlib.sha256(deck_text.encode()).hexdigest()}
    return hashlib.sha256(json.dumps(identity, sort_keys=True).encode()).hexdigest()


def sweep_deck(template, device, width, corner, temp, grid, models_dir, fingers=1):
    """The deck of one table's sweep: every quantity with one finger, or the
    capacitances alone with more fingers of the same width."""
    sign = -1 if device.endswith("pmos") else 1
    saved = SAVED if fingers == 1 else CAP_SAVED
    saves = "".join(f"    save {' '.join(f'@n.x1.n{device}[{name}]' for name in saved[start:start + 4])}\n"
                    for start in range(0, len(saved), 4))
    return Template(template).substitute(
        models=models_dir, corner=corner, temp=temp, model=device,
        total_width=f"{fingers * width:g}", fingers=fingers, saves=saves,
        first_length=f"{grid.lengths[0]:g}",
        lengths=" ".join(f"{length:g}" for length in grid.lengths),
        bulks=" ".join(f"{-sign * vsb:g}" for vsb in grid.vsb),
        vgs_stop=f"{sign * grid.stop:g}", vgs_step=f"{sign * grid.vgs_step:g}",
        vds_stop=f"{sign * grid.stop:g}", vds_step=f"{sign * grid.vds_step:g}")


def read_raw(path):
    """Read every plot of an ngspice binary raw file of real vectors: [(names, rows by points)]."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"raw file {path} does not exist")
    data = path.read_bytes()
    plots = []
    start = 0
    while start < len(data):
        names, values, start = _read_plot(path, data, start, len(plots) + 1)
        plots.append((names, values))
    if not plots:
        raise LutError(f"{path}: the file is empty")
    return plots


def _read_plot(path, data, start, number):
    where = f"{path}, plot {number}"
    marker = data.find(b"Binary:\n", start)
    if marker < 0:
        raise LutError(f"{where}: no binary section; not an ngspice binary raw file")
    header = data[start:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 2 or not words[0].isdigit():
                raise LutError(f"{where}: garbled variable line {line!r}")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags", "").lower() != "real":
        raise LutError(f"{where}: expected real vectors, found flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise LutError(f"{where}: the header lacks its variable or point count") from None
    if count != len(names):
        raise LutError(f"{where}: header names {count} variables but lists {len(names)}")
    body = marker + len(b"Binary:\n")
    end = body + 8 * count * points
    if end > len(data):
        raise LutError(f"{where}: {len(data) - body} bytes of data where {count} x {points} values "
                       f"need {8 * count * points}; the file is cut off")
    values = np.frombuffer(data[body:end], dtype="<f8").reshape(points, count)
    return names, values, end


def _vector(names, values, name, where):
    if name not in names:
        raise LutError(f"{where}: vector {name} is missing")
    return values[:, names.index(name)]


def sweep_quantities(names, values, device, width, length, vsb, grid, where, fingers=1):
    """Turn one slice of a sweep into the stored quantities, shaped (VDS, VGS), per um
    of the device's whole width; a sweep of several fingers gives the capacitances alone."""
    sign = -1 if device.endswith("pmos") else 1
    vgs, vds = grid.vgs(), grid.vds()
    shape = (len(vds), len(vgs))
    if values.shape[0] != shape[0] * shape[1]:
        raise LutError(f"{where}: {values.shape[0]} points where the grid has {shape[0] * shape[1]}")
    gate = sign * _vector(names, values, "v(g)", where).reshape(shape)
    drain = sign * _vector(names, values, "v(d)", where).reshape(shape)
    if np.abs(gate - vgs[None, :]).max() > 1e-6 or np.abs(drain - vds[:, None]).max() > 1e-6:
        raise LutError(f"{where}: the swept voltages do not follow the grid")

    def op(name):
        prefix = f"@n.x1.n{device}[{name}]"
        for vector in (prefix, f"i({prefix})", f"v({prefix})"):
            if vector in names:
                return values[:, names.index(vector)].reshape(shape)
        raise LutError(f"{where}: operating-point value {name} is missing")

    # check that the slice is the one the loop meant
    found = {"L": op("l") * 1e6, "W": op("w") * 1e6,
             "VSB": -sign * _vector(names, values, "v(b)", where)}
    width = fingers * width
    for name, value in (("L", length), ("W", width), ("VSB", vsb)):
        if np.abs(found[name] - value).max() > 1e-9 * max(abs(value), 1.0):
            raise LutError(f"{where}: the slice has {name} = {found[name].flat[0]:g} where the loop "
                           f"set {value:g}; a loop step was skipped or repeated")

    raw = {name: op(name) for name in (SAVED if fingers == 1 else CAP_SAVED)}
    for name, array in raw.items():
        if not np.all(np.isfinite(array)):
            raise LutError(f"{where}: {name} holds a value that is not finite")

    # the model's operating-point capacitances leave out the overlaps
    capacitances = {
        "CGG": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / width,
        "CGS": (raw["cgs"] + raw["cgsol"]) / width,
        "CGD": (raw["cgd"] + raw["cgdol"]) / width,
        "CDD": (raw["cdd"] + raw["cgdol"]) / width,
        "CSS": (raw["css"] + raw["cgsol"]) / width,
        "CJD": raw["cjd"] / width, "CJS": raw["cjs"] / width,
    }
    if fingers > 1:
        return capacitances
    return {"ID": raw["ids"] / width, "GM": raw["gm"] / width, "GDS": raw["gds"] / width,
            "GMB": raw["gmb"] / width, "VTH": raw["vth"], "SID": raw["sid"] / width,
            **capacitances}


def spiceinit(tech):
    return "".join(f"osdi '{tech / name}'\n" for name in MODEL_FILES if name.startswith("osdi/"))


# log lines of a run that went wrong without a failing exit status
LOG_FAULT = re.compile(r"error|abort|skipped", re.IGNORECASE)


def run_sweep(folder, deck_text, init_text, device, width, grid, fingers=1):
    """Run one table's sweep in its own folder; return its slices or raise naming the log."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "sweep.sp").write_text(deck_text)
    (folder / ".spiceinit").write_text(init_text)
    log = folder / "ngspice.log"
    env = {**os.environ, "OMP_NUM_THREADS": "1", "PDK": KIT}
    with open(log, "w") as stream:
        status = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, env=env,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise LutError(f"ngspice failed with exit {status}; see {log}")
    for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
        if LOG_FAULT.search(line):
            raise LutError(f"line {number} of the log reads {line.strip()!r}; see {log}")
    try:
        slices = table_slices(folder / "sweep.raw", device, width, grid, fingers)
    except LutError as error:
        raise LutError(f"{error}; see {log}") from None
    shutil.rmtree(folder)
    return slices


def table_slices(path, device, width, grid, fingers=1):
    """Read one slice per length and VSB, in the loop's order, from a table's raw file."""
    plots = read_raw(path)
    expected = [(il, iv) for il in range(len(grid.lengths)) for iv in range(len(grid.vsb))]
    if len(plots) != len(expected):
        raise LutError(f"{path}: {len(plots)} slices where the grid has {len(expected)}")
    slices = {}
    for number, ((il, iv), (names, values)) in enumerate(zip(expected, plots), 1):
        length, vsb = grid.lengths[il], grid.vsb[iv]
        where = f"{path}, slice {number} (L = {length:g} um, VSB = {vsb:g} V)"
        slices[il, iv] = sweep_quantities(names, values, device, width, length, vsb, grid, where,
                                          fingers)
    return slices


# ---- table files

def write_table(path, arrays, meta):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), **arrays)
    os.replace(partial, path)


def stored_key(path):
    """The key of a table file that opens and holds every array, or None.

    Only the file's index and its meta record are read, so a check of every
    table stays fast; a lookup reads and checks the arrays themselves."""
    try:
        with np.load(path) as data:
            if not set(QUANTITIES + AXES + DEVICE_PARTS + CAP_AXES + ("meta",)) <= set(data.files):
                return None
            return json.loads(str(data["meta"])).get("key")
    except (OSError, ValueError, EOFError, zipfile.BadZipFile, json.JSONDecodeError):
        return None


def planned_tables(devices=DEVICES, widths=WIDTHS, corners=CORNERS):
    return [(device, width, corner, temp) for device in devices for width in widths
            for corner, temp in corners]


def build(root=ROOT, jobs=None, tables=None, grid=GRID, stream=None):
    """Sweep and write every table whose key changed; return the names written."""
    root = Path(root)
    stream = stream or sys.stdout
    tables = planned_tables() if tables is None else tables
    jobs = jobs or len(os.sched_getaffinity(0))
    tech, _ = model_paths()
    models = model_digest()
    template = DECK.read_text()
    init_text = spiceinit(tech)
    started = time.monotonic()

    stale = []
    for device, width, corner, temp in tables:
        check_device(device)
        check_corner(corner, temp)
        name = table_name(device, width, corner, temp)
        key = table_key(device, width, corner, temp, grid, models, template)
        if stored_key(root / f"{name}.npz") == key:
            print(f"lut: {name} is up to date", file=stream)
        else:
            stale.append((device, width, corner, temp, name, key))

    written = []
    coarse = grid.capacitance_grid()

    # each table has two runs: every quantity with one finger, and the capacitances
    # alone with coarse.cap_fingers fingers on the coarser grid
    def sweep(table, fingers):
        device, width, corner, temp, name, _ = table
        swept = grid if fingers == 1 else coarse
        deck_text = sweep_deck(template, device, width, corner, temp, swept, tech / "models", fingers)
        folder = root / "runs" / (name if fingers == 1 else f"{name}-ng{fingers}")
        return run_sweep(folder, deck_text, init_text, device, width, swept, fingers)

    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep, table, fingers): (table, fingers)
                   for table in stale for fingers in (1, coarse.cap_fingers)}
        for future in as_completed(futures):
            table, fingers = futures[future]
            error = future.exception()
            if error is not None:
                for other in futures:
                    other.cancel()
                raise LutError(f"{table[4]}, {fingers} finger{'s' if fingers > 1 else ''}: {error}") \
                    from None
            results.setdefault(table[4], {})[fingers] = future.result()
            if len(results[table[4]]) < 2:
                continue
            assemble(root, table, results.pop(table[4]), grid)
            written.append(table[4])
            print(f"lut [{len(written)}/{len(stale)}] {table[4]} written", file=stream, flush=True)

    # drop the emptied run folder
    try:
        (root / "runs").rmdir()
    except OSError:
        pass

    print(f"lut: {len(written)} tables written, {len(tables) - len(stale)} up to date, "
          f"{time.monotonic() - started:.0f} s", file=stream, flush=True)
    return written


def assemble(root, table, results, grid):
    """Write a table from its one-finger slices and its capacitances' second sweep."""
    device, width, corner, temp, name, key = table
    coarse = grid.capacitance_grid()
    fingers = coarse.cap_fingers
    shape = (len(grid.lengths), len(grid.vsb), len(grid.vds()), len(grid.vgs()))
    arrays = {q: np.empty(shape) for q in QUANTITIES}
    for (il, iv), quantities in results[1].items():
        for q in QUANTITIES:
            arrays[q][il, iv] = quantities[q]

    # the coarse grid's points among the grid's
    rows = np.searchsorted(grid.vds(), coarse.vds() - 1e-9)
    columns = np.searchsorted(grid.vgs(), coarse.vgs() - 1e-9)
    coarse_shape = shape[:2] + (len(rows), len(columns))
    for q in CAPACITANCES:
        part = np.empty(coarse_shape)
        for (il, iv), quantities in results[fingers].items():
            one = arrays[q][il, iv][np.ix_(rows, columns)]
            # per um of finger width: D = n (C1 - Cn) / (n - 1), with C1 and Cn per um
            part[il, iv] = fingers * (one - quantities[q]) / (fingers - 1)
        arrays[f"DEVICE_{q}"] = part
    arrays.update(L=np.array(grid.lengths, float), VSB=np.array(grid.vsb, float),
                  VDS=grid.vds(), VGS=grid.vgs(), VDS_CAP=coarse.vds(), VGS_CAP=coarse.vgs())
    meta = {"device": device, "width": width, "corner": corner, "temp": temp, "key": key}
    write_table(root / f"{name}.npz", arrays, meta)
    shutil.rmtree(root / "runs" / name, ignore_errors=True)


# ---- lookups

def _bracket(axis, value, name, low=None, inverse=False):
    """Indices and weights of the grid points around value; raise outside the grid.

    With inverse, the weights are linear in 1/value, as for lengths."""
    first = axis[0] if low is None else low
    if not (first - 1e-9 <= value <= axis[-1] + 1e-9):
        raise LutError(f"{name} = {value:g} lies outside the grid, {first:g} to {axis[-1]:g}")
    upper = bisect.bisect_left(axis, value - 1e-9)
    if upper < len(axis) and abs(axis[upper] - value) <= 1e-9:
        return [(upper, 1.0)]
    lower = upper - 1
    if inverse:
        fraction = (1 / value - 1 / axis[lower]) / (1 / axis[upper] - 1 / axis[lower])
    else:
        fraction = (value - axis[lower]) / (axis[upper] - axis[lower])
    return [(lower, 1.0 - fraction), (upper, fraction)]


class Table:
    """One device, sweep width, corner and temperature."""

    def __init__(self, path):
        path = Path(path)
        self.path = path
        if not path.is_file():
            raise LutError(f"table {path} does not exist; build it with dahgm lut")
        try:
            with np.load(path) as data:
                meta = json.loads(str(data["meta"]))
                arrays = {name: np.array(data[name], float)
                          for name in QUANTITIES + AXES + DEVICE_PARTS + CAP_AXES}
        except KeyError as error:
            raise LutError(f"table {path} lacks {error}; rebuild it with dahgm lut") from None
        except (OSError, ValueError, EOFError, zipfile.BadZipFile, json.JSONDecodeError) as error:
            raise LutError(f"table {path} cannot be read ({error}); rebuild it with dahgm lut") \
                from None
        for key in ("device", "width", "corner", "temp"):
            if key not in meta:
                raise LutError(f"table {path} lacks its {key}; rebuild it with dahgm lut")
        self.device, self.width = meta["device"], meta["width"]
        self.corner, self.temp = meta["corner"], meta["temp"]
        self.key = meta.get("key")
        self.axes = {name: arrays.pop(name) for name in AXES + CAP_AXES}
        self.points = {name: axis.tolist() for name, axis in self.axes.items()}
        self._at_length = {}
        shape = tuple(len(self.axes[name]) for name in AXES)
        coarse = shape[:2] + tuple(len(self.axes[name]) for name in CAP_AXES)
        self.parts = {name: arrays.pop(name) for name in DEVICE_PARTS}
        for name, array in [*arrays.items(), *self.parts.items()]:
            grid = coarse if name.startswith("DEVICE_") else shape
            if array.shape != grid or not np.all(np.isfinite(array)):
                raise LutError(f"table {path}: {name} does not fill the grid {grid}; "
                               "rebuild it with dahgm lut")
        self.data = arrays
        self._gm_id = None
        self.kt = BOLTZMANN * (self.temp + 273.15)
        vds = self.axes["VDS"]
        self.vds_first = vds[vds >= GM_ID_MIN_VDS][0]

    def __repr__(self):
        return f"Table({self.device}, w={self.width:g} um, {self.corner}, {self.temp} C)"

    def look_up(self, output, GM_ID, L, VDS, VSB=0.0, fingers=None):
        """Look up an output at a gm/ID (1/V), length (um), VDS and VSB (V).

        Capacitances and gm/Cgg are those of a device of this many fingers, per
        um of its whole width; the other outputs do not take a finger count."""
        if output not in OUTPUTS:
            raise LutError(f"unknown output '{output}'; choose from {', '.join(OUTPUTS)}")
        share = self._finger_share(output, fingers)
        corners = self._corners(L=L, VDS=VDS, VSB=VSB, vds_low=self.vds_first,
                                inverse=output[:-2] not in CAPACITANCES)
        total = 0.0
        for (il, iv, idd), weight in corners:
            point = self._at_gm_id(GM_ID, il, iv, idd)
            if share is not None:
                for name in CAPACITANCES:
                    point[name] -= share[name] * self._device_part(name, il, iv, self.axes["VDS"][idd],
                                                                   point["VGS"])
            total += weight * self._output(output, point)
        return total

    def look_up_switch(self, output, VGS, L, VSB=0.0, fingers=None):
        """Look up a switch's on-state figure at VDS = 0 against VGS (V), L (um) and VSB (V);
        capacitances are those of a device of this many fingers, per um of its whole width."""
        if output not in SWITCH_OUTPUTS:
            raise LutError(f"unknown switch output '{output}'; choose from "
                           f"{', '.join(SWITCH_OUTPUTS)}")
        share = self._finger_share(output, fingers)
        name = {"GON_W": "GDS", "CGG_W": "CGG", "CJD_W": "CJD", "CJS_W": "CJS"}[output]
        grid = self.at_length(name, L, logarithm=False)
        gates = _bracket(self.points["VGS"], VGS, "VGS")
        bulks = _bracket(self.points["VSB"], VSB, "VSB")
        total = 0.0
        for ig, wg in gates:
            for iv, wv in bulks:
                total += wg * wv * grid[iv][0][ig]
        if share is not None:
            total -= share[name] * self._device_part_at(name, L, 0.0, VGS, VSB)
        return total

    def look_up_bias(self, output, VGS, L, VDS, VSB=0.0, fingers=None):
        """Look up an output at a bias point: VGS, VDS and VSB (V) and L (um);
        capacitances are those of a device of this many fingers, per um of its whole width.

        ID and gds are interpolated in their logarithms, every other quantity
        linearly, between the grid points around the bias."""
        if output not in BIAS_OUTPUTS:
            raise LutError(f"unknown bias output '{output}'; choose from {', '.join(BIAS_OUTPUTS)}")
        share = self._finger_share(output, fingers)
        name = output[:-2]
        logarithm = name in ("ID", "GDS")
        grid = self.at_length(name, L, logarithm)
        gates = _bracket(self.points["VGS"], VGS, "VGS")
        bulks = _bracket(self.points["VSB"], VSB, "VSB")
        drains = _bracket(self.points["VDS"], VDS, "VDS", low=0.0)
        if name == "ID" and len(drains) == 2 and drains[0][0] == 0:
            return self._triode_current(grid, gates, bulks, VDS, L)
        total = 0.0
        for ig, wg in gates:
            for iv, wv in bulks:
                row = grid[iv]
                for idd, wd in drains:
                    total += wg * wv * wd * row[idd][ig]
        if share is not None:
            total -= share[name] * self._device_part_at(name, L, VDS, VGS, VSB)
        return math.exp(total) if logarithm else total

    # ---- finger count

    def _finger_share(self, output, fingers):
        """None for an output that does not depend on the finger count; else, per
        capacitance, the share (1 - k/n) of its part per device that a device of n
        fingers has less per um of its width than one finger has (see CAPACITANCES)."""
        if output not in FINGER_OUTPUTS:
            if fingers is not None:
                check_fingers(fingers)
            return None
        if fingers is None:
            raise LutError(f"{output} depends on the finger count; give the device's fingers")
        check_fingers(fingers)
        even = fingers % 2 == 0
        share = {}
        for name in CAPACITANCES:
            k = {"CJD": 0, "CJS": 2}.get(name, 1) if even else 1
            share[name] = 1 - k / fingers
        return share

    def _device_part(self, name, il, iv, vds, vgs):
        """The part per device of a capacitance, per um of finger width, at a length
        and VSB of the grid, interpolated in VDS and VGS on the coarse grid."""
        part = self.parts[f"DEVICE_{name}"][il, iv]
        total = 0.0
        for idd, wd in _bracket(self.points["VDS_CAP"], vds, "VDS", low=0.0):
            for ig, wg in _bracket(self.points["VGS_CAP"], vgs, "VGS"):
                total += wd * wg * float(part[idd, ig])
        return total

    def _device_part_at(self, name, L, VDS, VGS, VSB):
        """The part per device of a capacitance, per um of finger width, at any point
        of the grid, linear in L, VSB, VDS and VGS."""
        total = 0.0
        for il, wl in _bracket(self.points["L"], L, "L"):
            for iv, wv in _bracket(self.points["VSB"], VSB, "VSB"):
                total += wl * wv * self._device_part(name, il, iv, VDS, VGS)
        return total

    def _triode_current(self, grid, gates, bulks, vds, L):
        """ID below the first VDS step above zero, where ID is 0 at VDS = 0 and its logarithm
        cannot be interpolated: a cubic in VDS through 0 and the first step's ID, with the
        stored gds at both ends as its slopes, then blended in ln ID over VGS and VSB."""
        conductance = self.at_length("GDS", L, True)
        step = self.points["VDS"][1]
        t = vds / step
        total = 0.0
        for ig, wg in gates:
            for iv, wv in bulks:
                end = math.exp(grid[iv][1][ig])
                slope0, slope1 = math.exp(conductance[iv][0][ig]), math.exp(conductance[iv][1][ig])
                value = ((t ** 3 - 2 * t ** 2 + t) * step * slope0 + (-2 * t ** 3 + 3 * t ** 2) * end
                         + (t ** 3 - t ** 2) * step * slope1)
                total += wg * wv * math.log(max(value, 1e-30))
        return math.exp(total)

    def at_length(self, name, L, logarithm):
        """One quantity over (VSB, VDS, VGS) at a length, as nested lists: blended
        linearly in L for a capacitance, which is linear in L, and in 1/L for any other.

        Lookups at one length come back here, so each blend is made once."""
        key = name, L, logarithm
        if key not in self._at_length:
            values = self.data[name]
            if logarithm:
                values = np.log(np.maximum(values, 1e-30))
            lengths = _bracket(self.points["L"], L, "L", inverse=name not in CAPACITANCES)
            blend = sum(weight * values[il] for il, weight in lengths)
            self._at_length[key] = blend.tolist()
        return self._at_length[key]

    def _corners(self, L, VDS, VSB, vds_low, inverse=True):
        corners = []
        for il, wl in _bracket(self.points["L"], L, "L", inverse=inverse):
            for iv, wv in _bracket(self.points["VSB"], VSB, "VSB"):
                for idd, wd in _bracket(self.points["VDS"], VDS, "VDS", low=vds_low):
                    corners.append(((il, iv, idd), wl * wv * wd))
        return corners

    def _at_gm_id(self, gm_id, il, iv, idd):
        """Quantities where gm/ID falls to the target above its peak, on one VGS curve."""
        vgs = self.axes["VGS"]
        current = self.data["ID"][il, iv, idd]
        gm = self.data["GM"][il, iv, idd]
        where = (f"L = {self.axes['L'][il]:g} um, VSB = {self.axes['VSB'][iv]:g} V, "
                 f"VDS = {self.axes['VDS'][idd]:g} V")
        ratio = self.gm_id()[il, iv, idd]
        peak, end = self.branch(il, iv, idd)
        if not (ratio[end] <= gm_id <= ratio[peak]):
            raise LutError(f"GM_ID = {gm_id:g} lies outside the grid at {where}, "
                           f"{ratio[end]:.4g} to {ratio[peak]:.4g}")
        index = min(max(int(np.searchsorted(-ratio[peak:end + 1], -gm_id)) + peak - 1, peak),
                    end - 1) if end > peak else peak
        if end == peak:
            return self._blend(il, iv, idd, index, 0.0, gm_id, np.log(current[peak]))

        # ln ID is a cubic Hermite in VGS whose end slopes are the exact gm/ID values
        step = vgs[index + 1] - vgs[index]
        y0, y1 = np.log(current[index]), np.log(current[index + 1])
        m0, m1 = ratio[index], ratio[index + 1]

        def slope(t):
            return (6 * t * t - 6 * t) * (y0 - y1) / step + (3 * t * t - 4 * t + 1) * m0 \
                + (3 * t * t - 2 * t) * m1

        low, high = 0.0, 1.0
        for _ in range(50):
            middle = 0.5 * (low + high)
            if slope(middle) > gm_id:
                low = middle
            else:
                high = middle
        t = 0.5 * (low + high)
        log_current = ((2 * t**3 - 3 * t**2 + 1) * y0 + (t**3 - 2 * t**2 + t) * step * m0
                       + (-2 * t**3 + 3 * t**2) * y1 + (t**3 - t**2) * step * m1)
        return self._blend(il, iv, idd, index, t, gm_id, log_current)

    def _blend(self, il, iv, idd, index, t, gm_id, log_current):
        vgs = self.axes["VGS"]
        point = {}
        for name, array in self.data.items():
            curve = array[il, iv, idd]
            upper = curve[index + 1] if t > 0 else curve[index]
            point[name] = (1 - t) * curve[index] + t * upper
        upper = vgs[index + 1] if t > 0 else vgs[index]
        point["VGS"] = (1 - t) * vgs[index] + t * upper
        point["ID"] = math.exp(log_current)
        point["GM"] = gm_id * point["ID"]
        return point

    def _output(self, output, point):
        if output.endswith("_W") and output not in ("ID_W", "GM_W"):
            return point[output[:-2]]
        return {
            "ID_W": lambda: point["ID"],
            "GM_W": lambda: point["GM"],
            "GM_CGG": lambda: point["GM"] / point["CGG"],
            "GM_GDS": lambda: point["GM"] / point["GDS"],
            "GAMMA": lambda: point["SID"] / (4 * self.kt * point["GM"]),
            "VGS": lambda: point["VGS"],
            "VTH": lambda: point["VTH"],
            "GMB_GM": lambda: point["GMB"] / point["GM"],
        }[output]()

    def branch(self, il, iv, idd):
        """First and last VGS index of the falling gm/ID curve above its peak."""
        ratio = self.gm_id()[il, iv, idd]
        peak = end = int(np.argmax(ratio))
        while end + 1 < len(ratio) and 0 < ratio[end + 1] < ratio[end]:
            end += 1
        return peak, end

    def gm_id(self):
        """gm/ID over the whole grid, zero where ID or gm is not positive."""
        if self._gm_id is None:
            current, gm = self.data["ID"], self.data["GM"]
            self._gm_id = np.where((current > 0) & (gm > 0),
                                   gm / np.where(current > 0, current, 1.0), 0.0)
        return self._gm_id


def check_fingers(fingers):
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
        raise LutError(f"fingers must be a whole number of 1 or more, got {fingers!r}")


def open_table(device, corner, temp, finger_width, root=ROOT):
    """Open the table of a device at a corner for a device of this finger width (um)."""
    check_device(device)
    check_corner(corner, temp)
    width = width_for(finger_width)
    table = Table(Path(root) / f"{table_name(device, width, corner, temp)}.npz")
    if (table.device, float(table.width), table.corner, table.temp) != (device, width, corner, temp):
        raise LutError(f"table {table.path} holds {table.device}, {table.width:g} um, "
                       f"{table.corner} at {table.temp} C, not what its name says")
    return table
