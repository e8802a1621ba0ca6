"""Netlist size check"""

import re
from pathlib import Path

from .design import FINGER_WIDTHS, swept_width

WIDTH_UM = (0.15, 100.0)
LENGTH_UM = (0.13, 100.0)
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "µ": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfµ])?[a-z]*$")


class NetlistError(Exception):
    pass


def spice_value(text):
    """Convert a SPICE number with an optional scale suffix to SI units."""
    match = NUMBER.match(text.strip().strip("'\"").lower())
    if not match:
        raise ValueError(f"not a number: {text!r}")
    scale = SUFFIX.get(match.group(2), 1.0) if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """Join continuation lines and drop comments."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line.lstrip()[1:])
        else:
            lines.append((number, line.strip()))
    return lines


def mos_devices(path):
    """Return (name, model, w_um, l_um, fingers) for every MOS instance of a netlist."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} does not exist")
    text = path.read_text(errors="replace")
    lines = logical_lines(text)
    starts = sum(line.lower().startswith(".subckt") for _, line in lines)
    ends = sum(line.lower().startswith(".ends") for _, line in lines)
    if starts == 0:
        raise NetlistError(f"{path}: no .subckt found")
    if starts != ends:
        raise NetlistError(f"{path}: {starts} .subckt lines but {ends} .ends lines; the netlist is cut off")

    devices = []
    for number, line in lines:
        words = line.replace("=", " = ").split()
        if not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words if w.lower() in MOS_MODELS), None)
        if model is None:
            continue
        params = {}
        for index, word in enumerate(words):
            if word == "=":
                if index == 0 or index + 1 >= len(words):
                    raise NetlistError(f"{path}:{number}: garbled parameter in {line!r}")
                params[words[index - 1].lower()] = words[index + 1]
        sizes = []
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{path}:{number}: {words[0]} has no {key}")
            try:
                sizes.append(spice_value(params[key]) * 1e6)
            except ValueError:
                raise NetlistError(f"{path}:{number}: {words[0]} has {key}={params[key]}, "
                                   "which is not a number") from None
        fingers = params.get("ng", "1").strip("'\"")
        if not fingers.isdigit() or int(fingers) < 1:
            raise NetlistError(f"{path}:{number}: {words[0]} has ng={params['ng']}, "
                               "which is not a whole number of fingers")
        devices.append((words[0], model.lower(), sizes[0], sizes[1], int(fingers)))
    if not devices:
        raise NetlistError(f"{path}: no sg13_lv MOS instance found")
    return devices


def check(path):
    """Fail on any MOS size outside the kit's drawable range or finger outside the swept widths."""
    faults = []
    devices = mos_devices(path)
    for name, _model, width, length, fingers in devices:
        if not WIDTH_UM[0] <= width <= WIDTH_UM[1]:
            faults.append(f"{name}: w = {width:.6g} um lies outside {WIDTH_UM[0]} to {WIDTH_UM[1]} um")
        elif swept_width(width / fingers) is None:
            swept = ", ".join(f"{value:g}" for value in FINGER_WIDTHS)
            faults.append(f"{name}: fingers of {width / fingers:.6g} um (w = {width:.6g} um, ng = "
                          f"{fingers}) are not one of the swept widths, {swept} um")
        if not LENGTH_UM[0] <= length <= LENGTH_UM[1]:
            faults.append(f"{name}: l = {length:.6g} um lies outside {LENGTH_UM[0]} to {LENGTH_UM[1]} um")
    if faults:
        raise NetlistError(f"{path}: " + "; ".join(faults))
    return devices
