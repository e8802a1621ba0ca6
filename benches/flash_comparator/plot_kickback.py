"""Kickback waveform for the datasheet"""

import argparse
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.ticker import MaxNLocator  # noqa: E402

from dahgm.plot import save  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
SCRIPT = "benches/flash_comparator/plot_kickback.py"
PINS = ("vip", "vin", "vrp", "vrn")
COLOURS = ("#0050d0", "#f08000", "#00a040", "#d00000")
LIMIT_MV = 5.0
PERIOD = 12.5e-9
SIDES = {"+1": "above", "-1": "below"}
VECTORS = "v(clk) " + " ".join(f"v({pin})-v(source_{pin})" for pin in PINS)
WRITE = "set wr_singlescale\nset wr_vecnames\n" + "".join(
    f"setplot $plot_{side}\nwrdata {side}.dat {VECTORS}\n" for side in SIDES.values())


class PlotError(Exception):
    pass


def shown(path):
    """A path relative to the project's root where it lies inside it."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def rerun(folder, scratch):
    """Run the tt, tap 0 deck in the scratch folder with the deviations written out."""
    deck = folder / "spec" / "kickback" / "tt_tap_0"
    files = [deck / "run.sp", deck / "cells.spice", folder / "spice" / ".spiceinit"]
    for path in files:
        if not path.is_file():
            raise PlotError(f"{path} is missing; run signoff with the kickback bench first")
    for path in files:
        shutil.copy(path, scratch / path.name)

    # write the data just before the end of the control section
    text = (scratch / "run.sp").read_text()
    if len(re.findall(r"(?m)^\.endc\s*$", text)) != 1:
        raise PlotError(f"{files[0]} has no single .endc line")
    text = re.sub(r"(?m)^\.endc\s*$", lambda match: WRITE + match[0], text)
    (scratch / "run.sp").write_text(text)

    print(f"plot_kickback: running {shown(files[0])} in {scratch}", flush=True)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=scratch, capture_output=True, text=True,
                            timeout=1800)
    log = result.stdout + result.stderr
    kicks, windows = figures(log)
    errors = re.findall(r"(?m)^\s*((?:Error|ERROR)\b.*)$", log)
    if result.returncode != 0 or errors:
        raise PlotError(f"ngspice failed on {shown(files[0])}: {'; '.join(errors[:2]) or result.returncode}")
    return files[0], kicks, windows


def figures(log):
    """The printed kicks and the measured windows of both overdrives, in mV and s."""
    kicks = {}
    for name in ("kick_mv", *(f"kick_{pin}_mv" for pin in PINS)):
        found = re.findall(rf"(?m)^{name} = (\S+)", log)
        if len(found) != 1:
            reasons = " ".join(re.findall(r"(?m)^kickback: (.*)$", log))
            raise PlotError(f"the deck printed {name} {len(found)} times, not once. {reasons}".strip())
        kicks[name] = float(found[0])
    windows = {}
    said = r"(?m)^kickback: measured at ([+-]1) mV overdrive from (\S+) ns to (\S+) ns"
    for sign, start, end in re.findall(said, log):
        windows[sign] = (float(start) * 1e-9, float(end) * 1e-9)
    if sorted(windows) != ["+1", "-1"]:
        raise PlotError("the deck did not say which periods it measured")
    return kicks, windows


def load(scratch):
    """The written clock and deviations of each overdrive, a row per time point."""
    data = {}
    for sign, side in SIDES.items():
        data[sign] = np.loadtxt(scratch / f"{side}.dat", skiprows=1, ndmin=2)
        if data[sign].shape[1] != 2 + len(PINS):
            raise PlotError(f"{side}.dat does not hold the time, the clock and four deviations")
    return data


def check(data, kicks, windows):
    """Make sure the written data give the figures that the deck printed."""
    for index, pin in enumerate(PINS):
        peak = 0.0
        for sign, (start, end) in windows.items():
            time = data[sign][:, 0]
            inside = (time >= start) & (time <= end)
            if not inside.any():
                raise PlotError(f"the data at {sign} mV hold no point of the measured periods")
            peak = max(peak, 1e3 * np.max(np.abs(data[sign][inside, 2 + index])))
        printed = kicks[f"kick_{pin}_mv"]
        if abs(peak - printed) > 0.01 * printed + 1e-3:
            raise PlotError(f"the data give {peak:.4g} mV on {pin}, the deck printed {printed:.4g} mV")


def draw(data, kicks, windows, deck, out):
    """Draw the deviations over the measured periods with the clock, and around the first rising edge."""
    figure, axes = plt.subplots(4, 2, figsize=(11, 8), dpi=72,
                                gridspec_kw={"height_ratios": [3, 1, 0.7, 3], "hspace": 0.1})
    for ax in axes[2]:
        ax.set_visible(False)
    worst = max(PINS, key=lambda pin: kicks[f"kick_{pin}_mv"])
    for column, sign in enumerate(SIDES):
        time, clock = data[sign][:, 0], data[sign][:, 1]
        half = 0.5 * np.max(clock)
        start, end = windows[sign]
        inside = (time >= start) & (time <= end)
        whole, below, edge = axes[0, column], axes[1, column], axes[3, column]

        # find the first rising clock edge of the measured periods
        rising = np.flatnonzero(inside[1:] & (clock[:-1] < half) & (clock[1:] >= half))
        if not len(rising):
            raise PlotError(f"the clock has no rising edge in the periods measured at {sign} mV")
        rise = time[rising[0] + 1]
        near = (time >= rise - 0.25e-9) & (time <= rise + 1.75e-9)

        for index, pin in enumerate(PINS):
            label = f"{pin} ({kicks[f'kick_{pin}_mv']:.2f} mV)"
            whole.plot(1e9 * time[inside], 1e3 * data[sign][inside, 2 + index], color=COLOURS[index],
                       lw=1.4)
            edge.plot(1e9 * time[near], 1e3 * data[sign][near, 2 + index], color=COLOURS[index], lw=1.4,
                      label=label)
        for ax in (whole, edge):
            for level in (LIMIT_MV, -LIMIT_MV):
                ax.axhline(level, color="k", ls="--", lw=0.8)
            ax.set_ylabel("pin - source (mV)")
            ax.grid(True, alpha=0.3)
        whole.set_title(f"{sign} mV beyond the threshold, {round((end - start) / PERIOD)} measured periods",
                        fontsize=10)
        whole.set_xlim(1e9 * start, 1e9 * end)
        whole.tick_params(labelbottom=False)
        below.plot(1e9 * time[inside], clock[inside], color="k", lw=1.0)
        below.set_xlim(1e9 * start, 1e9 * end)
        below.set_ylabel("clk (V)")
        below.set_xlabel("time (ns)")
        below.grid(True, alpha=0.3)
        edge.set_title(f"around the rising clock edge at {1e9 * rise:g} ns", fontsize=10)
        edge.set_xlabel("time (ns)")
        edge.xaxis.set_major_locator(MaxNLocator(5))
        edge.legend(fontsize=8, loc="upper right")
        twin = edge.twinx()
        twin.plot(1e9 * time[near], clock[near], color="0.6", lw=1.0, ls=":")
        twin.set_ylabel("clk (V, dotted)")
    figure.suptitle(f"Kickback through 1 kOhm at tt, tap 0: kick_mv = {kicks['kick_mv']:.2f} mV on {worst} "
                    f"(limit {LIMIT_MV:g} mV, dashed)", fontsize=11)
    figure.subplots_adjust(left=0.07, right=0.93, top=0.92, bottom=0.07, wspace=0.35)
    save(figure, out, SCRIPT, f"Generated by {SCRIPT} from the deck {shown(deck)}.")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the kickback waveform of the tt, tap 0 sign-off deck.")
    parser.add_argument("folder", nargs="?", default="build/signoff/flash_comparator",
                        help="signoff's folder of the flash comparator")
    parser.add_argument("--out", default="doc/flash_comparator/kickback_tt.png", help="the PNG to write")
    args = parser.parse_args(argv)

    try:
        with tempfile.TemporaryDirectory(prefix="kickback-") as name:
            scratch = Path(name)
            deck, kicks, windows = rerun(Path(args.folder), scratch)
            print(f"plot_kickback: kick_mv = {kicks['kick_mv']:g}", flush=True)

            print("plot_kickback: reading the written deviations", flush=True)
            data = load(scratch)
            check(data, kicks, windows)

            print(f"plot_kickback: drawing {args.out}", flush=True)
            draw(data, kicks, windows, deck, args.out)
    except (PlotError, OSError, ValueError, subprocess.TimeoutExpired) as error:
        print(f"plot_kickback: {error}", file=sys.stderr)
        return 1
    print(f"plot_kickback: wrote {args.out}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
