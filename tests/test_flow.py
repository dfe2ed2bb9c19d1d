import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SPEC = importlib.util.spec_from_file_location("flow_run", ROOT / "flow" / "run.py")
flow = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(flow)
LABELS_SPEC = importlib.util.spec_from_file_location("pin_labels", ROOT / "flow" / "pin_labels.py")
labels = importlib.util.module_from_spec(LABELS_SPEC)
LABELS_SPEC.loader.exec_module(labels)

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


# floorplan

def config_values():
    values = {}
    for line in (ROOT / "flow" / "config.mk").read_text().splitlines():
        match = re.fullmatch(r"export (\w+) = (.*)", line.strip())
        if match:
            values[match[1]] = match[2]
    return values


def test_core_is_whole_rows_and_sites_inside_the_die():
    values = config_values()
    die = [float(value) for value in values["DIE_AREA"].split()]
    core = [float(value) for value in values["CORE_AREA"].split()]
    assert die[0] == die[1] == 0
    assert die[0] < core[0] < core[2] < die[2] and die[1] < core[1] < core[3] < die[3]
    for value in (core[0], core[2]):
        assert round(value / 0.48, 6).is_integer()
    for value in (core[1], core[3]):
        assert round(value / 3.78, 6).is_integer()


def test_metal5_is_left_to_the_straps():
    values = config_values()
    assert values["MAX_ROUTING_LAYER"] == "Metal4"
    assert values["PDN_TCL"].endswith("/pdn.tcl") and values["IO_CONSTRAINTS"].endswith("/pins.tcl")


# pin labels of the routed GDS

PINS = [("CLK", 10, (5180, 52200, 5380, 52920)), ("SEL[0]", 10, (36380, 52200, 36580, 52920)),
        ("S[3]", 30, (0, 15860, 720, 16060)), ("VDD", 67, (8600, 3560, 10600, 49360)),
        ("VDD", 67, (37400, 3560, 39400, 49360)), ("VSS", 67, (23000, 3560, 25000, 49360))]
SMALL_PORTS = ["CLK", "SEL0", "S3", "VDD", "VSS"]


def flow_layout(pins=PINS):
    """Pins as the flow writes them: named boxes on datatype 2, one text on datatype 25 for each net."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("akeno_ctrl")
    named = set()
    for name, layer, box in pins:
        shape = top.shapes(layout.layer(layer, 2)).insert(db.Box(*box))
        shape.set_property(1, name)
        top.shapes(layout.layer(layer, 0)).insert(db.Box(*box))
        if name not in named:
            named.add(name)
            top.shapes(layout.layer(layer, 25)).insert(db.Text(name, db.Trans(db.Box(*box).center())))
    return layout


def texts(layout):
    top = layout.top_cell()
    found = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each():
            if shape.is_text():
                found.append((shape.text_string, info.layer, info.datatype, shape.text_pos.x, shape.text_pos.y))
    return sorted(found)


def test_every_pin_shape_gets_its_port_label():
    layout = flow_layout()
    labels.relabel(layout, SMALL_PORTS)
    assert texts(layout) == [("CLK", 10, 25, 5280, 52560), ("S3", 30, 25, 360, 15960),
                             ("SEL0", 10, 25, 36480, 52560), ("VDD", 67, 25, 9600, 26460),
                             ("VDD", 67, 25, 38400, 26460), ("VSS", 67, 25, 24000, 26460)]
    top = layout.top_cell()
    names = sorted(shape.property(1) for shape in top.shapes(layout.layer(10, 2)).each())
    assert names == ["CLK", "SEL0"]


@pytest.mark.parametrize("name, port", [("S[0]", "S0"), ("SEL[1]", "SEL1"), ("RST_N", "RST_N"), ("PDB", "PDB"),
                                        ("PHASE", "PHASE"), ("PH", "PH")])
def test_port_names(name, port):
    assert labels.port_name(name) == port


def test_missing_port_fails():
    with pytest.raises(labels.LabelError, match="no pin shape for RDY"):
        labels.relabel(flow_layout(), SMALL_PORTS + ["RDY"])


def test_pin_that_is_no_port_fails():
    with pytest.raises(labels.LabelError, match="not ports"):
        labels.relabel(flow_layout(PINS + [("TEST", 30, (0, 100, 720, 300))]), SMALL_PORTS)


def test_unnamed_pin_shape_fails():
    layout = flow_layout()
    layout.top_cell().shapes(layout.layer(30, 2)).insert(db.Box(0, 100, 720, 300))
    with pytest.raises(labels.LabelError, match="no name"):
        labels.relabel(layout, SMALL_PORTS)


def test_two_top_cells_fail():
    layout = flow_layout()
    layout.create_cell("stray")
    with pytest.raises(labels.LabelError, match="one top cell"):
        labels.relabel(layout, SMALL_PORTS)


# pins against the RTL's ports

def rtl_port_bits():
    text = (ROOT / "rtl" / "akeno_ctrl.sv").read_text()
    bits = []
    for width, name in re.findall(r"(?m)^\s*(?:input|output)\s+logic\s+(?:\[(\d+):0\]\s+)?(\w+)", text):
        bits += [f"{name}[{k}]" for k in range(int(width) + 1)] if width else [name]
    return bits


def placed_pins():
    text = (ROOT / "flow" / "pins.tcl").read_text()
    return {side: re.search(rf"(?m)^set {side}_pins \{{(.*)\}}$", text)[1].split() for side in ("top", "left")}


def test_every_port_is_placed_once():
    pins = placed_pins()
    assert sorted(pins["top"] + pins["left"]) == sorted(rtl_port_bits())
    assert "PHASE" in rtl_port_bits() and "PH" in rtl_port_bits()


def test_phase_pins_sit_beside_their_neighbours():
    pins = placed_pins()
    assert pins["top"][-3:] == ["SEL[1]", "PHASE", "RDY"]
    assert pins["left"][-2:] == ["PDB", "PH"]


def test_labels_name_every_port():
    assert sorted(labels.PORTS) == sorted([labels.port_name(bit) for bit in rtl_port_bits()] + ["VDD", "VSS"])


def test_controller_spice_names_every_port():
    ports = re.search(r'gate_spice\.py build/ctrl/akeno_ctrl_routed\.v[^\n]*\\\n\s*--ports "([^"]+)"',
                      (ROOT / "Makefile").read_text())[1].split()
    assert sorted(ports) == sorted(labels.port_name(bit) for bit in rtl_port_bits())
