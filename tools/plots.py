#!/usr/bin/env python3
"""Datasheet plots from the curves that the noise, psrr, stability, switch and wake benches write."""
import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import netlist  # noqa: E402
import noise_split  # noqa: E402
import settle  # noqa: E402

FOLDER = "build/signoff/akeno"
CONFIGURATION = "signoff/akeno.toml"
OUTPUT = "doc/plots"
SIZE = (6, 4)
DPI = 100
LEVEL = "1.0"
PARTS = [("pair_channel", "pair channel"), ("pair_flicker", "pair flicker"), ("mirror", "mirror"), ("chopper", "chopper"),
         ("other", "rest")]
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:cyan", "ss_hot": "tab:red", "ff_hot": "tab:orange"}


class PlotError(ValueError):
    pass


def curve(path, *names):
    """The first column and the named vectors of a wrdata file."""
    try:
        first, vectors = settle.read_wrdata(path)
    except settle.SettleError as problem:
        raise PlotError(str(problem)) from problem
    found = {name: values for name, values in vectors.values()}
    missing = [name for name in names if name not in found]
    if missing:
        raise PlotError(f"{path} holds no vector {', '.join(missing)} (only {', '.join(found)})")
    if not all(np.all(np.isfinite(values)) for values in (first, *(found[name] for name in names))):
        raise PlotError(f"{path} holds a value that is not finite")
    return (first, *(found[name] for name in names))


def folder_of(run, bench, corner):
    path = Path(run) / "spec" / bench / corner
    if not path.is_dir():
        raise PlotError(f"no run folder {path}")
    return path


def figure(rows=1):
    plot, axes = plt.subplots(rows, 1, figsize=SIZE, sharex=True, squeeze=False)
    return plot, list(axes[:, 0])


def save(plot, title, path):
    plot.suptitle(title, fontsize=9)
    plot.tight_layout()
    plot.savefig(path, dpi=DPI)
    plt.close(plot)


def noise(run, config, label, output):
    """Input-referred noise at tt and the mid-range input, with its budget parts."""
    folder = folder_of(run, "noise", "tt")
    post = config["benches"].get("noise", {}).get("post")
    if not post:
        raise PlotError("the configuration has no noise bench with a post line")
    files, groups, _ = noise_split.from_command(post, folder)
    raw = next((path for path in files if path.name == f"noise_{LEVEL}.raw"), None)
    if raw is None:
        raise PlotError(f"the noise bench's post line reads no noise_{LEVEL}.raw")
    frequency, parts = noise_split.spectra(*noise_split.read_raw(raw), groups)
    swept, total = curve(folder / f"noise_{LEVEL}.txt", "inoise_spectrum")
    if len(swept) != len(frequency) or not np.allclose(swept, frequency, rtol=1e-6, atol=0):
        raise PlotError(f"noise_{LEVEL}.txt and noise_{LEVEL}.raw are not the same sweep")
    summed = sum(parts.values())
    if not np.allclose(summed, total ** 2, rtol=0.02, atol=0):
        raise PlotError("the budget parts do not add up to the total input-referred noise within 2 %")

    plot, (axis,) = figure()
    axis.loglog(frequency, total * 1e9, color="black", label="total")
    for key, name in PARTS:
        if key == "chopper" and "chopper" not in groups:
            continue
        if key not in parts:
            raise PlotError(f"the noise split gives no part {key}")
        axis.loglog(frequency, np.sqrt(parts[key]) * 1e9, label=name)
    axis.axvline(1e4, color="grey", linestyle=":", linewidth=1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.grid(True, which="major", linewidth=0.3)
    axis.legend(fontsize=8)
    save(plot, f"Input-referred noise, tt, {LEVEL} V input\n{label}", output / "noise.png")


def rejection(run, corners, label, output):
    plot, axes = figure(2)
    for axis, (name, supply) in zip(axes, (("psrr_avdd", "AVDD"), ("psrr_avss", "AVSS"))):
        for corner in corners:
            frequency, value = curve(folder_of(run, "psrr", corner) / f"{name}.txt", f"{supply.lower()}_rejection_db")
            axis.semilogx(frequency, value, color=COLOURS.get(corner), label=corner)
        axis.set_ylabel(f"from {supply} (dB)")
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].legend(fontsize=8)
    axes[-1].set_xlabel("frequency (Hz)")
    save(plot, f"Supply rejection to OUT, 1.0 V input\n{label}", output / "psrr.png")


def loop(run, corners, label, output):
    plot, axes = figure(2)
    for corner in corners:
        folder = folder_of(run, "stability", corner)
        for level, style in (("0.7", "-"), ("1.7", "--")):
            frequency, gain, phase = curve(folder / f"stability_{level}.txt", "loop_db", "loop_deg")
            axes[0].semilogx(frequency, gain, style, color=COLOURS.get(corner), label=f"{corner}, {level} V")
            axes[1].semilogx(frequency, phase, style, color=COLOURS.get(corner))
    axes[0].axhline(0, color="grey", linewidth=0.8)
    axes[0].set_ylabel("loop gain (dB)")
    axes[1].set_ylabel("loop phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].legend(fontsize=7, ncol=2)
    save(plot, f"Buffer loop gain into 4 pF, 0.7 and 1.7 V inputs\n{label}", output / "loop_gain.png")


def response(run, corners, label, output):
    plot, axes = figure(2)
    for corner in corners:
        frequency, gain, phase = curve(folder_of(run, "psrr", corner) / "response.txt", "response_db", "response_deg")
        axes[0].semilogx(frequency, gain, color=COLOURS.get(corner), label=corner)
        axes[1].semilogx(frequency, phase, color=COLOURS.get(corner))
    axes[0].set_ylabel("OUT / PAD0 (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    for axis in axes:
        axis.grid(True, which="major", linewidth=0.3)
    axes[0].legend(fontsize=8)
    save(plot, f"Closed-loop response from PAD0 to OUT, 1.0 V input, 4 pF\n{label}", output / "response.png")


def transient(run, corners, label, output, bench, target, start, stop, edge, title):
    """OUT against time and its error from the target, with RDY's first rise after `edge` marked at each corner."""
    plot, axes = figure(2)
    for corner in corners:
        time, out, rdy = curve(folder_of(run, bench, corner) / f"{bench}.txt", "v(out)", "v(rdy)")
        window = (time >= start) & (time <= stop)
        if window.sum() < 2:
            raise PlotError(f"{bench}.txt at {corner} holds no samples from {start:g} to {stop:g} s")
        try:
            ready = settle.rise_time(time, rdy, 0.5 * np.max(rdy), edge)
        except settle.SettleError as problem:
            raise PlotError(f"{bench}.txt at {corner}: {problem}") from problem
        colour = COLOURS.get(corner)
        axes[0].plot(time[window] * 1e6, out[window], color=colour, label=corner)
        axes[1].plot(time[window] * 1e6, (out[window] - target) * 1e3, color=colour)
        for axis in axes:
            axis.axvline(ready * 1e6, color=colour, linestyle=":", linewidth=1)
    axes[0].set_ylabel("OUT (V)")
    axes[1].set_ylabel(f"OUT - {target} V (mV)")
    axes[1].set_ylim(-5, 5)
    for edge in (-1, 1):
        axes[1].axhline(edge, color="grey", linewidth=0.8)
    axes[1].set_xlabel("time (us)")
    for axis in axes:
        axis.grid(True, linewidth=0.3)
    axes[0].legend(fontsize=8)
    save(plot, f"{title}, RDY rising dotted\n{label}", output / f"{bench}.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the datasheet's plots from a sign-off run folder")
    parser.add_argument("folder", nargs="?", default=FOLDER, help=f"run folder (default {FOLDER})")
    parser.add_argument("--config", default=CONFIGURATION, help=f"its configuration (default {CONFIGURATION})")
    parser.add_argument("--run", help="name of the run (default: git rev-parse --short HEAD)")
    parser.add_argument("--output", default=OUTPUT, help=f"folder of the PNG files (default {OUTPUT})")
    arguments = parser.parse_args(argv)
    output = Path(arguments.output)
    try:
        run = arguments.run or datasheet.git_run()
        config = datasheet.configuration(arguments.config)
        corners = config["corners"]
        if not corners:
            raise PlotError(f"{arguments.config} names no corner")
        views = {datasheet.view(arguments.folder, bench, set(), config["cells"])
                 for bench in ("noise", "psrr", "stability", "switch", "wake")}
        if len(views) != 1:
            raise PlotError(f"the benches of {arguments.folder} ran different views: {', '.join(sorted(views))}")
        label = f"run {run}, {views.pop()}"
        output.mkdir(parents=True, exist_ok=True)
        noise(arguments.folder, config, label, output)
        rejection(arguments.folder, corners, label, output)
        loop(arguments.folder, corners, label, output)
        response(arguments.folder, corners, label, output)
        transient(arguments.folder, corners, label, output, "switch", 1.7, 2.2e-6, 3.8e-6, 2.275e-6,
                  "Switch from a 0.7 V pad to a 1.7 V pad, SEL taken at 2.275 us")
        transient(arguments.folder, corners, label, output, "wake", 1.0, 0.0, 2.7e-6, 0.15e-6,
                  "Wake-up into a 1.0 V input, EN at 0.15 us")
    except (PlotError, datasheet.DatasheetError, noise_split.NoiseSplitError, netlist.NetlistError) as problem:
        print(f"plots: {problem}", file=sys.stderr)
        return 1
    print(f"plots: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
