import importlib.util
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "akeno_clamp.gds"

spec = importlib.util.spec_from_file_location("akeno_clamp", ROOT / "layout" / "akeno_clamp.py")
clamp = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clamp)

# via counts as layout/akeno_clamp.py prints them
VIAS = {"PAD to AVDD through the pmos": 319, "PAD to AVSS through the nmos": 319}
NMOS_ONLY = (("PAD to AVSS through the nmos", "AVSS", False),)


def layout_of(path):
    if not path.is_file():
        pytest.fail(f"{path} is missing; layout/akeno_clamp.py writes it")
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def region(layout, top, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


# discharge metal

def test_discharge_paths_hold_ten_um():
    found = {path["name"]: path for path in clamp.discharge_paths(GDS)}
    assert set(found) == set(VIAS)
    for name, path in found.items():
        assert path["cut_um"] >= clamp.CUT_MIN_UM, f"{name}: {path['cut_um']:.2f} um"
        assert path["vias"] == VIAS[name], name


def write(path, shapes, texts):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(path.stem)
    for (layer, datatype), box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    for (layer, datatype), text, x, y in texts:
        top.shapes(layout.layer(layer, datatype)).insert(db.DText(text, x, y))
    layout.write(str(path))
    return path


def known_case(source_width=0.8, rail_height=2.0, drain_vias=2, source_strap=False):
    """One nmos finger: source on Metal1 down to the AVSS rail, drain up through vias to a Metal2 plate with PAD."""
    shapes = [
        ((8, 0), (0, 0, 20, rail_height)), ((8, 2), (0, 0, 20, rail_height)),
        ((1, 0), (0, 10, 3, 12)), ((5, 0), (1.2, 9.8, 1.8, 12.2)),
        ((6, 0), (0.52, 10.92, 0.68, 11.08)), ((6, 0), (2.32, 10.92, 2.48, 11.08)),
        ((8, 0), (0.2, 0.2, 0.2 + source_width, 11.5)),
        ((8, 0), (2.0, 10.5, 2.8, 11.9)), ((10, 0), (2.0, 10.5, 20, 13.5)),
        ((10, 2), (15, 10.5, 16, 13.5)),
    ]
    for index in range(drain_vias):
        y = 10.6 + 0.41 * index
        shapes.append(((19, 0), (2.3, y, 2.49, y + 0.19)))
    if source_strap:
        shapes.append(((10, 0), (0.2, 0.2, 0.8, 11.3)))
        for y in (0.4, 11.0):
            shapes.append(((19, 0), (0.505, y - 0.095, 0.695, y + 0.095)))
    return shapes, [((8, 25), "AVSS", 10, rail_height / 2), ((10, 25), "PAD", 15.5, 12)]


@pytest.mark.parametrize("settings, cut_um, vias", [
    ({}, 0.8, 2),
    ({"rail_height": 0.5}, 0.5, 2),
    ({"drain_vias": 3}, 0.8, 3),
    ({"source_strap": True}, 1.4, 2),
], ids=["source", "rail", "vias", "both_metals"])
def test_discharge_known_answer(settings, cut_um, vias, tmp_path):
    shapes, texts = known_case(**settings)
    path = write(tmp_path / "case.gds", shapes, texts)
    (found,) = clamp.discharge_paths(path, NMOS_ONLY)
    assert found["cut_um"] == pytest.approx(cut_um, abs=0.001)
    assert found["vias"] == vias


def test_discharge_needs_its_pins(tmp_path):
    shapes, texts = known_case()
    path = write(tmp_path / "case.gds", shapes, texts[:1])
    with pytest.raises(ValueError, match="PAD"):
        clamp.discharge_paths(path, NMOS_ONLY)


# guard rings

def nets(layout, top):
    """Metal nets named by the top cell's texts."""
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extractor.make_layer(layout.layer(*number), name)
              for name, number in (("metal1", (8, 0)), ("via1", (19, 0)), ("metal2", (10, 0)))}
    for name in layers:
        extractor.connect(layers[name])
    extractor.connect(layers["metal1"], layers["via1"])
    extractor.connect(layers["via1"], layers["metal2"])
    for metal, text in (("metal1", (8, 25)), ("metal2", (10, 25))):
        label = extractor.make_text_layer(layout.layer(*text), f"{metal}_text")
        extractor.connect(layers[metal], label)
    extractor.extract_netlist()
    return extractor, layers["metal1"]


def rings_round(taps, device):
    """Merged tap polygons with a hole that holds the device's active."""
    box = device.bbox()
    found = []
    for polygon in taps.each_merged():
        for hole in range(polygon.holes()):
            inside = db.Polygon(list(polygon.each_point_hole(hole)))
            if inside.bbox().contains(box.p1) and inside.bbox().contains(box.p2):
                found.append(polygon)
    return found


@pytest.fixture(scope="module")
def drawn():
    layout, top = layout_of(GDS)
    shapes = {name: region(layout, top, *number) for name, number in
              (("active", (1, 0)), ("poly", (5, 0)), ("cont", (6, 0)), ("metal1", (8, 0)), ("psd", (14, 0)),
               ("nwell", (31, 0)), ("nbulay", (32, 0)))}
    extractor, metal1 = nets(layout, top)
    return layout, shapes, extractor, metal1


@pytest.mark.parametrize("in_well, inner, outer", [(False, ("ptap", "AVSS"), ("ntap", "AVDD")),
                                                   (True, ("ntap", "AVDD"), ("ptap", "AVSS"))],
                         ids=["nmos", "pmos"])
def test_primary_device_has_two_closed_rings(drawn, in_well, inner, outer):
    layout, shapes, extractor, metal1 = drawn
    device = clamp.widest_device(shapes["active"], shapes["poly"], shapes["nwell"], in_well)
    taps = {"ptap": (shapes["active"] & shapes["psd"]) - shapes["nwell"],
            "ntap": (shapes["active"] & shapes["nwell"]) - shapes["psd"]}

    found = {}
    for kind, net in (inner, outer):
        rings = rings_round(taps[kind], device)
        assert len(rings) == 1, f"{len(rings)} closed {kind} rings round the device"
        ring = db.Region(rings[0])
        assert rings_round((shapes["cont"] & ring).sized(300), device), f"the {kind} ring's contacts leave a gap"
        assert rings_round(shapes["metal1"] & ring, device), f"the {kind} ring's Metal1 leaves a gap"
        point = next((shapes["cont"] & ring).each()).bbox().center()
        assert extractor.probe_net(metal1, point).name == net, f"the {kind} ring is not on {net}"
        found[kind] = rings[0]

    # the outer ring holds the inner one
    outer_ring, inner_box = found[outer[0]], found[inner[0]].bbox()
    holes = [db.Polygon(list(outer_ring.each_point_hole(hole))).bbox() for hole in range(outer_ring.holes())]
    assert any(hole.contains(inner_box.p1) and hole.contains(inner_box.p2) for hole in holes)


def test_ntap_rings_keep_the_kit_rules(drawn):
    layout, shapes, _, _ = drawn
    ntap = (shapes["active"] & shapes["nwell"]) - shapes["psd"]
    for polygon in ntap.each_merged():
        if polygon.holes():
            box = polygon.bbox()
            hole = db.Polygon(list(polygon.each_point_hole(0))).bbox()
            assert box.width() - hole.width() == 2000 and box.height() - hole.height() == 2000, box
    assert (shapes["nbulay"].sized(1000) - shapes["nwell"]).is_empty(), "nBuLay less than 1 um inside NWell"
