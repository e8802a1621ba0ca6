"""Fraction of ones against input level, with the probit fit, from a noise run"""

import argparse
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from dahgm import probit  # noqa: E402
from dahgm.plot import save  # noqa: E402

SCRIPT = "benches/flash_comparator/plot_noise.py"
COLUMNS = ["stage", "level_uv", "ones", "decisions"]
FITTED = ("decisions", "decisions_again")


class PlotError(Exception):
    pass


def read(path):
    """Rows of noise_decisions.csv as (stage, level in V, ones, decisions); fail on any garble."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path} is missing; run the noise bench first")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        if next(reader, None) != COLUMNS:
            raise PlotError(f"{path}: the first line is not {','.join(COLUMNS)}")
        for number, row in enumerate(reader, start=2):
            try:
                stage, level, ones, count = row
                level, ones, count = float(level) * 1e-6, int(ones), int(count)
            except ValueError:
                raise PlotError(f"{path}, line {number}: not stage, level_uv, ones and decisions: "
                                f"{','.join(row)}") from None
            if not (0 <= ones <= count and count > 0 and math.isfinite(level)):
                raise PlotError(f"{path}, line {number}: {ones} ones of {count} decisions")
            rows.append((stage, level, ones, count))
    return rows


def fitted(rows):
    """The fit of the last fitted stage, as the bench made it: centre, sigma, sigma's error."""
    stages = [stage for stage in FITTED if any(row[0] == stage for row in rows)]
    if not stages:
        raise PlotError("the file holds no fitted decisions (stage decisions)")
    chosen = [row for row in rows if row[0] == stages[-1]]
    levels, ones, counts = (np.array(values) for values in zip(*[row[1:] for row in chosen]))
    center, sigma, _, error = probit.fit(levels, ones, counts)
    return stages[-1], chosen, center, sigma, error


def draw(rows, out, title):
    stage, chosen, center, sigma, error = fitted(rows)
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=80)
    span = max(4 * sigma, max(abs(row[1] - center) for row in rows) * 1.1)
    levels = np.linspace(center - span, center + span, 200)
    axes.plot(levels * 1e3, probit.normal_cdf((levels - center) / sigma), color="#0050d0",
              label=f"probit fit: sigma {sigma * 1e6:.0f} +- {error * 1e6:.0f} uV")
    pilot = [row for row in rows if row[0] == "pilot"]
    if pilot:
        axes.errorbar([row[1] * 1e3 for row in pilot], [row[2] / row[3] for row in pilot],
                      yerr=[math.sqrt(max(row[2] * (row[3] - row[2]), 1)) / row[3] ** 1.5 for row in pilot],
                      fmt="s", color="#a0a0a0", label="pilot (sets the levels)")
    axes.errorbar([row[1] * 1e3 for row in chosen], [row[2] / row[3] for row in chosen],
                  yerr=[math.sqrt(row[2] * (row[3] - row[2])) / row[3] ** 1.5 for row in chosen],
                  fmt="o", color="#d00000", label=f"fitted decisions ({sum(row[3] for row in chosen)})")
    axes.set_xlabel("input level against the 80 MHz threshold (mV)")
    axes.set_ylabel("fraction of ones")
    axes.set_ylim(-0.02, 1.02)
    axes.set_title(title, fontsize=10)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="upper left")
    figure.tight_layout()
    save(figure, out, SCRIPT, f"{title}; drawn by {SCRIPT} from the bench's noise_decisions.csv")
    return stage, center, sigma, error


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draw the noise bench's fraction of ones with its fit.")
    parser.add_argument("folder", nargs="?", default="build/signoff/flash_comparator/spec/noise/tt_tap_0",
                        help="a noise run's folder, which holds noise_decisions.csv")
    parser.add_argument("--out", default="doc/flash_comparator/noise_tt.png", help="the PNG to write")
    parser.add_argument("--title", default="Noise bench, tt, tap 0, extracted first cut")
    args = parser.parse_args(argv)
    try:
        rows = read(Path(args.folder) / "noise_decisions.csv")
        stage, center, sigma, error = draw(rows, args.out, args.title)
    except (PlotError, probit.FitError) as failure:
        print(f"plot_noise: {failure}", file=sys.stderr)
        return 1
    print(f"plot_noise: {stage}: threshold {center * 1e6:+.1f} uV, sigma {sigma * 1e6:.2f} "
          f"+- {error * 1e6:.2f} uV; wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
