"""The kit's PCells, made in plain Python and handed to gdstk as cells of the block's own."""
import os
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

