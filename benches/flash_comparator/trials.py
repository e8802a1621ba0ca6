"""Design trials of the flash comparator"""

import argparse
import json
import os
import re
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
TRIALS = Path(__file__).with_name("trials.json")
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
CORNERS = {"tt": ("mos_tt", 27, 1.2), "ss": ("mos_ss", 125, 1.08), "ff": ("mos_ff", -40, 1.32)}
TAPS = (0, 31)
PERIOD = 12.5e-9

# second-cut sizes (w per finger, l, fingers) in um
SIZES = {
    "ck1n": (0.3, 0.13, 1), "ck1p": (0.5, 0.13, 1), "ck2n": (0.5, 0.13, 1), "ck2p": (1.0, 0.13, 1),
    "ckt_n": (0.3, 0.13, 1), "ckt_p": (0.15, 0.26, 1),
    "tail": (0.5, 0.5, 3), "stop": (1.0, 0.13, 2), "switch": (0.5, 0.13, 2),
    "nor_p": (0.3, 0.13, 1), "nor_n": (0.3, 0.13, 1),
    "input": (1.0, 0.26, 1), "precharge": (0.15, 0.5, 3), "cap": None,
    "isolation": (0.5, 0.13, 1), "latch_n": (0.5, 0.13, 2), "latch_p": (0.5, 0.13, 1),
    "reset_out": (0.5, 0.13, 1), "reset_source": (0.5, 0.13, 1),
    "output_n": (0.5, 0.13, 1), "output_p": (0.5, 0.13, 1), "sign_n": (0.3, 0.13, 1), "sign_p": (0.3, 0.13, 1),
    "bias_source": (0.15, 3.0, 1), "bias_cascode": (0.15, 3.0, 1), "bias_mirror": (0.3, 2.0, 1),
    "unit": (0.3, 0.75, 1), "bit": (0.15, 0.13, 1), "eval": (0.3, 0.13, 1), "steer": (0.15, 0.13, 1),
    "cascode": (1.0, 0.26, 1),
}
BIAS_STACK = 6


def netlist(changes):
    """The second cut's netlist with some sizes changed."""
    size = dict(SIZES)
    for name, value in changes.items():
        if name not in size:
            raise SystemExit(f"trials: unknown device '{name}'; choose from {', '.join(size)}")
        size[name] = None if value is None else tuple(value)
    lines = [".subckt flash_comparator clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 "
             "trim1 trim0 outp outn vdd vss"]

    def mos(name, d, g, s, b, key, units=1):
        w, length, fingers = size[key]
        model = "sg13_lv_pmos" if b == "vdd" else "sg13_lv_nmos"
        lines.append(f"x{name} {d} {g} {s} {b} {model} w={w * fingers:g}u l={length:g}u "
                     f"ng={fingers} m={units}")

    # clock buffer and tail
    mos("ck1n", "clkb", "clk", "vss", "vss", "ck1n")
    mos("ck1p", "clkb", "clk", "vdd", "vdd", "ck1p")
    mos("ck2n", "clki", "clkb", "vss", "vss", "ck2n")
    mos("ck2p", "clki", "clkb", "vdd", "vdd", "ck2p")
    mos("ckt_n", "clkt", "clkb", "vss", "vss", "ckt_n")
    mos("ckt_p", "clkt", "clkb", "vdd", "vdd", "ckt_p")
    mos("tail", "cs", "vdd", "tl", "vss", "tail")
    mos("stp", "tl", "go", "tg", "vss", "stop")
    mos("tsw", "tg", "clkt", "vss", "vss", "switch")
    mos("nr1", "nr", "outp", "vdd", "vdd", "nor_p")
    mos("nr2", "go", "outn", "nr", "vdd", "nor_p")
    mos("nr3", "go", "outp", "vss", "vss", "nor_n")
    mos("nr4", "go", "outn", "vss", "vss", "nor_n")

    # input pairs, precharge and an optional MOS capacitor on each summing node
    for name, drain, gate in (("ip", "s1", "vip"), ("rn", "s1", "vrn"), ("in", "s2", "vin"),
                              ("rp", "s2", "vrp")):
        mos(name, drain, gate, "cs", "vss", "input", units=4)
    mos("pre1", "s1", "clki", "vdd", "vdd", "precharge")
    mos("pre2", "s2", "clki", "vdd", "vdd", "precharge")
    if size["cap"]:
        mos("cs1", "vss", "s1", "vss", "vss", "cap")
        mos("cs2", "vss", "s2", "vss", "vss", "cap")

    # isolation, latch, reset and output buffers
    for side, other in (("1", "2"), ("2", "1")):
        mos(f"iso{side}", f"s{side}", "clki", f"l{side}", "vss", "isolation")
        mos(f"ln{side}", f"o{side}", f"o{other}", f"l{side}", "vss", "latch_n")
        mos(f"lp{side}", f"o{side}", f"o{other}", "vdd", "vdd", "latch_p")
        mos(f"ro{side}", f"o{side}", "clki", "vdd", "vdd", "reset_out")
        mos(f"rl{side}", f"l{side}", "clki", "vdd", "vdd", "reset_source")
    mos("ob1n", "outp", "o1", "vss", "vss", "output_n")
    mos("ob1p", "outp", "o1", "vdd", "vdd", "output_p")
    mos("ob2n", "outn", "o2", "vss", "vss", "output_n")
    mos("ob2p", "outn", "o2", "vdd", "vdd", "output_p")

    # trim bias and DAC
    chain = ["vdd"] + [f"bp{k}" for k in range(1, BIAS_STACK)] + ["vc"]
    for k in range(BIAS_STACK):
        mos(f"bp{k}", chain[k + 1], "vss", chain[k], "vdd", "bias_source")
    mos("dc", "vc", "vc", "vb", "vss", "bias_cascode")
    mos("db", "vb", "vb", "vss", "vss", "bias_mirror")
    mos("sgn", "sgb", "trim_sign", "vss", "vss", "sign_n")
    mos("sgp", "sgb", "trim_sign", "vdd", "vdd", "sign_p")
    for k in range(6):
        mos(f"u{k}", "dac", "vb", f"us{k}", "vss", "unit", units=2 ** k)
        mos(f"b{k}", f"us{k}", f"trim{k}", "vss", "vss", "bit")
    mos("ev", "dac", "clki", "f", "vss", "eval")
    mos("dp", "dac", "clkb", "e3", "vss", "eval")
    mos("ca3", "vdd", "vc", "e3", "vss", "cascode")
    mos("st1", "f", "trim_sign", "e1", "vss", "steer")
    mos("st2", "f", "sgb", "e2", "vss", "steer")
    mos("ca1", "s1", "vc", "e1", "vss", "cascode")
    mos("ca2", "s2", "vc", "e2", "vss", "cascode")
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def scaled(text, rules):
    """A netlist with the widths of some devices multiplied, found by their drain, gate and source."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            for pattern, factor in rules:
                if re.fullmatch(pattern, " ".join(words[1:4])):
                    line = re.sub(r"\bw=([\d.]+)u", lambda match: f"w={float(match.group(1)) * factor:g}u", line)
        lines.append(line)
    return "\n".join(lines) + "\n"


def deck(corner, tap, cell):
    """Three clock periods with each input through 1 kOhm, 1 mV above the threshold."""
    model, temp, vdd = CORNERS[corner]
    half = tap * 6.25e-3
    sources = {"vip": 0.6 + half + 0.5e-3, "vin": 0.6 - half - 0.5e-3, "vrp": 0.6 + half,
               "vrn": 0.6 - half}
    lines = ["* flash comparator trial", f".lib {KIT}/models/cornerMOSlv.lib {model}",
             f".temp {temp}", f".include {cell}", f"vdd vdd 0 {vdd}", "vss vss 0 0",
             f"vclk clk 0 pulse(0 {vdd} 6.25n 50p 50p 6.2n 12.5n)"]
    for pin, value in sources.items():
        lines += [f"vsource_{pin} source_{pin} 0 {value}", f"r{pin} source_{pin} {pin} 1k"]
    lines += ["vts trim_sign 0 0"] + [f"vt{k} trim{k} 0 0" for k in range(6)]
    lines += ["xdut clk vip vin vrp vrn trim_sign trim5 trim4 trim3 trim2 trim1 trim0 outp outn "
              "vdd vss flash_comparator", "cp outp 0 10f", "cn outn 0 10f", ".control",
              "set num_threads=1", "tran 5p 37.5n 0 20p",
              "wrdata out.txt v(vip) v(vin) v(vrp) v(vrn) v(outp) v(outn) i(vdd)", ".endc", ".end"]
    return "\n".join(lines) + "\n", sources, vdd


def run(job):
    """tdec (ns), energy (fJ) and the largest pin kick (mV) at one corner and tap."""
    corner, tap, cell, folder = job
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text, sources, vdd = deck(corner, tap, cell)
    (folder / ".spiceinit").write_text(f"osdi '{KIT}/osdi/psp103.osdi'\n")
    (folder / "trial.sp").write_text(text)
    done = subprocess.run(["ngspice", "-b", "trial.sp"], cwd=folder, capture_output=True, text=True)
    if done.returncode != 0 or not (folder / "out.txt").is_file():
        raise RuntimeError(f"trial at {corner}, tap {tap} failed; see {folder}")
    data = np.loadtxt(folder / "out.txt")
    time = data[:, 0]
    wave = {name: data[:, 2 * k + 1] for k, name in enumerate(("vip", "vin", "vrp", "vrn", "outp", "outn", "i"))}

    # judge the second and third periods; an offset may send the decision to outn
    later = time >= PERIOD
    kick = max(np.abs(wave[pin][later] - value).max() for pin, value in sources.items())
    edge = 2.5 * PERIOD
    high = (time > edge) & ((wave["outp"] > vdd / 2) | (wave["outn"] > vdd / 2))
    tdec = time[high][0] - edge - 25e-12 if high.any() else float("nan")
    period = (time >= 1.25 * PERIOD) & (time <= 2.25 * PERIOD)
    charge = np.trapezoid(-wave["i"][period], time[period])
    return corner, tap, tdec * 1e9, charge * vdd * 1e15, kick * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(description="Run design trials of the flash comparator: decision "
                                     "time, energy and kickback on the schematic, 1 mV above the nominal threshold.")
    parser.add_argument("names", nargs="*", help="trials of trials.json (default: all)")
    parser.add_argument("--netlist", help="only write the named trial's netlist to this file")
    parser.add_argument("--cell", help="run the named trials' measurement on this netlist instead, "
                        "such as an extraction")
    parser.add_argument("--scale", action="append", default=[], metavar="NETS=FACTOR",
                        help="with --cell, multiply the width of devices whose drain, gate and "
                        "source match NETS (a regular expression), such as 'cs vdd tl=3'")
    parser.add_argument("--scratch", default="build/trials")
    parser.add_argument("--jobs", type=int, default=6)
    args = parser.parse_args(argv)
    trials = json.loads(TRIALS.read_text())
    names = args.names or list(trials)
    if args.cell:
        names = names[:1] if args.names else ["extracted"]
        trials = {names[0]: {"about": f"{args.cell} {' '.join(args.scale)}".strip(), "change": {}}}
    for name in names:
        if name not in trials:
            raise SystemExit(f"trials: no trial '{name}' in {TRIALS.name}")

    if args.netlist:
        Path(args.netlist).write_text(netlist(trials[names[0]]["change"]))
        print(f"trials: wrote {args.netlist}")
        return

    for name in names:
        folder = ROOT / args.scratch / name
        folder.mkdir(parents=True, exist_ok=True)
        cell = folder / "flash_comparator.spice"
        if args.cell:
            rules = []
            for rule in args.scale:
                nets, separator, factor = rule.rpartition("=")
                if not separator or not nets:
                    raise SystemExit(f"trials: cannot read the scale '{rule}'; write NETS=FACTOR")
                rules.append((nets, float(factor)))
            cell.write_text(scaled(Path(args.cell).read_text(), rules))
        else:
            cell.write_text(netlist(trials[name]["change"]))
        jobs = [(corner, tap, str(cell), str(folder / f"{corner}_{tap}")) for corner in CORNERS
                for tap in TAPS]
        with ProcessPoolExecutor(args.jobs) as pool:
            results = list(pool.map(run, jobs))
        tdec = max(result[2] for result in results if result[0] == "ss")
        energy = max(result[3] for result in results if result[0] == "ff")
        worst = max(results, key=lambda result: result[4])
        print(f"trial {name}: tdec {tdec:.2f} ns at ss, energy {energy:.1f} fJ at ff, "
              f"kick {worst[4]:.1f} mV at {worst[0]}, tap {worst[1]}  ({trials[name]['about']})",
              flush=True)


if __name__ == "__main__":
    sys.exit(main())
