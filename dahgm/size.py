"""Flash comparator sizing from its targets"""

import copy
import itertools
import json
import os
import tomllib
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import lut, second_cut
from .design import FLASH_COMPARATOR, GRID, DesignError, on_grid, swept_width

# rows that the sizing holds, with where each is judged: (corner, tap) points
TARGETS = {
    "decision_time_ns": ("max", (("ss", 0), ("ss", 31))),
    "energy_fj": ("max", (("ff", 0), ("ff", 31))),
    "noise_uv": ("max", (("ss", 31), ("ss", 0), ("tt", 0), ("tt", 31), ("ff", 0), ("ff", 31))),
    "kickback_mv": ("max", tuple((corner, tap) for corner in second_cut.CORNERS for tap in second_cut.TAPS)),
    "trim_mv": ("min", tuple((corner, tap) for corner in second_cut.CORNERS for tap in second_cut.TAPS)),
}
# the specification's rows that set each target's limit, and the locked limits file
SPEC_ROWS = {"decision_time_ns": ("decision_time",), "energy_fj": ("energy",), "noise_uv": ("noise",),
             "kickback_mv": ("kickback",), "trim_mv": ("trim_up", "trim_down")}
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "flash_comparator.limits.toml"
# the design choices that the sizing varies, each a list in [choices]
CHOICES = ("tail_fingers", "tail_length", "input_width")


class SizeError(Exception):
    pass


def spec_limits(limits=LIMITS):
    """Each target's limit as the specification states it: {target: limit}."""
    limits = Path(limits)
    try:
        rows = {row["name"]: row for row in tomllib.loads(limits.read_text())["spec"]}
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise DesignError(f"cannot read the specification's limits from {limits}: {error}") from None
    found = {}
    for target, names in SPEC_ROWS.items():
        sense = TARGETS[target][0]
        values = [rows.get(name, {}).get(sense) for name in names]
        if any(value is None for value in values) or len(set(values)) != 1:
            raise DesignError(f"{limits}: the rows {', '.join(names)} give no single {sense} for {target}")
        found[target] = float(values[0])
    return found


def read_targets(data, path, limits=LIMITS):
    """The [targets] table: for each row its limit, which must be the specification's, and
    the figure the sizing holds it to."""
    specified = spec_limits(limits)
    table = data.get("targets")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: the table [targets] is missing")
    targets = {}
    for name, (sense, _) in TARGETS.items():
        entry = table.get(name)
        if not isinstance(entry, dict) or set(entry) != {"limit", "sized"}:
            raise DesignError(f"{path}: targets.{name} must be a table with limit and sized, got {entry!r}")
        limit, sized = entry["limit"], entry["sized"]
        for key, value in (("limit", limit), ("sized", sized)):
            if isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise DesignError(f"{path}: targets.{name}.{key} must be a positive number, got {value!r}")
        if limit != specified[name]:
            raise DesignError(f"{path}: targets.{name}.limit = {limit:g} is not the specification's "
                              f"{specified[name]:g}")
        if (sense == "max" and sized > limit) or (sense == "min" and sized < limit):
            raise DesignError(f"{path}: targets.{name}.sized = {sized:g} leaves no margin to its "
                              f"limit of {limit:g}")
        targets[name] = float(sized)
    unknown = set(table) - set(TARGETS)
    if unknown:
        raise DesignError(f"{path}: unknown targets {', '.join(sorted(unknown))}; "
                          f"the sizing knows {', '.join(TARGETS)}")
    return targets


def read_choices(data, path):
    table = data.get("choices")
    if not isinstance(table, dict):
        raise DesignError(f"{path}: the table [choices] is missing")
    choices = {}
    for name in CHOICES:
        values = table.get(name)
        if not isinstance(values, list) or not values or any(
                isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0
                for value in values):
            raise DesignError(f"{path}: choices.{name} must be a list of positive numbers, got {values!r}")
        choices[name] = values
    for count in choices["tail_fingers"]:
        if not isinstance(count, int):
            raise DesignError(f"{path}: choices.tail_fingers must hold whole numbers, got {count!r}")
    for width in choices["input_width"]:
        if swept_width(width) is None:
            raise DesignError(f"{path}: choices.input_width {width:g} um is not a swept finger width")
    for length in choices["tail_length"]:
        if not on_grid(length):
            raise DesignError(f"{path}: choices.tail_length {length:g} um is off the "
                              f"{GRID * 1000:g} nm drawing grid")
    return choices


def candidate(data, tail_fingers, tail_length, input_width):
    """The design with one set of choices."""
    sized = copy.deepcopy(data)
    sized["device"]["tail"].update(fingers=tail_fingers, l=tail_length)
    for name in ("input_p", "input_n", "reference_p", "reference_n"):
        sized["device"][name]["w"] = input_width
    return sized


def figures(job):
    """The sized rows of one candidate: the worst prediction of each over its points."""
    data, root = job
    models = {corner: second_cut.SecondCut(data, corner, root) for corner in second_cut.CORNERS}
    rows = {
        "decision_time_ns": lambda model, tap: model.decision_time(tap) * 1e9,
        "energy_fj": lambda model, tap: model.energy(tap) * 1e15,
        "noise_uv": lambda model, tap: model.noise(tap) * 1e6,
        "kickback_mv": lambda model, tap: model.kickback(tap) * 1e3,
        "trim_mv": lambda model, tap: min(model.trim_range(tap).values()) * 1e3,
    }
    result = {}
    for name, (sense, points) in TARGETS.items():
        values = [(rows[name](models[corner], tap), corner, tap) for corner, tap in points]
        result[name] = (max if sense == "max" else min)(values)
    return result


def shortfall(result, targets):
    """How far a candidate misses its targets: the sum of each row's relative miss."""
    total = 0.0
    for name, (sense, _) in TARGETS.items():
        value, target = result[name][0], targets[name]
        total += max(0.0, value / target - 1) if sense == "max" else max(0.0, target / value - 1)
    return total


@dataclass
class Chosen:
    """The sizing's answer: the chosen design, its label, its figures and why it was taken."""
    design: dict
    label: str
    result: dict
    meets: bool
    why: str


def no_worse(result, reference):
    """True when every sized row of a candidate is predicted no worse than the reference's."""
    return all((result[name][0] <= reference[name][0]) if sense == "max"
               else (result[name][0] >= reference[name][0]) for name, (sense, _) in TARGETS.items())


def choose(results, targets):
    """Index of the chosen candidate and why; results[0] is the design file's own sizes.

    Among candidates that meet every target, the least energy. When none does, the least
    shortfall among the candidates predicted no worse than the design file's sizes on
    every row, so that the sizing never draws a design that its models expect to be worse
    than the one it replaces; the design file's sizes are among them."""
    feasible = [k for k, result in enumerate(results) if shortfall(result, targets) == 0]
    if feasible:
        best = min(feasible, key=lambda k: results[k]["energy_fj"][0])
        return best, f"least energy of the {len(feasible)} candidates that meet every target"
    better = [k for k, result in enumerate(results) if no_worse(result, results[0])]
    best = min(better, key=lambda k: shortfall(results[k], targets))
    return best, (f"least shortfall of the {len(better)} candidates predicted no worse than the "
                  "design file's sizes on every row")


def size(data, path, root=lut.ROOT, stream=None, jobs=None, limits=LIMITS, best=False):
    """Sizes from the targets; returns the Chosen design. When no candidate meets every
    target it raises SizeError with the best point found, or with best=True returns that
    point marked as not meeting them."""
    targets = read_targets(data, path, limits)
    choices = read_choices(data, path)
    grid = list(itertools.product(*(choices[name] for name in CHOICES)))
    say = (lambda text: print(text, file=stream, flush=True)) if stream else (lambda text: None)
    say(f"size: the design file's sizes and {len(grid)} candidates of {', '.join(CHOICES)}")
    labels = ["the design file's sizes"] + [describe(point) for point in grid]
    candidates = [copy.deepcopy(data)] + [candidate(data, *point) for point in grid]
    with ProcessPoolExecutor(max_workers=jobs or min(len(candidates), os.cpu_count() or 1)) as pool:
        results = []
        for number, result in enumerate(pool.map(figures, [(sized, root) for sized in candidates])):
            results.append(result)
            say(f"size: [{number + 1}/{len(candidates)}] {labels[number]}: {summary(result)}")
    index, why = choose(results, targets)
    chosen = Chosen(candidates[index], labels[index], results[index], shortfall(results[index], targets) == 0,
                    why)
    if not chosen.meets and not best:
        raise SizeError(f"no candidate meets every target; the best ({chosen.label}) predicts "
                        f"{summary(chosen.result)} against {format_targets(targets)}")
    return chosen


def layout_ready(data):
    """Every device of the chosen design as the generators draw it, each width and length
    checked to lie on the drawing grid."""
    devices = {}
    for name in FLASH_COMPARATOR:
        entry = data["device"][name]
        for key in ("w", "l"):
            if not on_grid(entry[key]):
                raise SizeError(f"device.{name}.{key} = {entry[key]:g} um is off the "
                                f"{GRID * 1000:g} nm drawing grid")
        devices[name] = {"kind": entry["kind"], "w": round(entry["w"], 3), "l": round(entry["l"], 3),
                         "fingers": entry.get("fingers", 1), "units": entry.get("units", 1)}
    return devices


def describe(point):
    return ", ".join(f"{name} {value:g}" for name, value in zip(CHOICES, point))


def summary(result):
    return "; ".join(f"{name} {value:.3g} ({corner}, tap {tap})" for name, (value, corner, tap) in result.items())


def format_targets(targets):
    return ", ".join(f"{name} {'<=' if TARGETS[name][0] == 'max' else '>='} {value:g}"
                     for name, value in targets.items())


def write(path, chosen, targets, data, design_path):
    """sizing.json: the chosen devices, the trim, the targets and the predicted worst points."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    sizing = {
        "written_by": f"dahgm size from {design_path} and the gm/ID tables; do not edit",
        "block": data["block"],
        "kit": data["kit"],
        "meets_targets": chosen.meets,
        "chosen": chosen.label,
        "why": chosen.why,
        "targets": targets,
        "predicted": {name: {"value": value, "corner": corner, "tap": tap}
                      for name, (value, corner, tap) in chosen.result.items()},
        "trim": dict(data["trim"]),
        "device": layout_ready(chosen.design),
    }
    path.write_text(json.dumps(sizing, indent=2) + "\n")
