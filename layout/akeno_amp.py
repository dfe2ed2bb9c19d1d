#!/usr/bin/env python3
import json
import sys

sys.dont_write_bytecode = True

from pathlib import Path  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import gdstk  # noqa: E402
import pcells  # noqa: E402

GATPOLY, CONT, METAL1, METAL2, METAL3 = 5, 6, 8, 10, 30
PSD, VIA1, VIA2, NWELL, TGO, RES, HEATRES = 14, 19, 29, 31, 44, 24, 52
EXTBLOCK, POLYRES, METAL5, TOPMETAL1 = 111, 128, 67, 126

BUS = 0.5
LANE = 1.0
GAP = 0.6

sheet = pcells.Sheet("akeno_amp")
library, top = sheet.library, sheet.top
box, place, via1, via2, port = sheet.box, sheet.place, sheet.via1, sheet.via2, sheet.port
drawn = []


def riser(x, y0, y1, width=0.6):
    box(METAL3, x - width / 2, min(y0, y1) - 0.3, x + width / 2, max(y0, y1) + 0.3)


# sizes from the schematic

devices = pcells.sizes("akeno_amp")


def fingers(name):
    return pcells.fingers(devices[name])


# transistor rows
# A row hangs its pieces from the gate edge E; direction +1 puts the gate side above it.
# Gate-side lanes hold buses of the nets named in near, far-side lanes those in far,
# and the supply goes straight to the tie on the gate side.

def row(x0, edge, direction, kind, pieces, near, far, supply):
    def y(v):
        return edge + direction * v

    tallest = max(piece[1] for piece in pieces)
    lanes = {net: 1.2 + LANE * index for index, net in enumerate(near) if net}
    lanes.update({net: -(tallest + 0.8 + LANE * index) for index, net in enumerate(far) if net})
    tie = 1.2 + LANE * len(near) + 0.3
    lanes[supply] = tie
    spans = {}
    x = x0
    for ng, width, length, gate, even, odd in pieces:
        pitch = length + 0.38
        across = ng * pitch + 0.3
        place(kind, x, edge - width if direction > 0 else edge, w=f"{ng * width:.4g}u", l=f"{length:.4g}u", ng=ng)

        # gate strap over the gate side
        for finger in range(ng):
            left = x + 0.34 + finger * pitch
            box(GATPOLY, left, y(0), left + length, y(0.55))
        box(GATPOLY, x + 0.34, y(0.25), x + 0.34 + (ng - 1) * pitch + length, y(0.55))
        for finger in range(ng):
            centre = x + 0.34 + finger * pitch + length / 2
            drawn.append(((gate, even, odd), centre, y(-width / 2), width))
            box(CONT, centre - 0.08, y(0.32), centre + 0.08, y(0.48))
            box(METAL1, centre - 0.145, y(0.255), centre + 0.145, y(0.545))
            box(METAL1, centre - 0.145, y(0.4), centre + 0.145, y(lanes[gate]))
            if gate != supply:
                via1(centre, y(lanes[gate]))
            spans.setdefault(gate, []).append(centre)

        # source and drain strips to their lanes
        for strip in range(ng + 1):
            net = odd if strip % 2 else even
            centre = x + 0.15 + strip * pitch
            start = 0 if lanes[net] > 0 else -width
            box(METAL1, centre - 0.08, y(start), centre + 0.08, y(lanes[net]))
            if net != supply:
                via1(centre, y(lanes[net]))
            spans.setdefault(net, []).append(centre)
        x += across + GAP
    x1 = x - GAP

    # wells, implant and oxide over the whole row
    low, high = sorted((y(-tallest - 0.62), y(0.9)))
    box(TGO, x0 - 0.62, low, x1 + 0.62, high)
    if kind == "pmosHV":
        low, high = sorted((y(-tallest - 0.4), y(0.4)))
        box(PSD, x0 - 0.18, low, x1 + 0.18, high)
    buses = {}
    for net, lane in lanes.items():
        if net != supply:
            left, right = min(spans[net]) - 0.3, max(spans[net]) + 0.3
            box(METAL2, left, y(lane) - BUS / 2, right, y(lane) + BUS / 2)
            buses[net] = (y(lane), left, right)
    return buses, (x0, x1), y(tie)


def extend(bus, x):
    level, left, right = bus
    box(METAL2, min(x - 0.3, left), level - BUS / 2, max(x + 0.3, right), level + BUS / 2)


def tap(kind, x0, x1, centre):
    place(kind, x0, centre - 0.5, w=f"{x1 - x0:.4g}u", l="1u")


# input pair, two mirrored rows A B A over B A B with a dummy at each end
width1, length1, count1 = fingers("xm1")
width5, length5, count5 = fingers("xm5")
width7, length7, count7 = fingers("xm7")
side = count1 // 4
centre_count = count1 - 2 * side
dummy_pair = (1, width1, length1, "AVDD", "AVDD", "AVDD")


def pair_row(outer, inner):
    left = (side, width1, length1, outer[0], "tail", outer[1])
    right = (side, width1, length1, outer[0], outer[1], "tail")
    middle = (centre_count, width1, length1, inner[0], "tail", inner[1])
    return [dummy_pair, left, middle, right, dummy_pair]


pair_width = 2 * (length1 + 0.68) + (2 * side + centre_count) * (length1 + 0.38) + 3 * 0.3 + 4 * GAP
axis = 6.0 + pair_width / 2
pair_x0 = axis - pair_width / 2
lower_edge = -1.0
middle_tie = lower_edge + width1 + 3.1
upper_edge = middle_tie + 3.1 + width1

pair_near = ["INN", "INP", "tail"]
lower, (pair_x0, pair_x1), bottom_tie = row(pair_x0, lower_edge, -1, "pmosHV",
                                            pair_row(("INP", "out1"), ("INN", "vm")), pair_near, ["vm", "out1"], "AVDD")
upper, _, top_tie = row(pair_x0, upper_edge, 1, "pmosHV",
                        pair_row(("INN", "vm"), ("INP", "out1")), pair_near, ["vm", "out1"], "AVDD")

# tail source and output device beside the pair, between the same ties
bias_x0 = pair_x1 + 5.0
bias, (_, bias_x1), _ = row(bias_x0, upper_edge, 1, "pmosHV",
                            [(1, width7, length7, "AVDD", "AVDD", "AVDD"),
                             (count5, width5, length5, "VBP", "AVDD", "tail"),
                             (count7, width7, length7, "VBP", "AVDD", "OUT"),
                             (1, width7, length7, "AVDD", "AVDD", "AVDD")],
                            ["VBP", None, None], ["OUT", "tail"], "AVDD")

for centre in (bottom_tie, middle_tie, top_tie):
    tap("ntap1", pair_x0, bias_x1, centre)
box(NWELL, pair_x0 - 1.3, bottom_tie - 1.8, bias_x1 + 1.3, top_tie + 1.8)

inn_x, inp_x, tail_x = pair_x0 - 2.0, pair_x1 + 1.5, pair_x1 + 3.5
for net, x in (("INN", inn_x), ("INP", inp_x), ("tail", tail_x)):
    extend(upper[net], x)
    extend(lower[net], x)
    riser(x, lower[net][0], upper[net][0])
    via2(x, lower[net][0])
    via2(x, upper[net][0])
extend(bias["tail"], tail_x)
via2(tail_x, bias["tail"][0])

# mirror row under the pair, gate side up, fingers in A B B A order merged into pieces
width3, length3, count3 = fingers("xm3")
if count3 % 2:
    sys.exit(f"xm3 has {count3} fingers; A B B A needs an even count")
mirror_edge = bottom_tie - 1.8 - 1.5 - 6.0
dummy_mirror = (1, width3, length3, "AVSS", "AVSS", "AVSS")
pieces = [dummy_mirror]
for device in "ABBA" * (count3 // 2):
    nets = ("vm", "s3", "vm") if device == "A" else ("vm", "s4", "out1")
    if pieces[-1][3:] == nets:
        pieces[-1] = (pieces[-1][0] + 1, *pieces[-1][1:])
    else:
        pieces.append((1, width3, length3, *nets))
pieces.append(dummy_mirror)
mirror_width = sum(ng * (length + 0.38) + 0.3 for ng, _, length, *_ in pieces) + GAP * (len(pieces) - 1)
mirror, (mirror_x0, mirror_x1), mirror_tie = row(axis - mirror_width / 2, mirror_edge, 1, "nmosHV", pieces,
                                                  ["vm", "out1"], ["s3", "s4"], "AVSS")
tap("ptap1", mirror_x0, mirror_x1, mirror_tie)

# pair drains down to the mirror
for net, offsets in (("vm", (-24.0, 24.0)), ("out1", (-12.0, 12.0))):
    for offset in offsets:
        x = axis + offset
        riser(x, mirror[net][0], upper[net][0])
        for bus in (upper[net], lower[net], mirror[net]):
            via2(x, bus[0])

# second stage and clamps beside the mirror
width6, length6, count6 = fingers("xm6")
small_x0 = mirror_x1 + 6.0
small, (_, small_x1), small_tie = row(small_x0, mirror_edge, 1, "nmosHV",
                                      [(1, *fingers("xmp2")[:2], "PD", "AVSS", "vm"),
                                       (1, *fingers("xmp1")[:2], "PD", "AVSS", "out1"),
                                       (count6, width6, length6, "out1", "AVSS", "OUT"),
                                       (1, *fingers("xmp3")[:2], "PD", "AVSS", "OUT")],
                                      ["vm", "out1", "PD", "OUT"], [], "AVSS")
tap("ptap1", small_x0, small_x1, small_tie)
box(METAL1, mirror_x1 - 1.0, mirror_tie - 0.34, mirror_x1 + 0.5, small_tie + 0.34)
box(METAL1, mirror_x1 - 1.0, small_tie - 0.34, small_x0 + 0.5, small_tie + 0.34)
for net in ("vm", "out1"):
    box(METAL2, mirror[net][2] - 0.3, mirror[net][0] - BUS / 2, small[net][1] + 0.3, mirror[net][0] + BUS / 2)

# degeneration resistors: two meanders with legs in pairs, each pair's bends nested in the other's
resistor = devices["xr3"]
leg, thin, bends = resistor["l"], resistor["w"], resistor["b"]
space = 0.18
pitch = thin + space
legs = bends + 1
columns = 4 * ((legs - 1) // 2) + 3 + (legs - 1) % 2
resistor_x1 = axis + (columns * pitch - space) / 2
resistor_x0 = axis - (columns * pitch - space) / 2
resistor_top = mirror["s4"][0] - 1.6

# every other bend spans four legs; shorten the legs by its extra length so the extraction keeps l
leg = round((leg - (bends // 2) * 2 * pitch / legs) / 0.005) * 0.005
base = resistor_top - leg - 2 * pitch


def head_of(width):
    cell = pcells.make("rsil", f"akeno_amp_rsil_head_{width:g}", w=f"{width:g}u", l="1u")
    return [(polygon.layer, polygon.bounding_box()) for polygon in cell.polygons
            if polygon.layer in (GATPOLY, CONT, METAL1) and polygon.datatype == 0 and polygon.bounding_box()[1][1] <= 0]


head = head_of(thin)


def body(x0, y0, x1, y1):
    for layer in (POLYRES, RES, HEATRES):
        box(layer, x0, y0, x1, y1)


def leg_head(x, y, down):
    for layer, ((hx0, hy0), (hx1, hy1)) in head:
        sign = 1 if down else -1
        box(layer, x + hx0, y + sign * hy0, x + hx1, y + sign * hy1)


def column(k, offset):
    return resistor_x0 + (4 * (k // 2) + offset + k % 2) * pitch


# xr3 turns within a pair of legs at the top and between pairs at the bottom, xr4 the other way round,
# so xr4 sits one pitch higher and its legs keep the same length
ends = {}
for name, offset, lift in (("xr3", 0, 0.0), ("xr4", 2, pitch)):
    low, high = base + lift, base + lift + leg
    within_at_top = name == "xr3"
    for k in range(legs):
        body(column(k, offset), low, column(k, offset) + thin, high)
    for k in range(legs - 1):
        level = high if (k % 2 == 0) == within_at_top else low - thin
        body(column(k, offset), level, column(k + 1, offset) + thin, level + thin)
    ends[name] = []
    for k, turn in ((0, 0), (legs - 1, legs - 2)):
        down = (turn % 2 == 0) == within_at_top
        leg_head(column(k, offset), low if down else high, down)
        ends[name].append((column(k, offset) + thin / 2, low if down else high, down))
box(EXTBLOCK, resistor_x0 - 0.18, base - thin - 0.53, resistor_x1 + 0.18, base + pitch + leg + thin + 0.53)

resistor_tie = base - thin - 2.5
tap("ptap1", resistor_x0, resistor_x1, resistor_tie)
for name, bus in (("xr3", "s3"), ("xr4", "s4")):
    for x, y, down in ends[name]:
        if down:
            box(METAL1, x - 0.145, resistor_tie, x + 0.145, y - 0.2)
        else:
            box(METAL1, x - 0.145, y + 0.2, x + 0.145, mirror[bus][0])
            via1(x, mirror[bus][0])
            extend(mirror[bus], x)
box(METAL1, mirror_x0 - 2.0, resistor_tie - 0.34, mirror_x0 - 1.0, mirror_tie + 0.34)
box(METAL1, mirror_x0 - 2.0, mirror_tie - 0.34, mirror_x0 + 0.5, mirror_tie + 0.34)
box(METAL1, mirror_x0 - 2.0, resistor_tie - 0.34, resistor_x0 + 0.5, resistor_tie + 0.34)

# compensation: cmim beside the second stage, zero resistor along the bottom
cap = devices["xcc"]
cap_x0 = small_x1 + 8.0
cap_top = min(mirror_edge - max(fingers(name)[0] for name in ("xm6", "xmp1", "xmp2", "xmp3")) - 8.0, resistor_top)
cap_y0 = cap_top - cap["l"]
place("cmim", cap_x0, cap_y0, w=f"{cap['w']:g}u", l=f"{cap['l']:g}u")

out_x = cap_x0 + 1.5
box(METAL5, cap_x0 + 0.5, cap_top, cap_x0 + 2.5, cap_top + 2.5)
place("via_stack", out_x, cap_top + 1.6, b_layer="Metal3", t_layer="Metal5", vn_columns=2, vn_rows=2)
riser(out_x, cap_top + 1.6, bias["OUT"][0])
extend(bias["OUT"], out_x)
via2(out_x, bias["OUT"][0])
extend(small["OUT"], out_x)
via2(out_x, small["OUT"][0])

zero = devices["xrz"]
zero_width, zero_leg = zero["w"], zero["l"]
zero_pitch = zero_width + space
zero_x1 = cap_x0 + cap["w"] + 4.0
zero_x0 = zero_x1 - zero_leg
zero_top = min(resistor_tie, cap_y0 - 4.0) - 3.0
for k in range(zero["b"] + 1):
    level = zero_top - k * zero_pitch
    body(zero_x0, level - zero_width, zero_x1, level)
    if k < zero["b"]:
        x = zero_x1 if k % 2 else zero_x0 - zero_width
        body(x, level - zero_width - zero_pitch, x + zero_width, level)
zero_last = zero_top - zero["b"] * zero_pitch - zero_width
for layer, ((hx0, hy0), (hx1, hy1)) in head_of(zero_width):
    for level in (zero_top - zero_width, zero_last):
        box(layer, zero_x1 - hy0, level + hx0, zero_x1 - hy1, level + hx1)
box(EXTBLOCK, zero_x0 - zero_width - 0.18, zero_last - 0.18, zero_x1 + zero_width + 0.18, zero_top + 0.18)

# cz: top plate down through a stack to the first leg
cz_x, cz_y = cap_x0 + cap["w"] - 3.0, cap_y0 - 2.0
box(TOPMETAL1, cz_x - 1.0, cz_y, cz_x + 1.0, cap_y0 + 1.0)
place("via_stack", cz_x, cz_y, b_layer="Metal2", t_layer="TopMetal1", vn_columns=2, vn_rows=2)
head_x = zero_x1 + 0.2
box(METAL2, cz_x - 0.35, cz_y - BUS / 2, head_x + 0.145, cz_y + BUS / 2)
via1(head_x, cz_y)
box(METAL1, head_x - 0.145, zero_top - zero_width / 2, head_x + 0.145, cz_y)

# out1: last leg up the right side to the clamps' lane
out1_x = zero_x1 + 2.5
box(METAL1, head_x - 0.145, zero_last + zero_width / 2 - 0.145, out1_x + 0.145, zero_last + zero_width / 2 + 0.145)
via1(out1_x, zero_last + zero_width / 2)
via2(out1_x, zero_last + zero_width / 2)
box(METAL2, out1_x - 0.25, zero_last + zero_width / 2 - 0.25, out1_x + 0.25, zero_last + zero_width / 2 + 0.25)
riser(out1_x, zero_last + zero_width / 2, small["out1"][0])
extend(small["out1"], out1_x)
via2(out1_x, small["out1"][0])

# ports
port("INP", inp_x, upper["INP"][0])
port("INN", inn_x, upper["INN"][0])
port("OUT", out_x, small["OUT"][0])
port("VBP", bias["VBP"][1] + 0.5, bias["VBP"][0])
port("PD", small["PD"][1] + 0.5, small["PD"][0])
port("AVDD", axis, top_tie, METAL1)
port("AVSS", axis, mirror_tie, METAL1)

# centroids of the matched pairs, from the drawn fingers weighted by width
def centroid(keys):
    chosen = [(x, y, width) for key, x, y, width in drawn if key in keys]
    total = sum(width for *_, width in chosen)
    return sum(x * width for x, _, width in chosen) / total, sum(y * width for _, y, width in chosen) / total


offsets = {}
for pair, first, second in (("xm1/xm2", {("INN", "tail", "vm"), ("INN", "vm", "tail")},
                             {("INP", "tail", "out1"), ("INP", "out1", "tail")}),
                            ("xm3/xm4", {("vm", "s3", "vm")}, {("vm", "s4", "out1")})):
    (xa, ya), (xb, yb) = centroid(first), centroid(second)
    offsets[pair] = [round(xb - xa, 4), round(yb - ya, 4)]
    print(f"centroid offset {pair}: dx={xb - xa:.3f} dy={yb - ya:.3f} um")

target = ROOT / "build" / "gds" / "akeno_amp.gds"
target.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(target))
target.with_suffix(".centroids.json").write_text(json.dumps(offsets) + "\n")
(x0, y0), (x1, y1) = top.bounding_box()
print(f"akeno_amp: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
