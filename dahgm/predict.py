"""Flash comparator predictions"""

import math
import os
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass

from . import lut, second_cut
from .design import FLASH_COMPARATOR as SECOND_CUT
from .design import DesignError
from .second_cut import (COMMON_MODE, CORNERS, SOURCE_RESISTANCE, TAP_STEP, TAPS, bisect,
                         clipped_variance, pelgrom_variance)

SAMPLES = 40

WIRING = ("summing_ff", "common_source_ff", "clock_ff")

# devices of the first cut, the only topology that these models describe
FIRST_CUT = ["clock_in_n", "clock_in_p", "clock_out_n", "clock_out_p", "tail",
             "input_p", "input_n", "reference_p", "reference_n", "isolation", "latch_n",
             "latch_p", "reset_out", "reset_source", "source_cap", "output_n", "output_p",
             "sign_n", "sign_p", "trim_switch"] + [f"trim{k}" for k in range(6)]


@dataclass
class Point:
    """Where the comparator integrates at one input, code, corner and tap."""
    common_source: float
    currents: tuple
    capacitances: tuple
    signal_gm: tuple


class Comparator(second_cut.Devices):
    """First-order model of the drawn first cut at one corner."""

    def __init__(self, design, corner, root=lut.ROOT):
        super().__init__(design, corner, root)
        self.bits = design["trim"]["magnitude_bits"]
        wiring = design.get("wiring")
        if not isinstance(wiring, dict) or any(key not in wiring for key in WIRING):
            raise DesignError(f"the design file needs [wiring] with {', '.join(WIRING)} "
                              "(extracted wiring capacitance per node, fF)")
        self.wiring = {key: float(wiring[key]) * 1e-15 for key in WIRING}
        self.branches = {}
        self.latch, self.summing_node = self.latch_source(), self.summing()
        self.share = self.vdd * self.latch / (self.latch + self.summing_node)

    # ---- node capacitances

    def latch_source(self):
        """Capacitance of l1 or l2 when the isolation devices open."""
        reservoir = self.switch("source_cap", "CGG_W", self.vdd)
        junctions = (self.switch("reset_source", "CJD_W", 0.0) + self.switch("isolation", "CJS_W", 0.0)
                     + self.switch("latch_n", "CJS_W", 0.0))
        return reservoir + junctions

    def summing(self):
        """Capacitance of s1 or s2 with every trim switch open, cs shared by both sides."""
        inputs = sum(self.switch(name, "CJD_W", 0.0) for name in ("input_p", "reference_n"))
        overlap = sum(self.bias(name, "CGD_W", COMMON_MODE, 0.3, 0.0)
                      for name in ("input_p", "reference_n"))
        switches = self.bits * self.switch("trim_switch", "CJD_W", 0.0)
        return (inputs + overlap + switches + self.switch("isolation", "CJD_W", 0.0)
                + self.wiring["summing_ff"] + self.wiring["common_source_ff"] / 2)

    # ---- integration

    def gates(self, tap, overdrive):
        nominal = tap * 2 * TAP_STEP
        return {"input_p": COMMON_MODE + (nominal + overdrive) / 2,
                "input_n": COMMON_MODE - (nominal + overdrive) / 2,
                "reference_p": COMMON_MODE + tap * TAP_STEP,
                "reference_n": COMMON_MODE - tap * TAP_STEP}

    def trim_branch(self, bit, gate, common_source):
        """Current of one trim device in series with its switch into a summing node."""
        # Bisections in point start alike at every input level, so the same
        # branches come back many times; work each out once.
        key = bit, gate, common_source
        if key not in self.branches:
            self.branches[key] = self.solve_branch(bit, gate, common_source)
        return self.branches[key]

    def solve_branch(self, bit, gate, common_source):
        drain = self.share
        if gate - common_source <= 0:
            return 0.0

        # find the node between switch and device where both carry one current
        low, high = common_source, drain
        for _ in range(12):
            node = (low + high) / 2
            through_switch = self.current("trim_switch", self.vdd - node, drain - node, node)
            through_device = self.current(f"trim{bit}", gate - common_source, node - common_source,
                                          common_source)
            if through_switch > through_device:
                low = node
            else:
                high = node
        node = (low + high) / 2
        return self.current(f"trim{bit}", gate - common_source, node - common_source, common_source)

    def point(self, tap, overdrive, code):
        """Currents and capacitances of both sides at mid-integration."""
        gates = self.gates(tap, overdrive)
        magnitude = abs(code)
        bits_on = [bit for bit in range(self.bits) if magnitude >> bit & 1]
        side_gate = (self.vdd, 0.0) if code > 0 else (0.0, self.vdd)
        drain = self.share

        def sides(common_source):
            pairs = (("input_p", "reference_n"), ("input_n", "reference_p"))
            result = []
            for side, names in enumerate(pairs):
                total = sum(self.current(name, gates[name] - common_source, drain - common_source,
                                         common_source) for name in names)
                total += sum(self.trim_branch(bit, side_gate[side], common_source)
                             for bit in bits_on if side_gate[side] > 0)
                result.append(total)
            return result

        # find the common source level where the tail carries both sides' current
        low, high = 0.0, min(drain, min(gates.values()))
        for _ in range(16):
            middle = (low + high) / 2
            tail = self.current("tail", self.vdd, middle, 0.0)
            if tail > sum(sides(middle)):
                high = middle
            else:
                low = middle
        common_source = (low + high) / 2
        currents = tuple(sides(common_source))

        # the trim switches of the set bits load both sides; a conducting trim
        # device adds its channel to its own side
        base = self.summing_node + self.latch
        capacitances = []
        for side in range(2):
            total = base
            for bit in bits_on:
                total += self.switch("trim_switch", "CGG_W", self.vdd, drain) / 2
                state = side_gate[side] - common_source
                total += self.bias(f"trim{bit}", "CGD_W", state, drain - common_source, common_source)
            capacitances.append(total)
        signal = tuple(self.bias(name, "GM_W", gates[name] - common_source, drain - common_source,
                                 common_source) for name in ("input_p", "input_n"))
        return Point(common_source, currents, tuple(capacitances), signal)

    def threshold(self, tap, code):
        """Overdrive (V) at which both sides remove their charge in the same time."""
        def excess(overdrive):
            point = self.point(tap, overdrive, code)
            rates = []
            for current, capacitance in zip(point.currents, point.capacitances):
                rates.append(current / self.charge(capacitance, point.common_source))
            return rates[0] - rates[1]

        low, high = -0.5, 0.5
        if excess(low) > 0 or excess(high) < 0:
            return math.copysign(math.inf, -excess(0.0))
        return bisect(excess, low, high, 18)

    def charge(self, capacitance, common_source):
        """Charge that one side removes: from the shared level down to the common source.

        The latch source brings VDD x C_l into the side's whole capacitance, so a
        larger capacitance starts lower and has less charge to remove."""
        return self.vdd * self.latch - common_source * capacitance

    # ---- rows

    def trim_range(self, tap):
        """Threshold shifts (mV) from the zero code to the highest and to the lowest code."""
        top = 2 ** self.bits - 1
        zero = self.threshold(tap, 0)
        return {"trim_up": 1e3 * (zero - self.threshold(tap, top)),
                "trim_down": 1e3 * (self.threshold(tap, -top) - zero)}

    def raw_sigma(self, tap):
        """Input-referred offset sigma (V) from Pelgrom and width and length spreads."""
        point = self.point(tap, 0.0, 0)
        gates = self.gates(tap, 0.0)
        gain = sum(point.signal_gm) / 2
        variance = 0.0
        for name in ("input_p", "input_n", "reference_p", "reference_n"):
            vgs = gates[name] - point.common_source
            vds = self.share - point.common_source
            gm = self.bias(name, "GM_W", vgs, vds, point.common_source)
            current = self.current(name, vgs, vds, point.common_source)
            variance += pelgrom_variance(gm, current, self.size[name])
        return math.sqrt(variance) / gain

    def residual(self, tap):
        """Predicted mean - 3 sigma and mean + 3 sigma (mV) of the residual offset."""
        zero = self.threshold(tap, 0)
        step = (abs(zero - self.threshold(tap, 1)) + abs(self.threshold(tap, -1) - zero)) / 2
        ranges = self.trim_range(tap)
        sigma = self.raw_sigma(tap)
        clipped = sum(clipped_variance(sigma, ranges[row] * 1e-3) for row in ranges)
        spread = math.sqrt(step ** 2 / 12 + clipped)
        return (-3e3 * spread, 3e3 * spread)

    def kickback(self, tap):
        """Largest pin kick (mV) when the summing nodes jump at the start of evaluation."""
        # the internal clock edge opens the isolation devices; the jump cannot be faster
        pull_up = self.switch("clock_out_p", "GON_W", self.vdd)
        clock = (self.wiring["clock_ff"] + self.switch("tail", "CGG_W", self.vdd)
                 + 2 * self.switch("isolation", "CGG_W", self.vdd)
                 + 2 * self.switch("reset_out", "CGG_W", self.vdd)
                 + 2 * self.switch("reset_source", "CGG_W", self.vdd))
        series = self.latch * self.summing_node / (self.latch + self.summing_node)
        isolation = self.switch("isolation", "GON_W", self.vdd - self.share, self.share)
        jump = 2.2 * clock / pull_up + series / isolation
        worst = 0.0
        # In triode the channel couples half to the drain; only the drain jumps.
        for name, gate in self.gates(tap, 0.0).items():
            coupling = self.bias(name, "CGD_W", gate, 0.0, 0.0)
            current = coupling * self.share / jump
            settle = SOURCE_RESISTANCE * self.switch(name, "CGG_W", gate)
            worst = max(worst, current * SOURCE_RESISTANCE * (1 - math.exp(-jump / settle)))
        return 1e3 * worst


def corner_predictions(design, corner, root):
    """Predicted points of one corner."""
    model = Comparator(design, corner, root)
    result = {}
    for tap in TAPS:
        for row, value in model.trim_range(tap).items():
            result[row, corner, tap] = value
        result["kickback", corner, tap] = model.kickback(tap)
        if corner == "tt":
            result["offset_trimmed", corner, tap] = model.residual(tap)
    return result


def modelled(design):
    """Which model describes this design's topology: 'first cut', 'second cut' or None."""
    if all(name in design["device"] for name in FIRST_CUT):
        return "first cut"
    if all(name in design["device"] for name in SECOND_CUT):
        return "second cut"
    return None


def predictions(design, root=lut.ROOT, stream=None):
    """Every predicted point: {(row, corner, tap): value}. The first cut's models predict
    the offset, trim and kickback rows, the second cut's every row. A design of another
    topology has no model and gets no predictions."""
    topology = modelled(design)
    if topology is None:
        if stream:
            print(f"predict: no model of the {design.get('sizes', 'drawn')} topology; "
                  "nothing to compare", file=stream, flush=True)
        return {}
    work = corner_predictions if topology == "first cut" else second_cut.corner_predictions
    result = {}
    with ProcessPoolExecutor(max_workers=min(len(CORNERS), os.cpu_count() or 1)) as pool:
        jobs = {corner: pool.submit(work, design, corner, root) for corner in CORNERS}
        for corner, job in jobs.items():
            result.update(job.result())
            if stream:
                print(f"predict: {corner} done ({topology} models)", file=stream, flush=True)
    return result
