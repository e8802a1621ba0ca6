"""Offset corner bench on copied signoff runs"""

import csv
import math
import statistics
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
sys.path.insert(0, str(ROOT / "benches" / "flash_comparator"))
import offset_corners  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset_corners"
KEY = "flash_comparator:spec:offset_trimmed"


def spread_of(mean, sigma):
    """40 residuals (mV) whose mean and sample sigma are the given ones."""
    unit = math.sqrt(40 / 39)
    return [mean + sigma * (-1) ** number / unit for number in range(40)]


def near_limit(high):
    """40 residuals about 0.3 mV whose mean + 3 sigma is high."""
    return spread_of(0.3, (high - 0.3) / 3)


def log_text(residual, clipped=0):
    text = (CASES / "run_passed.txt").read_text()
    text = text.replace("residual_mv = 3.4062500000e-01", f"residual_mv = {residual:.10e}")
    return text.replace("clipped = 0.0000000000e+00", f"clipped = {clipped:.10e}")


def corner_tree(folder, corner="tt", taps=None, clipped=None, settle=None):
    """A copied signoff sim run of one corner: values.csv and a run log per sample.
    taps maps a tap to its residuals; both taps get 0.3 +- 0.2 mV by default."""
    taps = {0: spread_of(0.3, 0.2), 31: spread_of(0.3, 0.2), **(taps or {})}
    where = f"{corner} settle={settle}" if settle else corner
    name = f"{corner}_settle_{settle}" if settle else corner
    rows = [["row", "where", "value", "unit", "netlist"]]
    for tap, residuals in taps.items():
        mean, sigma = statistics.fmean(residuals), statistics.stdev(residuals)
        for value in (mean - 3 * sigma, mean + 3 * sigma):
            rows.append(["offset_trimmed", f"{where} tap={tap}, 3sigma of {len(residuals)} samples", repr(value), "mV",
                         "layout"])
        for sample, residual in enumerate(residuals, 1):
            run = folder / corner / "offset" / f"{name}_tap_{tap}_sample_{sample}"
            run.mkdir(parents=True)
            flag = (clipped or {}).get((tap, sample), 0)
            (run / "run.log").write_text(log_text(residual, flag))
    with open(folder / corner / "values.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(rows)
    return folder


def pending(folder, *rows):
    path = folder / "pending"
    path.write_text("# open items\nflash_comparator:spec:noise    2680 uV\n" + "".join(f"{row}\n" for row in rows))
    return path


def run(folder, pending_path=None, corners=("tt",)):
    return offset_corners.main(["--from", str(folder), "--corners", *corners, "--csv", str(folder / "table.csv"),
                                "--pending", str(pending_path or pending(folder))])


def table(folder):
    with open(folder / "table.csv", newline="") as handle:
        return {(row["corner"], int(row["tap"])): row for row in csv.DictReader(handle)}


def test_point_just_inside_the_limit_passes(tmp_path, capsys):
    corner_tree(tmp_path, taps={0: near_limit(1.49)})
    assert run(tmp_path) == 0
    printed = capsys.readouterr().out
    print(printed)
    rows = table(tmp_path)
    assert float(rows[("tt", 0)]["high_mv"]) == pytest.approx(1.49, abs=1e-4)
    assert rows[("tt", 0)]["status"] == "met"
    assert rows[("tt", 0)]["settle"] == "8"
    assert KEY not in printed


def test_point_just_past_the_limit_fails_unless_listed(tmp_path, capsys):
    corner_tree(tmp_path, taps={0: near_limit(1.51)})
    assert run(tmp_path) == 1
    captured = capsys.readouterr()
    assert f"({KEY}: 'tt, tap 0')" in captured.out
    assert (f"offset_trimmed at tt, tap 0 is beyond +-1.5 mV or not measured in every run, and signoff/pending "
            f"holds no row {KEY}") in captured.err
    assert table(tmp_path)[("tt", 0)]["status"] == "missed"
    listed = pending(tmp_path, f"{KEY}    +1.51 mV at tt, tap 0")
    assert run(tmp_path, listed) == 0


def test_row_that_does_not_name_the_point_fails(tmp_path, capsys):
    corner_tree(tmp_path, taps={31: near_limit(1.51)})
    assert run(tmp_path, pending(tmp_path, f"{KEY}    +1.51 mV at tt, tap 0")) == 1
    assert f"the row {KEY} of signoff/pending does not name 'tt, tap 31'" in capsys.readouterr().err


def test_listed_row_while_every_point_is_within_the_limit_fails(tmp_path, capsys):
    for corner in ("tt", "ss", "ff"):
        corner_tree(tmp_path, corner)
    listed = pending(tmp_path, f"{KEY}    +1.6 mV at tt, tap 31")
    assert run(tmp_path, listed, corners=("tt", "ss", "ff")) == 1
    assert f"every point lies within +-1.5 mV, yet signoff/pending holds the row {KEY}" in capsys.readouterr().err
    # a run of some corners cannot tell that the row stands for nothing
    assert run(tmp_path, listed) == 0


@pytest.mark.parametrize("rows", [(f"{KEY}    tt, tap 0", f"{KEY}    tt, tap 31"), (KEY,)], ids=["twice", "no_reason"])
def test_garbled_pending_row_fails(tmp_path, capsys, rows):
    corner_tree(tmp_path)
    assert run(tmp_path, pending(tmp_path, *rows)) == 1
    assert KEY in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(-1.2, 0.9), (0.9, -1.2)], ids=["negative_first", "positive_first"])
def test_unequal_values_in_both_orders(tmp_path, first, second):
    # one sample far out on one side; the rest alike about 0.1 mV
    residuals = [first, second] + [0.1 + 0.01 * (-1) ** number for number in range(38)]
    corner_tree(tmp_path, taps={31: residuals}, clipped={(31, 1): 1, (31, 2): 1})
    assert run(tmp_path) == 0
    row = table(tmp_path)[("tt", 31)]
    mean, sigma = statistics.fmean(residuals), statistics.stdev(residuals)
    assert float(row["low_mv"]) == pytest.approx(mean - 3 * sigma, abs=1e-4)
    assert float(row["high_mv"]) == pytest.approx(mean + 3 * sigma, abs=1e-4)
    assert float(row["largest_mv"]) == -1.2
    assert row["clipped"] == "2"


@pytest.mark.parametrize("mean, side", [(-0.4, "low"), (0.4, "high")])
def test_worst_side_beyond_the_limit_fails(tmp_path, capsys, mean, side):
    # mean -+ 3 x 0.38 mV reaches -1.54 or +1.54 mV, the other side +0.74 or -0.74 mV
    corner_tree(tmp_path, taps={0: spread_of(mean, 0.38)})
    assert run(tmp_path) == 1
    assert "offset_trimmed at tt, tap 0 is beyond" in capsys.readouterr().err
    row = table(tmp_path)[("tt", 0)]
    assert float(row[f"{side}_mv"]) == pytest.approx(-1.54 if side == "low" else 1.54, abs=1e-4)


def test_missing_corner_file_fails(tmp_path, capsys):
    corner_tree(tmp_path)
    (tmp_path / "tt" / "values.csv").unlink()
    assert run(tmp_path) == 1
    assert "tt/values.csv is missing" in capsys.readouterr().err


def test_missing_corner_fails(tmp_path, capsys):
    corner_tree(tmp_path)
    assert run(tmp_path, corners=("tt", "ss")) == 1
    assert f"{tmp_path / 'ss'} is missing" in capsys.readouterr().err


@pytest.mark.parametrize("line", [
    "offset_trimmed,tt tap=0 3sigma,-0.3,mV,layout",
    "offset_trimmed,\"tt tap=0, 3sigma of 40 samples\",tenth,mV,layout",
    "offset_trimmed,\"tt tap=0, 3sigma of 40 samples\",-0.3,mV",
], ids=["where", "value", "fields"])
def test_garbled_corner_file_fails(tmp_path, capsys, line):
    corner_tree(tmp_path)
    path = tmp_path / "tt" / "values.csv"
    path.write_text(path.read_text() + line + "\n")
    assert run(tmp_path) == 1
    assert "values.csv, line 6" in capsys.readouterr().err


def test_corner_file_without_the_row_fails(tmp_path, capsys):
    # signoff leaves the row out when it voids a run, even one that printed a residual
    corner_tree(tmp_path)
    (tmp_path / "tt" / "values.csv").write_text("row,where,value,unit,netlist\n")
    assert run(tmp_path) == 1
    assert "holds no offset_trimmed at tt, tap 0, although every run printed a residual" in capsys.readouterr().err


def test_corner_file_that_disagrees_with_the_runs_fails(tmp_path, capsys):
    corner_tree(tmp_path)
    run_log = tmp_path / "tt" / "offset" / "tt_tap_0_sample_3" / "run.log"
    run_log.write_text(log_text(0.31))
    assert run(tmp_path) == 1
    assert "signoff's mean - 3 sigma is" in capsys.readouterr().err


def test_missing_sample_fails(tmp_path, capsys):
    corner_tree(tmp_path)
    (tmp_path / "tt" / "offset" / "tt_tap_31_sample_17" / "run.log").unlink()
    assert run(tmp_path) == 1
    assert "tt_tap_31_sample_17/run.log is missing" in capsys.readouterr().err


def refuse_one_run(folder):
    """Sample 5 of tap 0 refuses its figure, and signoff then writes no row of the table."""
    run_log = folder / "tt" / "offset" / "tt_tap_0_sample_5" / "run.log"
    run_log.write_text((CASES / "run_failed.txt").read_text())
    (folder / "tt" / "values.csv").write_text("row,where,value,unit,netlist\n")


def test_refused_run_fails_a_point_that_pending_does_not_list(tmp_path, capsys):
    corner_tree(tmp_path)
    refuse_one_run(tmp_path)
    assert run(tmp_path) == 1
    captured = capsys.readouterr()
    assert "not measured in" in captured.out
    assert "offset_trimmed at tt, tap 0 is beyond +-1.5 mV or not measured in every run" in captured.err


def test_refused_run_passes_where_pending_lists_its_point(tmp_path):
    corner_tree(tmp_path)
    refuse_one_run(tmp_path)
    assert run(tmp_path, pending(tmp_path, f"{KEY}    a run refused its figure at tt, tap 0")) == 0
    rows = table(tmp_path)
    assert (rows[("tt", 0)]["refused"], rows[("tt", 0)]["samples"], rows[("tt", 0)]["status"]) == ("1", "39", "missed")
    assert (rows[("tt", 31)]["refused"], rows[("tt", 31)]["status"]) == ("0", "met")


def test_run_without_a_residual_or_a_refusal_fails(tmp_path, capsys):
    corner_tree(tmp_path)
    run_log = tmp_path / "tt" / "offset" / "tt_tap_0_sample_5" / "run.log"
    text = (CASES / "run_failed.txt").read_text()
    run_log.write_text(text.replace("offset: the threshold at code 6 moved after more settling\n", ""))
    assert run(tmp_path) == 1
    assert "tt_tap_0_sample_5/run.log printed no residual" in capsys.readouterr().err


def test_table_that_gives_a_row_beside_a_refused_run_fails(tmp_path, capsys):
    corner_tree(tmp_path)
    run_log = tmp_path / "tt" / "offset" / "tt_tap_0_sample_5" / "run.log"
    run_log.write_text((CASES / "run_failed.txt").read_text())
    assert run(tmp_path, pending(tmp_path, f"{KEY}    a run refused its figure at tt, tap 0")) == 1
    assert "although 1 runs printed no residual" in capsys.readouterr().err


@pytest.mark.parametrize("old, new", [
    ("residual_mv = 3.0", "residual_mv = none"),
    ("clipped = 0.0000000000e+00", "clipped = 0.5"),
    ("clipped = 0.0000000000e+00\n", ""),
], ids=["residual", "clipped", "no_clipped"])
def test_garbled_run_fails(tmp_path, capsys, old, new):
    corner_tree(tmp_path, taps={0: [0.3] + spread_of(0.3, 0.2)[1:]})
    run_log = tmp_path / "tt" / "offset" / "tt_tap_0_sample_1" / "run.log"
    text = run_log.read_text()
    assert old in text
    run_log.write_text(text.replace(old, new, 1))
    assert run(tmp_path) == 1
    assert "tt_tap_0_sample_1/run.log" in capsys.readouterr().err


def test_runs_at_a_given_settling_count(tmp_path):
    corner_tree(tmp_path, settle="20.0")
    assert run(tmp_path) == 0
    assert table(tmp_path)[("tt", 31)]["settle"] == "20"


def test_missing_pending_list_fails(tmp_path, capsys):
    corner_tree(tmp_path)
    assert run(tmp_path, tmp_path / "absent") == 1
    assert "absent is missing" in capsys.readouterr().err


def test_spread_is_signoffs_3sigma():
    # residuals and values.csv of one signoff sim run, 2 samples at tt
    residuals = {}
    for line in (CASES / "signoff_residuals.csv").read_text().splitlines()[1:]:
        tap, _, value = line.split(",")
        residuals.setdefault(int(tap), []).append(float(value))
    table = offset_corners.read_values(CASES / "signoff_values.csv", "tt")
    for tap, values in residuals.items():
        _, _, low, high = offset_corners.spread(values)
        assert table[tap][2] == pytest.approx([low, high], abs=1e-12)
