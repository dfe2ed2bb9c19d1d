"""RDY's earliest and latest paths from each related pin, by OpenSTA, at a list of loads on RDY."""
import math
import os
import re
import shutil
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "rdy_paths.tcl"
EDGES = ("rise", "fall")
LINE = re.compile(r"path (\S+) (min|max) (rise|fall) (\S+) (\S+) (\S+)")


class PathError(RuntimeError):
    pass


def parse(output, pins, sides, loads):
    """Arrival and slew in ns by (pin, side, edge, load index); every case exactly once."""
    found = {}
    for line in output.splitlines():
        if not line.startswith("path "):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise PathError(f"unreadable path line '{line}'")
        pin, side, edge = match[1], match[2], match[3]
        try:
            load, arrival, slew = (float(match[index]) for index in (4, 5, 6))
        except ValueError:
            raise PathError(f"unreadable path line '{line}'") from None
        if not all(math.isfinite(value) for value in (load, arrival, slew)) or arrival <= 0 or slew <= 0:
            raise PathError(f"path line '{line}' gives no positive arrival and slew")
        index = [position for position, value in enumerate(loads) if math.isclose(value, load, rel_tol=1e-6)]
        if pin not in pins or side not in sides or len(index) != 1:
            raise PathError(f"path line '{line}' is no case that was asked for")
        key = (pin, side, edge, index[0])
        if key in found:
            raise PathError(f"two path lines for {pin} {side} {edge} at {load} pF")
        found[key] = (arrival, slew)
    missing = [key for key in ((pin, side, edge, index) for pin in pins for side in sides for edge in EDGES
                               for index in range(len(loads))) if key not in found]
    if missing:
        pin, side, edge, index = missing[0]
        raise PathError(f"{len(missing)} cases have no path line, the first {pin} {side} {edge} at {loads[index]} pF")
    if "paths done" not in output.splitlines():
        raise PathError("the path script did not finish")
    return found


def rdy_paths(liberty, verilog, top, clock, data_pins, loads, sides=("min",), spef=None):
    """Run flow/rdy_paths.tcl in OpenSTA on one design at one corner."""
    if shutil.which("sta") is None:
        raise PathError("sta not found")
    loads = [float(load) for load in loads]
    if not loads or min(loads) < 0:
        raise PathError("the loads on RDY must be given and not negative")
    liberty = [Path(path).resolve() for path in liberty]
    verilog = Path(verilog).resolve()
    spef = Path(spef).resolve() if spef else None
    for path in [*liberty, verilog, *([spef] if spef else [])]:
        if not path.is_file():
            raise PathError(f"no file {path}")
    environment = dict(os.environ, AKENO_LIBERTY=" ".join(map(str, liberty)), AKENO_VERILOG=str(verilog),
                       AKENO_TOP=top, AKENO_SPEF=str(spef or ""), AKENO_CLOCK=clock,
                       AKENO_DATA_PINS=" ".join(data_pins), AKENO_LOADS=" ".join(f"{load:.9g}" for load in loads),
                       AKENO_SIDES=" ".join(sides))
    with tempfile.TemporaryDirectory() as folder:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(SCRIPT)], cwd=folder,
                              env=environment, capture_output=True, text=True, timeout=600)
    output = done.stdout + done.stderr
    if done.returncode:
        tail = "\n".join(output.splitlines()[-20:])
        raise PathError(f"sta stopped with exit code {done.returncode} on {verilog}:\n{tail}")
    return parse(output, [clock, *data_pins], sides, loads)
