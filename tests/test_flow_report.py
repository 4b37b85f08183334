import pytest

from tools import flow_report
from tools.flow_report import ReportError

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 8.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found 0 net violations.
[INFO ANT-0001] Found 0 pin violations.
"""
FINISH = """max slew violation count 0
max fanout violation count 0
max cap violation count 0
"""


def slack_report(slow_hold, fast_hold, slow_setup=497.9, fast_setup=499.4):
    return (f"slow setup {slow_setup}\nslow hold {slow_hold}\n"
            f"fast setup {fast_setup}\nfast hold {fast_hold}\n"
            "Startpoint: sync_first\nCorner: fast\n           0.24   slack (MET)\n")


def write_run(folder, slacks, route_log=ROUTE_LOG, drc="", finish=FINISH):
    reports, logs = folder / "reports", folder / "logs"
    reports.mkdir()
    logs.mkdir()
    if slacks is not None:
        (reports / "6_corner_slack.rpt").write_text(slacks)
    (reports / "5_route_drc.rpt").write_text(drc)
    (reports / "6_finish.rpt").write_text(finish)
    (logs / "5_2_route.log").write_text(route_log)
    return reports, logs


# KNOWN ANSWER

def test_known_answer(tmp_path, capsys):
    flow_report.main(write_run(tmp_path, slack_report(0.7985, 0.2363)))
    assert capsys.readouterr().out.splitlines() == [
        "setup_slack_ns = 497.9000", "hold_slack_ns = 0.2363", "violations = 0"]


# WORST CORNER

def test_slow_corner_worse(tmp_path):
    values = flow_report.figures(*write_run(tmp_path, slack_report(-0.05, 0.30, 12.0, 40.0)))
    assert values["hold_slack_ns"] == -0.05
    assert values["setup_slack_ns"] == 12.0


def test_fast_corner_worse(tmp_path):
    values = flow_report.figures(*write_run(tmp_path, slack_report(0.30, -0.05, 40.0, 12.0)))
    assert values["hold_slack_ns"] == -0.05
    assert values["setup_slack_ns"] == 12.0


def test_violations_add_up(tmp_path):
    drc = "violation type: Short\n\tsrcs: net1 net2\nviolation type: Metal Spacing\n\tsrcs: net3\n"
    route_log = ROUTE_LOG + "[INFO DRT-0199]   Number of violations = 2.\n[INFO ANT-0002] Found 1 net violations.\n"
    finish = FINISH.replace("max cap violation count 0", "max cap violation count 3")
    values = flow_report.figures(*write_run(tmp_path, slack_report(0.3, 0.2), route_log, drc, finish))
    assert values["violations"] == 6


# BROKEN RUNS

def test_missing_slack_report_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_report.figures(*write_run(tmp_path, None))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_report.figures(*write_run(tmp_path, "slow setup 497.9\nslow hold 0.8\n"))


def test_garbled_slack_fails(tmp_path):
    garbled = slack_report(0.8, 0.2).replace("fast hold 0.2", "fast hold 0.2.1")
    with pytest.raises(ReportError):
        flow_report.figures(*write_run(tmp_path, garbled))


def test_route_log_without_count_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_report.figures(*write_run(tmp_path, slack_report(0.8, 0.2), route_log="[INFO DRT-0195] Start\n"))


def test_drc_report_disagreeing_with_log_fails(tmp_path):
    with pytest.raises(ReportError):
        flow_report.figures(*write_run(tmp_path, slack_report(0.8, 0.2), drc="violation type: Short\n"))


def test_main_exits_nonzero_and_prints_no_figure(tmp_path, capsys):
    with pytest.raises(SystemExit) as stop:
        flow_report.main(write_run(tmp_path, None))
    assert stop.value.code != 0
    assert "=" not in capsys.readouterr().out
