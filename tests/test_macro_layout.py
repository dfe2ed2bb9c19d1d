from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
MACRO = ROOT / "build" / "gds" / "akeno.gds"
MIM, METAL3, TOPMETAL1, TOPMETAL2 = 36, 30, 126, 134
SIGNALS = {"PAD0", "PAD1", "PAD2", "PAD3", "OUT", "IBIAS", "CLK", "RST_N", "EN", "SEL0", "SEL1", "PHASE", "RDY"}
SUPPLIES = {"AVDD", "AVSS", "DVDD"}


@pytest.fixture(scope="module")
def macro():
    if not MACRO.is_file():
        pytest.fail(f"{MACRO} is missing; run make views")
    library = gdstk.read_gds(str(MACRO))
    found = [cell for cell in library.cells if cell.name == "akeno"]
    if not found:
        pytest.fail("the GDS holds no cell akeno")
    return found[0]


def boxes(polygons):
    return [polygon.bounding_box() for polygon in polygons]


def overlap(a, b):
    (ax0, ay0), (ax1, ay1) = a
    (bx0, by0), (bx1, by1) = b
    return min(ax1, bx1) > max(ax0, bx0) and min(ay1, by1) > max(ay0, by0)


def test_supply_straps_clear_of_every_capacitor(macro):
    capacitors = boxes(macro.get_polygons(layer=MIM, datatype=0))
    assert capacitors, "no MIM found in the macro"
    for layer in (TOPMETAL1, TOPMETAL2):
        for strap in boxes(macro.get_polygons(layer=layer, datatype=0, depth=0)):
            hits = [cap for cap in capacitors if overlap(strap, cap)]
            assert not hits, f"a strap on layer {layer} at {strap} lies over a capacitor at {hits[0]}"


def test_ports_are_labelled_once_each(macro):
    names = [text.text for text in macro.labels if text.texttype == 25]
    assert set(names) == SIGNALS | SUPPLIES
    assert all(names.count(name) == 1 for name in SIGNALS)


def test_signal_pins_on_metal3_at_the_edges(macro):
    (x0, y0), (x1, y1) = macro.bounding_box()
    pins = boxes(macro.get_polygons(layer=METAL3, datatype=2, depth=0))
    for text in macro.labels:
        if text.text not in SIGNALS:
            continue
        assert text.layer == METAL3, f"{text.text} is not on Metal3"
        under = [pin for pin in pins if pin[0][0] <= text.origin[0] <= pin[1][0] and pin[0][1] <= text.origin[1] <= pin[1][1]]
        assert under, f"{text.text} has no Metal3 pin shape"
        (px0, py0), (px1, py1) = under[0]
        edges = (abs(px0 - x0), abs(px1 - x1), abs(py0 - y0), abs(py1 - y1))
        assert min(edges) < 1e-3, f"{text.text} does not reach an edge of the macro"


def test_supply_pins_on_topmetal2(macro):
    for text in macro.labels:
        if text.text in SUPPLIES:
            assert text.layer == TOPMETAL2, f"{text.text} is not on TopMetal2"
