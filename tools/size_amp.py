"""Amplifier and bias sizes from the gm/ID tables and one design point."""
import argparse
import csv
import math
import re
import sys
from dataclasses import dataclass, asdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402

TABLES = spice.ROOT / "build" / "gmid"

# R3 and R4 are meanders of 0.5 um rsil legs. The count stays odd, because the layout interleaves the two
# and takes one end of each to the mirror and the other to the ground tie on opposite sides.
LEGS = 75


@dataclass
class DesignPoint:
    tail_ua: float = 20.0           # 10 uA a side keeps the pair small enough for the output pole
    pair_gm_id: float = 18.0        # at ss_hot
    pair_l_um: float = 2.0          # gate area against flicker, traded with its gate load on OUT
    mirror_gm_id: float = 13.0      # weak inversion keeps VGS3 low
    mirror_l_um: float = 4.0        # area against the mirror's flicker
    degeneration_v: float = 0.63    # I*R3 at ss_hot, the mirror's share against M1's headroom
    stage2_ua: float = 200.0
    m6_below_vm_v: float = 0.20     # VGS6 under VM at ss_hot keeps M6 saturated at a 0.7 V output
    stage2_l_um: float = 1.0
    gbw_mhz: float = 11.5           # gm1/Cc at ss_cold; 13 MHz lost the phase margin at ss_cold with bcs passives once the chopper loaded the mirror node
    out_pf: float = 8.0             # 4 pF load, INN gate, drains and wiring
    bias_ua: float = 10.0
    source_l_um: float = 1.0        # tail, M7 and the bias diode
    source_gm_id: float = 8.0       # tail headroom at 1.7 V and ss_cold


def table(device, corner):
    path = TABLES / f"{device}_{corner}.csv"
    if not path.exists():
        raise SystemExit(f"size_amp: {path} is missing; run tools/gmid.py first")
    with open(path) as handle:
        return [{key: float(value) for key, value in row.items()} for row in csv.DictReader(handle)]


def at(rows, length, key, value, want):
    """Interpolate one column of one length at a given value of another (monotonic part)."""
    points = sorted(((row[key], row[want]) for row in rows if row["l_um"] == length), key=lambda pair: pair[0])
    if not points:
        raise SystemExit(f"size_amp: no table rows at L = {length} um")
    for (x0, y0), (x1, y1) in zip(points, points[1:]):
        if min(x0, x1) <= value <= max(x0, x1) and x1 != x0:
            return y0 + (y1 - y0) * (value - x0) / (x1 - x0)
    raise SystemExit(f"size_amp: {key} = {value} is outside the table at L = {length} um")


def at_gm_id(rows, length, gm_id, want):
    """Weak-to-strong branch only: gm/ID falls as VGS rises."""
    points = sorted(((row["vgs"], row) for row in rows if row["l_um"] == length), key=lambda pair: pair[0])
    peak = max(range(len(points)), key=lambda index: points[index][1]["gm_id"])
    branch = [row for _, row in points[peak:]]
    for low, high in zip(branch, branch[1:]):
        if high["gm_id"] <= gm_id <= low["gm_id"]:
            share = (low["gm_id"] - gm_id) / (low["gm_id"] - high["gm_id"])
            return low[want] + (high[want] - low[want]) * share
    raise SystemExit(f"size_amp: gm/ID = {gm_id} is not reached at L = {length} um")


def rsil_ohm_per_square(corner):
    """Sheet resistance of a 0.5 um rsil line from one op point."""
    deck = f"* rsil sheet\n{spice.header(corner)}xr a 0 0 rsil w=0.5u l=50u b=0\nia 0 a 10u\n.control\nop\nprint v(a)\n.endc\n.end\n"
    log = spice.run(deck, spice.ROOT / "build" / "size" / corner, "rsil")
    found = re.search(r"(?m)^v\(a\) = (\S+)", log)
    if not found:
        raise SystemExit(f"size_amp: no rsil operating point at {corner}")
    return float(found[1]) / 10e-6 / 100


def mirror_node(corner, width, length, leg, current):
    """VM of the diode M3 on its rsil degeneration, body effect included, from one op point."""
    deck = (f"* mirror node\n{spice.header(corner)}"
            f"xm3 vm vm s3 0 sg13_hv_nmos w={width}u l={length:g}u ng={width // 10}\n"
            f"xr3 s3 0 0 rsil w=0.5u l={leg:g}u b={LEGS - 1}\n"
            f"im 0 vm {current}\n.control\nop\nprint v(vm)\n.endc\n.end\n")
    log = spice.run(deck, spice.ROOT / "build" / "size" / corner, "mirror")
    found = re.search(r"(?m)^v\(vm\) = (\S+)", log)
    if not found:
        raise SystemExit(f"size_amp: no mirror operating point at {corner}")
    return float(found[1])


def size(point):
    hot, cold = table("pmos", "ss_hot"), table("pmos", "ss_cold")
    nhot = table("nmos", "ss_hot")
    pair_id = point.tail_ua * 1e-6 / 2

    # pair: width from gm/ID at ss_hot
    # 20 um fingers, their count rounded up to a multiple of four so that each row of the common centroid holds half
    # of each device, split evenly about the axis
    pair_w = 80 * math.ceil(pair_id / at_gm_id(hot, point.pair_l_um, point.pair_gm_id, "id_w") / 80)
    gm1_hot = at(hot, point.pair_l_um, "id_w", pair_id / pair_w, "gm_id") * pair_id
    gm1_cold = at(cold, point.pair_l_um, "id_w", pair_id / pair_w, "gm_id") * pair_id
    pair_flicker = 2 * at(cold, point.pair_l_um, "id_w", pair_id / pair_w, "vn_flicker_10k_area") / (pair_w * point.pair_l_um)
    # the tables hold one device 10 um wide; its channel noise power scales as 1/gm
    pair_channel = 2 * at(cold, point.pair_l_um, "id_w", pair_id / pair_w, "vn_thermal") ** 2 * 10 / pair_w

    # mirror in weak inversion, degeneration from the drop at ss_hot
    mirror_w = 10 * round(pair_id / at_gm_id(nhot, point.mirror_l_um, point.mirror_gm_id, "id_w") / 10)
    r3 = point.degeneration_v / pair_id
    leg = round(r3 / rsil_ohm_per_square("ss_hot") * 0.5 / LEGS * 2) / 2
    vm = mirror_node("ss_hot", mirror_w, point.mirror_l_um, leg, pair_id)

    # second stage: VGS6 a set step under VM at ss_hot; the first stage's gain books the rest as offset
    stage2_id = point.stage2_ua * 1e-6
    vgs6 = vm - point.m6_below_vm_v
    m6_w = 2 * round(stage2_id / at(nhot, point.stage2_l_um, "vgs", vgs6, "id_w") / 2)
    gm6 = at(nhot, point.stage2_l_um, "id_w", stage2_id / m6_w, "gm_id") * stage2_id

    # current sources from one bias diode
    unit_w = 10 * round(point.bias_ua * 1e-6 / at_gm_id(hot, point.source_l_um, point.source_gm_id, "id_w") / 10)

    # compensation: zero of rz placed on the output pole
    cc = gm1_cold / (2 * math.pi * point.gbw_mhz * 1e6)
    side = round(math.sqrt(cc / 1.5e-15))
    rz = (1 + point.out_pf * 1e-12 / cc) / gm6
    rz_length = 10 * round(rz / rsil_ohm_per_square("tt") / 4 / 10)
    return {
        "m1_m2": f"w={pair_w}u l={point.pair_l_um:g}u ng={pair_w // 20}",
        "m3_m4": f"w={mirror_w}u l={point.mirror_l_um:g}u ng={mirror_w // 10}",
        "r3_r4": f"w=0.5u l={leg:g}u b={LEGS - 1}",
        "m5": f"w={unit_w * point.tail_ua / point.bias_ua:g}u l={point.source_l_um:g}u",
        "m6": f"w={m6_w}u l={point.stage2_l_um:g}u",
        "m7": f"w={unit_w * point.stage2_ua / point.bias_ua:g}u l={point.source_l_um:g}u",
        "mb3": f"w={unit_w}u l={point.source_l_um:g}u",
        "cc": f"w={side}u l={side}u",
        "rz": f"w=1u l={rz_length}u b=3",
        "gm1_hot_ms": f"{gm1_hot * 1e3:.3f}",
        "gm1_cold_ms": f"{gm1_cold * 1e3:.3f}",
        "gm6_hot_ms": f"{gm6 * 1e3:.3f}",
        "vm_hot_v": f"{vm:.3f}",
        "vgs6_hot_v": f"{vgs6:.3f}",
        "pair_channel_cold": f"{pair_channel:.3g}",
        "pair_flicker_cold": f"{pair_flicker:.3g}",
        "r3_hot_kohm": f"{r3 / 1e3:.1f}",
        "cc_pf": f"{cc * 1e12:.2f}",
        "rz_kohm": f"{rz / 1e3:.2f}",
    }


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    for name, value in asdict(DesignPoint()).items():
        parser.add_argument(f"--{name.replace('_', '-')}", type=float, default=value)
    arguments = parser.parse_args()
    point = DesignPoint(**{name: getattr(arguments, name) for name in asdict(DesignPoint())})
    for name, value in size(point).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
