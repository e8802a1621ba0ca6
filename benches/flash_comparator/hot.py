"""Decisions of the flash comparator with hot, fast devices"""

import argparse
import csv
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from dahgm.design import DesignError, kit_root
from dahgm.lut import spiceinit

ROOT = Path(__file__).resolve().parent.parent.parent
DECK = ROOT / "benches" / "flash_comparator" / "hot.sp"
NETLIST = ROOT / "build" / "signoff" / "flash_comparator" / "netlists" / "flash_comparator.spice"
OUT = ROOT / "build" / "hot"
TAPS = (-31, 0, 31)
# ff devices and passives at the top of the supply and temperature ranges, which
# sign-off does not run: its ff corner is at -40 C
CORNER = {"process": "ff", "passives": "bcs", "vdd": 1.32, "temp": 125}
# the deck's eight inputs, as offsets from the tap's threshold (mV) or as differences
# across the input pair (V), and the decision each must give
INPUTS = ("+25 mV", "-25 mV", "+60 mV", "-60 mV", "-0.45 V", "+0.45 V", "+25 mV", "-25 mV")
EXPECTED = (1, 0, 1, 0, 0, 1, 1, 0)
# full levels at the end of an evaluation, as fractions of the supply
HIGH, LOW = 0.9, 0.1
FAILURE = re.compile(r"^\s*error\b|simulation\(s\) aborted|timestep too small", re.I | re.M)
KIT = "ihp-sg13g2"


class HotError(Exception):
    pass


def header(tap, corner=CORNER):
    """The model and parameter lines of one run."""
    models = kit_root(KIT) / "libs.tech" / "ngspice" / "models"
    return (f".lib {models}/cornerMOSlv.lib mos_{corner['process']}\n"
            f".lib {models}/cornerRES.lib res_{corner['passives']}\n"
            f".lib {models}/cornerCAP.lib cap_{corner['passives']}\n"
            f".temp {corner['temp']}\n.param vdd={corner['vdd']}\n.param tap={tap}\n")


def parse(text, where):
    """The supply and the two outputs at the end of each evaluation (V) that a run printed."""
    problem = FAILURE.search(text)
    if problem:
        raise HotError(f"{where}: {problem.group(0).strip()}")

    def once(key):
        values = re.findall(rf"^{key} = (\S+)$", text, re.M)
        if len(values) != 1:
            raise HotError(f"{where} prints {key} {len(values)} times, not once")
        try:
            return float(values[0])
        except ValueError:
            raise HotError(f"{where}: {key} = {values[0]} is not a number") from None

    supply = once("vdd")
    if not supply > 0:
        raise HotError(f"{where}: vdd = {supply:g} is not a supply")
    return supply, [(once(f"outp_{k}"), once(f"outn_{k}")) for k in range(1, len(EXPECTED) + 1)]


def judge(supply, levels, expected=EXPECTED):
    """Each decision: the one read (1, 0, or None where neither output is above half the
    supply and the other below it), and whether it is the expected one at full levels."""
    rows = []
    for (outp, outn), want in zip(levels, expected, strict=True):
        decided = 1 if outp > supply / 2 > outn else 0 if outn > supply / 2 > outp else None
        high, low = (outp, outn) if want == 1 else (outn, outp)
        rows.append({"expected": want, "decided": decided, "outp_v": outp, "outn_v": outn,
                     "ok": decided == want and high > HIGH * supply and low < LOW * supply})
    return rows


def run(folder, tap, netlist):
    """One run of the deck at one tap, in its own folder; the judged decisions."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_root(KIT) / "libs.tech" / "ngspice"))
    body = DECK.read_text().split("\n", 1)[1]
    (folder / "run.sp").write_text(f"* hot, fast devices, tap {tap}\n{header(tap)}.include {netlist}\n{body}")
    env = {**os.environ, "OMP_NUM_THREADS": "1", "SPICE_USERINIT_DIR": str(folder)}
    try:
        with open(folder / "run.log", "w") as log:
            status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                    stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL).returncode
    except OSError as error:
        raise HotError(f"ngspice did not start ({error})") from None
    if status != 0:
        raise HotError(f"{folder / 'run.log'}: ngspice exit {status}")
    return judge(*parse((folder / "run.log").read_text(errors="replace"), folder / "run.log"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="Eight decisions at ff, 1.32 V, 125 C and taps -31, 0 and 31; "
                                     "each must be right with the outputs at full levels")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help="comparator netlist (default: the last "
                        "sign-off's extraction)")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--taps", type=int, nargs="+", default=list(TAPS))
    parser.add_argument("--jobs", type=int, default=len(TAPS))
    args = parser.parse_args(argv)

    try:
        if not args.netlist.is_file():
            raise HotError(f"{args.netlist} is missing; run the sign-off's extraction first")
        netlist = args.netlist.resolve()
        with ThreadPoolExecutor(args.jobs) as pool:
            results = dict(zip(args.taps, pool.map(lambda tap: run(args.out / f"tap_{tap}", tap, netlist),
                                                   args.taps)))
    except (HotError, DesignError) as error:
        print(f"hot: {error}", file=sys.stderr)
        return 1

    args.out.mkdir(parents=True, exist_ok=True)
    with open(args.out / "decisions.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["tap", "decision", "input", "expected", "decided", "outp_v", "outn_v", "ok"])
        for tap, rows in results.items():
            for k, row in enumerate(rows):
                writer.writerow([tap, k + 1, INPUTS[k], row["expected"], row["decided"],
                                 f"{row['outp_v']:.4f}", f"{row['outn_v']:.4f}", int(row["ok"])])

    corner = CORNER
    print(f"hot: {corner['process']} devices, {corner['passives']} passives, {corner['vdd']} V, {corner['temp']} C; "
          f"outputs at the end of each evaluation (V)")
    wrong = 0
    for tap, rows in results.items():
        cells = []
        for k, row in enumerate(rows):
            high = row["outp_v"] if row["expected"] == 1 else row["outn_v"]
            low = row["outn_v"] if row["expected"] == 1 else row["outp_v"]
            cells.append(f"{INPUTS[k]}: {row['decided']} ({high:.2f}/{low:.2f}){'' if row['ok'] else ' !'}")
            wrong += not row["ok"]
        print(f"tap {tap:+d}: " + ", ".join(cells))
    if wrong:
        print(f"hot: {wrong} of {sum(len(rows) for rows in results.values())} decisions are wrong or short of "
              f"full levels (the expected output above {HIGH:g} VDD, the other below {LOW:g} VDD); "
              f"marked ! with the expected high/low", file=sys.stderr)
        return 1
    print(f"hot: all {sum(len(rows) for rows in results.values())} decisions right at full levels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
