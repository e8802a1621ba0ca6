"""Study runs of a signed-off noise point"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
BENCH = ROOT / "benches" / "flash_comparator" / "noise.py"
USAGE = """    noise_study.py RUN_FOLDER OUT_FOLDER [noise.py options]

RUN_FOLDER is a noise run of signoff (build/signoff/flash_comparator/spec/noise/tt_tap_0,
say). Its header and extracted netlist are copied into OUT_FOLDER, the signoff
environment is rebuilt from the header, and noise.py runs there with the options
given (--sources trnoise, --full, --noise-clock, --step-limit or --only). Its output goes to
OUT_FOLDER/study.log as well as to the screen.
"""
SETTINGS = {"corner": r"^\* (tt|ss|ff) tap=\d+$", "temp": r"^\.temp (\S+)$",
            "vdd": r"^\.param vdd=(\S+)$", "tap": r"^\.param tap=(\d+)$", "seed": r"^\.option seed=(\d+)"}


class StudyError(Exception):
    pass


def settings(header):
    """Corner, temperature, supply, tap and seed as the header states them, once each."""
    text = header.read_text()
    found = {}
    for name, pattern in SETTINGS.items():
        values = re.findall(pattern, text, re.M)
        if len(values) != 1:
            raise StudyError(f"{header} states the {name} {len(values)} times, not once")
        found[name] = values[0]
    return found


def copy_run(run, out, keep=False):
    """Copy a signoff noise run's header, extracted netlist and .spiceinit into `out`,
    emptied first unless `keep`; returns the header's settings."""
    spiceinit = run.parent.parent.parent / "spice" / ".spiceinit"
    for path in (run / "header.spice", run / "cells.spice", spiceinit):
        if not path.is_file():
            raise StudyError(f"{path} is missing; give a noise run folder of signoff")
    found = settings(run / "header.spice")
    if out.exists() and not keep:
        shutil.rmtree(out)
    out.mkdir(parents=True, exist_ok=True)
    for name in ("header.spice", "cells.spice"):
        shutil.copy(run / name, out / name)
    shutil.copy(spiceinit, out / ".spiceinit")
    return found


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(USAGE, file=sys.stderr)
        return 2
    run, out, options = Path(argv[0]), Path(argv[1]), argv[2:]
    try:
        found = copy_run(run, out)
    except (StudyError, OSError) as error:
        print(f"noise_study: {error}", file=sys.stderr)
        return 1
    env = {**os.environ, "SIGNOFF_DIR": str(out.resolve()), "SIGNOFF_HEADER": str((out / "header.spice").resolve()),
           "SIGNOFF_NETLIST": str((out / "cells.spice").resolve()), "SIGNOFF_CORNER": found["corner"],
           "SIGNOFF_VDD": found["vdd"], "SIGNOFF_TEMP": found["temp"], "SIGNOFF_TAP": found["tap"],
           "SIGNOFF_SEED": found["seed"], "SPICE_USERINIT_DIR": str(out.resolve())}
    print(f"noise_study: {found['corner']}, tap {found['tap']}, options: {' '.join(options) or 'none'}",
          flush=True)
    with open(out / "study.log", "w") as log:
        process = subprocess.Popen([sys.executable, str(BENCH), *options], cwd=ROOT, env=env,
                                   stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            print(line, end="", flush=True)
            log.write(line)
        return process.wait()


if __name__ == "__main__":
    sys.exit(main())
