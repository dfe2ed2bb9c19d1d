#!/usr/bin/env python3
import argparse
import sys

sys.dont_write_bytecode = True

from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402

GDS = ROOT / "build" / "gds"
CONTROLLER = ROOT / "build" / "ctrl" / "akeno_ctrl_routed.gds"

METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2 = 8, 10, 30, 50, 67, 126, 134
STACK = [METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2]
CUT = {METAL1: 19, METAL2: 29, METAL3: 49, METAL4: 66, METAL5: 125, TOPMETAL1: 133}
# cut size, cut space, enclosure below, enclosure above, smallest pad
# the small cuts keep the space that arrays of more than three by three need
CUT_RULES = {19: (0.19, 0.29, 0.05, 0.05), 29: (0.19, 0.29, 0.05, 0.05), 49: (0.19, 0.29, 0.05, 0.05),
             66: (0.19, 0.29, 0.05, 0.05), 125: (0.42, 0.42, 0.10, 0.42), 133: (0.90, 1.06, 0.50, 0.50)}
SMALLEST = {METAL1: 0.40, METAL2: 0.40, METAL3: 0.40, METAL4: 0.40, METAL5: 0.62, TOPMETAL1: 1.64, TOPMETAL2: 2.0}
PIN_TYPE, TEXT_TYPE = 2, 25

WIRE = 0.3
PITCH = 0.8
CHANNEL = 16.6
GAP = 2.0
PAD_PIN = 5.0

library = gdstk.Library("akeno", unit=1e-6, precision=1e-9)
top = library.new_cell("akeno")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x0, y0, x1, y1, datatype=0):
    x0, y0, x1, y1 = (snap(value) for value in (x0, y0, x1, y1))
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layer, datatype=datatype))


def hwire(layer, y, x0, x1, width=WIRE):
    box(layer, min(x0, x1) - width / 2, y - width / 2, max(x0, x1) + width / 2, y + width / 2)


def vwire(layer, x, y0, y1, width=WIRE):
    box(layer, x - width / 2, min(y0, y1) - width / 2, x + width / 2, max(y0, y1) + width / 2)


def cuts(layer, x0, y0, x1, y1):
    size, space, _, _ = CUT_RULES[layer]
    pitch = size + space
    columns = max(1, int((x1 - x0 - size) // pitch) + 1)
    rows = max(1, int((y1 - y0 - size) // pitch) + 1)
    left = (x0 + x1) / 2 - ((columns - 1) * pitch + size) / 2
    bottom = (y0 + y1) / 2 - ((rows - 1) * pitch + size) / 2
    for i in range(columns):
        for j in range(rows):
            box(layer, left + i * pitch, bottom + j * pitch, left + i * pitch + size, bottom + j * pitch + size)
    return columns * rows


def via(low, high, x, y, width=0.0, height=0.0):
    """Cuts from metal low up to metal high over a footprint centred at (x, y), each metal padded."""
    count = 0
    levels = STACK[STACK.index(low):STACK.index(high) + 1]
    for lower, upper in zip(levels, levels[1:]):
        size, _, below, above = CUT_RULES[CUT[lower]]
        w, h = max(width, size), max(height, size)
        count += cuts(CUT[lower], x - w / 2, y - h / 2, x + w / 2, y + h / 2)
        for metal, margin in ((lower, below), (upper, above)):
            pad_w = max(w + 2 * margin, SMALLEST[metal])
            pad_h = max(h + 2 * margin, SMALLEST[metal])
            box(metal, x - pad_w / 2, y - pad_h / 2, x + pad_w / 2, y + pad_h / 2)
    return count


def label(layer, name, x0, y0, x1, y1):
    box(layer, x0, y0, x1, y1)
    box(layer, x0, y0, x1, y1, datatype=PIN_TYPE)
    top.add(gdstk.Label(name, ((x0 + x1) / 2, (y0 + y1) / 2), layer=layer, texttype=TEXT_TYPE))


# leaf cells

class Leaf:
    """A drawn block read from its GDS, with its bounding box and the metal under each port label."""

    def __init__(self, path, name):
        source = gdstk.read_gds(str(path))
        cells = {cell.name: cell for cell in source.cells}
        present = {cell.name for cell in library.cells}
        for cell in source.cells:
            if cell.name not in present:
                library.add(cell)
        self.cell = cells[name]
        (self.x0, self.y0), (self.x1, self.y1) = self.cell.bounding_box()
        self.width, self.height = self.x1 - self.x0, self.y1 - self.y0
        self.pins = {}
        shapes = {}
        for text in self.cell.labels:
            if text.texttype != TEXT_TYPE:
                continue
            if text.layer not in shapes:
                shapes[text.layer] = self.cell.get_polygons(layer=text.layer, datatype=0)
            under = [shape.bounding_box() for shape in shapes[text.layer] if shape.contain(text.origin)]
            if not under:
                raise SystemExit(f"{name}: no metal under the label {text.text}")
            widest = max(under, key=lambda b: (b[1][0] - b[0][0]) * (b[1][1] - b[0][1]))
            self.pins.setdefault(text.text, []).append((text.layer, widest))


class Placed:
    """A leaf placed with its bounding box's lower left corner at (x, y), mirrored about a vertical axis if asked."""

    def __init__(self, leaf, x, y, mirror=False):
        self.leaf, self.mirror = leaf, mirror
        if mirror:
            origin = (x + leaf.x1, y - leaf.y0)
            top.add(gdstk.Reference(leaf.cell, origin, rotation=3.141592653589793, x_reflection=True))
        else:
            origin = (x - leaf.x0, y - leaf.y0)
            top.add(gdstk.Reference(leaf.cell, origin))
        self.origin = origin
        self.x0, self.y0, self.x1, self.y1 = x, y, x + leaf.width, y + leaf.height

    def local(self, x, y):
        """A point given in the leaf's own coordinates, in the macro's."""
        return (self.origin[0] - x if self.mirror else self.origin[0] + x, self.origin[1] + y)

    def pin(self, name, index=0):
        """The metal under a port label as (layer, x0, y0, x1, y1) in the macro's coordinates."""
        layer, ((a, b), (c, d)) = self.leaf.pins[name][index]
        (p, q), (r, s) = self.local(a, b), self.local(c, d)
        return layer, min(p, r), min(q, s), max(p, r), max(q, s)


def main():
    parser = argparse.ArgumentParser(description="Draw the Akeno macro from its leaf GDS and the routed controller.")
    parser.add_argument("--no-controller", action="store_true",
                        help="leave the controller out and label its lines, to check the core alone")
    arguments = parser.parse_args()
    outline = build(arguments.no_controller)
    if arguments.no_controller:
        top.name = "akeno_core"
    target = GDS / ("akeno_core_check.gds" if arguments.no_controller else "akeno.gds")
    library.write_gds(str(target))
    x0, y0, x1, y1 = outline
    print(f"akeno: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")


def build(no_controller):
    clamp = Leaf(GDS / "akeno_clamp.gds", "akeno_clamp")
    mux = Leaf(GDS / "akeno_mux.gds", "akeno_mux")
    amp = Leaf(GDS / "akeno_amp.gds", "akeno_amp")
    bias = Leaf(GDS / "akeno_bias.gds", "akeno_bias")
    shifter = Leaf(GDS / "akeno_ls.gds", "akeno_ls")
    ctrl = None if no_controller else Leaf(CONTROLLER, "akeno_ctrl")

    # floorplan: clamps on the left edge, then the mux and the amplifier; above the amplifier a channel
    # of shielded lines, then the level shifters, the controller and the bias
    clamp_pitch = clamp.height + GAP
    clamps = [Placed(clamp, 0.0, k * clamp_pitch) for k in range(4)]
    mux_x = clamp.width + CHANNEL
    amp_x = mux_x + mux.width + 8.0
    buffer = Placed(amp, amp_x, 0.0)
    switches = Placed(mux, mux_x, buffer.y1 - mux.height - 0.5)
    track = {name: buffer.y1 + 1.5 + k * 1.0
             for k, name in enumerate(("shield0", "fb", "shield1", "vin", "shield2", "pd", "pdb", "ch", "chb", "ibias"))}
    row_y = track["ibias"] + 2.0
    order = ("ls0", "ls1", "ls2", "ls3", "lspd", "lsph")
    shifters = {name: Placed(shifter, mux_x, row_y + k * (shifter.height + 1.0), mirror=True)
                for k, name in enumerate(order)}
    column_x1 = mux_x + shifter.width
    right = buffer.x1 + 6.0
    reference = Placed(bias, right - 2.0 - bias.width, row_y)
    top_y = max(4 * clamp.height + 3 * GAP, shifters["lsph"].y1 + 2.0, reference.y1 + 2.0)
    logic = None
    if ctrl is not None:
        top_y = max(top_y, row_y + ctrl.height + 2.0)
        logic = Placed(ctrl, column_x1 + 7.0 + 6 * PITCH, top_y - 2.0 - ctrl.height)

    def amp_at(x, y):
        return buffer.local(x, y)

    # pads: Metal3 pins on the left edge over each clamp's PAD bus
    for k, placed in enumerate(clamps):
        _, x0, y0, x1, y1 = placed.pin("PAD")
        x1 = min(x1, x0 + PAD_PIN)
        via(METAL2, METAL3, (x0 + x1) / 2, (y0 + y1) / 2, x1 - x0 - 0.4, y1 - y0 - 0.4)
        label(METAL3, f"PAD{k}", 0.0, y0, x1, y1)

    # channel between the clamps and the mux: one Metal3 column a net
    lane = clamp.width + 1.5
    lanes = {}
    for name in [f"{kind}{k}" for k in range(4) for kind in ("in", "s", "sb")] + ["pdb", "pd", "ch", "chb"]:
        lanes[name] = lane
        lane += PITCH
    if lane > mux_x - 1.4:
        raise SystemExit("the channel between the clamps and the mux is too narrow")
    reach = {}

    def to_lane(name, x_end, y):
        """Metal2 from a pin's edge at x_end to the net's column."""
        hwire(METAL2, y, x_end, lanes[name])
        via(METAL2, METAL3, lanes[name], y)
        reach.setdefault(name, []).append(y)

    for k, placed in enumerate(clamps):
        _, x0, y0, x1, y1 = placed.pin("IN")
        to_lane(f"in{k}", x1 - 0.2, (y0 + y1) / 2)
    for k in range(4):
        for pin, name in ((f"IN{k}", f"in{k}"), (f"S{k}", f"s{k}"), (f"SB{k}", f"sb{k}")):
            _, x0, y0, x1, y1 = switches.pin(pin)
            to_lane(name, x0 + 0.2, (y0 + y1) / 2)
        for pin, name in (("Y", f"s{k}"), ("YB", f"sb{k}")):
            _, x0, y0, x1, y1 = shifters[f"ls{k}"].pin(pin)
            to_lane(name, x0 + 0.2, (y0 + y1) / 2)
    for copy, pins in (("lspd", (("Y", "pdb"), ("YB", "pd"))), ("lsph", (("Y", "ch"), ("YB", "chb")))):
        for pin, name in pins:
            _, x0, y0, x1, y1 = shifters[copy].pin(pin)
            to_lane(name, x0 + 0.2, (y0 + y1) / 2)
            via(METAL3, METAL4, lanes[name], track[name])
            reach[name].append(track[name])
    for name, points in reach.items():
        vwire(METAL3, lanes[name], min(points), max(points))

    # corridors right of the amplifier's second stage, and the bias's column of lines
    guard_x, fb_x, spine_x, pd_x = (amp_at(x, 0)[0] for x in (174.0, 176.0, 178.0, 180.0))
    # VBP's bus is carried under the chopper's CH and CHB drops to a riser right of them, so the
    # phase lines cross VBP there once and never on the tracks
    vin_drop, fb_drop, vbp_drop = (amp_at(x, 0)[0] for x in (130.4, 4.0, 171.0))
    _, *vin_pin = switches.pin("VIN")
    vin_x = (vin_pin[0] + vin_pin[2]) / 2
    bias_x = reference.x0
    bias_lines = {"pd": bias_x - 4.0, "pdb": bias_x - 3.2, "ibias": bias_x - 2.4, "vbp": bias_x - 1.6}

    # VIN: mux column up to its track, along it, and down onto the pair's INP bus
    inp_y = amp_at(0, 47.4)[1]
    via(METAL2, METAL3, vin_x, (vin_pin[1] + vin_pin[3]) / 2)
    vwire(METAL3, vin_x, (vin_pin[1] + vin_pin[3]) / 2, track["vin"])
    via(METAL3, METAL4, vin_x, track["vin"])
    hwire(METAL4, track["vin"], vin_x, vin_drop)
    via(METAL3, METAL4, vin_drop, track["vin"])
    vwire(METAL3, vin_drop, inp_y, track["vin"])
    via(METAL2, METAL3, vin_drop, inp_y)

    # OUT: off the second stage's riser to the right edge, between AVSS shields
    out_y = amp_at(0, -8.6)[1]
    out_riser = amp_at(146.08, 0)[0]
    via(METAL3, METAL4, out_riser, out_y)
    hwire(METAL4, out_y, out_riser, right - WIRE / 2)
    for offset in (-1.5, 1.5):
        hwire(METAL4, out_y + offset, out_riser, right - 1.0)
        via(METAL3, METAL4, spine_x, out_y + offset)
    via(METAL3, METAL4, right - 0.6, out_y)
    label(METAL3, "OUT", right - 1.0, out_y - 0.5, right, out_y + 0.5)

    # feedback: up the corridor, along its track, down onto INN
    inn_y = amp_at(0, 46.4)[1]
    via(METAL3, METAL4, fb_x, out_y)
    vwire(METAL3, fb_x, out_y, track["fb"])
    via(METAL3, METAL4, fb_x, track["fb"])
    hwire(METAL4, track["fb"], fb_drop, fb_x)
    via(METAL3, METAL4, fb_drop, track["fb"])
    vwire(METAL3, fb_drop, inn_y, track["fb"])
    via(METAL2, METAL3, fb_drop, inn_y)

    # shields on AVSS, joined by a spine on each side of the feedback riser
    for name in ("shield0", "shield1", "shield2"):
        hwire(METAL4, track[name], vin_x - 1.0, spine_x)
        via(METAL3, METAL4, spine_x, track[name])
    vwire(METAL3, spine_x, out_y - 1.5, track["shield2"])
    for y in (out_y - 1.5, out_y + 1.5, track["shield0"], track["shield1"]):
        via(METAL3, METAL4, guard_x, y)
    vwire(METAL3, guard_x, out_y - 1.5, track["shield1"])

    # power-down to the amplifier: along its track, down the corridor, onto PD
    pd_y = amp_at(0, -30.3)[1]
    pd_pin = amp_at(134.0, -30.3)
    hwire(METAL4, track["pd"], lanes["pd"], pd_x)
    via(METAL3, METAL4, pd_x, track["pd"])
    vwire(METAL3, pd_x, pd_y, track["pd"])
    via(METAL3, METAL4, pd_x, pd_y)
    hwire(METAL4, pd_y, pd_pin[0], pd_x)
    via(METAL2, METAL4, *pd_pin)

    # the bias's lines from its left edge
    for pin, name in (("PD", "pd"), ("PDB", "pdb"), ("IBIAS", "ibias"), ("VBP", "vbp")):
        _, x0, y0, x1, y1 = reference.pin(pin)
        y = (y0 + y1) / 2
        x = bias_lines[name]
        hwire(METAL2, y, x, x0 + 0.2)
        via(METAL2, METAL3, x, y)
        if name == "vbp":
            continue
        vwire(METAL3, x, track[name], y)
        via(METAL3, METAL4, x, track[name])
    hwire(METAL4, track["pdb"], lanes["pdb"], bias_lines["pdb"])

    # VBP: down to its own level below the bias, across, and onto the tail's VBP bus
    vbp_pin = reference.pin("VBP")
    vbp_level = row_y - 0.5
    vwire(METAL3, bias_lines["vbp"], vbp_level, (vbp_pin[2] + vbp_pin[4]) / 2)
    via(METAL3, METAL4, bias_lines["vbp"], vbp_level)
    hwire(METAL4, vbp_level, vbp_drop, bias_lines["vbp"])
    via(METAL3, METAL4, vbp_drop, vbp_level)
    vbp_bus = amp_at(0, 46.4)[1]
    hwire(METAL2, vbp_bus, amp_at(167.0, 0)[0], vbp_drop, 0.5)
    vwire(METAL3, vbp_drop, vbp_bus, vbp_level)
    via(METAL2, METAL3, vbp_drop, vbp_bus)

    # chopper phase: along the tracks, down onto CH and CHB at the amplifier's top edge
    for pin, name in (("CH", "ch"), ("CHB", "chb")):
        _, x0, y0, x1, y1 = buffer.pin(pin)
        x = (x0 + x1) / 2
        hwire(METAL4, track[name], lanes[name], x)
        via(METAL3, METAL4, x, track[name])
        vwire(METAL3, x, buffer.y1 - 0.3, track[name])

    # IBIAS: along its track to the right edge
    hwire(METAL4, track["ibias"], bias_lines["ibias"], right - WIRE / 2)
    via(METAL3, METAL4, right - 0.6, track["ibias"])
    label(METAL3, "IBIAS", right - 1.0, track["ibias"] - 0.5, right, track["ibias"] + 0.5)

    # shifter enables: pdb to the four channel copies and the phase copy, AVDD to the power-down copy
    enable_x = column_x1 + 1.0
    enables = [track["pdb"]]
    for copy in ("ls0", "ls1", "ls2", "ls3", "lsph"):
        _, x0, y0, x1, y1 = shifters[copy].pin("EN")
        hwire(METAL2, (y0 + y1) / 2, x1 - 0.2, enable_x)
        via(METAL2, METAL3, enable_x, (y0 + y1) / 2)
        enables.append((y0 + y1) / 2)
    vwire(METAL3, enable_x, min(enables), max(enables))
    via(METAL3, METAL4, enable_x, track["pdb"])

    # supplies
    supply(clamps, switches, buffer, shifters, reference, logic, right, row_y, top_y, amp_at)

    # controller or, without it, labels on the shifters' inputs
    inputs = {f"S{k}": shifters[f"ls{k}"].pin("A") for k in range(4)}
    inputs["PDB"] = shifters["lspd"].pin("A")
    inputs["PH"] = shifters["lsph"].pin("A")
    if logic is None:
        for name, (layer, x0, y0, x1, y1) in inputs.items():
            label(METAL2, name, x1 - 1.0, y0, x1, y1)
    else:
        controller(logic, inputs, column_x1, top_y)

    return 0.0, 0.0, right, top_y


def supply(clamps, switches, buffer, shifters, reference, logic, right, row_y, top_y, amp_at):
    """Leaf rails up to TopMetal1 columns and TopMetal2 straps; the straps are the macro's supply pins."""
    straps = {}

    def strap(name, y, x0, x1, width=3.0):
        box(TOPMETAL2, x0, y - width / 2, x1, y + width / 2)
        straps.setdefault(name, []).append((y, x0, x1, width))

    def column(x, y0, y1):
        box(TOPMETAL1, x - 0.82, y0, x + 0.82, y1)

    avss_low = amp_at(0, -28.0)[1]
    avdd_y = amp_at(0, 49.7)[1]
    # the upper straps run between the level shifters' capacitors and within the controller's straps
    order = list(shifters.values())
    gaps = [(below.local(0, 12.8)[1] + above.local(0, 2.8)[1]) / 2 for below, above in zip(order, order[1:])]
    gaps.append(order[-1].y1 + 2.5)
    low, high = (logic.y0 + 5.5, logic.y1 - 5.5) if logic is not None else (row_y, top_y)
    inside = [y for y in gaps if low <= y <= high]
    if len(inside) < 2:
        raise SystemExit("no room for the AVSS and DVDD straps between the level shifters' capacitors")
    avss_high, dvdd_y = inside[0], inside[-1]
    strap("AVSS", avss_low, 0.0, right)
    strap("AVDD", avdd_y, 0.0, right)
    strap("AVSS", avss_high, 0.0, reference.x0 + 15.0)
    dvdd_right = logic.x1 if logic is not None else shifters["lspd"].x1 + 2.0
    strap("DVDD", dvdd_y, shifters["lspd"].x0, dvdd_right)

    # amplifier rails straight up to the straps
    for x in (20.0, 60.0, 100.0, 150.0):
        via(METAL1, TOPMETAL2, *amp_at(x, 49.7), 0.6, 0.4)
    for x in (20.0, 33.0, 67.0, 105.0, 116.0):
        via(METAL1, TOPMETAL2, *amp_at(x, -28.0), 0.6, 0.4)

    # clamp column: one TopMetal1 column for each rail
    avss_x, avdd_x = clamps[0].x0 + 6.0, clamps[0].x1 - 6.0
    # the rails carry Metal2 over their whole length, so the stacks start there
    for placed in clamps:
        for name, x in (("AVSS", avss_x), ("AVDD", avdd_x)):
            _, x0, y0, x1, y1 = placed.pin(name)
            via(METAL2, TOPMETAL1, x, (y0 + y1) / 2, 3.0, min(3.0, y1 - y0 - 0.5))
    column(avss_x, clamps[0].y0, top_y)
    column(avdd_x, clamps[0].y0, clamps[-1].y1)
    via(TOPMETAL1, TOPMETAL2, avss_x, avss_low)
    via(TOPMETAL1, TOPMETAL2, avss_x, avss_high)
    via(TOPMETAL1, TOPMETAL2, avdd_x, avdd_y)

    # mux rails
    rails = {"AVSS": switches.local(0.5, 0)[0], "AVDD": switches.local(34.66, 0)[0]}
    for name, x in rails.items():
        for y in (8.0, 26.8, 45.6, 64.4):
            via(METAL1, TOPMETAL1, x, switches.local(0, y)[1], 0.4, 0.6)
        column(x, min(switches.y0, avss_low - 1.5), switches.y1)
    via(TOPMETAL1, TOPMETAL2, rails["AVSS"], avss_low)
    via(TOPMETAL1, TOPMETAL2, rails["AVDD"], avdd_y)

    # level shifters: AVSS, AVDD and DVDD columns
    first, last = shifters["ls0"], shifters["lsph"]
    points = {"AVSS": (59.0, 0.5), "AVDD": (22.0, 11.25), "DVDD": (0.25, 6.0)}
    for name, (x, y) in points.items():
        for placed in shifters.values():
            via(METAL1, TOPMETAL1, *placed.local(x, y), 0.3, 0.4)
    # the power-down copy's enable goes to AVDD beside its QB line, then across to the column
    enable = shifters["lspd"].local(24.5, 10.4)
    via(METAL2, TOPMETAL1, *enable, 0.3, 0.3)
    box(TOPMETAL1, shifters["lspd"].local(22.0, 0)[0], enable[1] - 0.82, enable[0], enable[1] + 0.82)
    avss_column = first.local(59.0, 0)[0]
    avdd_column = first.local(22.0, 0)[0]
    dvdd_column = first.local(0.25, 0)[0]
    column(avss_column, first.y0, last.y1)
    column(avdd_column, avdd_y - 1.5, last.y1)
    column(dvdd_column, first.y0, max(last.y1, dvdd_y + 1.5))
    via(TOPMETAL1, TOPMETAL2, avss_column, avss_high)
    via(TOPMETAL1, TOPMETAL2, avdd_column, avdd_y)
    via(TOPMETAL1, TOPMETAL2, dvdd_column, dvdd_y)

    # bias rails
    avdd_at = reference.local(4.0, 26.45)
    avss_at = reference.local(9.0, -6.5)
    via(METAL1, TOPMETAL1, *avdd_at, 0.4, 0.4)
    via(METAL1, TOPMETAL1, *avss_at, 0.4, 0.4)
    column(avdd_at[0], avdd_y - 1.5, avdd_at[1] + 0.82)
    column(avss_at[0], avss_at[1] - 0.82, avss_high + 1.5)
    via(TOPMETAL1, TOPMETAL2, avdd_at[0], avdd_y)
    via(TOPMETAL1, TOPMETAL2, avss_at[0], avss_high)

    # the controller's Metal5 straps
    if logic is not None:
        for name, x, y0, y1 in logic_straps(logic):
            target = {"VDD": dvdd_y, "VSS": avss_high}[name]
            if y0 < target < y1:
                via(METAL5, TOPMETAL2, x, target, 0.6, 0.6)

    # pins
    for name, pieces in straps.items():
        for y, x0, x1, width in pieces:
            box(TOPMETAL2, x0, y - width / 2, x1, y + width / 2, datatype=PIN_TYPE)
            top.add(gdstk.Label(name, ((x0 + x1) / 2, y), layer=TOPMETAL2, texttype=TEXT_TYPE))


def logic_straps(logic):
    """The controller's Metal5 straps as (net, x, y0, y1), the net read from the label on each."""
    cell = logic.leaf.cell
    texts = [text for text in cell.labels if text.layer == METAL5]
    found = []
    for shape in cell.get_polygons(layer=METAL5, datatype=0, depth=0):
        (x0, y0), (x1, y1) = shape.bounding_box()
        if y1 - y0 < 3 * (x1 - x0):
            continue
        names = {text.text for text in texts if shape.contain(text.origin)}
        if len(names) != 1 or not names <= {"VDD", "VSS"}:
            raise SystemExit(f"the controller's strap at x = {x0:.2f} um carries no single VDD or VSS label")
        (a, b), (c, d) = logic.local(x0, y0), logic.local(x1, y1)
        strap = (names.pop(), (a + c) / 2, min(b, d), max(b, d))
        if strap not in found:
            found.append(strap)
    if {name for name, *_ in found} != {"VDD", "VSS"}:
        raise SystemExit("the controller has no VDD and VSS straps on Metal5")
    return found


def controller(logic, inputs, column_x1, top_y):
    """The controller's inputs from the top edge, its outputs across to the level shifters."""
    for name in ("CLK", "RST_N", "EN", "SEL0", "SEL1", "PHASE", "RDY"):
        _, x0, y0, x1, y1 = logic.pin(name)
        x = (x0 + x1) / 2
        vwire(METAL2, x, y1, top_y - 0.5, x1 - x0)
        via(METAL2, METAL3, x, top_y - 0.5)
        label(METAL3, name, x - 0.2, top_y - 1.0, x + 0.2, top_y)

    turn = logic.x0 - 1.0
    for k, name in enumerate(("S0", "S1", "S2", "S3", "PDB", "PH")):
        _, x0, y0, x1, y1 = logic.pin(name)
        y = (y0 + y1) / 2
        hwire(METAL3, y, turn, x0 + 0.1, y1 - y0)
        via(METAL3, METAL4, turn, y)
        _, a0, b0, a1, b1 = inputs[name]
        lane = column_x1 + 2.0 + k * PITCH
        source = (b0 + b1) / 2
        hwire(METAL2, source, a1 - 0.2, lane)
        via(METAL2, METAL3, lane, source)
        vwire(METAL3, lane, source, y)
        via(METAL3, METAL4, lane, y)
        hwire(METAL4, y, lane, turn)


if __name__ == "__main__":
    main()
