#!/usr/bin/env python3
"""Run a bench deck as a sign-off command: with probes on devices found by their nets in the run's own
netlist, and at corners of its own that the locked corners do not reach.

Extraction renumbers devices, one a finger, so a probe such as @n.xcore.xopen.xamp.xm1...[vsat]
exists only in the schematic. With --cell and --group the devices of one subcircuit are picked from
$SIGNOFF_NETLIST by their nets, and the deck gets one ngspice list variable a group, which its
control section walks with foreach and @{$device}[...].

A sign-off row can vary temperature, supply and parameters, never the process or the passive
sections, so --case runs the deck at the kit's sections named (sf, fs, bcs, wcs) and prints each
figure as CASE_FIGURE; with --samples it runs that many fixed seeds on the mismatch sections and
prints the highest and lowest of each figure as CASE_FIGURE_max and CASE_FIGURE_min. --post runs a
script after each case's deck, with that case's folder as its run folder, as a deck's post does.
"""
import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
import spice  # noqa: E402

PASSIVES = ("res", "cap", "hbt")


def group_lists(text, cell, path, groups):
    """ngspice 'set NAME = ( ... )' lines, one a group; a rule "g:A+n:B" must hold in every part."""
    found = netlist.devices(text, cell)
    lines = []
    for name, rule in groups:
        picked = found
        for part in rule.split("+"):
            chosen = {device.name for device in netlist.select(found, part)}
            picked = [device for device in picked if device.name in chosen]
        picked = [device for device in picked if device.model in netlist.MOS]
        if not picked:
            raise netlist.NetlistError(f"no transistor of {cell} matches {rule} (group {name})")
        lines.append(f"set {name} = ( {' '.join(netlist.flat_name(path, device) for device in picked)} )")
        lines.append(f"echo {name}_fingers = {len(picked)}")
    return lines


def assemble(deck, header, cells=None, lists=()):
    """The deck with its project includes read in, the run's cells (if given) in place of the schematic copies."""
    text = spice.inline(deck)
    defined = netlist.subcircuit_names(Path(cells).read_text()) if cells else set()
    body = netlist.drop_subcircuits(text, defined)
    if re.search(r"(?im)^x.*\ssg13g2_\w+", body) and not any(name.startswith("sg13g2_") for name in defined):
        body += f"\n.include {spice.STDCELLS}"
    title, _, rest = body.partition("\n")
    if not re.search(r"(?m)^\.control", rest):
        raise netlist.NetlistError(f"{deck} has no control section")
    block = "".join(line + "\n" for line in header_params(header))
    if lists:
        block += ".control\n" + "\n".join(lists) + "\n.endc\n"
    if block:
        rest = re.sub(r"(?m)^\.control", lambda _: block + ".control", rest, count=1)
    include = f".include {cells}\n" if cells else ""
    return f"{title}\n{header}{include}{rest}"


def header_params(header):
    """The header's .param lines, read through its includes, to repeat after the deck's own defaults.

    ngspice keeps the last definition of a parameter, and a deck's default (such as phase = 0 in
    benches/phase.inc) comes after the header, so the run's parameters are written again below it.
    """
    lines = []
    for line in header.splitlines():
        included = re.match(r"(?i)\s*\.include\s+(\S+)", line)
        if included:
            lines += header_params(Path(included[1]).read_text())
        elif re.match(r"(?i)\s*\.param\s", line):
            lines.append(line.strip())
    return lines


def parse_case(text):
    """NAME:key=value,... with process, res, cap, hbt, temp, vdd and any other key as a .param."""
    name, colon, settings = text.partition(":")
    if not colon or not re.fullmatch(r"[a-z]\w*", name):
        raise argparse.ArgumentTypeError(f"expected NAME:key=value,..., got '{text}'")
    entry = {"params": {}}
    for setting in settings.split(","):
        key, equals, value = setting.partition("=")
        if not equals:
            raise argparse.ArgumentTypeError(f"expected key=value in '{setting}'")
        if key in ("process", *PASSIVES):
            entry[key] = value
        elif key in ("temp", "vdd"):
            entry[key] = float(value)
        else:
            entry["params"][key] = float(value)
    if not {"process", "temp", "vdd"} <= entry.keys():
        raise argparse.ArgumentTypeError(f"case {name} needs process, temp and vdd")
    return name, entry


def parse_group(text):
    name, equals, rule = text.partition("=")
    if not equals or not re.fullmatch(r"\w+", name) or not rule:
        raise argparse.ArgumentTypeError(f"expected NAME=RULE, got '{text}'")
    return name, rule


def simulate(deck, header, cells, lists, folder, post=None):
    log = spice.run(assemble(deck, header, cells, lists), folder, Path(deck).stem)
    if netlist.has_redefinition(log):
        raise netlist.NetlistError("ngspice saw a subcircuit defined twice, so the run may not be the run's netlist")
    found = spice.values(log)
    if post:
        done = subprocess.run(post, shell=True, cwd=folder, capture_output=True, text=True, env=dict(os.environ, ROOT=str(spice.ROOT), SIGNOFF_DIR=str(folder)))
        if done.returncode != 0:
            raise netlist.NetlistError(f"post command failed in {folder}: {(done.stderr or done.stdout).strip()}")
        found.update(spice.values(done.stdout))
    if not found:
        raise netlist.NetlistError(f"{deck} printed no figure")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--cell", help="SUBCKT=INSTANCE.PATH, e.g. akeno_amp=xcore.xopen.xamp, taken from $SIGNOFF_NETLIST")
    parser.add_argument("--netlist", action="store_true",
                        help="take the blocks from $SIGNOFF_NETLIST in place of the deck's schematic includes (implied by --cell)")
    parser.add_argument("--group", action="append", type=parse_group, default=[],
                        help="NAME=RULE with rules g:NET (gate) or n:NET (any terminal) joined by +")
    parser.add_argument("--case", action="append", type=parse_case, default=[],
                        help="NAME:process=sf,temp=-40,vdd=3.6,res=wcs,dvdd=1.08 (passives default to typ)")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples (seeds 1..N) at every case")
    parser.add_argument("--post", help="shell command run after the deck with the case folder as its run folder; its figures join the deck's")
    arguments = parser.parse_args(argv)
    if arguments.group and not arguments.cell:
        parser.error("--group needs --cell")
    if arguments.samples and not arguments.case:
        parser.error("--samples needs --case")
    if arguments.post and arguments.samples:
        parser.error("--post runs on single cases, not on mismatch samples")
    arguments.netlist = arguments.netlist or bool(arguments.cell)
    needed = ["SIGNOFF_DIR"] + (["SIGNOFF_NETLIST"] if arguments.netlist else []) + ([] if arguments.case else ["SIGNOFF_HEADER"])
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        print(f"device_bench: {', '.join(missing)} not set; run it as a sign-off command bench", file=sys.stderr)
        return 1
    folder = Path(os.environ["SIGNOFF_DIR"])
    cells = os.environ["SIGNOFF_NETLIST"] if arguments.netlist else None
    printed = {}
    try:
        lists = []
        if arguments.cell:
            cell, equals, path = arguments.cell.partition("=")
            if not equals:
                parser.error("--cell takes SUBCKT=INSTANCE.PATH")
            lists = group_lists(Path(cells).read_text(), cell, path.lower(), arguments.group)
        if not arguments.case:
            printed = simulate(arguments.deck, f".include {os.environ['SIGNOFF_HEADER']}\n", cells, lists, folder, arguments.post)
        for name, entry in arguments.case:
            if not arguments.samples:
                found = simulate(arguments.deck, spice.header(entry), cells, lists, folder / name, arguments.post)
                printed.update({f"{name}_{figure}": value for figure, value in found.items()})
                continue
            runs = [simulate(arguments.deck, spice.header(entry, mismatch=True) + f".option seed={seed}\n",
                             cells, lists, folder / f"{name}_{seed}") for seed in range(1, arguments.samples + 1)]
            for figure in runs[0]:
                values = [run.get(figure) for run in runs]
                if None in values:
                    raise netlist.NetlistError(f"{figure} is missing from some samples of case {name}")
                printed[f"{name}_{figure}_max"] = max(values)
                printed[f"{name}_{figure}_min"] = min(values)
    except (OSError, netlist.NetlistError, spice.SpiceError) as problem:
        print(f"device_bench: {problem}", file=sys.stderr)
        return 1
    for name, value in printed.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
