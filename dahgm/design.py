"""Design files"""

import json
import os
import tomllib
from pathlib import Path

KITS = ("ihp-sg13g2",)
FLASH_COMPARATOR = ["clock_in_n", "clock_in_p", "clock_out_n", "clock_out_p", "tail_clock_n",
                    "tail_clock_p", "tail", "tail_stop", "tail_switch", "stop_n", "stop_p",
                    "input_p", "input_n", "reference_p", "reference_n", "precharge",
                    "isolation", "latch_n", "latch_p", "reset_out", "reset_source",
                    "output_n", "output_p", "sign_n", "sign_p", "divider_n", "divider_p",
                    "replica", "replica_load", "bias_mirror_in", "bias_mirror_out", "pass_diode",
                    "stack_diode", "bias_cascode", "bias_mirror", "bias_cap_n", "bias_cap_p",
                    "trim_unit", "trim_bit", "trim_steer", "trim_cascode", "trim_pass",
                    "trim_clamp"]
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}

# Finger widths (um) that the gm/ID tables sweep and that every device is drawn
# with: trim units, logic and latch devices, input devices and switches.
FINGER_WIDTHS = (0.15, 0.3, 0.5, 1.0, 2.0, 5.0)
# drawing grid of the kit (um): every width and length of a sizing lies on it
GRID = 0.005


class DesignError(Exception):
    pass


def kit_root(kit):
    if kit not in KITS:
        raise DesignError(f"kit '{kit}' is not supported; the blocks are drawn for {', '.join(KITS)}")
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / kit
    if not (root / "libs.tech" / "ngspice" / "models").is_dir():
        raise DesignError(f"kit '{kit}' is not installed under {root.parent} (set PDK_ROOT)")
    return root


def _number(value, where):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
        raise DesignError(f"{where} must be a positive number in um, got {value!r}")
    return float(value)


def _device(entry, where):
    if not isinstance(entry, dict):
        raise DesignError(f"{where} must be a table with kind, w and l")
    kind = entry.get("kind")
    if kind not in MODELS:
        raise DesignError(f"{where}.kind must be nmos or pmos, got {kind!r}")
    counts = {}
    for key in ("fingers", "units"):
        count = entry.get(key, 1)
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise DesignError(f"{where}.{key} must be a whole number of at least 1, got {count!r}")
        counts[key] = count
    width = _number(entry.get("w"), f"{where}.w")
    if swept_width(width) is None:
        swept = ", ".join(f"{value:g}" for value in FINGER_WIDTHS)
        raise DesignError(f"{where}.w = {width:g} um is not a swept finger width; draw fingers of "
                          f"{swept} um and set fingers")
    return {
        "kind": kind,
        "w": width,
        "l": _number(entry.get("l"), f"{where}.l"),
        **counts,
    }


def swept_width(width):
    """The swept finger width equal to width (um), or None."""
    for value in FINGER_WIDTHS:
        if abs(width - value) <= 1e-9 * value:
            return value
    return None


def on_grid(value):
    """True when a size (um) lies on the kit's 5 nm drawing grid."""
    return abs(value / GRID - round(value / GRID)) <= 1e-6


def load(path, devices=()):
    """Read a block's design file (TOML) or a sizing written by dahgm size (JSON),
    check its kit and the named devices."""
    path = Path(path)
    what = "sizing" if path.suffix == ".json" else "design file"
    if not path.is_file():
        raise DesignError(f"{what} {path} does not exist")
    try:
        data = json.loads(path.read_text()) if what == "sizing" else tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"sizing {path} is not valid JSON: {error}") from None
    if not isinstance(data, dict):
        raise DesignError(f"{what} {path} holds no table")

    if "kit" not in data:
        raise DesignError(f"{path}: the key 'kit' is missing")
    kit_root(data["kit"])

    table = data.get("device")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: the table [device] is missing")
    sizes = {}
    for name in devices:
        if name not in table:
            raise DesignError(f"{path}: device '{name}' is missing from [device]")
        sizes[name] = _device(table[name], f"{path}: device.{name}")
    data["device"] = {**table, **sizes}
    return data


def load_flash_comparator(path):
    """Read the flash comparator's design file, or its sizing, with every device it draws."""
    data = load(path)
    bits = data.get("trim", {}).get("magnitude_bits") if isinstance(data.get("trim"), dict) else None
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise DesignError(f"{path}: trim.magnitude_bits must be a whole number of at least 1, got {bits!r}")
    trim = data["trim"]
    units = trim.get("pass_units")
    if isinstance(units, bool) or not isinstance(units, int) or units < 1:
        raise DesignError(f"{path}: trim.pass_units must be a whole number of at least 1, got {units!r}")
    return load(path, FLASH_COMPARATOR)


def load_sizing(path):
    """Read the flash comparator's sizing that dahgm size wrote, which the generators
    draw: every device on the drawing grid."""
    path = Path(path)
    if path.suffix != ".json":
        raise DesignError(f"{path} is not a sizing; the generators read the sizing.json that "
                          "dahgm size writes")
    data = load_flash_comparator(path)
    for name in FLASH_COMPARATOR:
        for key in ("w", "l"):
            value = data["device"][name][key]
            if not on_grid(value):
                raise DesignError(f"{path}: device.{name}.{key} = {value:g} um is off the "
                                  f"{GRID * 1000:g} nm drawing grid")
    return data
