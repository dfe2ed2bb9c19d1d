#!/usr/bin/env python3
"""Fit the Verilog-A model (model/akeno.va) to the transistors of the run's netlist at one corner,
run it through the same benches and a long scan, and print how closely it follows them.

The transistor decks take every block from $SIGNOFF_NETLIST: the schematic copies that
akeno_core.spice includes are dropped, and a run in which ngspice reports a subcircuit defined
twice fails. pair_fingers counts the pair's finger devices there, which tells an extraction from the
schematic. Noise is fitted below 300 Hz and above 50 kHz, and supply gain away from 10 kHz and
1 MHz, so the figures at those frequencies are predictions of the model, not fitted points. The slew
rate and the doublet come from the 1.7 V to 0.7 V switch, so the settling of the 0.7 V to 1.7 V switch,
on which the model is judged, is a prediction too. The four-channel scan of 200 us (worst_err_mv)
runs on the same fit, in the same run folder. The phase step of the model comes from the operating
points that set vos_phase, so phase_step_err_uv checks the model's PH pin and the offset's sign, not
the fit.
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent))
import device_bench  # noqa: E402
import model_fit  # noqa: E402
import netlist  # noqa: E402
import noise_split  # noqa: E402
import settle  # noqa: E402
import spice  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
OSDI = ROOT / "build" / "model" / "akeno.osdi"
SOURCE = ROOT / "model" / "akeno.va"
FIT_DECKS = (DECKS / "core_ac.sp", DECKS / "core_step.sp", ROOT / "benches" / "block" / "mux_ron.sp")

NOISE_BANDS = [(50, 300), (50e3, 300e3)]
SUPPLY_BANDS = [(10, 3e3), (30e3, 300e3), (3e6, 10e6)]
LOOP_HIGHEST = 30e6
PAD_FREQUENCY = 1e5
SOURCE_OHMS, BOARD_FARADS = 1e3, 2e-12
STEP_START, STEP_TARGET, FIT_TARGET, TOLERANCE = 100e-9, 1.7, 0.7, 1e-3
# a 33 mV miss anywhere on the step weighs as much as a 1 mV miss at the target
WHOLE_WEIGHT = 30
SLOT, BREAK_CYCLE, CLOCK, READY_CYCLES = 2e-6, 50e-9, 50e-9, 19


LOOP = ("a0", "gbw", "fp2", "fdoublet_pole", "fdoublet_zero")

# the transistor record that sets each model parameter
RECORDS = {
    "cpad": "capacitance of unselected pad 1 at 100 kHz (core_ac.sp, open_transistor.txt)",
    "cin": "capacitance of selected pad 0 at 100 kHz less that of pad 1 (core_ac.sp, closed_transistor.txt)",
    "ron": "pad 0 to VIN resistance at 1.0 V (mux_ron.sp)",
    "a0, gbw, fp2": "loop gain by Tian's injection up to 30 MHz (core_ac.sp, loop_transistor.txt)",
    "fdoublet_pole, fdoublet_zero, slew_rate": "switch from 1.7 V to 0.7 V, the whole step and its tail from the first pass through 0.7 V, "
                                                "starting from the steepest fall between 1.5 and 0.9 V, and the switch from 1.0 V to 1.05 V "
                                                "(core_step.sp, step_down_transistor.txt, step_small_transistor.txt)",
    "noise_white, noise_flicker, flicker_exponent": "input-referred noise from 50 to 300 Hz and 50 to 300 kHz (core_ac.sp, noise_transistor.raw)",
    "k_supply, fz_supply, fp_supply": "AVDD to OUT gain from 10 Hz to 3 kHz, 30 to 300 kHz and 3 to 10 MHz (core_ac.sp, supply_transistor.txt)",
    "vos, vos_slope, vos_curve, vcentre": "dc error at 0.7, 1.0 and 1.7 V, the mean of PH low and PH high (core_ac.sp)",
    "vos_phase": "half the dc error with PH high less that with PH low at 1.0 V (core_ac.sp)",
    "iactive": "AVDD current at a 1.0 V input (core_ac.sp)",
}


class BenchError(RuntimeError):
    pass


def transistors(deck, header, cells, folder):
    """Log of a transistor deck run on the run's netlist, refused if a schematic copy took part."""
    log = spice.run(device_bench.assemble(deck, header, cells), folder, Path(deck).stem)
    if netlist.has_redefinition(log):
        raise BenchError(f"{Path(deck).name}: ngspice saw a subcircuit defined twice, so the run is not the run's netlist")
    return log


def behavioural(deck, card, folder, corner):
    """Log of a model deck with the fitted model card and the corner's supplies and temperature."""
    title, _, body = spice.inline(deck).partition("\n")
    settings = f".temp {corner['temp']}\n.param vdd={corner['vdd']} dvdd={corner['dvdd']}\n"
    return spice.run(f"{title}\n{settings}{card}\n{body}", folder, Path(deck).stem, osdi=[OSDI], kit=False)


def dc_errors(log):
    """Input levels in rising order, and the dc error at each with PH low and with PH high."""
    found = {(float(level), int(ph)): float(error)
             for level, ph, error in re.findall(r"(?m)^dc_error_([\d.]+) ph ([01]) = (\S+)", log)}
    levels = sorted({level for level, _ in found})
    if len(levels) != 3 or len(found) != 6:
        raise BenchError(f"expected dc errors at three levels in both phases, found {len(found)}")
    return levels, [found[level, 0] for level in levels], [found[level, 1] for level in levels]


def phase_step(log):
    """Output change (V) from PH low to PH high at the middle level, 1.0 V, where the input stays put."""
    levels, low, high = dc_errors(log)
    return high[1] - low[1]


def input_noise(path):
    names, values = noise_split.read_raw(path)
    for name in ("frequency", "inoise_spectrum"):
        if names.count(name) != 1:
            raise BenchError(f"{path} has no single vector {name}")
    return values[:, names.index("frequency")], values[:, names.index("inoise_spectrum")]


def step_record(path):
    time, vectors = settle.read_wrdata(path)
    return time, vectors[2][1]


def pad_capacitance(path, pad, source):
    """Capacitance (F) at 100 kHz that a pad presents beside the board's, from the current its source drives."""
    frequency, vectors = model_fit.read_complex(path)
    if f"v({pad})" not in vectors or f"v({source})" not in vectors:
        raise BenchError(f"{path} holds no v({pad}) and v({source})")
    voltage, driven = vectors[f"v({pad})"], vectors[f"v({source})"]
    omega = 2 * math.pi * frequency
    admittance = ((driven - voltage) / SOURCE_OHMS - 1j * omega * BOARD_FARADS * voltage) / voltage
    return model_fit.interpolate_log(frequency, admittance.imag / omega, PAD_FREQUENCY)


def fit(folder, log_ac, log_mux):
    """Model parameters from the transistor records in folder."""
    frequency, density = input_noise(folder / "noise_transistor.raw")
    white, flicker, exponent = model_fit.fit_noise(frequency, density, NOISE_BANDS)

    frequency, vectors = model_fit.read_complex(folder / "supply_transistor.txt")
    k_supply, fz_supply, fp_supply = model_fit.fit_supply(frequency, vectors["v(out)"], SUPPLY_BANDS)

    frequency, vectors = model_fit.read_complex(folder / "loop_transistor.txt")
    a0, gbw, fp2, doublet_pole, doublet_zero = model_fit.fit_loop(frequency, vectors["loop"], LOOP_HIGHEST)

    mux = spice.values(log_mux)
    if "rpath_1v0" not in mux:
        raise BenchError("the mux deck printed no rpath_1v0")
    ron = mux["rpath_1v0"]

    # the buffer's input sits behind the selected switch only
    selected = pad_capacitance(folder / "closed_transistor.txt", "pad0", "src0")
    unselected = pad_capacitance(folder / "open_transistor.txt", "pad1", "src1")
    if not 0 < unselected < selected:
        raise BenchError(f"pad capacitances {selected:.3g} F selected and {unselected:.3g} F open are not ordered")

    levels, low, high = dc_errors(log_ac)
    vos, vos_slope, vos_curve, vcentre, vos_phase = model_fit.chopped_dc_error(levels, low, high)

    time, out = step_record(folder / "step_down_transistor.txt")
    slew = model_fit.slew_rate(time, -out, -1.5, -0.9)

    current = spice.values(log_ac).get("iavdd")
    if current is None:
        raise BenchError("the transistor deck printed no supply current")
    return {"cpad": unselected, "ron": ron, "cin": selected - unselected, "a0": a0, "gbw": gbw, "fp2": fp2, "slew_rate": slew,
            "fdoublet_pole": doublet_pole, "fdoublet_zero": doublet_zero, "noise_white": white,
            "noise_flicker": flicker, "flicker_exponent": exponent, "vos": vos, "vos_slope": vos_slope,
            "vos_curve": vos_curve, "vcentre": vcentre, "vos_phase": vos_phase, "k_supply": k_supply, "fz_supply": fz_supply,
            "fp_supply": fp_supply, "iactive": current}


def refine_settling(parameters, corner, folder):
    """Slew rate, doublet pole and doublet zero refitted to the transistor's 1.7 V to 0.7 V step and
    its 1.0 V to 1.05 V step.

    The loop fit places the doublet by the phase around the crossing, which left the slow part of the
    settling up to a fifth longer than on the transistors, so steps set the three. The falling and the
    small step are used, so the rising one stays a prediction. The residual holds the whole falling
    step from the switch, so the slewing matches, and the tail from the first pass through the target,
    each point relative to the transistor's distance from the target plus 1 mV, so the tail near the
    1 mV band counts as much as the overshoot. The small step, which the pair follows without slewing,
    counts the same way from the switch on and pins the doublet: on the falling step alone two doublets
    far apart fitted about equally well (doc/failures.rst, failure 18). A coarse grid comes first,
    because the error has more than one minimum, then a local fit from its best point.
    """
    time, out = step_record(folder / "step_down_transistor.txt")
    switched = time > STEP_START
    late = time >= time[np.argmax((out <= FIT_TARGET) & switched)]
    instants, target = time[late], out[late]
    weight = 1 / (np.abs(target - FIT_TARGET) + TOLERANCE)
    small_time, small_out = step_record(folder / "step_small_transistor.txt")
    small_switched = small_time > STEP_START
    small_instants, small_target = small_time[small_switched], small_out[small_switched]
    small_weight = 1 / (np.abs(small_target - small_out[-1]) + TOLERANCE)
    trial = folder / "refine"

    def values(x):
        return dict(parameters, fdoublet_pole=math.exp(x[0]), fdoublet_zero=math.exp(x[0] + x[1]), slew_rate=math.exp(x[2]))

    def residual(x):
        behavioural(DECKS / "model_step_down.sp", card(values(x), corner["vdd"]), trial, corner)
        model_time, model_out = step_record(trial / "step_down_model.txt")
        tail = (np.interp(instants, model_time, model_out) - target) * weight
        whole = (np.interp(time[switched], model_time, model_out) - out[switched]) * WHOLE_WEIGHT
        model_time, model_out = step_record(trial / "step_small_model.txt")
        small = (np.interp(small_instants, model_time, model_out) - small_target) * small_weight
        return np.concatenate([tail, whole, small])

    slew = parameters["slew_rate"]
    grid = [(math.log(pole), math.log(ratio), math.log(rate)) for pole in np.geomspace(0.3e6, 20e6, 14)
            for ratio in np.geomspace(0.3, 5, 10) for rate in (0.9 * slew, slew, 1.1 * slew)]
    start = min(grid, key=lambda x: float(np.sum(residual(x) ** 2)))
    # The local fit accepts only steps that lower the residual, so where it runs out of evaluations
    # (status 0) its point is still the best found, and row model_settle_agreement judges it.
    done = least_squares(residual, start, diff_step=0.02, max_nfev=60)
    if done.status < 0 or not np.all(np.isfinite(done.x)):
        raise BenchError(f"settling fit failed: {done.message}")
    return values(done.x)


def card(parameters, vdd):
    values = " ".join(f"{name}={value:.8g}" for name, value in {**parameters, "vdd_nominal": vdd}.items())
    return f".model akeno_fit akeno_model {values}"


def compare(folder, parameters):
    """Agreement of the model with the transistors, from the records of both in folder."""
    figures = {}
    frequency, density = input_noise(folder / "noise_transistor.raw")
    transistor = model_fit.interpolate_log(frequency, density, 1e4)
    frequency, density = input_noise(folder / "noise_model.raw")
    model = model_fit.interpolate_log(frequency, density, 1e4)
    figures["transistor_vn_10k_nv"] = transistor * 1e9
    figures["model_vn_10k_nv"] = model * 1e9
    figures["noise_err_db"] = 20 * math.log10(model / transistor)

    for name, at in (("10k", 1e4), ("1m", 1e6)):
        rejection = {}
        for view in ("transistor", "model"):
            frequency, vectors = model_fit.read_complex(folder / f"supply_{view}.txt")
            gain = model_fit.interpolate_log(frequency, np.log10(np.abs(vectors["v(out)"])), at)
            rejection[view] = -20 * gain
        figures[f"model_psrr_{name}_db"] = rejection["model"]
        figures[f"psrr_err_{name}_db"] = rejection["model"] - rejection["transistor"]

    for view in ("transistor", "model"):
        figures[f"{view}_pad_selected_pf"] = pad_capacitance(folder / f"closed_{view}.txt", "pad0", "src0") * 1e12
        figures[f"{view}_pad_open_pf"] = pad_capacitance(folder / f"open_{view}.txt", "pad1", "src1") * 1e12

    frequency, vectors = model_fit.read_complex(folder / "loop_transistor.txt")
    figures["transistor_crossing_mhz"], figures["transistor_pm_deg"] = model_fit.crossing(frequency, vectors["loop"])
    figures["transistor_crossing_mhz"] /= 1e6
    model_loop = model_fit.loop_gain([parameters[name] for name in LOOP], frequency)
    figures["model_crossing_mhz"], figures["model_pm_deg"] = model_fit.crossing(frequency, model_loop)
    figures["model_crossing_mhz"] /= 1e6

    settling = {}
    for view in ("transistor", "model"):
        time, out = step_record(folder / f"step_{view}.txt")
        settling[view] = settle.settle_time(time, out, STEP_TARGET, TOLERANCE, STEP_START) * 1e9
    figures["transistor_settle_ns"] = settling["transistor"]
    figures["model_settle_ns"] = settling["model"]
    figures["settle_err_pct"] = 100 * (settling["model"] / settling["transistor"] - 1)

    for view, deck in (("transistor", "core_ac"), ("model", "model_ac")):
        figures[f"phase_step_{view}_uv"] = phase_step((folder / f"{deck}.log").read_text()) * 1e6
    figures["phase_step_err_uv"] = figures["phase_step_model_uv"] - figures["phase_step_transistor_uv"]
    return figures


def scan_error(path):
    """Worst |OUT - source| at the converter's clock edges from RDY to the end of each slot."""
    time, vectors = settle.read_wrdata(path)
    out = vectors[2][1]
    sources = [vectors[column][1] for column in (3, 4, 5, 6)]
    worst = 0.0
    slots = int(round(time[-1] / SLOT))
    if slots < 4:
        raise BenchError(f"the scan record holds {slots} slots, fewer than one round")
    for slot in range(slots):
        start = slot * SLOT
        instants = np.arange(start + READY_CYCLES * CLOCK, start + SLOT - 1e-12, CLOCK)
        target = np.interp(instants, time, sources[slot % 4])
        errors = settle.error_at(time, out, instants, target)
        worst = max(worst, float(np.max(np.abs(errors))))
    return worst * 1e3


def fitted(corner, folder, header, cells):
    """Model parameters fitted to the transistor records that this run simulates in folder."""
    log_ac = transistors(FIT_DECKS[0], header, cells, folder)
    transistors(FIT_DECKS[1], header, cells, folder)
    log_mux = transistors(FIT_DECKS[2], header, cells, folder)
    return refine_settling(fit(folder, log_ac, log_mux), corner, folder)


def corner_from_environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD",
                                 "SIGNOFF_DVDD", "SIGNOFF_TEMP") if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run it as a sign-off command bench")
    return {"vdd": float(os.environ["SIGNOFF_VDD"]), "dvdd": float(os.environ["SIGNOFF_DVDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.parse_args(argv)
    try:
        corner = corner_from_environment()
        if not OSDI.is_file() or OSDI.stat().st_mtime < SOURCE.stat().st_mtime:
            raise BenchError(f"{OSDI} is missing or older than {SOURCE}; run make")
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = f".include {os.environ['SIGNOFF_HEADER']}\n"
        cells = os.environ["SIGNOFF_NETLIST"]

        found = netlist.devices(Path(cells).read_text(), "akeno_amp")
        fingers = [device for device in found if device.model in netlist.MOS and device.gate in ("g1", "g2")]
        if not fingers:
            raise BenchError("no transistor of akeno_amp has its gate on g1 or g2")

        parameters = fitted(corner, folder, header, cells)
        model_card = card(parameters, corner["vdd"])
        (folder / "model_card.spice").write_text(model_card + "\n")

        printed = {"pair_fingers": len(fingers)}
        behavioural(DECKS / "model_ac.sp", model_card, folder, corner)
        behavioural(DECKS / "model_step.sp", model_card, folder, corner)
        printed.update(compare(folder, parameters))

        behavioural(DECKS / "model_scan.sp", model_card, folder, corner)
        printed["worst_err_mv"] = scan_error(folder / "scan_model.txt")
    except (OSError, BenchError, model_fit.FitError, netlist.NetlistError, noise_split.NoiseSplitError,
            settle.SettleError, spice.SpiceError) as problem:
        print(f"model_bench: {problem}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
