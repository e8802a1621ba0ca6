"""Design files"""

import os
import tomllib
from pathlib import Path

KITS = ("ihp-sg13g2",)
FLASH_COMPARATOR = ["clock_in_n", "clock_in_p", "clock_out_n", "clock_out_p", "tail",
                    "input_p", "input_n", "reference_p", "reference_n",
                    "isolation", "latch_n", "latch_p", "reset_out", "reset_source", "source_cap",
                    "output_n", "output_p", "sign_n", "sign_p", "trim_switch"]
MODELS = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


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
    return {
        "kind": kind,
        "w": _number(entry.get("w"), f"{where}.w"),
        "l": _number(entry.get("l"), f"{where}.l"),
        **counts,
    }


def load(path, devices=()):
    """Read a block's design file, check its kit and the named devices."""
    path = Path(path)
    if not path.is_file():
        raise DesignError(f"design file {path} does not exist")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"design file {path} is not valid TOML: {error}") from None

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
    """Read the flash comparator's design file with every device it draws."""
    data = load(path)
    bits = data.get("trim", {}).get("magnitude_bits") if isinstance(data.get("trim"), dict) else None
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise DesignError(f"{path}: trim.magnitude_bits must be a whole number of at least 1, got {bits!r}")
    return load(path, FLASH_COMPARATOR + [f"trim{k}" for k in range(bits)])
