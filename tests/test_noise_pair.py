"""Paired noise comparison"""

import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches" / "flash_comparator"))
import noise as bench  # noqa: E402
import noise_pair  # noqa: E402

DECK = ROOT / "tests" / "cases" / "noise_pair" / "behavioural.spice"
CLOCK = bench.Clock(2e-9, 2e-9)
LENGTH = 1e-9
SIGMA = 1e-3            # the behavioural comparator's input noise (V rms)
# one-sided density whose charge over LENGTH on the deck's 1 pF reads SIGMA
DENSITY = 2 * (SIGMA * 1e-12) ** 2 / LENGTH


def side(name, scale=1.0):
    noise = {"xz": ("nz", "vss", DENSITY * scale ** 2, 0.0)}
    return noise_pair.Side(name, DECK, CLOCK, 0.0, noise, ["xz"])


def run(folder, name, scale=1.0, seed=7):
    print(f"pair test: side {name}, noise scaled by {scale}", flush=True)
    record = noise_pair.thresholds(folder, folder / "header.spice", 1.2, 0, side(name, scale), LENGTH, seed,
                                   50e-12, realizations=25, steps=10, span=6 * SIGMA, workers=1)
    path = folder / f"pair_{name}.json"
    path.write_text(json.dumps(record))
    return path


@pytest.fixture(scope="module")
def pairs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pair")
    (folder / "header.spice").write_text("* no models: the comparator is behavioural\n")
    return folder, {"bench": run(folder, "bench"), "same": run(folder, "same"),
                    "scaled": run(folder, "scaled", 1.05), "reseeded": run(folder, "reseeded", seed=8)}


def test_the_thresholds_spread_as_the_set_noise(pairs):
    _, paths = pairs
    values = np.array(json.loads(paths["bench"].read_text())["thresholds_v"])
    # 25 realizations of 1 mV: their sigma lies within about 30 % of it
    assert 0.7 * SIGMA < np.std(values, ddof=1) < 1.3 * SIGMA


def test_a_five_percent_change_reads_five_percent(pairs):
    _, paths = pairs
    result = noise_pair.compare(paths["bench"], paths["scaled"])
    assert result["difference"] == pytest.approx(0.05, abs=0.01)
    assert noise_pair.verdict(result).startswith("differs by +5.")


def test_the_same_run_agrees_within_a_thousandth(pairs):
    _, paths = pairs
    result = noise_pair.compare(paths["bench"], paths["same"])
    assert abs(result["difference"]) <= 0.001
    assert noise_pair.verdict(result) == "agrees"


def test_other_sequences_fail(pairs):
    _, paths = pairs
    with pytest.raises(noise_pair.PairError, match="source sequences differ: seed 7 against 8"):
        noise_pair.compare(paths["bench"], paths["reseeded"])
    # the same seed, but another draw for the device
    record = json.loads(paths["same"].read_text())
    record["sequences"]["1"]["xz"] = "0" * 16
    other = paths["same"].with_name("pair_other.json")
    other.write_text(json.dumps(record))
    with pytest.raises(noise_pair.PairError, match="source sequences differ: device xz in chunk 1"):
        noise_pair.compare(paths["bench"], other)


def test_a_missing_or_garbled_decision_file_fails(pairs):
    folder, paths = pairs
    with pytest.raises(noise_pair.PairError, match="pair_gone.json is missing"):
        noise_pair.compare(paths["bench"], folder / "pair_gone.json")
    (folder / "pair_garbled.json").write_text('{"thresholds_v": [1, 2')
    with pytest.raises(noise_pair.PairError, match="pair_garbled.json cannot be read"):
        noise_pair.compare(folder / "pair_garbled.json", paths["bench"])


@pytest.mark.parametrize("difference, error, outcome", [
    (0.0199, 0.001, "agrees"), (0.0201, 0.001, "differs by +2.01%"),
    (-0.0201, 0.001, "differs by -2.01%"), (0.0, 0.0051, "cannot resolve 2%: bootstrap error 0.51%"),
    # past 2 % by more than two errors, and just inside that
    (0.1001, 0.04, "differs by +10.01%"), (0.0999, 0.04, "cannot resolve 2%: bootstrap error 4.00%"),
])
def test_verdict_just_past_each_limit(difference, error, outcome):
    assert noise_pair.verdict({"difference": difference, "error": error}) == outcome


def test_a_realization_beyond_the_bracket_fails(tmp_path):
    (tmp_path / "header.spice").write_text("* no models: the comparator is behavioural\n")
    with pytest.raises(noise_pair.PairError, match="lies beyond \\+-500 uV of the threshold"):
        noise_pair.thresholds(tmp_path, tmp_path / "header.spice", 1.2, 0, side("narrow"), LENGTH, 7, 50e-12,
                              realizations=25, steps=4, span=0.5 * SIGMA, workers=1)


def test_a_missing_run_folder_fails_and_writes_nothing(tmp_path, capsys):
    status = noise_pair.main([str(tmp_path / "nothing"), str(tmp_path / "out"), "--sigma-uv", "500"])
    assert status == 1
    assert "header.spice is missing" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()
