import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

SPEC = importlib.util.spec_from_file_location("integrate", ROOT / "flow" / "integrate.py")
integrate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(integrate)


def test_open_and_misplaced_pins_are_counted():
    # SEL1 reaches no shape, RDY has no net, AVSS sits on DVDD
    text = (CASES / "integration_pins.txt").read_text()
    assert integrate.parse_pins(text) == ["SEL1", "RDY", "AVSS"]


def test_a_connected_macro_has_no_open_pin():
    text = (CASES / "integration_pins.txt").read_text()
    text = text.replace("SEL1 select_q\\[1\\] 0", "SEL1 select_q\\[1\\] 1")
    text = text.replace("RDY - 0", "RDY ready 1").replace("AVSS DVDD 4", "AVSS VSS 4")
    assert integrate.parse_pins(text) == []


def test_a_missing_pin_line_fails():
    text = "\n".join(line for line in (CASES / "integration_pins.txt").read_text().splitlines()
                     if not line.startswith("pin OUT "))
    with pytest.raises(integrate.FlowError, match="pins listed"):
        integrate.parse_pins(text)


def test_another_master_fails():
    text = (CASES / "integration_pins.txt").read_text().replace("macro akeno", "macro akeno_ctrl")
    with pytest.raises(integrate.FlowError, match="not akeno"):
        integrate.parse_pins(text)


def test_slacks_of_both_kinds():
    text = (CASES / "integration_checks.txt").read_text()
    slacks = integrate.parse_slacks(text)
    assert slacks["fast", "min"] == pytest.approx(-0.012)
    assert slacks["slow", "max"] == pytest.approx(39.046)
    through = integrate.parse_slacks(text, "macro_slack")
    assert through["fast", "min"] == pytest.approx(0.2974)


def test_a_missing_slack_fails():
    text = "\n".join(line for line in (CASES / "integration_checks.txt").read_text().splitlines()
                     if not line.startswith("slack fast min"))
    with pytest.raises(integrate.FlowError, match="no slack line for fast min"):
        integrate.parse_slacks(text)

