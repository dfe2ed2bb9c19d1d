#!/usr/bin/env python3
"""RDY's earliest arcs in the macro's Liberty against the routed controller's shortest paths, in OpenSTA."""
import os
import sys
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

from netlist import NetlistError, subcircuit_ports  # noqa: E402
from ports import CONTROLLER, PINS  # noqa: E402
from rdy_paths import EDGES, PathError, rdy_paths  # noqa: E402
import views  # noqa: E402

VIEWS = Path(os.environ.get("AKENO_VIEWS") or ROOT / "build" / "views")
ROUTED = ROOT / "build" / "ctrl" / "akeno_ctrl_routed.v"
SPEF = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "akeno_ctrl" / "base" / "6_final.spef"
CORNERS = ("slow", "fast")
CLOCK = "CLK"
DATA = ("SEL0", "SEL1", "PHASE")
PROBE = "akeno_probe"
SPREAD = 64


class ArcError(RuntimeError):
    pass


def cell_pins(cell):
    """Every pin of a Liberty cell, supplies included."""
    return set(views.pin_groups(cell)) | {pin.name for pin in cell.groups("pg_pin")}


def check_loads(index, capacitance):
    """External loads on RDY: each load of the table and halfway between, less RDY's capacitance, which STA adds,
    and SPREAD more in even ratios over the same span."""
    loads = [value for low, high in zip(index, index[1:]) for value in (low, (low + high) / 2)] + [index[-1]]
    loads = [load - capacitance for load in loads]
    if loads[0] <= 0:
        raise ArcError(f"RDY's capacitance {capacitance} pF is not below the table's first load {index[0]} pF")
    ratio = (loads[-1] / loads[0]) ** (1 / (SPREAD - 1))
    return sorted(set(loads) | {loads[0] * ratio ** step for step in range(1, SPREAD - 1)})


def worst_excess(model, netlist, loads):
    """The largest lead of the Liberty's earliest arrival over the shortest path, by pin and edge, and overall."""
    pins = {macro_pin: port for port, macro_pin in CONTROLLER.items()}
    by_arc, worst = {}, None
    for pin in (CLOCK, *DATA):
        for edge in EDGES:
            found = None
            for index, load in enumerate(loads):
                try:
                    early, path = model[pin, "min", edge, index][0], netlist[pins[pin], "min", edge, index][0]
                except KeyError:
                    raise ArcError(f"no earliest arrival from {pin} to RDY {edge} at {load:.5f} pF") from None
                case = (early - path, pin, edge, load, early, path)
                if found is None or case[0] > found[0]:
                    found = case
            by_arc[pin, edge] = found
            if worst is None or found[0] > worst[0]:
                worst = found
    return by_arc, worst


def probe(folder):
    """A top that holds the macro alone, its digital pins on ports of the same names."""
    signals = [(name, direction) for name, direction, use, *_ in PINS if name in CONTROLLER.values()]
    ports = ", ".join(f"{direction.lower()} {name}" for name, direction in signals)
    connections = ", ".join(f".{name}({name})" for name, _ in signals)
    path = folder / f"{PROBE}.v"
    path.write_text(f"module {PROBE} ({ports});\n    akeno macro ({connections});\nendmodule\n")
    return path


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "rdy_arcs").resolve()
    try:
        # the Liberty describes the extracted macro, the cell of this bench
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise ArcError("SIGNOFF_NETLIST names no extracted macro")
        ports = set(subcircuit_ports(netlist, "akeno"))
        work.mkdir(parents=True, exist_ok=True)
        top = probe(work)
        figures = {}
        for corner in CORNERS:
            library = VIEWS / f"akeno_{corner}.lib"
            cell = views.parse(library.read_text()).group("cell", "akeno")
            if cell_pins(cell) != ports:
                raise ArcError(f"{library.name} has pins {sorted(cell_pins(cell))}, the extracted macro "
                               f"{sorted(ports)}")
            _, index, capacitance = views.rdy_table(cell)
            loads = check_loads(index, capacitance)
            model = rdy_paths([library], top, PROBE, CLOCK, DATA, loads)
            kit = views.KIT_LIBERTY / views.CORNERS[corner]["kit"]
            netlist = rdy_paths([kit], ROUTED, "akeno_ctrl", CLOCK, [port for port, pin in CONTROLLER.items()
                                                                   if pin in DATA], loads, spef=SPEF)
            by_arc, worst = worst_excess(model, netlist, loads)
            for (pin, edge), (excess, _, _, load, early, path) in by_arc.items():
                print(f"{corner} {pin} to RDY {edge}: earliest arc {early:.5f} ns, shortest path {path:.5f} ns, "
                      f"lead {round(excess, 5) + 0.0:+.5f} ns at {load * 1000:.2f} fF")
            figures[corner] = worst
    except (ArcError, PathError, NetlistError, views.ViewError, OSError, ValueError) as error:
        print(f"rdy_arcs.py: {error}", file=sys.stderr)
        return 1

    for corner, (excess, pin, edge, load, _, _) in figures.items():
        print(f"earliest_lead_{corner}_ns = {round(excess, 5) + 0.0:.5f}")
        print(f"worst {corner} case: {pin} to RDY {edge} at {load * 1000:.2f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main())
