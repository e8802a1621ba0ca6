"""Offset histograms of the flash comparator"""

import argparse
import csv
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))

# import dahgm.plot ahead of pyplot, because it selects the Agg backend
from dahgm.plot import save  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402
from trim_transfer import TransferError, with_codes  # noqa: E402

TAPS = (0, 31)
SAMPLES = 40
SCRIPT = "benches/flash_comparator/plot_offset.py"
TRIM = Path("benches/flash_comparator/trim.sp")
FIGURE = re.compile(r"^(residual_mv|trim_code|clipped|offset_mv) = (\S+)$", re.M)
FAILURE = re.compile(r"^\s*error\b", re.I | re.M)


class OffsetError(Exception):
    pass


def figures(text, names, where):
    """Figures printed once each in a log; fail on any that is missing or repeated."""
    found = {}
    for name, value in FIGURE.findall(text):
        if name in found:
            raise OffsetError(f"{where} prints {name} twice")
        found[name] = float(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise OffsetError(f"{where} prints no {', '.join(missing)}")
    return found


def raw_offset(sample, scratch, spiceinit, body):
    """Rerun one signed-off sample with the trim search at the zero code only."""
    deck = (sample / "run.sp").read_text()
    head, found, _ = deck.partition(".include cells.spice\n")
    if not found:
        raise OffsetError(f"{sample / 'run.sp'} does not include cells.spice")
    folder = scratch / sample.name
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(head + found + body)
    shutil.copy(sample / "cells.spice", folder / "cells.spice")
    shutil.copy(spiceinit, folder / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    (folder / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or FAILURE.search(result.stdout):
        raise OffsetError(f"ngspice failed on {folder / 'run.sp'}")
    value = figures(result.stdout, ["offset_mv"], folder / "run.log")["offset_mv"]
    print(f"{sample.name}: raw offset {value:.3f} mV", flush=True)
    return value


def statistics(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return mean, sigma


def draw(samples, count, path, note):
    """Histograms of the raw and the residual offset, a panel per tap."""
    figure, axes = plt.subplots(2, 2, figsize=(9, 5.6), dpi=72)
    for row, tap in enumerate(TAPS):
        for column, (name, label) in enumerate((("raw_mv", "raw offset at the zero code"),
                                                ("residual_mv", "residual after the trim search"))):
            values = [entry[name] for entry in samples[tap]]
            mean, sigma = statistics(values)
            ax = axes[row][column]
            ax.hist(values, bins=16, color="tab:blue" if column == 0 else "tab:green")
            ax.set_title(f"tap {tap}, {label}\nmean {mean:.2f} mV, sigma {sigma:.2f} mV", fontsize=9)
            ax.set_xlabel("mV")
            ax.set_ylabel("samples")
            ax.grid(True, alpha=0.3)
    figure.suptitle(f"Flash comparator offset, {count} mismatch samples at tt", fontsize=10)
    figure.tight_layout()
    save(figure, path, SCRIPT, note)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the offset histograms of the signed-off "
                                     "mismatch samples, with each sample's raw offset measured again "
                                     "at the zero code.")
    parser.add_argument("folder", nargs="?", default="build/signoff/flash_comparator",
                        help="signoff run folder of the flash comparator")
    parser.add_argument("--csv", default="build/datasheet/offset_samples.csv")
    parser.add_argument("--png", default="doc/flash_comparator/offset_histogram.png")
    parser.add_argument("--scratch", default="build/offset_raw", help="folder for the ngspice runs")
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    parser.add_argument("--samples", type=int, default=SAMPLES, help="mismatch samples per tap")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    spiceinit = folder / "spice" / ".spiceinit"
    try:
        if args.samples < 2:
            raise OffsetError("--samples must be at least 2 for a sigma")
        if not spiceinit.is_file():
            raise OffsetError(f"{spiceinit} is missing; run signoff first")
        body = with_codes(TRIM.read_text().split("\n", 1)[1], [0])

        # read each signed-off sample's residual and code
        samples = {tap: [] for tap in TAPS}
        for tap in TAPS:
            for number in range(1, args.samples + 1):
                sample = folder / "spec" / "offset" / f"tt_tap_{tap}_sample_{number}"
                log = sample / "run.log"
                if not log.is_file():
                    raise OffsetError(f"{log} is missing")
                found = figures(log.read_text(), ["residual_mv", "trim_code", "clipped"], log)
                samples[tap].append({"sample": number, "folder": sample, **found})

        # measure every raw offset, one ngspice run per sample
        scratch = Path(args.scratch)
        with ThreadPoolExecutor(max_workers=args.jobs) as pool:
            jobs = [(entry, pool.submit(raw_offset, entry["folder"], scratch, spiceinit, body))
                    for tap in TAPS for entry in samples[tap]]
            for entry, job in jobs:
                entry["raw_mv"] = job.result()
    except (OffsetError, TransferError, OSError) as error:
        print(f"offset histograms: {error}", file=sys.stderr)
        return 1

    # write the table and the statistics
    path = Path(args.csv)
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["tap", "sample", "raw_mv", "residual_mv", "trim_code", "clipped"])
        for tap in TAPS:
            for entry in samples[tap]:
                writer.writerow([tap, entry["sample"], f"{entry['raw_mv']:.4f}",
                                 f"{entry['residual_mv']:.4f}", int(entry["trim_code"]),
                                 int(entry["clipped"])])
    print(f"wrote {path}")
    for tap in TAPS:
        for name in ("raw_mv", "residual_mv"):
            mean, sigma = statistics([entry[name] for entry in samples[tap]])
            print(f"tap {tap}, {name}: mean {mean:.3f} mV, sigma {sigma:.3f} mV, "
                  f"mean - 3 sigma {mean - 3 * sigma:.3f} mV, mean + 3 sigma {mean + 3 * sigma:.3f} mV")
        clipped = sum(int(entry["clipped"]) for entry in samples[tap])
        print(f"tap {tap}: {clipped} of {args.samples} samples clipped at an end code")

    draw(samples, args.samples, args.png, f"Generated by {SCRIPT} from the offset decks in "
                            f"{folder / 'spec' / 'offset'}, each sample's raw offset measured again "
                            "with the trim bench's search at the zero code.")
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
