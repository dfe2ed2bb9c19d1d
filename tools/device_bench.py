#!/usr/bin/env python3
"""Run a bench deck whose probes name devices that are found by their nets in the run's own netlist.

Extraction renumbers devices, one a finger, so a probe such as @n.xcore.xopen.xamp.xm1...[vsat]
exists only in the schematic. This command reads $SIGNOFF_NETLIST, picks the devices of one
subcircuit by their nets, and hands the deck one ngspice list variable a group, which its
control section walks with foreach and @{$device}[...].
"""
import argparse
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import netlist  # noqa: E402
import spice  # noqa: E402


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


def assemble(deck, header, cells, lists):
    """The deck with its project includes read in, the run's cells in place of the schematic copies."""
    text = spice.inline(deck)
    defined = netlist.subcircuit_names(Path(cells).read_text())
    body = netlist.drop_subcircuits(text, defined)
    kit = f".include {spice.STDCELLS}\n" if re.search(r"(?im)^x.*\ssg13g2_\w+", body) and not any(
        name.startswith("sg13g2_") for name in defined) else ""
    title, _, rest = body.partition("\n")
    block = ".control\n" + "\n".join(lists) + "\n.endc\n"
    if not re.search(r"(?m)^\.control", rest):
        raise netlist.NetlistError(f"{deck} has no control section")
    rest = re.sub(r"(?m)^\.control", lambda _: block + ".control", rest, count=1)
    return f"{title}\n.include {header}\n.include {cells}\n{kit}{rest}"


def parse_group(text):
    name, equals, rule = text.partition("=")
    if not equals or not re.fullmatch(r"\w+", name) or not rule:
        raise argparse.ArgumentTypeError(f"expected NAME=RULE, got '{text}'")
    return name, rule


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("--cell", required=True, help="SUBCKT=INSTANCE.PATH, e.g. akeno_amp=xcore.xopen.xamp")
    parser.add_argument("--group", action="append", type=parse_group, required=True,
                        help="NAME=RULE with rules g:NET (gate) or n:NET (any terminal) joined by +")
    arguments = parser.parse_args(argv)
    cell, equals, path = arguments.cell.partition("=")
    if not equals:
        parser.error("--cell takes SUBCKT=INSTANCE.PATH")
    missing = [name for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR") if not os.environ.get(name)]
    if missing:
        print(f"device_bench: {', '.join(missing)} not set; run it as a sign-off command bench", file=sys.stderr)
        return 1
    cells, header, folder = (os.environ[name] for name in ("SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_DIR"))
    try:
        lists = group_lists(Path(cells).read_text(), cell, path.lower(), arguments.group)
        text = assemble(arguments.deck, header, cells, lists)
        log = spice.run(text, folder, Path(arguments.deck).stem)
        if netlist.has_redefinition(log):
            raise netlist.NetlistError("ngspice saw a subcircuit defined twice, so the run may not be the run's netlist")
    except (OSError, netlist.NetlistError, spice.SpiceError) as problem:
        print(f"device_bench: {problem}", file=sys.stderr)
        return 1
    found = spice.values(log)
    if not found:
        print("device_bench: the deck printed no figure", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
