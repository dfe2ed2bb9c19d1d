import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import rdy_paths  # noqa: E402

SPEC = importlib.util.spec_from_file_location("rdy_arcs", ROOT / "flow" / "rdy_arcs.py")
arcs = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(arcs)

CASES = ROOT / "tests" / "cases"
PINS = ["CLK", "SEL0"]
LOADS = [0.0, 0.05]


def lines(pins=PINS, sides=("min",), loads=LOADS):
    text = [f"path {pin} {side} {edge} {load} {0.3 + 0.1 * index:g} {0.02 + 0.1 * index:g}"
            for pin in pins for side in sides for edge in ("rise", "fall") for index, load in enumerate(loads)]
    return "\n".join(["Warning: a line sta prints", *text, "paths done"]) + "\n"


# the path script's output

def test_every_case_is_read():
    found = rdy_paths.parse(lines(), PINS, ("min",), LOADS)
    assert len(found) == 8
    assert found["SEL0", "min", "fall", 1] == pytest.approx((0.4, 0.12))


@pytest.mark.parametrize("old, new, message", [
    ("path SEL0 min fall 0.05 0.4 0.12\n", "", "have no path line"),
    ("path SEL0 min fall 0.05 0.4 0.12\n", "path SEL0 min fall 0.05 0.4\n", "unreadable"),
    ("path SEL0 min fall 0.05 0.4 0.12\n", "path SEL0 min fall 0.05 0.4 x\n", "unreadable"),
    ("path SEL0 min fall 0.05 0.4 0.12\n", "path SEL0 min fall 0.05 -0.4 0.12\n", "no positive"),
    ("path SEL0 min fall 0.05 0.4 0.12\n", "path SEL0 min fall 0.05 0.4 0.12\n" * 2, "two path lines"),
    ("path SEL0 min fall 0.05 0.4 0.12\n", "path SEL0 min fall 0.07 0.4 0.12\n", "no case"),
    ("paths done\n", "", "did not finish"),
])
def test_broken_output_raises(old, new, message):
    text = lines()
    assert old in text
    with pytest.raises(rdy_paths.PathError, match=message):
        rdy_paths.parse(text.replace(old, new), PINS, ("min",), LOADS)


def test_sta_takes_the_earliest_arc_for_min_and_the_latest_for_max(tmp_path):
    # each pin's known table, read at 0 and 50 fF beside RDY's own 1 fF: the first two loads of the table
    # and halfway between, where the two tables' values are 0.1 ns apart
    top = arcs.probe(tmp_path)
    found = rdy_paths.rdy_paths([CASES / "rdy_probe.lib"], top, arcs.PROBE, "CLK", ["SEL0", "SEL1", "PHASE"],
                                [0.0, 0.05], sides=("min", "max"))
    expected = {("CLK", "min", "rise"): (0.2, 0.3), ("CLK", "min", "fall"): (0.1, 0.2),
                ("CLK", "max", "rise"): (0.5, 0.6), ("CLK", "max", "fall"): (0.4, 0.5),
                ("SEL0", "min", "rise"): (0.3, 0.4), ("SEL1", "max", "fall"): (0.27, 0.37),
                ("PHASE", "min", "fall"): (0.29, 0.39)}
    for (pin, side, edge), values in expected.items():
        for index, value in enumerate(values):
            assert found[pin, side, edge, index][0] == pytest.approx(value, abs=1e-6), (pin, side, edge, index)


def test_missing_design_raises(tmp_path):
    with pytest.raises(rdy_paths.PathError, match="no file"):
        rdy_paths.rdy_paths([CASES / "rdy_probe.lib"], tmp_path / "none.v", arcs.PROBE, "CLK", ["SEL0"], [0.0])


# the row's loads and its worst case

def test_loads_are_the_table_halfway_and_even_ratios():
    loads = arcs.check_loads([0.001, 0.021, 0.101], 0.0005)
    assert len(loads) == arcs.SPREAD + 3
    for load in (0.0005, 0.0105, 0.0205, 0.0605, 0.1005):
        assert any(abs(found - load) < 1e-12 for found in loads)
    assert loads == sorted(loads)
    assert loads[1] / loads[0] == pytest.approx((0.1005 / 0.0005) ** (1 / (arcs.SPREAD - 1)))


def test_capacitance_beyond_the_first_load_raises():
    with pytest.raises(arcs.ArcError, match="capacitance"):
        arcs.check_loads([0.001, 0.101], 0.001)


def both(model_lead, other_lead):
    """Arrivals in which CLK rise leads by model_lead at the first load and SEL0 fall by other_lead at the second."""
    model, netlist = {}, {}
    for pin, port in (("CLK", "CLK"), ("SEL0", "SEL[0]"), ("SEL1", "SEL[1]"), ("PHASE", "PHASE")):
        for edge in ("rise", "fall"):
            for index in range(2):
                netlist[port, "min", edge, index] = (0.3, 0.02)
                model[pin, "min", edge, index] = (0.29, 0.02)
    model["CLK", "min", "rise", 0] = (0.3 + model_lead, 0.02)
    model["SEL0", "min", "fall", 1] = (0.3 + other_lead, 0.02)
    return model, netlist


@pytest.mark.parametrize("first, second, worst", [(0.2, 0.05, ("CLK", "rise", 0.0)),
                                                   (0.05, 0.2, ("SEL0", "fall", 0.05))])
def test_the_largest_lead_is_taken_in_either_order(first, second, worst):
    by_arc, found = arcs.worst_excess(*both(first, second), LOADS)
    assert found[0] == pytest.approx(max(first, second))
    assert found[1:4] == worst
    assert by_arc["PHASE", "rise"][0] == pytest.approx(-0.01)


def test_an_early_arc_gives_a_negative_lead():
    by_arc, found = arcs.worst_excess(*both(-0.02, -0.03), LOADS)
    assert found[0] == pytest.approx(-0.01)


def test_a_missing_arrival_raises():
    model, netlist = both(0.0, 0.0)
    del model["PHASE", "min", "fall", 1]
    with pytest.raises(arcs.ArcError, match="PHASE to RDY fall"):
        arcs.worst_excess(model, netlist, LOADS)


def test_cell_pins_hold_the_supplies():
    text = ('library (x) {\n  cell ("akeno") {\n    pg_pin (AVDD) {\n      pg_type : primary_power;\n    }\n'
            '    pin ("RDY") {\n      direction : output;\n    }\n    pin ("PAD0") {\n      direction : input;\n'
            '    }\n  }\n}\n')
    assert arcs.cell_pins(arcs.views.parse(text).group("cell", "akeno")) == {"AVDD", "RDY", "PAD0"}
