#!/usr/bin/env python3
"""Place the macro from its views in a small design through the stock OpenROAD flow, and print what a chip needs of it."""
import importlib.util
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

sys.dont_write_bytecode = True

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
INTEGRATION = FLOW / "integration"
CONFIG = INTEGRATION / "config.mk"
CHECKS = INTEGRATION / "checks.tcl"
PINS = INTEGRATION / "macro_pins.py"
SDC = INTEGRATION / "akeno_top.sdc"
VIEWS = Path(os.environ.get("AKENO_VIEWS") or ROOT / "build" / "views")
MACRO_GDS = ROOT / "build" / "gds" / "akeno.gds"
DESIGN = "akeno_top"
PLATFORM = "ihp-sg13g2"
INSTANCE = "u_akeno"

spec = importlib.util.spec_from_file_location("flow_run", FLOW / "run.py")
run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run)
FlowError = run.FlowError

sys.path.insert(0, str(ROOT / "tools"))
from netlist import NetlistError, subcircuit_ports  # noqa: E402
from ports import ANALOG, PINS as PORT_TABLE  # noqa: E402

# the one ground of the design carries the macro's AVSS
SUPPLY_NETS = {"AVDD": "AVDD", "DVDD": "DVDD", "AVSS": "VSS"}


def parse_slacks(output, kind="slack"):
    """Worst setup (max) and hold (min) slack at each corner, from checks.tcl."""
    found = {}
    for line in output.splitlines():
        if not line.startswith(kind + " "):
            continue
        match = re.fullmatch(kind + r" (slow|fast) (max|min) (\S+)(?: \S+)?", line.strip())
        if not match:
            raise FlowError(f"unreadable slack line '{line}'")
        key = (match[1], match[2])
        if key in found:
            raise FlowError(f"two slack lines for {match[1]} {match[2]}")
        found[key] = run.number(match[3], f"slack {match[1]} {match[2]}")
    for corner in ("slow", "fast"):
        for side in ("max", "min"):
            if (corner, side) not in found:
                raise FlowError(f"no slack line for {corner} {side}")
    return found


def parse_pins(output):
    """Macro pins that reach no shape of their net, or sit on the wrong supply net."""
    master = None
    seen = {}
    for line in output.splitlines():
        if line.startswith("macro "):
            parts = line.split()
            if len(parts) != 3:
                raise FlowError(f"unreadable macro line '{line}'")
            master = parts[1]
        elif line.startswith("pin "):
            parts = line.split()
            if len(parts) != 4 or not parts[3].isdigit():
                raise FlowError(f"unreadable pin line '{line}'")
            if parts[1] in seen:
                raise FlowError(f"two lines for pin {parts[1]}")
            seen[parts[1]] = (parts[2], int(parts[3]))
    if master != "akeno":
        raise FlowError(f"the instance {INSTANCE} is of '{master}', not akeno")
    wanted = [name for name, *_ in PORT_TABLE]
    if sorted(seen) != sorted(wanted):
        raise FlowError(f"pins listed {sorted(seen)}, pins of the port table {sorted(wanted)}")
    open_pins = []
    for name in wanted:
        net, touching = seen[name]
        expected = SUPPLY_NETS.get(name)
        if net == "-" or touching == 0 or (expected is not None and net != expected):
            open_pins.append(name)
    return open_pins


def openroad(arguments, environment, cwd, log):
    done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "2", *arguments],
                          cwd=cwd, env=environment, capture_output=True, text=True)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        tail = "\n".join((done.stdout + done.stderr).splitlines()[-30:])
        raise FlowError(f"openroad stopped with exit code {done.returncode} (log {log}):\n{tail}")
    return done.stdout


def macro_in_gds(path):
    """The final GDS holds the macro's own cell, placed once, with its drawn shapes."""
    import gdstk

    library = gdstk.read_gds(str(path))
    cells = {cell.name: cell for cell in library.cells}
    if "akeno" not in cells or not cells["akeno"].polygons:
        raise FlowError(f"{path} holds no drawn cell akeno")
    if DESIGN not in cells:
        raise FlowError(f"{path} holds no top cell {DESIGN}")
    placed = [ref for ref in cells[DESIGN].references if getattr(ref.cell, "name", ref.cell) == "akeno"]
    if len(placed) != 1:
        raise FlowError(f"{path} places the macro {len(placed)} times")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "integration").resolve()
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    kit_libs = pdk_root / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    libraries = {
        "slow": [kit_libs / run.LIBRARIES["slow"], VIEWS / "akeno_slow.lib"],
        "fast": [kit_libs / run.LIBRARIES["fast"], VIEWS / "akeno_fast.lib"],
    }
    try:
        for tool in ("make", "yosys", "openroad", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} not found")
        for view in [VIEWS / "akeno.lef", VIEWS / "akeno_bb.v", MACRO_GDS, *libraries["slow"], *libraries["fast"]]:
            if not view.is_file():
                raise FlowError(f"no file {view}")

        # the extracted macro, its SPICE view, has the pins of the other views
        netlist = os.environ.get("SIGNOFF_NETLIST")
        if not netlist:
            raise FlowError("SIGNOFF_NETLIST names no extracted macro")
        wanted = sorted(name for name, *_ in PORT_TABLE)
        extracted = sorted(subcircuit_ports(netlist, "akeno"))
        if extracted != wanted:
            raise FlowError(f"the extracted macro's ports {extracted} are not the pins {wanted}")

        work.mkdir(parents=True, exist_ok=True)
        for folder in run.WORK_FOLDERS:
            shutil.rmtree(work / folder, ignore_errors=True)
        run.run_flow(work, flow_home, pdk_root, work / "flow.log", CONFIG)

        results = work / "results" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        route_log = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"
        for path in (route_log, results / "6_final.odb", results / "6_final.spef", results / "6_final.gds"):
            if not path.is_file():
                raise FlowError(f"no file {path}")

        environment = dict(os.environ, AKENO_REPORTS=str(reports), AKENO_ODB=str(results / "6_final.odb"),
                           AKENO_SPEF=str(results / "6_final.spef"), AKENO_SDC=str(SDC), AKENO_ANALOG=" ".join(ANALOG),
                           AKENO_SLOW_LIBS=" ".join(map(str, libraries["slow"])),
                           AKENO_FAST_LIBS=" ".join(map(str, libraries["fast"])))
        output = openroad(["-exit", str(CHECKS)], environment, reports, work / "checks.log")
        slacks = parse_slacks(output)
        through_macro = parse_slacks(output, "macro_slack")
        open_pins = parse_pins(openroad(["-python", "-exit", str(PINS), str(results / "6_final.odb")],
                                        environment, reports, work / "macro_pins.log"))
        macro_in_gds(results / "6_final.gds")

        drc_report = reports / "final_drc.rpt"
        if not drc_report.is_file():
            raise FlowError(f"no checker report {drc_report}")
        violations = max(run.parse_route_log(route_log.read_text(errors="replace")),
                         run.parse_drc_report(drc_report.read_text(errors="replace")))
    except (FlowError, NetlistError, OSError) as error:
        print(f"integrate.py: {error}", file=sys.stderr)
        return 1

    for name in open_pins:
        print(f"unconnected macro pin {name}")
    print(f"route_violations = {violations}")
    print(f"unconnected_pins = {len(open_pins)}")
    for corner in ("slow", "fast"):
        print(f"setup_slack_{corner}_ns = {slacks[corner, 'max']:.4f}")
        print(f"hold_slack_{corner}_ns = {slacks[corner, 'min']:.4f}")
    for corner in ("slow", "fast"):
        print(f"macro_setup_slack_{corner}_ns = {through_macro[corner, 'max']:.4f}")
        print(f"macro_hold_slack_{corner}_ns = {through_macro[corner, 'min']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
