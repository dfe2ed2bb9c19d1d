#!/usr/bin/env python3
"""Input-referred noise at 10 kHz and its split into the input pair's channel and flicker noise,
the mirror and the rest.

The input is the noise1 plot of an ngspice noise analysis, written as an ASCII raw file by
control lines such as

    .control
    set filetype=ascii
    noise v(out) vpad dec 10 1k 100k 1
    setplot previous
    write noise.raw
    .endc

The trailing 1 (points per summary) makes ngspice keep a vector for every noise source of every
device, and `setplot previous` steps back from the integrated plot to the spectra. A raw file is used rather than `wrdata` because some vector names hold blanks and two
PSP vectors share one name. A device's total vector is recognised as the name that its sources
extend with '_' and is not counted again. Shares are taken at 10 kHz over the sum of the sources,
which must agree with onoise_spectrum within 1 % at the swept points near 10 kHz. The gain from
the input source is onoise over inoise, so the total input-referred noise is that sum over the
squared gain. Values between swept points are interpolated log-log.

What the vectors carry was found with benches/block/noise_known.sp (sg13_hv_pmos and
sg13_hv_nmos common-source stages with rsil degeneration, tt process, -40, 27 and 85 C,
ngspice 45, 10 Hz to 100 MHz):

| Vector (after the device name) | Output power against frequency | Source |
|---|---|---|
| _idid | flat | channel noise, the part not correlated with the gate |
| _igig | flat to 100 MHz | channel noise, the part correlated with the induced gate noise |
| _flicker (one of two) | slope -1.15 (pmos), -1.00 (nmos) | channel flicker noise |
| _flicker (the other), _ididedge | zero | edge transistor, unused by the kit |
| _rbulk, _rwell, _rgate | flat, each under 1 % of the channel noise | the model's parasitic resistors |
| _ibd, _ibs | flat, under 0.1 % of the channel noise | junction shot noise |
| _rjund, _rjuns | rising as f squared, below 1e-13 of the total at 10 kHz | junction resistors |
| _igs, _igd, _rsource, _rdrain | zero | no gate current or series resistance in the kit |
| rsil _body thermal noise, _end 1 and _end 2 resistance thermal noise | flat | 4kT/R of the whole resistor |
| rsil _body 1/f noise | slope -1.27 | flicker noise of the DC current |

PSP divides the drain thermal noise between _idid and _igig in the ratio 1 - cigid^2 to cigid^2,
cigid being its correlation coefficient (0.41 to 0.42 here). The two together matched the
model's operating-point figure sid within 0.01 % for every device, and sid came within 5 % of
4kT*gamma*gm with the long-channel gamma = n(1/2 + 2qs/3)/(1 + qs), n taken from the
subthreshold slope and qs from gm/ID (gamma 0.98 to 1.00 for the pmos, 0.80 to 0.84 for the
nmos, from -40 to 85 C). The rsil thermal parts equalled 4kT*R times the squared gain from a
voltage in series with it, R being its DC resistance with the end resistances (489.4 ohm at
27 C), and every spectrum's sources added up to onoise_spectrum within 0.01 %.

The names matched their spectra in these runs, but the channel and edge flicker vectors share a
name, so pair sources are classified by the slope of their output power between 3.2 and 32 kHz.
Flat (within 0.25) counts as channel noise, which then also holds the small noise of the model's
parasitic resistors, and a slope from -1.6 to -0.6 counts as flicker. Any other pair source is
accepted only below 0.01 % of the total and is then counted with the rest.
"""
import argparse
import fnmatch
import math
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


def sources(names):
    """Device of every leaf vector: a device's total vector is the name its sources extend with '_'."""
    candidates = [name for name in names if name not in SUMMARY]
    totals = {name for name in candidates if any(other.startswith(name + "_") for other in candidates)}
    found = {}
    for index, name in enumerate(names):
        if name in SUMMARY or name in totals:
            continue
        owners = [total for total in totals if name.startswith(total + "_")]
        device = max(owners, key=len) if owners else name
        found[index] = device[len("onoise_"):] if device.startswith("onoise_") else device
    return found


def matches(device, pattern):
    """Whether a dotted instance pattern (globs allowed per level) names a run of the device's path."""
    levels = device.lower().split(".")
    wanted = pattern.lower().split(".")
    return any(all(fnmatch.fnmatchcase(levels[start + k], wanted[k]) for k in range(len(wanted)))
               for start in range(len(levels) - len(wanted) + 1))


def split(names, values, groups):
    """Total input-referred noise at 10 kHz in nV/rtHz and the shares in percent.

    `groups` maps a group name to instance patterns and must hold 'pair'. The pair's sources are
    divided into channel and flicker noise by their slopes. Returns a dict with vn_10k_nv,
    pair_channel_pct, pair_flicker_pct, one <group>_pct for every other group, other_pct, and a
    list of notes.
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
    gain = at_frequency(frequency, total / referred)

    membership = {}
    for group, patterns in groups.items():
        if not patterns:
            raise NoiseSplitError(f"group {group} has no instance")
        for pattern in patterns:
            hits = {device for device in owners.values() if matches(device, pattern)}
            if not hits:
                raise NoiseSplitError(f"no noise vector belongs to {pattern} of group {group}")
            for device in hits:
                if membership.setdefault(device, group) != group:
                    raise NoiseSplitError(f"{device} falls in both {membership[device]} and {group}")

    parts = {"pair_channel": 0.0, "pair_flicker": 0.0, "other": 0.0}
    parts.update({group: 0.0 for group in groups if group != "pair"})
    minor = []
    for index, device in owners.items():
        power = values[:, index] ** 2
        if not np.any(power > 0):
            continue
        share = powers[index] / output
        group = membership.get(device, "other")
        if group != "pair":
            parts[group] += share
            continue
        steepness = slope(frequency, power)
        found = kind(steepness) if math.isfinite(steepness) else None
        if found:
            parts[f"pair_{found}"] += share
        elif share < NEGLIGIBLE:
            parts["other"] += share
            minor.append(share)
        else:
            raise NoiseSplitError(f"{names[index]} is neither flat nor 1/f at 10 kHz (slope {steepness:.2f}) "
                                  f"and carries {100 * share:.3g} % of the noise")

    result = {"vn_10k_nv": math.sqrt(output / gain) * 1e9,
              "pair_channel_pct": 100 * parts.pop("pair_channel"),
              "pair_flicker_pct": 100 * parts.pop("pair_flicker")}
    other = parts.pop("other")
    result.update({f"{group}_pct": 100 * share for group, share in parts.items()})
    result["other_pct"] = 100 * other
    result["notes"] = [f"{len(minor)} pair sources neither flat nor 1/f, {sum(minor):.1e} of the total together, "
                       f"counted with the rest"] if minor else []
    return result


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


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="split the input-referred noise at 10 kHz of an ngspice noise1 raw file. "
                    "A relative FILE is read from $SIGNOFF_DIR when that is set.")
    parser.add_argument("file", nargs="+", help="one raw file, or several whose worse figures are printed")
    parser.add_argument("--group", action="append", type=parse_group, default=[],
                        help="NAME=INSTANCE[,INSTANCE...], e.g. pair=xamp.xm1,xamp.xm2 (repeat for mirror)")
    parser.add_argument("--cell", help="SUBCKT=INSTANCE.PATH in which group members g:NET (gate on NET) and "
                                        "n:NET (a terminal on NET) are found")
    parser.add_argument("--netlist", action="append", default=[],
                        help="file of the run's netlist, repeated (e.g. run.sp and $SIGNOFF_NETLIST); one must define the "
                             "--cell subcircuit. A relative name is read from $SIGNOFF_DIR when that is set")
    parser.add_argument("--list", action="store_true",
                        help="print every vector's power at each decade and its slope at 10 kHz instead")
    arguments = parser.parse_args(argv)
    if not arguments.group and not arguments.list:
        parser.error("give the groups, at least --group pair=...")
    groups = {}
    for name, patterns in arguments.group:
        if name in groups:
            parser.error(f"group {name} given twice")
        groups[name] = patterns
    try:
        if any(":" in pattern for patterns in groups.values() for pattern in patterns):
            cell, equals, path = (arguments.cell or "").partition("=")
            if not equals or not arguments.netlist:
                raise NoiseSplitError("members g:NET and n:NET need --cell SUBCKT=PATH and --netlist")
            texts = []
            for source in arguments.netlist:
                try:
                    texts.append(Path(in_run_folder(source)).read_text())
                except OSError as problem:
                    raise NoiseSplitError(f"cannot read the netlist {source}: {problem}") from problem
            groups = resolve(groups, "\n".join(texts), cell, path)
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
