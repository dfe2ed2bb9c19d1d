import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import model_bench  # noqa: E402
import model_fit  # noqa: E402
from model_fit import FitError  # noqa: E402

FREQUENCY = np.geomspace(10, 1e8, 141)


def write_complex(path, frequency, vectors):
    names = ["frequency"] + [name for name in vectors for _ in range(2)]
    rows = [[f] + [part for values in vectors.values() for part in (values[k].real, values[k].imag)]
            for k, f in enumerate(frequency)]
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{x:.10e}" for x in row) for row in rows) + "\n")


# complex records

def test_complex_record(tmp_path):
    gain = 0.5 - 0.25j * FREQUENCY / 1e6
    write_complex(tmp_path / "ac.txt", FREQUENCY, {"v(out)": gain, "v(pad0)": np.ones(len(FREQUENCY))})
    frequency, vectors = model_fit.read_complex(tmp_path / "ac.txt")
    assert frequency[3] == pytest.approx(FREQUENCY[3])
    assert vectors["v(out)"][70] == pytest.approx(gain[70])
    assert vectors["v(pad0)"][0] == pytest.approx(1)


def test_complex_record_garbled(tmp_path):
    (tmp_path / "bad.txt").write_text("frequency v(out) v(out)\n1 2 x\n2 3 4\n")
    with pytest.raises(FitError):
        model_fit.read_complex(tmp_path / "bad.txt")
    (tmp_path / "mixed.txt").write_text("frequency v(out) v(pad0)\n1 2 3\n2 3 4\n")
    with pytest.raises(FitError):
        model_fit.read_complex(tmp_path / "mixed.txt")
    with pytest.raises(FitError):
        model_fit.read_complex(tmp_path / "missing.txt")


# noise

@pytest.mark.parametrize("white, flicker, exponent", [(1.2e-16, 5e-13, 1.15), (4e-16, 2e-14, 0.9)])
def test_noise_fit_predicts_between_bands(white, flicker, exponent):
    density = np.sqrt(model_fit.noise_power((white, flicker, exponent), FREQUENCY))
    fitted = model_fit.fit_noise(FREQUENCY, density, [(50, 300), (50e3, 300e3)])
    assert fitted[0] == pytest.approx(white, rel=1e-3)
    assert fitted[1] == pytest.approx(flicker, rel=1e-2)
    assert fitted[2] == pytest.approx(exponent, abs=1e-3)
    at = np.array([1e4])
    assert model_fit.noise_power(fitted, at)[0] == pytest.approx(model_fit.noise_power((white, flicker, exponent), at)[0],
                                                                rel=1e-3)


def test_noise_fit_needs_points():
    density = np.full(len(FREQUENCY), 1e-8)
    with pytest.raises(FitError):
        model_fit.fit_noise(FREQUENCY, density, [(11, 12)])


# supply gain

def test_supply_fit():
    truth = (1.2e-5, 600.0, 2e7)
    gain = truth[0] * (1 + 1j * FREQUENCY / truth[1]) / (1 + 1j * FREQUENCY / truth[2])
    fitted = model_fit.fit_supply(FREQUENCY, gain, [(10, 3e3), (30e3, 300e3), (3e6, 1e8)])
    for value, expected in zip(fitted, truth):
        assert value == pytest.approx(expected, rel=1e-3)


# loop gain

def test_crossing_of_two_poles():
    # second pole at the unity-gain frequency: |L| = 1 where x^2 (1 + x^2) = 1
    loop = model_fit.loop_gain((1e5, 1e6, 1e6, 1e7, 1e7), FREQUENCY)
    at, margin = model_fit.crossing(FREQUENCY, loop)
    x = math.sqrt((math.sqrt(5) - 1) / 2)
    assert at == pytest.approx(x * 1e6, rel=5e-3)
    assert margin == pytest.approx(90 - math.degrees(math.atan(x)), abs=0.3)


def test_crossing_needs_one():
    with pytest.raises(FitError):
        model_fit.crossing(FREQUENCY, np.full(len(FREQUENCY), 10 + 0j))


def test_loop_fit():
    truth = (8e4, 1.1e7, 4e7, 1.5e6, 3e6)
    fitted = model_fit.fit_loop(FREQUENCY, model_fit.loop_gain(truth, FREQUENCY), 3e7)
    fitted_crossing = model_fit.crossing(FREQUENCY, model_fit.loop_gain(fitted, FREQUENCY))
    true_crossing = model_fit.crossing(FREQUENCY, model_fit.loop_gain(truth, FREQUENCY))
    assert fitted_crossing[0] == pytest.approx(true_crossing[0], rel=1e-2)
    assert fitted_crossing[1] == pytest.approx(true_crossing[1], abs=0.5)
    assert fitted[0] == pytest.approx(truth[0], rel=1e-2)


# time records

def test_slew_rate():
    t = np.linspace(0, 1e-6, 10001)
    v = np.clip(0.7 + 5e6 * (t - 100e-9), 0.7, 1.7)
    assert model_fit.slew_rate(t, v, 0.9, 1.5) == pytest.approx(5e6, rel=1e-3)
    with pytest.raises(FitError):
        model_fit.slew_rate(t, v, 1.8, 1.9)


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 0, 1)])
def test_dc_error(order):
    levels = np.array([0.7, 1.0, 1.7])
    errors = -60e-6 + 18e-6 * (levels - 1.0) - 4e-6 * (levels - 1.0) ** 2
    offset, slope, curve, centre = model_fit.dc_error(levels[list(order)], errors[list(order)])
    assert (offset, slope, curve, centre) == pytest.approx((-60e-6, 18e-6, -4e-6, 1.0), rel=1e-6)
    with pytest.raises(FitError):
        model_fit.dc_error([0.7, 1.0], [0.0, 0.0])


def test_chopped_dc_error():
    levels = np.array([1.7, 0.7, 1.0])
    fixed = -60e-6 + 18e-6 * (levels - 1.0) - 4e-6 * (levels - 1.0) ** 2
    # the chopped part also drifts with the level, which the fit must leave out of the slope
    chopped = 25e-6 + 3e-6 * (levels - 1.0)
    offset, slope, curve, centre, phase = model_fit.chopped_dc_error(levels, fixed - chopped, fixed + chopped)
    assert (offset, slope, curve, centre, phase) == pytest.approx((-60e-6, 18e-6, -4e-6, 1.0, 25e-6), rel=1e-6)
    with pytest.raises(FitError):
        model_fit.chopped_dc_error([0.7, 1.0, 1.7], [0.0, 0.0, 0.0], [0.0, 0.0])


def test_dc_errors_of_both_phases():
    log = "\n".join(f"dc_error_{level} ph {ph} = {error}" for level, ph, error in
                    [(0.7, 1, "2.1E-05"), (0.7, 0, "-3.0E-05"), (1.7, 1, "1.0E-05"), (1.7, 0, "-4.5E-05"),
                     (1.0, 1, "1.9E-05"), (1.0, 0, "-3.3E-05")])
    levels, low, high = model_bench.dc_errors("Circuit: core\n" + log + "\niavdd = 0.00025\n")
    assert levels == [0.7, 1.0, 1.7]
    assert low == pytest.approx([-30e-6, -33e-6, -45e-6])
    assert high == pytest.approx([21e-6, 19e-6, 10e-6])
    assert model_bench.phase_step(log) == pytest.approx(52e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.dc_errors(log.replace("dc_error_1.0 ph 1", "dc_error_1.0 ph 0"))


def test_model_follows_its_card(tmp_path, monkeypatch):
    # a gain of 1e9 leaves the offset as the only dc error, so the card comes back from the model deck;
    # the noise is checked too, because one form of the PH term made OpenVAF drop the white noise
    osdi = tmp_path / "akeno.osdi"
    done = subprocess.run(["openvaf", str(model_bench.SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    monkeypatch.setattr(model_bench, "OSDI", osdi)
    parameters = {"a0": 1e9, "vos": -40e-6, "vos_slope": 12e-6, "vos_curve": -5e-6, "vos_phase": 25e-6,
                  "noise_white": 1.2e-16, "noise_flicker": 5e-13, "flicker_exponent": 1.15}
    corner = {"vdd": 3.3, "dvdd": 1.2, "temp": 27}
    log = model_bench.behavioural(model_bench.DECKS / "model_ac.sp", model_bench.card(parameters, 3.3), tmp_path, corner)
    levels, low, high = model_bench.dc_errors(log)
    fitted = model_fit.chopped_dc_error(levels, low, high)
    for value, name in zip(fitted, ("vos", "vos_slope", "vos_curve", "vcentre", "vos_phase")):
        assert value == pytest.approx({**parameters, "vcentre": 1.0}[name], abs=0.01e-6)
    assert model_bench.phase_step(log) == pytest.approx(50e-6, abs=0.01e-6)

    frequency, density = model_bench.input_noise(tmp_path / "noise_model.raw")
    for at in (100, 1e4, 1e6):
        power = model_fit.noise_power((1.2e-16, 5e-13, 1.15), np.array([at]))[0]
        assert model_fit.interpolate_log(frequency, density, at) == pytest.approx(math.sqrt(power), rel=0.02)


def test_scan_error_counts_only_after_ready(tmp_path):
    # four slots of 2 us; slot 2 misses by 2 mV after RDY, slot 1 by 30 mV before it
    t = np.arange(0, 8e-6 + 1e-9, 5e-9)
    sources = [np.full(len(t), level) for level in (0.7, 1.7, 1.0, 1.4)]
    slot = np.minimum((t // 2e-6).astype(int), 3)
    out = np.choose(slot, sources) + 0.5e-3
    out[(slot == 1) & (t % 2e-6 < 900e-9)] += 30e-3
    out[(slot == 2) & (t % 2e-6 > 1.5e-6)] += 1.5e-3
    columns = np.column_stack([t, out, *sources])
    path = tmp_path / "scan.txt"
    np.savetxt(path, columns, header="time v(out) v(src0) v(src1) v(src2) v(src3)", comments="")
    assert model_bench.scan_error(path) == pytest.approx(2.0, rel=1e-6)
    path.write_text("time v(out)\n0 1\n")
    with pytest.raises((model_bench.BenchError, model_bench.settle.SettleError)):
        model_bench.scan_error(path)


# long records

def test_integrated_noise_of_a_flat_density():
    import model_records
    frequency = np.geomspace(1, 1e5, 501)
    density = np.full(len(frequency), 10e-9)
    assert model_records.integrated_noise(frequency, density, 1, 1e4) == pytest.approx(10e-9 * math.sqrt(1e4 - 1), rel=1e-3)
    with pytest.raises(model_bench.BenchError):
        model_records.integrated_noise(frequency, density, 2e5, 3e5)


@pytest.mark.parametrize("corner", [300.0, 3000.0])
def test_flicker_corner(corner):
    import model_records
    frequency = np.geomspace(1, 1e7, 1401)
    density = np.sqrt(1e-16 * (1 + corner / frequency))
    assert model_records.flicker_corner(frequency, density) == pytest.approx(corner, rel=0.02)


# pad capacitance from the source current

@pytest.mark.parametrize("farads", [0.2e-12, 3.1e-12])
def test_pad_capacitance(tmp_path, farads):
    # a source through 1 kohm into the board's 2 pF and the pad's own capacitance
    omega = 2 * math.pi * FREQUENCY
    total = model_bench.BOARD_FARADS + farads
    pad = 1 / (1 + 1j * omega * model_bench.SOURCE_OHMS * total)
    write_complex(tmp_path / "pad.txt", FREQUENCY, {"v(pad1)": pad, "v(src1)": np.ones(len(FREQUENCY))})
    assert model_bench.pad_capacitance(tmp_path / "pad.txt", "pad1", "src1") == pytest.approx(farads, rel=1e-3)


def test_pad_capacitance_needs_its_vectors(tmp_path):
    write_complex(tmp_path / "pad.txt", FREQUENCY, {"v(pad0)": np.ones(len(FREQUENCY)), "v(src0)": np.ones(len(FREQUENCY))})
    with pytest.raises(model_bench.BenchError):
        model_bench.pad_capacitance(tmp_path / "pad.txt", "pad1", "src1")


# command line

def test_bench_needs_the_sign_off_environment(monkeypatch, capsys):
    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_DVDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main([]) == 1
    assert "run it as a sign-off command bench" in capsys.readouterr().err


def test_scan_is_part_of_the_one_bench():
    with pytest.raises(SystemExit):
        model_bench.main(["--scan"])
