#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, on the extracted leaves.

Runs outside CI (make crossings) and writes doc/crossings.rst. A case that fails there is mended
and kept as a sign-off row at its own corner, or listed in signoff/pending.
"""
import argparse
import datetime
import os
import subprocess
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import datasheet  # noqa: E402
import device_bench  # noqa: E402
import netlist  # noqa: E402
import noise_split  # noqa: E402
import spice  # noqa: E402

ROOT = spice.ROOT
LEAVES = ("akeno_clamp", "akeno_mux", "akeno_amp", "akeno_bias", "akeno_ls")


def case(process, temp, vdd, dvdd, passives="typ"):
    entry = {"process": process, "temp": temp, "vdd": vdd, "params": {"dvdd": dvdd}}
    entry.update({part: passives for part in ("res", "cap", "hbt")})
    return entry


CASES = {
    "ss_cold": case("ss", -40, 3.0, 1.08, "wcs"),
    "ss_cold_high": case("ss", -40, 3.6, 1.08, "wcs"),
    "ff_hot_low": case("ff", 85, 3.0, 1.08, "bcs"),
    "ss_hot_bcs": case("ss", 85, 3.0, 1.08, "bcs"),
    "ss_cold_bcs": case("ss", -40, 3.0, 1.08, "bcs"),
    "ff_hot_wcs": case("ff", 85, 3.6, 1.32, "wcs"),
    "ff_cold_wcs": case("ff", -40, 3.6, 1.32, "wcs"),
    "sf_cold": case("sf", -40, 3.6, 1.08),
    "sf_hot": case("sf", 85, 3.0, 1.08),
    "sf_hot_wcs": case("sf", 85, 3.0, 1.08, "wcs"),
    "fs_cold": case("fs", -40, 3.6, 1.08),
    "fs_hot": case("fs", 85, 3.0, 1.08),
}

# bench, figure, bound, limit; None as a bound records the figure only
CHECKS = {
    "ls_delay": [("delay_ns", "max", 10)],
    "mux_ron": [("rpath_max", None, None)],
    "clamp_leak": [("iavdd_na", None, None)],
    "op": [("m1_vsat_v", "min", 0.05), ("m5_vsat_v", "min", 0.05), ("m6_vsat_v", "min", 0.05),
           ("m1_vsd_v", "min", 0.25), ("m2_gm_gds", "min", 500)],
    "stability": [("pm_deg", "min", 55)],
    "noise": [("vn_10k_nv", "max", 25), ("pair_channel_pct", "min", 60), ("pair_flicker_pct", "max", 25),
              ("mirror_pct", "max", 10)],
}
DECKS = {"ls_delay": "benches/block/ls_delay.sp", "mux_ron": "benches/block/mux_ron.sp",
         "clamp_leak": "benches/block/clamp_leak.sp", "op": "benches/op.sp",
         "stability": "benches/stability.sp", "noise": "benches/noise.sp"}
OP_GROUPS = [("m1", "g:g1"), ("m2", "g:g2"), ("m5", "g:vbp+n:tail"), ("m6", "g:out1+n:out")]
NOISE_GROUPS = {"pair": ["g:g1", "g:g2"], "mirror": ["n:s3", "n:s4"], "chopper": ["g:pa", "g:pan", "g:pb", "g:pbn"]}

# 10 Tohm from every node to ground; without it the operating point of the stability bench
# failed at fs, -40 C and a 1.7 V input (doc/failures.rst, failure 8)
SHUNT = ".option rshunt=1e13\n"


def leaf_netlist(source, target):
    """The extracted leaves of a sign-off run in one file; a leaf left schematic there is refused."""
    parts = []
    for leaf in LEAVES:
        path = Path(source) / f"{leaf}.spice"
        if not path.is_file():
            raise OSError(f"{path} is missing; run signoff on signoff/akeno.toml with every leaf drawn first")
        parts.append(path.read_text())
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    Path(target).write_text("\n".join(parts))
    return target


def run_one(job):
    """Figures of one bench at one case, or the reason it gave none."""
    bench, name, folder, cells = job
    entry = CASES[name]
    try:
        text = Path(cells).read_text()
        lists = device_bench.group_lists(text, "akeno_amp", "xcore.xopen.xamp", OP_GROUPS) if bench == "op" else []
        deck = device_bench.assemble(ROOT / DECKS[bench], spice.header(entry) + SHUNT, cells, lists)
        log = spice.run(deck, folder, bench)
        if netlist.has_redefinition(log):
            raise netlist.NetlistError("ngspice saw a subcircuit defined twice, so the run is not on the extracted leaves")
        if bench != "noise":
            return bench, name, spice.values(log), ""
        groups = noise_split.resolve(NOISE_GROUPS, text, "akeno_amp", "xcore.xopen.xamp")
        results = [noise_split.split(*noise_split.read_raw(Path(folder) / f"noise_{level}.raw"), groups)
                   for level in ("0.7", "1.0", "1.7")]
        return bench, name, noise_split.worst(results), ""
    except (spice.SpiceError, netlist.NetlistError, noise_split.NoiseSplitError, OSError) as problem:
        return bench, name, {}, str(problem).splitlines()[0]


def verdict(value, bound, limit):
    if value is None:
        return "no figure"
    if bound is None:
        return "recorded"
    held = value >= limit if bound == "min" else value <= limit
    return "met" if held else "missed"


def table(found):
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - Corner", "     - Bench", "     - Figure",
             "     - Value", "     - Limit", "     - Result"]
    for (bench, name), (figures, problem) in sorted(found.items(), key=lambda item: (list(CASES).index(item[0][1]), item[0][0])):
        for figure, bound, limit in CHECKS[bench]:
            value = figures.get(figure)
            shown = f"{value:.4g}" if value is not None else "-"
            bound_text = "" if bound is None else f"{'at least' if bound == 'min' else 'at most'} {limit:g}"
            result = verdict(value, bound, limit) if not problem else f"failed to run: {problem}"
            lines += [f"   * - {name}", f"     - {bench}", f"     - {figure}", f"     - {shown}",
                      f"     - {bound_text}", f"     - {result}"]
    return lines


def misses_of(found):
    return [key for key, (figures, problem) in found.items() if problem or any(
        verdict(figures.get(figure), bound, limit) in ("missed", "no figure") for figure, bound, limit in CHECKS[key[0]])]


def miss_lines(found, misses):
    lines = []
    for bench, name in misses:
        figures, problem = found[(bench, name)]
        missed = [figure for figure, bound, limit in CHECKS[bench]
                  if verdict(figures.get(figure), bound, limit) in ("missed", "no figure")]
        lines.append(f"- {name}, {bench}: {problem or ', '.join(missed)}")
    return lines or ["- none"]


def corners_text():
    lines = []
    for name, entry in CASES.items():
        lines.append(f"   * - {name}\n     - {entry['process']}\n     - {entry['temp']:g}\n     - {entry['vdd']:g}\n"
                     f"     - {entry['params']['dvdd']:g}\n     - {entry['res']}")
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "doc" / "crossings.rst"))
    parser.add_argument("--folder", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--jobs", type=int, default=min(4, os.cpu_count() or 1))
    parser.add_argument("--netlists", default=str(ROOT / "build" / "signoff" / "akeno" / "netlists"),
                        help="folder of the extracted leaves written by the last sign-off run of signoff/akeno.toml")
    arguments = parser.parse_args()
    try:
        cells = leaf_netlist(arguments.netlists, Path(arguments.folder) / "leaves.spice")
    except OSError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1
    jobs = [(bench, name, Path(arguments.folder) / name / bench, cells) for name in CASES for bench in CHECKS]
    with ProcessPoolExecutor(arguments.jobs) as pool:
        found = {(bench, name): (figures, problem) for bench, name, figures, problem in pool.map(run_one, jobs)}

    misses = misses_of(found)
    try:
        commit = datasheet.git_run()
    except datasheet.DatasheetError as problem:
        print(f"crossings: {problem}", file=sys.stderr)
        return 1
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    today = datetime.date.today().isoformat()
    text = ["Corner crossings", "================", "",
            f".. generated by tools/crossings.py (make crossings) from a run on commit {commit}"
            f"{' with uncommitted changes' if dirty else ''}, {today}", "",
            "Each block's shortest bench was run once on the extracted leaves (clamp, mux, amplifier, bias and level "
            f"shifter, as written by the sign-off run in {datasheet.relative(arguments.netlists)}) at the crossings of the specification's "
            "ranges, outside CI. The cases below name the kit's MOS section, the temperature (C), AVDD and DVDD (V), "
            "and the section of rsil, MIM and HBT. Every run has a 10 Tohm shunt from each node to ground "
            "(ngspice's rshunt), which lets the operating point converge at fs and -40 C.", "",
            ".. list-table::", "   :header-rows: 1", "", "   * - Case", "     - MOS", "     - Temperature",
            "     - AVDD", "     - DVDD", "     - Passives", *corners_text(), "",
            f"Figures of run {commit}, {today} (extracted leaves):", "", *table(found), "",
            "Misses of this run:", "", *miss_lines(found, misses), "",
            "A case that misses a limit, or meets it by a thin margin, is kept as a sign-off row at its own corner "
            "(benches op_crossings, ls_crossings, ls_mismatch, noise_crossings and stability_crossings in "
            "signoff/akeno.toml), and an unmet row stands in signoff/pending.", ""]
    Path(arguments.out).write_text("\n".join(text))
    print(f"crossings: {len(found)} runs, {len(misses)} with a miss or no figure; table in {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
