"""ngspice runs outside sign-off: the kit's models at one of the locked corners."""
import os
import re
import subprocess
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "akeno.limits.toml"
MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"
STDCELLS = MODELS.parent.parent / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


class SpiceError(RuntimeError):
    pass


def corners():
    """The locked corners, by name."""
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(corner, mismatch=False):
    """Model sections, temperature and supply parameters of one corner."""
    entry = corners()[corner] if isinstance(corner, str) else corner
    process, end = entry["process"], "_mismatch" if mismatch else ""
    passive = {part: entry.get(part, "typ") for part in ("res", "cap", "hbt")}
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{passive['res']}{end}",
                "CAP": f"cap_{passive['cap']}{end}", "HBT": f"hbt_{passive['hbt']}{end}",
                "DIO": f"dio_{process if process in ('ss', 'ff') else 'tt'}"}
    folder = MODELS / "models"
    lines = [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
    lines += [f".temp {entry['temp']}", f".param vdd={entry['vdd']}"]
    lines += [f".param {name}={value}" for name, value in entry.get("params", {}).items()]
    return "\n".join(lines) + "\n"


def spiceinit(extra=(), kit=True):
    """ngspice's start file: the kit's compiled models unless kit is False, then those in extra."""
    osdi = (sorted((MODELS / "osdi").glob("*.osdi")) if kit else []) + [Path(path).resolve() for path in extra]
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"] + [f"osdi {path}" for path in osdi]
    return "\n".join(lines) + "\n"


def run(deck, folder, name="run", timeout=1800, osdi=(), kit=True):
    """Run one deck in batch mode in its own folder and return the log text; kit=False leaves the
    kit's compiled models out, for decks of the behavioural model alone."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(osdi, kit))
    (folder / f"{name}.sp").write_text(deck)
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, capture_output=True,
                          text=True, timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^(Error|.*fatal)", log):
        raise SpiceError(f"ngspice failed in {folder / name}.sp:\n" + "\n".join(log.splitlines()[-15:]))
    return log


def values(log):
    """Every 'name = number' line that ngspice printed."""
    found = {}
    for name, number in re.findall(r"(?m)^\s*(\w+)\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)", log, re.I):
        if name.lower() != "stack":
            found[name.lower()] = float(number)
    return found


def inline(path, seen=()):
    """A deck or cell file with the project's own includes read in, as sign-off reads them."""
    path = Path(path).resolve()
    lines = []
    for line in re.sub(r"\$ROOT\b|\$\{ROOT\}", str(ROOT), path.read_text()).split("\n"):
        match = re.match(r"""(?i)\.include\s+['"]?([^'"\s]+)""", line)
        if not match:
            lines.append(line)
            continue
        name = os.path.expandvars(match[1])
        found = next((base / name for base in (path.parent, ROOT) if (base / name).exists()), None)
        if found is None:
            raise SpiceError(f"{path}: no file {name} to include")
        if found.resolve() not in seen:
            lines += inline(found, (*seen, path)).split("\n")
    return "\n".join(lines)


def prepare(deck_path, corner):
    """A bench deck as sign-off would run it: project includes read in, kit cells and models added."""
    text = inline(deck_path)
    extra = f".include {STDCELLS}\n" if re.search(r"(?im)^x.*\ssg13g2_\w+", text) else ""
    body = re.sub(r"(?im)^\.end\s*$", "", text).rstrip("\n")
    return f"{body}\n{extra}{header(corner)}.end\n"


def main():
    import argparse
    parser = argparse.ArgumentParser(description="run one bench deck at one corner, outside sign-off")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--folder", help="run folder (default build/sim/DECK/CORNER)")
    arguments = parser.parse_args()
    folder = arguments.folder or ROOT / "build" / "sim" / Path(arguments.deck).stem / arguments.corner
    log = run(prepare(arguments.deck, arguments.corner), folder, Path(arguments.deck).stem)
    for name, number in values(log).items():
        print(f"{name} = {number:.6g}")


if __name__ == "__main__":
    main()
