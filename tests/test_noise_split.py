import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import noise_split  # noqa: E402

TOOL = ROOT / "tools" / "noise_split.py"
BOLTZMANN = 1.380649e-23
GROUPS = ["--group", "pair=xamp.xm1,xamp.xm2", "--group", "mirror=xamp.xm3,xamp.xm4,xamp.xr3"]


def decade_sweep(start=1e3, stop=1e5, per_decade=10):
    count = int(round(per_decade * math.log10(stop / start))) + 1
    return start * 10 ** (np.arange(count) / per_decade)


def write_raw(path, frequency, sources, total_scale=1.0, gain=2.0):
    """An ngspice ASCII noise1 plot; `sources` maps vector names to output power at 10 kHz and a slope."""
    columns = [("frequency", frequency)]
    output = np.zeros_like(frequency)
    leaves = []
    for name, (power, slope) in sources:
        if power is None:
            continue
        density = power * (frequency / 1e4) ** slope
        output += density
        leaves.append((name, np.sqrt(density)))
    # a device's total vector, which must not be counted twice
    for name, (power, _) in sources:
        if power is None:
            parts = [values ** 2 for leaf, values in leaves if leaf.startswith(name + "_")]
            leaves.append((name, np.sqrt(np.sum(parts, axis=0))))
    output *= total_scale
    columns.append(("inoise_spectrum", np.sqrt(output) / gain))
    columns += leaves
    columns.append(("onoise_spectrum", np.sqrt(output)))
    lines = ["Title: synthetic", "Date: none", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(columns)}", f"No. Points: {len(frequency)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, (name, _) in enumerate(columns)]
    lines.append("Values:")
    for point in range(len(frequency)):
        lines.append(f" {point}\t{columns[0][1][point]:.15e}")
        lines += [f"\t{values[point]:.15e}" for _, values in columns[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


def amplifier(swap=False):
    """Output noise at 10 kHz in units of 1e-14 V2/Hz: channel 60, flicker 20, mirror 8, rest 12."""
    flat, falling = ("flicker", "idid") if swap else ("idid", "flicker")
    pmos = "onoise_n.xcore.xamp.{}.nsg13_hv_pmos"
    return [
        (pmos.format("xm1"), (None, None)),
        (pmos.format("xm1") + "_" + flat, (25e-14, 0.0)),
        (pmos.format("xm1") + "_" + falling, (12e-14, -1.15)),
        (pmos.format("xm1") + "_flicker", (0.0, 0.0)),
        (pmos.format("xm1") + "_igig", (5e-14, 0.0)),
        (pmos.format("xm2") + "_idid", (30e-14, 0.0)),
        (pmos.format("xm2") + "_flicker", (8e-14, -1.15)),
        (pmos.format("xm2") + "_rjund", (1e-22, 2.0)),
        ("onoise_n.xcore.xamp.xm3.nsg13_hv_nmos_idid", (3e-14, 0.0)),
        ("onoise_n.xcore.xamp.xm4.nsg13_hv_nmos_flicker", (2e-14, -1.0)),
        ("onoise_n.xcore.xamp.xr3.nr1", (None, None)),
        ("onoise_n.xcore.xamp.xr3.nr1_body thermal noise", (2.5e-14, 0.0)),
        ("onoise_n.xcore.xamp.xr3.nr1_body 1/f noise", (0.5e-14, -1.27)),
        ("onoise_n.xcore.xamp.xm5.nsg13_hv_pmos_idid", (7e-14, 0.0)),
        ("onoise_n.xcore.xbias.xm1.nsg13_hv_nmos_flicker", (1e-14, -1.0)),
        ("onoise_rpad", (None, None)),
        ("onoise_rpad_thermal", (4e-14, 0.0)),
    ]


def run(*arguments):
    done = subprocess.run([sys.executable, str(TOOL), *map(str, arguments)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(stdout):
    found = dict(re.findall(r"(?m)^(\w+) = ([-+\d.eE]+)$", stdout))
    assert len(found) == len(stdout.splitlines())
    return {name: float(value) for name, value in found.items()}


def assert_failed(code, stdout):
    assert code != 0
    assert not re.search(r"=\s*[-+]?\d", stdout)


@pytest.mark.parametrize("swap", [False, True])
def test_known_split_follows_spectra_not_names(tmp_path, swap):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier(swap))
    code, stdout, _ = run(path, *GROUPS)
    assert code == 0
    assert list(figures(stdout)) == ["vn_10k_nv", "pair_channel_pct", "pair_flicker_pct", "mirror_pct", "other_pct"]
    found = figures(stdout)
    assert found["vn_10k_nv"] == pytest.approx(500.0, rel=1e-4)
    assert found["pair_channel_pct"] == pytest.approx(60.0, abs=1e-3)
    assert found["pair_flicker_pct"] == pytest.approx(20.0, abs=1e-3)
    assert found["mirror_pct"] == pytest.approx(8.0, abs=1e-3)
    assert found["other_pct"] == pytest.approx(12.0, abs=1e-3)


def test_group_order_does_not_matter(tmp_path):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier())
    forward = run(path, *GROUPS)
    backward = run(path, *GROUPS[2:], *GROUPS[:2])
    assert forward[0] == backward[0] == 0
    assert forward[1] == backward[1]


def test_sweep_off_10khz_is_interpolated(tmp_path):
    frequency = 1.3e3 * 10 ** (np.arange(15) / 7)
    assert not np.any(np.isclose(frequency, 1e4))
    path = write_raw(tmp_path / "noise.raw", frequency, amplifier())
    code, stdout, _ = run(path, *GROUPS)
    assert code == 0
    found = figures(stdout)
    assert found["vn_10k_nv"] == pytest.approx(500.0, rel=1e-3)
    assert found["pair_flicker_pct"] == pytest.approx(20.0, abs=0.05)
    assert found["pair_channel_pct"] == pytest.approx(60.0, abs=0.05)


def test_functions_agree_with_the_cli(tmp_path):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier())
    names, values = noise_split.read_raw(path)
    result = noise_split.split(names, values, {"pair": ["xamp.xm1", "xamp.xm2"], "mirror": ["xamp.xm[34]", "xamp.xr3"]})
    assert result["pair_channel_pct"] == pytest.approx(60.0, abs=1e-3)
    assert result["mirror_pct"] == pytest.approx(8.0, abs=1e-3)
    assert len(result["notes"]) == 1


def test_real_pmos_case_matches_hand_calculation(made):
    # operating point printed by benches/block/noise_known.sp at tt, 27 C (two parallel
    # sg13_hv_pmos, 489 ohm of rsil in the source, 50 kohm ideal load)
    temperature, load, resistor, exponent = 300.15, 50e3, 489.39214692, 1.152
    gm = 7.1749066160e-05 + 4.8239119439e-05
    gmb = 3.5163561728e-05 + 2.3678370609e-05
    gds = 4.8735302038e-08 + 3.2819451428e-08
    sid = 1.1748787669e-24 + 7.9024955118e-25
    sfl = 3.3350577703e-19 + 2.2601969736e-19
    four_kt = 4 * BOLTZMANN * temperature

    # degenerated common-source stage: drain-source current, source resistor and gate to output
    denominator = 1 + (gm + gmb) * resistor + (load + resistor) * gds
    drain = load / denominator
    series = load * (gm + gmb + gds) / denominator
    gain = load * gm / denominator
    upper = (1 + (gm + gmb) * resistor) / gds + resistor
    output = load * upper / (load + upper)

    channel = sid * drain ** 2
    flicker = sfl / 1e4 ** exponent * drain ** 2
    mirror = four_kt * resistor * series ** 2
    rest = four_kt / load * output ** 2
    total = channel + flicker + mirror + rest

    code, stdout, _ = run(made / "noise_known_pmos.raw", "--group", "pair=xmp1,xmp2", "--group", "mirror=xrp")
    assert code == 0
    found = figures(stdout)
    assert found["vn_10k_nv"] == pytest.approx(math.sqrt(total) / gain * 1e9, rel=5e-3)
    # the flat class also holds the model's gate, bulk and well resistor noise, about 1 % of the channel's
    assert found["pair_channel_pct"] == pytest.approx(100 * channel / total, rel=0.02)
    assert found["pair_flicker_pct"] == pytest.approx(100 * flicker / total, rel=5e-3)
    assert found["mirror_pct"] == pytest.approx(100 * mirror / total, rel=5e-3)
    assert found["other_pct"] == pytest.approx(100 * rest / total, rel=0.01)


def test_real_case_channel_noise_is_near_long_channel_theory():
    # 4kT*gamma*gm with gamma = n*(1/2 + 2qs/3)/(1 + qs), n from the subthreshold slope (1.52 at 27 C)
    # and qs from gm/ID; the kit's PSP figure sid came within 2 % of it in the known case
    temperature, slope_factor = 300.15, 1.52
    gm, current, sid = 7.1749066160e-05, 1.5969842235e-05, 1.1748787669e-24
    thermal_voltage = BOLTZMANN * temperature / 1.602176634e-19
    charge = 1 / (slope_factor * thermal_voltage * gm / current) - 1
    gamma = slope_factor * (0.5 + 2 * charge / 3) / (1 + charge)
    assert sid == pytest.approx(4 * BOLTZMANN * temperature * gamma * gm, rel=0.05)


def test_missing_file_fails(tmp_path):
    assert_failed(*run(tmp_path / "absent.raw", *GROUPS)[:2])


@pytest.mark.parametrize("damage", ["truncate", "word", "count", "empty", "nan", "wrdata"])
def test_garbled_file_fails(tmp_path, damage):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier())
    text = path.read_text()
    if damage == "truncate":
        text = "\n".join(text.splitlines()[:-3]) + "\n"
    elif damage == "word":
        lines = text.splitlines()
        lines[lines.index("Values:") + 3] = "\t1.0e-0x"
        text = "\n".join(lines) + "\n"
    elif damage == "count":
        text = text.replace("No. Points: 21", "No. Points: 22")
    elif damage == "empty":
        text = ""
    elif damage == "nan":
        lines = text.splitlines()
        lines[-5] = "\tnan"
        text = "\n".join(lines) + "\n"
    elif damage == "wrdata":
        text = " frequency onoise_spectrum\n 1.0e+03 1.0e-07\n 1.0e+04 1.0e-07\n"
    path.write_text(text)
    assert_failed(*run(path, *GROUPS)[:2])


def test_group_without_vector_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier())
    assert_failed(*run(path, "--group", "pair=xamp.xm1,xamp.xm2", "--group", "mirror=xamp.xm7")[:2])


def test_device_in_two_groups_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier())
    assert_failed(*run(path, "--group", "pair=xamp.xm1,xamp.xm2", "--group", "mirror=xamp.xm*")[:2])


@pytest.mark.parametrize("slope", [-0.5, 1.0])
def test_unclassifiable_pair_vector_fails(tmp_path, slope):
    sources = amplifier() + [("onoise_n.xcore.xamp.xm2.nsg13_hv_pmos_igs", (3e-14, slope))]
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), sources)
    assert_failed(*run(path, *GROUPS)[:2])


@pytest.mark.parametrize("scale", [1.05, 0.95])
def test_parts_that_do_not_add_up_fail(tmp_path, scale):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier(), total_scale=scale)
    assert_failed(*run(path, *GROUPS)[:2])


def test_sweep_missing_10khz_fails(tmp_path):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(1e2, 5e3), amplifier())
    assert_failed(*run(path, *GROUPS)[:2])


def test_relative_file_is_read_from_the_run_folder(tmp_path):
    write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier())
    done = subprocess.run([sys.executable, str(TOOL), "noise.raw", *GROUPS], capture_output=True, text=True,
                          cwd=ROOT, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})
    assert done.returncode == 0
    assert figures(done.stdout)["pair_flicker_pct"] == pytest.approx(20.0, abs=1e-3)


def test_top_level_device_is_matched_by_its_own_name(tmp_path):
    path = write_raw(tmp_path / "noise.raw", decade_sweep(), amplifier())
    code, stdout, _ = run(path, "--group", "pair=xamp.xm1,xamp.xm2", "--group", "mirror=rpad")
    assert code == 0
    found = figures(stdout)
    assert found["mirror_pct"] == pytest.approx(4.0, abs=1e-3)
    assert found["other_pct"] == pytest.approx(16.0, abs=1e-3)


def test_list_shows_every_vector_with_its_slope(made):
    code, stdout, _ = run(made / "noise_known_pmos.raw", "--list")
    assert code == 0
    rows = {line.split()[0]: line.split() for line in stdout.splitlines()[1:] if "flicker" not in line}
    assert float(rows["onoise_n.xmp1.nsg13_hv_pmos_idid"][-1]) == pytest.approx(0.0, abs=0.01)
    resistor = next(line for line in stdout.splitlines() if line.startswith("onoise_n.xrp.nr1_body 1/f noise"))
    assert float(resistor.split()[-1]) == pytest.approx(-1.27, abs=0.02)
    assert not re.search(r"=\s*[-+]?\d", stdout)


def test_groups_are_required(made):
    path = made / "noise_known_pmos.raw"
    assert_failed(*run(path)[:2])


def noisier_pair():
    """The amplifier of amplifier() with the pair's channel noise doubled: channel share up, the rest down."""
    return [(name, (power * 2, slope) if power and name.endswith(("_idid", "_igig")) and ".xm" in name
             and ("xm1" in name or "xm2" in name) else (power, slope)) for name, (power, slope) in amplifier()]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_several_runs_give_the_worse_of_each_figure(tmp_path, order):
    paths = [write_raw(tmp_path / "base.raw", decade_sweep(), amplifier()),
             write_raw(tmp_path / "noisy.raw", decade_sweep(), noisier_pair())]
    code, stdout, _ = run(*(paths[k] for k in order), *GROUPS)
    assert code == 0
    found = figures(stdout)
    base = noise_split.split(*noise_split.read_raw(paths[0]), {"pair": ["xamp.xm1", "xamp.xm2"], "mirror": ["xamp.xm3", "xamp.xm4", "xamp.xr3"]})
    noisy = noise_split.split(*noise_split.read_raw(paths[1]), {"pair": ["xamp.xm1", "xamp.xm2"], "mirror": ["xamp.xm3", "xamp.xm4", "xamp.xr3"]})
    assert noisy["vn_10k_nv"] > base["vn_10k_nv"] and noisy["pair_channel_pct"] > base["pair_channel_pct"]
    assert found["vn_10k_nv"] == pytest.approx(noisy["vn_10k_nv"], rel=1e-4)
    assert found["pair_channel_pct"] == pytest.approx(base["pair_channel_pct"], abs=1e-3)
    assert found["pair_flicker_pct"] == pytest.approx(base["pair_flicker_pct"], abs=1e-3)
    assert found["mirror_pct"] == pytest.approx(base["mirror_pct"], abs=1e-3)


def test_one_bad_run_of_several_fails(tmp_path):
    good = write_raw(tmp_path / "good.raw", decade_sweep(), amplifier())
    bad = tmp_path / "bad.raw"
    bad.write_text("Title: nothing\n")
    assert_failed(*run(good, bad, *GROUPS)[:2])


# chopped low-frequency estimate

ZETA3 = 1.2020569031595942


def test_white_noise_passes_the_demodulation_unchanged():
    frequency = decade_sweep(0.1, 1e7, 20)
    assert noise_split.folded(frequency, np.full_like(frequency, 4e-16)) == pytest.approx(4e-16, rel=1e-12)


def test_flicker_noise_folds_to_its_odd_harmonics():
    # the sum over odd k of 8/(pi^2 k^2) K/(k f) is 7 zeta(3)/pi^2 K/f
    frequency = decade_sweep(0.1, 1e7, 20)
    density = 1e-12 / frequency
    expected = 7 * ZETA3 / math.pi ** 2 * 1e-12 / noise_split.CHOP_RATE
    assert noise_split.folded(frequency, density) == pytest.approx(expected, rel=1e-5)


def test_band_power_of_flicker_and_white_noise():
    frequency = decade_sweep(0.1, 1e7, 10)
    assert noise_split.band_power(frequency, 1e-12 / frequency) == pytest.approx(1e-12 * math.log(100), rel=1e-12)
    assert noise_split.band_power(frequency, np.full_like(frequency, 2e-16)) == pytest.approx(2e-16 * 9.9, rel=1e-12)


def test_sweep_short_of_the_band_fails():
    frequency = decade_sweep(10, 1e7, 10)
    with pytest.raises(noise_split.NoiseSplitError):
        noise_split.band_power(frequency, np.full_like(frequency, 1e-16))


def test_chop_figures_of_a_known_amplifier(tmp_path):
    # the pair's and mirror's flicker fold to the chopping rate; the white parts and the rest stay
    frequency = decade_sweep(0.1, 1e7, 10)
    path = write_raw(tmp_path / "noise.raw", frequency, amplifier())
    code, stdout, _ = run(path, *GROUPS, "--chop", path)
    assert code == 0
    found = figures(stdout)
    gain = 4.0
    parts = {"moved": [(25e-14, 0.0), (12e-14, -1.15), (5e-14, 0.0), (30e-14, 0.0), (8e-14, -1.15), (3e-14, 0.0),
                       (2e-14, -1.0), (2.5e-14, 0.0), (0.5e-14, -1.27)],
             "kept": [(7e-14, 0.0), (1e-14, -1.0), (4e-14, 0.0)]}

    def integral(power, slope):
        if slope == -1.0:
            return power * 1e4 * math.log(100)
        return power * 1e4 ** -slope * (10 ** (slope + 1) - 0.1 ** (slope + 1)) / (slope + 1)

    def fold(power, slope):
        return sum(8 / (math.pi ** 2 * k ** 2) * power * (k * 5e3 / 1e4) ** slope for k in range(1, 2001, 2))

    plain = sum(integral(*part) for part in parts["moved"] + parts["kept"]) / gain
    chopped = (sum(integral(*part) for part in parts["kept"]) + 9.9 * sum(fold(*part) for part in parts["moved"])) / gain
    assert found["lf_unchopped_uv"] == pytest.approx(math.sqrt(plain) * 1e6, rel=1e-4)
    assert found["lf_chopped_uv"] == pytest.approx(math.sqrt(chopped) * 1e6, rel=1e-3)
    density_1hz = sum(power * 1e-4 ** slope for power, slope in parts["moved"]) / gain
    assert found["lf_one_pair_uv"] == pytest.approx(math.sqrt(density_1hz * math.log(2)) * 1e6, rel=1e-3)
