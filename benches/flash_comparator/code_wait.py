"""Threshold after a trim code change of the flash comparator"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "benches" / "flash_comparator"))
from history import HistoryError, steady_of  # noqa: E402
from noise import PORTS, initial_conditions  # noqa: E402
from noise_study import StudyError, copy_run  # noqa: E402

TRIM = ROOT / "benches" / "flash_comparator" / "trim.sp"
SIGNOFF = ROOT / "build" / "signoff" / "flash_comparator" / "spec"
OUT = ROOT / "build" / "code_wait"
CSV = ROOT / "build" / "datasheet" / "code_wait.csv"
CORNERS = ("tt", "ss", "ff")
CODES = (16, -16, 40, -40)
# each run starts from the noise bench's settled state at the zero code, with the new
# code on the trim pins from the start, and runs PERIODS clock periods
PERIODS = 64
# the settled threshold is the trim bench's fourth reading at the new code, made over
# periods 49 to 64 after the change
READINGS = 4
# a band counts as reached only where at least the last TAIL decisions agree with it
TAIL = 16
DELTAS = (0.1e-3, 0.2e-3, 0.5e-3, 1e-3, 2e-3)
PERIOD, HALF = 12.5e-9, 6.25e-9
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
THRESHOLD = re.compile(r"^trim: code (-?\d+) threshold (\S+) mV$", re.M)


class WaitError(Exception):
    pass


def code_pins(code):
    """Levels (0 or 1) of trim_sign and trim5 to trim0 for a signed code."""
    if not -63 <= code <= 63:
        raise WaitError(f"code {code} lies outside -63 to 63")
    sign, magnitude = int(code > 0), abs(code)
    return [("trim_sign", sign)] + [(f"trim{bit}", (magnitude >> bit) & 1) for bit in range(5, -1, -1)]


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    env = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env, stdout=log,
                              stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    output = (folder / f"{name}.log").read_text(errors="replace")
    problem = FAILURE.search(output)
    if code != 0 or problem:
        raise WaitError(f"{folder / name}.log: {problem.group(0).strip() if problem else f'exit {code}'}")
    return output


def settled_threshold(folder, code, state):
    """The trim bench's last of READINGS readings at `code` from the zero-code state,
    against the nominal threshold (V)."""
    body = TRIM.read_text().split("\n", 1)[1]
    codes = " ".join([str(code)] * READINGS)
    body, count = re.subn(r"(?m)^[ \t]*set codes = \(.*\)[ \t]*$", f"set codes = ( {codes} )", body)
    if count != 1:
        raise WaitError(f"{TRIM} holds no single list of codes")
    output = ngspice(folder, f"settled_{code}", f"* settled threshold at code {code}\n.include header.spice\n"
                     f".include cells.spice\n{initial_conditions(state)}{body}")
    return last_threshold(output, code, f"{folder}/settled_{code}.log")


def last_threshold(output, code, where):
    found = [(int(c), float(value)) for c, value in THRESHOLD.findall(output)]
    if len(found) != READINGS or any(c != code for c, _ in found):
        printed = " ".join(str(c) for c, _ in found) or "none"
        raise WaitError(f"{where} prints thresholds at codes ({printed}), not {READINGS} at code {code}")
    return found[-1][1] * 1e-3


def decisions(folder, name, vdd, tap, code, overdrive, state):
    """One decision per clock period from the zero-code state, at `code` and an input
    `overdrive` (V) past the nominal threshold: 1 where outp rises above outn."""
    nominal = tap * 12.5e-3
    pins = "\n".join(f"v{pin} {pin} 0 {level * vdd}" for pin, level in code_pins(code))
    stop = PERIODS * PERIOD + HALF + HALF
    text = (f"* {name}\n.include header.spice\n.include cells.spice\n{initial_conditions(state)}"
            f"vdd vdd 0 {vdd}\nvss vss 0 0\n"
            f"vclk clk 0 pulse(0 {vdd} {HALF:.6e} 50p 50p {HALF - 50e-12:.6e} {PERIOD:.6e})\n"
            f"vrp vrp 0 {0.6 + tap * 6.25e-3}\nvrn vrn 0 {0.6 - tap * 6.25e-3}\n{pins}\n"
            f"vip vip 0 {0.6 + (nominal + overdrive) / 2:.9f}\nvin vin 0 {0.6 - (nominal + overdrive) / 2:.9f}\n"
            f"xdut {' '.join(PORTS)} flash_comparator\ncp outp 0 10f\ncn outn 0 10f\n"
            f".control\nset num_threads=1\nsave v(outp) v(outn)\ntran 10p {stop:.6e} 0 50p\n"
            f"wrdata {name}.txt v(outp) v(outn)\n.endc\n.end\n")
    ngspice(folder, name, text)
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    return read_decisions(data, PERIODS, f"{folder}/{name}.txt")


def read_decisions(data, periods, where):
    """Decision k (1 to `periods`) from the evaluation window after rising edge k."""
    if data.ndim != 2 or data.shape[1] != 4:
        raise WaitError(f"{where} holds {data.shape[1] if data.ndim == 2 else 0} columns, not 4")
    time_axis, positive, negative = data[:, 0], data[:, 1], data[:, 3]
    ones = []
    for k in range(periods):
        start = HALF + k * PERIOD
        window = (time_axis >= start) & (time_axis <= start + HALF)
        if not window.any() or time_axis[-1] < start + 0.9 * HALF:
            raise WaitError(f"{where} stops before decision {k + 1}")
        ones.append(int(positive[window].max() > negative[window].max()))
    return ones


def settled_from(ones, expected):
    """The first decision (counted from 1) from which every decision is `expected`, or
    None where that leaves fewer than the last TAIL decisions (the threshold has not
    stayed on its side)."""
    if len(ones) <= TAIL:
        raise WaitError(f"a run gave {len(ones)} decisions, not more than {TAIL}")
    wrong = [k for k, one in enumerate(ones) if one != expected]
    first = wrong[-1] + 2 if wrong else 1
    return first if first <= len(ones) - TAIL + 1 else None


def wait_of(first_above, first_below):
    """The wait for one band: the later of its two sides, None where either never settles."""
    if first_above is None or first_below is None:
        return None
    return max(first_above, first_below)


def point(signoff, out, corner, tap, code, workers):
    """The wait in periods for each of DELTAS at one corner, tap and code."""
    where = f"{corner}_tap_{tap}"
    folder = out / f"{where}_code_{code}"
    try:
        settings = copy_run(signoff / "noise" / where, folder)
        _, state = steady_of(signoff / "noise" / where)
    except (StudyError, HistoryError) as error:
        raise WaitError(str(error)) from None
    vdd = float(settings["vdd"])
    settled = settled_threshold(folder, code, state)
    trials = [(delta, sense) for delta in DELTAS for sense in (1, -1)]
    with ThreadPoolExecutor(workers) as pool:
        runs = list(pool.map(lambda trial: decisions(folder, f"at_{trial[1] * trial[0] * 1e3:+.1f}mv", vdd,
                                                     tap, code, settled + trial[1] * trial[0], state), trials))
    firsts = {trial: settled_from(ones, 1 if trial[1] > 0 else 0) for trial, ones in zip(trials, runs)}
    with open(folder / "decisions.txt", "w") as sink:
        for (delta, sense), ones in zip(trials, runs):
            sink.write(f"{sense * delta * 1e3:+.1f} mV {''.join(map(str, ones))}\n")
    return settled, {delta: wait_of(firsts[(delta, 1)], firsts[(delta, -1)]) for delta in DELTAS}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Clock periods after a trim code change from the zero "
                                     "code until the threshold stays within each of 0.1 to 2 mV of its "
                                     "settled value, at tap 0 on the extracted netlist of the last sign-off")
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--codes", nargs="+", type=int, default=list(CODES))
    parser.add_argument("--tap", type=int, default=0, choices=(0, 31))
    parser.add_argument("--signoff", type=Path, default=SIGNOFF)
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--csv", type=Path, default=CSV)
    parser.add_argument("--jobs", type=int, default=4, help="points side by side, each of two runs at a time")
    args = parser.parse_args(argv)
    points = [(corner, code) for corner in args.corners for code in args.codes]
    try:
        for code in args.codes:
            code_pins(code)
        with ThreadPoolExecutor(args.jobs) as pool:
            results = list(pool.map(lambda item: point(args.signoff, args.out, item[0], args.tap, item[1], 2),
                                    points))
    except (WaitError, OSError, ValueError) as error:
        print(f"code_wait: {error}", file=sys.stderr)
        return 1
    args.csv.parent.mkdir(parents=True, exist_ok=True)
    with open(args.csv, "w", newline="") as sink:
        writer = csv.writer(sink)
        writer.writerow(["corner", "tap", "code", "settled_mv"] + [f"wait_{delta * 1e3:g}mv" for delta in DELTAS])
        for (corner, code), (settled, waits) in zip(points, results):
            row = [corner, args.tap, code, f"{settled * 1e3:.4f}"] + \
                ["never" if waits[delta] is None else waits[delta] for delta in DELTAS]
            writer.writerow(row)
            print(f"code_wait: {corner}, tap {args.tap}, code 0 to {code:+d}: settled threshold "
                  f"{settled * 1e3:+.3f} mV; within " +
                  ", ".join(f"{delta * 1e3:g} mV " + (f"from period {waits[delta]}" if waits[delta] else
                                                      f"not in {PERIODS} periods") for delta in DELTAS),
                  flush=True)
    print(f"code_wait: wrote {args.csv}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
