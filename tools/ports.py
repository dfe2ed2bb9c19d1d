"""The macro's pins as its views give them: LEF direction and use, and the supply each one refers to."""

# name, LEF direction, LEF use, supply of the pin, ground of the pin
PINS = [
    ("PAD0", "INPUT", "ANALOG", "AVDD", "AVSS"),
    ("PAD1", "INPUT", "ANALOG", "AVDD", "AVSS"),
    ("PAD2", "INPUT", "ANALOG", "AVDD", "AVSS"),
    ("PAD3", "INPUT", "ANALOG", "AVDD", "AVSS"),
    ("OUT", "OUTPUT", "ANALOG", "AVDD", "AVSS"),
    ("IBIAS", "INPUT", "ANALOG", "AVDD", "AVSS"),
    ("CLK", "INPUT", "CLOCK", "DVDD", "AVSS"),
    ("RST_N", "INPUT", "SIGNAL", "DVDD", "AVSS"),
    ("EN", "INPUT", "SIGNAL", "DVDD", "AVSS"),
    ("SEL0", "INPUT", "SIGNAL", "DVDD", "AVSS"),
    ("SEL1", "INPUT", "SIGNAL", "DVDD", "AVSS"),
    ("PHASE", "INPUT", "SIGNAL", "DVDD", "AVSS"),
    ("RDY", "OUTPUT", "SIGNAL", "DVDD", "AVSS"),
    ("AVDD", "INOUT", "POWER", None, None),
    ("DVDD", "INOUT", "POWER", None, None),
    ("AVSS", "INOUT", "GROUND", None, None),
]

SUPPLIES = {name for name, _, use, _, _ in PINS if use in ("POWER", "GROUND")}
ANALOG = [name for name, _, use, _, _ in PINS if use == "ANALOG"]

# the controller's ports that reach a macro pin, and the internal ones that end at the level shifters
CONTROLLER = {"CLK": "CLK", "RST_N": "RST_N", "EN": "EN", "SEL[0]": "SEL0", "SEL[1]": "SEL1", "PHASE": "PHASE",
              "RDY": "RDY"}
INTERNAL = ["S[0]", "S[1]", "S[2]", "S[3]", "PDB", "PH", "VDD", "VSS"]
