"""Predictions against signed-off figures"""

import csv
import math
import re
from pathlib import Path

LIMIT = 0.30
WHERE = re.compile(r"^(?P<corner>\w+) tap=(?P<tap>-?\d+)(?P<samples>, 3sigma of \d+ samples)?$")
# the pending row that stands while dahgm size finds no design meeting every target
SIZE_ROW = "unbuilt:dahgm:size"
PENDING = re.compile(r"^predict:(?P<block>[\w-]+):(?P<row>\w+)/(?P<corner>\w+)/(?P<tap>-?\d+)\s")


class ReportError(Exception):
    pass


def read_values(path, rows):
    """Signed-off points of the named rows: {(row, corner, tap): value or (low, high)}."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist; run signoff first")
    points = {}
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header is None or header[:3] != ["row", "where", "value"]:
            raise ReportError(f"{path}: the first line must name the columns row, where, value")
        for number, fields in enumerate(reader, start=2):
            if len(fields) < 3:
                raise ReportError(f"{path}, line {number}: expected row, where, value, got {fields}")
            row, where, text = fields[:3]
            if row not in rows:
                continue
            match = WHERE.match(where)
            try:
                value = float(text)
            except ValueError:
                value = math.nan
            if not match or not math.isfinite(value):
                raise ReportError(f"{path}, line {number}: cannot read the point '{where}' "
                                  f"with value '{text}'")
            key = (row, match["corner"], int(match["tap"]))
            if match["samples"]:
                points.setdefault(key, []).append(value)
            elif key in points:
                raise ReportError(f"{path}, line {number}: {row} at {where} appears twice")
            else:
                points[key] = value
    for key, value in points.items():
        if isinstance(value, list):
            if len(value) != 2:
                raise ReportError(f"{path}: {key[0]} at {key[1]} tap {key[2]} has {len(value)} "
                                  "statistic values, not the pair mean - 3 sigma and mean + 3 sigma")
            points[key] = tuple(sorted(value))
    return points


def read_pending(path, block):
    """Rows predict:BLOCK:ROW/CORNER/TAP of the pending list."""
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    listed = set()
    for line in path.read_text().splitlines():
        if line.startswith("predict:"):
            match = PENDING.match(line + " ")
            if not match:
                raise ReportError(f"{path}: cannot read the row '{line}'; write "
                                  "predict:BLOCK:ROW/CORNER/TAP and a reason")
            if match["block"] == block:
                listed.add((match["row"], match["corner"], int(match["tap"])))
    return listed


def read_sizing_row(path, sizing, meets):
    """Problems when the sizing's verdict and the pending list disagree: a sizing that
    meets no set of targets must stand in signoff/pending as SIZE_ROW, and one that
    meets them must not."""
    if not isinstance(meets, bool):
        raise ReportError(f"{sizing}: meets_targets must be true or false, got {meets!r}")
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    listed = any(line.split()[:1] == [SIZE_ROW] for line in path.read_text().splitlines())
    if not meets and not listed:
        return [f"{sizing} meets no set of targets (written with --best), a shortfall that "
                f"signoff/pending does not list ({SIZE_ROW})"]
    if meets and listed:
        return [f"{sizing} meets every target, but signoff/pending lists {SIZE_ROW}"]
    return []


def error(predicted, figure):
    """Relative error of a prediction against its figure; a pair gives its worse end."""
    if isinstance(predicted, tuple):
        return max(error(p, f) for p, f in zip(sorted(predicted), figure))
    if not math.isfinite(predicted):
        return math.inf
    if figure == 0:
        return 0.0 if predicted == 0 else math.inf
    return abs(predicted - figure) / abs(figure)


def compare(predicted, points, listed):
    """Lines of the comparison and the problems that fail the report."""
    lines, problems = [], []
    for key in sorted(predicted, key=lambda k: (k[0], k[1], k[2])):
        row, corner, tap = key
        if key not in points:
            # a row whose runs gave no figure stands in the pending list with its reason
            if key not in listed:
                problems.append(f"{row} at {corner}, tap {tap} is predicted but has no signed-off point, "
                                f"and signoff/pending does not list it")
            continue
        value, figure = predicted[key], points[key]
        miss = error(value, figure) > LIMIT
        lines.append((row, corner, tap, value, figure, error(value, figure), miss))
        name = f"predict:...:{row}/{corner}/{tap}"
        if miss and key not in listed:
            problems.append(f"{row} at {corner}, tap {tap}: predicted {show(value)}, signed off "
                            f"{show(figure)}, a miss that signoff/pending does not list ({name})")
        if not miss and key in listed:
            problems.append(f"{row} at {corner}, tap {tap}: predicted {show(value)}, signed off "
                            f"{show(figure)}, within {LIMIT:.0%}, but signoff/pending lists it")
    for key in sorted(listed - set(predicted)):
        problems.append(f"signoff/pending lists {key[0]} at {key[1]}, tap {key[2]}, which is not "
                        "predicted")
    return lines, problems


def show(value):
    if isinstance(value, tuple):
        return "(" + ", ".join(show(v) for v in value) + ")"
    return f"{value:.3g}" if math.isfinite(value) else "beyond the model's reach"


def table(lines):
    """The comparison as text, one point per line."""
    out = [f"{'row':<16}{'corner':<8}{'tap':>4}  {'predicted':>22}  {'signed off':>22}  {'error':>7}"]
    for row, corner, tap, value, figure, relative, miss in lines:
        percent = f"{relative:.0%}" if math.isfinite(relative) else "inf"
        out.append(f"{row:<16}{corner:<8}{tap:>4}  {show(value):>22}  {show(figure):>22}  "
                   f"{percent:>7}{'  miss' if miss else ''}")
    return "\n".join(out)
