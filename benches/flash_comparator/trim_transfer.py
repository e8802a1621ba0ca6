"""Trim transfer of the flash comparator"""

import argparse
import csv
import re
import shutil
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# import dahgm.plot ahead of pyplot, because it selects the Agg backend
from dahgm.plot import save
import matplotlib.pyplot as plt

CODES = list(range(-63, 64))
TAPS = (0, 31)
CORNER = "tt"
PARTS = 8
JOBS = 3
SCRIPT = "benches/flash_comparator/trim_transfer.py"
CODE_LIST = re.compile(r"^[ \t]*set codes = \(.*\)[ \t]*$", re.M)
RESULT = re.compile(r"^trim: code (-?\d+) (threshold (\S+) mV|gives no threshold, because (.*))$")
RESOLUTION = re.compile(r"^trim: .* threshold resolution (\S+) mV$")
FAILURE = re.compile(r"^\s*error\b", re.I | re.M)

printing = threading.Lock()


class TransferError(Exception):
    pass


def report(text):
    with printing:
        print(text, flush=True)


def with_codes(deck, codes):
    """Return the trim deck with its list of codes replaced."""
    found = CODE_LIST.findall(deck)
    if len(found) != 1:
        raise TransferError(f"the deck holds {len(found)} lists of codes, not one")
    line = "set codes = ( " + " ".join(str(code) for code in codes) + " )"
    return CODE_LIST.sub(line, deck)


def split(codes, parts):
    """Cut the codes into at most parts runs of consecutive codes."""
    size = -(-len(codes) // parts)
    return [codes[start:start + size] for start in range(0, len(codes), size)]


def run_part(deck, cells, spiceinit, folder, tap, codes):
    """Run one part of the codes in its own folder; return thresholds and reasons by code."""
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(with_codes(deck, codes))
    shutil.copy(cells, folder / "cells.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")

    report(f"tap {tap}: codes {codes[0]} to {codes[-1]} started in {folder}")
    start = time.monotonic()
    thresholds, reasons = {}, {}
    resolution = None
    # ngspice's own messages (such as each stop's "condition met") go to stderr, and merged
    # into one stream they broke a result line in two under load, so stderr keeps its own file
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as errors:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, text=True,
                                   stdout=subprocess.PIPE, stderr=errors)
        for line in process.stdout:
            log.write(line)
            line = line.strip()
            match = RESOLUTION.match(line)
            if match:
                resolution = float(match.group(1))
            match = RESULT.match(line)
            if not match:
                continue
            code = int(match.group(1))
            if match.group(3) is not None:
                thresholds[code] = float(match.group(3))
                report(f"tap {tap}: code {code} threshold {thresholds[code]:.3f} mV")
            else:
                reasons[code] = match.group(4)
                report(f"tap {tap}: code {code} gives no threshold, because {reasons[code]}")
        process.wait()

    # fail a run that ends in an ngspice error or does not state its resolution
    seconds = time.monotonic() - start
    where = f"tap {tap}, codes {codes[0]} to {codes[-1]} (see {folder / 'run.log'})"
    logs = (folder / "run.log").read_text() + (folder / "run.err").read_text()
    if process.returncode != 0 or FAILURE.search(logs):
        raise TransferError(f"ngspice failed on {where} (see also run.err)")
    if resolution is None:
        raise TransferError(f"the deck stated no threshold resolution on {where}")
    for code in codes:
        if code not in thresholds and code not in reasons:
            reasons[code] = "the run printed nothing for it"
    report(f"tap {tap}: codes {codes[0]} to {codes[-1]} done in {seconds:.0f} s")
    return thresholds, reasons, resolution


def steps_back(transfer):
    """Find where the threshold moves against the trim, away from the zero code in each direction."""
    found = {"up": [], "down": []}
    for direction, sense in (("up", 1), ("down", -1)):
        for magnitude in range(63):
            code = sense*magnitude
            after = sense*(magnitude + 1)
            # positive codes lower the threshold and negative codes raise it
            move = sense*(transfer[code] - transfer[after])
            if move < 0:
                found[direction].append((code, after, -move))
    return found


def draw(transfers, path, note):
    """Plot the threshold against the code, a line per tap."""
    figure, axes = plt.subplots(figsize=(7, 4.2), dpi=72)
    for tap, transfer in transfers.items():
        codes = sorted(transfer)
        axes.plot(codes, [transfer[code] for code in codes], marker=".", markersize=4,
                  label=f"tap {tap}")
    axes.set_xlabel("trim code")
    axes.set_ylabel("threshold less nominal (mV)")
    axes.set_xlim(-64, 64)
    axes.grid(True, alpha=0.3)
    axes.legend()
    axes.set_title(f"Flash comparator trim transfer, {CORNER}", fontsize=10)
    figure.tight_layout()
    save(figure, path, SCRIPT, note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Measure the flash comparator's threshold at "
                                     "every trim code from the signed-off trim decks.")
    parser.add_argument("folder", nargs="?", default="build/signoff/flash_comparator",
                        help="signoff run folder of the flash comparator")
    parser.add_argument("--csv", default="build/datasheet/trim_transfer.csv")
    parser.add_argument("--png", default="doc/flash_comparator/trim_transfer.png")
    parser.add_argument("--scratch", default="build/trim_transfer",
                        help="folder for the ngspice runs, emptied first")
    parser.add_argument("--jobs", type=int, default=JOBS,
                        help=f"ngspice processes at a time, at most {PARTS}")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    spiceinit = folder / "spice" / ".spiceinit"
    decks = {tap: folder / "spec" / "trim" / f"{CORNER}_tap_{tap}" for tap in TAPS}
    try:
        if not 1 <= args.jobs <= PARTS:
            raise TransferError(f"--jobs must be 1 to {PARTS}")
        for path in [spiceinit] + [decks[tap] / name for tap in TAPS
                                   for name in ("run.sp", "cells.spice")]:
            if not path.is_file():
                raise TransferError(f"{path} is missing")

        # check every deck before any run starts
        texts = {tap: (decks[tap] / "run.sp").read_text() for tap in TAPS}
        for tap in TAPS:
            with_codes(texts[tap], CODES)

        # measure every code, each tap in at most PARTS runs
        scratch = Path(args.scratch)
        if scratch.exists():
            shutil.rmtree(scratch)
        jobs = []
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            for tap in TAPS:
                for index, codes in enumerate(split(CODES, PARTS)):
                    where = scratch / f"tap_{tap}_part_{index + 1}"
                    jobs.append((tap, pool.submit(run_part, texts[tap], decks[tap] / "cells.spice",
                                                  spiceinit, where, tap, codes)))
    except (TransferError, OSError) as error:
        print(f"trim transfer: {error}", file=sys.stderr)
        return 1

    # report every failed run, not only the first
    results, failures = [], []
    for tap, job in jobs:
        try:
            results.append((tap, job.result()))
        except (TransferError, OSError) as error:
            failures.append(str(error))
    for failure in failures:
        print(f"trim transfer: {failure}", file=sys.stderr)
    if failures:
        return 1

    # gather the codes; any code without a threshold voids the transfer
    transfers = {tap: {} for tap in TAPS}
    missing = []
    resolutions = set()
    for tap, (thresholds, reasons, resolution) in results:
        transfers[tap].update(thresholds)
        missing += [f"tap {tap} code {code}: {reason}" for code, reason in sorted(reasons.items())]
        resolutions.add(resolution)
    if missing:
        print("trim transfer: no transfer, because some codes have no threshold:", file=sys.stderr)
        for line in missing:
            print(f"  {line}", file=sys.stderr)
        return 1

    # write the table
    path = Path(args.csv)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tap", "code", "threshold_mv"])
        for tap in TAPS:
            for code in CODES:
                writer.writerow([tap, code, f"{transfers[tap][code]:.5f}"])
    print(f"wrote {path}")

    # report where the transfer is not monotonic
    print("threshold resolution " + ", ".join(f"{value:g} mV" for value in sorted(resolutions)))
    for tap in TAPS:
        found = steps_back(transfers[tap])
        for direction in ("up", "down"):
            steps = found[direction]
            end = 63 if direction == "up" else -63
            if not steps:
                print(f"tap {tap}, {direction}: monotonic over codes 0 to {end}")
                continue
            print(f"tap {tap}, {direction}: not monotonic, {len(steps)} of 63 steps move back")
            for code, after, amount in steps:
                print(f"  code {code} to {after} moves back by {amount:.3f} mV")

    # draw the figure
    deck_names = " and ".join(str(decks[tap]) for tap in TAPS)
    note = f"Generated by {SCRIPT} from the trim decks {deck_names}."
    draw(transfers, args.png, note)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
