#!/usr/bin/env python3
import math
import sys
from collections import namedtuple
from pathlib import Path

import klayout.db as db

# layers (GDS layer, datatype) from the kit's layer map
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)

LU_B_LIMIT_UM = 20.0

# wide-line spacing tiers: (figure key, width above, parallel run above, minimum space), um
METALS = [
    ("Metal1", (8, 0), [("wide", 0.30, 1.0, 0.22), ("wide10", 10.0, 10.0, 0.60)]),
    ("Metal2", (10, 0), [("wide", 0.39, 1.0, 0.24), ("wide10", 10.0, 10.0, 0.60)]),
    ("Metal3", (30, 0), [("wide", 0.39, 1.0, 0.24), ("wide10", 10.0, 10.0, 0.60)]),
    ("Metal4", (50, 0), [("wide", 0.39, 1.0, 0.24), ("wide10", 10.0, 10.0, 0.60)]),
    ("Metal5", (67, 0), [("wide", 0.39, 1.0, 0.24), ("wide10", 10.0, 10.0, 0.60)]),
    ("TopMetal2", (134, 0), [("wide", 5.0, 50.0, 5.0)]),
]

# The distance to a tie is measured with a regular 64-gon inscribed in the circle
# (vertices on the axes). Its reach falls short of the radius by at most
# 1 - cos(pi/64) = 0.12 %, so an oblique distance reads up to 0.12 % long and a
# point just inside 20 um along a diagonal can be flagged. Axis distances are exact.
DISK_SIDES = 64


class RuleError(Exception):
    pass


Violation = namedtuple("Violation", "layer x y value limit text")


class Report:
    def __init__(self, name):
        self.name = name
        self.figures = {}
        self.violations = []


def load(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path}: unreadable: {error}")

    tops = layout.top_cells()
    if not tops:
        raise RuleError(f"{path}: no top cell")
    if len(tops) > 1:
        named = [cell for cell in tops if cell.name == path.stem]
        if not named:
            names = ", ".join(cell.name for cell in tops)
            raise RuleError(f"{path}: several top cells ({names}) and none named {path.stem}")
        tops = named
    top = tops[0]
    if top.bbox().empty():
        raise RuleError(f"{path}: top cell {top.name} holds no shapes")
    return layout, top


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index))


def disk(radius):
    points = []
    for k in range(DISK_SIDES):
        angle = 2 * math.pi * k / DISK_SIDES
        points.append(db.Point(round(radius * math.cos(angle)), round(radius * math.sin(angle))))
    return db.Polygon(points)


class Reach:
    def __init__(self, ties):
        self.ties = ties
        self.cache = {}

    def __call__(self, radius):
        if radius not in self.cache:
            self.cache[radius] = self.ties.dup() if radius == 0 else self.ties.minkowski_sum(disk(radius))
        return self.cache[radius]


def farthest(target, reach, bound):
    """Smallest radius (dbu) whose reach covers target, and a point (dbu) at that distance."""
    if not (target - reach(bound)).is_empty():
        raise RuleError(f"distance search bound of {bound} dbu too small")
    low, high = 0, bound
    rest = target - reach(low)
    if rest.is_empty():
        return 0, target.bbox().center()
    while high - low > 1:
        middle = (low + high) // 2
        left = target - reach(middle)
        if left.is_empty():
            high = middle
        else:
            low, rest = middle, left
    return high, next(rest.each()).bbox().center()


def lu_b(layout, top, report):
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)

    # n+ area and substrate tie as the kit's deck derives them
    well = region(layout, top, NWELL) + region(layout, top, PWELL_BLOCK)
    nplus = activ - psd - region(layout, top, NSD_BLOCK) - well
    ties = (activ & psd) - well

    # Every point of an n+ area is held to the limit, not just some part of it, so an
    # area that reaches into a tie's range but runs on past 20 um is still flagged.
    areas = list(nplus.each_merged())
    report.figures["lu_b_nplus_areas"] = len(areas)
    report.figures["lu_b_ties"] = len(list(ties.each_merged()))

    if not areas:
        report.figures["lu_b_worst_um"] = math.nan
        report.figures["lu_b_violations"] = 0
        return

    bad = []
    if ties.is_empty():
        report.figures["lu_b_worst_um"] = math.inf
        bad = [(math.inf, area.bbox().center()) for area in areas]
    else:
        reach = Reach(ties)
        box = nplus.bbox() + ties.bbox()
        bound = math.ceil(math.hypot(box.width(), box.height()) / math.cos(math.pi / DISK_SIDES)) + 2
        worst, _ = farthest(nplus, reach, bound)
        report.figures["lu_b_worst_um"] = worst * dbu
        far = nplus - reach(round(LU_B_LIMIT_UM / dbu))
        for area in areas:
            single = db.Region(area)
            if (single & far).is_empty():
                continue
            distance, point = farthest(single, reach, bound)
            bad.append((distance * dbu, point))

    report.figures["lu_b_violations"] = len(bad)
    for distance, point in bad:
        x, y = point.x * dbu, point.y * dbu
        text = (f"LU.b N+ Activ at ({x:.3f}, {y:.3f}) um: {distance:.3f} um from the nearest substrate tie, "
                f"limit {LU_B_LIMIT_UM:g} um")
        report.violations.append(Violation("N+ Activ", x, y, distance, LU_B_LIMIT_UM, text))


def metal_space(layout, top, report):
    dbu = layout.dbu
    count = 0
    for name, layer, tiers in METALS:
        metal = region(layout, top, layer)
        for key, width, run, space in tiers:
            half = round(width / 2 / dbu)
            wide = metal.sized(-half).sized(half)

            # Shielding is off because the wide part's edges lie on the metal's own edges,
            # and with it on two wide lines facing each other hide each other. A space can
            # then be read across a third shape, which errs on the flagging side.
            # min_projection is inclusive, so one dbu is added to ask for a run above the value.
            def check(limit):
                return metal.separation_check(wide, round(limit / dbu), False, db.Region.Euclidian,
                                              None, round(run / dbu) + 1, None, False)

            # smallest space within twice the limit, nan if none
            near = [pair.distance() for pair in check(2 * space).each()]
            report.figures[f"{name.lower()}_{key}_space_min_um"] = min(near) * dbu if near else math.nan

            # one marker for each gap, a gap between two wide lines is found from both sides
            pairs = list(check(space).each())
            markers = db.Region()
            for pair in pairs:
                markers.insert(pair.polygon(1))
            for marker in markers.each_merged():
                box = marker.bbox()
                distance = min(pair.distance() for pair in pairs if pair.polygon(1).bbox().overlaps(box))
                x, y = box.center().x * dbu, box.center().y * dbu
                text = (f"{name} at ({x:.3f}, {y:.3f}) um: space {distance * dbu:.3f} um, limit {space:g} um "
                        f"beside a line wider than {width:g} um over a run above {run:g} um")
                report.violations.append(Violation(name, x, y, distance * dbu, space, text))
                count += 1
    report.figures["metal_space_violations"] = count


def measure(path):
    layout, top = load(path)
    measured = [ACTIV] + [layer for _, layer, _ in METALS]
    if all(region(layout, top, layer).is_empty() for layer in measured):
        raise RuleError(f"{path}: no shapes on Activ or the metal layers")
    report = Report(Path(path).stem)
    try:
        lu_b(layout, top, report)
        metal_space(layout, top, report)
    except RuleError as error:
        raise RuleError(f"{path}: {error}")
    return report


def main(paths):
    if not paths:
        print("usage: rules.py FILE.gds [FILE.gds ...]", file=sys.stderr)
        return 2
    errors = 0
    violations = 0
    for path in paths:
        try:
            report = measure(path)
        except RuleError as error:
            print(f"error: {error}", file=sys.stderr)
            errors += 1
            continue
        for key, value in report.figures.items():
            text = f"{value:.3f}" if isinstance(value, float) else str(value)
            print(f"{report.name}.{key} = {text}")
        for violation in report.violations:
            print(f"{report.name}: violation: {violation.text}")
        violations += len(report.violations)
    if errors:
        return 2
    return 1 if violations else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
