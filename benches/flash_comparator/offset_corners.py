"""Residual offset at every corner"""

import argparse
import csv
import math
import os
import re
import shutil
import statistics
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
CONFIG = "signoff/flash_comparator.toml"
DECK = ROOT / "benches" / "flash_comparator" / "offset.sp"
RUNS = ROOT / "build" / "signoff" / "flash_comparator.sim.offset" / "spec"
OUT = ROOT / "build" / "offset_corners"
TABLE = ROOT / "build" / "datasheet" / "offset_corners.csv"
PENDING = ROOT / "signoff" / "pending"
CORNERS = ("tt", "ss", "ff")
TAPS = (0, 31)
SAMPLES = 40
LIMIT_MV = 1.5
SPEC_ROW = "offset_trimmed"
# the pending row of the specification's offset row, the only key that the locked list
# of open items allows for it; it names each point that misses as 'CORNER, tap N'
KEY = "flash_comparator:spec:offset_trimmed"
HEADER = ["row", "where", "value", "unit", "netlist"]
# signoff writes values.csv to the full precision of a float, from the same printed figures
AGREE_MV = 1e-9
WHERE = re.compile(r"(tt|ss|ff)(?: settle=(\S+))? tap=(\d+), 3sigma of (\d+) samples")
FIGURE = re.compile(r"^\s*(residual_mv|clipped)\s*=\s*(.*)$", re.M)
COLUMNS = ["corner", "tap", "settle", "samples", "refused", "mean_mv", "sigma_mv", "low_mv", "high_mv", "clipped",
           "largest_mv", "status"]


class CornerError(Exception):
    pass


def default_settle():
    """The settling count that the deck holds, where signoff is given none."""
    found = re.findall(r"^\.param settle=(\d+)\s*$", DECK.read_text(), re.M)
    if len(found) != 1:
        raise CornerError(f"{DECK} holds {len(found)} lines '.param settle=N', not one")
    return found[0]


def spread(values):
    """mean - 3 sigma and mean + 3 sigma with the sample sigma, as signoff's 3sigma."""
    mean, sigma = statistics.fmean(values), statistics.stdev(values)
    return mean, sigma, mean - 3 * sigma, mean + 3 * sigma


def figures_of(log):
    """residual_mv and clipped of one run's log; fail on a missing, repeated or garbled figure."""
    if not log.is_file():
        raise CornerError(f"{log} is missing")
    text = log.read_text(errors="replace")
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise CornerError(f"{log} prints {name} twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise CornerError(f"{log}: '{name} = {value.strip()}' is not a number") from None
        if not math.isfinite(found[name]):
            raise CornerError(f"{log}: {name} is {value.strip()}")
    if "residual_mv" not in found:
        # the deck refuses a figure with a line of its own, such as a threshold that moved on a
        # second reading; a log without such a line is broken
        said = re.findall(r"^offset: .*$", text, re.M)
        if not said or found:
            raise CornerError(f"{log} printed no residual" + (f" ({said[0]})" if said else ""))
        return {"refused": said[0]}
    if found.get("clipped") not in (0.0, 1.0):
        raise CornerError(f"{log} prints no clipped of 0 or 1")
    return found


def read_values(path, corner):
    """{tap: (settle, samples, [mean - 3 sigma, mean + 3 sigma])} of the offset row in a
    values.csv of signoff sim at one corner."""
    if not path.is_file():
        raise CornerError(f"{path} is missing")
    found = {}
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if not rows or rows[0] != HEADER:
        raise CornerError(f"{path}: the first line is not {','.join(HEADER)}")
    for number, row in enumerate(rows[1:], 2):
        if len(row) != len(HEADER):
            raise CornerError(f"{path}, line {number}: {len(row)} fields, not {len(HEADER)}")
        if row[0] != SPEC_ROW:
            continue
        match = WHERE.fullmatch(row[1])
        try:
            value = float(row[2])
        except ValueError:
            match = None
        if not match or row[3] != "mV" or row[4] != "layout":
            raise CornerError(f"{path}, line {number}: '{','.join(row)}' is not a 3sigma of the extracted "
                              f"netlist in mV")
        if match.group(1) != corner:
            raise CornerError(f"{path}, line {number}: a row of {match.group(1)}, not {corner}")
        tap = int(match.group(3))
        settle, samples, values = found.setdefault(tap, (match.group(2), int(match.group(4)), []))
        if (settle, samples) != (match.group(2), int(match.group(4))):
            raise CornerError(f"{path}, line {number}: tap {tap} with other conditions than its first line")
        values.append(value)
    return found


def run_logs(folder, corner, tap):
    """The settling count that signoff gave (or None) and the log of each sample of
    one tap, from the names of the copied run folders."""
    pattern = re.compile(rf"{corner}(?:_settle_(\S+))?_tap_{tap}_sample_(\d+)")
    found = {}
    for run in sorted((folder / "offset").glob(f"{corner}_*")):
        match = pattern.fullmatch(run.name)
        if match:
            found[int(match.group(2))] = (match.group(1), run / "run.log")
    if not found:
        raise CornerError(f"{folder / 'offset'} holds no run of {corner}, tap {tap}")
    given = {settle for settle, _ in found.values()}
    if len(given) > 1:
        raise CornerError(f"{folder / 'offset'}: the runs of {corner}, tap {tap} ran at more than one settling count")
    settle = given.pop()
    name = f"{corner}{'_settle_' + settle if settle else ''}_tap_{tap}_sample_"
    return settle, [found[sample][1] if sample in found else folder / "offset" / f"{name}{sample}" / "run.log"
                    for sample in range(1, SAMPLES + 1)]


def read_corner(folder, corner, settle):
    """The statistics of one corner's copied runs, per tap, checked against its values.csv.
    settle is the deck's own count, for runs that signoff gave none."""
    if not folder.is_dir():
        raise CornerError(f"{folder} is missing: no run of {corner} was copied there")
    points, given = {}, {}
    for tap in TAPS:
        given[tap], logs = run_logs(folder, corner, tap)
        runs = [figures_of(log) for log in logs]
        measured = [run for run in runs if "refused" not in run]
        residuals = [run["residual_mv"] for run in measured]
        if len(residuals) < 2:
            raise CornerError(f"{folder}: {len(residuals)} of {SAMPLES} runs of {corner}, tap {tap} printed a residual; "
                              f"the first refusal: {next(run['refused'] for run in runs if 'refused' in run)}")
        mean, sigma, low, high = spread(residuals)
        points[(corner, tap)] = {
            "settle": f"{float(given[tap]):g}" if given[tap] else settle, "samples": len(residuals), "mean_mv": mean,
            "sigma_mv": sigma, "low_mv": low, "high_mv": high, "clipped": sum(int(run["clipped"]) for run in measured),
            "largest_mv": max(residuals, key=abs), "refused": SAMPLES - len(residuals)}

    # Compare with signoff's own 3sigma, which it gives only where every run of the corner
    # printed a residual.
    table = read_values(folder / "values.csv", corner)
    refused = sum(points[(corner, tap)]["refused"] for tap in TAPS)
    for tap in TAPS:
        if refused:
            if tap in table:
                raise CornerError(f"{folder / 'values.csv'} gives {SPEC_ROW} at {corner}, tap {tap}, although "
                                  f"{refused} runs printed no residual")
            continue
        if tap not in table:
            raise CornerError(f"{folder / 'values.csv'} holds no {SPEC_ROW} at {corner}, tap {tap}, although every run "
                              f"printed a residual; signoff may have voided a run (see {folder / 'sim.log'})")
        where, samples, bounds = table[tap]
        if samples != SAMPLES or len(bounds) != 2 or where != given[tap]:
            raise CornerError(f"{folder / 'values.csv'}: {corner}, tap {tap} gives {len(bounds)} values of {samples} "
                              f"samples at settle={where or settle}, not the mean - 3 sigma and mean + 3 sigma of "
                              f"the {SAMPLES} runs at settle={given[tap] or settle}")
        result = points[(corner, tap)]
        for side, mine, theirs in (("mean - 3 sigma", result["low_mv"], bounds[0]),
                                   ("mean + 3 sigma", result["high_mv"], bounds[1])):
            if abs(mine - theirs) > AGREE_MV:
                raise CornerError(f"{folder / 'values.csv'}: {corner}, tap {tap}: signoff's {side} is {theirs} mV, "
                                  f"and the runs' residuals give {mine} mV")
    return points


def simulate(corner, out, settle, jobs):
    """Run signoff sim for the offset row at one corner and copy its table and run logs."""
    command = ["signoff", "sim", CONFIG, "offset", "--corner", corner, "--samples", str(SAMPLES), "-j", str(jobs)]
    if settle is not None:
        command += ["--at", f"settle={settle}"]
    folder = out / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    print(f"offset corners: {corner}: {' '.join(command)}", flush=True)
    started = time.monotonic()
    with open(folder / "sim.log", "w") as log:
        # a row beyond its limits also exits 1, so the copied files decide
        done = subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    print(f"offset corners: {corner}: signoff sim exit {done.returncode} after {time.monotonic() - started:.0f} s",
          flush=True)
    for name in ("values.csv", "table.md"):
        if (RUNS / name).is_file():
            shutil.copy(RUNS / name, folder / name)
    for run in sorted((RUNS / "offset").glob(f"{corner}_*")) if (RUNS / "offset").is_dir() else []:
        target = folder / "offset" / run.name
        target.mkdir(parents=True)
        for name in ("run.sp", "run.log"):
            if (run / name).is_file():
                shutil.copy(run / name, target / name)


def read_listed(path):
    """The reason of the offset row in the pending list, or None where it holds no such row."""
    path = Path(path)
    if not path.is_file():
        raise CornerError(f"{path} is missing")
    found = [line.split(None, 1) for line in path.read_text().splitlines() if line.split()[:1] == [KEY]]
    if len(found) > 1:
        raise CornerError(f"{path} holds {len(found)} rows {KEY}, not one")
    if found and len(found[0]) < 2:
        raise CornerError(f"{path}: the row {KEY} gives no reason")
    return found[0][1] if found else None


def beyond(result, limit=LIMIT_MV):
    """A point fails beyond the limit, or where a run gave no residual."""
    return result["refused"] > 0 or result["low_mv"] < -limit or result["high_mv"] > limit


def judge(points, reason, whole, limit=LIMIT_MV):
    """Problems: a point beyond the limit that the pending row does not name, or a pending
    row while every point of every corner lies within the limit (whole: all corners judged)."""
    problems = []
    missed = [point for point, result in sorted(points.items()) if beyond(result, limit)]
    for corner, tap in missed:
        where = f"{corner}, tap {tap}"
        if reason is None:
            problems.append(f"{SPEC_ROW} at {where} is beyond +-{limit:g} mV or not measured in every run, and "
                            f"signoff/pending holds no row {KEY}")
        elif where not in reason:
            problems.append(f"{SPEC_ROW} at {where} is beyond +-{limit:g} mV or not measured in every run, and "
                            f"the row {KEY} of signoff/pending does not name '{where}'")
    if not missed and whole and reason is not None:
        problems.append(f"every point lies within +-{limit:g} mV, yet signoff/pending holds the row {KEY}")
    return problems


def write_table(points, path, limit=LIMIT_MV):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for (corner, tap), result in sorted(points.items(), key=lambda item: (CORNERS.index(item[0][0]), item[0][1])):
            status = "missed" if beyond(result, limit) else "met"
            writer.writerow([corner, tap, result["settle"], result["samples"], result["refused"], *(f"{result[name]:.4f}" for name in (
                "mean_mv", "sigma_mv", "low_mv", "high_mv")), result["clipped"], f"{result['largest_mv']:.4f}", status])


def main(argv=None):
    parser = argparse.ArgumentParser(description="Residual offset after the trim search at every corner and tap: "
                                     "signoff sim's 40 mismatch samples of the offset bench, judged against "
                                     f"+-{LIMIT_MV:g} mV as mean +- 3 sigma.")
    parser.add_argument("--from", dest="source", help="judge the copied runs in this folder without simulating")
    parser.add_argument("--corners", nargs="+", choices=CORNERS, default=list(CORNERS))
    parser.add_argument("--settle", type=int, help="clock periods at a new code before its decision is used "
                        "(signoff sim --at settle=N; default: the deck's)")
    parser.add_argument("--out", default=str(OUT), help="folder for the copied runs of each corner")
    parser.add_argument("--csv", default=str(TABLE))
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--jobs", type=int, default=max(1, len(os.sched_getaffinity(0)) // 2))
    args = parser.parse_args(argv)
    corners = [corner for corner in CORNERS if corner in args.corners]
    try:
        if args.settle is not None and args.settle < 1:
            raise CornerError(f"--settle {args.settle} is less than one clock period")
        reason = read_listed(args.pending)
        settle = str(args.settle) if args.settle is not None else default_settle()
        folder = Path(args.source) if args.source else Path(args.out)

        # simulate each corner and copy its runs before the next empties them
        if not args.source:
            for corner in corners:
                simulate(corner, folder, args.settle, args.jobs)

        # read every corner, and name each point that cannot be read
        points, faults = {}, []
        for corner in corners:
            try:
                points |= read_corner(folder / corner, corner, settle)
            except CornerError as error:
                faults.append(str(error))
        if faults:
            raise CornerError("\n".join(faults))

        # print the table and write it
        print(f"{'corner':6} {'tap':>3} {'settle':>6} {'runs':>4} {'mean':>8} {'sigma':>7} {'mean-3s':>8} "
              f"{'mean+3s':>8} {'clipped':>7} {'largest':>8}  (mV, of the runs that printed a residual)")
        for (corner, tap), result in points.items():
            verdict = "within" if not beyond(result) else "beyond" if not result["refused"] else "not measured in"
            print(f"{corner:6} {tap:>3} {result['settle']:>6} {result['samples']:>4} {result['mean_mv']:+8.4f} "
                  f"{result['sigma_mv']:7.4f} {result['low_mv']:+8.4f} {result['high_mv']:+8.4f} "
                  f"{result['clipped']:>7} {result['largest_mv']:+8.4f}  {verdict} +-{LIMIT_MV:g} mV"
                  + (f" ({KEY}: '{corner}, tap {tap}')" if beyond(result) else ""))
        write_table(points, Path(args.csv))
        print(f"offset corners: wrote {args.csv}")

        # hold each point beyond the limit to the pending list
        problems = judge(points, reason, set(corners) == set(CORNERS))
        if problems:
            raise CornerError("\n".join(problems))
    except (CornerError, OSError) as error:
        print(f"offset corners: FAIL {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
