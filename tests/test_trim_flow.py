import os
import subprocess
import sys

import pytest

ROOT = os.path.join(os.path.dirname(__file__), "..")
sys.path.insert(0, os.path.join(ROOT, "flow"))
import trim_flow  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def slack_text(setup="12.5", hold="0.25", unit="1e-09"):
    return f"report lines\nsetup_slack = {setup}\nhold_slack = {hold}\ntime_unit = {unit}\n"


def test_slack_of_a_logged_session():
    with open(os.path.join(CASES, "trim_flow_slack.txt")) as log:
        setup, hold = trim_flow.read_slack(log.read())
    assert setup == pytest.approx(793.2678)
    assert hold == pytest.approx(-0.042)


def test_setup_and_hold_are_not_swapped():
    assert trim_flow.read_slack(slack_text("12.5", "0.25")) == (12.5, 0.25)
    assert trim_flow.read_slack(slack_text("0.25", "12.5")) == (0.25, 12.5)


def test_worst_slack_in_both_orders():
    assert trim_flow.worst([0.6717, 0.2175]) == 0.2175
    assert trim_flow.worst([0.2175, 0.6717]) == 0.2175
    assert trim_flow.worst([0.3, -0.1]) == -0.1
    with pytest.raises(trim_flow.FlowError):
        trim_flow.worst([])


@pytest.mark.parametrize("text", [
    "",
    slack_text().replace("hold_slack", "hold"),
    slack_text(hold="nan"),
    slack_text(setup="1e+30"),
    slack_text(unit="1e-12"),
    slack_text(setup="fast"),
    slack_text() + "setup_slack = 3.0\n",
])
def test_unreadable_slack_fails(text):
    with pytest.raises(trim_flow.FlowError):
        trim_flow.read_slack(text)


def test_route_violations_are_the_final_count():
    assert trim_flow.route_violations(os.path.join(CASES, "trim_flow_route.json")) == 3


@pytest.mark.parametrize("content", [None, "{not json", '{"detailedroute__route__drc_errors": "0"}',
                                     '{"detailedroute__route__drc_errors__iter:0": 0}',
                                     '{"detailedroute__route__drc_errors": -1}'])
def test_unreadable_route_metrics_fail(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    if content is not None:
        path.write_text(content)
    with pytest.raises(trim_flow.FlowError):
        trim_flow.route_violations(path)


def test_flow_variables():
    text = "RESULTS_DIR: /w/results\nLOG_DIR: /w/logs\nSLOW_LIB_FILES: /lib/ss.lib\n"
    found = trim_flow.flow_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert found == {"RESULTS_DIR": "/w/results", "SLOW_LIB_FILES": "/lib/ss.lib"}
    with pytest.raises(trim_flow.FlowError):
        trim_flow.flow_variables("RESULTS_DIR: \n", ["RESULTS_DIR"])


def test_script_fails_without_its_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "trim_flow.py")],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
