import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import size_amp  # noqa: E402

# sizing output name -> (cell, instances)
DEVICES = {
    "m1_m2": ("akeno_amp", ["xm1", "xm2"]),
    "m3_m4": ("akeno_amp", ["xm3", "xm4"]),
    "r3_r4": ("akeno_amp", ["xr3", "xr4"]),
    "m5": ("akeno_amp", ["xm5"]),
    "m6": ("akeno_amp", ["xm6"]),
    "m7": ("akeno_amp", ["xm7"]),
    "cc": ("akeno_amp", ["xcc"]),
    "rz": ("akeno_amp", ["xrz"]),
    "mb3": ("akeno_bias", ["xmb3"]),
}


def parameters(text):
    return dict(re.findall(r"(\w+)=(\S+)", text))


def netlist(cell):
    found = {}
    for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines():
        words = line.split()
        if words and words[0].lower().startswith("x"):
            found[words[0].lower()] = parameters(line.split(" $ ")[0])
    return found


@pytest.fixture(scope="module")
def sizes():
    return size_amp.size(size_amp.DesignPoint())


# a listed miss: Cc grew to 50 um for the phase margin at ss_cold with bcs passives (doc/failures.rst,
# failure 32) and Rz stayed at 200 um, where the sizing's zero placement now gives 180 um; Rz at
# 180 um has not been simulated
MISSES = {"rz": "Rz kept at 200 um after Cc grew to 50 um; the sizing gives 180 um (signoff/pending: sizing_rz)"}


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(reason=MISSES[name], strict=True))
                                  if name in MISSES else name for name in sorted(DEVICES)])
def test_netlist_has_the_printed_sizes(sizes, name):
    cell, instances = DEVICES[name]
    printed = parameters(sizes[name])
    assert printed, f"no sizes printed for {name}"
    devices = netlist(cell)
    for instance in instances:
        assert instance in devices, f"{instance} missing from {cell}"
        for key, value in printed.items():
            assert devices[instance].get(key) == value, f"{cell} {instance} {key}: netlist {devices[instance].get(key)}, sizing {value}"


def test_every_sized_device_is_checked(sizes):
    sized = {name for name, value in sizes.items() if "=" in value}
    assert sized == set(DEVICES)


def test_missing_tables_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(size_amp, "TABLES", tmp_path)
    with pytest.raises(SystemExit):
        size_amp.size(size_amp.DesignPoint())
