#!/usr/bin/env python3
"""Input-referred noise at 10 kHz of an ngspice noise analysis and its split into the budget parts.

The method, and which PSP vector holds which noise source, are given in the datasheet, section "Noise", subsection "Method".
"""
import argparse
import fnmatch
import math
import re
import shlex
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from settle import in_run_folder  # noqa: E402
import netlist  # noqa: E402

FREQUENCY = 1e4
WINDOW = math.sqrt(10)
FLAT = 0.25
FLICKER = (-1.6, -0.6)
NEGLIGIBLE = 1e-4
BALANCE = 0.01
SUMMARY = ("frequency", "onoise_spectrum", "inoise_spectrum")
# a converter that alternates PHASE every 100 us conversion; the pair and the mirror are chopped
CHOP_RATE = 5e3
BAND = (0.1, 10.0)
CHOPPED = ("pair", "mirror")


class NoiseSplitError(ValueError):
    pass


def read_raw(path):
    """Names and values (points by vectors) of an ASCII ngspice raw file with one real plot."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise NoiseSplitError(f"cannot read {path}: {problem}") from problem
    header = {}
    for index, line in enumerate(lines):
        if line.startswith("Variables:"):
            break
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    else:
        raise NoiseSplitError(f"{path} is not an ASCII raw file (no variable list)")
    if "noise spectral density" not in header.get("plotname", "").lower():
        raise NoiseSplitError(f"{path} does not hold a noise spectral density plot")
    if "complex" in header.get("flags", "real"):
        raise NoiseSplitError(f"{path} holds a complex plot, not noise spectra")
    try:
        count, points = int(header["no. variables"]), int(header["no. points"])
    except (KeyError, ValueError) as problem:
        raise NoiseSplitError(f"{path} has no readable variable or point count") from problem

    names = []
    for line in lines[index + 1:index + 1 + count]:
        fields = line.strip("\n").split("\t")
        if len(fields) < 3 or fields[1].strip() != str(len(names)):
            raise NoiseSplitError(f"{path}: unreadable variable line '{line.strip()}'")
        names.append(fields[2])
    if len(names) != count or len(lines) <= index + 1 + count or lines[index + 1 + count].strip() != "Values:":
        raise NoiseSplitError(f"{path}: variable list does not match its count of {count}")

    tokens = " ".join(lines[index + 2 + count:]).split()
    if len(tokens) != points * (count + 1):
        raise NoiseSplitError(f"{path}: {len(tokens)} numbers where {points} points of {count} need "
                              f"{points * (count + 1)}")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if any(table[row, 0] != str(row) for row in range(points)):
        raise NoiseSplitError(f"{path}: point numbers out of sequence")
    try:
        values = table[:, 1:].astype(float)
    except ValueError as problem:
        raise NoiseSplitError(f"{path} holds a value that is not a number: {problem}") from problem
    return names, values


def _spectra(names, values):
    for required in SUMMARY:
        if names.count(required) != 1:
            raise NoiseSplitError(f"the plot needs exactly one vector {required}")
    if not np.all(np.isfinite(values)):
        raise NoiseSplitError("the plot holds NaN or infinite values")
    if np.any(values < 0):
        raise NoiseSplitError("the plot holds a negative noise density")
    frequency = values[:, names.index("frequency")]
    if frequency.size < 3 or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseSplitError("frequencies are not positive and strictly increasing")
    if not frequency[0] <= FREQUENCY <= frequency[-1]:
        raise NoiseSplitError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover 10 kHz")
    return frequency


def at_frequency(frequency, power, target=FREQUENCY):
    """Power at `target`, interpolated log-log (linearly where a neighbour is zero)."""
    upper = int(np.searchsorted(frequency, target))
    if upper < len(frequency) and frequency[upper] == target:
        return float(power[upper])
    if upper == 0 or upper == len(frequency):
        raise NoiseSplitError(f"{target:g} Hz lies outside the sweep")
    lower = upper - 1
    low, high = power[lower], power[upper]
    position = math.log(target / frequency[lower]) / math.log(frequency[upper] / frequency[lower])
    if low > 0 and high > 0:
        return float(math.exp(math.log(low) + position * math.log(high / low)))
    return float(low + position * (high - low))


def near(frequency, centre=FREQUENCY):
    """Swept points within half a decade of `centre`."""
    return (frequency >= centre / WINDOW * (1 - 1e-9)) & (frequency <= centre * WINDOW * (1 + 1e-9))


def slope(frequency, power, centre=FREQUENCY):
    """Least-squares slope of log power against log frequency within half a decade of `centre`."""
    inside = near(frequency, centre)
    if inside.sum() < 3:
        raise NoiseSplitError("fewer than three swept points within half a decade of 10 kHz")
    if np.any(power[inside] <= 0):
        return math.nan
    return float(np.polyfit(np.log10(frequency[inside]), np.log10(power[inside]), 1)[0])


def kind(value):
    """'channel' for a flat spectrum, 'flicker' for one falling about as 1/f, else None."""
    if abs(value) <= FLAT:
        return "channel"
    if FLICKER[0] <= value <= FLICKER[1]:
        return "flicker"
    return None


def _heads(name):
    """Every leading part of a name that ends where an '_' follows, shortest first."""
    return [name[:index] for index, letter in enumerate(name) if letter == "_"]


def sources(names):
    """Device of every leaf vector: a device's total vector is the name its sources extend with '_'."""
    candidates = {name for name in names if name not in SUMMARY}
    totals = {head for name in candidates for head in _heads(name) if head in candidates}
    found = {}
    for index, name in enumerate(names):
        if name in SUMMARY or name in totals:
            continue
        owners = [head for head in _heads(name) if head in totals]
        device = owners[-1] if owners else name
        found[index] = device[len("onoise_"):] if device.startswith("onoise_") else device
    return found


def matches(device, pattern):
    """Whether a dotted instance pattern (globs allowed per level) names a run of the device's path."""
    if not any(letter in pattern for letter in "*?["):
        return f".{pattern.lower()}." in f".{device.lower()}."
    levels = device.lower().split(".")
    wanted = pattern.lower().split(".")
    return any(all(fnmatch.fnmatchcase(levels[start + k], wanted[k]) for k in range(len(wanted)))
               for start in range(len(levels) - len(wanted) + 1))


def budget(names, values, groups):
    """Every noise source of a noise1 plot with its device and budget part.

    `groups` maps a group name to instance patterns and must hold 'pair'. The pair's sources are
    divided into pair_channel and pair_flicker by their slopes, the other groups' sources take the
    group's name, and the rest is other. Returns a dict with frequency, gain (output over
    input-referred power at each frequency), gain_10k, powers (output power at 10 kHz by vector
    index), output (their sum), parts (vector index to (device, part)) and minor (shares of pair
    sources counted with the rest).
    """
    if "pair" not in groups:
        raise NoiseSplitError("no group named pair")
    frequency = _spectra(names, values)
    total = values[:, names.index("onoise_spectrum")] ** 2
    referred = values[:, names.index("inoise_spectrum")] ** 2
    if np.any(total <= 0) or np.any(referred <= 0):
        raise NoiseSplitError("the total noise is zero at some frequency")
    owners = sources(names)

    # sources against the simulator's total near 10 kHz
    inside = near(frequency)
    if not np.any(inside):
        raise NoiseSplitError("no swept point within half a decade of 10 kHz")
    balance = np.sum(values[:, list(owners)] ** 2, axis=1)[inside] / total[inside]
    worst = balance[np.argmax(np.abs(balance - 1))]
    if abs(worst - 1) > BALANCE:
        raise NoiseSplitError(f"the sources add up to {100 * worst:.2f} % of the total noise, not 100 % within 1 %")

    # every source is a power law, so shares are taken over their own interpolated sum
    powers = {index: at_frequency(frequency, values[:, index] ** 2) for index in owners}
    output = sum(powers.values())

    membership = {}
    devices = set(owners.values())
    for group, patterns in groups.items():
        if not patterns:
            raise NoiseSplitError(f"group {group} has no instance")
        for pattern in patterns:
            hits = {device for device in devices if matches(device, pattern)}
            if not hits:
                raise NoiseSplitError(f"no noise vector belongs to {pattern} of group {group}")
            for device in hits:
                if membership.setdefault(device, group) != group:
                    raise NoiseSplitError(f"{device} falls in both {membership[device]} and {group}")

    parts, minor = {}, []
    for index, device in owners.items():
        power = values[:, index] ** 2
        if not np.any(power > 0):
            continue
        group = membership.get(device, "other")
        if group != "pair":
            parts[index] = (device, group)
            continue
        steepness = slope(frequency, power)
        found = kind(steepness) if math.isfinite(steepness) else None
        share = powers[index] / output
        if found:
            parts[index] = (device, f"pair_{found}")
        elif share < NEGLIGIBLE:
            parts[index] = (device, "other")
            minor.append(share)
        else:
            raise NoiseSplitError(f"{names[index]} is neither flat nor 1/f at 10 kHz (slope {steepness:.2f}) "
                                  f"and carries {100 * share:.3g} % of the noise")
    return {"frequency": frequency, "gain": total / referred, "gain_10k": at_frequency(frequency, total / referred),
            "powers": powers, "output": output, "parts": parts, "minor": minor}


def split(names, values, groups):
    """Total input-referred noise at 10 kHz in nV/rtHz and the shares in percent.

    `groups` is as for budget(). Returns a dict with vn_10k_nv, pair_channel_pct, pair_flicker_pct,
    one <group>_pct for every other group, other_pct, and a list of notes.
    """
    found = budget(names, values, groups)
    parts = {"pair_channel": 0.0, "pair_flicker": 0.0, "other": 0.0}
    parts.update({group: 0.0 for group in groups if group != "pair"})
    for index, (_, part) in found["parts"].items():
        parts[part] += found["powers"][index] / found["output"]

    minor = found["minor"]
    result = {"vn_10k_nv": math.sqrt(found["output"] / found["gain_10k"]) * 1e9,
              "pair_channel_pct": 100 * parts.pop("pair_channel"),
              "pair_flicker_pct": 100 * parts.pop("pair_flicker")}
    other = parts.pop("other")
    result.update({f"{group}_pct": 100 * share for group, share in parts.items()})
    result["other_pct"] = 100 * other
    result["notes"] = [f"{len(minor)} pair sources neither flat nor 1/f, {sum(minor):.1e} of the total together, "
                       f"counted with the rest"] if minor else []
    return result


def spectra(names, values, groups):
    """Frequency and the input-referred power (V2/Hz) of each budget part at every swept point."""
    found = budget(names, values, groups)
    parts = {}
    for index, (_, part) in found["parts"].items():
        parts[part] = parts.get(part, 0.0) + values[:, index] ** 2 / found["gain"]
    return found["frequency"], parts


def folded(frequency, power, rate=CHOP_RATE):
    """Baseband density of a source chopped by a square wave of `rate`, demodulated and averaged.

    The source's density at each odd harmonic k of the rate comes down with the weight
    8/(pi^2 k^2); the weights of the harmonics beyond the sweep fall on its last point.
    """
    harmonics = np.arange(1, int(frequency[-1] // rate) + 1, 2)
    if harmonics.size == 0 or rate * harmonics[0] < frequency[0]:
        raise NoiseSplitError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not reach {rate:g} Hz")
    weights = 8 / (math.pi ** 2 * harmonics.astype(float) ** 2)
    floor = np.maximum(power, np.max(power) * 1e-30)
    at_harmonics = np.exp(np.interp(np.log(rate * harmonics), np.log(frequency), np.log(floor)))
    return float(np.sum(weights * at_harmonics) + (1 - np.sum(weights)) * power[-1])


def band_power(frequency, power, band=BAND):
    """Integral of a density over `band`, taken as a power law between swept points."""
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise NoiseSplitError(f"the sweep ({frequency[0]:g} to {frequency[-1]:g} Hz) does not cover {low:g} to {high:g} Hz")
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    floor = np.maximum(power, np.max(power) * 1e-30)
    density = np.exp(np.interp(np.log(points), np.log(frequency), np.log(floor)))
    total = 0.0
    for (f1, s1), (f2, s2) in zip(zip(points, density), zip(points[1:], density[1:])):
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


def low_frequency(names, values, groups, chopped=CHOPPED):
    """Input-referred rms noise in uV over the band, as it is and with the chopped groups demodulated."""
    frequency, parts = spectra(names, values, groups)
    plain = sum(parts.values())
    moving = [power for part, power in parts.items() if part.startswith(chopped)]
    kept = plain - sum(moving)
    moved = sum(folded(frequency, power) for power in moving)
    # a result formed from one pair of conversions keeps K ln 2 of a source of density K/f, whatever
    # the conversion time; K is taken from the chopped groups' density at 1 Hz
    flicker = at_frequency(frequency, sum(moving), 1.0)
    return {"lf_unchopped_uv": math.sqrt(band_power(frequency, plain)) * 1e6,
            "lf_chopped_uv": math.sqrt(band_power(frequency, kept + moved)) * 1e6,
            "lf_one_pair_uv": math.sqrt(flicker * math.log(2)) * 1e6}


def table(names, values, points=(10, 1e2, 1e3, 1e4, 1e5, 1e6, 1e7, 1e8)):
    """Lines listing every vector's output power at the swept points nearest `points`, and its slope at 10 kHz."""
    frequency = _spectra(names, values)
    picked = sorted({int(np.argmin(np.abs(np.log(frequency / point)))) for point in points})
    width = max(len(name) for name in names)
    lines = [f"{'vector (V2/Hz)':<{width}}" + "".join(f"{frequency[k]:>11.3g}" for k in picked) + "  slope"]
    for index, name in enumerate(names[1:], 1):
        power = values[:, index] ** 2
        steepness = slope(frequency, power)
        lines.append(f"{name:<{width}}" + "".join(f"{power[k]:>11.3e}" for k in picked)
                     + (f"  {steepness:5.2f}" if math.isfinite(steepness) else "      -"))
    return lines


def worst(results):
    """The worse of each figure over several runs: the lowest pair channel share, the highest of the rest."""
    if not results:
        raise NoiseSplitError("no run to pick the worst of")
    names = [name for name in results[0] if name != "notes"]
    if any(sorted(name for name in result if name != "notes") != sorted(names) for result in results):
        raise NoiseSplitError("the runs do not give the same figures")
    pick = {name: (min if name == "pair_channel_pct" else max) for name in names}
    found = {name: pick[name](result[name] for result in results) for name in names}
    found["notes"] = [note for result in results for note in result["notes"]]
    return found


def resolve(groups, text, cell, path):
    """Group members written g:NET or n:NET become the instances of `cell` that touch those nets.

    Extraction renumbers devices one a finger, so the pair and mirror are found by their nets.
    Only subcircuit instances (the kit's MOS and resistors) are taken, never wiring capacitors.
    """
    found = [device for device in netlist.devices(text, cell) if device.name.startswith("x")]
    resolved = {}
    for group, patterns in groups.items():
        resolved[group] = []
        for pattern in patterns:
            if ":" not in pattern:
                resolved[group].append(pattern)
                continue
            picked = netlist.select(found, pattern)
            if not picked:
                raise NoiseSplitError(f"no device of {cell} matches {pattern} of group {group}")
            resolved[group] += [f"{path}.{device.name}" for device in picked]
    return resolved


def parse_group(text):
    name, equals, patterns = text.partition("=")
    if not equals or not name.strip() or not patterns.strip():
        raise argparse.ArgumentTypeError(f"expected NAME=INSTANCE[,INSTANCE...], got '{text}'")
    return name.strip(), [pattern.strip() for pattern in patterns.split(",") if pattern.strip()]


def parser():
    found = argparse.ArgumentParser(
        prog="noise_split.py",
        description="split the input-referred noise at 10 kHz of an ngspice noise1 raw file. "
                    "A relative FILE is read from $SIGNOFF_DIR when that is set.")
    found.add_argument("file", nargs="+", help="one raw file, or several whose worse figures are printed")
    found.add_argument("--group", action="append", type=parse_group, default=[],
                       help="NAME=INSTANCE[,INSTANCE...], e.g. pair=xamp.xm1,xamp.xm2 (repeat for mirror)")
    found.add_argument("--cell", help="SUBCKT=INSTANCE.PATH in which group members g:NET (gate on NET) and "
                                      "n:NET (a terminal on NET) are found")
    found.add_argument("--netlist", action="append", default=[],
                       help="file of the run's netlist, repeated (e.g. run.sp and $SIGNOFF_NETLIST); one must define the "
                            "--cell subcircuit. A relative name is read from $SIGNOFF_DIR when that is set")
    found.add_argument("--chop", metavar="FILE",
                       help="also print the 0.1 to 10 Hz noise of FILE as it is and with the pair and mirror chopped")
    found.add_argument("--list", action="store_true",
                       help="print every vector's power at each decade and its slope at 10 kHz instead")
    return found


def group_options(given):
    """{name: patterns} of repeated --group options."""
    groups = {}
    for name, patterns in given:
        if name in groups:
            raise NoiseSplitError(f"group {name} given twice")
        groups[name] = patterns
    return groups


def resolve_files(groups, cell_option, paths):
    """The groups with members g:NET and n:NET found in the netlist files, for --cell SUBCKT=PATH."""
    if not any(":" in pattern for patterns in groups.values() for pattern in patterns):
        return groups
    cell, equals, path = (cell_option or "").partition("=")
    if not equals or not paths:
        raise NoiseSplitError("members g:NET and n:NET need --cell SUBCKT=PATH and --netlist")
    texts = []
    for source in paths:
        try:
            texts.append(Path(source).read_text())
        except OSError as problem:
            raise NoiseSplitError(f"cannot read the netlist {source}: {problem}") from problem
    return resolve(groups, "\n".join(texts), cell, path)


def from_command(command, folder):
    """Raw files, resolved groups and --cell of a noise_split command line, such as a bench's post, run in `folder`.

    $SIGNOFF_NETLIST and $SIGNOFF_DIR stand for the run folder's cells.spice and the folder itself, and
    relative names are taken in the folder.
    """
    folder = Path(folder).resolve()
    words = shlex.split(command)
    try:
        words = words[next(index for index, word in enumerate(words) if word.endswith("noise_split.py")) + 1:]
    except StopIteration:
        raise NoiseSplitError(f"'{command}' does not run noise_split.py") from None
    if "&&" in words or ";" in words or "|" in words:
        words = words[:min(words.index(mark) for mark in ("&&", ";", "|") if mark in words)]
    known = {"SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder)}

    def expand(match):
        if match[1] not in known:
            raise NoiseSplitError(f"${match[1]} of '{command}' has no value outside a sign-off run")
        return known[match[1]]

    words = [re.sub(r"\$\{?(\w+)\}?", expand, word) for word in words]
    try:
        arguments = parser().parse_args(words)
    except SystemExit:
        raise NoiseSplitError(f"cannot read the noise_split options of '{command}'") from None
    groups = resolve_files(group_options(arguments.group), arguments.cell,
                           [folder / name for name in arguments.netlist])
    return [folder / name for name in arguments.file], groups, arguments.cell


def main(argv=None):
    options = parser()
    arguments = options.parse_args(argv)
    if not arguments.group and not arguments.list:
        options.error("give the groups, at least --group pair=...")
    try:
        groups = group_options(arguments.group)
    except NoiseSplitError as problem:
        options.error(str(problem))
    try:
        groups = resolve_files(groups, arguments.cell, [in_run_folder(source) for source in arguments.netlist])
        runs = [read_raw(in_run_folder(name)) for name in arguments.file]
        if arguments.list:
            for names, values in runs:
                print("\n".join(table(names, values)))
            return 0
        results = [split(names, values, groups) for names, values in runs]
        for name, one in zip(arguments.file, results):
            shown = ", ".join(f"{key} {value:.4g}" for key, value in one.items() if key != "notes")
            print(f"noise_split: {name}: {shown}", file=sys.stderr)
        result = worst(results)
        if arguments.chop:
            result.update(low_frequency(*read_raw(in_run_folder(arguments.chop)), groups))
    except (NoiseSplitError, netlist.NetlistError) as problem:
        print(f"noise_split: {problem}", file=sys.stderr)
        return 1
    for note in result.pop("notes"):
        print(f"noise_split: note: {note}", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
