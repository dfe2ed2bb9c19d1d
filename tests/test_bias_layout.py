import json
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "akeno_bias.gds"
GRID_UM = 0.005

sys.path.insert(0, str(ROOT / "layout"))
import pcells  # noqa: E402


def region(layout, top, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


@pytest.fixture(scope="module")
def fingers():
    """The row that holds xmb1 and xmb2, as (x, width, left strip, gate, right strip) from left to right."""
    if not GDS.is_file():
        pytest.fail(f"{GDS} is missing; layout/akeno_bias.py writes it")
    layout = db.Layout()
    layout.read(str(GDS))
    top = layout.top_cell()
    active, poly, cont, nwell = (region(layout, top, *layer) for layer in ((1, 0), (5, 0), (6, 0), (31, 0)))

    # nets of gates and strips through contacts, Metal1, Via1 and Metal2, named by the ports' texts
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = [extractor.make_layer(layout.layer(*number), name) for name, number in
              (("poly", (5, 0)), ("cont", (6, 0)), ("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)))]
    for lower, upper in zip(layers, layers[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(layers[-1])
    for metal, text in ((layers[2], (8, 25)), (layers[4], (10, 25))):
        extractor.connect(metal, extractor.make_text_layer(layout.layer(*text), f"text_{text[0]}"))
    extractor.extract_netlist()

    def net(layer, box):
        found = extractor.probe_net(layers[layer], box.center())
        return found.name if found else None

    rows = []
    for area in (active - nwell).each_merged():
        shape = db.Region(area)
        gates = sorted((shape & poly).each(), key=lambda gate: gate.bbox().left)
        strips = sorted((shape - poly).each(), key=lambda strip: strip.bbox().left)
        if not gates or len(strips) != len(gates) + 1:
            continue
        nets = [net(1, next((cont & db.Region(strip)).each()).bbox()) for strip in strips]
        row = [(gate.bbox().center().x * layout.dbu, gate.bbox().height() * layout.dbu, nets[index], net(0, gate.bbox()),
                nets[index + 1]) for index, gate in enumerate(gates)]
        if any(finger[3] == "IBIAS" for finger in row) and "VBP" in nets:
            rows.append(row)
    assert len(rows) == 1, f"{len(rows)} diffusions hold the mirror"
    return rows[0]


def owner(finger):
    """dummy, xmb1 or xmb2 by the nets round one finger, None for anything else."""
    _, _, left, gate, right = finger
    if left == gate == right:
        return "dummy"
    if gate == "IBIAS" and "AVSS" in (left, right):
        return {"IBIAS": "xmb1", "VBP": "xmb2"}.get(right if left == "AVSS" else left)
    return None


def test_mirror_is_one_diffusion_with_shorted_dummies_at_its_ends(fingers):
    sizes = pcells.sizes("akeno_bias")
    owners = [owner(finger) for finger in fingers]
    assert owners[0] == owners[-1] == "dummy", owners
    inner = owners[1:-1]
    assert "dummy" not in inner and None not in inner, owners
    assert inner.count("xmb1") == sizes["xmb1"]["ng"] and inner.count("xmb2") == sizes["xmb2"]["ng"], owners
    assert inner == inner[::-1], owners


def test_mirror_centroids_coincide_as_drawn(fingers):
    centres = {}
    for device in ("xmb1", "xmb2"):
        picked = [finger[:2] for finger in fingers if owner(finger) == device]
        centres[device] = sum(x * width for x, width in picked) / sum(width for _, width in picked)
    dx = centres["xmb1"] - centres["xmb2"]
    assert abs(dx) < GRID_UM, f"centroids {dx:.3f} um apart"
    recorded = json.loads(GDS.with_suffix(".centroids.json").read_text())["xmb1/xmb2"]
    assert abs(recorded[0] - dx) < GRID_UM
