#!/usr/bin/env python3
import json
import sys

sys.dont_write_bytecode = True

from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import pcells  # noqa: E402

ACTIV, GATPOLY, CONT, METAL1, METAL2 = 1, 5, 6, 8, 10
PSD, VIA1, NWELL, TGO, METAL5, TOPMETAL1 = 14, 19, 31, 44, 67, 126

BUS = 0.5
GAP = 0.6

sheet = pcells.Sheet("akeno_bias")
library, top = sheet.library, sheet.top
box, place, via1, port = sheet.box, sheet.place, sheet.via1, sheet.port


def outline(cell):
    shapes = {}
    for polygon in cell.polygons:
        shapes.setdefault((polygon.layer, polygon.datatype), []).append(polygon.bounding_box())
    active = shapes[(ACTIV, 0)]
    left = min(corner[0][0] for corner in active)
    right = max(corner[1][0] for corner in active)
    strips = sorted((corner[0][0] + corner[1][0]) / 2 for corner in shapes[(METAL1, 0)])
    gates = sorted((corner[0][0], corner[1][0]) for corner in shapes[(GATPOLY, 0)])
    return left, right, strips, gates


# sizes from the schematic

devices = pcells.sizes("akeno_bias")


def fingers(name):
    return pcells.fingers(devices[name])


# transistor rows
# A row hangs its pieces from the gate edge; direction +1 puts the gate side above it.
# A piece is (ng, finger width, length, gate, nets of its ng + 1 strips). Signal strips and
# gates rise on Metal1 to their bus at lanes[net]; supply strips run to the tie at the far side.

def row(x, edge, direction, kind, pieces, lanes, supply, tie):
    def y(v):
        return edge + direction * v

    spans = {}
    centres = []
    x0 = x
    for ng, width, length, gate, strips in pieces:
        cell = place(kind, x, edge - width if direction > 0 else edge, w=f"{ng * width:.4g}u", l=f"{length:.4g}u", ng=ng)
        left, right, strip_x, gate_x = outline(cell)

        # gate strap over the gate side
        for start, end in gate_x:
            box(GATPOLY, x + start, y(0), x + end, y(0.55))
        box(GATPOLY, x + gate_x[0][0], y(0.25), x + gate_x[-1][1], y(0.55))
        for start, end in gate_x:
            centre = x + (start + end) / 2
            box(CONT, centre - 0.08, y(0.32), centre + 0.08, y(0.48))
            box(METAL1, centre - 0.145, y(0.255), centre + 0.145, y(0.545))
            if gate != supply:
                box(METAL1, centre - 0.08, y(0.4), centre + 0.08, lanes[gate])
                via1(centre, lanes[gate])
                spans.setdefault(gate, []).append(centre)
            centres.append((centre, edge - direction * width / 2, width))

        # source and drain strips
        for strip, net in zip(strip_x, strips):
            centre = x + strip
            if net == supply:
                box(METAL1, centre - 0.08, y(0.545 if gate == supply else 0), centre + 0.08, tie)
            else:
                box(METAL1, centre - 0.08, y(0), centre + 0.08, lanes[net])
                via1(centre, lanes[net])
                spans.setdefault(net, []).append(centre)

        # a dummy's gate joins its strips at the strap
        if gate == supply:
            box(METAL1, x + strip_x[0] - 0.08, y(0.255), x + strip_x[-1] + 0.08, y(0.545))
        x += right - left + GAP
    return spans, centres, (x0, x - GAP)


def bus(y, left, right):
    box(METAL2, left, y - BUS / 2, right, y + BUS / 2)


def alternate(ng, first, second):
    return [first if strip % 2 == 0 else second for strip in range(ng + 1)]


# nmos row: xmb1 and xmb2 as A B B A with a dummy finger at each end of the same diffusion, then xms1
# The A and B fingers meet only on source strips, so the a-b-b-a order needs an even ng.
width_a, length_a, count_a = fingers("xmb1")
width_b, length_b, count_b = fingers("xmb2")
if (width_a, length_a, count_a) != (width_b, length_b, count_b) or count_a % 2:
    sys.exit("xmb1 and xmb2 must share w, l and an even ng to form one a-b-b-a row")
order = ["xmb1"] * (count_a // 2) + ["xmb2"] * count_a + ["xmb1"] * (count_a // 2)
drain = {"xmb1": "IBIAS", "xmb2": "VBP"}
mirror_strips = []
for strip in range(len(order) + 1):
    beside = {order[finger] for finger in (strip - 1, strip) if 0 <= finger < len(order)}
    if strip % 2:
        mirror_strips.append("AVSS")
    elif len(beside) == 1:
        mirror_strips.append(drain[beside.pop()])
    else:
        sys.exit(f"strip {strip} of the mirror row would join the drains of xmb1 and xmb2")

# The end strips are xmb1's drains, so the dummies take IBIAS on gate, source and drain and draw nothing.
if mirror_strips[0] != "IBIAS" or mirror_strips[-1] != "IBIAS":
    sys.exit("the mirror row must end on xmb1's drains for its dummies to be shorted on IBIAS")
width_s1, length_s1, count_s1 = fingers("xms1")
nmos = [(len(order) + 2, width_a, length_a, "IBIAS", ["IBIAS"] + mirror_strips + ["IBIAS"]),
        (count_s1, width_s1, length_s1, "PD", alternate(count_s1, "IBIAS", "AVSS"))]

# lanes between the rows, nmos gate edge at 0 and pmos gate edge above them
lanes = {"PD": 1.2, "IBIAS": 2.2, "VBP": 3.2, "PDB": 4.2}
pmos_edge = 5.4
tallest_n = max(piece[1] for piece in nmos)
tie = -(tallest_n + 1.5)
spans, centres, (nmos_x0, nmos_x1) = row(0.0, 0.0, 1, "nmosHV", nmos, lanes, "AVSS", tie)
place("ptap1", nmos_x0, tie - 0.5, w=f"{nmos_x1 - nmos_x0:.4g}u", l="1u")

# matched pair centroids, finger centres weighted by finger width, dummies left out
mirror = centres[1:1 + len(order)]


def centroid(device):
    picked = [centre for centre, owner in zip(mirror, order) if owner == device]
    weight = sum(width for _, _, width in picked)
    return (sum(x * width for x, _, width in picked) / weight, sum(y * width for _, y, width in picked) / weight)


(ax, ay), (bx, by) = centroid("xmb1"), centroid("xmb2")
offsets = {"xmb1/xmb2": [round(ax - bx, 4) + 0.0, round(ay - by, 4) + 0.0]}

# pmos row between two side ties, gate side down to the lanes
width_3, length_3, count_3 = fingers("xmb3")
width_s2, length_s2, count_s2 = fingers("xms2")
pmos = [(count_3, width_3, length_3, "VBP", alternate(count_3, "AVDD", "VBP")),
        (count_s2, width_s2, length_s2, "PDB", alternate(count_s2, "VBP", "AVDD"))]
tallest_p = max(piece[1] for piece in pmos)
rail = pmos_edge + tallest_p + 1.05
ntap_height = tallest_p + 1.6
pmos_spans, _, (pmos_x0, pmos_x1) = row(2.0, pmos_edge, -1, "pmosHV", pmos, lanes, "AVDD", rail)
for net, found in pmos_spans.items():
    spans.setdefault(net, []).extend(found)

# LU.a holds for any finger height because the ties run beside the row
left_tap, right_tap = pmos_x0 - 2.0, pmos_x1 + 1.0
for x in (left_tap, right_tap):
    place("ntap1", x, pmos_edge, w="1u", l=f"{ntap_height:.4g}u")
box(METAL1, left_tap + 0.08, rail - 0.45, right_tap + 0.92, rail + 0.45)
box(PSD, pmos_x0 - 0.18, pmos_edge - 0.4, pmos_x1 + 0.18, pmos_edge + tallest_p + 0.4)

# the ntap's nBuLay reaches 0.24 um past its active and must stay 1 um inside the NWell (NBL.a)
box(NWELL, left_tap - 1.24, pmos_edge - 1.24, right_tap + 2.24, pmos_edge + ntap_height + 1.24)

# one thick-oxide region over both rows, because regions closer than 0.86 um fail TGO.e
box(TGO, nmos_x0 - 0.62, -tallest_n - 0.62, nmos_x1 + 0.62, pmos_edge)
box(TGO, left_tap - 0.62, 0.0, right_tap + 1.62, pmos_edge + tallest_p + 0.62)
mos_x0, mos_x1 = min(nmos_x0, left_tap), max(nmos_x1, right_tap + 1.0)

# MIM capacitors at the right-hand side, away from the amplifier, which sits to the left in the macro
filter_cap, hold_cap = devices["xcf"], devices["xcd"]
cf_x0 = max(mos_x1 + 1.24, nmos_x1) + 4.0
cf_y0 = tie - 0.5
place("cmim", cf_x0, cf_y0, w=f"{filter_cap['w']:g}u", l=f"{filter_cap['l']:g}u")
cd_x0 = cf_x0 + filter_cap["w"] + 5.0
place("cmim", cd_x0, cf_y0, w=f"{hold_cap['w']:g}u", l=f"{hold_cap['l']:g}u")


# each top plate leaves on a TopMetal1 tab to a stack on its bus, left of the capacitor
def top_plate(x0, net):
    stack_x = x0 - 2.2
    box(TOPMETAL1, x0 - 3.02, lanes[net] - 0.82, x0 + 1.5, lanes[net] + 0.82)
    place("via_stack", stack_x, lanes[net], b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
    return stack_x


ibias_x = top_plate(cf_x0, "IBIAS")
vbp_x = top_plate(cd_x0, "VBP")

# bottom plates: xcf down to the substrate tie, xcd up to the avdd rail
avss_x = cf_x0 - 2.2
box(METAL5, avss_x - 0.4, tie - 0.5, cf_x0, tie + 0.5)
place("via_stack", avss_x, tie, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
box(METAL1, nmos_x1 - 0.5, tie - 0.4, avss_x + 0.4, tie + 0.4)

avdd_x = cd_x0 + 1.5
cd_y1 = cf_y0 + hold_cap["l"]
box(METAL5, avdd_x - 0.5, min(cd_y1, rail - 0.4), avdd_x + 0.5, max(cd_y1, rail + 0.4))
place("via_stack", avdd_x, rail, b_layer="Metal1", t_layer="Metal5", vn_columns=2, vn_rows=2)
box(METAL1, right_tap + 0.5, rail - 0.45, avdd_x + 0.4, rail + 0.45)

# buses from the ports at the left edge
entry = mos_x0 - 1.5
reach = {"IBIAS": ibias_x + 0.35, "VBP": vbp_x + 0.35}
for net, y in lanes.items():
    bus(y, entry, reach.get(net, max(spans[net]) + 0.3))
    port(net, entry + 0.3, y)
port("AVDD", (left_tap + right_tap) / 2 + 0.5, rail, METAL1)
port("AVSS", (nmos_x0 + nmos_x1) / 2, tie, METAL1)

target = ROOT / "build" / "gds" / "akeno_bias.gds"
target.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(target))
for pair, (dx, dy) in offsets.items():
    print(f"centroid offset {pair}: dx={dx:.3f} dy={dy:.3f} um")
target.with_suffix(".centroids.json").write_text(json.dumps(offsets) + "\n")
(x0, y0), (x1, y1) = top.bounding_box()
print(f"akeno_bias: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
