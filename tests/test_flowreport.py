import json
import os
import pathlib
import subprocess
import sys

import pytest

from skirttrim.flowreport import FlowError, route_violations, setup_findings, worst, worst_slack

CASES = pathlib.Path(__file__).parent / "cases/flow"


def metrics(folder, count):
    path = folder / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": count}))
    return path


# worst slack

def test_timing_log_gives_both_slacks():
    text = (CASES / "timing_log_good.txt").read_text()
    assert worst_slack(text, "max") == pytest.approx(0.2629)
    assert worst_slack(text, "min") == pytest.approx(-0.0744)
    assert setup_findings(text) == []


@pytest.mark.parametrize("text", [
    "",
    "worst slack max 1.0\nworst slack max 2.0\n",
    "worst slack max INF\n",
    "worst slack max abc\n",
    "worst slack min 0.3\n",
])
def test_missing_repeated_or_garbled_setup_slack_fails(text):
    with pytest.raises(FlowError):
        worst_slack(text, "max")


def test_unknown_side_fails():
    with pytest.raises(FlowError):
        worst_slack("worst slack max 1.0\n", "setup")


def test_worst_is_the_least_in_either_order():
    assert worst({"slow": -0.5, "fast": 0.25}) == -0.5
    assert worst({"slow": 0.25, "fast": -0.5}) == -0.5
    with pytest.raises(FlowError):
        worst({})


# check_setup

def test_check_setup_findings_are_returned():
    text = "check_setup begin\nWarning: There are 2 unconstrained endpoints.\n  code[0]\ncheck_setup end\n"
    assert setup_findings(text) == ["Warning: There are 2 unconstrained endpoints.", "  code[0]"]


def test_missing_check_setup_section_fails():
    with pytest.raises(FlowError):
        setup_findings("worst slack max 1.0\ncheck_setup begin\n")


# route violations

def test_router_report_lists_its_eight_violations(tmp_path):
    assert route_violations(CASES / "route_drc_eight.rpt", metrics(tmp_path, 8)) == 8


def test_empty_router_report_is_clean(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    assert route_violations(report, metrics(tmp_path, 0)) == 0


def test_report_and_router_count_that_disagree_fail(tmp_path):
    report = tmp_path / "5_route_drc.rpt"
    report.write_text("")
    with pytest.raises(FlowError):
        route_violations(report, metrics(tmp_path, 3))
    with pytest.raises(FlowError):
        route_violations(CASES / "route_drc_eight.rpt", metrics(tmp_path, 0))


def test_missing_or_garbled_router_report_fails(tmp_path):
    with pytest.raises(FlowError):
        route_violations(tmp_path / "absent.rpt", metrics(tmp_path, 0))
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("Metal Spacing on Metal2\n")
    with pytest.raises(FlowError):
        route_violations(garbled, metrics(tmp_path, 0))
    broken = tmp_path / "broken.json"
    broken.write_text("{\"detailedroute__route__wirelength\": 10}")
    with pytest.raises(FlowError):
        route_violations(CASES / "route_drc_eight.rpt", broken)


# the flow script itself

def test_flow_script_fails_without_a_flow(tmp_path):
    root = pathlib.Path(__file__).resolve().parent.parent
    env = dict(os.environ, FLOW_HOME=str(tmp_path / "noflow"), SIGNOFF_DIR=str(tmp_path / "run"))
    result = subprocess.run([sys.executable, str(root / "benches/trimflow.py")], env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert "setup_slack_ns" not in result.stdout
