"""Transient-noise bench of the flash comparator"""

import argparse
import hashlib
import json
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from dahgm import probit  # noqa: E402

TRIM = ROOT / "benches" / "flash_comparator" / "trim.sp"
CELL = "flash_comparator"
PORTS = "clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn vdd vss".split()
MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
FAILURE = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted", re.I | re.M)
STALLED = re.compile(r"timestep too small", re.I)
BOLTZMANN = 1.380649e-23

HALF = 6.25e-9          # each phase of the decision bench's 80 MHz clock
EDGE = 50e-12           # clock rise and fall
SAMPLE = 50e-12         # noise sample interval
# trnoise sets a breakpoint at every sample; on a 50 ps grid they fall on the clock's
# edges, and two breakpoints a rounding error apart stopped the check at its first edge
TRNOISE_SAMPLE = 49.99e-12
# Largest time step of the noisy runs: the largest of these that leaves at least
# STEPS_PER_INTEGRATION steps between the end of charge sharing and regeneration.
# At ff, tap 31 (0.79 ns of integration) a 200 ps limit read 15 % above a 50 ps one.
STEP_LIMITS = (200e-12, 100e-12, 50e-12)
STEPS_PER_INTEGRATION = 6
# The rule alone is not enough: on the drawn second cut at ff, tap 0 (1.21 ns of
# integration) a 200 ps limit turned noiseless decisions 1.6 mV from the threshold
# the wrong way, and 100 ps did not. So one noiseless chunk at +-TARGET about the
# threshold runs at the chosen limit first, and the next smaller limit takes over
# until every one of its decisions follows its input.
CHARGE_CAP = 1e-15      # each source's charge over this capacitance is its control voltage
# The noisy runs integrate by Gear's second-order method: the trapezoidal rule lets the
# sources' capacitor currents ring after a cut in the time step, which stalled the
# schematic's clock buffer (time step too small) in a test run. Gear's method stalled
# once in about 10,000 decisions too (ff, tap 31), so a chunk that stalls is run again
# with the same sources by the trapezoidal rule, and then by Gear's method at a 50 ps
# step limit, before the bench fails.
METHODS = ("gear", "trap", "gear")
# Reset phase of the faster noise clock, a study option since paired runs with the
# same sources read it up to 13.6 % above 80 MHz at tt. The second cut precharges its
# summing nodes slowly to keep the kickback down; on its extraction at ss a 3 ns
# reset left them 40 to 59 mV short of the 80 MHz level, and 4.5 ns passes the
# check below.
RESET = 4.5e-9
# End of reset, noise clock against 80 MHz (V). The latch and output nodes are
# reset actively. The summing nodes are precharged through weak devices, so their
# level can keep some of the evaluation before it; their difference, which moves
# the threshold, must agree closely.
LATCH_NODES = ("l1", "l2", "o1", "o2", "outp", "outn")
AGREE_LATCH = 5e-3
AGREE_SUMMING = 15e-3
AGREE_DIFFERENCE = 1e-3
DECISIONS = 1500        # fitted decisions, never fewer for the signed-off figure
# A pilot of 100 put the fitted levels of the second cut off its threshold in some
# runs, and the repeated fit then ran past signoff's 30 minutes.
PILOT = 200
CHUNK = 25
# chunks of one stage run side by side, each an ngspice run of one thread; every chunk
# has its own seed and deck, so the count changes only the wall time
WORKERS = 3
TARGET = 540e-6         # the design's predicted noise, where the pilot starts
SLOW = 0.01             # at most this share of decisions without an output past VDD/2
# A trim DAC's bias can settle over tens of clock periods from the DC point: with
# the DAC drawn before the present one, at ss, tap 31, its nodes moved by up to
# 0.18 V over 40 periods, and the threshold with them by about 4 mV, while each chunk
# had one warm-up period (the present DAC settles within one run of WARM periods at
# every corner and tap). Every deck therefore starts from the periodic state that noiseless
# runs reach: WARM periods at inputs LEAN either side of the nominal threshold, each
# run from where the last one ended, until no internal net moves by more than
# SETTLED between two periods at the same input.
WARM = 40
LEAN = 5e-3
SETTLED = 0.2e-3
WARM_RUNS = 8
NEGLIGIBLE = 1e-4       # sources below this share of the largest density are left out


class NoiseError(Exception):
    pass


class StalledError(NoiseError):
    """ngspice stopped a transient with a time step too small."""


def say(text):
    print(f"noise: {text}", flush=True)


class Clock:
    """Clock low (reset) for `low`, then high (evaluation) for `high`; period k's edge
    starts at k x period + low, and the inputs change at k x period + low / 2."""

    def __init__(self, high, low):
        self.high, self.low = high, low
        self.period = high + low

    def edge(self, k):
        return k * self.period + self.low

    def source(self, vdd):
        return f"vclk clk 0 pulse(0 {vdd} {self.low:.6e} {EDGE:.0e} {EDGE:.0e} " \
               f"{self.high - EDGE:.6e} {self.period:.6e})"

    def describe(self):
        return (f"{1e-6 / self.period:.1f} MHz ({self.high * 1e9:.2f} ns evaluation, "
                f"{self.low * 1e9:.2f} ns reset)")


BENCH_CLOCK = Clock(HALF, HALF)


# ---------------------------------------------------------------- netlist

def read_netlist(path):
    """The netlist's text and its MOS devices as (name, d, g, s, b, model, parameters).

    Continuation lines are joined first. Fails on a missing file, on a file
    without the comparator's subcircuit, and on a device line that does not
    read as name, four nets, model and parameters."""
    path = Path(path)
    if not path.is_file():
        raise NoiseError(f"the netlist {path} is missing")
    text = path.read_text()
    joined = re.sub(r"\n\+", " ", text)
    lines = joined.splitlines()
    inside, found, seen = False, [], False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1] == CELL:
            inside = seen = True
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not keyword.startswith("x"):
            continue
        models = [k for k, word in enumerate(words) if word in MODELS]
        if not models:
            continue
        if models != [5] or any("=" not in word for word in words[6:]) \
                or any("=" in word or "(" in word for word in words[1:5]):
            raise NoiseError(f"{path}: garbled device line: {' '.join(words)[:80]}")
        found.append((words[0], *words[1:5], words[5], " ".join(words[6:])))
    if not seen:
        raise NoiseError(f"{path} holds no subcircuit {CELL}")
    if not found:
        raise NoiseError(f"{path} holds no {' or '.join(MODELS)} device in {CELL}")
    return joined, found


def tied(device):
    return len(set(device[1:5])) == 1


def reduce_netlist(text, found):
    """The netlist without the devices whose four terminals are one net."""
    names = {device[0] for device in found if tied(device)}
    kept = [line for line in text.splitlines() if not (line.split() and line.split()[0] in names)]
    return "\n".join(kept) + "\n", [device for device in found if not tied(device)], len(names)


# ---------------------------------------------------------------- decks

def ngspice(folder, name, text):
    """Run one deck in the bench's folder; return its output and the CPU seconds it took."""
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    # the child's own rusage, since chunks run side by side
    with open(log, "w") as sink:
        child = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, stdout=sink,
                                 stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    output = log.read_text(errors="replace")
    seconds = usage.ru_utime + usage.ru_stime
    if STALLED.search(output):
        error = StalledError(f"ngspice stopped {path} with a time step too small (see {name}.log)")
        error.seconds = seconds
        raise error
    if child.returncode != 0 or FAILURE.search(output):
        raise NoiseError(f"ngspice failed on {path} (see {name}.log)")
    return output, seconds


def stimulus(vdd, tap, clock, overdrives):
    """Supply, clock, zero trim and the inputs: overdrive k (V, against the nominal
    threshold tap x 12.5 mV) holds from mid-reset of period k to mid-reset of period k + 1."""
    nominal = tap * 12.5e-3
    lines = [f"vdd vdd 0 {vdd}", "vss vss 0 0", clock.source(vdd),
             f"vrp vrp 0 {0.6 + tap * 6.25e-3}", f"vrn vrn 0 {0.6 - tap * 6.25e-3}",
             "vts trim_sign 0 0"] + [f"vt{bit} trim{bit} 0 0" for bit in range(6)]
    for name, sense in (("vip", 1), ("vin", -1)):
        points = []
        for k, overdrive in enumerate(overdrives):
            value = 0.6 + sense * (nominal + overdrive) / 2
            start = 0.0 if k == 0 else k * clock.period + clock.low / 2 + 1e-12
            finish = (k + 1) * clock.period + clock.low / 2
            points += [f"{start:.6e} {value:.9f}", f"{finish:.6e} {value:.9f}"]
        lines.append(f"{name} {name} 0 pwl({' '.join(points)})")
    lines += [f"xdut {' '.join(PORTS)} {CELL}", "cp outp 0 10f", "cn outn 0 10f"]
    return "\n".join(lines)


def find_threshold(folder, header, netlist, state=None):
    """The threshold at code 0 against the nominal one (V), by the trim bench's search,
    from `state` (see steady_state) where it is given."""
    body = TRIM.read_text().split("\n", 1)[1]
    body, count = re.subn(r"(?m)^[ \t]*set codes = \(.*\)[ \t]*$", "set codes = ( 0 )", body)
    if count != 1:
        raise NoiseError(f"{TRIM} holds no single list of codes")
    output, seconds = ngspice(folder, "threshold", f"* threshold search\n.include {header}\n"
                                                  f".include {netlist}\n{initial_conditions(state)}{body}")
    found = re.findall(r"^offset_mv = (\S+)", output, re.M)
    if len(found) != 1:
        raise NoiseError("the threshold search printed no offset_mv")
    return float(found[0]) * 1e-3, seconds


def nets_of(found):
    return sorted({net for device in found for net in device[1:5]} - {"vss"})


def initial_conditions(state):
    """.ic lines that start a deck's DC point from `state` (internal net: V), or nothing."""
    if not state:
        return ""
    return "".join(f".ic v(xdut.{net})={value:.6f}\n" for net, value in sorted(state.items()))


def transient(folder, name, header, netlist, vdd, tap, clock, overdrives, nets, state=None):
    """A noiseless run, from `state` where it is given; returns time and the voltage of each net."""
    probes = [f"v({net})" if net in PORTS else f"v(xdut.{net})" for net in nets]
    stop = (len(overdrives) - 0.5) * clock.period + clock.low
    text = (f"* {name}\n.include {header}\n.include {netlist}\n{initial_conditions(state)}"
            f"{stimulus(vdd, tap, clock, overdrives)}\n.control\nset num_threads=1\n"
            f"tran 5p {stop:.6e} 0 10p\nwrdata {name}.txt {' '.join(probes)}\n.endc\n.end\n")
    _, seconds = ngspice(folder, name, text)
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    if data.shape[1] != 2 * len(nets):
        raise NoiseError(f"{name}.txt holds {data.shape[1]} columns, not {2 * len(nets)}")
    return data[:, 0], {net: data[:, 2 * k + 1] for k, net in enumerate(nets)}, seconds


def steady_state(folder, header, netlist, vdd, tap, found):
    """The internal nets at mid-reset once the trim DAC's bias has settled (see WARM).

    Returns the state, the net that moved most between the last two periods at the same
    input with its move, the count of runs and their CPU seconds."""
    nets = [net for net in nets_of(found) if net not in PORTS]
    overdrives = [LEAN if k % 2 == 0 else -LEAN for k in range(WARM)]
    clock = BENCH_CLOCK
    instants = {"last": clock.edge(WARM - 1) - clock.low / 2, "before": clock.edge(WARM - 3) - clock.low / 2}
    state, seconds = None, 0.0
    for run in range(1, WARM_RUNS + 1):
        # the benches' own step limit, and the nets read where they are needed alone
        lines = [f"meas tran {key}_{k} find v(xdut.{net}) at={instant:.6e}"
                 for key, instant in instants.items() for k, net in enumerate(nets)]
        text = (f"* steady{run}: noiseless warm-up\n.include {header}\n.include {netlist}\n"
                f"{initial_conditions(state)}{stimulus(vdd, tap, clock, overdrives)}\n.control\n"
                f"set num_threads=1\ntran 10p {instants['last'] + 1e-9:.6e} 0 50p\n" + "\n".join(lines)
                + "\n.endc\n.end\n")
        output, spent = ngspice(folder, f"steady{run}", text)
        seconds += spent
        printed = dict(re.findall(r"^(\w+_\d+)\s*=\s*(\S+)", output, re.M))
        try:
            values = {key: {net: float(printed[f"{key}_{k}"]) for k, net in enumerate(nets)} for key in instants}
        except (KeyError, ValueError):
            raise NoiseError(f"steady{run}.log lacks a net's voltage at mid-reset") from None
        state, before = values["last"], values["before"]
        net = max(nets, key=lambda name: abs(state[name] - before[name]))
        move = abs(state[net] - before[net])
        if move <= SETTLED:
            return state, (net, move), run, seconds
    raise NoiseError(f"the comparator has not settled after {WARM_RUNS} runs of {WARM} periods: {net} "
                     f"still moves by {move * 1e3:.3f} mV in two periods")


def integration_point(folder, header, netlist, vdd, tap, threshold, found, state=None):
    """Mid-integration of the second 80 MHz decision at the threshold.

    Returns the node voltages there and at the end of the reset before it, and the
    times (after the clock edge) of the end of charge sharing and of regeneration."""
    nets = nets_of(found)
    for net in ("s1", "s2", "o1", "o2"):
        if net not in nets:
            raise NoiseError(f"the netlist has no net {net}, which the bench reads")
    time_axis, wave, seconds = transient(folder, "point", header, netlist, vdd, tap, BENCH_CLOCK,
                                         [threshold] * 2, nets, state)
    edge = BENCH_CLOCK.edge(1)
    after = time_axis >= edge
    common = (wave["s1"] + wave["s2"]) / 2
    window = after & (time_axis <= edge + 2e-9)
    if not window.any():
        raise NoiseError("the 80 MHz run stopped before the second clock edge")
    shared = time_axis[window][np.argmax(common[window])]
    parted = after & (time_axis > shared) & (np.abs(wave["o1"] - wave["o2"]) > 0.1 * vdd)
    if not parted.any():
        raise NoiseError("the latch nodes never part by a tenth of VDD in the second decision")
    regenerate = time_axis[parted][0]
    middle = (shared + regenerate) / 2
    volts = at(time_axis, wave, middle)
    volts["vss"] = 0.0
    reset = at(time_axis, wave, edge)
    return volts, reset, shared - edge, regenerate - edge, seconds


def at(time_axis, wave, instant):
    return {net: float(np.interp(instant, time_axis, values)) for net, values in wave.items()}


NOISE_CLOCK = Clock(HALF, RESET)


def reset_agreement(reference, folder, header, netlist, vdd, tap, threshold, found, clock, state=None):
    """Compare the nodes at the end of the noise clock's third reset with those at the
    end of the 80 MHz bench's second. Returns the lines to print, and the failures."""
    nets = nets_of(found)
    time_axis, wave, seconds = transient(folder, "reset", header, netlist, vdd, tap, clock,
                                         [threshold] * 3, nets, state)
    volts = at(time_axis, wave, clock.edge(2))
    return compare_reset(volts, reference), seconds


def compare_reset(volts, reference):
    """(report, failures) of the end-of-reset voltages against the 80 MHz run's."""
    for net in LATCH_NODES + ("s1", "s2"):
        if net not in volts or net not in reference:
            raise NoiseError(f"the end-of-reset comparison lacks the net {net}")
    failures = []
    latch = max(LATCH_NODES, key=lambda net: abs(volts[net] - reference[net]))
    latch_difference = abs(volts[latch] - reference[latch])
    if latch_difference > AGREE_LATCH:
        failures.append(f"{latch} differs by {latch_difference * 1e3:.2f} mV")
    summing = max(("s1", "s2"), key=lambda net: abs(volts[net] - reference[net]))
    summing_difference = abs(volts[summing] - reference[summing])
    if summing_difference > AGREE_SUMMING:
        failures.append(f"{summing} differs by {summing_difference * 1e3:.2f} mV")
    split = abs((volts["s1"] - volts["s2"]) - (reference["s1"] - reference["s2"]))
    if split > AGREE_DIFFERENCE:
        failures.append(f"s1 - s2 differs by {split * 1e3:.3f} mV")
    report = (f"{latch} {latch_difference * 1e3:.2f} mV (at most {AGREE_LATCH * 1e3:.0f}), "
              f"{summing} {summing_difference * 1e3:.2f} mV (at most {AGREE_SUMMING * 1e3:.0f}), "
              f"s1 - s2 {split * 1e3:.3f} mV (at most {AGREE_DIFFERENCE * 1e3:.0f})")
    return report, failures


def densities(folder, header, found, volts):
    """Channel noise density (A^2/Hz) and gm of each device at the given bias."""
    lines = ["* channel noise at mid-integration", f".include {header}"]
    for name, drain, gate, source, bulk, model, parameters in found:
        for terminal, net in zip("dgsb", (drain, gate, source, bulk)):
            lines.append(f"v{name}{terminal} {name}{terminal} 0 {volts[net]:.9f}")
        lines.append(f"{name} {name}d {name}g {name}s {name}b {model} {parameters}")
    lines += [".control", "set num_threads=1", "op"]
    for name, *_, model, _ in found:
        handle = f"@n.{name.lower()}.n{model}"
        lines += [f"let sid_{name} = {handle}[sid]", f"let gm_{name} = {handle}[gm]",
                  f"print sid_{name} gm_{name}"]
    lines += [".endc", ".end", ""]
    output, seconds = ngspice(folder, "density", "\n".join(lines))
    printed = {key.lower(): float(value)
               for key, value in re.findall(r"^((?:sid|gm)_\S+) = (\S+)", output, re.M)}
    result = {}
    for name, drain, gate, source, *_ in found:
        key = name.lower()
        if f"sid_{key}" not in printed or f"gm_{key}" not in printed:
            raise NoiseError(f"the operating point printed no noise density or gm for {name}")
        if not printed[f"sid_{key}"] >= 0:
            raise NoiseError(f"{name} has a negative or undefined noise density")
        result[name] = (drain, source, printed[f"sid_{key}"], printed[f"gm_{key}"])
    return result, seconds


# ---------------------------------------------------------------- sources

def sample_sigma(density, sample=SAMPLE):
    """Standard deviation of the held samples of white noise of this one-sided density.

    Samples every `sample` seconds, joined by straight lines, integrate over a
    window t much longer than `sample` to a variance of sigma^2 x sample x t,
    which equals density x t / 2, the variance of white noise so integrated."""
    return math.sqrt(density / (2 * sample))


def windowed_charge(rng, density, starts, length, sample=SAMPLE, draws=None):
    """(time, charge) points of white noise current of this one-sided density.

    In each window the current is drawn every `sample` seconds, starts and ends
    at zero and runs straight between samples; the charge is its running
    integral, so it stays constant between windows, where no current flows.
    `draws`, a hash, takes the unit normal draws, so that two runs can show that
    they used the same sequences."""
    sigma = sample_sigma(density, sample)
    count = int(round(length / sample)) + 1
    points, charge = [], 0.0
    for start in starts:
        unit = rng.standard_normal(count)
        if draws is not None:
            draws.update(unit.tobytes())
        current = sigma * unit
        current[0] = current[-1] = 0.0
        steps = np.concatenate([[0.0], np.cumsum((current[1:] + current[:-1]) / 2 * sample)])
        points += [(start + k * sample, charge + step) for k, step in enumerate(steps)]
        charge += steps[-1]
    return points


def window_length(regenerate):
    """Each source's window after the clock edge: 0.2 ns past regeneration, on the sample grid."""
    return math.ceil((regenerate + 0.2e-9) / SAMPLE - 1e-9) * SAMPLE


def step_limit_for(integration):
    """The largest step limit that leaves STEPS_PER_INTEGRATION steps in the integration,
    and never less than the last of STEP_LIMITS."""
    for limit in STEP_LIMITS:
        if limit * STEPS_PER_INTEGRATION <= integration + 1e-15:
            return limit
    return STEP_LIMITS[-1]


def checked_step_limit(limits, wrong_at):
    """The first of `limits` at which `wrong_at(limit)`, the count of noiseless
    decisions against their input, is zero; fails where none is."""
    counts = []
    for limit in limits:
        wrong = wrong_at(limit)
        counts.append(f"{wrong} at {limit * 1e12:g} ps")
        if wrong == 0:
            return limit, counts
    raise NoiseError(f"noiseless decisions at +-{TARGET * 1e6:.0f} uV about the threshold go against "
                     f"their input at every step limit tried ({', '.join(counts)} of {CHUNK})")


def noiseless_wrong(runner, threshold):
    """Decisions of one noiseless chunk at +-TARGET about `threshold` that go against
    their input (the runner's scale must be 0)."""
    levels = cycle(CHUNK, [TARGET, -TARGET])
    ones = runner.run(f"check{runner.step_limit * 1e12:.0f}_", threshold, levels)
    return int(np.sum(ones != (levels > 0)))


def group_of(drain, source):
    """The part of the comparator that a device's channel belongs to, by its nets."""
    nets = {drain, source}
    if nets in ({"s1", "cs"}, {"s2", "cs"}):
        return "inputs"
    if nets <= {"cs", "tl", "tg", "vss"}:
        return "tail"
    if nets & {"clkb", "clki", "clkt"}:
        return "clock"
    if nets & {"o1", "o2", "l1", "l2"} or nets in ({"s1", "vdd"}, {"s2", "vdd"}):
        return "latch"
    return "rest"


GROUPS = ("inputs", "tail", "clock", "latch", "rest")


def noisy(noise):
    """The devices that get a source: a density of at least NEGLIGIBLE of the largest."""
    largest = max(entry[2] for entry in noise.values())
    return sorted(name for name, entry in noise.items() if entry[2] >= NEGLIGIBLE * largest)


def only_group(noise, group):
    """The devices of `noise` that get a source and belong to `group`: a study of where
    the noise comes from. They are the same devices as with every source, and they keep
    their sources whatever the group's largest density."""
    kept = {name: noise[name] for name in noisy(noise) if group_of(*noise[name][:2]) == group}
    if not kept:
        raise NoiseError(f"no device of the group {group} gets a noise source")
    return kept


def noisy_sources(noise, starts, length, seed, kind="pwl", clock=None, order=None, sequences=None,
                  scale=1.0):
    """Source lines for the noisy devices.

    pwl: each source follows the seeded charge through a capacitor of CHARGE_CAP
    from a behavioural voltage source (which sets no breakpoints), and a current-
    controlled source drives the capacitor's current across the channel. The
    charge delivered up to every time step is then exact whatever the step.
    trnoise: ngspice's own white noise of the same density, gated to the same
    windows; it does not repeat under a seed, and it steps at every sample.
    order: the devices, in the order in which they draw from the generator
    (default: the noisy devices by name). sequences: a dict that takes a hash of
    each device's draws, by name. scale: every source's current times this, from the
    same draws (a study of the bench's linearity; 0 leaves the sources in place with
    no current)."""
    rng = np.random.default_rng(seed)
    lines = []
    for name in noisy(noise) if order is None else order:
        drain, source, density, _ = noise[name]
        density *= scale * scale
        if kind == "pwl":
            draws = hashlib.sha256() if sequences is not None else None
            points = windowed_charge(rng, density, starts, length, draws=draws)
            if draws is not None:
                sequences[name] = draws.hexdigest()[:16]
            body = ", ".join(f"{t:.6e}, {q / CHARGE_CAP:.7e}" for t, q in points)
            lines += [f"bq_{name} q_{name} vss v = pwl(time, {body})",
                      f"cq_{name} q_{name} m_{name} {CHARGE_CAP:.0e}",
                      f"vq_{name} m_{name} vss 0",
                      f"fq_{name} {drain} {source} vq_{name} 1"]
        else:
            lines.append(f"vnz_{name} nz_{name} vss trnoise({sample_sigma(density, TRNOISE_SAMPLE):.4e} "
                         f"{TRNOISE_SAMPLE:.4e} 0 0)")
            lines.append(f"bnoise_{name} {drain} {source} i = v(nz_{name}, vss) * v(window, vss)")
    if kind != "pwl":
        lines.append(f"vwindow window vss pulse(0 1 {starts[0]:.6e} 1p 1p {length:.6e} {clock.period:.6e})")
    return lines


def noisy_netlist(text, lines):
    """The netlist with the source lines added at the end of the comparator's subcircuit."""
    opening = re.search(rf"(?mi)^\.subckt\s+{CELL}\b", text)
    closing = re.compile(r"(?mi)^\.ends\b.*$").search(text, opening.end()) if opening else None
    if closing is None:
        raise NoiseError(f"the netlist has no subcircuit {CELL} with its .ends line")
    return text[:closing.start()] + "\n".join(lines) + "\n" + text[closing.start():]


# ---------------------------------------------------------------- decisions

def decide(folder, name, header, netlist, vdd, tap, clock, threshold, levels, noise, length, seed,
           kind="pwl", step_limit=STEP_LIMITS[0], order=None, sequences=None, scale=1.0, state=None):
    """One chunk: a warm-up period, then one decision per level, from `state` where it
    is given. Returns the ones and the count of decisions with no output past VDD/2 in
    their evaluation phase. order, sequences and scale go to noisy_sources."""
    overdrives = [threshold] + [threshold + level for level in levels]
    periods = len(overdrives)
    starts = [clock.edge(k) for k in range(1, periods)]
    cells = folder / f"{name}.spice"
    cells.write_text(noisy_netlist(Path(netlist).read_text(),
                                   noisy_sources(noise, starts, length, seed, kind, clock, order, sequences,
                                                 scale)))
    seconds, stalls = 0.0, 0
    for attempt, method in enumerate(METHODS):
        limit = step_limit if attempt < len(METHODS) - 1 else min(step_limit, SAMPLE)
        text = (f"* {name}: noisy decisions\n.include {header}\n.include {cells.name}\n"
                f"{initial_conditions(state)}{stimulus(vdd, tap, clock, overdrives)}\n.option method={method}\n"
                f".control\nset num_threads=1\nsave v(outp) v(outn)\n"
                f"tran 10p {clock.edge(periods - 1) + clock.high:.6e} 0 {limit:.0e}\n"
                f"wrdata {name}.txt v(outp) v(outn)\n.endc\n.end\n")
        try:
            _, spent = ngspice(folder, name, text)
            seconds += spent
            break
        except StalledError as error:
            if attempt == len(METHODS) - 1:
                raise
            stalls += 1
            seconds += error.seconds
            say(f"{error}; running it again with the same sources, method {METHODS[attempt + 1]}")
    data = np.loadtxt(folder / f"{name}.txt", ndmin=2)
    if data.shape[1] != 4:
        raise NoiseError(f"{name}.txt holds {data.shape[1]} columns, not 4")
    time_axis, positive, negative = data[:, 0], data[:, 1], data[:, 3]
    ones, slow = [], 0
    for k in range(1, periods):
        window = (time_axis >= clock.edge(k)) & (time_axis <= clock.edge(k) + clock.high)
        if not window.any():
            raise NoiseError(f"{name} stopped before its decision {k}")
        high_p, high_n = positive[window].max(), negative[window].max()
        slow += max(high_p, high_n) < vdd / 2
        ones.append(1 if high_p > high_n else 0)
    return np.array(ones), slow, seconds, stalls


class Runner:
    """Runs noisy decisions of one corner and tap in chunks, and keeps their count and cost."""

    def __init__(self, folder, header, netlist, vdd, tap, clock, noise, length, seed, kind, step_limit,
                 workers=WORKERS, scale=1.0, state=None):
        self.folder, self.header, self.netlist, self.step_limit = folder, header, netlist, step_limit
        self.workers, self.scale, self.state = workers, scale, state
        self.vdd, self.tap, self.clock = vdd, tap, clock
        self.noise, self.length, self.seed, self.kind = noise, length, seed, kind
        self.seconds, self.decisions, self.slow, self.stalls = 0.0, 0, 0, 0

    def run(self, stage, threshold, levels):
        """One decision per level (V about `threshold`); returns the ones."""
        def one_chunk(chunk):
            first = chunk * CHUNK
            chunk_seed = int(hashlib.sha256(f"{self.seed} {stage} {chunk}".encode()).hexdigest()[:8], 16)
            return decide(self.folder, f"{stage}{chunk + 1:03d}", self.header, self.netlist,
                          self.vdd, self.tap, self.clock, threshold,
                          levels[first:first + CHUNK], self.noise, self.length, chunk_seed,
                          self.kind, self.step_limit, scale=self.scale, state=self.state)

        chunks = range(math.ceil(len(levels) / CHUNK))
        with ThreadPoolExecutor(self.workers) as pool:
            results = list(pool.map(one_chunk, chunks))
        ones = []
        for got, slow, seconds, stalls in results:
            ones.append(got)
            self.slow += slow
            self.stalls += stalls
            self.seconds += seconds
            self.decisions += len(got)
        return np.concatenate(ones)


def cycle(count, values):
    return np.array([values[k % len(values)] for k in range(count)])


def tally(levels, ones):
    values = np.array(sorted(set(levels.tolist())))
    counts = np.array([int(np.sum(levels == value)) for value in values])
    hits = np.array([int(np.sum(ones[levels == value])) for value in values])
    return values, hits, counts


def misplaced(hits, counts):
    """True where a level's fraction of ones lies outside 1 % to 99 %, which levels at
    1.5 sigma (6.7 % and 93.3 %) reach by chance far less than once in a million runs."""
    fraction = hits / counts
    return bool(np.any((fraction < 0.01) | (fraction > 0.99)))


def measure(runner, threshold, pilot, decisions, record):
    """Pilot, then the fitted decisions at 1.5 sigma of the pilot's estimate.

    The pilot takes 1 and 3 times the predicted noise on either side of the threshold.
    Where its decisions cannot be fitted, its levels are widened four times (all on one
    side of the threshold) or narrowed four times (on both sides, but split too cleanly
    for a fit), up to twice. Where a level
    of the fitted run lies outside 1 % to 99 % of ones, or its decisions cannot be
    fitted, the pilot and that run are fitted together and the run is made again at
    the new levels; the figure comes from the last run alone. Returns the fit
    (centre, sigma, their errors), all about `threshold`."""
    pilot_levels, pilot_ones = [], []
    scale = TARGET
    for attempt in range(3):
        levels = cycle(pilot, [scale, -scale, 3 * scale, -3 * scale])
        ones = runner.run(f"pilot{attempt + 1}_", threshold, levels)
        pilot_levels.append(levels)
        pilot_ones.append(ones)
        values, hits, counts = tally(levels, ones)
        record("pilot", values, hits, counts)
        try:
            center, sigma, _, _ = probit.fit(values, hits, counts)
            break
        except probit.FitError as error:
            if attempt == 2:
                raise NoiseError(f"the pilot could not be fitted in three tries: {error}") from None
            # levels all on one side lie too close: widen them; levels on both sides that
            # still cannot be fitted split the decisions too cleanly: narrow them
            fraction = hits / counts
            split = bool(np.any(fraction < 0.5) and np.any(fraction > 0.5))
            scale = scale / 4 if split else scale * 4
            say(f"pilot: {error}; {'narrowing' if split else 'widening'} its levels four times")
    say(f"pilot: threshold {center * 1e6:+.0f} uV from the 80 MHz one, sigma {sigma * 1e6:.0f} uV")

    for attempt in ("decisions", "decisions_again_"):
        levels = cycle(decisions, [1.5 * sigma, -1.5 * sigma])
        ones = runner.run(attempt, threshold + center, levels)
        values, hits, counts = tally(levels + center, ones)
        record(attempt.rstrip("_"), values, hits, counts)
        if not misplaced(hits, counts):
            try:
                return probit.fit(values, hits, counts)
            except probit.FitError as error:
                say(f"the fitted decisions cannot be fitted: {error}")
        if attempt != "decisions":
            raise NoiseError("the fitted levels missed the threshold twice; see noise_decisions.csv")
        every_level = np.concatenate(pilot_levels + [levels + center])
        every_one = np.concatenate(pilot_ones + [ones])
        center, sigma, _, _ = probit.fit(*tally(every_level, every_one))
        say(f"the levels of the fitted run missed the threshold; the pilot and that run "
            f"together give a threshold of {center * 1e6:+.0f} uV and sigma {sigma * 1e6:.0f} uV, "
            f"and the run is made again")


# ---------------------------------------------------------------- main

def environment():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
        tap = int(os.environ["SIGNOFF_TAP"])
        corner = os.environ["SIGNOFF_CORNER"]
        seed = os.environ.get("SIGNOFF_SEED", "1")
    except (KeyError, ValueError) as error:
        raise NoiseError(f"the signoff environment lacks or garbles {error}") from None
    if not folder.is_dir():
        raise NoiseError(f"the run folder {folder} is missing")
    if not Path(header).is_file():
        raise NoiseError(f"the header {header} is missing")
    return folder, header, netlist, vdd, temp, tap, corner, seed


def main(argv=None):
    parser = argparse.ArgumentParser(description="Input-referred noise of the flash comparator from "
                                     "seeded windowed noise sources at the mid-integration bias.")
    parser.add_argument("--decisions", type=int, default=DECISIONS,
                        help="fitted decisions; below 1,500, as with every option here, the "
                        "figure prints as vn_study_uv, which signoff does not read")
    parser.add_argument("--pilot", type=int, default=PILOT)
    parser.add_argument("--sources", choices=("pwl", "trnoise"), default="pwl",
                        help="trnoise: the one-off check of the sources, which does not repeat")
    parser.add_argument("--full", action="store_true", help="keep the tied dummies in every deck")
    parser.add_argument("--noise-clock", action="store_true",
                        help="decide on the faster noise clock (4.5 ns reset) instead of the decision "
                        "bench's 80 MHz")
    parser.add_argument("--workers", type=int, default=WORKERS,
                        help="chunks run side by side; the figure does not depend on it")
    parser.add_argument("--only", choices=GROUPS,
                        help="sources on one part of the comparator alone: the input devices, the "
                        "tail stack, the clock buffer, the latch with its reset and precharge devices, "
                        "or the rest")
    parser.add_argument("--from-dc", action="store_true",
                        help="start every deck from the DC point, as the bench did before it started "
                        "from the settled state")
    parser.add_argument("--scale", type=float, default=1.0,
                        help="every source's current times this, from the same draws: 2 must double "
                        "the figure, and 0 leaves the sources with no current")
    parser.add_argument("--step-limit", type=float,
                        help="largest time step of the noisy runs (s), in place of the one chosen "
                        "from the integration time")
    args = parser.parse_args(argv)
    started = time.monotonic()

    try:
        if args.decisions < 2 or args.pilot < 2:
            raise NoiseError("the pilot and the fit need at least two decisions each")
        if args.workers < 1:
            raise NoiseError(f"--workers {args.workers}: at least one chunk must run at a time")
        if not (args.scale >= 0 and math.isfinite(args.scale)):
            raise NoiseError(f"--scale {args.scale:g}: the sources' scale must be 0 or more")
        folder, header, netlist, vdd, temp, tap, corner, seed = environment()
        text, found = read_netlist(netlist)
        if args.full:
            dropped = 0
        else:
            text, found, dropped = reduce_netlist(text, found)
        run_netlist = folder / "noise_cells.spice"
        run_netlist.write_text(text)
        say(f"{corner}, tap {tap}: {len(found)} devices, {dropped} tied dummies left out")
        seed = int(hashlib.sha256(f"{seed} {corner} {tap}".encode()).hexdigest()[:8], 16)
        spent = 0.0

        state = None
        if not args.from_dc:
            state, (net, move), runs, seconds = steady_state(folder, header, run_netlist, vdd, tap, found)
            spent += seconds
            say(f"settled in {runs} noiseless runs of {WARM} periods: {net} moves by {move * 1e3:.3f} mV "
                f"in two periods at the end ({seconds:.1f} s); every deck starts from there")

        threshold, seconds = find_threshold(folder, header, run_netlist, state)
        spent += seconds
        say(f"threshold at code 0: {threshold * 1e3:+.4f} mV from the nominal ({seconds:.1f} s)")
        if state is not None:
            # the history bench starts from here as well
            (folder / "steady.json").write_text(json.dumps({"threshold_mv": threshold * 1e3, "state": state},
                                                           indent=1, sort_keys=True) + "\n")

        volts, reset, shared, regenerate, seconds = integration_point(
            folder, header, run_netlist, vdd, tap, threshold, found, state)
        spent += seconds
        middle = (shared + regenerate) / 2
        say(f"integration from {shared * 1e9:.3f} ns (summing nodes' peak) to {regenerate * 1e9:.3f} ns "
            f"(latch nodes parted by VDD/10) after the clock edge; operating point at {middle * 1e9:.3f} ns")

        clock = NOISE_CLOCK if args.noise_clock else BENCH_CLOCK
        (report, failures), seconds = reset_agreement(reset, folder, header, run_netlist, vdd, tap,
                                                      threshold, found, clock, state)
        spent += seconds
        say(f"noise clock {clock.describe()}; end of reset against 80 MHz: {report}")
        if failures:
            raise NoiseError(f"the noise clock does not reset the comparator as 80 MHz does: "
                             f"{'; '.join(failures)}")

        noise, seconds = densities(folder, header, found, volts)
        spent += seconds
        for name, (drain, source, density, gm) in sorted(noise.items(), key=lambda item: -item[1][2])[:6]:
            gamma = density / (4 * BOLTZMANN * (temp + 273.15) * gm) if gm > 0 else float("nan")
            say(f"{name} ({drain}, {source}): {density:.3e} A^2/Hz, gm {gm * 1e6:.2f} uS, "
                f"gamma {gamma:.2f}")
        if args.only:
            noise = only_group(noise, args.only)
            say(f"sources on the {args.only} alone: {', '.join(sorted(noise))}")
        length = window_length(regenerate)
        say(f"{len(noisy(noise))} {args.sources} sources of {len(noise)} devices, from each clock edge for "
            f"{length * 1e9:.2f} ns, sampled every "
            f"{(SAMPLE if args.sources == 'pwl' else TRNOISE_SAMPLE) * 1e12:g} ps, seed {seed}"
            + (f", every current times {args.scale:g}" if args.scale != 1 else ""))

        if args.step_limit:
            limits = [args.step_limit]
        else:
            first = step_limit_for(regenerate - shared)
            limits = STEP_LIMITS[STEP_LIMITS.index(first):]

        def wrong_at(limit):
            quiet = Runner(folder, header, run_netlist, vdd, tap, clock, noise, length, seed, args.sources,
                           limit, args.workers, 0.0, state)
            nonlocal spent
            wrong = noiseless_wrong(quiet, threshold)
            spent += quiet.seconds
            return wrong

        step_limit, counts = checked_step_limit(limits, wrong_at)
        say(f"step limit {step_limit * 1e12:.0f} ps for {(regenerate - shared) * 1e9:.3f} ns of integration; "
            f"noiseless decisions at +-{TARGET * 1e6:.0f} uV against their input: {', '.join(counts)} of {CHUNK}")
        runner = Runner(folder, header, run_netlist, vdd, tap, clock, noise, length, seed, args.sources,
                        step_limit, args.workers, args.scale, state)
        rows = []

        def record(stage, values, hits, counts):
            for value, hit, count in zip(values, hits, counts):
                rows.append(f"{stage},{value * 1e6:.3f},{hit},{count}")
            say(f"{stage}: {', '.join(f'{h}/{c} at {v * 1e6:+.0f} uV' for v, h, c in zip(values, hits, counts))}"
                f" ({runner.decisions} decisions so far, {runner.seconds:.0f} s)")

        try:
            center, sigma, _, error = measure(runner, threshold, args.pilot, args.decisions, record)
        finally:
            # levels in uV about the 80 MHz threshold at code 0
            (folder / "noise_decisions.csv").write_text("stage,level_uv,ones,decisions\n" +
                                                        "\n".join(rows) + "\n")
        spent += runner.seconds
        say(f"{runner.decisions} noisy decisions, {runner.slow} with no output past VDD/2, "
            f"{runner.stalls} chunks run again after a stall; "
            f"{runner.seconds / runner.decisions:.3f} s of one core per noisy decision")
        if runner.slow > SLOW * runner.decisions:
            raise NoiseError(f"{runner.slow} of {runner.decisions} decisions left both outputs below VDD/2; "
                             f"the noise clock's evaluation phase is too short")
    except (NoiseError, probit.FitError, OSError, ValueError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    say(f"{spent:.0f} s of one core in ngspice, {time.monotonic() - started:.0f} s of wall time")
    # the figure that signoff reads comes only from the signed-off way of measuring
    signed = (args.decisions >= DECISIONS and args.sources == "pwl" and not args.full
              and not args.noise_clock and args.step_limit is None and args.only is None
              and args.scale == 1 and not args.from_dc)
    print(f"{'vn_uv' if signed else 'vn_study_uv'} = {sigma * 1e6:.2f}")
    print(f"vn_error_uv = {error * 1e6:.2f}")
    print(f"fitted_decisions = {args.decisions}")
    print(f"noisy_decisions = {runner.decisions}")
    print(f"noise_clock_mhz = {1e-6 / clock.period:.2f}")
    print(f"noise_cost_s = {runner.seconds / runner.decisions:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
