"""Node capacitance of the flash comparator"""

import re
import subprocess
import tempfile
from pathlib import Path

from . import design as designs
from .lut import spiceinit
from .netcheck import NetlistError, logical_lines, spice_value

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
CORNERS = {"tt": ("mos_tt", 27, 1.2), "ss": ("mos_ss", 125, 1.08), "ff": ("mos_ff", -40, 1.32)}
# terminal capacitances of one PSP device (F): intrinsic, overlap and junction
TERMINALS = {"d": ("cdd", "cgdol", "cjd"), "g": ("cgg", "cgsol", "cgdol"), "s": ("css", "cgsol", "cjs")}
PORTS = "clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss".split()


class NodeCapError(Exception):
    pass


def _body(path, cell):
    path = Path(path)
    if not path.is_file():
        raise NodeCapError(f"netlist {path} does not exist")
    try:
        lines = logical_lines(path.read_text(errors="replace"))
    except NetlistError as error:
        raise NodeCapError(f"{path}: {error}") from None
    inside, body, found = False, [], False
    for number, line in lines:
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            inside, found = True, True
            continue
        if words[0].lower().startswith(".ends") and inside:
            inside = False
            continue
        if inside:
            body.append((number, words))
    if not found:
        raise NodeCapError(f"{path}: no .subckt {cell}")
    if inside:
        raise NodeCapError(f"{path}: .subckt {cell} has no .ends; the netlist is cut off")
    return body


def wiring(path, nets, cell="flash_comparator"):
    """Sum (F) of every extracted capacitor that touches each net."""
    totals = {net: 0.0 for net in nets}
    for number, words in _body(path, cell):
        if words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise NodeCapError(f"{path}, line {number}: cannot read the capacitor '{' '.join(words)}'")
        try:
            value = spice_value(words[3])
        except ValueError:
            raise NodeCapError(f"{path}, line {number}: cannot read the value '{words[3]}'") from None
        for net in set(words[1:3]) & set(nets):
            totals[net] += value
    return totals


def terminals(path, nets, cell="flash_comparator"):
    """(instance, terminal) of every MOS drain, gate or source on each net of a schematic."""
    found = {net: [] for net in nets}
    for number, words in _body(path, cell):
        if words[0][0].lower() != "x":
            continue
        model = next((word for word in words if word in MOS_MODELS), None)
        if model is None or words.index(model) != 5:
            raise NodeCapError(f"{path}, line {number}: '{words[0]}' is not a four-terminal "
                               f"{' or '.join(MOS_MODELS)}")
        drain, gate, source = words[1:4]
        for terminal, net in (("d", drain), ("g", gate), ("s", source)):
            if net in found:
                found[net].append((words[0].lower(), terminal, model))
    return found


def device_deck(kit, corner, schematic, found, tap):
    """An operating point in reset (clock low, zero code) that prints each terminal's capacitance."""
    library, temp, vdd = CORNERS[corner]
    half = tap * 6.25e-3
    lines = ["* node capacitance at the end of reset",
             f".lib {kit / 'libs.tech' / 'ngspice' / 'models' / 'cornerMOSlv.lib'} {library}",
             f".temp {temp}", f".include {schematic}",
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "vclk clk 0 0",
             f"vip vip 0 {0.6 + half}", f"vin vin 0 {0.6 - half}",
             f"vrp vrp 0 {0.6 + half}", f"vrn vrn 0 {0.6 - half}", "vts trim_sign 0 0"]
    lines += [f"vt{k} trim{k} 0 0" for k in range(6)]
    lines += [f"xdut {' '.join(PORTS)} flash_comparator", ".control", "set num_threads=1", "op"]
    for net, entries in found.items():
        for instance, terminal, model in entries:
            for quantity in TERMINALS[terminal]:
                name = f"@n.xdut.{instance}.n{model}[{quantity}]"
                lines.append(f"echo \"cap {net} {instance} {quantity} = $&{name}\"")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def devices(schematic, nets, corner="tt", tap=0, cell="flash_comparator", kit="ihp-sg13g2"):
    """Sum (F) of the drain, gate and source capacitances of the schematic's devices on each net."""
    if corner not in CORNERS:
        raise NodeCapError(f"corner '{corner}' is not a sign-off corner; choose from {', '.join(CORNERS)}")
    try:
        root = designs.kit_root(kit)
    except designs.DesignError as error:
        raise NodeCapError(str(error)) from None
    found = terminals(schematic, nets, cell)
    expected = sum(len(TERMINALS[terminal]) for entries in found.values() for _, terminal, _ in entries)
    with tempfile.TemporaryDirectory() as folder:
        deck = Path(folder) / "nodecap.sp"
        deck.write_text(device_deck(root, corner, Path(schematic).resolve(), found, tap))
        (Path(folder) / ".spiceinit").write_text(spiceinit(root / "libs.tech" / "ngspice"))
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    output = done.stdout + done.stderr
    values = re.findall(r"^cap (\S+) (\S+) (\S+) = (\S+)$", output, re.M)
    if done.returncode != 0 or len(values) != expected:
        raise NodeCapError(f"the operating point gave {len(values)} of {expected} terminal capacitances "
                           f"(ngspice exit {done.returncode}):\n{output[-1500:]}")
    totals = {net: 0.0 for net in nets}
    for net, _instance, _quantity, value in values:
        totals[net] += abs(float(value))
    return totals


def worst(totals):
    """The net with the greatest total, and its total."""
    if not totals:
        raise NodeCapError("no nets to judge")
    net = max(totals, key=lambda name: totals[name])
    return net, totals[net]
