#!/usr/bin/env python3
import math
import sys

sys.dont_write_bytecode = True

from pathlib import Path  # noqa: E402

import gdstk  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import pcells  # noqa: E402
from pcells import METAL1, METAL2, NWELL, THICKGATEOX, Device, gate_strap, pin, rect, via1  # noqa: E402

TAP = 1.0
SIDE = 1.2
STUB = 0.3
WELL_MARGIN = 1.24

# PAD is 4 um of Metal1 under 4 um of Metal2 along the whole width of each primary device, joined by a
# via array. The drain strips of one device add up to 0.8 um of Metal1, so the bus is not where the
# discharge path narrows, and the Metal2 plate between the two devices is as wide as the devices.
PAD_BUS = 4.0
IN_BUS = 1.0


def via_array(cell, x0, y0, x1, y1, pitch=0.5):
    columns = int((x1 - x0 - 0.6) / pitch) + 1
    rows = int((y1 - y0 - 0.6) / pitch) + 1
    left = (x0 + x1 - (columns - 1) * pitch) / 2
    bottom = (y0 + y1 - (rows - 1) * pitch) / 2
    for column in range(columns):
        for row in range(rows):
            via1(cell, left + column * pitch, bottom + row * pitch)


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

    # primary column, nmos below the PAD plate and pmos above it
    inner_x0 = WELL_MARGIN + TAP
    device_x = inner_x0 + SIDE
    column_width = max(primary_n.width, primary_p.width)
    inner_x1 = device_x + column_width + SIDE

    primary_n.place(top, device_x + (column_width - primary_n.width) / 2, TAP + SIDE)
    n_bus = primary_n.y + primary_n.height + STUB
    n_inner_top = n_bus + PAD_BUS + 0.5
    ring(top, "ptap1", "akeno_clamp_ptap", inner_x0, TAP, inner_x1, n_inner_top)

    # the pmos ring's well keeps 1 um from the substrate tie below it
    well_bottom = n_inner_top + TAP + 1.0
    p_inner_bottom = well_bottom + WELL_MARGIN + TAP
    p_bus = p_inner_bottom + 0.5
    primary_p.place(top, device_x + (column_width - primary_p.width) / 2, p_bus + PAD_BUS + STUB)
    p_inner_top = primary_p.y + primary_p.height + SIDE
    ring(top, "ntap1", "akeno_clamp_ntap", inner_x0, p_inner_bottom, inner_x1, p_inner_top)
    well_top = p_inner_top + TAP + WELL_MARGIN
    column_right = inner_x1 + TAP + WELL_MARGIN
    rect(top, NWELL, 0.0, well_bottom, column_right, well_top)

    # gates and sources to the rings
    tied_to_supply(top, primary_n, above=False, reach=TAP - 0.5)
    tied_to_supply(top, primary_p, above=True, reach=p_inner_top + 0.5)

    # PAD buses on the drains and the plate between them
    bus_x0, bus_x1 = device_x - 0.3, device_x + column_width + 0.3
    stubs(top, primary_n, 1, above=True)
    stubs(top, primary_p, 1, above=False)
    for y in (n_bus, p_bus):
        rect(top, METAL1, bus_x0, y, bus_x1, y + PAD_BUS)
        via_array(top, bus_x0, y, bus_x1, y + PAD_BUS)
    strap_x0 = column_right + 0.3
    strap_x1 = strap_x0 + 1.0
    rect(top, METAL2, 0.0, n_bus, strap_x1, p_bus + PAD_BUS)

    # secondary column, its pmos tie level with the pmos ring's top side
    resistor_x = strap_x1 + 0.8
    well_x0 = resistor_x + resistor_width + 1.2
    tap_x0 = well_x0 + WELL_MARGIN
    secondary_width = max(secondary_n.width, secondary_p.width)
    tap_length = secondary_width + 1.0
    tap_x1 = tap_x0 + tap_length
    secondary_x = tap_x0 + 0.5

    ntap_y = p_inner_top
    bar(top, "ntap1", "akeno_clamp_ntap_secondary", tap_x0, ntap_y, tap_length)
    secondary_p.place(top, secondary_x + (secondary_width - secondary_p.width) / 2,
                      ntap_y - SIDE - secondary_p.height)
    in_bus = secondary_p.y - STUB - IN_BUS
    secondary_n.place(top, secondary_x + (secondary_width - secondary_n.width) / 2,
                      in_bus - STUB - secondary_n.height)
    ptap_y = secondary_n.y - SIDE - TAP
    bar(top, "ptap1", "akeno_clamp_ptap_secondary", tap_x0, ptap_y, tap_length)
    block_right = tap_x1 + WELL_MARGIN
    rect(top, NWELL, well_x0, secondary_p.y - 0.62, block_right, ntap_y + TAP + WELL_MARGIN)

    tied_to_supply(top, secondary_n, above=False, reach=ptap_y + 0.5)
    tied_to_supply(top, secondary_p, above=True, reach=ntap_y + 0.5)
    stubs(top, secondary_n, 1, above=True)
    stubs(top, secondary_p, 1, above=False)
    rect(top, METAL1, secondary_x - 0.3, in_bus, block_right, in_bus + IN_BUS)

    # series resistor between the columns, its top head level with IN
    in_centre = in_bus + IN_BUS / 2
    resistor_y = in_centre - 0.2 - resistor_length
    top.add(gdstk.Reference(resistor, (resistor_x, resistor_y)))
    rect(top, METAL1, resistor_x + 0.02, in_centre - 0.2, secondary_x, in_centre + 0.2)
    rect(top, METAL1, strap_x0, resistor_y - 0.4, resistor_x + resistor_width - 0.02, resistor_y)
    rect(top, METAL2, strap_x0, resistor_y - 0.4, strap_x1, n_bus + 0.5)
    via1(top, (strap_x0 + strap_x1) / 2, resistor_y - 0.2)

    # supply rails along the bottom and top, AVSS down the right side to the secondary tie
    rect(top, METAL1, inner_x0 - TAP + 0.03, 0.03, tap_x1 - 0.03, TAP - 0.03)
    rect(top, METAL1, tap_x1 - TAP, 0.03, tap_x1 - 0.03, ptap_y + TAP - 0.03)
    rect(top, METAL1, inner_x0, ntap_y + 0.03, tap_x1 - 0.03, ntap_y + TAP - 0.03)

    # one thick-oxide rectangle a column, because regions closer than 0.86 um fail TGO.e
    rect(top, THICKGATEOX, inner_x0 - TAP - 0.3, -0.3, inner_x1 + TAP + 0.3, p_inner_top + TAP + 0.3)
    rect(top, THICKGATEOX, tap_x0 - 0.3, ptap_y - 0.3, tap_x1 + 0.3, ntap_y + TAP + 0.3)

    # ports
    pin(top, METAL2, "PAD", 0.0, n_bus, 1.0, p_bus + PAD_BUS)
    for y in (in_centre - 0.25, in_centre + 0.25):
        via1(top, block_right - 0.5, y)
    pin(top, METAL2, "IN", block_right - 1.0, in_bus, block_right, in_bus + IN_BUS)
    pin(top, METAL1, "AVSS", inner_x0, 0.03, inner_x0 + 2.0, TAP - 0.03)
    pin(top, METAL1, "AVDD", inner_x0, ntap_y + 0.03, inner_x0 + 2.0, ntap_y + TAP - 0.03)

    library = gdstk.Library("akeno_clamp", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    output = ROOT / "build" / "gds" / "akeno_clamp.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)
    output.with_suffix(".centroids.json").write_text("{}\n")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"akeno_clamp {x1 - x0:.2f} x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.1f} um2")


if __name__ == "__main__":
    main()
