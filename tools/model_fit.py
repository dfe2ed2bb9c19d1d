"""Fits of the behavioural model's parameters to transistor curves, and the figures that compare them."""
import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


def read_complex(path):
    """Frequency and complex vectors of an AC `wrdata` file written with wr_vecnames and wr_singlescale."""
    try:
        with open(path) as handle:
            names = handle.readline().split()
            table = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as problem:
        raise FitError(f"cannot read {path}: {problem}") from problem
    if len(names) < 3 or len(names) % 2 == 0 or table.shape[1] != len(names) or table.shape[0] < 2:
        raise FitError(f"{path} is not a table of frequency and complex vectors")
    vectors = {}
    for column in range(1, len(names), 2):
        if names[column] != names[column + 1]:
            raise FitError(f"{path}: columns {names[column]} and {names[column + 1]} are not one complex vector")
        vectors[names[column]] = table[:, column] + 1j * table[:, column + 1]
    return table[:, 0], vectors


def interpolate_log(frequency, values, target):
    """Value at target, interpolated in log frequency; target must lie inside the sweep."""
    if not frequency[0] <= target <= frequency[-1]:
        raise FitError(f"{target:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log10(target), np.log10(frequency), values))


def in_bands(frequency, bands):
    chosen = np.zeros(len(frequency), dtype=bool)
    for low, high in bands:
        chosen |= (frequency >= low) & (frequency <= high)
    if chosen.sum() < 3:
        raise FitError(f"fewer than three points in the bands {bands}")
    return chosen


# noise

def noise_power(parameters, frequency):
    white, flicker, exponent = parameters
    return white + flicker / np.power(frequency, exponent)


def fit_noise(frequency, density, bands):
    """White power, flicker power at 1 Hz and flicker exponent of an input-referred density (V/rtHz),
    fitted on the points inside bands only."""
    chosen = in_bands(frequency, bands)
    f, power = frequency[chosen], density[chosen] ** 2
    if np.any(power <= 0):
        raise FitError("a noise density to fit is not positive")
    start = [power.min(), max(power.max() - power.min(), power.min()) * f.min(), 1.0]

    def residual(x):
        return np.log(noise_power((x[0] ** 2, x[1] ** 2, x[2]), f)) - np.log(power)

    done = least_squares(residual, [math.sqrt(start[0]), math.sqrt(start[1]), start[2]],
                         bounds=([0, 0, 0.3], [np.inf, np.inf, 2.5]))
    if not done.success:
        raise FitError(f"noise fit failed: {done.message}")
    return done.x[0] ** 2, done.x[1] ** 2, float(done.x[2])


# supply gain

def supply_gain(parameters, frequency):
    gain, zero, pole = parameters
    return gain * np.abs((1 + 1j * frequency / zero) / (1 + 1j * frequency / pole))


def fit_supply(frequency, gain, bands):
    """Dc gain, zero and pole (Hz) of the magnitude of a supply-to-output gain, on the points in bands."""
    chosen = in_bands(frequency, bands)
    f, target = frequency[chosen], np.log(np.abs(gain[chosen]))

    def residual(x):
        return np.log(supply_gain(np.exp(x), f)) - target

    start = np.log([np.abs(gain[0]), f[len(f) // 3], f[-1]])
    done = least_squares(residual, start)
    if not done.success:
        raise FitError(f"supply fit failed: {done.message}")
    return tuple(float(value) for value in np.exp(done.x))


# loop gain

def loop_gain(parameters, frequency):
    """a0, unity-gain frequency, output pole, doublet pole and doublet zero, as in the model."""
    a0, gbw, pole2, doublet_pole, doublet_zero = parameters
    s = 1j * frequency
    return (a0 / (1 + s * a0 / gbw) / (1 + s / pole2) * (1 + s / doublet_zero) / (1 + s / doublet_pole))


def crossing(frequency, loop):
    """Unity-gain crossing (Hz) and phase margin (degrees) of a loop gain, interpolated in log frequency."""
    magnitude = 20 * np.log10(np.abs(loop))
    below = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(below) != 1:
        raise FitError(f"the loop gain crosses 0 dB downwards {len(below)} times, expected once")
    k = below[0]
    share = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    at = 10 ** (math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k])))
    phase = np.unwrap(np.angle(loop))
    margin = 180 + math.degrees(phase[k] + share * (phase[k + 1] - phase[k]))
    return at, margin


def fit_loop(frequency, loop, highest):
    """Model loop parameters fitted to a complex loop gain up to the frequency highest."""
    chosen = frequency <= highest
    f, target = frequency[chosen], np.log(loop[chosen])
    at, margin = crossing(frequency, loop)

    def residual(x):
        difference = np.log(loop_gain(np.exp(x), f)) - target
        difference = difference.real + 1j * (np.angle(np.exp(1j * difference.imag)))
        return np.concatenate([difference.real, difference.imag])

    a0 = abs(loop[0])
    pole2 = at / math.tan(math.radians(max(margin, 5)))
    start = np.log([a0, at, pole2 * 2, at / 5, at / 3])
    done = least_squares(residual, start)
    if not done.success:
        raise FitError(f"loop fit failed: {done.message}")
    return tuple(float(value) for value in np.exp(done.x))


# time records

def slew_rate(t, v, low, high):
    """Steepest rise (V/s) between the levels low and high, over steps of at least 5 ns."""
    inside = (v >= low) & (v <= high)
    if inside.sum() < 3:
        raise FitError("the record does not pass between the two levels")
    times, values = t[inside], v[inside]
    grid = np.arange(times[0], times[-1], 5e-9)
    if len(grid) < 2:
        raise FitError("the rise is shorter than one 5 ns step")
    return float(np.max(np.diff(np.interp(grid, times, values)) / 5e-9))


def dc_error(levels, errors):
    """Offset at the middle level and the first and second derivatives of a quadratic through three points."""
    if len(levels) != 3 or len(errors) != 3:
        raise FitError("the dc error needs three levels")
    order = np.argsort(levels)
    x, y = np.asarray(levels, dtype=float)[order], np.asarray(errors, dtype=float)[order]
    curve, slope, offset = np.polyfit(x - x[1], y, 2)
    return float(offset), float(slope), float(curve), float(x[1])


def chopped_dc_error(levels, low, high):
    """dc_error of the mean of the two chopper phases, and half the error with PH high less that with
    PH low at the middle level, the offset whose sign follows PH."""
    if not len(levels) == len(low) == len(high) == 3:
        raise FitError("the dc error needs three levels in both phases")
    low, high = np.asarray(low, dtype=float), np.asarray(high, dtype=float)
    middle = int(np.argsort(levels)[1])
    return (*dc_error(levels, (low + high) / 2), float(high[middle] - low[middle]) / 2)
