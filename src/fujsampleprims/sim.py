"""Run one bench deck at one corner with ngspice alone, outside signoff."""

import argparse
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import figures, kit

ROOT = Path(__file__).resolve().parents[2]
CONFIG = ROOT / "signoff" / "sample_hold.toml"
CELL = ROOT / "cells" / "sample_hold.spice"

LABELS = ("0p20", "0p28", "0p36", "0p40", "0p44", "0p52", "0p60", "0p68", "0p76", "0p84", "0p92", "1p00")

# figures each sign-off deck prints, with how often
EXPECTED = {
    "acquire": {"acq_ns": 12},
    "sweep": {"pedestal_mV": 12, "pedestal_spread_mV": 1, **{f"pedestal_{label}_mV": 1 for label in LABELS}},
    "noise": {"sampled_noise_uV": 12},
    "droop": {"droop_mV": 12},
    "study_pmos_leak": {"leak_nA_per_um": 4, "nmos_leak_nA_per_um": 1},
}

# start-up settings that signoff gives ngspice
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set num_threads=1"]

_ERROR = re.compile(
    r"^\s*(error|fatal)\b(?!\s*=)|\berror:|simulation\(s\) aborted|interrupted due to error|timestep too small"
    r"|no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open input file"
    r"|^\s*too (few|many) parameters for subcircuit|could not find (a valid )?model",
    re.IGNORECASE,
)


class SimError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"


def _settings(config):
    config = Path(config)
    if not config.is_file():
        raise SimError(f"no sign-off configuration {config}")
    settings = tomllib.loads(config.read_text())
    includes = settings.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        path = ROOT / include
        if not path.is_file():
            raise SimError(f"{config} includes {include}, which is missing")
        for key, value in tomllib.loads(path.read_text()).items():
            settings[key] = settings[key] + value if isinstance(value, list) and key in settings else value
    return settings


def corners(config=CONFIG):
    found = {}
    for entry in _settings(config).get("corner", []):
        corner = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                        entry.get("res", "typ"), entry.get("cap", "typ"))
        found[corner.name] = corner
    if not found:
        raise SimError(f"{config} names no corners")
    return found


def options(config=CONFIG):
    return _settings(config).get("spice", {}).get("options", "")


def corner_named(name, config=CONFIG):
    known = corners(config)
    if name not in known:
        raise SimError(f"unknown corner '{name}' (known: {', '.join(known)})")
    return known[name]


def _section(library, name):
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*\n(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not match:
        raise SimError(f"{library} has no section {name}")
    lines = []
    for line in match[1].splitlines():
        words = line.split()
        if words[:1] == [".include"]:
            included = words[1].strip("\"'")
            lines.append(f".include {library.parent / included}")
        elif line.startswith("."):
            lines.append(line)
    return lines


def model_lines(corner, folder):
    """The .lib line for a corner, and the text of any library written for it into folder."""
    try:
        library = kit.model_lib()
    except kit.KitError as error:
        raise SimError(str(error)) from None
    if not library.is_file():
        raise SimError(f"no model library {library}")
    text = "\n".join(_section(library, corner.process))
    if corner.res == "typ" and corner.cap == "typ":
        return f".lib {library} {corner.process}", None

    # The kit pairs its res and cap corners with tt transistors only, so we
    # rebuild the process section with the corner's own passive files.
    swaps = {
        "parameters_res_nom": f"parameters_res_{corner.res}",
        "parameters_cap_nom": f"parameters_cap_{corner.cap}",
        "res_typical__cap_typical": f"res_{corner.res}__cap_{corner.cap}",
    }
    for old, new in swaps.items():
        if old not in text:
            raise SimError(f"section {corner.process} of {library} has no {old} to replace")
        text = text.replace(old, new)
    for line in text.splitlines():
        if line.startswith(".include ") and not Path(line.split()[1]).is_file():
            raise SimError(f"corner {corner.name} needs {line.split()[1]}, which is missing")
    section = corner.name
    written = f"* {corner.process} models with res {corner.res} and cap {corner.cap}\n.lib {section}\n{text}\n.endl {section}\n"
    return f".lib {Path(folder).resolve() / 'models.lib.spice'} {section}", written


def prepare(deck, corner, cell, folder, params=None, config=CONFIG, models=True):
    """Write the run deck into folder and return its path. Without models, the kit is left out for stand-in cells."""
    deck, cell, folder = Path(deck), Path(cell), Path(folder)
    if not deck.is_file():
        raise SimError(f"no deck {deck}")
    if not cell.is_file():
        raise SimError(f"no cell netlist {cell}")
    folder.mkdir(parents=True, exist_ok=True)
    for stale in ("run.sp", "run.log", "models.lib.spice"):
        (folder / stale).unlink(missing_ok=True)

    lib_line, library = model_lines(corner, folder) if models else ("* no kit models", None)
    if library:
        (folder / "models.lib.spice").write_text(library)
    overrides = {"vdd": corner.vdd, **(params or {})}
    seen = {"lib": 0, "include": 0, **{name: 0 for name in overrides}}
    lines = deck.read_text().splitlines()
    out = lines[:1]
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            seen["lib"] += 1
            out += [lib_line, f".option seed=1 {options(config)}".rstrip(), f".temp {corner.temp:g}"]
            continue
        if keyword == ".include":
            seen["include"] += 1
            out.append(f".include {cell.resolve()}")
            continue
        param = re.fullmatch(r"\s*\.param\s+(\w+)\s*=\s*\S+\s*", line, re.IGNORECASE)
        if param and param[1] in overrides:
            seen[param[1]] += 1
            out.append(f".param {param[1]}={overrides[param[1]]}")
            continue
        out.append(line)
    for key, count in seen.items():
        what = {"lib": ".lib line", "include": ".include line"}.get(key, f".param {key} line")
        if count != 1:
            raise SimError(f"{deck} needs exactly one {what}, found {count}")

    run_deck = folder / "run.sp"
    run_deck.write_text("\n".join(out) + "\n")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    return run_deck


def run(deck, corner="tt", cell=CELL, folder=None, params=None, expect=None, config=CONFIG, models=True):
    """Simulate deck at a corner on a cell netlist and return its figures {name: [values]}."""
    deck = Path(deck)
    corner = corner_named(corner, config) if isinstance(corner, str) else corner
    folder = Path(folder) if folder else ROOT / "build" / "sim" / deck.stem / corner.name
    run_deck = prepare(deck, corner, cell, folder, params, config, models)

    environment = {**os.environ, "SPICE_USERINIT_DIR": str(folder.resolve())}
    try:
        done = subprocess.run(["ngspice", "-b", run_deck.name], cwd=folder, env=environment,
                              capture_output=True, text=True, errors="replace")
    except FileNotFoundError:
        raise SimError("ngspice is not on PATH") from None
    log = folder / "run.log"
    log.write_text(done.stdout + done.stderr)

    if done.returncode != 0:
        raise SimError(f"ngspice exited with code {done.returncode} in {folder} (see {log})")
    errors = [line.strip() for line in (done.stdout + "\n" + done.stderr).splitlines() if _ERROR.search(line)]
    if errors:
        raise SimError(f"ngspice reported '{errors[0]}' in {folder} (see {log})")

    expect = EXPECTED.get(deck.stem, {}) if expect is None else expect
    try:
        found = figures.parse(done.stdout, str(log))
        for name, count in expect.items():
            figures.require(found, [name], count)
    except figures.FigureError as error:
        raise SimError(f"{error} in {folder}") from None
    if not found:
        raise SimError(f"the deck printed no figures in {folder}")
    return found


def _parameter(text):
    name, _, value = text.partition("=")
    try:
        number = float(value)
    except ValueError:
        number = None
    if not re.fullmatch(r"\w+", name.strip()) or number is None:
        raise argparse.ArgumentTypeError(f"'{text}' is not NAME=NUMBER")
    return name.strip(), number


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.sim")
    parser.add_argument("deck", help="bench deck, benches/NAME.sp")
    parser.add_argument("--corner", default="tt", help="tt, ss_cold, ss_hot, ff_cold or ff_hot")
    parser.add_argument("--cell", default=str(CELL), help="netlist of the sample_hold subcircuit")
    parser.add_argument("--folder", help="run folder (default build/sim/DECK/CORNER)")
    parser.add_argument("--param", action="append", type=_parameter, default=[], help="NAME=NUMBER for a .param of the deck")
    parser.add_argument("--no-models", action="store_true", help="leave the kit out, for a cell of ideal elements")
    args = parser.parse_args(argv)
    try:
        found = run(args.deck, args.corner, args.cell, args.folder, dict(args.param), models=not args.no_models)
    except (SimError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, values in found.items():
        for value in values:
            print(f"{name} = {value:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
