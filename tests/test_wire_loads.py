import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import wire_loads  # noqa: E402

CASES = ROOT / "tests" / "cases"
LEAVES = ("akeno_clamp", "akeno_mux", "akeno_amp", "akeno_bias", "akeno_ls")


# known cases

def test_net_capacitance_sums_every_capacitor_on_a_net():
    totals = wire_loads.net_capacitance((CASES / "wire_macro.spice").read_text(), "akeno")
    assert totals["A"] == pytest.approx(7e-15)
    assert totals["B"] == pytest.approx(5.5e-15)
    assert totals["VSS"] == pytest.approx(9.5e-15)
    assert totals["n1"] == pytest.approx(1e-15)


def test_leaf_capacitance_is_taken_away():
    macro = (CASES / "wire_macro.spice").read_text()
    leaf = wire_loads.net_capacitance((CASES / "wire_leaf.spice").read_text(), "leaf")
    assert wire_loads.net_capacitance(macro, "akeno")["A"] - leaf["P"] == pytest.approx(5e-15)


def test_missing_subcircuit_fails():
    with pytest.raises(wire_loads.WireError, match="no .subckt"):
        wire_loads.net_capacitance((CASES / "wire_leaf.spice").read_text(), "akeno")


def test_unreadable_value_fails():
    with pytest.raises(wire_loads.WireError):
        wire_loads.farads("5 fF")


def test_estimates_read_from_the_cells():
    found = wire_loads.estimates([ROOT / "cells" / "akeno_core.spice", ROOT / "cells" / "akeno.spice"])
    wanted = {(cell, name) for cell, name, _ in wire_loads.NETS.values()}
    assert set(found) == wanted


# the cells' wire loads against the macro's extraction as now drawn

def test_wire_loads_follow_the_macro(tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not installed")
    for config, cells in (("signoff/akeno.toml", LEAVES), ("signoff/akeno_macro.toml", ("akeno",))):
        done = subprocess.run(["signoff", "extract", config, *cells, "--to", str(tmp_path)], cwd=ROOT,
                              capture_output=True, text=True)
        if done.returncode:
            pytest.fail(f"signoff extract {config} failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    macro = (tmp_path / "akeno.spice").read_text()
    leaves = {name: (tmp_path / f"{name}.spice").read_text() for name in LEAVES}
    drawn = wire_loads.wiring(macro, leaves)
    written = wire_loads.estimates([ROOT / "cells" / "akeno_core.spice", ROOT / "cells" / "akeno.spice"])
    for net, (cell, name, _) in wire_loads.NETS.items():
        assert written[cell, name] == pytest.approx(drawn[net], abs=0.5e-15), f"{cell} {name}"
