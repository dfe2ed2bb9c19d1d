import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WRAPPER = (ROOT / "benches" / "akeno_ctrl_cosim.v").read_text()
INCLUDE = (ROOT / "benches" / "path_cosim.inc").read_text()


def wrapper_ports():
    header = re.search(r"module akeno_ctrl_cosim \((.*?)\);", WRAPPER, re.S)[1]
    return re.findall(r"(input|output)\s+(\w+)", header)


def instance_nodes():
    match = re.search(r"(?m)^actrl \[([^\]]*)\] \[([^\]]*)\] null ctrl$", INCLUDE)
    return match[1].split(), match[2].split()


def bridge_nodes(name):
    match = re.search(rf"(?m)^{name} \[([^\]]*)\] \[([^\]]*)\] ctrl_(?:in|out)$", INCLUDE)
    return match[1].split(), match[2].split()


def test_wrapper_declares_inputs_first():
    directions = [direction for direction, _ in wrapper_ports()]
    assert directions == sorted(directions)


def test_instance_binds_the_wrapper_in_order():
    inputs, outputs = instance_nodes()
    ports = wrapper_ports()
    assert inputs == [f"{name.lower().removesuffix('_n')}_d" for direction, name in ports if direction == "input"]
    assert outputs == [f"{name.lower()}_d" for direction, name in ports if direction == "output"]


def test_bridges_carry_every_port():
    inputs, outputs = instance_nodes()
    assert bridge_nodes("abridge_in")[1] == inputs
    assert bridge_nodes("abridge_out")[0] == outputs


def test_phase_comes_from_its_source_and_drives_the_core():
    assert re.search(r"(?m)^vphase phase_in 0 0$", INCLUDE)
    assert "phase_in" in bridge_nodes("abridge_in")[0]
    assert re.search(r"(?m)^xbph ph ph_b dvdd 0 sg13g2_buf_1$", INCLUDE)
    assert re.search(r"(?m)^xcore .* pdb ph avdd 0 dvdd akeno_core$", INCLUDE)
    assert re.search(r"(?m)^xw\d+ ph 0 cparasitic c=10f$", INCLUDE)
    assert ".include phase.inc" not in INCLUDE
