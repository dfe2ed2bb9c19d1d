import importlib.util
import math
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "layout" / "rules.py"
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_cases  # noqa: E402

spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

FIGURE = re.compile(r"^(\w+)\.(\w+) = (\S+)$")


def write_gds(path, shapes, cell=None):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cell or path.stem)
    for layer, box in shapes:
        top.shapes(layout.layer(*rule_cases.LAYERS[layer])).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


# known answers

@pytest.mark.parametrize("case", rule_cases.CASES, ids=[case["name"] for case in rule_cases.CASES])
def test_known_answer(case, tmp_path):
    report = rules.measure(write_gds(tmp_path / f"{case['name']}.gds", case["shapes"]))

    for key, value in case["expect"].items():
        got = report.figures[key]
        if value is None:
            assert math.isnan(got), key
        elif isinstance(value, int):
            assert got == value, key
        elif math.isinf(value):
            assert got == value, key
        else:
            assert got == pytest.approx(value, abs=case["tolerance"]), key

    for layer, x, y, value in case["places"]:
        found = [v for v in report.violations if v.layer == layer and math.hypot(v.x - x, v.y - y) < 0.05]
        assert found, report.violations
        assert found[0].value == pytest.approx(value, abs=case["tolerance"])


# command line

def test_command_prints_figures(tmp_path):
    cases = {case["name"]: case for case in rule_cases.CASES}
    clean = write_gds(tmp_path / "clean.gds", cases["lu_b_19p9"]["shapes"] + cases["metal1_0p23"]["shapes"])
    done = run(clean)
    assert done.returncode == 0, done.stderr
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        assert match, line
        assert match.group(1) == "clean"
        figures[match.group(2)] = float(match.group(3))
    assert figures["lu_b_worst_um"] == pytest.approx(19.9, abs=0.002)
    assert figures["lu_b_violations"] == 0
    assert figures["metal1_wide_space_min_um"] == pytest.approx(0.23, abs=0.002)
    assert figures["metal_space_violations"] == 0


def test_command_lists_violations(tmp_path):
    cases = {case["name"]: case for case in rule_cases.CASES}
    clean = write_gds(tmp_path / "clean.gds", cases["lu_b_19p9"]["shapes"])
    bad = write_gds(tmp_path / "bad.gds", cases["lu_b_20p1"]["shapes"] + cases["metal1_0p21"]["shapes"])
    done = run(clean, bad)
    assert done.returncode != 0
    assert "clean.lu_b_violations = 0" in done.stdout
    assert "bad.lu_b_violations = 1" in done.stdout
    assert "bad.metal_space_violations = 1" in done.stdout
    listed = [line for line in done.stdout.splitlines() if line.startswith("bad: violation")]
    assert len(listed) == 2
    place = re.search(r"N\+ Activ at \(([-\d.]+), ([-\d.]+)\) um: ([\d.]+) um", listed[0])
    assert place, listed[0]
    assert [float(value) for value in place.groups()] == pytest.approx([21.1, 0.5, 20.1], abs=0.002)
    assert "Metal1 at (2.500, 0.415) um: space 0.210 um" in listed[1]


def no_top_cell(path):
    layout = db.Layout()
    layout.write(str(path))


def no_shapes(path):
    layout = db.Layout()
    layout.create_cell("empty")
    layout.write(str(path))


def other_layers_only(path):
    layout = db.Layout()
    layout.create_cell("other").shapes(layout.layer(63, 0)).insert(db.Box(0, 0, 1000, 1000))
    layout.write(str(path))


def garbled(path):
    path.write_text("this is not a stream file\n" * 20)


def truncated(path):
    write_gds(path, rule_cases.CASES[0]["shapes"])
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])


def missing(path):
    pass


BROKEN = [
    (missing, "no such file"),
    (garbled, "unreadable"),
    (truncated, "unreadable"),
    (no_top_cell, "no top cell"),
    (no_shapes, "holds no shapes"),
    (other_layers_only, "no shapes on Activ or the metal layers"),
]


@pytest.mark.parametrize("make, message", BROKEN, ids=[make.__name__ for make, _ in BROKEN])
def test_command_fails_on_bad_input(make, message, tmp_path):
    cases = {case["name"]: case for case in rule_cases.CASES}
    clean = write_gds(tmp_path / "clean.gds", cases["lu_b_19p9"]["shapes"])
    broken = tmp_path / "broken.gds"
    make(broken)
    done = run(clean, broken)
    assert done.returncode != 0
    assert "broken.gds" in done.stderr and message in done.stderr
    assert "broken." not in done.stdout
