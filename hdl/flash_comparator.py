"""Flash comparator generator"""

import sys
from pathlib import Path

import hdl21 as h
from hdl21.prefix import µ
from ihp_hdl21 import IhpMosParams
from ihp_hdl21.primitives import LV_NMOS, LV_PMOS

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from dahgm.design import DesignError, load_sizing  # noqa: E402

SIZING = ROOT / "build" / "flash_comparator" / "sizing.json"


def mos(size):
    # give every size with its prefix: ihp-hdl21 writes a bare number as metres
    params = IhpMosParams(w=size["w"] * size["fingers"] * µ, l=size["l"] * µ, ng=size["fingers"], m=size["units"])
    return (LV_NMOS if size["kind"] == "nmos" else LV_PMOS)(params)


def comparator(design):
    size = design["device"]
    bits = design["trim"]["magnitude_bits"]
    copies = design["trim"]["pass_units"]

    module = h.Module(name="flash_comparator")
    for name in ("clk", "vip", "vin", "vrp", "vrn", "trim_sign"):
        module.add(h.Input(name=name))
    trim = [module.add(h.Input(name=f"trim{k}")) for k in reversed(range(bits))][::-1]
    for name in ("outp", "outn"):
        module.add(h.Output(name=name))
    for name in ("vdd", "vss"):
        module.add(h.Port(name=name))
    for name in ("clkb", "clki", "clkt", "cs", "tl", "tg", "go", "nr", "s1", "s2", "l1", "l2",
                 "o1", "o2", "sgb", "vb", "vc", "vh", "vp", "vm", "pd", "rx", "dac", "e1", "e2", "g1", "g2"):
        module.add(h.Signal(name=name))

    def add(name, device, d, g, s, b, units=None):
        entry = dict(size[device])
        if units is not None:
            entry["units"] = units
        module.add(mos(entry)(d=d, g=g, s=s, b=b), name=name)

    m = module
    # clock buffer, and the slow driver of the tail switch
    add("ck1n", "clock_in_n", m.clkb, m.clk, m.vss, m.vss)
    add("ck1p", "clock_in_p", m.clkb, m.clk, m.vdd, m.vdd)
    add("ck2n", "clock_out_n", m.clki, m.clkb, m.vss, m.vss)
    add("ck2p", "clock_out_p", m.clki, m.clkb, m.vdd, m.vdd)
    add("ckt_n", "tail_clock_n", m.clkt, m.clkb, m.vss, m.vss)
    add("ckt_p", "tail_clock_p", m.clkt, m.clkb, m.vdd, m.vdd)

    # starved tail, switched at its source and stopped once a decision is out
    add("tail", "tail", m.cs, m.vdd, m.tl, m.vss)
    add("stp", "tail_stop", m.tl, m.go, m.tg, m.vss)
    add("tsw", "tail_switch", m.tg, m.clkt, m.vss, m.vss)
    add("nr1", "stop_p", m.nr, m.outp, m.vdd, m.vdd)
    add("nr2", "stop_p", m.go, m.outn, m.nr, m.vdd)
    add("nr3", "stop_n", m.go, m.outp, m.vss, m.vss)
    add("nr4", "stop_n", m.go, m.outn, m.vss, m.vss)

    # input pairs and the summing nodes' precharge
    add("ip", "input_p", m.s1, m.vip, m.cs, m.vss)
    add("rn", "reference_n", m.s1, m.vrn, m.cs, m.vss)
    add("in", "input_n", m.s2, m.vin, m.cs, m.vss)
    add("rp", "reference_p", m.s2, m.vrp, m.cs, m.vss)
    add("pre1", "precharge", m.s1, m.clki, m.vdd, m.vdd)
    add("pre2", "precharge", m.s2, m.clki, m.vdd, m.vdd)

    # isolation, latch and reset
    add("iso1", "isolation", m.s1, m.clki, m.l1, m.vss)
    add("iso2", "isolation", m.s2, m.clki, m.l2, m.vss)
    add("ln1", "latch_n", m.o1, m.o2, m.l1, m.vss)
    add("ln2", "latch_n", m.o2, m.o1, m.l2, m.vss)
    add("lp1", "latch_p", m.o1, m.o2, m.vdd, m.vdd)
    add("lp2", "latch_p", m.o2, m.o1, m.vdd, m.vdd)
    add("ro1", "reset_out", m.o1, m.clki, m.vdd, m.vdd)
    add("ro2", "reset_out", m.o2, m.clki, m.vdd, m.vdd)
    add("rl1", "reset_source", m.l1, m.clki, m.vdd, m.vdd)
    add("rl2", "reset_source", m.l2, m.clki, m.vdd, m.vdd)

    # output buffers, outp high when vip - vin exceeds vrp - vrn
    add("ob1n", "output_n", m.outp, m.o1, m.vss, m.vss)
    add("ob1p", "output_p", m.outp, m.o1, m.vdd, m.vdd)
    add("ob2n", "output_n", m.outn, m.o2, m.vss, m.vss)
    add("ob2p", "output_p", m.outn, m.o2, m.vdd, m.vdd)

    # trim bias: a replica of the input devices, its gate at the midpoint of vrp and vrn,
    # sets the unit current, which a PMOS mirror copies into the diode stack of the
    # unit gates (vb) and the cascode and follower gates (vc), and into the pass gate's diode (vp)
    divider = [m.vrp, module.add(h.Signal(name="dv1")), m.vm, module.add(h.Signal(name="dv2")), m.vrn]
    for k in range(4):
        add(f"dvn{k}", "divider_n", divider[k], m.vdd, divider[k + 1], m.vss)
        add(f"dvp{k}", "divider_p", divider[k], m.vss, divider[k + 1], m.vdd)
    add("rep", "replica", m.pd, m.vm, m.rx, m.vss)
    add("rdg", "replica_load", m.rx, m.rx, m.vss, m.vss)
    add("pmd", "bias_mirror_in", m.pd, m.pd, m.vdd, m.vdd)
    add("pmo", "bias_mirror_out", m.vh, m.pd, m.vdd, m.vdd)
    add("pmp", "bias_mirror_in", m.vp, m.pd, m.vdd, m.vdd, units=copies)
    add("dpp", "pass_diode", m.vp, m.vp, m.vss, m.vss, units=copies)
    add("dh", "stack_diode", m.vh, m.vh, m.vc, m.vss)
    add("dc", "bias_cascode", m.vc, m.vc, m.vb, m.vss)
    add("db", "bias_mirror", m.vb, m.vb, m.vss, m.vss)
    add("cb", "bias_cap_n", m.vss, m.vb, m.vss, m.vss)
    add("cc", "bias_cap_n", m.vss, m.vc, m.vss, m.vss)
    add("chh", "bias_cap_n", m.vss, m.vh, m.vss, m.vss)
    add("cp", "bias_cap_p", m.vdd, m.vp, m.vdd, m.vdd)

    # trim DAC: bit k switches the drains of 2^k units onto dac, which the sign joins
    # to one side; a keep-alive unit holds each side's cascode on at the zero code
    add("sgn", "sign_n", m.sgb, m.trim_sign, m.vss, m.vss)
    add("sgp", "sign_p", m.sgb, m.trim_sign, m.vdd, m.vdd)
    for k in range(bits):
        node = module.add(h.Signal(name=f"ud{k}"))
        add(f"u{k}", "trim_unit", node, m.vb, m.vss, m.vss, units=2 ** k)
        add(f"b{k}", "trim_bit", m.dac, trim[k], node, m.vss)
    add("st1", "trim_steer", m.e1, m.trim_sign, m.dac, m.vss)
    add("st2", "trim_steer", m.e2, m.sgb, m.dac, m.vss)
    add("ka1", "trim_unit", m.e1, m.vb, m.vss, m.vss)
    add("ka2", "trim_unit", m.e2, m.vb, m.vss, m.vss)

    # cascodes, and pass devices that join them to the summing nodes while those lie
    # high; the followers (clamps), gate vc, hold the cascode drains up once the pass
    # devices cut off, low enough that the pass devices stay off from the drain side
    add("ca1", "trim_cascode", m.g1, m.vc, m.e1, m.vss)
    add("ca2", "trim_cascode", m.g2, m.vc, m.e2, m.vss)
    add("ps1", "trim_pass", m.g1, m.vp, m.s1, m.vdd)
    add("ps2", "trim_pass", m.g2, m.vp, m.s2, m.vdd)
    add("cl1", "trim_clamp", m.vdd, m.vc, m.g1, m.vss)
    add("cl2", "trim_clamp", m.vdd, m.vc, m.g2, m.vss)
    return module


def main():
    out = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "flash_comparator" / "flash_comparator.spice"
    sizing = Path(sys.argv[2]) if len(sys.argv) > 2 else SIZING
    try:
        design = load_sizing(sizing)
    except DesignError as error:
        sys.exit(f"hdl/flash_comparator.py: {error}")

    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w") as stream:
        stream.write("* flash_comparator: generated by hdl/flash_comparator.py from the sizing "
                     "that dahgm size wrote (build/flash_comparator/sizing.json); do not edit\n")
        h.netlist(comparator(design), stream, fmt="spice")
    print(f"wrote {out.relative_to(ROOT) if out.is_relative_to(ROOT) else out}")


if __name__ == "__main__":
    main()
