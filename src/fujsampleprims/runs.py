"""Design-time bench runs through signoff sim, and readers of the files that they leave."""

import csv
import math
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from . import figures

ROOT = Path(__file__).resolve().parents[2]
HEADER = ["row", "where", "value", "unit", "netlist"]


class RunError(Exception):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


def _setting(name, values):
    if isinstance(values, (list, tuple)):
        values = ",".join(str(value) for value in values)
    return f"{name}={values}"


_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
_JUDGED = re.compile(r"^row \S+, (met|missed) on the (?:schematic|layout|extracted netlist)\b")
_SUMMARY = re.compile(rf"^\S+ [^:]*: \w+={_NUMBER}(?:\.\.{_NUMBER})?(?:, \w+={_NUMBER}(?:\.\.{_NUMBER})?)*$")


def only_missed(output):
    """True when signoff sim's output holds missed rows and nothing else that went wrong.

    signoff sim also exits with code 1 when a row misses its limit. Such a run is whole, so a study
    may read it. Every line must be a figure summary, a met or missed row or the closing line; any
    other line (an ngspice error, a row not measured) means that a run failed.
    """
    missed = False
    for line in output.splitlines():
        line = line.strip()
        if not line or line.startswith("Not a sign-off."):
            continue
        judged = _JUDGED.match(line)
        if judged:
            missed = missed or judged.group(1) == "missed"
            continue
        if not _SUMMARY.match(line):
            return False
    return missed


def simulate(config, benches, folder, corners=None, schematic=True, samples=0, defines=None, at=None, misses=False,
             jobs=1):
    """Run benches of a configuration with `signoff sim` on jobs cores (one by default), and return the run folder.

    at maps a deck parameter (or vdd, temp) to one value or a list to sweep. With misses, a run
    whose only fault is a row that misses its limit is returned like a clean one.
    """
    if shutil.which("signoff") is None:
        raise RunError("signoff is not on PATH")
    folder = Path(folder).resolve()
    benches = [benches] if isinstance(benches, str) else list(benches)
    command = ["signoff", "sim", str(config), *benches, "--samples", str(samples), "-j", str(jobs), "--out", str(folder)]
    if schematic:
        command.append("--schematic")
    if corners:
        command += ["--corner", corners if isinstance(corners, str) else ",".join(corners)]
    for name, value in (defines or {}).items():
        command += ["-D", f"{name}={value}"]
    for name, values in (at or {}).items():
        command += ["--at", _setting(name, values)]

    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, errors="replace")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.out").write_text(done.stdout + done.stderr)
    if done.returncode == 1 and misses and only_missed(done.stdout + done.stderr):
        return folder
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().splitlines() or ["no output"]
        raise RunError(f"signoff sim {' '.join(benches)} exited with code {done.returncode}: {lines[-1]}")
    return folder


def values(folder):
    """Every line of spec/values.csv in a run folder, in the order written."""
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"no {path}")
    with path.open(newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != HEADER:
        raise RunError(f"{path}: the first line is not {','.join(HEADER)}")

    found = []
    for number, fields in enumerate(lines[1:], 2):
        if len(fields) != len(HEADER):
            raise RunError(f"{path} line {number}: {len(fields)} fields, not {len(HEADER)}")
        try:
            value = float(fields[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RunError(f"{path} line {number}: {fields[0]} has no readable number: {fields[2]!r}")
        found.append(Value(fields[0], fields[1], value, fields[3], fields[4]))
    return found


def row(found, name, where=None):
    """Values of one row in the order written, at one place where where is given."""
    picked = [item.value for item in found if item.row == name and (where is None or item.where == where)]
    if not picked:
        place = f" at {where}" if where else ""
        raise RunError(f"row {name} has no value{place}")
    return picked


def _extreme(found, name, pick):
    picked = [item for item in found if item.row == name]
    if not picked:
        raise RunError(f"row {name} has no value")
    best = pick(picked, key=lambda item: item.value)
    return best.value, best.where


def greatest(found, name):
    """(value, where) of the largest value of a row."""
    return _extreme(found, name, max)


def least(found, name):
    """(value, where) of the smallest value of a row."""
    return _extreme(found, name, min)


def log_figures(folder, bench, where, expect=None):
    """Figures that one run printed in its log, {name: [values]}, for figures that no row names.

    where is the run's place as signoff prints it ("tt" or "tt skew=200p"), and expect maps
    each figure that must be there to the number of times it must be printed.
    """
    log = Path(folder) / "spec" / bench / where.replace(" ", "_").replace("=", "_") / "run.log"
    if not log.is_file():
        raise RunError(f"no {log}")
    try:
        found = figures.parse(log.read_text(errors="replace"), str(log))
        for name, count in (expect or {}).items():
            figures.require(found, [name], count)
    except figures.FigureError as error:
        raise RunError(str(error)) from None
    if not found:
        raise RunError(f"{log} holds no figure")
    return found
