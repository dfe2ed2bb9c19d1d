#!/usr/bin/env python3
"""Top-level wiring capacitance of the macro's nets: each net's capacitance in the macro's extraction
less what the leaves' own extractions already hold on the ports that it joins."""
import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import netlist  # noqa: E402

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}

# net of the flat macro, the subcircuit and net that carries its estimate in cells/, and the leaf ports it joins
NETS = {
    "xcore_xopen_vin": ("akeno_core_open", "vin", [("akeno_mux", "VIN"), ("akeno_amp", "INP")]),
    "OUT": ("akeno_core_open", "FB", [("akeno_amp", "OUT"), ("akeno_amp", "INN")]),
    "xcore_xopen_vbp": ("akeno_core_open", "vbp", [("akeno_bias", "VBP"), ("akeno_amp", "VBP")]),
    "xcore_xopen_pd_a": ("akeno_core_open", "pd_a", [("akeno_ls", "YB"), ("akeno_amp", "PD"), ("akeno_bias", "PD")]),
    "xcore_xopen_pdb_a": ("akeno_core_open", "pdb_a", [("akeno_ls", "Y"), ("akeno_bias", "PDB")] + [("akeno_ls", "EN")] * 5),
    "xcore_xopen_ch_a": ("akeno_core_open", "ch_a", [("akeno_ls", "Y"), ("akeno_amp", "CH")]),
    "xcore_xopen_chb_a": ("akeno_core_open", "chb_a", [("akeno_ls", "YB"), ("akeno_amp", "CHB")]),
    **{f"xcore_xopen_s{k}_a": ("akeno_core_open", f"s{k}_a", [("akeno_ls", "Y"), ("akeno_mux", f"S{k}")]) for k in range(4)},
    **{f"xcore_xopen_sb{k}_a": ("akeno_core_open", f"sb{k}_a", [("akeno_ls", "YB"), ("akeno_mux", f"SB{k}")]) for k in range(4)},
    **{f"xcore_xopen_in{k}": ("akeno_core_open", f"in{k}", [("akeno_clamp", "IN"), ("akeno_mux", f"IN{k}")]) for k in range(4)},
    **{f"s{k}": ("akeno", f"s{k}", [("akeno_ls", "A")]) for k in range(4)},
    "pdb": ("akeno", "pdb", [("akeno_ls", "A")]),
    "ph": ("akeno", "ph", [("akeno_ls", "A")]),
}


class WireError(RuntimeError):
    pass


def farads(text):
    found = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", text)
    if not found:
        raise WireError(f"cannot read the value {text!r}")
    unit = found[2].lower()[:1]
    if unit not in UNITS:
        raise WireError(f"unknown unit in {text!r}")
    return float(found[1]) * UNITS[unit]


def subcircuit(text, name):
    """Lines of one .subckt of a netlist as lists of words, continuation lines joined."""
    lines, inside = [], False
    for line in netlist.logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
        elif words[0].lower() == ".ends" and inside:
            return lines
        elif inside:
            lines.append(words)
    raise WireError(f"no .subckt {name} in the extraction")


def net_capacitance(text, name):
    """Sum of the extracted capacitors on each net of a cell, to every other net."""
    totals = {}
    for words in subcircuit(text, name):
        if words[0][0] not in "cC" or len(words) < 4:
            continue
        first, second, value = words[1], words[2], farads(words[3])
        if first == second:
            continue
        for net in (first, second):
            totals[net] = totals.get(net, 0.0) + value
    return totals


def wiring(macro, leaves):
    """Top-level capacitance of each net in NETS, in farads."""
    whole = net_capacitance(macro, "akeno")
    own = {name: net_capacitance(text, name) for name, text in leaves.items()}
    found = {}
    for net, (_, _, ports) in NETS.items():
        if net not in whole:
            raise WireError(f"net {net} is not in the macro's extraction")
        inside = 0.0
        for leaf, port in ports:
            if port not in own[leaf]:
                raise WireError(f"port {port} of {leaf} has no capacitance in its extraction")
            inside += own[leaf][port]
        found[net] = whole[net] - inside
    return found


def estimates(paths):
    """The cparasitic values in cells/ as {(subcircuit, net): farads}."""
    found = {}
    for path in paths:
        name = None
        for line in netlist.logical_lines(path.read_text()):
            words = line.split()
            if words[0].lower() == ".subckt":
                name = words[1]
            elif words[0].lower() == ".ends":
                name = None
            elif name and words[0][0] in "xX" and "cparasitic" in (word.lower() for word in words):
                values = dict(word.split("=", 1) for word in words if "=" in word)
                key = (name, words[1])
                if key in found:
                    raise WireError(f"two wire loads on {words[1]} in {name}")
                found[key] = farads(values["c"])
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", type=Path, help="folder with the extractions akeno.spice and the five leaves'")
    arguments = parser.parse_args(argv)
    try:
        macro = (arguments.folder / "akeno.spice").read_text()
        leaves = {name: (arguments.folder / f"{name}.spice").read_text()
                  for name in ("akeno_clamp", "akeno_mux", "akeno_amp", "akeno_bias", "akeno_ls")}
        found = wiring(macro, leaves)
    except (OSError, WireError) as problem:
        print(f"wire_loads: {problem}", file=sys.stderr)
        return 1
    for net, value in found.items():
        cell, name, _ = NETS[net]
        print(f"{cell} {name} {value * 1e15:.1f}f")
    return 0


if __name__ == "__main__":
    sys.exit(main())
