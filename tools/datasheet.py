#!/usr/bin/env python3
"""Generated tables of the datasheet: every sign-off row with its worst figure, and the noise budget at 10 kHz."""
import argparse
import csv
import fnmatch
import json
import math
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
import noise_split  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
FOLDERS = ("build/signoff/akeno", "build/signoff/akeno_macro", "build/signoff/akeno_amp", "build/signoff/akeno_mux",
           "build/signoff/akeno_clamp", "build/signoff/akeno_bias", "build/signoff/akeno_ls")
OUTPUT = "doc/datasheet_tables.rst"
HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = re.compile(r"(?m)^\* (\S+), extracted by ")

# benches that simulate no transistor view of their own
OWN_VIEWS = {"ctrl_sim": "RTL", "ctrl_flow": "flow", "integration": "flow", "rdy_arcs": "STA", "model": "model"}

# the noise bench's pair and mirror come from its post line; the rest is split here by nets
# (cell, rules, label); a rule "g:A+n:B" must hold in every piece
REST = [
    ("akeno_amp", ["g:vbp+n:tail"], "M5, tail"),
    ("akeno_amp", ["g:out1"], "M6, second stage"),
    ("akeno_amp", ["g:vbp+n:out"], "M7, second-stage load"),
    ("akeno_amp", ["n:cz"], "Rz and Cc, compensation"),
    ("akeno_amp", ["g:pd"], "MP1 to MP3, power-down switches"),
    ("akeno_amp", ["g:avdd", "g:avss"], "amplifier dummies, layout only"),
    ("akeno_mux", ["n:mid0"], "mux, channel 0 switches"),
    ("akeno_mux", ["n:mid1", "n:mid2", "n:mid3"], "mux, channels 1 to 3"),
    ("akeno_core_open", ["n:pad0"], "pad 0 clamp and series resistor"),
    ("akeno_core_open", ["n:pad1", "n:pad2", "n:pad3"], "pads 1 to 3, clamps"),
    ("akeno_core_open", ["n:ibias"], "bias"),
    ("akeno_core_open", ["n:dvdd"], "level shifters"),
]
BUDGET = [("pair_channel", "noise_pair_channel", "pair channel noise"), ("pair_flicker", "noise_pair_flicker", "pair flicker noise"),
          ("mirror", "noise_mirror", "mirror, M3 and M4 with R3 and R4"), ("rest", None, "everything else")]


class DatasheetError(ValueError):
    pass


@dataclass
class Row:
    name: str
    configuration: str
    locked: bool
    figure: str = ""
    about: str = ""
    unit: str = ""
    min: float = None
    max: float = None
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    def margin(self, value):
        return min([sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None], default=0)


def configuration(path, root=None):
    """Rows, benches and corners of a sign-off configuration with its includes, which hold the locked rows.

    Includes are named from the project's root, by default the folder above the configuration's own.
    """
    path = Path(path)
    root = Path(root) if root else path.resolve().parent.parent
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise DatasheetError(f"cannot read the configuration {path}: {problem}") from problem
    name = path.name.split(".")[0]
    found = {"rows": [], "benches": {}, "corners": [], "conditions": {}, "cells": set()}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        inner = configuration(Path(root) / include, root)
        found["rows"] += [Row(**{**row.__dict__, "configuration": name, "locked": True}) for row in inner["rows"]]
        found["benches"].update(inner["benches"])
        found["corners"] += inner["corners"]
        found["conditions"].update(inner["conditions"])
        found["cells"] |= inner["cells"]
    for entry in data.get("spec", []):
        fields = {key: entry[key] for key in ("figure", "about", "unit", "min", "max", "stretch") if key in entry}
        found["rows"].append(Row(entry["name"], name, False, **fields))
    found["benches"].update({entry["name"]: entry for entry in data.get("bench", [])})
    found["corners"] += [entry["name"] for entry in data.get("corner", [])]
    found["conditions"].update({entry["name"]: entry for entry in data.get("corner", [])})
    found["cells"] |= set(data.get("library", {}).get("cells", []))
    return found


def read_values(path):
    """{row: [(value, where, netlist)]} of a values.csv of the sign-off."""
    path = Path(path)
    try:
        with open(path, newline="") as stream:
            lines = list(csv.reader(stream))
    except (OSError, UnicodeDecodeError, csv.Error) as problem:
        raise DatasheetError(f"cannot read {path}: {problem}") from problem
    if not lines or lines[0] != HEADER:
        raise DatasheetError(f"{path} does not begin with the header {','.join(HEADER)}")
    found = {}
    for number, line in enumerate(lines[1:], 2):
        if len(line) != len(HEADER) or not line[0] or not line[1]:
            raise DatasheetError(f"{path}, line {number}: expected {len(HEADER)} fields, got {line}")
        try:
            value = float(line[2])
        except ValueError:
            raise DatasheetError(f"{path}, line {number}: '{line[2]}' is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{path}, line {number}: the value is not finite")
        found.setdefault(line[0], []).append((value, line[1], line[4]))
    return found


def worst(row, values):
    """The value nearest its limit or beyond it, as (value, where, netlist); the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name} has no value")
    return min(values, key=lambda item: row.margin(item[0]))


def read_pending(path):
    """[(key, reason)] of the pending list."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as problem:
        raise DatasheetError(f"cannot read {path}: {problem}") from problem
    found = []
    for line in lines:
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            found.append((key, reason.strip()))
    return found


def pending_reason(pending, row):
    """The reason that the pending list gives for a row, or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or parts[1] != "spec" or not fnmatch.fnmatchcase(row.configuration, parts[0]):
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row.name, parts[2].split("/")[0]):
            return reason
    return None


def shorten(reason):
    """The first clause of a pending reason: up to a semicolon, or a one-word label such as 'unmet:'.

    The figures after such a label come from another run, so they stay in the pending list.
    """
    clause = reason.split(";")[0]
    label = re.match(r"([\w-]+):\s", clause)
    if label:
        return label[1]
    return " ".join(re.sub(r"\s*\([^()]*\)", "", clause).split()).rstrip(".")


def view(folder, bench, netlists, own=None):
    """What a bench simulated: a view of its own, the blocks whose extraction it ran, or the schematic.

    Blocks are extracted where the run's cells.spice holds their extraction; every other block in
    those runs is schematic. The sign-off's netlist column says 'layout' only for a configuration
    of kind analog, so it is checked against the cells and never read alone. Extracted cells that
    are not in `own` (the project's blocks) are named together as kit cells.
    """
    if bench in OWN_VIEWS:
        return OWN_VIEWS[bench]
    runs = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not runs:
        raise DatasheetError(f"no run folder of bench {bench} in {folder} holds cells.spice")
    try:
        found = {tuple(sorted(set(EXTRACTED.findall(run.read_text())))) for run in runs}
    except (OSError, UnicodeDecodeError) as problem:
        raise DatasheetError(f"cannot read the cells of bench {bench}: {problem}") from problem
    if len(found) != 1:
        raise DatasheetError(f"the runs of bench {bench} in {folder} do not extract the same blocks")
    extracted = found.pop()
    unknown = set(netlists) - {"layout", "schematic", "configured"}
    if unknown:
        raise DatasheetError(f"bench {bench}: unknown netlist column {sorted(unknown)}")
    if "layout" in netlists and not extracted:
        raise DatasheetError(f"bench {bench}: the sign-off says layout, but its runs hold no extraction")
    if own is not None:
        extracted = tuple(name for name in extracted if name in own) + ("kit cells",) * any(name not in own for name in extracted)
    return f"extracted ({', '.join(extracted)})" if extracted else "schematic"


def number(value):
    if value != 0 and not 1e-3 <= abs(value) < 1e5:
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit(row):
    unit = f" {row.unit}" if row.unit else ""
    if row.min is not None and row.max is not None:
        return f"{number(row.min)} to {number(row.max)}{unit}"
    if row.min is not None:
        return f"at least {number(row.min)}{unit}"
    if row.max is not None:
        return f"at most {number(row.max)}{unit}"
    return "none"


@dataclass
class Line:
    row: Row
    worst: str
    at: str
    view: str
    status: str


def rows_table(folder, config, pending):
    """A Line for each row of one configuration's run."""
    values = read_values(Path(folder) / "spec" / "values.csv")
    lines, missing = [], []
    for row in config["rows"]:
        reason = pending_reason(pending, row)
        note = f"; pending: {shorten(reason)}" if reason else ""
        if row.name not in values:
            if reason is None:
                missing.append(row.name)
            lines.append(Line(row, "", "", "", f"not run{note}"))
            continue
        value, where, _ = worst(row, values[row.name])
        bench = config["benches"].get(row.bench, {})
        seen = view(folder, row.bench, {item[2] for item in values[row.name]}, config["cells"])
        if seen in ("RTL", "flow", "STA"):
            where = ""
        elif bench.get("no_corners"):
            where = "own corner"
        if row.min is None and row.max is None:
            word = "measured"
        else:
            word = "met" if row.margin(value) >= 0 else "missed"
        word += " (stretch)" * row.stretch
        unit = f" {row.unit}" if row.unit else ""
        lines.append(Line(row, f"{number(value)}{unit}", where, seen, word + note))
    if missing:
        raise DatasheetError(f"{folder}: no value in values.csv for {', '.join(missing)}, which the pending list does not name")
    unknown = sorted(set(values) - {row.name for row in config["rows"]})
    if unknown:
        raise DatasheetError(f"{folder}: values.csv holds rows that the configuration lacks: {', '.join(unknown)}")
    return lines


def report(folder):
    """(verdict, version, date) of a run's report.json; the date is None where the report has none."""
    path = Path(folder) / "report.json"
    try:
        data = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as problem:
        raise DatasheetError(f"cannot read {path}: {problem}") from problem
    if not isinstance(data, dict) or not isinstance(data.get("verdict"), str):
        raise DatasheetError(f"{path} holds no verdict")
    return data["verdict"], data.get("version", "unknown"), data.get("date")


def name_of(folder):
    """The configuration that made a run folder: report.json's name, else the folder's name."""
    try:
        found = json.loads((Path(folder) / "report.json").read_text()).get("name")
    except (OSError, ValueError, AttributeError):
        found = None
    return found or Path(folder).name.split(".")[0]


def pieces(text, cell, path, rule):
    """Instance paths of `cell` that satisfy every piece of a rule such as 'g:vbp+n:tail'."""
    found = [device for device in netlist.devices(text, cell) if device.name.startswith("x")]
    chosen = None
    for piece in rule.split("+"):
        picked = {f"{path}.{device.name}" for device in netlist.select(found, piece)}
        chosen = picked if chosen is None else chosen & picked
    return chosen


def noise_groups(folder, post):
    """Raw files and the budget groups of a noise run folder: the post line's groups, the rest by nets."""
    files, groups, option = noise_split.from_command(post, folder)
    if set(groups) - {"chopper"} != {"pair", "mirror"}:
        raise DatasheetError(f"the noise bench's post line gives groups {sorted(groups)}, not pair and mirror "
                             f"(and the chopper)")
    cell, _, amp = (option or "").partition("=")
    if cell != "akeno_amp":
        raise DatasheetError(f"the noise bench's post line finds its groups in {cell}, not akeno_amp")
    try:
        text = "\n".join((Path(folder) / name).read_text() for name in ("run.sp", "cells.spice"))
    except OSError as problem:
        raise DatasheetError(f"cannot read the netlist of {folder}: {problem}") from problem
    core = amp.rpartition(".")[0]
    paths = {"akeno_amp": amp, "akeno_core_open": core}
    muxes = [device.name for device in netlist.devices(text, "akeno_core_open") if device.model == "akeno_mux"]
    if len(muxes) != 1:
        raise DatasheetError(f"akeno_core_open holds {len(muxes)} instances of akeno_mux, not one")
    paths["akeno_mux"] = f"{core}.{muxes[0]}"

    taken = set().union(*groups.values())
    transistors = pieces(text, "akeno_amp", amp, "g:vm") & set(groups["mirror"])
    parts = {"pair": groups["pair"]}
    labels = {"mirror_transistors": ("M3, M4, mirror", "mirror"), "mirror_resistors": ("R3, R4, mirror degeneration", "mirror")}
    parts["mirror_transistors"] = sorted(transistors)
    parts["mirror_resistors"] = sorted(set(groups["mirror"]) - transistors)
    if "chopper" in groups:
        parts["chopper"] = groups["chopper"]
        labels["chopper"] = ("chopper switches and their drivers", "rest")
    for index, (cell, rules, label) in enumerate(REST):
        found = set().union(*(pieces(text, cell, paths[cell], rule) for rule in rules)) - taken
        if not found:
            raise DatasheetError(f"no device of {cell} matches {' or '.join(rules)} ({label})")
        taken |= found
        parts[f"part{index}"] = sorted(found)
        labels[f"part{index}"] = (label, "rest")
    return files, groups, parts, labels


def level_of(path):
    found = re.search(r"noise_([\d.]+)\.raw$", str(path))
    if not found:
        raise DatasheetError(f"cannot read the input level from the name of {path}")
    return found[1]


def noise_budget(folder, config):
    """The noise budget at 10 kHz at every corner, at the input level of the highest total noise."""
    post = config["benches"].get("noise", {}).get("post")
    if not post:
        raise DatasheetError("the configuration has no noise bench with a post line")
    corners = {}
    for corner in config["corners"]:
        run = Path(folder) / "spec" / "noise" / corner
        files, groups, parts, labels = noise_groups(run, post)
        loudest = None
        for path in files:
            names, values = noise_split.read_raw(path)
            total = noise_split.split(names, values, groups)
            if loudest is None or total["vn_10k_nv"] > loudest[0]["vn_10k_nv"]:
                loudest = (total, names, values, path)
        total, names, values, path = loudest

        # capacitors and other instances without a noise vector drop out
        devices = set(noise_split.sources(names).values())
        audible = {}
        for key, patterns in parts.items():
            audible[key] = [pattern for pattern in patterns if any(noise_split.matches(device, pattern) for device in devices)]
            if not audible[key]:
                raise DatasheetError(f"{run}: no device of part {labels.get(key, (key,))[0]} has a noise vector")
        found = noise_split.budget(names, values, audible)
        shares, powers = {}, {}
        for index, (_, part) in found["parts"].items():
            shares[part] = shares.get(part, 0.0) + found["powers"][index] / found["output"]
            powers[part] = powers.get(part, 0.0) + found["powers"][index] / found["gain_10k"]
        classes = {"pair_channel": shares.get("pair_channel", 0.0), "pair_flicker": shares.get("pair_flicker", 0.0),
                   "mirror": shares.get("mirror_transistors", 0.0) + shares.get("mirror_resistors", 0.0)}
        classes["rest"] = 1 - sum(classes.values())

        # the split here must give the noise bench's own figures
        for key in ("pair_channel", "pair_flicker", "mirror"):
            if abs(100 * classes[key] - total[f"{key}_pct"]) > 1e-6:
                raise DatasheetError(f"{run}: the {key} share by device ({100 * classes[key]:.6f} %) differs from "
                                     f"noise_split's ({total[f'{key}_pct']:.6f} %)")
        corners[corner] = {"level": level_of(path), "vn": total["vn_10k_nv"], "classes": classes, "shares": shares,
                           "powers": powers, "labels": labels}
    return corners


def git_run():
    try:
        done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as problem:
        raise DatasheetError(f"cannot name the run from git: {problem}") from problem
    return done.stdout.strip()


def table(title, widths, header, lines):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *lines]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {cell}" for cell in line[1:]]
    return text + [""]


def corner_table(config):
    """The corners of the sign-off as the kit's sections, supplies and temperature."""
    lines = []
    for name in config["corners"]:
        entry = config["conditions"][name]
        params = entry.get("params", {})
        passives = sorted({entry.get(part, "typical") for part in ("res", "cap", "hbt")})
        lines.append([name, entry.get("process", ""), f"{number(entry['vdd'])} V",
                      f"{number(params['dvdd'])} V" if "dvdd" in params else "", f"{number(entry['temp'])} C",
                      ", ".join(passives)])
    return table("Corners of the sign-off", [12, 10, 10, 10, 12, 14],
                 ["Corner", "MOS", "AVDD", "DVDD", "Temperature", "Resistors, MIM, HBT"], lines)


def power(value):
    value *= 1e18
    return "0" if value == 0 else "< 0.001" if value < 1e-3 else f"{value:.3g}"


def share(value):
    value *= 100
    return "0 %" if value == 0 else "< 0.1 %" if value < 0.1 else f"{value:.1f} %"


def noise_tables(budget, config, run, seen):
    """The budget by part against the limits of the noise rows, and the contributions by device."""
    corners = list(budget)
    rows = {row.name: row for row in config["rows"]}
    missing = [name for name in ("noise", *(row for _, row, _ in BUDGET if row)) if name not in rows]
    if missing:
        raise DatasheetError(f"the configuration has no row {', '.join(missing)} for the noise budget")
    lines = [["input level of the highest total", "", *(f"{budget[corner]['level']} V" for corner in corners)],
             ["total, nV/rtHz", limit(rows["noise"]), *(f"{budget[corner]['vn']:.3g}" for corner in corners)]]
    for key, row, label in BUDGET:
        bar = limit(rows[row]) if row else "the rest"
        lines.append([label, bar, *(share(budget[corner]["classes"][key]) for corner in corners)])
    text = table(f"Noise budget at 10 kHz, shares of the input-referred noise power, run {run}, {seen}",
                 [30, 14] + [12] * len(corners), ["Part", "Budget", *corners], lines)

    labels = {"pair_channel": ("M1, M2, input pair, channel noise", "pair channel"),
              "pair_flicker": ("M1, M2, input pair, flicker noise", "pair flicker"),
              **budget[corners[0]]["labels"], "other": ("every other device", "rest")}
    lines = []
    for key, (label, part) in labels.items():
        lines.append([label, part.replace("_", " "), *(f"{power(budget[corner]['powers'].get(key, 0.0))} "
                                                        f"({share(budget[corner]['shares'].get(key, 0.0))})" for corner in corners)])
    return text + table(f"Input-referred noise at 10 kHz by device, nV2/Hz and share, run {run}, {seen}",
                        [30, 12] + [14] * len(corners), ["Devices", "Budget part", *corners], lines)


def write(folders, run, output, root=ROOT, pending_list=None):
    root = Path(root)
    pending_list = Path(pending_list) if pending_list else root / "signoff" / "pending"
    pending = read_pending(pending_list)
    runs, sections = [], {}
    for folder in folders:
        name = name_of(folder)
        config = configuration(root / "signoff" / f"{name}.toml", root)
        verdict, version, date = report(folder)
        runs.append((name, folder, config, verdict, version, date))
    names = [item[0] for item in runs]
    if "akeno" not in names or len(set(names)) != len(names):
        raise DatasheetError(f"the run folders are of {', '.join(names)}; akeno is needed, each at most once")

    dates = sorted({date for *_, date in runs if date})
    when = f" of {', '.join(dates)}" if dates else ""
    verdicts = ", ".join(f"SIGNOFF {verdict} for signoff/{name}.toml" for name, _, _, verdict, _, _ in runs)
    versions = ", ".join(sorted({version for *_, version, _ in runs}))
    source = (f"The figures come from the sign-off run of {run}{when} (signoff {versions}), which printed {verdicts}. "
              "Each figure is the worst over the corners that its row names.")

    locked, own = [], []
    for name, folder, config, *_ in runs:
        for line in rows_table(folder, config, pending):
            label = line.row.name + (" (stretch)" if line.row.stretch else "") + (f" ({name})" if name != "akeno" else "")
            cells = [label, line.row.about, limit(line.row), line.worst, line.at, line.view, line.status]
            (locked if line.row.locked else own).append(cells)
    header = ["Row", "Description", "Limit", "Worst", "At", "View", "Status"]
    sections["rows"] = [source, ""] + table(f"Rows of the specification, run {run}", [14, 30, 10, 10, 8, 12, 16], header, locked)
    sections["rows"] += table(f"The project's own rows, run {run}", [14, 30, 10, 10, 8, 12, 16], header, own)

    name, folder, config, *_ = next(item for item in runs if item[0] == "akeno")
    sections["corners"] = corner_table(config)
    values = read_values(Path(folder) / "spec" / "values.csv")
    seen = view(folder, "noise", {item[2] for item in values.get("noise", [])}, config["cells"])
    sections["noise"] = noise_tables(noise_budget(folder, config), config, run, seen)

    shown = ", ".join(str(folder) for _, folder, *_ in runs)
    body = [f".. Generated by tools/datasheet.py from the run folders {shown}, the configurations in "
            f"{relative(root / 'signoff')} and the pending list {relative(pending_list)}. Do not edit by hand; run it again.", ""]
    for key in ("corners", "rows", "noise"):
        body += [f".. start of the {key}", "", *sections[key], f".. end of the {key}", ""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(body))


def relative(path):
    """A path inside the project as it is named from the project's root."""
    path = Path(path).resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the generated tables of the datasheet from sign-off run folders")
    parser.add_argument("folders", nargs="*", default=list(FOLDERS), help=f"run folders (default {' '.join(FOLDERS)})")
    parser.add_argument("--run", help="name of the run (default: git rev-parse --short HEAD)")
    parser.add_argument("--output", default=OUTPUT, help=f"file to write (default {OUTPUT})")
    parser.add_argument("--root", default=str(ROOT), help="project root whose signoff folder holds the configurations and pending list")
    parser.add_argument("--pending", help="pending list (default ROOT/signoff/pending)")
    arguments = parser.parse_args(argv)
    try:
        write(arguments.folders, arguments.run or git_run(), arguments.output, arguments.root, arguments.pending)
    except (DatasheetError, noise_split.NoiseSplitError, netlist.NetlistError) as problem:
        print(f"datasheet: {problem}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
