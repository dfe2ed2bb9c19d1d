#!/usr/bin/env python3
"""Write the macro's Liberty at the slow and fast corners and its blackbox and RTL Verilog."""
import argparse
import copy
import math
import os
import re
import sys
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import gdstk  # noqa: E402

from ports import ANALOG, CONTROLLER, INTERNAL, PINS, SUPPLIES  # noqa: E402
from rdy_paths import EDGES, PathError, rdy_paths  # noqa: E402

MODELS = ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "akeno_ctrl" / "base"
ROUTED = ROOT / "build" / "ctrl" / "akeno_ctrl_routed.v"
MACRO_GDS = ROOT / "build" / "gds" / "akeno.gds"
RTL = ROOT / "rtl" / "akeno_ctrl.sv"
VIEWS = ROOT / "build" / "views"
KIT_LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
CELL = "akeno"
CONTROLLER_CELL = "akeno_ctrl"

# supply voltages and temperature of each corner, DVDD and temperature as in the kit's Liberty
CORNERS = {
    "slow": {"AVDD": 3.0, "DVDD": 1.08, "AVSS": 0.0, "temperature": 125.0,
             "kit": "sg13g2_stdcell_slow_1p08V_125C.lib"},
    "fast": {"AVDD": 3.6, "DVDD": 1.32, "AVSS": 0.0, "temperature": -40.0,
             "kit": "sg13g2_stdcell_fast_1p32V_m40C.lib"},
}
PG_TYPES = {"POWER": "primary_power", "GROUND": "primary_ground"}
# the earliest arcs' paths are taken at this many loads between two loads of the table
SAMPLES = 16
TABLES = {"cell_rise": ("rise", 0), "cell_fall": ("fall", 0), "rise_transition": ("rise", 1),
          "fall_transition": ("fall", 1)}


class ViewError(RuntimeError):
    pass


# liberty text

TOKEN = re.compile(r"""
    (?P<space>[ \t\r\f]+|/\*.*?\*/|\\\r?\n)
  | (?P<newline>\n)
  | (?P<string>"[^"]*")
  | (?P<symbol>[(){}:;,])
  | (?P<word>[^\s(){}:;,"\\]+)
""", re.S | re.X)


class Attribute:
    def __init__(self, name, value):
        self.name, self.value = name, value


class Complex:
    def __init__(self, name, args):
        self.name, self.args = name, list(args)


class Group:
    def __init__(self, kind, args, items=()):
        self.kind, self.args, self.items = kind, list(args), list(items)

    @property
    def name(self):
        return unquote(self.args[0]) if self.args else ""

    def groups(self, kind):
        return [item for item in self.items if isinstance(item, Group) and item.kind == kind]

    def group(self, kind, name):
        found = [item for item in self.groups(kind) if item.name == name]
        if len(found) != 1:
            raise ViewError(f"{self.kind} {self.name}: {len(found)} {kind} groups named {name}")
        return found[0]

    def value(self, name):
        found = [item.value for item in self.items if isinstance(item, Attribute) and item.name == name]
        if len(found) != 1:
            raise ViewError(f"{self.kind} {self.name}: {len(found)} {name} attributes")
        return unquote(found[0])

    def set(self, name, value):
        """Replace the attribute in place, or add it after the last attribute."""
        for item in self.items:
            if isinstance(item, Attribute) and item.name == name:
                item.value = value
                return
        last = max((index for index, item in enumerate(self.items) if not isinstance(item, Group)), default=-1)
        self.items.insert(last + 1, Attribute(name, value))


def unquote(text):
    return text[1:-1] if len(text) >= 2 and text[0] == text[-1] == '"' else text


def tokens(text):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise ViewError(f"line {line}: cannot read {text[position:position + 20]!r}")
        if match.lastgroup == "string":
            found.append(("string", re.sub(r"\\\r?\n", "", match.group()), line))
        elif match.lastgroup != "space":
            found.append((match.lastgroup, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


class Parser:
    def __init__(self, text):
        self.items = tokens(text)
        self.index = 0

    def peek(self, newlines=False):
        while not newlines and self.index < len(self.items) and self.items[self.index][0] == "newline":
            self.index += 1
        return self.items[self.index] if self.index < len(self.items) else (None, None, None)

    def take(self, newlines=False):
        item = self.peek(newlines)
        if item[0] is None:
            raise ViewError("the Liberty text ends inside a group")
        self.index += 1
        return item

    def fail(self, message):
        line = self.peek()[2] or (self.items[-1][2] if self.items else 1)
        raise ViewError(f"line {line}: {message}")

    def body(self, closed):
        items = []
        while True:
            kind, value, _ = self.peek()
            if kind is None:
                if closed:
                    self.fail("a group is not closed")
                return items
            if value == "}":
                if not closed:
                    self.fail("'}' with no group open")
                self.take()
                return items
            if value == ";":
                self.take()
                continue
            if kind not in ("word", "string"):
                self.fail(f"expected a name, found {value!r}")
            items.append(self.statement(unquote(self.take()[1])))

    def statement(self, name):
        kind, value, _ = self.take()
        if value == ":":
            parts = []
            while True:
                kind, value, _ = self.peek(newlines=True)
                if kind in (None, "newline") or value in (";", "}"):
                    break
                parts.append(self.take(newlines=True)[1])
            if value == ";":
                self.take()
            if not parts:
                self.fail(f"attribute {name} has no value")
            return Attribute(name, " ".join(parts))
        if value != "(":
            self.fail(f"expected ':' or '(' after {name}, found {value!r}")
        args, part = [], []
        while True:
            kind, value, _ = self.take()
            if value == ")":
                break
            if value == ",":
                args.append(" ".join(part))
                part = []
            elif value in ("(", "{", "}", ";", ":"):
                self.fail(f"{value!r} inside the arguments of {name}")
            else:
                part.append(value)
        if part or args:
            args.append(" ".join(part))
        if self.peek()[1] == "{":
            self.take()
            return Group(name, args, self.body(closed=True))
        if self.peek(newlines=True)[1] == ";":
            self.take()
        return Complex(name, args)


def parse(text):
    items = Parser(text).body(closed=False)
    libraries = [item for item in items if isinstance(item, Group) and item.kind == "library"]
    if len(items) != 1 or len(libraries) != 1:
        raise ViewError("the Liberty text must hold exactly one library group")
    return libraries[0]


def write(group, depth=0):
    indent = "  " * depth
    lines = [f"{indent}{group.kind} ({', '.join(group.args)}) {{"]
    for item in group.items:
        if isinstance(item, Group):
            lines += write(item, depth + 1)
        elif isinstance(item, Complex):
            lines.append(f"{indent}  {item.name} ({', '.join(item.args)});")
        else:
            lines.append(f"{indent}  {item.name} : {item.value};")
    lines.append(f"{indent}}}")
    return lines


# the macro's Liberty

def number(value):
    return str(float(value))


def corner_of(name):
    if name not in CORNERS:
        raise ViewError(f"no corner {name}")
    return CORNERS[name]


def check_kit_corner(name, folder=KIT_LIBERTY):
    """The kit's own Liberty must give the corner's DVDD and temperature."""
    corner = corner_of(name)
    path = Path(folder) / corner["kit"]
    head = path.read_text(errors="replace")[:20000]
    for attribute, expected in (("nom_voltage", corner["DVDD"]), ("nom_temperature", corner["temperature"])):
        match = re.search(rf"^\s*{attribute}\s*:\s*(\S+?)\s*;", head, re.M)
        if not match:
            raise ViewError(f"{path} has no {attribute}")
        if float(match[1]) != expected:
            raise ViewError(f"{path} gives {attribute} {match[1]}, the {name} corner {number(expected)}")


def pin_groups(cell):
    """Every pin of a cell, bus members included, by name."""
    found = {}
    for pin in cell.groups("pin") + [member for bus in cell.groups("bus") for member in bus.groups("pin")]:
        if pin.name in found:
            raise ViewError(f"cell {cell.name} has two pins {pin.name}")
        found[pin.name] = pin
    return found


def related_pins(timing):
    return [item for item in timing.items if isinstance(item, Attribute) and item.name == "related_pin"]


def rename_related(timing, names):
    for item in related_pins(timing):
        renamed = []
        for pin in unquote(item.value).split():
            if pin not in names:
                raise ViewError(f"an arc refers to {pin}, which is no pin of the macro")
            renamed.append(names[pin])
        item.value = f'"{" ".join(renamed)}"'


def clock_arc(pin):
    """The pin's rising_edge arc from CLK, or None."""
    found = [timing for timing in pin.groups("timing")
             if [unquote(item.value) for item in related_pins(timing)] == ["CLK"]
             and timing.value("timing_type") == "rising_edge"]
    if len(found) > 1:
        raise ViewError(f"pin {pin.name} has {len(found)} rising_edge arcs from CLK")
    return found[0] if found else None


def templates_of(group):
    names = set()
    for item in group.items:
        if isinstance(item, Group):
            if item.args and item.kind not in ("timing", "pin") and item.name != "scalar":
                names.add(item.name)
            names |= templates_of(item)
    return names


def same_template(stock, clocked, name):
    def text(library):
        found = [group for kind in ("lu_table_template", "power_lut_template")
                 for group in library.groups(kind) if group.name == name]
        if len(found) != 1:
            raise ViewError(f"library {library.name} has {len(found)} templates named {name}")
        return write(found[0])
    if text(stock) != text(clocked):
        raise ViewError(f"the two timing models define template {name} differently")


def supply_pin(name, use):
    return Group("pg_pin", [name], [Attribute("pg_type", PG_TYPES[use]), Attribute("voltage_name", name)])


def table_values(group):
    values = [item for item in group.items if isinstance(item, Complex) and item.name == "values"]
    if len(values) != 1 or len(values[0].args) != 1:
        raise ViewError(f"table {group.kind} has no single row of values")
    return [float(value) for value in unquote(values[0].args[0]).split(",")]


def table_index(timing):
    """The loads of an arc's tables, which must share them."""
    found = set()
    for kind in TABLES:
        for group in timing.groups(kind):
            index = [item for item in group.items if isinstance(item, Complex) and item.name == "index_1"]
            if len(index) != 1 or len(index[0].args) != 1:
                raise ViewError(f"table {kind} has no single index_1")
            found.add(tuple(float(value) for value in unquote(index[0].args[0]).split(",")))
    if len(found) != 1:
        raise ViewError(f"an arc's tables have {len(found)} different indices")
    index = list(found.pop())
    if len(index) < 2 or any(later <= earlier for earlier, later in zip(index, index[1:])):
        raise ViewError(f"index {index} does not rise")
    return index


def rdy_table(cell):
    """RDY's related pins in a Liberty cell, the loads that all its arcs share and RDY's own capacitance."""
    rdy = pin_groups(cell).get("RDY")
    if rdy is None:
        raise ViewError(f"cell {cell.name} has no pin RDY")
    arcs = rdy.groups("timing")
    if not arcs:
        raise ViewError(f"cell {cell.name} gives RDY no arc")
    indices = {tuple(table_index(timing)) for timing in arcs}
    if len(indices) != 1:
        raise ViewError(f"RDY's arcs in cell {cell.name} have different loads")
    pins = [unquote(item.value) for timing in arcs for item in related_pins(timing)]
    return pins, list(indices.pop()), float(rdy.value("capacitance"))


def sample_loads(index, capacitance):
    """External loads on RDY: SAMPLES to each step of the index, less RDY's own capacitance, which STA adds."""
    loads = [low + (high - low) * step / SAMPLES for low, high in zip(index, index[1:]) for step in range(SAMPLES)]
    loads = [load - capacitance for load in loads + [index[-1]]]
    if loads[0] < 0:
        raise ViewError(f"RDY's capacitance {capacitance} pF exceeds the table's first load {index[0]} pF")
    return loads


def earliest_values(loads, arrivals):
    """Table values at or below the earliest arrival at every load between the table's loads.

    STA interpolates linearly between two loads of the table, and the path's delay bends where a cell's
    table does, so the chord over a step can lie above it. Both ends of each step are lowered by the chord's
    largest excess at the samples, plus what a bend between two samples can hide: a quarter of the sample
    spacing times the rise in slope across that spacing's neighbours.
    """
    steps = (len(arrivals) - 1) // SAMPLES
    if steps < 1 or steps * SAMPLES + 1 != len(arrivals) or len(loads) != len(arrivals):
        raise ViewError(f"{len(arrivals)} samples are not {SAMPLES} to each step of a table")
    slopes = [(high - low) / (right - left) for left, right, low, high
              in zip(loads, loads[1:], arrivals, arrivals[1:])]
    hidden = [max(0.0, slopes[min(sample + 1, len(slopes) - 1)] - slopes[max(sample - 1, 0)])
              * (loads[sample + 1] - loads[sample]) / 4 for sample in range(len(slopes))]
    excess = []
    for step in range(steps):
        first, last = step * SAMPLES, (step + 1) * SAMPLES
        chord = [arrivals[first] + (arrivals[last] - arrivals[first]) * (loads[sample] - loads[first])
                 / (loads[last] - loads[first]) - arrivals[sample] for sample in range(first, last + 1)]
        excess.append(max(chord) + max(hidden[first:last]))
    lowered = [max(excess[max(node - 1, 0):node + 1]) for node in range(steps + 1)]
    # rounded down to the Liberty's 10 fs, after a rounding to 1e-9 ns so that a float's last bit does not
    # take a whole step
    return [math.floor(round(arrivals[node * SAMPLES] - lowered[node], 9) * 1e5) / 1e5 for node in range(steps + 1)]


def earliest_arcs(latest, pin, paths):
    """RDY's earliest arcs from one pin, one for each output edge: copies of its latest arc with the shortest path's
    tables of that edge alone.

    OpenSTA keeps only the last of the timing groups that share their pins, type and output edges, so an earliest
    arc with both edges would replace the latest. One with a single edge stands beside the latest, which has both.
    """
    index = table_index(latest)
    loads = sample_loads(index, 0.0)
    count = len(loads)
    for group in latest.items:
        if isinstance(group, Group) and group.kind not in TABLES:
            raise ViewError(f"RDY's arc from {pin} holds a {group.kind} group")
    missing = [f"cell_{edge}" for edge in EDGES if not latest.groups(f"cell_{edge}")]
    if missing:
        raise ViewError(f"RDY's arc from {pin} has no {missing[0]}, so an earliest arc would replace it")
    arcs = []
    for edge in EDGES:
        arc = copy.deepcopy(latest)
        arc.items = [item for item in arc.items if not (isinstance(item, Group) and TABLES[item.kind][0] != edge)]
        for group in [item for item in arc.items if isinstance(item, Group)]:
            kind = group.kind
            column = TABLES[kind][1]
            try:
                samples = [paths[pin, "min", edge, sample][column] for sample in range(count)]
            except KeyError:
                raise ViewError(f"no shortest path from {pin} to RDY {edge} at every load") from None
            if column == 0:
                values = earliest_values(loads, samples)
                for load, early, late in zip(index, values, table_values(group)):
                    if early > late:
                        raise ViewError(f"RDY's earliest {kind} from {pin} is {early} ns at {load} pF, "
                                        f"after its latest, {late} ns")
            else:
                values = samples[::SAMPLES]
            row = next(item for item in group.items if isinstance(item, Complex) and item.name == "values")
            row.args = ['"' + ",".join(f"{value:.5f}" for value in values) + '"']
        arcs.append(arc)
    return arcs


def macro_liberty(stock_text, clocked_text, corner_name, area, paths):
    """The controller's stock model turned into the macro's, with RDY's latest CLK arc from the clocked model
    and each latest arc of RDY joined by an earliest one from the shortest paths."""
    corner = corner_of(corner_name)
    stock, clocked = parse(stock_text), parse(clocked_text)
    cell = stock.group("cell", CONTROLLER_CELL)
    pins = pin_groups(cell)
    rdy = pins.get("RDY")
    if rdy is None:
        raise ViewError("the stock model has no pin RDY")

    # the controller's pins, checked against the macro's table
    unknown = sorted(set(pins) - set(CONTROLLER) - set(INTERNAL))
    if unknown:
        raise ViewError(f"the stock model has pins {', '.join(unknown)} that are neither macro nor internal pins")
    missing = sorted(set(CONTROLLER) - set(pins))
    if missing:
        raise ViewError(f"the stock model has no pins {', '.join(missing)}")
    table = {entry[0]: entry for entry in PINS}
    for port, macro_pin in CONTROLLER.items():
        direction = pins[port].value("direction")
        if direction != table[macro_pin][1].lower():
            raise ViewError(f"{port} is an {direction} in the stock model, {macro_pin} an {table[macro_pin][1]}")

    # RDY's arc from CLK comes from the clocked model alone
    if clock_arc(rdy) is not None:
        raise ViewError("the stock model already gives RDY an arc from CLK, so the clocked model is not needed")
    if not any(unquote(item.value).startswith("SEL[") for timing in rdy.groups("timing") for item in related_pins(timing)):
        raise ViewError("the stock model gives RDY no arc from SEL")
    arc = clock_arc(pin_groups(clocked.group("cell", CONTROLLER_CELL)).get("RDY") or Group("pin", ["RDY"]))
    if arc is None:
        raise ViewError("the clocked model gives RDY no rising_edge arc from CLK")
    for name in templates_of(arc):
        same_template(stock, clocked, name)
    rdy.items.append(arc)

    # library
    stock.args = [f"{CELL}_{corner_name}"]
    # write_timing_model copies the nominal conditions of the first library read, so each corner sets its own
    stock.set("nom_voltage", number(corner["DVDD"]))
    stock.set("nom_temperature", number(corner["temperature"]))
    stock.items = [item for item in stock.items
                   if not (isinstance(item, Group) and item.kind == "type")
                   and not (isinstance(item, Complex) and item.name == "voltage_map")]
    first_group = next(index for index, item in enumerate(stock.items) if isinstance(item, Group))
    maps = [Complex("voltage_map", [name, number(corner[name])]) for name, _, use, _, _ in PINS if name in SUPPLIES]
    stock.items[first_group:first_group] = maps

    # cell
    cell.args = [f'"{CELL}"']
    cell.set("area", f"{area:.3f}")
    renamed = dict(CONTROLLER)
    for pin in pins.values():
        for timing in pin.groups("timing"):
            rename_related(timing, renamed)

    # static timing takes the earlier of two arcs for hold and the later for setup; the clocked model's arc
    # must share the stock model's loads, at which the paths were taken
    rdy_table(cell)
    ports = {macro_pin: port for port, macro_pin in CONTROLLER.items()}
    timings = []
    for timing in rdy.groups("timing"):
        pin = ports[" ".join(unquote(item.value) for item in related_pins(timing))]
        timings += [timing, *earliest_arcs(timing, pin, paths)]
    rdy.items = [item for item in rdy.items if not (isinstance(item, Group) and item.kind == "timing")] + timings
    macro_pins = [supply_pin(name, use) for name, _, use, _, _ in PINS if use in PG_TYPES]
    for name, direction, use, power, ground in PINS:
        if use in PG_TYPES:
            continue
        if name in ANALOG:
            pin = Group("pin", [f'"{name}"'], [Attribute("direction", direction.lower()), Attribute("is_analog", "true")])
        else:
            port = next(port for port, macro_pin in CONTROLLER.items() if macro_pin == name)
            pin = pins[port]
            pin.args = [f'"{name}"']
        pin.set("related_power_pin", power)
        pin.set("related_ground_pin", ground)
        macro_pins.append(pin)
    cell.items = [item for item in cell.items if not isinstance(item, Group)] + macro_pins
    return "\n".join(write(stock)) + "\n"


def macro_area(path=MACRO_GDS):
    library = gdstk.read_gds(str(path))
    found = [cell for cell in library.cells if cell.name == CELL]
    if len(found) != 1:
        raise ViewError(f"{path} holds {len(found)} cells named {CELL}")
    box = found[0].bounding_box()
    if box is None:
        raise ViewError(f"cell {CELL} in {path} is empty")
    (x0, y0), (x1, y1) = box
    return x1 - x0, y1 - y0


# verilog

def port_lines(supplies):
    lines = []
    for name, direction, use, _, _ in PINS:
        if (use in PG_TYPES) == supplies:
            lines.append(f"    {direction.lower()} wire {name}")
    return lines


def module_head():
    supplies = [line + "," for line in port_lines(True)]
    signals = port_lines(False)
    return ["module akeno (", "`ifdef USE_POWER_PINS", *supplies, "`endif",
            *[line + "," for line in signals[:-1]], signals[-1], ");"]


def blackbox():
    return "\n".join(["// generated by tools/views.py from tools/ports.py", "(* blackbox *)", *module_head(),
                      "endmodule", ""])


RTL_PORT = re.compile(r"^\s*(input|output|inout)\s+(?:wire\s+|logic\s+)?(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*,?\s*$")


def rtl_ports(text):
    """Name, direction and width of each port in the controller's ANSI port list."""
    match = re.search(rf"module\s+{CONTROLLER_CELL}\s*#\s*\(.*?\)\s*\((.*?)\);", text, re.S) \
        or re.search(rf"module\s+{CONTROLLER_CELL}\s*\((.*?)\);", text, re.S)
    if not match:
        raise ViewError(f"no port list of module {CONTROLLER_CELL}")
    ports = []
    for line in match[1].splitlines():
        line = line.split("//")[0]
        if not line.strip():
            continue
        port = RTL_PORT.match(line)
        if not port:
            raise ViewError(f"unreadable port line {line.strip()!r}")
        direction, high, low, name = port.groups()
        if (high is None) != (low is None) or (high is not None and int(low) != 0):
            raise ViewError(f"port {name}: only [N:0] ranges are read")
        ports.append((name, direction, int(high) + 1 if high is not None else 1))
    return ports


def wrapper(rtl_text):
    ports = rtl_ports(rtl_text)
    wires, connections = [], []
    for name, direction, width in ports:
        bits = [f"{name}[{bit}]" for bit in range(width)] if width > 1 else [name]
        outside = [CONTROLLER.get(bit) for bit in bits]
        if all(outside):
            connection = outside[0] if width == 1 else "{" + ", ".join(reversed(outside)) + "}"
        elif not any(outside) and all(bit in INTERNAL for bit in bits):
            wires.append(f"    wire {f'[{width - 1}:0] ' if width > 1 else ''}{name};")
            connection = name
        else:
            raise ViewError(f"controller port {name} is neither wholly a macro pin nor wholly internal")
        connections.append(f".{name}({connection})")
    missing = sorted(set(CONTROLLER) - {f"{name}[{bit}]" if width > 1 else name
                                        for name, _, width in ports for bit in range(width)})
    if missing:
        raise ViewError(f"the controller's RTL has no ports {', '.join(missing)}")
    lines = ["// generated by tools/views.py from tools/ports.py and rtl/akeno_ctrl.sv", "`timescale 1ns / 1ps", "",
             *module_head(), "",
             "    // S, PDB and PH end at the level shifters, and OUT, the buffer's output, is left undriven", *wires, "",
             f"    {CONTROLLER_CELL} controller (", *[f"        {line}," for line in connections[:-1]],
             f"        {connections[-1]}", "    );", "", "endmodule", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--models", default=MODELS, type=Path, help="folder of the controller's timing models")
    parser.add_argument("--gds", default=MACRO_GDS, type=Path)
    parser.add_argument("--rtl", default=RTL, type=Path)
    parser.add_argument("--netlist", default=ROUTED, type=Path, help="the routed controller, with the models' SPEF")
    parser.add_argument("-o", "--output", default=VIEWS, type=Path)
    arguments = parser.parse_args()
    names = [f"{CELL}_{corner}.lib" for corner in CORNERS] + [f"{CELL}_bb.v", f"{CELL}.v"]
    for name in names:
        (arguments.output / name).unlink(missing_ok=True)
    try:
        width, height = macro_area(arguments.gds)
        texts = {}
        for corner in CORNERS:
            check_kit_corner(corner)
            stock = (arguments.models / f"{CONTROLLER_CELL}_{corner}.lib").read_text()
            clocked = (arguments.models / f"{CONTROLLER_CELL}_clocked_{corner}.lib").read_text()
            pins, index, capacitance = rdy_table(parse(stock).group("cell", CONTROLLER_CELL))
            paths = rdy_paths([KIT_LIBERTY / CORNERS[corner]["kit"]], arguments.netlist, CONTROLLER_CELL, "CLK", pins,
                              sample_loads(index, capacitance), spef=arguments.models / "6_final.spef")
            title = (f"/* generated by tools/views.py from the controller's timing models, its shortest paths to "
                     f"RDY in OpenSTA, tools/ports.py and {arguments.gds.name} */\n")
            texts[f"{CELL}_{corner}.lib"] = title + macro_liberty(stock, clocked, corner, width * height, paths)
        texts[f"{CELL}_bb.v"] = blackbox()
        texts[f"{CELL}.v"] = wrapper(arguments.rtl.read_text())
    except (ViewError, PathError, OSError, ValueError) as error:
        print(f"views: {error}", file=sys.stderr)
        return 1
    arguments.output.mkdir(parents=True, exist_ok=True)
    for name in names:
        (arguments.output / name).write_text(texts[name])
    print(f"views: {width:g} by {height:g} um, {', '.join(names)} in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
