from pathlib import Path

import pytest

from flow import report

CASES = Path(__file__).parent / "cases"
SLOW = CASES / "flow_slack_slow.rpt"
FAST = CASES / "flow_slack_fast.rpt"


def test_corner_report_reads_both_slacks_with_sign():
    assert report.read_slack(FAST) == ("fast", 1.0788, -0.1161)


@pytest.mark.parametrize("paths", [[SLOW, FAST], [FAST, SLOW]])
def test_worst_slack_over_corners_in_either_order(paths):
    setup, hold = report.worst_slack(paths)
    assert setup == pytest.approx(0.2652)
    assert hold == pytest.approx(-0.1161)


@pytest.mark.parametrize("name", ["flow_slack_garbled.rpt", "flow_slack_truncated.rpt",
                                  "flow_route_drc_empty.rpt", "flow_slack_absent.rpt"])
def test_unreadable_corner_report_fails(name):
    with pytest.raises(report.ReportError):
        report.read_slack(CASES / name)


def test_missing_or_repeated_corner_fails():
    with pytest.raises(report.ReportError):
        report.worst_slack([SLOW])
    with pytest.raises(report.ReportError):
        report.worst_slack([SLOW, SLOW])


def test_route_violations_take_the_last_iteration():
    assert report.route_violations(CASES / "flow_route_clean.log",
                                   CASES / "flow_route_drc_empty.rpt") == 0
    assert report.route_violations(CASES / "flow_route_dirty.log",
                                   CASES / "flow_route_drc_two.rpt") == 2


@pytest.mark.parametrize("log, markers", [
    ("flow_route_dirty.log", "flow_route_drc_empty.rpt"),
    ("flow_route_clean.log", "flow_route_drc_two.rpt"),
    ("flow_slack_slow.rpt", "flow_route_drc_empty.rpt"),
    ("flow_route_clean.log", "flow_route_drc_absent.rpt"),
    ("flow_route_absent.log", "flow_route_drc_empty.rpt"),
])
def test_unreadable_or_disagreeing_route_reports_fail(log, markers):
    with pytest.raises(report.ReportError):
        report.route_violations(CASES / log, CASES / markers)


def test_bench_gives_no_figure_without_reports(tmp_path, capsys):
    assert report.main(["report", str(tmp_path)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert not output.err.lower().startswith("error")


def test_bench_prints_figures_from_a_finished_run(tmp_path, capsys):
    reports = tmp_path / "reports" / report.DESIGN_PATH
    logs = tmp_path / "logs" / report.DESIGN_PATH
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    (reports / "6_slack_fast.rpt").write_text(FAST.read_text())
    (reports / "6_slack_slow.rpt").write_text(SLOW.read_text())
    (reports / "5_route_drc.rpt").write_text("")
    (logs / "5_2_route.log").write_text((CASES / "flow_route_clean.log").read_text())
    assert report.main(["report", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 0.2652",
        "hold_slack_ns = -0.1161",
        "drc_violations = 0",
    ]
