# ----------------------------------------------------------------------------
# test_flow.py    report readers of the controller's flow
# ----------------------------------------------------------------------------
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CORNER_LOG = (CASES / "flow_corner.log").read_text()
ROUTE_DRC = (CASES / "flow_route_drc.rpt").read_text()
ROUTE_LOG = (CASES / "flow_route.log").read_text()


def paths(text):
    """The report split at each Startpoint, so paths can be reordered."""
    blocks = text.split("Startpoint:")
    return [blocks[0]] + ["Startpoint:" + block for block in blocks[1:]]


# ============================================================================
# Timing
# ============================================================================

def test_sections_of_a_corner_log():
    parts = flow_report.sections(CORNER_LOG)
    assert parts["checks"].strip() == ""
    assert parts["setup"].count("Startpoint:") == 2
    assert parts["hold"].count("Startpoint:") == 1


def test_log_cut_before_its_end_fails():
    with pytest.raises(ReportError, match="power is missing"):
        flow_report.sections(CORNER_LOG.split("==== power")[0])


def test_worst_setup_in_both_orders():
    setup = flow_report.sections(CORNER_LOG)["setup"]
    head, recovery, data = paths(setup)
    assert flow_report.worst_slack(setup) == pytest.approx(48.68)
    assert flow_report.worst_slack(head + data + recovery) == pytest.approx(48.68)


def test_hold_known_answer():
    hold = flow_report.sections(CORNER_LOG)["hold"]
    assert flow_report.worst_slack(hold) == pytest.approx(0.12)


def test_negative_slack_keeps_its_sign():
    violated = (CASES / "flow_hold_violated.rpt").read_text()
    hold = flow_report.sections(CORNER_LOG)["hold"]
    assert flow_report.worst_slack(violated) == pytest.approx(-0.07)
    assert flow_report.worst_slack(hold + violated) == pytest.approx(-0.07)
    assert flow_report.worst_slack(violated + hold) == pytest.approx(-0.07)


@pytest.mark.parametrize("text", [
    "",
    "No paths found.\n",
    "            0.1200   slack (VIOLATED)\n",
    "           -0.1200   slack (MET)\n",
    "            0.12x0   slack (MET)\n",
    "            INF      slack (MET)\n",
])
def test_garbled_timing_report_fails(text):
    with pytest.raises(ReportError):
        flow_report.worst_slack(text)


def test_five_percent_derates_in_report_and_sdc():
    script = flow_report.TCL.format(odb="a.odb", spef="a.spef", liberty="a.lib", sdc="a.sdc",
                                    early=flow_report.DERATE_EARLY, late=flow_report.DERATE_LATE,
                                    mark=flow_report.MARK)
    sdc = flow_report.SDC.read_text()
    for text in (script, sdc):
        assert re.search(r"set_timing_derate -early 0\.95\s", text)
        assert re.search(r"set_timing_derate -late\s+1\.05\s", text)


def test_worst_of_four_in_both_orders():
    slacks = {("slow", "setup"): 48.7, ("slow", "hold"): 0.37, ("fast", "setup"): 49.4, ("fast", "hold"): -0.05}
    assert flow_report.worst_of(slacks) == pytest.approx(-0.05)
    assert flow_report.worst_of(dict(reversed(list(slacks.items())))) == pytest.approx(-0.05)
    with pytest.raises(ReportError):
        flow_report.worst_of({})


def test_check_setup_complaint_fails():
    flow_report.check_setup("\n  \n")
    with pytest.raises(ReportError, match="unconstrained"):
        flow_report.check_setup("Warning: There are 2 unconstrained endpoints.\n")


# ============================================================================
# Area and power
# ============================================================================

def test_area_and_power_known_answers():
    parts = flow_report.sections(CORNER_LOG)
    assert flow_report.design_area(parts["area"]) == pytest.approx(2117)
    assert flow_report.total_power_uw(parts["power"]) == pytest.approx(14.095)


def test_missing_area_or_power_fails():
    with pytest.raises(ReportError):
        flow_report.design_area("Design area um^2\n")
    with pytest.raises(ReportError):
        flow_report.total_power_uw("Total                1.2120e-05 1.8560e-06\n")


def test_liberty_condition(tmp_path):
    liberty = tmp_path / "cells.lib"
    liberty.write_text("library (cells) {\n  nom_temperature : 125;\n  nom_voltage : 1.08;\n")
    assert flow_report.liberty_condition(liberty) == (pytest.approx(1.08), pytest.approx(125))
    liberty.write_text("library (cells) {\n")
    with pytest.raises(ReportError):
        flow_report.liberty_condition(liberty)


# ============================================================================
# Router
# ============================================================================

def test_route_violations_known_answer():
    assert flow_report.route_violations(ROUTE_DRC) == 3
    assert flow_report.route_violations("") == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        flow_report.route_violations(ROUTE_DRC + "total violations 7\n")
    with pytest.raises(ReportError):
        flow_report.route_violations("\tsrcs: net:_034_\n")


def test_router_log_gives_its_last_count():
    assert flow_report.router_log_violations(ROUTE_LOG) == 3
    with pytest.raises(ReportError):
        flow_report.router_log_violations("[INFO DRT-0198] Complete detail routing.\n")


# ============================================================================
# Script
# ============================================================================

def work_folder(tmp_path, drc, log):
    reports = tmp_path / "reports" / "ihp-sg13g2" / "sirten_cal" / "base"
    logs = tmp_path / "logs" / "ihp-sg13g2" / "sirten_cal" / "base"
    reports.mkdir(parents=True)
    logs.mkdir(parents=True)
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)
    (logs / "5_2_route.log").write_text(log)
    return tmp_path


def run_script(work):
    return subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_report.py"), str(work)],
                          capture_output=True, text=True, timeout=60)


def test_script_fails_without_drc_report(tmp_path):
    run = run_script(work_folder(tmp_path, None, ROUTE_LOG))
    assert run.returncode != 0
    assert "5_route_drc.rpt is missing" in run.stderr
    assert "=" not in run.stdout


def test_script_fails_when_report_and_log_disagree(tmp_path):
    run = run_script(work_folder(tmp_path, "", ROUTE_LOG))
    assert run.returncode != 0
    assert "router log 3" in run.stderr
    assert "=" not in run.stdout


def test_script_fails_without_routed_design(tmp_path):
    run = run_script(work_folder(tmp_path, ROUTE_DRC, ROUTE_LOG))
    assert run.returncode != 0
    assert "6_final" in run.stderr or "FLOW_HOME" in run.stderr
    assert "=" not in run.stdout
