import math

# layer numbers from the kit's layer map
LAYERS = {
    "Activ": (1, 0),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# no space beside a wide line below twice the limit, reported as nan
NOT_FOUND = None


def tie(x, y):
    return [("Activ", (x, y, x + 1, y + 1)), ("pSD", (x - 0.2, y - 0.2, x + 1.2, y + 1.2))]


def nplus_beside(y, distance):
    # 1 um tie at x = 0, n+ strip whose far end lies the given distance from it
    return tie(0, y) + [("Activ", (3, y, 1 + distance, y + 1))]


def pair(layer, width, space, run=5.0, neighbour=0.2, length=5.0, x=0.0, y=0.0):
    # wide line along x, neighbour above it starting at the same x
    return [(layer, (x, y, x + length, y + width)),
            (layer, (x, y + width + space, x + run, y + width + space + neighbour))]


def lu_b(worst, violations):
    return {"lu_b_worst_um": worst, "lu_b_violations": violations}


def space(layer, key, minimum, violations):
    return {f"{layer.lower()}_{key}_space_min_um": minimum, "metal_space_violations": violations}


CASES = []


def case(name, shapes, expect, places=(), tolerance=0.002):
    CASES.append({"name": name, "shapes": shapes, "expect": expect, "places": list(places),
                  "tolerance": tolerance})


# lu_b along an axis
case("lu_b_19p9", nplus_beside(0, 19.9), lu_b(19.9, 0))
case("lu_b_20p1", nplus_beside(0, 20.1), lu_b(20.1, 1), [("N+ Activ", 21.1, 0.5, 20.1)])

# lu_b on a 3-4-5 diagonal from the tie corner (1, 1), where a square reach would pass both
case("lu_b_diagonal_19p9", tie(0, 0) + [("Activ", (11.94, 15.92, 12.94, 16.92))], lu_b(19.9, 0), tolerance=0.03)
case("lu_b_diagonal_20p1", tie(0, 0) + [("Activ", (12.06, 16.08, 13.06, 17.08))], lu_b(20.1, 1),
     [("N+ Activ", 13.06, 17.08, 20.1)], tolerance=0.03)

# n+ in an nwell is not checked and p+ in an nwell is no tie
case("lu_b_nwell",
     nplus_beside(0, 15) + [("Activ", (17, 0, 18, 1)), ("pSD", (16.8, -0.2, 18.2, 1.2)),
                            ("NWell", (16.5, -2, 40, 3)), ("Activ", (35, 0, 37, 1))],
     {**lu_b(15.0, 0), "lu_b_nplus_areas": 1, "lu_b_ties": 1})

# pSD over one end of an active strip makes that end a tie
case("lu_b_butted", [("Activ", (0, 0, 25, 1)), ("pSD", (-0.2, -0.2, 1, 1.2))], lu_b(24.0, 1),
     [("N+ Activ", 25, 0.5, 24.0)])

# tie ring around n+, worst point in the middle of the opening
ring = [(0, 0, 30, 1), (0, 29, 30, 30), (0, 0, 1, 30), (29, 0, 30, 30)]
case("lu_b_ring", [(layer, box) for box in ring for layer in ("Activ", "pSD")] + [("Activ", (10, 10, 20, 20))],
     lu_b(14.0, 0))

case("lu_b_no_tie", [("Activ", (0, 0, 5, 1))], lu_b(math.inf, 1))

# worst of two unequal cases in both orders
near = nplus_beside(0, 12)
far = nplus_beside(50, 17)
case("lu_b_worst_near_first", near + far, lu_b(17.0, 0))
case("lu_b_worst_far_first", far + near, lu_b(17.0, 0))

# Metal1 beside a line wider than 0.3 um
case("metal1_0p21", pair("Metal1", 0.31, 0.21), space("Metal1", "wide", 0.21, 1), [("Metal1", 2.5, 0.415, 0.21)])
case("metal1_0p23", pair("Metal1", 0.31, 0.23), space("Metal1", "wide", 0.23, 0))
case("metal1_narrow_0p21", pair("Metal1", 0.29, 0.21), space("Metal1", "wide", NOT_FOUND, 0))

# parallel run
case("metal1_run_0p9", pair("Metal1", 0.31, 0.21, run=0.9), space("Metal1", "wide", NOT_FOUND, 0))
case("metal1_run_1p1", pair("Metal1", 0.31, 0.21, run=1.1), space("Metal1", "wide", 0.21, 1))

# Metal2 to Metal5 beside a line wider than 0.39 um
for layer in ("Metal2", "Metal3", "Metal4", "Metal5"):
    case(f"{layer.lower()}_0p23", pair(layer, 0.40, 0.23), space(layer, "wide", 0.23, 1))
    case(f"{layer.lower()}_0p25", pair(layer, 0.40, 0.25), space(layer, "wide", 0.25, 0))

# two wide lines facing each other make one violation
case("metal2_both_wide", pair("Metal2", 0.40, 0.23, neighbour=0.40), space("Metal2", "wide", 0.23, 1))

# width and run above 10 um
for layer in ("Metal1", "Metal3"):
    wide = dict(length=10.1, run=10.1, neighbour=0.3)
    case(f"{layer.lower()}_wide10_0p59", pair(layer, 10.1, 0.59, **wide), space(layer, "wide10", 0.59, 1),
         [(layer, 5.05, 10.395, 0.59)])
    case(f"{layer.lower()}_wide10_0p61", pair(layer, 10.1, 0.61, **wide), space(layer, "wide10", 0.61, 0))
case("metal1_wide10_run_9p9", pair("Metal1", 10.1, 0.59, length=10.1, run=9.9, neighbour=0.3),
     space("Metal1", "wide10", NOT_FOUND, 0))

# TopMetal2 beside a line wider than 5 um over a run above 50 um
top = dict(length=60, run=51, neighbour=2)
case("topmetal2_4p9", pair("TopMetal2", 5.1, 4.9, **top), space("TopMetal2", "wide", 4.9, 1))
case("topmetal2_5p1", pair("TopMetal2", 5.1, 5.1, **top), space("TopMetal2", "wide", 5.1, 0))
case("topmetal2_run_49", pair("TopMetal2", 5.1, 4.9, length=60, run=49, neighbour=2),
     space("TopMetal2", "wide", NOT_FOUND, 0))

# smallest space of two unequal cases in both orders
tight = pair("Metal1", 0.31, 0.20)
loose = pair("Metal1", 0.31, 0.21, y=10)
case("metal1_worst_tight_first", tight + loose, space("Metal1", "wide", 0.20, 2))
case("metal1_worst_loose_first", loose + tight, space("Metal1", "wide", 0.20, 2))
