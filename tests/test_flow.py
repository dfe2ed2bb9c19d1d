import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)

CHECKS = (CASES / "flow_checks.log").read_text()
ROUTE = (CASES / "flow_route.log").read_text()
DRC = (CASES / "flow_drc.rpt").read_text()


def swap_slacks(text, corner, first, second):
    return text.replace(f"slack {corner} max {first} ", f"slack {corner} max {second} ").replace(
        f"slack {corner} min {second} ", f"slack {corner} min {first} ")


# slacks

def test_slacks_of_the_real_run():
    assert flow.parse_slacks(CHECKS) == {"slow": pytest.approx(0.4052), "fast": pytest.approx(0.1664)}


def test_setup_below_hold_is_picked_too():
    text = swap_slacks(CHECKS, "slow", "29.1710", "0.4052")
    assert "slack slow max 0.4052 " in text and "slack slow min 29.1710 " in text
    assert flow.parse_slacks(text) == {"slow": pytest.approx(0.4052), "fast": pytest.approx(0.1664)}


def test_corners_are_not_mixed():
    text = CHECKS.replace("slack fast min 0.1664 ", "slack fast min 2.5000 ")
    assert flow.parse_slacks(text) == {"slow": pytest.approx(0.4052), "fast": pytest.approx(2.5)}


def test_negative_slack_keeps_its_sign():
    text = CHECKS.replace("slack slow max 29.1710 ", "slack slow max -1.2500 ")
    assert flow.parse_slacks(text)["slow"] == pytest.approx(-1.25)


@pytest.mark.parametrize("line", ["slack slow max 29.1710 RDY", "slack fast min 0.1664 S[1]"])
def test_missing_slack_line_raises(line):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(CHECKS.replace(line + "\n", ""))


def test_empty_output_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks("")


@pytest.mark.parametrize("garbled", ["slack slow max INF RDY", "slack slow max nan RDY",
                                     "slack slow max 29.17.10 RDY", "slack slow max RDY",
                                     "slack typical max 1.0000 RDY"])
def test_garbled_slack_line_raises(garbled):
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(CHECKS.replace("slack slow max 29.1710 RDY", garbled))


def test_repeated_slack_line_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_slacks(CHECKS + "slack fast max 1.0000 RDY\n")


# routing violations

def test_route_count_of_the_real_run():
    assert flow.parse_route_log(ROUTE) == 0


def test_route_count_is_the_last_iteration():
    # earlier iterations counted 41, 4 and 5
    text = ROUTE.replace("Number of violations = 0.", "Number of violations = 7.")
    assert flow.parse_route_log(text) == 7


def test_route_log_without_its_closing_line_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(ROUTE.replace("[INFO DRT-0198] Complete detail routing.", ""))


def test_route_log_without_a_count_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(re.sub(r"(?m)^\[INFO DRT-0199\].*\n", "", ROUTE))


def test_garbled_route_count_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_route_log(ROUTE.replace("Number of violations = 0.", "Number of violations = -0."))


def test_checker_report_count():
    assert flow.parse_drc_report(DRC) == 3


def test_empty_checker_report_is_clean():
    assert flow.parse_drc_report("") == 0


def test_checker_report_without_a_box_raises():
    first_box = next(line for line in DRC.splitlines() if "bbox" in line)
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(DRC.replace(first_box + "\n", "", 1))


def test_garbled_checker_report_raises():
    with pytest.raises(flow.FlowError):
        flow.parse_drc_report(DRC + "Segmentation fault\n")


# the script itself

def test_missing_flow_fails_without_figures(tmp_path):
    environment = dict(os.environ, FLOW_HOME=str(tmp_path / "nokit"), SIGNOFF_DIR=str(tmp_path / "work"))
    done = subprocess.run([sys.executable, str(ROOT / "flow" / "run.py")], capture_output=True, text=True,
                          env=environment, cwd=ROOT)
    assert done.returncode != 0
    assert "Makefile" in done.stderr
    assert not re.search(r"=\s*[-+]?\d", done.stdout)
