#!/usr/bin/env python3
import math
import sys

sys.dont_write_bytecode = True

from pathlib import Path  # noqa: E402

import gdstk  # noqa: E402
import klayout.db as db  # noqa: E402
import numpy  # noqa: E402
from scipy.sparse import coo_matrix  # noqa: E402
from scipy.sparse.csgraph import maximum_flow  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import pcells  # noqa: E402
from pcells import METAL1, METAL2, NWELL, THICKGATEOX, VIA1, Device, gate_strap, pin, rect, via1  # noqa: E402

TAP = 1.0
SIDE = 1.2
STUB = 0.3
WELL_MARGIN = 1.24
WELL_GAP = 1.0
RAIL = 5.5
BUS = 2.0
IN_BUS = 1.0
STRAP_M1 = 0.6
STRAP_M2 = 0.7
STRAP_PITCH = 0.48
LINE = 1.0

# Every path from PAD to a rail needs 10 um of Metal1 and Metal2 across it (sized by rule, no HBM
# level is simulated). A rail's pin runs across the whole cell and the path is counted to either end
# of it, so the rail's own Metal1 and Metal2 must carry the current along the cell too.
CUT_MIN_UM = 10.0


def via_array(cell, x0, y0, x1, y1, pitch=0.5):
    columns = int((x1 - x0 - 0.6) / pitch) + 1
    rows = int((y1 - y0 - 0.6) / pitch) + 1
    left = (x0 + x1 - (columns - 1) * pitch) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch) / 2
    for column in range(columns):
        for row in range(rows):
            via1(cell, left + column * pitch, bottom + row * pitch)


def via_column(cell, x, y0, y1):
    """Bare Via1 cuts up a strap between y0 and y1; both metals are already wide enough round them."""
    count = int((y1 - y0 - 0.19) / STRAP_PITCH) + 1
    bottom = (y0 + y1 - (count - 1) * STRAP_PITCH) / 2
    for index in range(count):
        y = bottom + index * STRAP_PITCH
        rect(cell, VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def straps(cell, device, parity, metal1, metal2, cuts):
    """Metal1 widened and Metal2 laid along every other strip, joined by a column of vias."""
    for x in device.strips[parity::2]:
        centre = device.x + x
        rect(cell, METAL1, centre - STRAP_M1 / 2, metal1[0], centre + STRAP_M1 / 2, metal1[1])
        rect(cell, METAL2, centre - STRAP_M2 / 2, metal2[0], centre + STRAP_M2 / 2, metal2[1])
        via_column(cell, centre, *cuts)


def stubs(cell, device, parity, above, length=STUB):
    """Metal1 stubs from every other strip off the active, up or down."""
    edge = device.y + device.height if above else device.y
    end = edge + length if above else edge - length
    for x in device.strips[parity::2]:
        rect(cell, METAL1, device.x + x - 0.08, edge, device.x + x + 0.08, end)


def tied_to_supply(cell, device, above, reach):
    """Gate and source on one supply: strap, source stubs and a Metal1 plate out to the tie at reach."""
    strap = gate_strap(cell, device, above)
    stubs(cell, device, 0, above)
    edge = strap[3] if not above else strap[1]
    rect(cell, METAL1, device.x - 0.3, edge, device.x + device.width + 0.3, reach)


taps = {}


def bar(cell, kind, name, x0, y0, length, vertical=False):
    if name not in taps:
        taps[name] = pcells.make(kind, name, w=f"{round(length, 3)}u", l=f"{TAP}u")
    tap = taps[name]
    if vertical:
        cell.add(gdstk.Reference(tap, (x0 + TAP, y0), rotation=math.pi / 2))
    else:
        cell.add(gdstk.Reference(tap, (x0, y0)))


def ring(cell, kind, name, x0, y0, x1, y1):
    """Tie ring round the inner box, with its Metal1 closed over the corners."""
    bar(cell, kind, f"{name}_across", x0 - TAP, y0 - TAP, x1 - x0 + 2 * TAP)
    bar(cell, kind, f"{name}_across", x0 - TAP, y1, x1 - x0 + 2 * TAP)
    bar(cell, kind, f"{name}_along", x0 - TAP, y0, y1 - y0, vertical=True)
    bar(cell, kind, f"{name}_along", x1, y0, y1 - y0, vertical=True)
    for box in ((x0 - TAP, y0 - TAP, x1 + TAP, y0), (x0 - TAP, y1, x1 + TAP, y1 + TAP),
                (x0 - TAP, y0 - TAP, x0, y1 + TAP), (x1, y0 - TAP, x1 + TAP, y1 + TAP)):
        rect(cell, METAL1, box[0] + 0.03, box[1] + 0.03, box[2] - 0.03, box[3] - 0.03)


def well_ring(cell, x0, y0, x1, y1):
    """NWell round an ntap ring on the inner box, reaching 1.24 um past the tap on both sides (NBL.a)."""
    left, bottom = x0 - TAP - WELL_MARGIN, y0 - TAP - WELL_MARGIN
    right, top = x1 + TAP + WELL_MARGIN, y1 + TAP + WELL_MARGIN
    inner = (x0 + WELL_MARGIN, y0 + WELL_MARGIN, x1 - WELL_MARGIN, y1 - WELL_MARGIN)
    rect(cell, NWELL, left, bottom, right, inner[1])
    rect(cell, NWELL, left, inner[3], right, top)
    rect(cell, NWELL, left, inner[1], inner[0], inner[3])
    rect(cell, NWELL, inner[2], inner[1], right, inner[3])


def main():
    sizes = pcells.devices("akeno_clamp")
    top = gdstk.Cell("akeno_clamp")
    primary_n = Device("akeno_clamp_np", *sizes["XNP"])
    primary_p = Device("akeno_clamp_pp", *sizes["XPP"])
    secondary_n = Device("akeno_clamp_ns", *sizes["XNS"])
    secondary_p = Device("akeno_clamp_ps", *sizes["XPS"])
    _, r_width, r_length, _ = sizes["XR"]
    resistor = pcells.make("rsil", "akeno_clamp_rsil", w=r_width, l=r_length)
    resistor_width, resistor_length = pcells.number(r_width), pcells.number(r_length)

    # primary column: nmos over the AVSS rail, pmos under the AVDD rail, PAD between them
    column_width = max(primary_n.width, primary_p.width)
    device_x = SIDE + 2 * TAP + WELL_GAP + 2 * WELL_MARGIN
    inner_x0, inner_x1 = device_x - SIDE, device_x + column_width + SIDE
    outer_x0 = inner_x0 - TAP - WELL_GAP - WELL_MARGIN
    outer_x1 = inner_x1 + TAP + WELL_GAP + WELL_MARGIN
    column_right = outer_x1 + TAP + WELL_MARGIN

    # nmos: ptap ring on AVSS inside an ntap ring on AVDD
    n_outer_y0 = RAIL + 0.4 + TAP
    n_inner_y0 = n_outer_y0 + WELL_MARGIN + WELL_GAP + TAP
    primary_n.place(top, device_x + (column_width - primary_n.width) / 2, n_inner_y0 + SIDE)
    n_top = primary_n.y + primary_n.height
    n_bus = n_top + STUB
    n_inner_y1 = n_bus + BUS + 0.5
    n_outer_y1 = n_inner_y1 + TAP + WELL_GAP + WELL_MARGIN
    ring(top, "ptap1", "akeno_clamp_np_inner", inner_x0, n_inner_y0, inner_x1, n_inner_y1)
    ring(top, "ntap1", "akeno_clamp_np_outer", outer_x0, n_outer_y0, outer_x1, n_outer_y1)
    well_ring(top, outer_x0, n_outer_y0, outer_x1, n_outer_y1)

    # pmos: ntap ring on AVDD in its well, ptap ring on AVSS outside the well
    p_outer_y0 = n_outer_y1 + TAP + WELL_MARGIN + WELL_GAP + TAP
    p_well_y0 = p_outer_y0 + WELL_GAP
    p_inner_y0 = p_well_y0 + WELL_MARGIN + TAP
    p_bus = p_inner_y0 + 0.5
    primary_p.place(top, device_x + (column_width - primary_p.width) / 2, p_bus + BUS + STUB)
    p_top = primary_p.y + primary_p.height
    p_inner_y1 = p_top + SIDE
    p_well_y1 = p_inner_y1 + TAP + WELL_MARGIN
    p_outer_y1 = p_well_y1 + WELL_GAP
    ring(top, "ntap1", "akeno_clamp_pp_inner", inner_x0, p_inner_y0, inner_x1, p_inner_y1)
    rect(top, NWELL, inner_x0 - TAP - WELL_MARGIN, p_well_y0, inner_x1 + TAP + WELL_MARGIN, p_well_y1)
    ring(top, "ptap1", "akeno_clamp_pp_outer", outer_x0, p_outer_y0, outer_x1, p_outer_y1)
    avdd_y0 = p_outer_y1 + TAP + 0.4
    height = avdd_y0 + RAIL

    # nmos sources and gate down to a plate on the inner ring, drains up to the PAD bus
    strap = gate_strap(top, primary_n, above=False)
    rect(top, METAL1, inner_x0 - 0.5, n_inner_y0 - 0.5, inner_x1 + 0.5, strap[3])
    straps(top, primary_n, 0, (strap[1], n_top), (primary_n.y - 0.3, n_top - 0.1), (primary_n.y - 0.25, n_top - 0.15))
    straps(top, primary_n, 1, (primary_n.y, n_bus + 0.5), (primary_n.y + 0.2, n_bus + 0.5),
           (primary_n.y + 0.25, n_bus - 0.15))
    via_array(top, inner_x0, n_inner_y0 - TAP + 0.03, inner_x1, primary_n.y - 0.6)
    rect(top, METAL2, 0.0, 0.0, column_right, primary_n.y - 0.2)

    # pmos the same way up: sources and gate to a plate on the inner ring, drains down to the PAD bus
    strap = gate_strap(top, primary_p, above=True)
    rect(top, METAL1, inner_x0 - 0.5, strap[1], inner_x1 + 0.5, p_inner_y1 + 0.5)
    straps(top, primary_p, 0, (primary_p.y, strap[3]), (primary_p.y + 0.1, p_top + 0.3),
           (primary_p.y + 0.15, p_top + 0.25))
    straps(top, primary_p, 1, (p_bus + BUS - 0.5, p_top), (p_bus + BUS - 0.5, p_top - 0.2),
           (p_bus + BUS + 0.15, p_top - 0.25))
    via_array(top, inner_x0, p_top + 0.6, inner_x1, p_inner_y1 + TAP - 0.03)
    rect(top, METAL2, 0.0, p_top + 0.2, column_right, height)

    # PAD buses and the plate between them, out to the lane beside the column
    bus_x0, bus_x1 = device_x - 0.3, device_x + column_width + 0.3
    for y in (n_bus, p_bus):
        rect(top, METAL1, bus_x0, y, bus_x1, y + BUS)
        via_array(top, bus_x0, y, bus_x1, y + BUS)
    avdd_line = outer_x1 + TAP + 0.4
    avss_line = avdd_line + LINE + 0.6
    pad_lane = avss_line + LINE + 0.6
    rect(top, METAL2, 0.0, n_bus, pad_lane + LINE, p_bus + BUS)

    # the outer rings reach the far rails: AVDD on Metal1 up the side, AVSS under a Metal2 jumper
    rect(top, METAL1, outer_x1 + 0.5, n_outer_y0 - TAP + 0.03, avdd_line + LINE, n_outer_y1 + TAP - 0.03)
    rect(top, METAL1, avdd_line, n_outer_y0 - TAP + 0.03, avdd_line + LINE, avdd_y0 + 0.5)
    jumper = (p_outer_y0 + p_outer_y1) / 2
    rect(top, METAL1, avss_line, RAIL - 0.5, avss_line + LINE, jumper + 0.6)
    rect(top, METAL2, outer_x1 + 0.2, jumper - 0.6, avss_line + LINE - 0.2, jumper + 0.6)
    for x in (outer_x1 + TAP / 2, avss_line + LINE / 2):
        for y in (jumper - 0.25, jumper + 0.25):
            via1(top, x, y)

    # series resistor beside the lane, PAD at its top head and IN at its bottom one
    resistor_x = pad_lane + LINE + 0.8
    resistor_y = RAIL + 3.0
    top.add(gdstk.Reference(resistor, (resistor_x, resistor_y)))
    head = resistor_y + resistor_length
    rect(top, METAL2, pad_lane, p_bus, pad_lane + LINE, head + 0.5)
    rect(top, METAL1, pad_lane + LINE / 2 - 0.145, head, resistor_x + resistor_width - 0.02, head + 0.4)
    via1(top, pad_lane + LINE / 2, head + 0.2)

    # secondary column on the AVSS rail, nmos under the IN bus and pmos over it
    in_lane = resistor_x + resistor_width + 0.6
    well_x0 = in_lane + LINE + 0.6
    tap_x0 = well_x0 + WELL_MARGIN
    secondary_width = max(secondary_n.width, secondary_p.width)
    tap_length = secondary_width + 1.0
    tap_x1 = tap_x0 + tap_length
    secondary_x = tap_x0 + 0.5
    block_right = tap_x1 + WELL_MARGIN

    ptap_y = RAIL + 0.4
    bar(top, "ptap1", "akeno_clamp_ptap_secondary", tap_x0, ptap_y, tap_length)
    secondary_n.place(top, secondary_x + (secondary_width - secondary_n.width) / 2, ptap_y + TAP + SIDE)
    in_bus = secondary_n.y + secondary_n.height + STUB
    secondary_p.place(top, secondary_x + (secondary_width - secondary_p.width) / 2, in_bus + IN_BUS + STUB)
    ntap_y = secondary_p.y + secondary_p.height + SIDE
    bar(top, "ntap1", "akeno_clamp_ntap_secondary", tap_x0, ntap_y, tap_length)
    rect(top, NWELL, well_x0, secondary_p.y - 0.62, block_right, ntap_y + TAP + WELL_MARGIN)

    tied_to_supply(top, secondary_n, above=False, reach=ptap_y + 0.5)
    tied_to_supply(top, secondary_p, above=True, reach=ntap_y + 0.5)
    stubs(top, secondary_n, 1, above=True)
    stubs(top, secondary_p, 1, above=False)
    rect(top, METAL1, in_lane, in_bus, block_right, in_bus + IN_BUS)
    rect(top, METAL1, tap_x0 + 0.03, RAIL - 0.5, tap_x1 - 0.03, ptap_y + 0.5)
    rect(top, METAL1, tap_x0 + 0.03, ntap_y + 0.5, tap_x1 - 0.03, avdd_y0 + 0.5)

    # IN from the bottom head round to the bus
    rect(top, METAL1, resistor_x + 0.02, resistor_y - 0.4, in_lane + LINE, resistor_y)
    rect(top, METAL1, in_lane, resistor_y - 0.4, in_lane + LINE, in_bus + IN_BUS)

    # rails across the whole width, Metal1 under Metal2
    for y0, y1 in ((0.0, RAIL), (avdd_y0, height)):
        rect(top, METAL1, 0.0, y0, block_right, y1)
        rect(top, METAL2, 0.0, y0, block_right, y1)
        via_array(top, 0.0, y0, block_right, y1)

    # one thick-oxide rectangle a column, because regions closer than 0.86 um fail TGO.e
    rect(top, THICKGATEOX, outer_x0 - TAP - 0.4, RAIL, outer_x1 + TAP + 0.4, avdd_y0)
    rect(top, THICKGATEOX, tap_x0 - 0.4, ptap_y - 0.4, tap_x1 + 0.4, ntap_y + TAP + 0.4)

    # ports
    pin(top, METAL2, "PAD", 0.0, n_bus, 1.0, p_bus + BUS)
    for y in (in_bus + IN_BUS / 2 - 0.25, in_bus + IN_BUS / 2 + 0.25):
        via1(top, block_right - 0.5, y)
    pin(top, METAL2, "IN", block_right - 1.0, in_bus, block_right, in_bus + IN_BUS)
    pin(top, METAL1, "AVSS", 0.0, 0.0, block_right, RAIL)
    pin(top, METAL1, "AVDD", 0.0, avdd_y0, block_right, height)

    library = gdstk.Library("akeno_clamp", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    output = ROOT / "build" / "gds" / "akeno_clamp.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    output.with_suffix(".centroids.json").write_text("{}\n")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"akeno_clamp {x1 - x0:.2f} x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.1f} um2")
    for path in discharge_paths(output):
        print(f"{path['name']}: narrowest cut {path['cut_um']:.2f} um, {path['vias']} vias")


# discharge paths, measured on the written GDS

INFINITE = 1 << 28
PATHS = (("PAD to AVDD through the pmos", "AVDD", True), ("PAD to AVSS through the nmos", "AVSS", False))


def region(layout, top, layer, datatype=0):
    index = layout.find_layer(layer, datatype)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


def pin_shape(layout, top, layer, name):
    """The pin shape (datatype 2) under the text name (datatype 25) in the top cell."""
    index = layout.find_layer(layer, 25)
    points = [db.Point(shape.text.x, shape.text.y) for shape in ([] if index is None else top.shapes(index).each())
              if shape.is_text() and shape.text.string == name]
    if len(points) != 1:
        raise ValueError(f"{len(points)} texts {name} on layer {layer}/25")
    found = region(layout, top, layer, 2).interacting(db.Region(db.Box(points[0], points[0]).enlarged(1, 1)))
    if found.is_empty():
        raise ValueError(f"no pin shape under the text {name}")
    return found.merged().bbox()


def widest_device(active, poly, nwell, in_well):
    """The active area of the device with the most gate area, inside or outside the NWell."""
    best, found = 0, None
    for area in active.each_merged():
        shape = db.Region(area)
        if (shape & nwell).is_empty() == in_well:
            continue
        gate = (shape & poly).area()
        if gate > best:
            best, found = gate, shape
    if found is None:
        raise ValueError("no transistor found")
    return found


def boxes(shapes):
    found = []
    for polygon in shapes.merged().each():
        for part in polygon.decompose_trapezoids(1):
            if not part.is_box():
                raise ValueError(f"metal not on the axes at {part.bbox()}")
            box = part.bbox()
            found.append((box.left, box.bottom, box.right, box.top))
    return found


def path_flow(grid, rail, device_cells, pad_cells, by_vias):
    """Max flow from the PAD pin to one end of the rail: metal width in dbu, or vias with by_vias."""
    layers, dx, dy, via_cells = grid
    rows, columns, capacity = [], [], []

    def join(a, b, value):
        a, b, value = numpy.broadcast_arrays(numpy.asarray(a), numpy.asarray(b), numpy.asarray(value, dtype=numpy.int64))
        keep = (a >= 0) & (b >= 0)
        rows.extend([a[keep], b[keep]])
        columns.extend([b[keep], a[keep]])
        capacity.extend([value[keep], value[keep]])

    # metal within each layer: crossing a cell edge cuts that edge's length
    for ids in layers:
        join(ids[:-1, :], ids[1:, :], INFINITE if by_vias else dy[None, :])
        join(ids[:, :-1], ids[:, 1:], INFINITE if by_vias else dx[:, None])

    # each via is a pair of nodes, one on each metal
    count = int(max(ids.max() for ids in layers)) + 1
    for lower, upper in via_cells:
        join(lower, count, INFINITE)
        join(count, count + 1, 1 if by_vias else INFINITE)
        join(count + 1, upper, INFINITE)
        count += 2

    device, source, sink = count, count + 1, count + 2
    join(device_cells, device, INFINITE)
    join(pad_cells, source, INFINITE)
    join(rail, sink, INFINITE)
    size = count + 3
    matrix = coo_matrix((numpy.concatenate(capacity), (numpy.concatenate(rows), numpy.concatenate(columns))),
                        shape=(size, size)).tocsr()
    matrix.data = numpy.minimum(matrix.data, INFINITE).astype(numpy.int32)
    matrix.indices = matrix.indices.astype(numpy.int32)
    matrix.indptr = matrix.indptr.astype(numpy.int32)
    return maximum_flow(matrix, source, sink).flow_value


def discharge_paths(path, paths=PATHS):
    """Narrowest Metal1 and Metal2 cut and fewest vias between PAD and each rail through a primary device.

    The device is the widest transistor in or out of the NWell, joined to its source and drain contacts.
    A cut is measured along the axes and ends at either end of the rail's pin, whichever is worse."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    dbu = layout.dbu
    metal1, metal2 = region(layout, top, *METAL1), region(layout, top, *METAL2)
    vias, contacts = region(layout, top, *VIA1), region(layout, top, 6)
    active, poly, nwell = region(layout, top, 1), region(layout, top, 5), region(layout, top, *NWELL)

    # a grid on every edge of the merged metal, so each cell is wholly in or out of each layer
    found = [boxes(metal1), boxes(metal2)]
    xs = numpy.unique([x for layer in found for box in layer for x in (box[0], box[2])])
    ys = numpy.unique([y for layer in found for box in layer for y in (box[1], box[3])])
    dx, dy = numpy.diff(xs), numpy.diff(ys)

    def cells(box):
        """Grid cells that a box overlaps, as index slices."""
        i0 = max(int(numpy.searchsorted(xs, box.left, "right")) - 1, 0)
        i1 = int(numpy.searchsorted(xs, box.right, "left"))
        j0 = max(int(numpy.searchsorted(ys, box.bottom, "right")) - 1, 0)
        j1 = int(numpy.searchsorted(ys, box.top, "left"))
        return slice(i0, i1), slice(j0, j1)

    layers, start = [], 0
    for layer in found:
        mask = numpy.zeros((len(dx), len(dy)), bool)
        for x0, y0, x1, y1 in layer:
            columns = slice(numpy.searchsorted(xs, x0), numpy.searchsorted(xs, x1))
            mask[columns, numpy.searchsorted(ys, y0):numpy.searchsorted(ys, y1)] = True
        ids = numpy.full(mask.shape, -1, numpy.int64)
        ids[mask] = numpy.arange(start, start + mask.sum())
        start += int(mask.sum())
        layers.append(ids)

    via_cells = []
    for via in vias.each():
        at = cells(via.bbox())
        lower, upper = layers[0][at].ravel(), layers[1][at].ravel()
        lower, upper = lower[lower >= 0], upper[upper >= 0]
        if len(lower) and len(upper):
            via_cells.append((lower, upper))
    grid = (layers, dx, dy, via_cells)

    def under(shapes, layer):
        picked = []
        for shape in shapes.each():
            ids = layers[layer][cells(shape.bbox())].ravel()
            picked.append(ids[ids >= 0])
        return numpy.unique(numpy.concatenate(picked)) if picked else numpy.array([], numpy.int64)

    pad = pin_shape(layout, top, METAL2[0], "PAD")
    pad_cells = under(db.Region(pad), 1)
    results = []
    for name, rail_name, in_well in paths:
        device = widest_device(active, poly, nwell, in_well)
        device_cells = under((contacts & device) - poly, 0)
        columns, rows = cells(pin_shape(layout, top, METAL1[0], rail_name))
        widths, counts = [], []
        for end in (columns.start, columns.stop - 1):
            ends = numpy.concatenate([ids[end, rows].ravel() for ids in layers])
            widths.append(path_flow(grid, ends, device_cells, pad_cells, False) * dbu)
            counts.append(path_flow(grid, ends, device_cells, pad_cells, True))
        results.append({"name": name, "cut_um": float(min(widths)), "vias": int(min(counts))})
    return results


if __name__ == "__main__":
    main()
