# ----------------------------------------------------------------------------
# test_flow.py
# Reading the stock flow's reports of core_load
# ----------------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "digital"))

import flow_report
from flow_report import ReportError, check_derate, figures, read_slack, read_violations

CASES = Path(__file__).resolve().parent / "cases"
STAGE = flow_report.STAGE_DIR


def case(name):
    return (CASES / name).read_text()


@pytest.fixture
def work(tmp_path):
    """A copy of a clean run's reports, free to be broken."""
    copy = tmp_path / "flow"
    shutil.copytree(CASES / "flow", copy)
    return copy


# ----------------------------------------------------------------------------
# Known reports
# ----------------------------------------------------------------------------

def test_clean_run_figures(work):
    result, slack = figures(work)
    assert result == {"violations": 0, "slack_slow_ns": 2.3257, "slack_fast_ns": 0.1645}
    assert slack["slow", "setup"] == 16.9204
    assert slack["fast", "hold"] == 0.1645


def test_last_router_pass_is_counted():
    violations = read_violations(case("flow_route_violation.log"),
                                 case("flow_route_violation_drc.rpt"))
    assert violations == 1


def test_negative_slack_stays_negative():
    slack = read_slack(case("flow_slack_negative.rpt"))
    assert slack["slow", "setup"] == -4.1510
    assert slack["fast", "setup"] == 0.5746


def test_negative_slack_sets_the_corner_figure(work):
    shutil.copy(CASES / "flow_slack_negative.rpt", work / "reports" / STAGE / "6_corner_slack.rpt")
    result, _ = figures(work)
    assert result["slack_slow_ns"] == -4.1510
    assert result["slack_fast_ns"] == 0.1645


def test_main_prints_the_figures(work, monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["flow_report.py", str(work)])
    assert flow_report.main() == 0
    lines = capsys.readouterr().out.splitlines()
    assert "violations = 0" in lines
    assert "slack_slow_ns = 2.3257" in lines
    assert "slack_fast_ns = 0.1645" in lines


# ----------------------------------------------------------------------------
# Missing reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("report", ["logs/{}/5_2_route.log", "reports/{}/5_route_drc.rpt",
                                    "results/{}/6_final.sdc", "reports/{}/6_corner_slack.rpt"])
def test_missing_report_fails(work, monkeypatch, capsys, report):
    (work / report.format(STAGE)).unlink()
    with pytest.raises(ReportError, match="missing report"):
        figures(work)
    monkeypatch.setattr(sys, "argv", ["flow_report.py", str(work)])
    assert flow_report.main() == 1
    assert "missing report" in capsys.readouterr().err


def test_missing_work_folder_fails(tmp_path):
    with pytest.raises(ReportError, match="missing report"):
        figures(tmp_path / "absent")


# ----------------------------------------------------------------------------
# Broken route reports
# ----------------------------------------------------------------------------

def test_unfinished_route_fails():
    text = case("flow_route_violation.log").replace("Complete detail routing.", "")
    with pytest.raises(ReportError, match="end of detailed routing"):
        read_violations(text, case("flow_route_violation_drc.rpt"))


def test_route_log_without_count_fails():
    text = case("flow_route_violation.log").replace("Number of violations", "Number of faults")
    with pytest.raises(ReportError, match="no violation count"):
        read_violations(text, case("flow_route_violation_drc.rpt"))


def test_count_against_an_empty_drc_report_fails():
    with pytest.raises(ReportError, match="disagrees"):
        read_violations(case("flow_route_violation.log"), "")


def test_clean_count_against_a_drc_report_fails(work):
    text = (work / "logs" / STAGE / "5_2_route.log").read_text()
    with pytest.raises(ReportError, match="disagrees"):
        read_violations(text, case("flow_route_violation_drc.rpt"))


# ----------------------------------------------------------------------------
# Broken slack reports
# ----------------------------------------------------------------------------

def test_garbled_slack_fails():
    with pytest.raises(ReportError, match="slow hold slack reads '2.3z57'"):
        read_slack(case("flow_slack_garbled.rpt"))


def test_missing_corner_row_fails():
    text = "\n".join(line for line in case("flow_slack_negative.rpt").splitlines()
                     if not line.startswith("fast     hold"))
    with pytest.raises(ReportError, match="lacks fast hold"):
        read_slack(text)


def test_repeated_row_fails():
    text = case("flow_slack_negative.rpt")
    text += text.splitlines()[1] + "\n"
    with pytest.raises(ReportError, match="reported twice"):
        read_slack(text)


def test_headless_slack_report_fails():
    text = "\n".join(case("flow_slack_negative.rpt").splitlines()[1:])
    with pytest.raises(ReportError, match="no header"):
        read_slack(text)


def test_not_a_number_slack_fails():
    text = case("flow_slack_negative.rpt").replace("-4.1510", "nan")
    with pytest.raises(ReportError, match="slow setup slack is nan"):
        read_slack(text)


# ----------------------------------------------------------------------------
# Derate
# ----------------------------------------------------------------------------

def test_final_sdc_derate_is_accepted(work):
    check_derate((work / "results" / STAGE / "6_final.sdc").read_text())


def test_missing_late_derate_fails(work):
    sdc = (work / "results" / STAGE / "6_final.sdc").read_text()
    sdc = sdc.replace("set_timing_derate -late 1.0500\n", "")
    with pytest.raises(ReportError, match="no late derate on cell_delay"):
        check_derate(sdc)


def test_weak_early_derate_fails(work):
    sdc = (work / "results" / STAGE / "6_final.sdc").read_text()
    sdc = sdc.replace("set_timing_derate -early 0.9500", "set_timing_derate -early 0.9750")
    with pytest.raises(ReportError, match="early derate on cell_delay is 0.975"):
        check_derate(sdc)


def test_cell_derate_alone_fails():
    sdc = "set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
    with pytest.raises(ReportError, match="no early derate on net_delay"):
        check_derate(sdc)
