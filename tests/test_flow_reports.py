"""Flow report reader tests"""
import shutil
from pathlib import Path

import pytest

from flow import reports

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def summary(folder, corner, setup, hold):
    path = folder / f"{corner}.rpt"
    path.write_text(f"corner {corner}\nsetup_slack_ns {setup}\nhold_slack_ns {hold}\n")
    return path


def run_main(capsys, *arguments):
    status = reports.main([str(argument) for argument in arguments])
    output = capsys.readouterr()
    print(output.out, output.err)
    return status, output.out


def test_known_answer(capsys):
    status, output = run_main(capsys, "--drc", CASES / "route_drc.rpt",
                              "--route-metrics", CASES / "route.json",
                              CASES / "slow.rpt", CASES / "fast.rpt")
    assert status == 0
    figures = [line for line in output.splitlines() if " = " in line]
    assert figures == ["route_violations = 2", "setup_slack_ns = 219.5212",
                       "hold_slack_ns = 0.1058"]


def test_clean_route():
    assert reports.route_violations(CASES / "route_clean.rpt", CASES / "route_clean.json") == 0


@pytest.mark.parametrize("slow, fast, expected", [
    ((3.25, -0.02), (4.5, 0.31), (3.25, -0.02)),
    ((4.5, 0.31), (3.25, -0.02), (3.25, -0.02)),
    ((4.5, -0.02), (3.25, 0.31), (3.25, -0.02)),
    ((3.25, 0.31), (4.5, -0.02), (3.25, -0.02)),
])
def test_worst_of_both_corners(tmp_path, slow, fast, expected):
    paths = [summary(tmp_path, "slow", *slow), summary(tmp_path, "fast", *fast)]
    for order in (paths, paths[::-1]):
        assert reports.worst_slacks([reports.timing_summary(path) for path in order]) == expected


def test_missing_report_fails(tmp_path, capsys):
    status, output = run_main(capsys, "--drc", CASES / "route_drc.rpt",
                              "--route-metrics", CASES / "route.json",
                              CASES / "slow.rpt", tmp_path / "fast.rpt")
    assert status != 0
    assert " = " not in output


def test_missing_drc_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.route_violations(tmp_path / "route_drc.rpt", CASES / "route.json")


@pytest.mark.parametrize("text", [
    "corner slow\nsetup_slack_ns 1.5\n",
    "corner slow\nsetup_slack_ns 1.5\nhold_slack_ns\n",
    "corner slow\nsetup_slack_ns 1.5\nhold_slack_ns 0.2ns\n",
    "corner slow\nsetup_slack_ns INF\nhold_slack_ns 0.2\n",
    "corner slow\nsetup_slack_ns 1.5\nhold_slack_ns 0.2\nhold_slack_ns 0.3\n",
    "",
])
def test_garbled_summary_fails(tmp_path, text):
    path = tmp_path / "slow.rpt"
    path.write_text(text)
    with pytest.raises(reports.ReportError):
        reports.timing_summary(path)


def test_one_corner_alone_fails(tmp_path):
    slow = reports.timing_summary(summary(tmp_path, "slow", 1.0, 0.1))
    with pytest.raises(reports.ReportError):
        reports.worst_slacks([slow])
    with pytest.raises(reports.ReportError):
        reports.worst_slacks([slow, slow])


def test_drc_count_disagreeing_with_metrics_fails(tmp_path):
    shutil.copy(CASES / "route_drc.rpt", tmp_path / "route_drc.rpt")
    with pytest.raises(reports.ReportError):
        reports.route_violations(tmp_path / "route_drc.rpt", CASES / "route_clean.json")


@pytest.mark.parametrize("text", ["", "{", '{"detailedroute__route__drc_errors": "2"}', "{}"])
def test_garbled_metrics_fail(tmp_path, text):
    path = tmp_path / "route.json"
    path.write_text(text)
    with pytest.raises(reports.ReportError):
        reports.route_violations(CASES / "route_drc.rpt", path)
