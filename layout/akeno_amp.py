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
TRACK = 0.3
TRACK_PITCH = 0.7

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


# pieces and lanes
# A piece hangs from the gate edge E; direction +1 puts the gate side above it. Each gate and strip
# runs on Metal1 to its net's lane, where a Via1 drops it onto that lane's Metal2 bus.

landed = {}


def land(x, y, landing):
    # The strips of a driver's pmos and nmos meet 25 nm apart on one track, and two overlapping cuts
    # break V1.a, so a strip that close to a placed via uses that via.
    placed = landed.setdefault(round(y, 4), [])
    if all(abs(x - other) > 0.1 for other in placed):
        placed.append(x)
        via1(x, y, landing)


def transistor(kind, x, edge, direction, piece, lanes, supply, spans, narrow=False):
    """One piece with every finger and strip taken to its lane. Returns the piece's right edge.

    Narrow pieces get 0.16 um gate lines and 0.21 um Via1 landings, which short fingers need for M1.b."""
    ng, width, length, gate, even, odd, *name = piece

    def y(v):
        return edge + direction * v

    pitch = length + 0.38
    half, landing = (0.08, 0.21) if narrow else (0.145, 0.29)
    place(kind, x, edge - width if direction > 0 else edge, w=f"{ng * width:.4g}u", l=f"{length:.4g}u", ng=ng)

    # gate strap over the gate side
    for finger in range(ng):
        left = x + 0.34 + finger * pitch
        box(GATPOLY, left, y(0), left + length, y(0.55))
    box(GATPOLY, x + 0.34, y(0.25), x + 0.34 + (ng - 1) * pitch + length, y(0.55))
    for finger in range(ng):
        centre = x + 0.34 + finger * pitch + length / 2
        drawn.append((name[0] if name else (gate, even, odd), centre, y(-width / 2), width))
        box(CONT, centre - 0.08, y(0.32), centre + 0.08, y(0.48))
        box(METAL1, centre - half, y(0.255), centre + half, y(0.545))
        box(METAL1, centre - half, y(0.4), centre + half, y(lanes[gate]))
        if gate != supply:
            land(centre, y(lanes[gate]), landing)
        spans.setdefault((gate, round(y(lanes[gate]), 4)), []).append(centre)

    # source and drain strips to their lanes
    for strip in range(ng + 1):
        net = odd if strip % 2 else even
        centre = x + 0.15 + strip * pitch
        start = 0 if lanes[net] > 0 else -width
        box(METAL1, centre - 0.08, y(start), centre + 0.08, y(lanes[net]))
        if net != supply:
            land(centre, y(lanes[net]), landing)
        spans.setdefault((net, round(y(lanes[net]), 4)), []).append(centre)
    return x + ng * pitch + 0.3


def buses(spans, supplies=("AVDD", "AVSS"), width=BUS):
    """A Metal2 bus along each lane over the span of its vias, as {(net, y): (y, left, right)}."""
    found = {}
    for (net, level), xs in spans.items():
        if net not in supplies:
            left, right = min(xs) - 0.3, max(xs) + 0.3
            box(METAL2, left, level - width / 2, right, level + width / 2)
            found[(net, level)] = (level, left, right)
    return found


# transistor rows
# Gate-side lanes hold buses of the nets named in near (a tuple shares one lane), far-side lanes
# those in far, and the supply goes straight to the tie on the gate side.

def row(x0, edge, direction, kind, pieces, near, far, supply):
    def y(v):
        return edge + direction * v

    tallest = max(piece[1] for piece in pieces)
    lanes = {net: 1.2 + LANE * index for index, nets in enumerate(near)
             for net in (nets if isinstance(nets, tuple) else (nets,)) if net}
    lanes.update({net: -(tallest + 0.8 + LANE * index) for index, net in enumerate(far) if net})
    tie = 1.2 + LANE * len(near) + 0.3
    lanes[supply] = tie
    spans = {}
    x = x0
    for piece in pieces:
        x = transistor(kind, x, edge, direction, piece, lanes, supply, spans) + GAP
    x1 = x - GAP

    # wells, implant and oxide over the whole row
    low, high = sorted((y(-tallest - 0.62), y(0.9)))
    box(TGO, x0 - 0.62, low, x1 + 0.62, high)
    if kind == "pmosHV":
        low, high = sorted((y(-tallest - 0.4), y(0.4)))
        box(PSD, x0 - 0.18, low, x1 + 0.18, high)
    return {net: bus for (net, _), bus in buses(spans, (supply,)).items()}, (x0, x1), y(tie)


def extend(bus, x, reach=0.3):
    level, left, right = bus
    box(METAL2, min(x - reach, left), level - BUS / 2, max(x + reach, right), level + BUS / 2)


def tap(kind, x0, x1, centre):
    place(kind, x0, centre - 0.5, w=f"{x1 - x0:.4g}u", l="1u")


def strap(x, levels):
    """A 1 um Metal3 riser with two Via2 on each lane that it joins."""
    riser(x, min(levels), max(levels), width=1.0)
    for level in levels:
        for offset in (-0.25, 0.25):
            via2(x + offset, level)


def label(name, x, y):
    top.add(gdstk.Label(name, (x, y), layer=METAL2, texttype=25))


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

pair_near = ["g1", "g2", "tail"]
lower, (pair_x0, pair_x1), bottom_tie = row(pair_x0, lower_edge, -1, "pmosHV",
                                            pair_row(("g2", "d2"), ("g1", "d1")), pair_near, ["d1", "d2"], "AVDD")
upper, _, top_tie = row(pair_x0, upper_edge, 1, "pmosHV",
                        pair_row(("g1", "d1"), ("g2", "d2")), pair_near, ["d1", "d2"], "AVDD")

# tail source and output device beside the pair, between the same ties
bias_x0 = pair_x1 + 5.0
bias, (_, bias_x1), _ = row(bias_x0, upper_edge, 1, "pmosHV",
                            [(1, width7, length7, "AVDD", "AVDD", "AVDD"),
                             (count5, width5, length5, "VBP", "AVDD", "tail"),
                             (count7, width7, length7, "VBP", "AVDD", "OUT"),
                             (1, width7, length7, "AVDD", "AVDD", "AVDD")],
                            ["VBP", None, None], ["OUT", "tail"], "AVDD")

# well ties, with the well below the middle tie kept to the pair to leave substrate for the drivers
tap("ntap1", pair_x0, pair_x1, bottom_tie)
for centre in (middle_tie, top_tie):
    tap("ntap1", pair_x0, bias_x1, centre)
box(NWELL, pair_x0 - 1.3, bottom_tie - 1.8, pair_x1 + 1.3, top_tie + 1.8)
box(NWELL, pair_x0 - 1.3, middle_tie - 1.8, bias_x1 + 1.3, top_tie + 1.8)

# The middle tie feeds the drivers' sources. It is joined to the top tie in metal past the end of the
# bias row, because a source fed through the well alone is open.
avdd_x = bias_x1 + 0.6
for centre in (middle_tie, top_tie):
    box(METAL1, bias_x1 - 0.5, centre - 0.34, avdd_x + 0.35, centre + 0.34)
box(METAL1, avdd_x - 0.35, middle_tie - 0.34, avdd_x + 0.35, top_tie + 0.34)

# choppers under the pair
# The transmission gates of the gate chopper sit at the two ends of the band, INN's on the left and INP's
# on the right, and the drain and mirror switches in the middle, each branch's two switches side by side.
# The right half mirrors the left half about the pair's axis. Each odd switch is paired with the next
# number, and the nets trade sides with their partners.
band_height = max(fingers(name)[0] for name in ("xgn1", "xgp1", "xdn1", "xmn1"))
band_edge = bottom_tie - 1.2 - 2 * LANE - 0.8 - band_height


def near(index):
    return 1.2 + LANE * index


def far(index):
    return -(band_height + 0.8 + LANE * index)


def lane_y(offset):
    return round(band_edge - offset, 4)


partner = {"INN": "INP", "g1": "g2", "g2": "g1", "d1": "d2", "d3": "d4", "vm": "out1", "out1": "vm"}
phases = {"pa": near(3), "pb": near(4), "pan": near(5), "pbn": near(6)}
middle_lanes = {**phases, "vm": near(0), "out1": near(1), "d3": near(2), "d1": far(0)}
end_lanes = {**phases, "INN": far(0), "g1": far(1), "g2": far(2)}
left_half = [
    ("pmosHV", "xgp3", "pbn", "INN", "g2", end_lanes),
    ("pmosHV", "xgp1", "pan", "INN", "g1", end_lanes),
    ("nmosHV", "xgn1", "pa", "INN", "g1", end_lanes),
    ("nmosHV", "xgn3", "pb", "INN", "g2", end_lanes),
    ("nmosHV", "xmn3", "pb", "d3", "out1", middle_lanes),
    ("nmosHV", "xdn3", "pb", "d1", "out1", middle_lanes),
    ("nmosHV", "xmn1", "pa", "d3", "vm", middle_lanes),
    ("nmosHV", "xdn1", "pa", "d1", "vm", middle_lanes),
]


def across(name):
    width, length, count = fingers(name)
    return count * (length + 0.38) + 0.3


def twin(name):
    return f"{name[:-1]}{int(name[-1]) + 1}"


# left half, the gate chopper placed from the end with its pmos in a tongue of the pair's well,
# and the middle switches from the axis
lefts = {}
x = pair_x0 + 0.5
for name in ("xgp3", "xgp1"):
    lefts[name] = x
    x += across(name) + GAP
well_right = x - GAP + 0.62
x = well_right + 1.0
for name in ("xgn1", "xgn3"):
    lefts[name] = x
    x += across(name) + GAP
x = axis - GAP / 2
for name in ("xdn1", "xmn1", "xdn3", "xmn3"):
    x -= across(name)
    lefts[name] = x
    x -= GAP

band_spans = {}
centres = {}
lanes_of = {}
for kind, name, gate, even, odd, lanes in left_half:
    if fingers(twin(name)) != fingers(name):
        sys.exit(f"{name} and {twin(name)} differ in size, but they are drawn as mirror images")
    width, length, count = fingers(name)
    mirrored = {partner.get(net, net): lane for net, lane in lanes.items()}
    for device, x0, nets, device_lanes in (
            (name, lefts[name], (gate, even, odd), lanes),
            (twin(name), 2 * axis - lefts[name] - across(name), [partner.get(net, net) for net in (gate, even, odd)], mirrored)):
        transistor(kind, x0, band_edge, -1, (count, width, length, *nets, device), device_lanes, "AVSS", band_spans,
                   narrow=True)
        centres[device] = x0 + across(device) / 2
        lanes_of[device] = device_lanes
band = buses(band_spans)
band_x0, band_x1 = lefts["xgp3"], 2 * axis - lefts["xgp3"]
band_top = band_edge + band_height
box(TGO, band_x0 - 0.62, band_edge - 0.9, band_x1 + 0.62, band_top + 0.62)
for x0, x1 in ((band_x0, well_right - 0.62), (2 * axis - well_right + 0.62, band_x1)):
    box(PSD, x0 - 0.18, band_edge - 0.4, x1 + 0.18, band_top + 0.4)
    box(NWELL, x0 - 0.62, band_edge - 0.62, x1 + 0.62, bottom_tie - 1.0)
band_tie = band_edge - near(7) - 0.3

# mirror row under the choppers, gate side up, fingers in A B B A order merged into pieces
# The drain lanes trade places at the axis (d3r and d4r are the right halves), so d3 and d4 each
# run half their length beside vm and half beside the tie.
width3, length3, count3 = fingers("xm3")
if count3 % 4 != 2:
    sys.exit(f"xm3 has {count3} fingers; A B B A with xm4's drain at the axis needs two more than a multiple of four")
mirror_near = ["out1", "vm", ("d3", "d4r"), ("d4", "d3r")]
mirror_edge = band_tie - 1.2 - LANE * len(mirror_near) - 0.3
dummy_mirror = (1, width3, length3, "AVSS", "AVSS", "AVSS")
pieces = [dummy_mirror]
for device in "ABBA" * (count3 // 2):
    nets = ("vm", "s3", "d3") if device == "A" else ("vm", "s4", "d4")
    if pieces[-1][3:] == nets:
        pieces[-1] = (pieces[-1][0] + 1, *pieces[-1][1:])
    else:
        pieces.append((1, width3, length3, *nets))
pieces.append(dummy_mirror)
mirror_width = sum(ng * (length + 0.38) + 0.3 for ng, _, length, *_ in pieces) + GAP * (len(pieces) - 1)
x = axis - mirror_width / 2
for index, (ng, width, length, *nets) in enumerate(pieces):
    if x > axis:
        pieces[index] = (ng, width, length, *[f"{net}r" if net in ("d3", "d4") else net for net in nets])
    x += ng * (length + 0.38) + 0.3 + GAP
mirror, (mirror_x0, mirror_x1), mirror_tie = row(axis - mirror_width / 2, mirror_edge, 1, "nmosHV", pieces,
                                                  mirror_near, ["s3", "s4"], "AVSS")
out1_level = mirror_edge + near(mirror_near.index("out1"))

# d4 crosses on the drain strip at the axis, d3 over it on Metal3
land(axis, mirror["d4r"][0], 0.29)
extend(mirror["d4r"], axis)
extend(mirror["d3"], axis - 0.9)
extend(mirror["d3r"], axis + 0.9)
box(METAL3, axis - 1.2, mirror["d3"][0] - 0.3, axis + 1.2, mirror["d3"][0] + 0.3)
riser(axis + 0.9, mirror["d3"][0], mirror["d3r"][0])
via2(axis - 0.9, mirror["d3"][0])
via2(axis + 0.9, mirror["d3r"][0])

# branch currents: pair drains down to the drain switches, then vm, out1 and the mirror switches'
# outputs down to the mirror's lanes
for name, net in (("xdn1", "d1"), ("xdn3", "d1"), ("xdn2", "d2"), ("xdn4", "d2")):
    bus = band[(net, lane_y(far(0)))]
    strap(centres[name], [bus[0], lower[net][0], upper[net][0]])
for name, net, lane in (("xdn1", "vm", "vm"), ("xdn4", "vm", "vm"), ("xdn3", "out1", "out1"), ("xdn2", "out1", "out1"),
                        ("xmn1", "d3", "d3"), ("xmn3", "d3", "d3"), ("xmn2", "d4", "d4r"), ("xmn4", "d4", "d4r")):
    target = out1_level if lane == "out1" else mirror[lane][0]
    strap(centres[name], [lane_y(lanes_of[name][net]), target])
jumps = [centres[name] for name in ("xdn3", "xdn2")]
box(METAL2, min(jumps) - 0.4, out1_level - BUS / 2, max(jumps) + 0.4, out1_level + BUS / 2)

# gates: g1 rises over the left dummy from the left transmission gates and g2 over the right one,
# and each end's other gate net steps up to the lower row's lane
g1_x = pair_x0 + 0.34 + length1 / 2
for net, x, step_x in (("g1", g1_x, centres["xgp1"]), ("g2", 2 * axis - g1_x, centres["xgp2"])):
    rising = band[(net, lane_y(far(1)))]
    for bus in (rising, lower[net], upper[net]):
        extend(bus, x)
    riser(x, rising[0], upper[net][0])
    for y in (rising[0], lower[net][0], upper[net][0]):
        via2(x, y)
    other = partner[net]
    step = band[(other, lane_y(far(2)))]
    extend(lower[other], step_x)
    riser(step_x, step[0], lower[other][0])
    for y in (step[0], lower[other][0]):
        via2(step_x, y)

# inputs: pins beside the ends of the upper row's gate lanes, dropping to their transmission gates
inn_x, inp_x, tail_x = pair_x0 - 2.0, pair_x1 + 1.5, pair_x1 + 3.5
for net, x, pin_level in (("INN", inn_x, upper["g1"][0]), ("INP", inp_x, upper["g2"][0])):
    bus = band[(net, lane_y(far(0)))]
    extend(bus, x)
    box(METAL2, x - 0.3, pin_level - BUS / 2, x + 0.3, pin_level + BUS / 2)
    riser(x, bus[0], pin_level)
    for y in (bus[0], pin_level):
        via2(x, y)

# tail
for bus in (upper["tail"], lower["tail"], bias["tail"]):
    extend(bus, tail_x)
riser(tail_x, lower["tail"][0], upper["tail"][0])
for y in (lower["tail"][0], upper["tail"][0], bias["tail"][0]):
    via2(tail_x, y)

# second stage and clamps beside the mirror
width6, length6, count6 = fingers("xm6")
small_x0 = mirror_x1 + 6.0
small, (_, small_x1), small_tie = row(small_x0, mirror_edge, 1, "nmosHV",
                                      [(1, *fingers("xmp2")[:2], "PD", "AVSS", "vm"),
                                       (1, *fingers("xmp1")[:2], "PD", "AVSS", "out1"),
                                       (count6, width6, length6, "out1", "AVSS", "OUT"),
                                       (1, *fingers("xmp3")[:2], "PD", "AVSS", "OUT")],
                                      ["out1", "vm", "PD", "OUT"], [], "AVSS")

# one substrate tie for the choppers, the mirror and the second stage
tap("ptap1", band_x0 - 0.5, small_x1, mirror_tie)
box(METAL2, mirror["vm"][2] - 0.3, mirror["vm"][0] - BUS / 2, small["vm"][1] + 0.3, mirror["vm"][0] + BUS / 2)
box(METAL2, max(jumps), out1_level - BUS / 2, small["out1"][1] + 0.3, out1_level + BUS / 2)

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

# non-overlap drivers under the bias row, away from the inputs, the gates and out1
# Each column is a pmos over an nmos on one gate net. The pmos hang from the middle tie and the nmos
# from a substrate tie of their own, with the tracks between them.
driver_columns = [
    ("xna2", "xna4", "pb", ("AVDD", "pxa"), ("AVSS", "pa0")),
    ("xna1", "xna3", "CH", ("pxa", "pa0"), ("AVSS", "pa0")),
    ("xia2", "xia1", "pa0", ("AVDD", "pan"), ("AVSS", "pan")),
    ("xia4", "xia3", "pan", ("AVDD", "pa"), ("AVSS", "pa")),
    ("xnb2", "xnb4", "pa", ("AVDD", "pxb"), ("AVSS", "pb0")),
    ("xnb1", "xnb3", "CHB", ("pxb", "pb0"), ("AVSS", "pb0")),
    ("xib2", "xib1", "pb0", ("AVDD", "pbn"), ("AVSS", "pbn")),
    ("xib4", "xib3", "pbn", ("AVDD", "pb"), ("AVSS", "pb")),
]
tracks = {net: index for index, net in enumerate(("CHB", "CH", "pb", "pbn", "pa", "pan", "pa0"))}
tracks["pb0"] = tracks["pa0"]
pmos_height = max(fingers(pmos)[0] for pmos, *_ in driver_columns)
nmos_height = max(fingers(nmos)[0] for _, nmos, *_ in driver_columns)
pmos_edge = middle_tie - 1.6 - pmos_height
track_y = {net: pmos_edge - 1.2 - TRACK_PITCH * index for net, index in tracks.items()}
nmos_edge = pmos_edge - 2.4 - TRACK_PITCH * max(tracks.values())
driver_tie = nmos_edge - nmos_height - 1.5
bridge = pmos_edge + max(fingers(name)[0] for name in ("xna1", "xna2", "xnb1", "xnb2")) + 0.8
pmos_lanes = {net: pmos_edge - y for net, y in track_y.items()}
pmos_lanes.update({"AVDD": pmos_edge - middle_tie, "pxa": pmos_edge - bridge, "pxb": pmos_edge - bridge})
nmos_lanes = {net: y - nmos_edge for net, y in track_y.items()}
nmos_lanes["AVSS"] = driver_tie - nmos_edge

driver_x0 = out_x + 4.0
driver_spans = {}
x = driver_x0
for pmos, nmos, gate, (p_even, p_odd), (n_even, n_odd) in driver_columns:
    p_width, p_length, p_count = fingers(pmos)
    n_width, n_length, n_count = fingers(nmos)
    transistor("pmosHV", x, pmos_edge, -1, (p_count, p_width, p_length, gate, p_even, p_odd, pmos),
               pmos_lanes, "AVDD", driver_spans, narrow=True)

    # the nmos sits half the difference in length to the left, so both gates meet on one line
    right = transistor("nmosHV", x + (p_length - n_length) / 2, nmos_edge, 1,
                       (n_count, n_width, n_length, gate, n_even, n_odd, nmos), nmos_lanes, "AVSS", driver_spans, narrow=True)
    x = max(x + across(pmos), right) + GAP
driver_x1 = x - GAP
driver = buses(driver_spans, width=TRACK)
box(NWELL, driver_x0 - 1.0, pmos_edge - 1.0, driver_x1 + 1.0, middle_tie)
box(PSD, driver_x0 - 0.18, pmos_edge - 0.4, driver_x1 + 0.18, pmos_edge + pmos_height + 0.4)
box(TGO, driver_x0 - 0.8, nmos_edge - nmos_height - 0.62, driver_x1 + 0.8, pmos_edge + pmos_height + 0.62)
tap("ptap1", driver_x0 - 0.5, driver_x1 + 0.5, driver_tie)

# driver ground down the left side of the block to the chopper's substrate tie
ground_x = driver_x0 - 1.5
box(METAL1, ground_x - 0.5, mirror_tie - 0.5, ground_x + 0.5, driver_tie + 0.34)
box(METAL1, ground_x - 0.5, driver_tie - 0.34, driver_x0 + 0.5, driver_tie + 0.34)
box(METAL1, small_x1 - 1.0, mirror_tie - 0.34, ground_x + 0.5, mirror_tie + 0.34)


def track_to(net, x):
    level, left, _ = driver[(net, round(track_y[net], 4))]
    box(METAL2, left, level - TRACK / 2, x + 0.3, level + TRACK / 2)
    return level


# phases down the right side of the block to the band's lanes
phase_x = {net: driver_x1 + 1.2 + 0.8 * index for index, net in enumerate(("pan", "pa", "pbn", "pb"))}
for net, x in phase_x.items():
    start = track_to(net, x)
    lane = band[(net, lane_y(phases[net]))]
    extend(lane, x)
    riser(x, lane[0], start, width=0.3)
    for y in (lane[0], start):
        via2(x, y)

# chopper phase in from the top edge, clear of the bias row's lanes
top_edge = top_tie + 1.8
inputs_x = {"CH": max(max(phase_x.values()) + 1.2, bias["VBP"][2] + 1.0)}
inputs_x["CHB"] = inputs_x["CH"] + 0.8
for net, x in inputs_x.items():
    start = track_to(net, x)
    box(METAL2, x - 0.2, top_edge - 0.7, x + 0.2, top_edge)
    riser(x, start, top_edge - 0.35, width=0.3)
    for y in (start, top_edge - 0.35):
        via2(x, y)

# ports
port("INP", inp_x, upper["g2"][0])
port("INN", inn_x, upper["g1"][0])
port("OUT", out_x, small["OUT"][0])
port("VBP", bias["VBP"][1] + 0.5, bias["VBP"][0])
port("PD", small["PD"][1] + 0.5, small["PD"][0])
for net, x in inputs_x.items():
    port(net, x, top_edge - 0.1)
port("AVDD", axis, top_tie, METAL1)
port("AVSS", axis, mirror_tie, METAL1)

# inner nets named for the extraction, which the benches find by name
for net, bus in (("g1", upper["g1"]), ("g2", upper["g2"]), ("tail", upper["tail"]), ("d1", upper["d1"]),
                 ("d2", upper["d2"]), ("vm", mirror["vm"]), ("d3", mirror["d3"]), ("d4", mirror["d4"]),
                 ("s3", mirror["s3"]), ("s4", mirror["s4"])):
    label(net, (bus[1] + bus[2]) / 2, bus[0])
label("out1", axis, out1_level)
for net, lane in phases.items():
    label(net, axis, lane_y(lane))
for (net, level_y), (_, left, right) in driver.items():
    if net in ("pa0", "pb0", "pxa", "pxb"):
        label(net, (left + right) / 2, level_y)


# centroids of the matched pairs, from the drawn fingers weighted by width
def centroid(keys):
    chosen = [(x, y, width) for key, x, y, width in drawn if key in keys]
    total = sum(width for *_, width in chosen)
    return sum(x * width for x, _, width in chosen) / total, sum(y * width for _, y, width in chosen) / total


offsets = {}
for pair, first, second in (("xm1/xm2", {("g1", "tail", "d1"), ("g1", "d1", "tail")},
                             {("g2", "tail", "d2"), ("g2", "d2", "tail")}),
                            ("xm3/xm4", {("vm", "s3", "d3"), ("vm", "s3", "d3r")}, {("vm", "s4", "d4"), ("vm", "s4", "d4r")})):
    (xa, ya), (xb, yb) = centroid(first), centroid(second)
    offsets[pair] = [round(xb - xa, 4), round(yb - ya, 4)]
    print(f"centroid offset {pair}: dx={xb - xa:.3f} dy={yb - ya:.3f} um")

# the chopper's switch pairs are mirror images, so one centroid is reflected about the axis first
for _, name, *_ in left_half:
    pair = f"{name}/{twin(name)}"
    (xa, ya), (xb, yb) = centroid({name}), centroid({twin(name)})
    offsets[pair] = [round(xa + xb - 2 * axis, 4), round(yb - ya, 4)]
    print(f"centroid offset {pair} across the axis: dx={xa + xb - 2 * axis:.3f} dy={yb - ya:.3f} um")

target = ROOT / "build" / "gds" / "akeno_amp.gds"
target.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(str(target))
target.with_suffix(".centroids.json").write_text(json.dumps(offsets) + "\n")
(x0, y0), (x1, y1) = top.bounding_box()
print(f"akeno_amp: {x1 - x0:.2f} x {y1 - y0:.2f} um, {(x1 - x0) * (y1 - y0):.0f} um2")
