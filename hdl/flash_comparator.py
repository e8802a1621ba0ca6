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
    stack = design["trim"]["bias_stack"]

    module = h.Module(name="flash_comparator")
    for name in ("clk", "vip", "vin", "vrp", "vrn", "trim_sign"):
        module.add(h.Input(name=name))
    trim = [module.add(h.Input(name=f"trim{k}")) for k in reversed(range(bits))][::-1]
    for name in ("outp", "outn"):
        module.add(h.Output(name=name))
    for name in ("vdd", "vss"):
        module.add(h.Port(name=name))
    for name in ("clkb", "clki", "clkt", "cs", "tl", "tg", "go", "nr", "s1", "s2", "l1", "l2",
                 "o1", "o2", "sgb", "vb", "vc", "dac", "f", "e1", "e2", "e3"):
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

    # trim bias: PMOS devices in series into the cascode and mirror diodes
    chain = [m.vdd] + [module.add(h.Signal(name=f"bp{k}")) for k in range(1, stack)] + [m.vc]
    for k in range(stack):
        add(f"bp{k}", "bias_source", chain[k + 1], m.vss, chain[k], m.vdd)
    add("dc", "bias_cascode", m.vc, m.vc, m.vb, m.vss)
    add("db", "bias_mirror", m.vb, m.vb, m.vss, m.vss)

    # trim DAC: 2^k units per bit, switched at their sources by the static code
    add("sgn", "sign_n", m.sgb, m.trim_sign, m.vss, m.vss)
    add("sgp", "sign_p", m.sgb, m.trim_sign, m.vdd, m.vdd)
    for k in range(bits):
        node = module.add(h.Signal(name=f"us{k}"))
        add(f"u{k}", "trim_unit", m.dac, m.vb, node, m.vss, units=2 ** k)
        add(f"b{k}", "trim_bit", node, trim[k], m.vss, m.vss)

    # dump the DAC current to vdd in reset, steer it to one summing node in evaluation
    add("ev", "trim_eval", m.dac, m.clki, m.f, m.vss)
    add("dp", "trim_dump", m.dac, m.clkb, m.e3, m.vss)
    add("ca3", "trim_cascode", m.vdd, m.vc, m.e3, m.vss)
    add("st1", "trim_steer", m.f, m.trim_sign, m.e1, m.vss)
    add("st2", "trim_steer", m.f, m.sgb, m.e2, m.vss)
    add("ca1", "trim_cascode", m.s1, m.vc, m.e1, m.vss)
    add("ca2", "trim_cascode", m.s2, m.vc, m.e2, m.vss)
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
