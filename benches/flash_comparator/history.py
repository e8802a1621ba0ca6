"""Threshold history of the flash comparator"""

import argparse
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "flash_comparator"))
from noise import initial_conditions  # noqa: E402
from noise_study import StudyError, copy_run  # noqa: E402

DECK = ROOT / "benches" / "flash_comparator" / "history.sp"
SIGNOFF = ROOT / "build" / "signoff" / "flash_comparator" / "spec"
OUT = ROOT / "build" / "history"
PENDING = ROOT / "signoff" / "pending"
POINTS = [(corner, tap) for corner in ("tt", "ss", "ff") for tap in (0, 31)]
# the third cut's budget: the threshold after two ones against the one after two zeros
BUDGET_MV = 0.1
ROW = "history:flash_comparator:"
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small|^history: ", re.I | re.M)
FIGURES = ("threshold_mv", "bracket_mv", "trials", "periods")


class HistoryError(Exception):
    pass


def steady_of(run):
    """The noise bench's settled state of a point: its zero-code threshold (V) and the
    internal nets at mid-reset (V), from which every search starts."""
    path = run / "steady.json"
    if not path.is_file():
        raise HistoryError(f"{path} is missing; the history bench starts from the noise bench's settled state")
    try:
        data = json.loads(path.read_text())
        threshold = float(data["threshold_mv"]) * 1e-3
        state = {str(net): float(value) for net, value in data["state"].items()}
    except (ValueError, KeyError, TypeError, AttributeError) as error:
        raise HistoryError(f"{path} is garbled ({error!r})") from None
    if not math.isfinite(threshold) or not all(math.isfinite(value) for value in state.values()):
        raise HistoryError(f"{path} holds a value that is not finite")
    return threshold, state


def run_search(folder, name, center, sense, state):
    """One search in its own ngspice run from `state`; returns the printed figures
    (threshold in mV)."""
    body = DECK.read_text().split("\n", 1)[1]
    text = (f"* {name}: threshold after two {'ones' if sense > 0 else 'zeros'}\n"
            f".include header.spice\n.include cells.spice\n{initial_conditions(state)}"
            f".param center={center:.9e} sense={sense}\n{body}")
    (folder / f"{name}.sp").write_text(text)
    env = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    # the child's own rusage, since runs go side by side
    with open(folder / f"{name}.log", "w") as log:
        child = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=log,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(child.pid, 0)
    returncode = os.waitstatus_to_exitcode(status)
    output = (folder / f"{name}.log").read_text(errors="replace")
    problem = FAILURE.search(output)
    if returncode != 0 or problem:
        reason = problem.group(0).strip() if problem else f"exit {returncode}"
        line = next((text for text in output.splitlines() if text.startswith("history: ")), reason)
        raise HistoryError(f"{folder / name}.log: {line}")
    figures = {}
    for key in FIGURES:
        values = re.findall(rf"^{key} = (\S+)$", output, re.M)
        if len(values) != 1:
            raise HistoryError(f"{folder / name}.log prints {key} {len(values)} times, not once")
        figures[key] = float(values[0])
    figures["seconds"] = usage.ru_utime + usage.ru_stime
    return figures


def measure(signoff, out, corner, tap):
    """Both thresholds at one corner and tap, each in its own run side by side."""
    where = f"{corner}_tap_{tap}"
    folder = out / where
    try:
        settings = copy_run(signoff / "noise" / where, folder)
    except StudyError as error:
        raise HistoryError(str(error)) from None
    if (settings["corner"], int(settings["tap"])) != (corner, tap):
        raise HistoryError(f"{signoff / 'noise' / where}/header.spice is for {settings['corner']}, "
                           f"tap {settings['tap']}")
    center, state = steady_of(signoff / "noise" / where)
    with ThreadPoolExecutor(2) as pool:
        ones, zeros = pool.map(lambda sense: run_search(folder, f"after_{'ones' if sense > 0 else 'zeros'}",
                                                        center, sense, state), (1, -1))
    return {"center_mv": center * 1e3, "ones": ones, "zeros": zeros,
            "history_mv": ones["threshold_mv"] - zeros["threshold_mv"]}


def worst(results):
    """The point of the largest history, as a magnitude."""
    return max(results, key=lambda point: abs(results[point]["history_mv"]))


def read_pending(path, row=ROW):
    """The points under a key (the history's by default) that the pending list holds,
    as (corner, tap)."""
    if not Path(path).is_file():
        raise HistoryError(f"{path} is missing")
    listed = set()
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.startswith(row):
            continue
        key = line.split()[0][len(row):]
        match = re.fullmatch(r"(tt|ss|ff)/(0|31)", key)
        if not match:
            raise HistoryError(f"{path}, line {number}: {line.split()[0]} names no corner and tap "
                               f"(tt, ss or ff / 0 or 31)")
        listed.add((match.group(1), int(match.group(2))))
    return listed


def judge(results, listed, budget=BUDGET_MV):
    """Problems: a point past the budget that is not listed, or a listed point within it."""
    problems = []
    for point, result in sorted(results.items()):
        past = abs(result["history_mv"]) > budget
        if past == (point in listed):
            continue
        where, listing = ("past", "and signoff/pending does not list") if past else \
            ("within", "yet signoff/pending lists")
        problems.append(f"{point[0]}, tap {point[1]}: history {result['history_mv']:+.3f} mV {where} the budget "
                        f"of {budget:g} mV, {listing} {ROW}{point[0]}/{point[1]}")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(description="Threshold after two ones and after two zeros, with no noise "
                                     "sources, at every corner and tap of the sign-off's extracted netlist.")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="signoff's spec folder of the block")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--points", nargs="+", help="corner/tap points (default: all six)")
    parser.add_argument("--budget-mv", type=float, default=BUDGET_MV, help=argparse.SUPPRESS)
    args = parser.parse_args(argv)
    started = time.monotonic()
    try:
        points = POINTS
        if args.points:
            points = []
            for text in args.points:
                match = re.fullmatch(r"(tt|ss|ff)/(0|31)", text)
                if not match:
                    raise HistoryError(f"point {text!r} names no corner and tap (tt, ss or ff / 0 or 31)")
                points.append((match.group(1), int(match.group(2))))
        listed = read_pending(args.pending)
        signoff, out = Path(args.signoff), Path(args.out)
        with ThreadPoolExecutor(max(1, len(os.sched_getaffinity(0)) // 2)) as pool:
            measured = dict(zip(points, pool.map(lambda point: measure(signoff, out, *point), points)))
        seconds = 0.0
        for (corner, tap), result in measured.items():
            ones, zeros = result["ones"], result["zeros"]
            seconds += ones["seconds"] + zeros["seconds"]
            print(f"history: {corner}, tap {tap}: after two ones {ones['threshold_mv']:+.4f} mV, after two "
                  f"zeros {zeros['threshold_mv']:+.4f} mV (brackets {ones['bracket_mv'] * 1e3:.1f} and "
                  f"{zeros['bracket_mv'] * 1e3:.1f} uV, {ones['periods']:.0f} and {zeros['periods']:.0f} "
                  f"periods; settled zero-code threshold {result['center_mv']:+.4f} mV): history "
                  f"{result['history_mv'] * 1e3:+.1f} uV", flush=True)
        problems = judge(measured, listed, args.budget_mv)
        point = worst(measured)
        print(f"history: largest {measured[point]['history_mv'] * 1e3:+.1f} uV at {point[0]}, tap {point[1]} "
              f"against the third cut's budget of {args.budget_mv * 1e3:.0f} uV; "
              f"{seconds / 60:.2f} core-minutes in ngspice, {time.monotonic() - started:.0f} s of wall time")
        if problems:
            raise HistoryError("\n".join(problems))
    except (HistoryError, OSError) as error:
        print(f"history: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
