import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import macro_switch  # noqa: E402
from settle import SettleError  # noqa: E402

STEP = 0.5e-9
ARGUMENTS = ["--target", "1.7", "--select", "2275e-9", "--wake-target", "0.7", "--enable", "150e-9",
             "--wake-end", "2250e-9", "--reset", "100e-9"]
WAKE_TAU, SWITCH_TAU = 100e-9, 60e-9


def at(t, instant):
    return int(round(instant / STEP))


def record(t, rdy_rises=True, clock=True):
    """A switch record with known figures; every voltage rides on a die ground that moves."""
    ground = np.zeros(len(t))
    ground[at(t, 50e-9)] = -10e-3
    ground[at(t, 2300e-9)] = 3e-3
    ground[at(t, 3000e-9)] = -2e-3

    # wake into 0.7 V from EN, switch to 1.7 V from the select edge
    out = np.where(t > 150e-9, 0.7 * (1 - np.exp(-(t - 150e-9) / WAKE_TAU)), 0.0)
    out = np.where(t > 2275e-9, 1.7 - np.exp(-(t - 2275e-9) / SWITCH_TAU), out)

    # a kick across the clock edge at 3475.5 ns and a larger one between edges
    out[at(t, 3474e-9):at(t, 3477e-9) + 1] += 0.4e-3
    out[at(t, 3489.5e-9):at(t, 3490.5e-9) + 1] += 0.9e-3

    rdy = np.where((t >= 2225e-9) & (t < 2280e-9), 1.2, 0.0)
    if rdy_rises:
        rdy = np.where(t >= 3225e-9, 1.2, rdy)

    # 20 MHz, 1 ns edges, crossing half the supply at 25.5 ns and 50.5 ns of every cycle
    phase = (t - 25e-9) % 50e-9
    clk = np.clip(np.minimum(phase, 26e-9 - phase) / 1e-9, 0, 1) * 1.2 if clock else np.zeros(len(t))
    clk[t < 25e-9] = 0.0

    # 50 uA with a 2 ns triangle of 2 mA peak, and a larger spike during reset
    drawn = np.full(len(t), 50e-6)
    drawn[at(t, 999e-9):at(t, 1001e-9) + 1] += 2e-3 * (1 - np.abs(np.arange(-2, 3)) / 2)
    drawn[at(t, 60e-9)] = 5e-3
    return {"v(out)": out + ground, "v(avss)": ground, "v(rdy)": rdy + ground, "v(clk)": clk + ground,
            "i(vddmacro)": drawn}


def write(path, t, vectors):
    columns = np.column_stack([t, *vectors.values()])
    np.savetxt(path, columns, header=" ".join(["time", *vectors]), comments="", fmt="%.12e")


@pytest.fixture
def times():
    return np.arange(int(round(3800e-9 / STEP)) + 1) * STEP


def figures_of(path):
    arguments = macro_switch.argparse.Namespace(target=1.7, select=2275e-9, wake_target=0.7, enable=150e-9,
                                                wake_end=2250e-9, reset=100e-9, tol=1e-3, threshold=0.6)
    return macro_switch.figures(*macro_switch.read_record(path), arguments)


def test_known_record(tmp_path, times):
    write(tmp_path / "macro_switch.txt", times, record(times))
    found = figures_of(tmp_path / "macro_switch.txt")
    assert found["settle_ns"] == pytest.approx(SWITCH_TAU * math.log(1000) * 1e9, rel=1e-3)
    assert found["wake_us"] == pytest.approx(WAKE_TAU * math.log(700) * 1e6, rel=1e-3)
    assert found["rdy_err_mv"] == pytest.approx(0.9, rel=1e-5)
    assert found["clk_edge_err_mv"] == pytest.approx(0.4, rel=1e-5)
    assert found["idvdd_peak_ma"] == pytest.approx(2.05, rel=1e-9)
    assert found["idvdd_mean_ua"] == pytest.approx(50 + 2e-3 * 1e-9 / 3.7e-6 * 1e6, rel=1e-6)
    assert found["ground_pp_mv"] == pytest.approx(5.0, rel=1e-9)


def test_main_reads_the_run_folder(tmp_path, times, monkeypatch, capsys):
    write(tmp_path / "macro_switch.txt", times, record(times))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_switch.main(["macro_switch.txt", *ARGUMENTS]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert list(printed) == ["settle_ns", "rdy_err_mv", "wake_us", "idvdd_peak_ma", "idvdd_mean_ua", "clk_edge_err_mv",
                             "ground_pp_mv"]
    assert float(printed["ground_pp_mv"]) == pytest.approx(5.0)


def test_crossings_both_ways():
    t = np.linspace(0, 1e-6, 10001)
    edges = macro_switch.crossings(t, np.sin(2 * math.pi * 3e6 * t + 0.1), 0.0)
    assert len(edges) == 6
    assert edges[0] == pytest.approx((math.pi - 0.1) / (2 * math.pi * 3e6), rel=1e-4)


@pytest.mark.parametrize("fault", ["rdy", "clock", "vector", "band", "garbled"])
def test_unmeasurable_records_fail(tmp_path, times, monkeypatch, capsys, fault):
    vectors = record(times, rdy_rises=fault != "rdy", clock=fault != "clock")
    if fault == "vector":
        del vectors["i(vddmacro)"]
    if fault == "band":
        vectors["v(out)"][-1] += 5e-3
    write(tmp_path / "macro_switch.txt", times, vectors)
    if fault == "garbled":
        (tmp_path / "macro_switch.txt").write_text("time v(out) v(avss) v(rdy) v(clk) i(vddmacro)\n0 1 0 0 0 nan\n1e-9 1 0 0 0 0\n")
    with pytest.raises(SettleError):
        figures_of(tmp_path / "macro_switch.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert macro_switch.main(["macro_switch.txt", *ARGUMENTS]) == 1
    assert capsys.readouterr().err.startswith("macro_switch: ")


def test_windows_must_be_in_order(tmp_path):
    with pytest.raises(SystemExit):
        macro_switch.main(["macro_switch.txt", *ARGUMENTS[:-1], "200e-9"])
