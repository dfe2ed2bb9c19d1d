#!/usr/bin/env python3
import json
import os
import sys

sys.dont_write_bytecode = True

from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import pcells  # noqa: E402

ACTIV, GATPOLY, CONT, METAL1, METAL2, METAL3, METAL5 = 1, 5, 6, 8, 10, 30, 67
VIA1, VIA2, NWELL, TGO, TOPMETAL1 = 19, 29, 31, 44, 126
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "gds"

GAP = 0.8
LANE = 0.3
PITCH = 0.55
CLEAR = 0.3

sheet = pcells.Sheet("akeno_ls")
library, top = sheet.library, sheet.top
box, pcell, place, via2, port = sheet.box, sheet.pcell, sheet.place, sheet.via2, sheet.port


# the strips sit at a tight pitch, so Metal1 under each Via1 is only 0.21 um wide
def via1(x, y):
    sheet.via1(x, y, landing=0.21)
sizes = pcells.schematic("akeno_ls")
kit = gdstk.read_gds(str(STDCELLS / "sg13g2_stdcell.gds"), unit=1e-6)
inverter = next(cell for cell in kit.cells if cell.name == sizes["xinv"][0])
library.add(inverter)


def extent(cell, layer):
    corners = [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == (layer, 0)]
    return (min(corner[0][0] for corner in corners), min(corner[0][1] for corner in corners),
            max(corner[1][0] for corner in corners), max(corner[1][1] for corner in corners))


class Device:
    """One hv MOS from the schematic, placed with its active's top edge on a common line."""

    def __init__(self, name, gate, even, odd):
        model, values = sizes[name]
        kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[model]
        self.parameters = dict(kind=kind, w=values["w"], l=values["l"], ng=int(values.get("ng", 1)))
        cell = pcell(**self.parameters)
        shapes = {}
        for polygon in cell.polygons:
            shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
        self.x0, self.y0, x1, y1 = extent(cell, ACTIV)
        self.width, self.height = x1 - self.x0, y1 - self.y0
        self.strips = sorted((corner[0][0] + corner[1][0]) / 2 - self.x0 for corner in shapes[(METAL1, 0)])
        self.gates = sorted((corner[0][0] - self.x0, corner[1][0] - self.x0) for corner in shapes[(GATPOLY, 0)])
        self.gate, self.nets = gate, (even, odd)

    def put(self, x, y_top):
        self.x = x
        parameters = dict(self.parameters)
        place(parameters.pop("kind"), x - self.x0, y_top - self.height - self.y0, **parameters)
        return x + self.width


# rows
# Both rows hang from one line with the gate side up: N toward the controller and toward the mux, P between.
# Supply strips go down to the rails, every other terminal up to a lane.

inverter_x, rail = 1.0, (0.0, 1.0)
rail_middle = sum(rail) / 2
left_row = [Device("xn1", "A", "AVSS", "QB"), Device("xn2", "AB", "AVSS", "Q"), Device("xn3", "QB", "AVSS", "QN"),
            Device("xn5", "EN", "AVSS", "NS"), Device("xn4", "QN", "NS", "N1")]
middle_row = [Device("xp1", "Q", "QB", "AVDD"), Device("xp2", "QB", "Q", "AVDD"), Device("xp3", "QB", "QN", "AVDD"),
              Device("xp5", "EN", "N1", "AVDD"), Device("xp4", "QN", "AVDD", "N1"),
              Device("xp8", "N1", "AVDD", "X1"), Device("xp9", "X1", "AVDD", "X2"),
              Device("xp10", "X1", "AVDD", "YB"), Device("xp11", "X2", "AVDD", "Y")]
right_row = [Device("xn8", "N1", "AVSS", "X1"), Device("xn9", "X1", "AVSS", "X2"),
             Device("xn10", "X1", "AVSS", "YB"), Device("xn11", "X2", "AVSS", "Y")]
devices = left_row + middle_row + right_row
y_top = rail[1] + 0.3 + max(device.height for device in devices)

# xpw is the longest part and sets the width
keeper_sizes = dict(w=sizes["xpw"][1]["w"], l=sizes["xpw"][1]["l"], ng=1)
keeper_x0, _, keeper_x1, _ = extent(pcell("pmosHV", **keeper_sizes), ACTIV)
keeper_x = 1.2
keeper_length = keeper_x1 - keeper_x0
right_edge = keeper_x + keeper_length + 0.62

inverter_width = extent(inverter, ACTIV)[2]
x = inverter_x + inverter_width + 2.5
left_x0 = x
for device in left_row:
    x = device.put(x, y_top) + GAP
left_x1 = x - GAP
middle_x0 = left_x1 + 3.0
x = middle_x0
for device in middle_row:
    x = device.put(x, y_top) + GAP
    if device.gate == "QN":
        avdd_x = x + 0.4
        x += 1.2
middle_x1 = x - GAP
right_x1 = right_edge - 1.5
right_x0 = right_x1 - sum(device.width for device in right_row) - GAP * (len(right_row) - 1)
x = right_x0
for device in right_row:
    x = device.put(x, y_top) + GAP

# gate straps and terminals
contacts = []
for device in devices:
    supply = "AVSS" if device.parameters["kind"] == "nmosHV" else "AVDD"
    for left, right in device.gates:
        box(GATPOLY, device.x + left, y_top, device.x + right, y_top + 0.55)
    box(GATPOLY, device.x + device.gates[0][0], y_top + 0.25, device.x + device.gates[-1][1], y_top + 0.55)
    left, right = device.gates[len(device.gates) // 2]
    centre = device.x + (left + right) / 2
    box(CONT, centre - 0.08, y_top + 0.32, centre + 0.08, y_top + 0.48)
    contacts.append((device.gate, centre, y_top + 0.27))
    for index, strip in enumerate(device.strips):
        net = device.nets[index % 2]
        centre = device.x + strip
        if net == supply:
            box(METAL1, centre - 0.08, rail_middle, centre + 0.08, y_top - device.height + 0.1)
        else:
            contacts.append((net, centre, y_top - 0.1))

# inverter from the kit's own library, on DVDD and the shared substrate
top.add(gdstk.Reference(inverter, (inverter_x, rail_middle)))
pins = {}
for label in inverter.labels:
    for polygon in inverter.polygons:
        if (polygon.layer, polygon.datatype) == (METAL1, 2) and polygon.contain(label.origin):
            (x0, y0), (x1, y1) = polygon.bounding_box()
            pins[label.text] = (inverter_x + x0, rail_middle + y0, inverter_x + x1, rail_middle + y1)

# A from its pin centre, AB from low on the output pin, clear of the A pad
inverter_a = ((pins["A"][0] + pins["A"][2]) / 2, (pins["A"][1] + pins["A"][3]) / 2)
inverter_y = ((pins["Y"][0] + pins["Y"][2]) / 2, pins["Y"][1] + 0.4)
riser_ab = inverter_x + inverter_width + 0.46
for x, y in (inverter_a, inverter_y):
    via1(x, y)
box(METAL2, inverter_a[0] - 0.2, inverter_a[1] - 0.2, inverter_a[0] + 0.2, inverter_a[1] + 0.2)
box(METAL2, inverter_y[0] - 0.2, inverter_y[1] - 0.2, riser_ab + 0.2, inverter_y[1] + 0.2)
via2(inverter_a[0], inverter_a[1])
via2(riser_ab, inverter_y[1])
risers = [("A", inverter_a[0], inverter_a[1]), ("AB", riser_ab, inverter_y[1])]

# xc sits left of the via stack of its top plate, clear of that stack's Metal5
cap = sizes["xc"][1]
cap_w, cap_l = pcells.number(cap["w"]), pcells.number(cap["l"])
stack_x = middle_x0 - 2.0
cap_x = stack_x - 0.35 - 0.3 - 0.6 - cap_w
plate_x = cap_x + cap_w / 2

# lanes
# While AVDD ramps with DVDD absent the latch is decided by a few femtofarads. Q lies only beside QN,
# and QB between N1 and EN, which the power-down copy ties to AVDD, so the lanes lift QB and not Q.
TRACKS = [["A", "Q", "Y"], ["AB", "QN", "X1"], ["NS", "N1"], ["QB", "YB"], ["EN", "X2"]]
spans = {}
for net, x, _ in contacts + risers:
    spans.setdefault(net, []).append(x)
spans["QB"].append(plate_x)
for net in ("A", "EN"):
    spans[net].append(0.0)
for net in ("Y", "YB"):
    spans[net].append(right_edge)
track_of = {net: index for index, nets in enumerate(TRACKS) for net in nets}
for nets in TRACKS:
    for left, right in zip(nets, nets[1:]):
        if max(spans[left]) + 0.4 + CLEAR > min(spans[right]):
            sys.exit(f"lanes {left} and {right} overlap on one track")
lane_y0 = y_top + 0.9


def lane(net):
    return lane_y0 + PITCH * track_of[net]


for net, xs in spans.items():
    box(METAL2, max(0.0, min(xs) - 0.2), lane(net) - LANE / 2, min(right_edge, max(xs) + 0.2), lane(net) + LANE / 2)
for net, x, y in contacts:
    box(METAL1, x - 0.08, y, x + 0.08, lane(net) + 0.145)
    via1(x, lane(net))
for net, x, y in risers:
    box(METAL3, x - 0.15, y - 0.145, x + 0.15, lane(net) + 0.145)
    via2(x, lane(net))
lanes_top = lane_y0 + PITCH * (len(TRACKS) - 1) + LANE / 2

# well tie over the lanes, with the keeper above it
# The tie is 0.62 shorter than xpw at each end, so its buried layer needs no more well than xpw.
tie_y = lanes_top + 0.2
tie_middle = tie_y + 0.5
tie_x0, tie_x1 = keeper_x + 0.62, keeper_x + keeper_length - 0.62
place("ntap1", tie_x0, tie_y, w=f"{tie_x1 - tie_x0:.4g}u", l="1u")
keeper_y = tie_y + 1.7
place("pmosHV", keeper_x - keeper_x0, keeper_y, **keeper_sizes)
top_edge = keeper_y + 0.92
gate_left = keeper_x + 0.34
box(GATPOLY, gate_left, keeper_y + 0.3, gate_left + 0.4, keeper_y + 0.85)
box(CONT, gate_left + 0.12, keeper_y + 0.62, gate_left + 0.28, keeper_y + 0.78)
box(METAL1, 0.0, keeper_y + 0.57, gate_left + 0.28, keeper_y + 0.83)
source = keeper_x + keeper_length - 0.15
box(METAL1, source - 0.08, tie_y + 0.03, source + 0.08, keeper_y + 0.1)
box(METAL1, tie_x1 - 0.5, tie_y + 0.03, source + 0.08, tie_y + 0.97)

# keeper drain to qb through the riser of xc's bottom plate
drain = keeper_x + 0.15
via1(drain, keeper_y + 0.15)
box(METAL1, drain - 0.25, keeper_y - 0.1, drain + 0.15, keeper_y + 0.32)
box(METAL2, drain - 0.2, keeper_y - 0.05, plate_x + 0.2, keeper_y + 0.35)
via2(plate_x, keeper_y + 0.15)
via2(plate_x, lane("QB"))

# rails under the rows
place("ptap1", left_x0 - 0.5, rail[0], w=f"{left_x1 - left_x0 + 1.0:.4g}u", l="1u")
place("ptap1", right_x0 - 0.5, rail[0], w=f"{right_x1 - right_x0 + 1.0:.4g}u", l="1u")
box(METAL1, inverter_x + 1.0, pins["VSS"][1], left_x0, pins["VSS"][3])
box(METAL1, middle_x0, rail[0] + 0.03, middle_x1, rail[1] - 0.03)
box(METAL1, avdd_x - 0.25, rail[0] + 0.5, avdd_x + 0.25, tie_middle)

# the two substrate ties also meet in metal, over the AVDD rail
bus_left, bus_right = left_x1 - 0.2, right_x0 + 0.2
box(METAL2, bus_left - 0.3, rail_middle - 0.25, bus_right + 0.3, rail_middle + 0.25)
for x in (bus_left, bus_right):
    via1(x, rail_middle)

# dvdd from the inverter's rail up the controller edge to the keeper's gate
box(METAL1, 0.0, pins["VDD"][1], inverter_x + 0.5, pins["VDD"][3])
box(METAL1, 0.0, pins["VDD"][1], 0.5, keeper_y + 0.83)

# wells and thick oxide
lowest = y_top - max(device.height for device in middle_row)
box(NWELL, middle_x0 - 0.62, lowest - 0.62, middle_x1 + 0.62, tie_y)
box(NWELL, keeper_x - 0.62, tie_y - 1.24, right_edge, top_edge)
box(TGO, left_x0 - 1.0, rail[0] - 0.3, right_edge, top_edge)
box(TGO, keeper_x - 0.62, tie_y - 1.24, right_edge, top_edge)

# xc over the tie, top plate to it through a stack, bottom plate down to the qb riser
cap_top = tie_middle + 0.82
cap_y = cap_top + 0.11 - cap_l
place("cmim", cap_x, cap_y, w=cap["w"], l=cap["l"])
place("via_stack", stack_x, tie_middle, b_layer="Metal1", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
box(TOPMETAL1, cap_x + cap_w - 1.0, tie_middle - 0.82, stack_x, cap_top)
plate_y = cap_y - 1.0
box(METAL5, plate_x - 0.4, plate_y - 0.35, plate_x + 0.4, cap_y)
place("via_stack", plate_x, plate_y, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
box(METAL3, plate_x - 0.35, min(plate_y, lane("QB")) - 0.3, plate_x + 0.35, keeper_y + 0.3)

# ports: A, EN and DVDD on the controller edge (left), Y and YB on the mux edge (right)
port("A", 0.2, lane("A"), METAL2)
port("EN", 0.2, lane("EN"), METAL2)
port("DVDD", 0.25, (pins["VDD"][1] + pins["VDD"][3]) / 2, METAL1)
port("Y", right_edge - 0.2, lane("Y"), METAL2)
port("YB", right_edge - 0.2, lane("YB"), METAL2)
port("AVSS", left_x0 + 0.5, rail_middle, METAL1)
port("AVDD", tie_x0 + 1.0, tie_middle, METAL1)

target = ROOT / "build" / "gds" / "akeno_ls.gds"
target.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(target))
(ROOT / "build" / "gds" / "akeno_ls.centroids.json").write_text(json.dumps({}) + "\n")
(x0, y0), (x1, y1) = top.bounding_box()
print(f"akeno_ls: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
