"""Flash comparator second-cut models"""

import math

from . import lut
from .design import MODELS, DesignError

CORNERS = {"tt": ("tt", 27, 1.2), "ss": ("ss", 125, 1.08), "ff": ("ff", -40, 1.32)}
TAPS = (0, 31)
COMMON_MODE = 0.6
TAP_STEP = 6.25e-3
OVERDRIVE = 1e-3        # the decision bench's input beyond the threshold
OUTPUT_LOAD = 10e-15    # the decision bench's load on each output
PERIOD = 12.5e-9
SOURCE_RESISTANCE = 1e3
# the kit's mismatch coefficients (sg13g2_moslv_mismatch.lib): threshold in V um,
# current factor in um, and absolute width and length spreads in um
NMOS_MISMATCH = {"vt": 3.9e-3, "beta": 5e-3, "dw": 4e-3, "dl": 2e-3}
BOLTZMANN = 1.380649e-23
# wiring capacitance of the extraction per node (fF), from the design file
WIRING = ("summing_ff", "common_source_ff", "clock_ff", "clock_b_ff", "tail_clock_ff",
          "latch_source_ff", "latch_out_ff", "output_ff", "stop_ff", "tail_ff")
# bisections by count
STEPS = 24
WEAK = 20.0


# tables opened in this process, shared by every model: (device, corner, temp, width, root)
OPENED = {}


class Devices:
    """Looked-up quantities of the drawn devices at one corner."""

    def __init__(self, design, corner, root=lut.ROOT):
        if corner not in CORNERS:
            raise DesignError(f"corner '{corner}' is not a sign-off corner; choose from "
                              f"{', '.join(CORNERS)}")
        self.process, self.temp, self.vdd = CORNERS[corner]
        self.corner, self.root = corner, root
        self.size = design["device"]
        self.tables = {}

    def table(self, name):
        if name not in self.tables:
            size = self.size[name]
            key = MODELS[size["kind"]], self.process, self.temp, lut.width_for(size["w"]), str(self.root)
            if key not in OPENED:
                OPENED[key] = lut.open_table(*key[:4], self.root)
            self.tables[name] = OPENED[key]
        return self.tables[name]

    def width(self, name):
        size = self.size[name]
        return size["w"] * size.get("units", 1) * size.get("fingers", 1)

    def fingers(self, name):
        return self.size[name].get("fingers", 1)

    def bias(self, name, output, vgs, vds, vsb=0.0):
        """A bias lookup of the whole device, capacitances at its finger count; voltages
        are clipped into the grid."""
        top = lut.GRID.vgs()[-1]
        return self.table(name).look_up_bias(output, VGS=min(max(vgs, 0.0), top), L=self.size[name]["l"],
                                             VDS=min(max(vds, 0.0), top),
                                             VSB=min(max(vsb, 0.0), 1.2),
                                             fingers=self.fingers(name)) * self.width(name)

    def current(self, name, vgs, vds, vsb=0.0):
        return self.bias(name, "ID_W", vgs, vds, vsb)

    def switch(self, name, output, vgs, vsb=0.0):
        top = lut.GRID.vgs()[-1]
        return self.table(name).look_up_switch(output, VGS=min(max(vgs, 0.0), top), L=self.size[name]["l"],
                                               VSB=min(max(vsb, 0.0), 1.2),
                                               fingers=self.fingers(name)) * self.width(name)

    def gamma(self, name, vgs, vds, vsb):
        """Noise factor at a bias, through the device's gm/ID there. Past a gm/ID of
        WEAK the device is in weak inversion, where gamma has flattened, and takes
        the value at WEAK."""
        gm_id = min(self.bias(name, "GM_W", vgs, vds, vsb) / self.current(name, vgs, vds, vsb), WEAK)
        table = self.table(name)
        return table.look_up("GAMMA", GM_ID=gm_id, L=self.size[name]["l"], VDS=max(vds, 0.05),
                             VSB=min(max(vsb, 0.0), 1.2))

    def saturated(self, name, vgs):
        """Drain current at VDS = VGS = the gate drive, for an edge's pull."""
        return self.current(name, vgs, vgs)


def bisect(function, low, high, steps=STEPS):
    """The root of an increasing function between low and high, by a fixed count of halvings."""
    for _ in range(steps):
        middle = (low + high) / 2
        if function(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


class SecondCut(Devices):
    """First-order models of the drawn second cut at one corner."""

    def __init__(self, design, corner, root=lut.ROOT):
        super().__init__(design, corner, root)
        wiring = design.get("wiring")
        if not isinstance(wiring, dict) or any(key not in wiring for key in WIRING):
            missing = [key for key in WIRING if not isinstance(wiring, dict) or key not in wiring]
            raise DesignError(f"the design file's [wiring] lacks {', '.join(missing)} "
                              "(extracted wiring capacitance per node, fF)")
        self.wiring = {key: float(wiring[key]) * 1e-15 for key in WIRING}
        self.bits = design["trim"]["magnitude_bits"]
        self.pass_units = design["trim"]["pass_units"]
        self.solved = {}

    # ---- node capacitances (F)

    def junction(self, name, side="d", vgs=0.0):
        return self.switch(name, "CJD_W" if side == "d" else "CJS_W", vgs)

    def gate(self, name, vgs=None):
        return self.switch(name, "CGG_W", self.vdd if vgs is None else vgs)

    def overlap(self, name):
        """Gate-drain capacitance of a device in saturation at the common mode."""
        return self.bias(name, "CGD_W", COMMON_MODE, COMMON_MODE, 0.0)

    def summing(self):
        """s1 or s2: two input drains, the precharge and isolation drains and the trim pass
        device's source."""
        devices = sum(self.junction(name) + self.overlap(name) for name in ("input_p", "reference_n"))
        devices += self.junction("precharge") + self.junction("isolation") + self.junction("trim_pass", "s")
        return devices + self.wiring["summing_ff"]

    def latch_source(self):
        """l1 or l2: isolation and latch NMOS sources and the reset device's drain."""
        return (self.junction("isolation", "s") + self.junction("latch_n", "s")
                + self.junction("reset_source") + self.wiring["latch_source_ff"])

    def latch_out(self):
        """o1 or o2: latch drains, reset drain, the other side's latch gates and one output buffer."""
        drains = self.junction("latch_n") + self.junction("latch_p") + self.junction("reset_out")
        gates = self.gate("latch_n") + self.gate("latch_p") + self.gate("output_n") + self.gate("output_p")
        return drains + gates + self.wiring["latch_out_ff"]

    def common_source(self):
        inputs = sum(self.junction(name, "s") for name in ("input_p", "input_n", "reference_p", "reference_n"))
        return inputs + self.junction("tail") + self.wiring["common_source_ff"]

    def clock_nets(self):
        """clkb, clki and clkt, each with its drivers' drains, loads and wiring."""
        clkb = (self.junction("clock_in_n") + self.junction("clock_in_p") + self.gate("clock_out_n")
                + self.gate("clock_out_p") + self.gate("tail_clock_n") + self.gate("tail_clock_p")
                + self.wiring["clock_b_ff"])
        clki = (self.junction("clock_out_n") + self.junction("clock_out_p")
                + 2 * (self.gate("precharge") + self.gate("isolation") + self.gate("reset_out")
                       + self.gate("reset_source")) + self.wiring["clock_ff"])
        clkt = (self.junction("tail_clock_n") + self.junction("tail_clock_p") + self.gate("tail_switch")
                + self.wiring["tail_clock_ff"])
        return clkb, clki, clkt

    def output(self):
        """outp or outn: the bench's load, the buffer's drains and the NOR gates."""
        return (OUTPUT_LOAD + self.junction("output_n") + self.junction("output_p")
                + self.gate("stop_n") + self.gate("stop_p") + self.wiring["output_ff"])

    def stop(self):
        """go: the NOR's drains and the tail stop's gate."""
        return (2 * self.junction("stop_n") + self.junction("stop_p") + self.gate("tail_stop")
                + self.wiring["stop_ff"])

    def tail_nodes(self):
        """tl and tg between the tail, its stop and its switch."""
        return (self.junction("tail", "s") + self.junction("tail_stop") + self.junction("tail_stop", "s")
                + self.junction("tail_switch") + self.wiring["tail_ff"])

    # ---- bias points

    def gates(self, tap, overdrive=0.0):
        """Gate voltages of the four input devices, for an input `overdrive` beyond the tap."""
        nominal = tap * 2 * TAP_STEP
        return {"input_p": COMMON_MODE + (nominal + overdrive) / 2,
                "input_n": COMMON_MODE - (nominal + overdrive) / 2,
                "reference_p": COMMON_MODE + tap * TAP_STEP,
                "reference_n": COMMON_MODE - tap * TAP_STEP}

    def stack_level(self, current):
        """Common source level at which the tail, its stop and its switch in series, all
        gates at VDD, carry `current`."""
        def drop(name, source):
            # drain voltage above `source` at which the device carries the current
            return bisect(lambda vds: self.current(name, self.vdd - source, vds, source) - current,
                          0.0, self.vdd)

        switch_top = drop("tail_switch", 0.0)
        stop_top = switch_top + drop("tail_stop", switch_top)
        return stop_top + drop("tail", stop_top)

    def tail_current(self, common_source):
        """Current of the tail stack with its drain at `common_source`."""
        high = self.current("tail", self.vdd, common_source)
        return bisect(lambda current: self.stack_level(current) - common_source, 0.0, high)

    def integration(self, tap, overdrive=0.0):
        """Common source level and side currents at mid-integration."""
        key = ("integration", tap, overdrive)
        if key not in self.solved:
            self.solved[key] = self._integration(tap, overdrive)
        return self.solved[key]

    def sides(self, gates, drain, common_source):
        return [sum(self.current(name, gates[name] - common_source, drain - common_source,
                                 common_source) for name in names)
                for names in (("input_p", "reference_n"), ("input_n", "reference_p"))]

    def _integration(self, tap, overdrive):
        # the current at which the input devices carry what the tail stack takes
        gates = self.gates(tap, overdrive)
        drain = self.mid_summing()
        high = sum(self.sides(gates, drain, 0.0))
        current = bisect(lambda current: current - sum(self.sides(gates, drain, self.stack_level(current))),
                         0.0, high)
        common_source = self.stack_level(current)
        return common_source, self.sides(gates, drain, common_source), gates, drain

    def start_level(self):
        """Summing-node level when the tail turns on: VDD."""
        return self.vdd

    def latch_level(self):
        """Summing-node level where the isolation device opens and the latch takes over:
        VDD less the isolation device's threshold at that source level."""
        table = self.table("isolation")

        def excess(level):
            vth = table.look_up("VTH", GM_ID=10.0, L=self.size["isolation"]["l"], VDS=0.1,
                                VSB=min(level, 1.2))
            return level - (self.vdd - vth)
        return bisect(excess, 0.0, self.vdd)

    def mid_summing(self):
        return (self.start_level() + self.latch_level()) / 2

    def swing(self):
        """Summing-node swing over which the input devices integrate (V)."""
        return self.start_level() - self.latch_level()

    def signal_gain(self, tap):
        """d(I1 - I2) / d(vip - vin) at mid-integration, the common source node moving.

        Each device's gate transconductance and its current's slope against its source
        (gm + gmb + gds) come from the tables by central differences of 1 mV; the tail's
        slope from the stack. An input vip = +d/2, vin = -d/2 moves the common source node
        by (gm_ip - gm_in) d/2 over the sum of the source slopes and the tail's."""
        common_source, _, gates, drain = self.integration(tap)
        h = 1e-3

        def slopes(name):
            def at(gate, source):
                return self.current(name, gate - source, drain - source, source)
            gate = gates[name]
            return ((at(gate + h, common_source) - at(gate - h, common_source)) / (2 * h),
                    (at(gate, common_source - h) - at(gate, common_source + h)) / (2 * h))

        gm, gs = {}, {}
        for name in gates:
            gm[name], gs[name] = slopes(name)
        tail = (self.tail_current(common_source + h) - self.tail_current(common_source - h)) / (2 * h)
        move = (gm["input_p"] - gm["input_n"]) / 2 / (sum(gs.values()) + tail)
        return ((gm["input_p"] + gm["input_n"]) / 2
                - move * (gs["input_p"] + gs["reference_n"] - gs["input_n"] - gs["reference_p"]))

    # ---- rows

    def noise(self, tap):
        """Input-referred noise (V rms): the input devices' white current noise integrated
        over the integration time, against the signal charge, sum S_k / (2 G^2 T)."""
        common_source, currents, gates, drain = self.integration(tap)
        capacitance = self.summing()
        time = capacitance * self.swing() / (sum(currents) / 2)
        kt = BOLTZMANN * (self.temp + 273.15)
        density = 0.0
        for name, gate in gates.items():
            vgs, vds = gate - common_source, drain - common_source
            gm = self.bias(name, "GM_W", vgs, vds, common_source)
            density += 4 * kt * self.gamma(name, vgs, vds, common_source) * gm
        gain = self.signal_gain(tap)
        return math.sqrt(density / (2 * gain ** 2 * time))

    def gm_id(self, tap):
        """gm/ID of the conducting input device with the highest gate, at mid-integration."""
        common_source, _, gates, drain = self.integration(tap)
        vgs, vds = gates["input_p"] - common_source, drain - common_source
        return (self.bias("input_p", "GM_W", vgs, vds, common_source)
                / self.current("input_p", vgs, vds, common_source))

    def bias_current(self):
        """Current of the replica: an input device with its gate at the common mode,
        degenerated by its load diode, into the PMOS mirror's input diode."""
        if "bias" not in self.solved:
            self.solved["bias"] = self._bias_current()
        return self.solved["bias"]

    def chain_current(self):
        """Current of the mirror's output into the diode stack of vh, vc and vb."""
        ratio = (self.width("bias_mirror_out") / self.size["bias_mirror_out"]["l"]
                 / (self.width("bias_mirror_in") / self.size["bias_mirror_in"]["l"]))
        return self.bias_current() * ratio

    def diodes(self, current):
        """Levels (V) of the mirror diode and of the cascode diode above it at `current`."""
        mirror = bisect(lambda v: self.current("bias_mirror", v, v) - current, 0.0, self.vdd)
        cascode = bisect(lambda v: self.current("bias_cascode", v, v, mirror) - current, 0.0,
                         self.vdd - mirror)
        return mirror, cascode

    def _bias_current(self):
        def excess(current):
            # the current tried against the replica's, with its source on the load diode
            # and its drain on the mirror diode
            source = bisect(lambda v: self.current("replica_load", v, v) - current, 0.0, COMMON_MODE)
            drop = bisect(lambda v: self.current("bias_mirror_in", v, v) - current, 0.0, self.vdd)
            vds = max(self.vdd - drop - source, 0.0)
            return current - self.current("replica", COMMON_MODE - source, vds, source)

        high = self.current("replica", COMMON_MODE, self.vdd)
        return bisect(excess, 0.0, high)

    def bias_supply_current(self):
        """Current that the trim bias draws from vdd all the period at the zero code, which
        the decision bench holds: the replica, the mirror's two outputs and the two
        keep-alive units."""
        return (self.bias_current() * (1 + self.pass_units) + self.chain_current()
                + 2 * self.unit_current())

    def energy(self, tap):
        """Supply energy per decision (J): every node that the supply charges per cycle, times VDD.

        The clock nets, one output and the stop node swing the whole supply; the summing,
        latch-source and one latch-output node are recharged from about 0 V, since the
        tail runs them down before the stop acts; the common source and tail nodes rise
        back to the reset level of the common source node; the trim bias and DAC run all
        the period."""
        vdd = self.vdd
        clkb, clki, clkt = self.clock_nets()
        full = clkb + clki + clkt + self.output() + self.stop()
        discharged = 2 * self.summing() + 2 * self.latch_source() + self.latch_out()
        reset = self.reset_common_source(tap)
        charge = vdd * (full + discharged) + reset * (self.common_source() + self.tail_nodes())
        charge += self.bias_supply_current() * PERIOD
        return charge * vdd

    def reset_common_source(self, tap):
        """Common source level in reset: the highest gate less the gate drive at which that
        device carries the tail's leakage, taken as 1 nA per um."""
        gates = self.gates(tap)
        name = max(gates, key=gates.get)
        width = self.width(name)
        return bisect(lambda level: 1e-9 * width - self.current(name, gates[name] - level, self.vdd - level,
                                                                  level), 0.0, gates[name])

    # the decision's phases, each from the mark where the one before ends
    PHASES = ("clock_buffer", "tail_driver", "tail_stack", "integration", "sharing", "regeneration",
              "output_buffer")

    def phases(self, tap):
        """Each phase of a decision 1 mV beyond the threshold (s), with the marks by which
        the extracted second cut was timed: clk, clkb and clkt at VDD/2, the summing nodes
        10 mV below VDD, the first latch source 10 mV below its reset level, the winning
        latch output 10 mV below VDD, the latch outputs VDD/2 apart and the output at VDD/2."""
        return {name: getattr(self, f"{name}_time")(tap) for name in self.PHASES}

    def decision_time(self, tap):
        """Clock input at VDD/2 to the first output at VDD/2 (s): the sum of the phases."""
        return sum(self.phases(tap).values())

    def miller(self, nmos, pmos):
        """The gate-drain capacitance of an inverter's own pair, which its output and input
        swing through twice over, half way through the edge."""
        half = self.vdd / 2
        return 2 * (self.bias(nmos, "CGD_W", half, half, 0.0) + self.bias(pmos, "CGD_W", half, half, 0.0))

    def clock_buffer_time(self, tap):
        """clkb's fall to VDD/2 through the first inverter's NMOS."""
        clkb = self.clock_nets()[0] + self.miller("clock_in_n", "clock_in_p")
        return clkb * self.vdd / 2 / self.saturated("clock_in_n", self.vdd)

    def tail_driver_time(self, tap):
        """clkt's rise to VDD/2 through the tail driver's weak PMOS. Its gate, clkb, reaches
        the full drive one clock-buffer delay after its half-way mark, so that delay adds."""
        return self.tail_on_time() + self.clock_buffer_time(tap)

    def tail_stack_time(self, tap):
        """From clkt at VDD/2 until the summing nodes fall. The tail current grows over clkt's
        remaining rise t_r (one tail-driver edge) while it pulls the common source node from
        its reset level to the integration level, so Q = I t^2 / (2 t_r); then the summing
        nodes fall back from the kick of the internal clock's edge to 10 mV below VDD."""
        common_source, currents, _, _ = self.integration(tap)
        reset = self.reset_common_source(tap)
        charge = self.common_source() * max(reset - common_source, 0.0)
        current = self.tail_current((reset + common_source) / 2)
        rise = self.tail_on_time()
        pull = math.sqrt(2 * charge * rise / current) if charge > 0 else 0.0
        side = sum(currents) / 2
        return pull + self.summing() * (self.summing_kick() + 10e-3) / side

    def summing_kick(self):
        """Rise of the summing nodes above VDD as the internal clock rises (V): its swing
        through the gate-drain capacitance of the precharge and isolation devices."""
        coupling = (self.bias("precharge", "CGD_W", 0.0, 0.0, 0.0)
                    + self.bias("isolation", "CGD_W", self.vdd - self.vdd, 0.0, 0.0))
        return self.vdd * coupling / (self.summing() + coupling)

    def integration_time(self, tap):
        """The summing nodes' fall over the swing at the side current."""
        _, currents, _, _ = self.integration(tap)
        return self.summing() * self.swing() / (sum(currents) / 2)

    def latch_on_level(self):
        """Latch-source level at which the latch NMOS, gate at VDD, is 0.1 V past its
        threshold with the latch source as its source (V)."""
        table = self.table("latch_n")

        def excess(level):
            vth = table.look_up("VTH", GM_ID=10.0, L=self.size["latch_n"]["l"], VDS=0.1,
                                VSB=min(level, 1.2))
            return level - (self.vdd - vth - 0.1)
        return bisect(excess, 0.0, self.vdd)

    def sharing_time(self, tap):
        """The isolation device opens and the latch source falls with the summing node until
        the latch NMOS conducts: the latch source from VDD and the summing node from the
        latch level, both to the latch-on level, at the side current."""
        _, currents, _, _ = self.integration(tap)
        level = self.latch_on_level()
        charge = (self.latch_source() * (self.vdd - level)
                  + self.summing() * max(self.latch_level() - level, 0.0))
        return charge / (sum(currents) / 2)

    def regeneration_time(self, tap):
        """The winning latch output falls by three quarters of VDD, where the outputs are VDD/2
        apart, while its latch source and summing node run down from the latch-on level, all
        at the side current: slewing, not the small-signal growth, sets this phase."""
        _, currents, _, _ = self.integration(tap)
        charge = (self.latch_out() * 0.75 * self.vdd
                  + (self.latch_source() + self.summing()) * self.latch_on_level())
        return charge / (sum(currents) / 2)

    def output_buffer_time(self, tap):
        """The output inverter's PMOS into the output's load, to VDD/2."""
        load = self.output() + self.miller("output_n", "output_p")
        return load * self.vdd / 2 / self.saturated("output_p", self.vdd)

    def threshold(self, name):
        """A device's threshold from its table, at a gm/ID of 10, VDS 0.1 V and no body bias."""
        return self.table(name).look_up("VTH", GM_ID=10.0, L=self.size[name]["l"], VDS=0.1)

    def tail_on_time(self):
        """Rise of clkt through the tail driver's weak PMOS, to VDD/2 (s)."""
        clkt = self.clock_nets()[2] + self.miller("tail_clock_n", "tail_clock_p")
        return clkt * self.vdd / 2 / self.saturated("tail_clock_p", self.vdd)

    def kickback(self, tap):
        """Largest pin kick (V): the summing node's fall through the input device's gate-drain
        capacitance and the common source node's fall through its gate-source capacitance,
        both as the tail turns on, into 1 kOhm. The pins' own time constant (1 kOhm with a few
        fF) is far shorter than these edges, so a pin follows R C dV/dt."""
        common_source, currents, gates, drain = self.integration(tap)
        reset = self.reset_common_source(tap)
        side = sum(currents) / 2
        summing_rate = side / self.summing()
        tail = self.tail_current(common_source)
        common_rate = min((reset - common_source) / self.tail_on_time(),
                          tail / (self.common_source() + self.input_gate_source(tap, reset)))
        worst = 0.0
        for name, gate in gates.items():
            vgs, vds = gate - common_source, drain - common_source
            drain_side = self.bias(name, "CGD_W", vgs, vds, common_source)
            source_side = self.bias(name, "CGS_W", gate - reset, self.vdd - reset, reset)
            worst = max(worst, SOURCE_RESISTANCE * (drain_side * summing_rate + source_side * common_rate))
        return worst

    def input_gate_source(self, tap, level):
        """Gate-source capacitance of the four input devices with their sources at `level`."""
        return sum(self.bias(name, "CGS_W", gate - level, self.vdd - level, level)
                   for name, gate in self.gates(tap).items())

    def unit_current(self):
        """Current of one trim unit: its gate on the mirror diode's level, its drain on the
        DAC node below the side's cascode."""
        mirror, cascode = self.diodes(self.chain_current())
        top = 2 ** self.bits - 1
        unit = self.current("trim_unit", mirror, mirror)
        # the DAC node sits a cascode VGS below the cascode gate at the full code's current
        node = mirror + cascode - bisect(
            lambda v: self.current("trim_cascode", v, self.vdd / 2, mirror + cascode - v) - top * unit,
            0.0, mirror + cascode)
        return self.current("trim_unit", mirror, max(node, 0.05))

    def trim_range(self, tap):
        """Threshold shifts (V) from the zero code to the highest and lowest codes: the DAC's
        whole current on one side against the pair's gain."""
        shift = (2 ** self.bits - 1) * self.unit_current() / self.signal_gain(tap)
        return {"trim_up": shift, "trim_down": shift}

    def raw_sigma(self, tap):
        """Input-referred offset sigma (V) of the input devices, Pelgrom and width and
        length spreads, against the pair's gain."""
        common_source, _, gates, drain = self.integration(tap)
        gain = self.signal_gain(tap)
        variance = 0.0
        for name, gate in gates.items():
            vgs, vds = gate - common_source, drain - common_source
            gm = self.bias(name, "GM_W", vgs, vds, common_source)
            current = self.current(name, vgs, vds, common_source)
            variance += pelgrom_variance(gm, current, self.size[name])
        return math.sqrt(variance) / gain

    def residual(self, tap):
        """Predicted mean - 3 sigma and mean + 3 sigma (V) of the residual offset.

        The search keeps the nearer of two neighbouring codes, so a sample's residual is
        spread evenly over the local step, whose mean square grows with the units that
        change there and their own mismatch; samples past an end of the range keep what
        lies beyond it."""
        unit = self.unit_current()
        step = unit / self.signal_gain(tap)
        spread = self.unit_spread()
        top = 2 ** self.bits - 1
        # units that turn on or off between neighbouring magnitudes (bit k holds 2^k units,
        # so the toggled bits' mask counts them), averaged over the range
        changed = sum((code + 1) ^ code for code in range(top)) / top
        local = step ** 2 * (1 + spread ** 2 * changed)
        ranges = self.trim_range(tap)
        sigma = self.raw_sigma(tap)
        clipped = sum(clipped_variance(sigma, ranges[row]) for row in ranges)
        deviation = math.sqrt(local / 12 + clipped)
        return (-3 * deviation, 3 * deviation)

    def unit_spread(self):
        """Relative current mismatch of one trim unit: threshold and current factor."""
        size = self.size["trim_unit"]
        area = size["w"] * size["l"]
        mirror, _ = self.diodes(self.chain_current())
        gm_id = self.bias("trim_unit", "GM_W", mirror, mirror) / self.current("trim_unit", mirror, mirror)
        return math.sqrt((gm_id * NMOS_MISMATCH["vt"]) ** 2 / area + NMOS_MISMATCH["beta"] ** 2 / area)


def pelgrom_variance(gm, current, size):
    """Drain-current variance (A^2) of one matched NMOS: threshold and current-factor
    mismatch over its area, and the width and length spreads per unit."""
    area = size["w"] * size["l"] * size["units"]
    factor = (NMOS_MISMATCH["beta"] ** 2 / area
              + (NMOS_MISMATCH["dw"] / size["w"]) ** 2 / size["units"]
              + (NMOS_MISMATCH["dl"] / size["l"]) ** 2 / size["units"])
    return (gm * NMOS_MISMATCH["vt"]) ** 2 / area + current ** 2 * factor


def clipped_variance(sigma, reach):
    """Mean square of what a normal offset of this sigma leaves past one end of the range."""
    if reach <= 0:
        return sigma ** 2 / 2
    z = reach / sigma
    tail = 0.5 * math.erfc(z / math.sqrt(2))
    density = math.exp(-z * z / 2) / math.sqrt(2 * math.pi)
    return sigma ** 2 * ((1 + z * z) * tail - z * density)


def corner_predictions(design, corner, root=lut.ROOT):
    """Predicted points of one corner, in the rows' units: {(row, corner, tap): value}."""
    model = SecondCut(design, corner, root)
    result = {}
    for tap in TAPS:
        result["decision_time", corner, tap] = model.decision_time(tap) * 1e9
        result["energy", corner, tap] = model.energy(tap) * 1e15
        result["noise", corner, tap] = model.noise(tap) * 1e6
        result["kickback", corner, tap] = model.kickback(tap) * 1e3
        for row, value in model.trim_range(tap).items():
            result[row, corner, tap] = value * 1e3
        if corner == "tt":
            low, high = model.residual(tap)
            result["offset_trimmed", corner, tap] = (low * 1e3, high * 1e3)
    return result
