import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds"

# every drawn block with the matched pairs whose centroids must coincide
# The chopper's switch pairs are mirror images, and the amplifier's script reflects one of each about
# the pair's axis before it takes their offset.
PAIRS = {
    "akeno_amp": {"xm1/xm2", "xm3/xm4", "xgp1/xgp2", "xgp3/xgp4", "xgn1/xgn2", "xgn3/xgn4",
                  "xdn1/xdn2", "xdn3/xdn4", "xmn1/xmn2", "xmn3/xmn4"},
    "akeno_mux": set(),
    "akeno_clamp": set(),
    "akeno_bias": {"xmb1/xmb2"},
    "akeno_ls": set(),
}
GRID_UM = 0.005


def offsets(cell):
    path = GDS / f"{cell}.centroids.json"
    if not path.is_file():
        pytest.fail(f"{path} is missing; the layout script of {cell} writes it")
    return json.loads(path.read_text())


@pytest.mark.parametrize("cell", sorted(PAIRS))
def test_layout_lists_its_matched_pairs(cell):
    assert set(offsets(cell)) == PAIRS[cell]


@pytest.mark.parametrize("cell", sorted(cell for cell, pairs in PAIRS.items() if pairs))
def test_matched_centroids_coincide(cell):
    for pair, (dx, dy) in offsets(cell).items():
        assert abs(dx) < GRID_UM and abs(dy) < GRID_UM, f"{cell} {pair}: centroids {dx:.3f}, {dy:.3f} um apart"
