#!/usr/bin/env python3
"""Figures of the macro's switch bench with its supply network: settling, wake, output error after RDY
and at the clock edges, DVDD current and the die ground's movement.

Every voltage is taken against the die's AVSS, and the targets are the pad sources' values against
the board's ground. The DVDD current is the one that the macro's DVDD pin draws from the die's supply node.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from scan import errors_after_rdy  # noqa: E402
from settle import (SettleError, _from, _record, error_at, in_run_folder, read_wrdata, rise_time,  # noqa: E402
                    settle_time, worst_abs_error)

VECTORS = ("v(out)", "v(avss)", "v(rdy)", "v(clk)", "i(vddmacro)")


def read_record(path):
    """Time and the bench's vectors by name."""
    time, vectors = read_wrdata(path)
    found = {name.lower(): values for name, values in vectors.values()}
    missing = [name for name in VECTORS if name not in found]
    if missing:
        raise SettleError(f"{path} holds no {', '.join(missing)}")
    return time, found


def until(t, v, end):
    """The record up to `end`, with an interpolated last sample at `end`."""
    t, v = _record(t, v)
    if not t[0] < end <= t[-1]:
        raise SettleError(f"end {end:g} s lies outside the record ({t[0]:g} to {t[-1]:g} s)")
    earlier = t < end
    return np.append(t[earlier], end), np.append(v[earlier], np.interp(end, t, v))


def crossings(t, v, threshold):
    """Every instant at which v passes through threshold, rising or falling."""
    t, v = _record(t, v)
    above = v >= threshold
    index = np.flatnonzero(above[:-1] != above[1:])
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def edge_errors(t, out, rdy, clk, target, start, threshold):
    """Output error at every clock edge from RDY's first rise after `start`, while RDY stays high."""
    rise = rise_time(t, rdy, threshold, start)
    edges = crossings(t, clk, threshold)
    edges = edges[edges >= rise]
    edges = edges[np.interp(edges, t, rdy) >= threshold]
    if edges.size == 0:
        raise SettleError(f"no clock edge while RDY is high after {rise:g} s")
    return error_at(t, out, edges, target)


def supply_current(t, current, start):
    """Peak and time-weighted mean of a current from `start` to the end of the record."""
    t, current = _from(*_record(t, current), start)
    return float(np.max(current)), float(np.trapezoid(current, t) / (t[-1] - t[0]))


def peak_to_peak(t, v, start):
    t, v = _from(*_record(t, v), start)
    return float(np.ptp(v))


def figures(t, vectors, arguments):
    ground = vectors["v(avss)"]
    out, rdy, clk = (vectors[name] - ground for name in ("v(out)", "v(rdy)", "v(clk)"))
    drawn = vectors["i(vddmacro)"]
    found = {}

    found["settle_ns"] = settle_time(t, out, arguments.target, arguments.tol, arguments.select) * 1e9
    slot = [(arguments.select, t[-1], arguments.target)]
    found["rdy_err_mv"] = worst_abs_error(errors_after_rdy(t, out, rdy, slot, arguments.threshold))[0] * 1e3
    found["wake_us"] = settle_time(*until(t, out, arguments.wake_end), arguments.wake_target, arguments.tol,
                                   arguments.enable) * 1e6

    peak, mean = supply_current(t, drawn, arguments.reset)
    found["idvdd_peak_ma"] = peak * 1e3
    found["idvdd_mean_ua"] = mean * 1e6

    errors = edge_errors(t, out, rdy, clk, arguments.target, arguments.select, arguments.threshold)
    found["clk_edge_err_mv"] = worst_abs_error(errors)[0] * 1e3
    found["ground_pp_mv"] = peak_to_peak(t, ground, arguments.reset) * 1e3
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description="figures of the macro's switch bench from its wrdata file. "
                                                 "A relative FILE is read from $SIGNOFF_DIR when that is set.")
    parser.add_argument("file")
    parser.add_argument("--target", type=float, required=True, help="pad value after the switch, V")
    parser.add_argument("--select", type=float, required=True, help="clock edge that takes the new select, s")
    parser.add_argument("--wake-target", type=float, required=True, help="pad value before the switch, V")
    parser.add_argument("--enable", type=float, required=True, help="instant EN rises, s")
    parser.add_argument("--wake-end", type=float, required=True, help="end of the wake window, before the select moves, s")
    parser.add_argument("--reset", type=float, required=True, help="release of reset, where the current and ground windows start, s")
    parser.add_argument("--tol", type=float, default=1e-3, help="band half-width, V (default 1e-3)")
    parser.add_argument("--threshold", type=float, default=0.6, help="RDY and CLK logic threshold, V (default 0.6)")
    arguments = parser.parse_args(argv)
    if not arguments.reset <= arguments.enable < arguments.wake_end <= arguments.select:
        parser.error("expected reset <= enable < wake end <= select")
    try:
        time, vectors = read_record(in_run_folder(arguments.file))
        found = figures(time, vectors, arguments)
    except SettleError as problem:
        print(f"macro_switch: {problem}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
