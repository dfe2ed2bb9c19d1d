#!/usr/bin/env python3
"""Copy the routed controller's GDS with a port label on every pin shape, named as the typed netlist's ports."""
import argparse
import re
import sys

import klayout.db as db

PORTS = "CLK RST_N EN SEL0 SEL1 PHASE S0 S1 S2 S3 PDB PH RDY VDD VSS".split()
PIN_DATATYPE = 2
TEXT_DATATYPE = 25
NAME_PROPERTY = 1


class LabelError(RuntimeError):
    pass


def port_name(name):
    """A bus bit such as S[2] becomes S2, as tools/gate_spice.py names it."""
    match = re.fullmatch(r"(\w+)\[(\d+)\]", name)
    return f"{match[1]}{match[2]}" if match else name


def relabel(layout, ports=PORTS):
    """Labels from the pin shapes' names, one at the middle of each shape; returns (name, layer, box) of each."""
    if len(layout.top_cells()) != 1:
        raise LabelError("the layout needs exactly one top cell")
    top = layout.top_cell()

    # pin shapes and the names the DEF reader gave them
    pins = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.datatype != PIN_DATATYPE:
            continue
        for shape in list(top.shapes(index).each()):
            name = shape.property(NAME_PROPERTY)
            if name is None or not shape.is_box():
                raise LabelError(f"a pin shape on layer {info.layer} has no name or is not a box")
            name = port_name(str(name))
            shape.set_property(NAME_PROPERTY, name)
            pins.append((name, info.layer, shape.box))
    missing = sorted(set(ports) - {name for name, _, _ in pins})
    if missing:
        raise LabelError(f"no pin shape for {' '.join(missing)}")
    extra = sorted({name for name, _, _ in pins} - set(ports))
    if extra:
        raise LabelError(f"pin shapes for {' '.join(extra)}, which are not ports")

    # the flow labels one shape of a net with several, and the level above needs each one named
    for index in layout.layer_indexes():
        if layout.get_info(index).datatype == TEXT_DATATYPE:
            top.shapes(index).clear()
    for name, layer, box in pins:
        top.shapes(layout.layer(layer, TEXT_DATATYPE)).insert(db.Text(name, db.Trans(box.center())))
    return pins


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("source")
    parser.add_argument("output")
    arguments = parser.parse_args()
    layout = db.Layout()
    try:
        layout.read(arguments.source)
        relabel(layout)
    except RuntimeError as error:
        print(f"pin_labels: {error}", file=sys.stderr)
        return 1
    layout.write(arguments.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
