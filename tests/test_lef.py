import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parent.parent
LEF = ROOT / "build" / "views" / "akeno.lef"
GDS = ROOT / "build" / "gds" / "akeno.gds"

SPEC = importlib.util.spec_from_file_location("lef_writer", ROOT / "tools" / "lef.py")
lef = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(lef)

DIRECTIONS = {"in": "INPUT", "out": "OUTPUT", "supply": "INOUT"}


def read_lef(path):
    """Pins with direction, use and rectangles by layer, obstructions by layer, and the size."""
    pins, obstructions, size = {}, {}, None
    current, layer, section = None, None, None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "SIZE":
            size = (float(words[1]), float(words[3]))
        elif words[0] == "PIN":
            current, section = words[1], "pin"
            pins[current] = {"rects": {}}
        elif words[0] == "DIRECTION" and section == "pin":
            pins[current]["direction"] = words[1]
        elif words[0] == "USE" and section == "pin":
            pins[current]["use"] = words[1]
        elif words[0] == "OBS":
            section = "obs"
        elif words[0] == "LAYER":
            layer = words[1]
        elif words[0] == "RECT":
            rect = tuple(float(value) for value in words[1:5])
            target = pins[current]["rects"] if section == "pin" else obstructions
            target.setdefault(layer, []).append(rect)
    return pins, obstructions, size


def expand(name):
    """PAD0..PAD3, SEL[1:0] and 'SEL0, SEL1' as single pin names."""
    name = name.strip("` ")
    if ".." in name:
        first, last = name.split("..")
        stem = first.rstrip("0123456789")
        return [f"{stem}{index}" for index in range(int(first[len(stem):]), int(last[len(stem):]) + 1)]
    match = re.fullmatch(r"(\w+)\[(\d+):(\d+)\]", name)
    if match:
        high, low = int(match[2]), int(match[3])
        return [f"{match[1]}{index}" for index in range(low, high + 1)]
    return [part.strip() for part in name.split(",")]


def readme_ports():
    text = (ROOT / "README.md").read_text()
    table = text[text.index("## Ports"):]
    rows = {}
    for line in table.splitlines()[4:]:
        if not line.startswith("|"):
            break
        cells = [cell.strip() for cell in line.strip("|").split("|")]
        for name in expand(cells[0]):
            rows[name] = {"direction": cells[1], "domain": cells[2], "pin": cells[3]}
    return rows


def datasheet_ports():
    text = (ROOT / "doc" / "datasheet.rst").read_text()
    block = text[text.index("\nPorts\n-----"):]
    block = block[:block.index("\nOperating conditions")]
    entries = re.findall(r"^   \* - (.*)\n     - (.*)\n     -(.*)\n", block, re.M)
    rows = {}
    for name, direction, domain in entries[1:]:
        for single in expand(name):
            rows[single] = {"direction": direction.strip(), "domain": domain.strip()}
    return rows


@pytest.fixture(scope="module")
def abstract():
    if not LEF.is_file():
        pytest.fail(f"no {LEF}: make views writes it")
    return read_lef(LEF)


@pytest.mark.parametrize("source", [readme_ports, datasheet_ports])
def test_port_tables_match_lef(abstract, source):
    pins, _, _ = abstract
    rows = source()
    assert sorted(rows) == sorted(pins)
    for name, row in rows.items():
        assert DIRECTIONS[row["direction"]] == pins[name]["direction"], name
        use = pins[name]["use"]
        if row["domain"] == "analog":
            assert use == "ANALOG", name
        elif row["domain"] == "DVDD":
            assert use in ("SIGNAL", "CLOCK"), name
        else:
            assert row["direction"] == "supply" and use == ("GROUND" if name == "AVSS" else "POWER"), name


def test_readme_pin_layers_and_edges(abstract):
    pins, _, (width, height) = abstract
    for name, row in readme_ports().items():
        layers = set(pins[name]["rects"])
        named = {word for word in re.findall(r"\w+", row["pin"]) if word in lef.LAYERS}
        assert layers == named, name
        rects = [rect for group in pins[name]["rects"].values() for rect in group]
        edges = {"left edge": lambda r: r[0] == 0, "right edge": lambda r: r[2] == width,
                 "top edge": lambda r: r[3] == height, "across the macro": lambda r: r[0] == 0 and r[2] == width}
        for words, test in edges.items():
            if words in row["pin"]:
                assert any(test(rect) for rect in rects), (name, words)
        if row["pin"].startswith("two "):
            assert len(rects) == 2, name


def area(polygons):
    return sum(polygon.area() for polygon in polygons)


def test_obstructions_cover_the_macro_but_the_pins(abstract):
    pins, obstructions, (width, height) = abstract
    assert (width, height) == (317.1, 262.24)
    for layer in lef.WHOLE:
        blocked = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in obstructions[layer]]
        own = [gdstk.rectangle((x0, y0), (x1, y1)) for group in pins.values()
               for x0, y0, x1, y1 in group["rects"].get(layer, [])]
        windows = [gdstk.rectangle((x0 - lef.CLEARANCE, y0 - lef.CLEARANCE), (x1 + lef.CLEARANCE, y1 + lef.CLEARANCE))
                   for group in pins.values() for x0, y0, x1, y1 in group["rects"].get(layer, [])]
        whole = gdstk.rectangle((0, 0), (width, height))
        assert area(gdstk.boolean(whole, blocked + windows, "not")) < 1e-6, layer
        assert area(gdstk.boolean(blocked, own, "and")) < 1e-6, layer
    assert "TopMetal2" not in obstructions


def test_topmetal1_obstruction_is_the_drawn_metal(abstract):
    _, obstructions, _ = abstract
    cell = {cell.name: cell for cell in gdstk.read_gds(str(GDS)).cells}["akeno"]
    drawn = cell.get_polygons(layer=lef.LAYERS["TopMetal1"], datatype=0)
    written = [gdstk.rectangle((x0, y0), (x1, y1)) for x0, y0, x1, y1 in obstructions["TopMetal1"]]
    assert area(gdstk.boolean(drawn, written, "xor")) < 1e-3


def test_rectangles_of_a_ring():
    outer = gdstk.rectangle((0, 0), (10, 10))
    inner = gdstk.rectangle((3, 3), (7, 7))
    ring = gdstk.boolean(outer, inner, "not")
    rects = lef.rectangles(ring)
    assert sum((x1 - x0) * (y1 - y0) for x0, y0, x1, y1 in rects) == pytest.approx(84.0)
    assert len(rects) == 4
    for index, (a0, b0, a1, b1) in enumerate(rects):
        for c0, d0, c1, d1 in rects[index + 1:]:
            assert not (a0 < c1 and c0 < a1 and b0 < d1 and d0 < b1)


def test_rectangles_of_an_l_shape():
    shape = gdstk.Polygon([(0, 0), (4, 0), (4, 1), (1, 1), (1, 3), (0, 3)])
    rects = lef.rectangles([shape])
    assert sorted(rects) == [(0, 0, 4, 1), (0, 1, 1, 3)]


def test_a_pin_without_its_label_is_refused():
    cell = gdstk.Cell("akeno")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=30, datatype=2))
    with pytest.raises(lef.LefError, match="holds labels"):
        lef.read_pins(cell)


def test_a_label_outside_every_pin_is_refused():
    cell = gdstk.Cell("akeno")
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=30, datatype=2))
    cell.add(gdstk.Label("OUT", (0.5, 0.5), layer=30, texttype=25))
    cell.add(gdstk.Label("RDY", (5, 5), layer=30, texttype=25))
    with pytest.raises(lef.LefError, match="outside every pin"):
        lef.read_pins(cell)


def test_writer_refuses_a_missing_pin(tmp_path):
    library = gdstk.Library()
    cell = library.new_cell("akeno")
    cell.add(gdstk.rectangle((0, 0), (10, 10), layer=8))
    cell.add(gdstk.rectangle((0, 0), (1, 1), layer=30, datatype=2))
    cell.add(gdstk.Label("OUT", (0.5, 0.5), layer=30, texttype=25))
    library.write_gds(str(tmp_path / "akeno.gds"))
    done = subprocess.run([sys.executable, str(ROOT / "tools" / "lef.py"), str(tmp_path / "akeno.gds"),
                           "-o", str(tmp_path / "akeno.lef")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "pins drawn ['OUT']" in done.stderr
    assert not (tmp_path / "akeno.lef").exists()
