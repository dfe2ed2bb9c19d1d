#!/usr/bin/env python3
import sys

sys.dont_write_bytecode = True

from pathlib import Path  # noqa: E402

import gdstk  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import pcells  # noqa: E402
from pcells import METAL1, METAL2, NWELL, THICKGATEOX, Device, gate_strap, pin, rect, via1  # noqa: E402

CHANNELS = 4
BAR = 0.38
BUS = 0.6
RAIL = 1.0


def bar(cell, device, parity, y, left=None, right=None):
    """Metal2 bar joining every other source/drain strip through one Via1 each."""
    xs = [device.x + x for x in device.strips[parity::2]]
    for x in xs:
        via1(cell, x, y)
    x0 = xs[0] - 0.2 if left is None else left
    x1 = xs[-1] + 0.2 if right is None else right
    rect(cell, METAL2, x0, y - BAR / 2, x1, y + BAR / 2)
    return xs


def draw_channel(sizes):
    channel = gdstk.Cell("akeno_mux_channel")
    n1 = Device("akeno_mux_n1", *sizes["XN10"])
    p1 = Device("akeno_mux_p1", *sizes["XP10"])
    n2 = Device("akeno_mux_n2", *sizes["XN20"])
    p2 = Device("akeno_mux_p2", *sizes["XP20"])
    shunt = Device("akeno_mux_ns", *sizes["XNS0"])

    # columns
    spine = 2.0
    gap = 2.5
    xp1 = spine + BAR + 1.12
    xp2 = xp1 + p1.width + gap
    middle = xp1 + p1.width + gap / 2
    shunt_gate = sum(shunt.gates[0]) / 2
    vin = xp2 + p2.width + 1.0
    avdd = vin + BUS + 1.0

    # rows
    yn = 2.5
    yp = yn + max(n1.height, n2.height) + 2.0
    ytap = yp + max(p1.height, p2.height) + 1.2
    well_top = ytap + 1.0 + 1.24

    n1.place(channel, xp1 + (p1.width - n1.width) / 2, yn)
    n2.place(channel, xp2 + (p2.width - n2.width) / 2, yn)
    p1.place(channel, xp1, yp)
    p2.place(channel, xp2, yp)
    shunt.place(channel, middle - shunt_gate, yn)

    # substrate and well ties
    ptap_start = RAIL + 0.5
    ptap = pcells.make("ptap1", "akeno_mux_ptap", w=f"{round(xp2 + p2.width - ptap_start, 3)}u", l="1u")
    channel.add(gdstk.Reference(ptap, (ptap_start, 0)))
    rect(channel, METAL1, RAIL / 2, 0.03, ptap_start + 0.3, 0.97)
    ntap_length = xp2 + p2.width - xp1
    ntap = pcells.make("ntap1", "akeno_mux_ntap", w=f"{round(ntap_length, 3)}u", l="1u")
    channel.add(gdstk.Reference(ntap, (xp1, ytap)))
    rect(channel, METAL1, xp1 + ntap_length - 0.3, ytap + 0.03, avdd + RAIL / 2, ytap + 0.97)

    # the ntap's nBuLay reaches 0.24 um past its active and must stay 1 um inside the NWell (NBL.a)
    rect(channel, NWELL, xp1 - 1.24, yp - 0.62, xp1 + ntap_length + 1.24, well_top)

    # mid node on the outer strips, so VIN and the inputs get the smaller inner diffusion
    mid_p = yp + 0.3 + BAR / 2
    mid_n = yn + n1.height - 0.3 - BAR / 2
    bar(channel, p1, 0, mid_p, right=xp2 + p2.strips[0] + 0.2)
    bar(channel, p2, 0, mid_p)
    for device in (n1, n2):
        xs = bar(channel, device, 0, mid_n)
        for x in (xs[0], xs[-1]):
            rect(channel, METAL2, x - BAR / 2, mid_n, x + BAR / 2, mid_p)
    shunt_mid = shunt.x + shunt.strips[0]
    via1(channel, shunt_mid, yn + shunt.height - 0.3)
    rect(channel, METAL2, shunt_mid - BAR / 2, yn + shunt.height - 0.3, shunt_mid + BAR / 2, mid_p)

    # shunt source down to the substrate tie
    shunt_source = shunt.x + shunt.strips[1]
    rect(channel, METAL1, shunt_source - 0.08, 0.5, shunt_source + 0.08, yn + 0.1)

    # input and VIN on the inner strips
    in_p = yp + p1.height - 0.3 - BAR / 2
    in_n = yn + 0.3 + BAR / 2
    bar(channel, p1, 1, in_p, left=0.0)
    bar(channel, n1, 1, in_n, left=spine)
    rect(channel, METAL2, spine, in_n - BAR / 2, spine + BAR, in_p + BAR / 2)
    bar(channel, p2, 1, in_p, right=vin + BUS)
    bar(channel, n2, 1, in_n, right=vin + BUS)

    # nmos gates to S on Metal2 below the row
    for device in (n1, n2):
        x0, y0, x1, y1 = gate_strap(channel, device, above=False)
        s_line = (y0 + y1) / 2
        for x in (x0 + 0.2, (x0 + x1) / 2, x1 - 0.2):
            via1(channel, x, s_line)
    rect(channel, METAL2, 0.0, s_line - 0.15, x1 - 0.05, s_line + 0.15)

    # pmos and shunt gates to SB, which leaves on Metal2 over the AVSS rail
    straps = [gate_strap(channel, device, above=True) for device in (p1, p2)]
    sb_line = (straps[0][1] + straps[0][3]) / 2
    hop = spine + 0.6
    rect(channel, METAL1, hop - 0.145, straps[0][1], straps[1][2], straps[0][3])
    via1(channel, hop, sb_line)
    rect(channel, METAL2, 0.0, sb_line - 0.15, hop + 0.145, sb_line + 0.15)
    shunt_strap = gate_strap(channel, shunt, above=True)
    rect(channel, METAL1, middle - 0.13, shunt_strap[1], middle + 0.13, straps[0][3])

    # the next channel's substrate tie must clear this NWell by 0.62 um (NW.f1)
    geometry = {
        "in": in_p, "s": s_line, "sb": sb_line, "vin": vin, "avdd": avdd,
        "vin_span": (in_n - BAR / 2, in_p + BAR / 2), "pitch": well_top + 0.8,
        "height": well_top, "oxide": (1.0, xp2 + p2.width + 0.92),
    }
    return channel, geometry


def main():
    sizes = pcells.devices("akeno_mux")
    for k in range(1, CHANNELS):
        for device in ("XN1", "XP1", "XN2", "XP2", "XNS"):
            if sizes[f"{device}{k}"] != sizes[f"{device}0"]:
                sys.exit(f"{device}{k} differs from {device}0, but one channel cell is placed {CHANNELS} times")

    channel, geometry = draw_channel(sizes)
    top = gdstk.Cell("akeno_mux")
    pitch = geometry["pitch"]
    for k in range(CHANNELS):
        top.add(gdstk.Reference(channel, (0, k * pitch)))
    height = (CHANNELS - 1) * pitch + geometry["height"]

    # one thick-oxide rectangle, because regions closer than 0.86 um fail TGO.e
    left, right = geometry["oxide"]
    rect(top, THICKGATEOX, left, -0.5, right, height)

    # VIN bus and supply rails
    vin, avdd = geometry["vin"], geometry["avdd"]
    low, high = geometry["vin_span"]
    rect(top, METAL2, vin, low, vin + BUS, (CHANNELS - 1) * pitch + high)
    rect(top, METAL1, 0.0, 0.0, RAIL, height)
    rect(top, METAL1, avdd, 0.0, avdd + RAIL, height)

    # ports
    for k in range(CHANNELS):
        y = k * pitch
        pin(top, METAL2, f"IN{k}", 0.0, y + geometry["in"] - BAR / 2, RAIL, y + geometry["in"] + BAR / 2)
        pin(top, METAL2, f"S{k}", 0.0, y + geometry["s"] - 0.15, RAIL, y + geometry["s"] + 0.15)
        pin(top, METAL2, f"SB{k}", 0.0, y + geometry["sb"] - 0.15, RAIL, y + geometry["sb"] + 0.15)
    pin(top, METAL2, "VIN", vin, (CHANNELS - 1) * pitch + high - RAIL, vin + BUS, (CHANNELS - 1) * pitch + high)
    pin(top, METAL1, "AVDD", avdd, height - RAIL, avdd + RAIL, height)
    pin(top, METAL1, "AVSS", 0.0, height - RAIL, RAIL, height)

    library = gdstk.Library("akeno_mux", unit=1e-6, precision=1e-9)
    library.add(top, *top.dependencies(True))
    output = ROOT / "build" / "gds" / "akeno_mux.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(output)

    # the four T-switches hold no matched pair
    output.with_suffix(".centroids.json").write_text("{}\n")
    (x0, y0), (x1, y1) = top.bounding_box()
    print(f"akeno_mux {x1 - x0:.2f} x {y1 - y0:.2f} um, area {(x1 - x0) * (y1 - y0):.1f} um2")


if __name__ == "__main__":
    main()
