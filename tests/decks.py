"""Bench decks on behavioural comparators"""

import re
import subprocess


def bench_deck(title, parameters, model, bench):
    """A test deck: title, parameter lines, the behavioural cell and the bench without its title."""
    body = bench.read_text().split("\n", 1)[1] if hasattr(bench, "read_text") else bench
    return "\n".join([f"* {title}", *parameters, f".include {model}", body])


def run_deck(folder, deck, names):
    """Run a deck in its folder; return the figures printed once each, and the output."""
    (folder / "run.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    print(result.stdout[-2000:])
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)", result.stdout, re.M)
        assert len(found) <= 1, f"{name} printed {len(found)} times"
        if found:
            figures[name] = float(found[0])
    return figures, result.stdout + result.stderr
