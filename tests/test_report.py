"""Report of predictions against signed-off figures"""

import pytest

from dahgm import cli, report

CASES = __import__("pathlib").Path(__file__).parent / "cases" / "report"
ROWS = {"kickback", "trim_up", "offset_trimmed"}


def points():
    return report.read_values(CASES / "values.csv", ROWS)


def test_values_are_read_by_row_and_point():
    found = points()
    assert found[("kickback", "tt", 0)] == 10.0
    assert found[("trim_up", "tt", 0)] == 40.0
    assert found[("offset_trimmed", "tt", 0)] == (-1.0, 1.2)
    assert ("decision_time", "tt", 0) not in found


@pytest.mark.parametrize("predicted, miss", [
    (12.99, False), (7.01, False), (13.01, True), (6.99, True),
])
def test_thirty_percent_above_and_below(predicted, miss):
    lines, problems = report.compare({("kickback", "tt", 0): predicted}, points(), set())
    assert lines[0][-1] is miss
    assert bool(problems) is miss


def test_listed_miss_passes_and_listed_hit_fails():
    listed = report.read_pending(CASES / "pending", "flash_comparator")
    assert listed == {("kickback", "tt", 31)}
    _, problems = report.compare({("kickback", "tt", 31): 20.0}, points(), listed)
    assert problems == []
    _, problems = report.compare({("kickback", "tt", 31): 10.5}, points(), listed)
    assert len(problems) == 1 and "within 30%" in problems[0]


def test_listed_row_that_is_not_predicted_fails():
    listed = {("kickback", "tt", 31)}
    _, problems = report.compare({("kickback", "tt", 0): 10.0}, points(), listed)
    assert any("not predicted" in problem for problem in problems)


def test_prediction_without_a_point_fails():
    _, problems = report.compare({("kickback", "ss", 0): 10.0}, points(), set())
    assert problems == ["kickback at ss, tap 0 is predicted but has no signed-off point, and signoff/pending "
                        "does not list it"]


def test_prediction_without_a_point_passes_where_pending_lists_it():
    lines, problems = report.compare({("kickback", "ss", 0): 10.0}, points(), {("kickback", "ss", 0)})
    assert problems == [] and lines == []


@pytest.mark.parametrize("predicted, miss", [
    ((-1.0, 1.2), False), ((1.2, -1.0), False), ((-1.29, 1.2), False), ((-1.31, 1.2), True),
    ((-1.0, 0.83), True),
])
def test_offset_pair_is_matched_by_sign(predicted, miss):
    lines, _ = report.compare({("offset_trimmed", "tt", 0): predicted}, points(), set())
    assert lines[0][-1] is miss


def test_prediction_beyond_the_model_is_a_miss():
    lines, _ = report.compare({("trim_up", "tt", 0): float("inf")}, points(), set())
    assert lines[0][-1] is True


@pytest.mark.parametrize("name, message", [
    ("missing.csv", "does not exist"),
    ("garbled.csv", "line 3: cannot read the point"),
    ("short_line.csv", "line 2: expected row, where, value"),
])
def test_unreadable_values_fail(name, message):
    with pytest.raises(report.ReportError, match=message):
        report.read_values(CASES / name, ROWS)


def test_garbled_or_missing_pending_fails():
    with pytest.raises(report.ReportError, match="cannot read the row"):
        report.read_pending(CASES / "pending_garbled", "flash_comparator")
    with pytest.raises(report.ReportError, match="does not exist"):
        report.read_pending(CASES / "no_pending", "flash_comparator")


def test_report_of_another_block_fails(capsys):
    assert cli.main(["report", "sampling_switch"]) == 1
    assert "no predictions for block 'sampling_switch'" in capsys.readouterr().err


@pytest.mark.parametrize("meets, listed, problem", [
    (False, True, None), (True, False, None),
    (False, False, "meets no set of targets (written with --best), a shortfall that signoff/pending does not list (unbuilt:dahgm:size)"),
    (True, True, "meets every target, but signoff/pending lists unbuilt:dahgm:size"),
])
def test_sizing_verdict_against_the_pending_row(tmp_path, meets, listed, problem):
    pending = tmp_path / "pending"
    rows = ["unbuilt:sampling_switch       not drawn"]
    if listed:
        rows.append("unbuilt:dahgm:size   no candidate meets every target")
    pending.write_text("\n".join(rows) + "\n")
    problems = report.read_sizing_row(pending, "sizing.json", meets)
    assert problems == ([] if problem is None else [f"sizing.json {problem}"])


def test_sizing_without_a_verdict_or_pending_list_fails(tmp_path):
    with pytest.raises(report.ReportError, match="meets_targets must be true or false, got None"):
        report.read_sizing_row(CASES / "pending", "sizing.json", None)
    with pytest.raises(report.ReportError, match="does not exist"):
        report.read_sizing_row(tmp_path / "pending", "sizing.json", False)


def test_report_names_a_missing_sizing(tmp_path, capsys):
    assert cli.main(["report", "flash_comparator", "--sizing", str(tmp_path / "sizing.json")]) == 1
    assert f"sizing {tmp_path / 'sizing.json'} does not exist" in capsys.readouterr().err
