"""Paired noise comparison of the noise bench's savings"""

import argparse
import hashlib
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
import noise as bench  # noqa: E402
import noise_study  # noqa: E402

REALIZATIONS = 100
STEPS = 12              # halvings of each realization's bracket
SPAN = 6                # the bracket reaches this many signed-off sigmas either side of the threshold
AGREE = 0.02            # a saving may move the paired sigma by at most this share
RESOLVE = 0.005         # and the pair must resolve it: a bootstrap error of at most this share
BOOTSTRAP = 2000
USAGE = """\
RUN is a noise run of signoff (build/signoff/flash_comparator/spec/noise/tt_tap_0,
say) and SIGMA its signed-off figure in uV. The signed-off way of measuring (the
reduced netlist at the decision bench's 80 MHz) is one side of each pair. The
other side changes one thing: noise_clock decides on the faster noise clock, and
netlist keeps the tied dummies that the bench leaves out. Both sides of a pair run the same source
sequences (the same seed per chunk of realizations, the same windows and the
same order of draws, with the whole netlist's extra devices drawing after the
others). Each realization's threshold is found by bisection with the same
sources at every step, so the two sides' sigmas differ by the saving's own effect."""
SAVINGS = {"noise_clock": "the faster noise clock in place of the decision bench's 80 MHz",
           "netlist": "the whole extracted netlist, tied dummies included"}


class PairError(Exception):
    pass


@dataclass
class Side:
    """One way of measuring: its netlist, clock, noiseless threshold (V against the
    nominal), noise sources and the order in which they draw."""
    name: str
    netlist: Path
    clock: bench.Clock
    threshold: float
    noise: dict
    order: list


def chunk_seed(seed, chunk):
    return int(hashlib.sha256(f"{seed} pair {chunk}".encode()).hexdigest()[:8], 16)


def thresholds(folder, header, vdd, tap, side, length, seed, step_limit, realizations=REALIZATIONS,
               steps=STEPS, span=None, workers=bench.WORKERS):
    """Each realization's threshold (V, about the side's noiseless threshold) by bisection
    within +-span, every step with the realization's own sources. Returns the side's record."""
    if span is None or span <= 0:
        raise PairError(f"the bisection needs a positive span, got {span!r}")
    chunks = math.ceil(realizations / bench.CHUNK)

    def one_chunk(chunk):
        count = min(bench.CHUNK, realizations - chunk * bench.CHUNK)
        low, high = np.full(count, -span), np.full(count, span)
        first, slow, seconds = None, 0, 0.0
        for step in range(steps):
            levels = (low + high) / 2
            drawn = {}
            ones, late, spent, _ = bench.decide(folder, f"{side.name}{chunk + 1:03d}_{step + 1:02d}", header,
                                                side.netlist, vdd, tap, side.clock, side.threshold,
                                                levels.tolist(), side.noise, length, chunk_seed(seed, chunk),
                                                "pwl", step_limit, side.order, drawn)
            if first is None:
                first = drawn
            elif drawn != first:
                raise PairError(f"{side.name}: chunk {chunk + 1} drew other sequences at step {step + 1}")
            high = np.where(ones == 1, levels, high)
            low = np.where(ones == 1, low, levels)
            slow, seconds = slow + late, seconds + spent
            bench.say(f"pair: {side.name}, chunk {chunk + 1} of {chunks}, halving {step + 1} of {steps} "
                      f"({seconds:.0f} s)")
        for k in range(count):
            if high[k] == span or low[k] == -span:
                raise PairError(f"{side.name}: realization {chunk * bench.CHUNK + k + 1} lies beyond "
                                f"+-{span * 1e6:.0f} uV of the threshold; give a larger --sigma-uv")
        return (low + high) / 2, first, slow, seconds

    with ThreadPoolExecutor(workers) as pool:
        results = list(pool.map(one_chunk, range(chunks)))
    return {
        "side": side.name,
        "netlist": str(side.netlist),
        "clock_mhz": round(1e-6 / side.clock.period, 3),
        "threshold_v": side.threshold,
        "length_s": length,
        "seed": seed,
        "steps": steps,
        "span_v": span,
        "step_limit_s": step_limit,
        "thresholds_v": np.concatenate([result[0] for result in results]).tolist(),
        "sequences": {str(chunk + 1): result[1] for chunk, result in enumerate(results)},
        "slow": int(sum(result[2] for result in results)),
        "decisions": realizations * steps,
        "seconds": float(sum(result[3] for result in results)),
    }


def read_side(path):
    path = Path(path)
    if not path.is_file():
        raise PairError(f"the pair's decision file {path} is missing")
    try:
        record = json.loads(path.read_text())
        values = np.array(record["thresholds_v"], dtype=float)
        sequences = record["sequences"]
        for key in ("seed", "length_s", "steps", "span_v"):
            record[key]
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise PairError(f"the pair's decision file {path} cannot be read: {error}") from None
    if values.ndim != 1 or len(values) < 3 or not np.all(np.isfinite(values)) or not isinstance(sequences, dict):
        raise PairError(f"the pair's decision file {path} holds no thresholds of three or more realizations")
    return record, values


def compare(path_a, path_b):
    """Sigma of each side and their paired difference, with a bootstrap error over the
    realizations. Fails unless both sides drew the same sequences for every device they share."""
    (a, values_a), (b, values_b) = read_side(path_a), read_side(path_b)
    for key in ("seed", "length_s", "steps", "span_v"):
        if a[key] != b[key]:
            raise PairError(f"the pair's source sequences differ: {key} {a[key]} against {b[key]}")
    if len(values_a) != len(values_b) or set(a["sequences"]) != set(b["sequences"]):
        raise PairError(f"the pair's sides hold {len(values_a)} and {len(values_b)} realizations")
    shared = 0
    for chunk, drawn in a["sequences"].items():
        other = b["sequences"][chunk]
        for device in sorted(set(drawn) & set(other)):
            if drawn[device] != other[device]:
                raise PairError(f"the pair's source sequences differ: device {device} in chunk {chunk}")
            shared += 1
    if shared == 0:
        raise PairError("the pair's sides share no noisy device, so their sequences cannot be compared")
    sigma_a, sigma_b = np.std(values_a, ddof=1), np.std(values_b, ddof=1)
    rng = np.random.default_rng(0)
    picks = rng.integers(0, len(values_a), (BOOTSTRAP, len(values_a)))
    ratios = np.std(values_b[picks], axis=1, ddof=1) / np.std(values_a[picks], axis=1, ddof=1)
    return {"sigma_a": float(sigma_a), "sigma_b": float(sigma_b), "difference": float(sigma_b / sigma_a - 1),
            "error": float(np.std(ratios)), "correlation": float(np.corrcoef(values_a, values_b)[0, 1])}


def verdict(result):
    """'agrees', or why the change fails its paired check. A difference past 2 % by more
    than two errors is decided whatever the error."""
    difference, error = result["difference"], result["error"]
    if abs(difference) > AGREE + 2 * error:
        return f"differs by {difference:+.2%}"
    if error > RESOLVE:
        return f"cannot resolve {AGREE:.0%}: bootstrap error {error:.2%}"
    if abs(difference) > AGREE:
        return f"differs by {difference:+.2%}"
    return "agrees"


def prepare(folder, header, netlist, vdd, tap, reduced):
    """A side's netlist, threshold, mid-integration point and densities."""
    text, found = bench.read_netlist(netlist)
    name = "reduced" if reduced else "whole"
    if reduced:
        text, found, _ = bench.reduce_netlist(text, found)
    path = folder / f"pair_{name}_cells.spice"
    path.write_text(text)
    threshold, _ = bench.find_threshold(folder, header, path)
    volts, _, shared, regenerate, _ = bench.integration_point(folder, header, path, vdd, tap, threshold, found)
    noise, _ = bench.densities(folder, header, found, volts)
    return path, threshold, noise, shared, regenerate


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, epilog=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("run", type=Path, help="a noise run folder of signoff")
    parser.add_argument("out", type=Path, help="folder for the pair's runs (emptied first)")
    parser.add_argument("--sigma-uv", type=float, required=True, help="the run's signed-off figure (uV)")
    parser.add_argument("--savings", nargs="+", choices=tuple(SAVINGS), default=list(SAVINGS))
    parser.add_argument("--realizations", type=int, default=REALIZATIONS)
    parser.add_argument("--steps", type=int, default=STEPS)
    parser.add_argument("--workers", type=int, default=bench.WORKERS, help="chunks side by side, per side")
    parser.add_argument("--keep", action="store_true",
                        help="keep OUT and take a side's thresholds from its pair_SIDE.json there, where "
                        "an earlier run left them; the comparison still checks their sequences")
    args = parser.parse_args(argv)
    try:
        if args.sigma_uv <= 0 or args.realizations < 3 or args.steps < 1 or args.workers < 1:
            raise PairError("--sigma-uv must be positive, --realizations at least 3, --steps and --workers "
                            "at least 1")
        found = noise_study.copy_run(args.run, args.out, args.keep)
        os.environ["SPICE_USERINIT_DIR"] = str(args.out.resolve())
        folder, header = args.out.resolve(), (args.out / "header.spice").resolve()
        vdd, tap, corner = float(found["vdd"]), int(found["tap"]), found["corner"]
        seed = int(hashlib.sha256(f"{found['seed']} {corner} {tap} pair".encode()).hexdigest()[:8], 16)
        bench.say(f"pair: {corner}, tap {tap}, {args.realizations} realizations, {args.steps} halvings of "
                  f"+-{SPAN} x {args.sigma_uv:g} uV, seed {seed}")

        path, threshold, noise, shared, regenerate = prepare(folder, header, folder / "cells.spice", vdd, tap,
                                                             True)
        length = bench.window_length(regenerate)
        step_limit = bench.step_limit_for(regenerate - shared)
        order = bench.noisy(noise)
        sides = [Side("bench", path, bench.BENCH_CLOCK, threshold, noise, order)]
        if "noise_clock" in args.savings:
            sides.append(Side("noise_clock", path, bench.NOISE_CLOCK, threshold, noise, order))
        if "netlist" in args.savings:
            whole, whole_threshold, whole_noise, _, _ = prepare(folder, header, folder / "cells.spice", vdd, tap,
                                                                False)
            extra = sorted(name for name in bench.noisy(whole_noise) if name not in order)
            sides.append(Side("netlist", whole, bench.BENCH_CLOCK, whole_threshold, whole_noise,
                              [name for name in order if name in whole_noise] + extra))
        bench.say(f"pair: {len(order)} sources, windows of {length * 1e9:.2f} ns, step limit "
                  f"{step_limit * 1e12:.0f} ps; sides {', '.join(side.name for side in sides)}")
        span = SPAN * args.sigma_uv * 1e-6

        def run(side):
            kept = folder / f"pair_{side.name}.json"
            if args.keep and kept.is_file():
                bench.say(f"pair: side {side.name} taken from {kept.name}")
                return json.loads(kept.read_text())
            record = thresholds(folder, header, vdd, tap, side, length, seed, step_limit, args.realizations,
                                args.steps, span, args.workers)
            (folder / f"pair_{side.name}.json").write_text(json.dumps(record, indent=1) + "\n")
            bench.say(f"pair: side {side.name} done, {record['decisions']} decisions, {record['slow']} slow, "
                      f"{record['seconds']:.0f} s of one core")
            return record

        with ThreadPoolExecutor(len(sides)) as pool:
            list(pool.map(run, sides))
        failed = False
        summary = {"corner": corner, "tap": tap, "sigma_uv": args.sigma_uv, "savings": {}}
        for side in sides[1:]:
            result = compare(folder / "pair_bench.json", folder / f"pair_{side.name}.json")
            outcome = verdict(result)
            failed |= outcome != "agrees"
            summary["savings"][side.name] = {**result, "verdict": outcome}
            print(f"pair_{side.name}_sigma_bench_uv = {result['sigma_a'] * 1e6:.2f}")
            print(f"pair_{side.name}_sigma_uv = {result['sigma_b'] * 1e6:.2f}")
            print(f"pair_{side.name}_difference_pct = {result['difference'] * 100:.3f}")
            print(f"pair_{side.name}_error_pct = {result['error'] * 100:.3f}")
            bench.say(f"pair: {SAVINGS[side.name]}: {outcome} (correlation {result['correlation']:.4f})")
        (folder / "pair.json").write_text(json.dumps(summary, indent=1) + "\n")
    except (PairError, bench.NoiseError, noise_study.StudyError, OSError) as error:
        print(f"noise_pair: {error}", file=sys.stderr)
        return 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
