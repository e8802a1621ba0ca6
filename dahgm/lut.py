"""gm/ID tables"""

import hashlib
import json
import math
import os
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
WIDTHS = (5.0, 0.3)
CORNERS = (("tt", 27), ("ss", 27), ("ff", 27), ("sf", 27), ("fs", 27), ("ss", 125), ("ff", -40))
SIGNOFF_CORNERS = {"tt": ("tt", 27), "ss": ("ss", 125), "ff": ("ff", -40)}
MODEL_FILES = ("models/cornerMOSlv.lib", "models/sg13g2_moslv_mod.lib",
               "models/sg13g2_moslv_parm.lib", "osdi/psp103.osdi", "osdi/psp103_nqs.osdi")
DECK = Path(__file__).with_name("sweep.sp")
ROOT = Path("build/lut")

# quantities stored per table; all but VTH are per um of width
QUANTITIES = ("ID", "GM", "GDS", "GMB", "VTH", "SID", "CGG", "CGS", "CGD", "CDD", "CSS", "CJD", "CJS")
SAVED = ("ids", "gm", "gds", "gmb", "vth", "sid", "cgg", "cgs", "cgd", "cdd", "css",
         "cgsol", "cgdol", "cjd", "cjs")
AXES = ("L", "VSB", "VDS", "VGS")

# gm/ID is 0/0 at VDS = 0, so gm/ID lookups use VDS of this or more
GM_ID_MIN_VDS = 0.05
BOLTZMANN = 1.380649e-23

OUTPUTS = ("ID_W", "GM_W", "GM_CGG", "GM_GDS", "GAMMA", "VGS", "VTH", "GMB_GM",
           "CGG_W", "CGS_W", "CGD_W", "CDD_W", "CSS_W", "CJD_W", "CJS_W")
SWITCH_OUTPUTS = ("GON_W", "CGG_W", "CJD_W", "CJS_W")
BIAS_OUTPUTS = ("ID_W", "GM_W", "GDS_W", "CGG_W", "CGS_W", "CGD_W", "CJD_W", "CJS_W")


class LutError(Exception):
    pass


@dataclass(frozen=True)
class Grid:
    lengths: tuple = (0.13, 0.18, 0.26, 0.36, 0.5, 0.75, 1.0, 1.5, 2.0, 3.0)
    vgs_step: float = 0.02
    vds_step: float = 0.06
    stop: float = 1.32
    vsb: tuple = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0, 1.2)

    def vgs(self):
        return np.round(np.arange(round(self.stop / self.vgs_step) + 1) * self.vgs_step, 9)

    def vds(self):
        return np.round(np.arange(round(self.stop / self.vds_step) + 1) * self.vds_step, 9)

    def describe(self):
        return {"L": list(self.lengths), "VSB": list(self.vsb),
                "VDS": self.vds().tolist(), "VGS": self.vgs().tolist()}


GRID = Grid()


def temp_tag(temp):
    return f"{temp}C" if temp >= 0 else f"n{-temp}C"


def table_name(device, width, corner, temp):
    return f"{device}_w{width:g}-{corner}-{temp_tag(temp)}"


def width_for(finger_width):
    """Pick the sweep width for a device of this finger width (um)."""
    if not finger_width > 0:
        raise LutError(f"finger width must be positive, got {finger_width!r} um")
    split = math.sqrt(WIDTHS[0] * WIDTHS[1])
    return WIDTHS[1] if finger_width < split else WIDTHS[0]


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


def sweep_deck(template, device, width, length, vsb, corner, temp, grid, models_dir):
    sign = -1 if device.endswith("pmos") else 1
    return Template(template).substitute(
        models=models_dir, corner=corner, temp=temp, model=device,
        width=f"{width:g}", length=f"{length:g}", vb=f"{-sign * vsb:g}",
        vgs_stop=f"{sign * grid.stop:g}", vgs_step=f"{sign * grid.vgs_step:g}",
        vds_stop=f"{sign * grid.stop:g}", vds_step=f"{sign * grid.vds_step:g}")


def read_raw(path):
    """Read an ngspice binary raw file of real vectors: (names, rows by points)."""
    path = Path(path)
    if not path.is_file():
        raise LutError(f"raw file {path} does not exist")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise LutError(f"{path}: no binary section; not an ngspice binary raw file")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = {}
    names = []
    in_variables = False
    for line in header:
        if in_variables:
            words = line.split()
            if len(words) < 2 or not words[0].isdigit():
                raise LutError(f"{path}: garbled variable line {line!r}")
            names.append(words[1].lower())
        elif line.startswith("Variables:"):
            in_variables = True
        elif ":" in line:
            key, value = line.split(":", 1)
            fields[key.strip()] = value.strip()
    if fields.get("Flags", "").lower() != "real":
        raise LutError(f"{path}: expected real vectors, found flags {fields.get('Flags')!r}")
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise LutError(f"{path}: the header lacks its variable or point count") from None
    if count != len(names):
        raise LutError(f"{path}: header names {count} variables but lists {len(names)}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise LutError(f"{path}: {len(body)} bytes of data where {count} x {points} values "
                       f"need {8 * count * points}; the file is cut off")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return names, values


def _vector(names, values, name, path):
    if name not in names:
        raise LutError(f"{path}: vector {name} is missing")
    return values[:, names.index(name)]


def sweep_quantities(path, device, width, grid):
    """Turn one sweep's raw file into the stored quantities, shaped (VDS, VGS)."""
    names, values = read_raw(path)
    sign = -1 if device.endswith("pmos") else 1
    vgs, vds = grid.vgs(), grid.vds()
    shape = (len(vds), len(vgs))
    if values.shape[0] != shape[0] * shape[1]:
        raise LutError(f"{path}: {values.shape[0]} points where the grid has {shape[0] * shape[1]}")
    gate = sign * _vector(names, values, "v(g)", path).reshape(shape)
    drain = sign * _vector(names, values, "v(d)", path).reshape(shape)
    if np.abs(gate - vgs[None, :]).max() > 1e-6 or np.abs(drain - vds[:, None]).max() > 1e-6:
        raise LutError(f"{path}: the swept voltages do not follow the grid")

    def op(name):
        prefix = f"@n.x1.n{device}[{name}]"
        for vector in (prefix, f"i({prefix})", f"v({prefix})"):
            if vector in names:
                return values[:, names.index(vector)].reshape(shape)
        raise LutError(f"{path}: operating-point value {name} is missing")

    raw = {name: op(name) for name in SAVED}
    for name, array in raw.items():
        if not np.all(np.isfinite(array)):
            raise LutError(f"{path}: {name} holds a value that is not finite")
    # the model's operating-point capacitances leave out the overlaps
    return {
        "ID": raw["ids"] / width, "GM": raw["gm"] / width, "GDS": raw["gds"] / width,
        "GMB": raw["gmb"] / width, "VTH": raw["vth"], "SID": raw["sid"] / width,
        "CGG": (raw["cgg"] + raw["cgsol"] + raw["cgdol"]) / width,
        "CGS": (raw["cgs"] + raw["cgsol"]) / width,
        "CGD": (raw["cgd"] + raw["cgdol"]) / width,
        "CDD": (raw["cdd"] + raw["cgdol"]) / width,
        "CSS": (raw["css"] + raw["cgsol"]) / width,
        "CJD": raw["cjd"] / width, "CJS": raw["cjs"] / width,
    }


def spiceinit(tech):
    return "".join(f"osdi '{tech / name}'\n" for name in MODEL_FILES if name.startswith("osdi/"))


def run_sweep(folder, deck_text, init_text, device, width, grid):
    """Run one sweep in its own folder; return its quantities or raise naming the log."""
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
    try:
        quantities = sweep_quantities(folder / "sweep.raw", device, width, grid)
    except LutError as error:
        raise LutError(f"{error}; see {log}") from None
    shutil.rmtree(folder)
    return quantities


# ---- table files

def write_table(path, arrays, meta):
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_suffix(".partial.npz")
    np.savez(partial, meta=np.array(json.dumps(meta)), **arrays)
    os.replace(partial, path)


def stored_key(path):
    """The key of a table file that opens, or None where it is missing or does not open."""
    try:
        return Table(path).key
    except LutError:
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

    runs = [(table, il, iv) for table in stale
            for il in range(len(grid.lengths)) for iv in range(len(grid.vsb))]
    results = {table[4]: {} for table in stale}
    written = []
    done = 0

    def sweep(table, il, iv):
        device, width, corner, temp, name, _ = table
        length, vsb = grid.lengths[il], grid.vsb[iv]
        deck_text = sweep_deck(template, device, width, length, vsb, corner, temp, grid,
                               tech / "models")
        folder = root / "runs" / name / f"l{length:g}-vsb{vsb:g}"
        return run_sweep(folder, deck_text, init_text, device, width, grid)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(sweep, *run): run for run in runs}
        for future in as_completed(futures):
            table, il, iv = futures[future]
            error = future.exception()
            if error is not None:
                for other in futures:
                    other.cancel()
                raise LutError(f"{table[4]} L={grid.lengths[il]:g} VSB={grid.vsb[iv]:g}: "
                               f"{error}") from None
            done += 1
            results[table[4]][(il, iv)] = future.result()
            print(f"lut [{done}/{len(runs)}] {table[4]} L={grid.lengths[il]:g} "
                  f"VSB={grid.vsb[iv]:g} done", file=stream, flush=True)
            if len(results[table[4]]) == len(grid.lengths) * len(grid.vsb):
                assemble(root, table, results.pop(table[4]), grid)
                written.append(table[4])

    # drop the emptied run folder
    try:
        (root / "runs").rmdir()
    except OSError:
        pass

    print(f"lut: {len(written)} tables written, {len(tables) - len(stale)} up to date, "
          f"{time.monotonic() - started:.0f} s", file=stream, flush=True)
    return written


def assemble(root, table, results, grid):
    device, width, corner, temp, name, key = table
    shape = (len(grid.lengths), len(grid.vsb), len(grid.vds()), len(grid.vgs()))
    arrays = {q: np.empty(shape) for q in QUANTITIES}
    for (il, iv), quantities in results.items():
        for q in QUANTITIES:
            arrays[q][il, iv] = quantities[q]
    arrays.update(L=np.array(grid.lengths, float), VSB=np.array(grid.vsb, float),
                  VDS=grid.vds(), VGS=grid.vgs())
    meta = {"device": device, "width": width, "corner": corner, "temp": temp, "key": key}
    write_table(root / f"{name}.npz", arrays, meta)
    shutil.rmtree(root / "runs" / name, ignore_errors=True)


# ---- lookups

def _bracket(axis, value, name, low=None):
    """Indices and weights of the grid points around value; raise outside the grid."""
    first = axis[0] if low is None else low
    if not np.isfinite(value) or value < first - 1e-9 or value > axis[-1] + 1e-9:
        raise LutError(f"{name} = {value:g} lies outside the grid, {first:g} to {axis[-1]:g}")
    upper = int(np.searchsorted(axis, value - 1e-9))
    if upper < len(axis) and abs(axis[upper] - value) <= 1e-9:
        return [(upper, 1.0)]
    lower = upper - 1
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
                arrays = {name: np.array(data[name], float) for name in QUANTITIES + AXES}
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
        self.axes = {name: arrays.pop(name) for name in AXES}
        shape = tuple(len(self.axes[name]) for name in AXES)
        for name, array in arrays.items():
            if array.shape != shape or not np.all(np.isfinite(array)):
                raise LutError(f"table {path}: {name} does not fill the grid {shape}; "
                               "rebuild it with dahgm lut")
        self.data = arrays
        self._gm_id = None
        self.kt = BOLTZMANN * (self.temp + 273.15)
        vds = self.axes["VDS"]
        self.vds_first = vds[vds >= GM_ID_MIN_VDS][0]

    def __repr__(self):
        return f"Table({self.device}, w={self.width:g} um, {self.corner}, {self.temp} C)"

    def look_up(self, output, GM_ID, L, VDS, VSB=0.0):
        """Look up an output at a gm/ID (1/V), length (um), VDS and VSB (V)."""
        if output not in OUTPUTS:
            raise LutError(f"unknown output '{output}'; choose from {', '.join(OUTPUTS)}")
        corners = self._corners(L=L, VDS=VDS, VSB=VSB, vds_low=self.vds_first)
        return sum(weight * self._output(output, self._at_gm_id(GM_ID, il, iv, idd))
                   for (il, iv, idd), weight in corners)

    def look_up_switch(self, output, VGS, L, VSB=0.0):
        """Look up a switch's on-state figure at VDS = 0 against VGS (V), L (um) and VSB (V)."""
        if output not in SWITCH_OUTPUTS:
            raise LutError(f"unknown switch output '{output}'; choose from "
                           f"{', '.join(SWITCH_OUTPUTS)}")
        name = {"GON_W": "GDS", "CGG_W": "CGG", "CJD_W": "CJD", "CJS_W": "CJS"}[output]
        total = 0.0
        for ig, wg in _bracket(self.axes["VGS"], VGS, "VGS"):
            for (il, iv, _), weight in self._corners(L=L, VDS=0.0, VSB=VSB, vds_low=0.0):
                total += wg * weight * self.data[name][il, iv, 0, ig]
        return total

    def look_up_bias(self, output, VGS, L, VDS, VSB=0.0):
        """Look up an output at a bias point: VGS, VDS and VSB (V) and L (um).

        ID is interpolated in its logarithm, every other quantity linearly,
        between the grid points around the bias."""
        if output not in BIAS_OUTPUTS:
            raise LutError(f"unknown bias output '{output}'; choose from {', '.join(BIAS_OUTPUTS)}")
        name = output[:-2]
        total = 0.0
        for ig, wg in _bracket(self.axes["VGS"], VGS, "VGS"):
            for (il, iv, idd), weight in self._corners(L=L, VDS=VDS, VSB=VSB, vds_low=0.0):
                value = self.data[name][il, iv, idd, ig]
                if name == "ID":
                    value = math.log(max(value, 1e-30))
                total += wg * weight * value
        return math.exp(total) if name == "ID" else total

    def _corners(self, L, VDS, VSB, vds_low):
        corners = []
        for il, wl in _bracket(self.axes["L"], L, "L"):
            for iv, wv in _bracket(self.axes["VSB"], VSB, "VSB"):
                for idd, wd in _bracket(self.axes["VDS"], VDS, "VDS", low=vds_low):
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


def open_table(device, corner, temp, finger_width=WIDTHS[0], root=ROOT):
    """Open the table of a device at a corner for a device of this finger width (um)."""
    check_device(device)
    check_corner(corner, temp)
    width = width_for(finger_width)
    table = Table(Path(root) / f"{table_name(device, width, corner, temp)}.npz")
    if (table.device, float(table.width), table.corner, table.temp) != (device, width, corner, temp):
        raise LutError(f"table {table.path} holds {table.device}, {table.width:g} um, "
                       f"{table.corner} at {table.temp} C, not what its name says")
    return table
