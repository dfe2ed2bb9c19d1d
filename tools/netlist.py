"""Devices of one subcircuit and the nets they touch, from a SPICE netlist (schematic or extraction)."""
import re
from dataclasses import dataclass
from pathlib import Path

MOS = {"sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos"}


class NetlistError(ValueError):
    pass


@dataclass
class Device:
    name: str
    nodes: list
    model: str

    @property
    def gate(self):
        return self.nodes[1] if self.model in MOS else None


def logical_lines(text):
    """Lines with '+' continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuit_ports(path, cell):
    """The ports of one subcircuit of a netlist file, such as the extracted macro, its SPICE view."""
    found = [line.split()[2:] for line in logical_lines(Path(path).read_text(errors="replace"))
             if line.lower().startswith(".subckt ") and line.split()[1] == cell]
    if len(found) != 1:
        raise NetlistError(f"{path} holds {len(found)} subcircuits {cell}")
    return [port for port in found[0] if "=" not in port]


def devices(text, cell):
    """Every instance line of subcircuit `cell`, names and nets in lower case as ngspice keeps them."""
    found, inside, seen = [], False, 0
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt" and len(words) > 1 and words[1] == cell.lower():
            inside, seen = True, seen + 1
            continue
        if inside and words[0] == ".ends":
            inside = False
            continue
        if not inside or words[0].startswith("."):
            continue
        positional = [word for word in words[1:] if "=" not in word]
        if len(positional) < 2:
            raise NetlistError(f"cannot read the instance line '{line}' of {cell}")
        found.append(Device(words[0], positional[:-1], positional[-1]))
    if seen != 1:
        raise NetlistError(f"subcircuit {cell} is defined {seen} times in the netlist, not once")
    if not found:
        raise NetlistError(f"subcircuit {cell} holds no device")
    return found


def select(found, rule):
    """Devices that match 'g:NET' (gate on NET) or 'n:NET' (any terminal on NET)."""
    kind, _, net = rule.partition(":")
    net = net.lower()
    if kind == "g":
        return [device for device in found if device.gate == net]
    if kind == "n":
        return [device for device in found if net in device.nodes]
    raise NetlistError(f"unknown device rule '{rule}', expected g:NET or n:NET")


def subcircuit_names(text):
    return {line.split()[1].lower() for line in logical_lines(text) if line.lower().startswith(".subckt ")}


def drop_subcircuits(text, names):
    """The text without the definitions of the named subcircuits."""
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in names:
            skipping = True
        if not skipping:
            kept.append(line)
        if skipping and words[:1] == [".ends"]:
            skipping = False
    return "\n".join(kept)


def flat_name(path, device):
    """ngspice's name for the transistor inside a kit MOS subcircuit instance."""
    return f"n.{path}.{device.name}.n{device.model}"


def has_redefinition(log):
    return re.search(r"(?i)redefinition of \.?subckt", log) is not None
