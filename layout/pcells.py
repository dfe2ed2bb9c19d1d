"""The kit's PCells, made in plain Python and handed to gdstk as cells of the block's own, the schematic's
sizes, and the drawing steps that the layout scripts share."""
import os
import re
import shutil
import sys
import tempfile
from pathlib import Path

import gdstk

KLAYOUT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"

sys.dont_write_bytecode = True
sys.path += [str(KLAYOUT / "python"), str(KLAYOUT / "python" / "pycell4klayout-api" / "source" / "python")]

import pya  # noqa: E402

# The kit's PCell library writes preprocessed modules under fixed names in the temp folder and
# deletes them after import, so two layout scripts at once break each other: give it a folder of its own.
tempfile.tempdir = tempfile.mkdtemp(prefix="akeno_pcells_")
try:
    import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev
finally:
    shutil.rmtree(tempfile.tempdir, ignore_errors=True)
    tempfile.tempdir = None

_layout = pya.Layout()
_layout.dbu = 0.001
_layout.technology_name = "sg13g2"


def make(kind, name, **parameters):
    """One PCell (nmosHV, pmosHV, rsil, cmim, ptap1, ntap1, via_stack) as a flat gdstk cell called name."""
    cell = _layout.create_cell(kind, "SG13_dev", parameters)
    if cell is None:
        raise ValueError(f"the kit has no PCell {kind}")
    cell.flatten(True)
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "pcell.gds"
        target = pya.Layout()
        target.dbu = _layout.dbu
        copy = target.create_cell(name)
        copy.copy_tree(cell)
        target.write(str(path))
        library = gdstk.read_gds(str(path), unit=1e-6)
    found = {cell.name: cell for cell in library.cells}
    result = found[name]
    result.flatten()
    return result


def schematic(cell):
    """Instances of a cell's schematic in cells/, as {name: (model, {parameter: text})}, names in lower case."""
    found = {}
    for line in (Path(__file__).resolve().parent.parent / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split("$")[0].split()
        if words and words[0].lower().startswith("x"):
            positional = [word for word in words if "=" not in word]
            found[words[0].lower()] = (positional[-1], dict(word.lower().split("=") for word in words if "=" in word))
    return found


def number(text):
    """A SPICE size such as 45.5u or 1e-6 in um."""
    found = re.fullmatch(r"([-+0-9.e]+)([a-z]*)", text.lower())
    return float(found[1]) * {"": 1e6, "m": 1e3, "u": 1, "n": 1e-3, "p": 1e-6, "f": 1e-9}[found[2][:1]]


def sizes(cell):
    """w and l in um, ng (1 where not given) and b of every device in a cell's schematic."""
    found = {}
    for name, (model, values) in schematic(cell).items():
        size = {key: (int(value) if key in ("ng", "b") else number(value)) for key, value in values.items()
                if key in ("w", "l", "ng", "b")}
        size.setdefault("ng", 1)
        found[name] = size
    return found


def fingers(size):
    """Finger width, length and finger count of one device of sizes()."""
    return size["w"] / size["ng"], size["l"], size["ng"]


def devices(cell):
    """MOS devices of a cell's schematic as {NAME: (model, w, l, ng)}, sizes as written."""
    return {name.upper(): (model, values["w"], values["l"], int(values.get("ng", 1)))
            for name, (model, values) in schematic(cell).items()}


# drawing steps for scripts that place devices into cells of their own

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
THICKGATEOX = (44, 0)
PIN = {METAL1: (8, 2), METAL2: (10, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25)}


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer[0], datatype=layer[1]))


class Device:
    """One hv MOS as a PCell, with its active's extent, strip centres and gate spans."""

    def __init__(self, name, model, w, l, ng):
        kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
        self.cell = make(kind, name, w=w, l=l, ng=ng)
        boxes = {}
        for polygon in self.cell.polygons:
            boxes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        active = boxes[ACTIV]
        self.x0 = min(box[0][0] for box in active)
        self.y0 = min(box[0][1] for box in active)
        self.width = max(box[1][0] for box in active) - self.x0
        self.height = max(box[1][1] for box in active) - self.y0
        self.strips = sorted((box[0][0] + box[1][0]) / 2 - self.x0 for box in boxes[METAL1])
        self.gates = sorted((box[0][0] - self.x0, box[1][0] - self.x0) for box in boxes[GATPOLY])

    def place(self, cell, x, y):
        self.x, self.y = x, y
        cell.add(gdstk.Reference(self.cell, (x - self.x0, y - self.y0)))
        return self


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    rect(cell, METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    rect(cell, METAL2, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def gate_strap(cell, device, above):
    """Poly strap 0.25 um off the active with one contact per finger; returns the Metal1 strap."""
    top = device.y + device.height
    y0 = top + 0.25 if above else device.y - 0.55
    y1 = y0 + 0.30
    for left, right in device.gates:
        x0, x1 = device.x + left, device.x + right
        rect(cell, GATPOLY, x0, min(y0, top) if above else y0, x1, y1 if above else device.y)
        centre = (x0 + x1) / 2
        rect(cell, CONT, centre - 0.08, y0 + 0.07, centre + 0.08, y0 + 0.23)
    first = device.x + (device.gates[0][0] + device.gates[0][1]) / 2
    last = device.x + (device.gates[-1][0] + device.gates[-1][1]) / 2
    rect(cell, GATPOLY, device.x + device.gates[0][0], y0, device.x + device.gates[-1][1], y1)
    strap = (first - 0.13, y0 + 0.02, last + 0.13, y1 - 0.02)
    rect(cell, METAL1, *strap)
    return strap


def pin(cell, layer, name, x0, y0, x1, y1):
    rect(cell, layer, x0, y0, x1, y1)
    rect(cell, PIN[layer], x0, y0, x1, y1)
    cell.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


class Sheet:
    """A block's library and top cell, drawn on a 5 nm grid, with each distinct PCell made once."""

    def __init__(self, name):
        self.name = name
        self.library = gdstk.Library(name, unit=1e-6, precision=1e-9)
        self.top = self.library.new_cell(name)
        self.made = {}

    def box(self, layer, x0, y0, x1, y1, datatype=0):
        x0, y0, x1, y1 = (round(value / 0.005) * 0.005 for value in (x0, y0, x1, y1))
        self.top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer, datatype=datatype))

    def pcell(self, kind, **parameters):
        key = (kind, *sorted(parameters.items()))
        if key not in self.made:
            self.made[key] = make(kind, f"{self.name}_{kind}_{len(self.made)}", **parameters)
            self.library.add(self.made[key])
        return self.made[key]

    def place(self, kind, x, y, **parameters):
        cell = self.pcell(kind, **parameters)
        self.top.add(gdstk.Reference(cell, (x, y)))
        return cell

    def via1(self, x, y, landing=0.29):
        """Via1 with Metal2 0.29 um square and Metal1 landing wide by 0.29 um."""
        self.box(METAL1[0], x - landing / 2, y - 0.145, x + landing / 2, y + 0.145)
        self.box(VIA1[0], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(METAL2[0], x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def via2(self, x, y):
        self.box(METAL2[0], x - 0.145, y - 0.145, x + 0.145, y + 0.145)
        self.box(29, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        self.box(30, x - 0.145, y - 0.145, x + 0.145, y + 0.145)

    def port(self, name, x, y, layer=METAL2[0]):
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, datatype=2)
        self.top.add(gdstk.Label(name, (x, y), layer=layer, texttype=25))

