# -------------------------------------------------------------------
# test_flow_report.py  slack and DRC figures of the SAR's flow
# -------------------------------------------------------------------
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import flow_report  # noqa: E402

CASES = ROOT / "tests" / "cases" / "flow"
FINISH = (CASES / "6_finish.rpt").read_text()


def swapped_paths(text, title):
    """The report with the two paths of one section in the other order."""
    head, rest = text.split(title + "\n", 1)
    rule, rest = rest.split("\n", 1)
    body, tail = rest.split("\n=====", 1)
    first, second = body.strip("\n").split("\n\n\nStartpoint: ")
    return f"{head}{title}\n{rule}\nStartpoint: {second}\n\n\n{first}\n\n\n=====" + tail


def flow_work(tmp_path, missing=None):
    reports = tmp_path / flow_report.REPORTS
    reports.mkdir(parents=True)
    for case in CASES.iterdir():
        if case.name != missing:
            shutil.copy(case, reports)
    return tmp_path


def run(work):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "flow_report.py"), str(work)],
                          capture_output=True, text=True, timeout=60)


# known answers
def test_known_report_gives_its_worst_slacks_and_violations(tmp_path):
    done = run(flow_work(tmp_path))
    assert done.returncode == 0, done.stderr
    assert done.stdout.split("\n")[:3] == ["setup_slack_ns = 75.940", "hold_slack_ns = 0.210", "drc_errors = 3"]


def test_an_empty_router_report_has_no_violation():
    assert flow_report.route_violations("") == 0
    assert flow_report.route_violations((CASES / "5_route_drc.rpt").read_text()) == 2


# worst of several, both orders
@pytest.mark.parametrize("title, check", [("finish report_checks -path_delay max", 0),
                                          ("finish report_checks -path_delay min", 1)])
def test_the_worst_path_wins_in_either_order(title, check):
    assert flow_report.timing(FINISH)[check] == flow_report.timing(swapped_paths(FINISH, title))[check]
    assert flow_report.timing(FINISH) == (75.94, 0.21)


def test_a_violated_hold_path_is_negative():
    text = FINISH.replace("0.21   slack (MET)", "-0.02   slack (VIOLATED)")
    assert flow_report.timing(text)[1] == -0.02


# missing or garbled reports fail
@pytest.mark.parametrize("name", ["6_finish.rpt", "5_route_drc.rpt", "6_drc.lyrdb"])
def test_a_missing_report_fails(tmp_path, name):
    done = run(flow_work(tmp_path, name))
    assert done.returncode != 0 and "missing" in done.stderr


@pytest.mark.parametrize("garbled", [
    FINISH.replace("finish report_checks -path_delay min", "finish report_checks -path_delay mid"),
    FINISH.replace("  0.21   slack (MET)", "  0.21   slack"),
    FINISH.replace("Corner: fast", "Corner: default"),
    FINISH.replace("worst slack max 75.94", "worst slack max 70.00"),
])
def test_a_garbled_timing_report_fails(garbled):
    with pytest.raises(flow_report.ReportError):
        flow_report.timing(garbled)


def test_a_report_of_one_corner_fails():
    with pytest.raises(flow_report.ReportError, match="corners"):
        flow_report.timing(FINISH.replace("Corner: fast", "Corner: slow"))
    with pytest.raises(flow_report.ReportError, match="corners"):
        flow_report.timing(FINISH.replace("Corner: slow", "Corner: fast"))


def test_garbled_drc_reports_fail():
    with pytest.raises(flow_report.ReportError):
        flow_report.route_violations("  violation type: Short\n    srcs: net16\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.klayout_violations("<report-database><items>", "sar")
    with pytest.raises(flow_report.ReportError):
        flow_report.klayout_violations((CASES / "6_drc.lyrdb").read_text(), "other_top")
