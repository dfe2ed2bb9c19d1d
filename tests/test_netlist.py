import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import device_bench  # noqa: E402
import netlist  # noqa: E402
import noise_split  # noqa: E402

TEXT = (ROOT / "tests" / "cases" / "amp_fingers.spice").read_text()


def names(found):
    return sorted(device.name for device in found)


def test_devices_of_one_subcircuit_with_continuations():
    found = netlist.devices(TEXT, "akeno_amp")
    assert names(found) == ["c0", "c1", "x0", "x1", "x2", "x3", "x4", "x5"]
    tail = next(device for device in found if device.name == "x3")
    assert tail.nodes == ["tail", "vbp", "avdd", "avdd"] and tail.model == "sg13_hv_pmos"


def test_gate_and_terminal_rules():
    found = netlist.devices(TEXT, "akeno_amp")
    assert names(netlist.select(found, "g:inn")) == ["x0", "x1"]
    assert names(netlist.select(found, "g:INP")) == ["x2"]
    assert names(netlist.select(found, "n:s3")) == ["c0", "x4", "x5"]
    with pytest.raises(netlist.NetlistError):
        netlist.select(found, "d:s3")


def test_missing_or_twice_defined_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(TEXT, "akeno_mux")
    with pytest.raises(netlist.NetlistError):
        netlist.devices(TEXT + TEXT, "akeno_amp")


def test_garbled_instance_line_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(".subckt akeno_amp A\nX0\n.ends\n", "akeno_amp")


def test_drop_subcircuits_keeps_the_rest():
    text = netlist.drop_subcircuits(TEXT, {"akeno_amp"})
    assert netlist.subcircuit_names(text) == {"other"}
    assert "X0 A B A A" in text


def test_bench_lists_name_the_flattened_transistors():
    lines = device_bench.group_lists(TEXT, "akeno_amp", "xcore.xopen.xamp", [("m1", "g:inn"), ("m5", "g:vbp+n:tail")])
    assert lines[0] == ("set m1 = ( n.xcore.xopen.xamp.x0.nsg13_hv_pmos n.xcore.xopen.xamp.x1.nsg13_hv_pmos )")
    assert lines[1] == "echo m1_fingers = 2"
    assert lines[2] == "set m5 = ( n.xcore.xopen.xamp.x3.nsg13_hv_pmos )"
    with pytest.raises(netlist.NetlistError):
        device_bench.group_lists(TEXT, "akeno_amp", "xcore.xopen.xamp", [("m6", "g:out1")])


def test_noise_groups_take_instances_but_no_wiring_capacitor():
    groups = noise_split.resolve({"pair": ["g:inp", "g:inn"], "mirror": ["n:s3"], "other": ["xcore.xbias"]},
                                 TEXT, "akeno_amp", "xcore.xopen.xamp")
    assert groups["pair"] == ["xcore.xopen.xamp.x2", "xcore.xopen.xamp.x0", "xcore.xopen.xamp.x1"]
    assert groups["mirror"] == ["xcore.xopen.xamp.x4", "xcore.xopen.xamp.x5"]
    assert groups["other"] == ["xcore.xbias"]
    with pytest.raises(noise_split.NoiseSplitError):
        noise_split.resolve({"pair": ["g:nowhere"]}, TEXT, "akeno_amp", "xcore.xopen.xamp")


def test_noise_split_needs_a_netlist_for_net_members(tmp_path, capsys):
    assert noise_split.main([str(tmp_path / "none.raw"), "--group", "pair=g:inp"]) == 1
    assert "need --cell" in capsys.readouterr().err
    assert noise_split.main([str(tmp_path / "none.raw"), "--cell", "akeno_amp=xamp", "--netlist",
                             str(tmp_path / "missing.spice"), "--group", "pair=g:inp"]) == 1
    assert "cannot read the netlist" in capsys.readouterr().err


# post scripts of device_bench

def run_bench(tmp_path, monkeypatch, capsys, post):
    header = tmp_path / "header.spice"
    header.write_text("* no models needed\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    code = device_bench.main([str(ROOT / "tests" / "cases" / "divider.sp"), "--post", post])
    return code, capsys.readouterr()


def test_post_figures_join_the_deck(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(tmp_path, monkeypatch, capsys, 'echo "folder_named = $(ls divider.sp | wc -l)"; echo "extra = 2.5"')
    assert code == 0, printed.err
    assert "middle_v = 1" in printed.out
    assert "extra = 2.5" in printed.out
    assert "folder_named = 1" in printed.out


def test_failing_post_fails(tmp_path, monkeypatch, capsys):
    code, printed = run_bench(tmp_path, monkeypatch, capsys, "echo broken >&2; exit 3")
    assert code == 1
    assert "broken" in printed.err


def test_subcircuit_ports_join_continuations(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text("* extracted\n.subckt akeno_ls A B\n.ends\n.subckt akeno PAD0 PAD1\n+ OUT AVSS\nm1 a b c d x\n.ends\n")
    assert netlist.subcircuit_ports(path, "akeno") == ["PAD0", "PAD1", "OUT", "AVSS"]


def test_a_missing_subcircuit_raises(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt akeno_ls A B\n.ends\n")
    with pytest.raises(netlist.NetlistError, match="0 subcircuits akeno"):
        netlist.subcircuit_ports(path, "akeno")
