"""Datasheets of the samplers, from a sign-off run's report.json and run folder."""

import argparse
import csv
import itertools
import json
import math
import os
import re
import shlex
import sys
from dataclasses import dataclass, field
from pathlib import Path

from . import rowtable, runs
from .runs import ROOT
from .sizing.study import SizingError, read_chain

GENERATOR = "fujsampleprims.datasheet"
SOURCE_TABLE = "data/source_pedestal.csv"
LINEARITY_TABLE = "data/linearity.csv"
PENDING = "signoff/pending"
SOURCE_HEADER = ["cell", "corner", "source_ohm", "source_fF", "pedestal_mV"]
LINEARITY_NEEDS = ["cell", "corner", "sfdr_dB", "thd_dB"]
COLUMNS = {
    "corner": "Corner", "sfdr_dB": "SFDR (dB)", "thd_dB": "THD (dB)", "gain": "Gain", "phase_deg": "Phase (degrees)",
    "spur_harmonic": "Largest spur (harmonic)", "input_MHz": "Input (MHz)", "samples": "Samples",
}

# the rows and figures that sections read
TRACK_ROW = "acquisition"
DROOP_ROW = "droop"
LONGTRACK_FIGURE = re.compile(r"longtrack\.step_error_(\d+(?:\.\d+)?)(ns|us)_mV")
PEDESTAL_AT = re.compile(r"pedestal_(\d)p(\d\d)_mV")
ACQUIRE_LEVELS = re.compile(r"(?m)^\s*foreach\s+level\s+(.+)$")
PER_INPUT = re.compile(r"_\dp\d\d$")
# below these a source is ideal and in has no capacitance of its own (the study's 1 mohm and 1 aF)
IDEAL_OHM = 1.0
NO_LOAD_FF = 0.01
# The study's one input. Its ideal-source pedestal must match the run's sweep there within
# SOURCE_AGREEMENT_MV, so that a table left from an older cell is refused.
STUDY_INPUT_V = 0.5
SOURCE_AGREEMENT_MV = 0.1


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    title: str
    summary: str
    pins: dict
    static_gates: bool
    # said after the source table, and beside each of its rows on the side-by-side page
    source_note: str = ""
    source_caveat: str = ""
    # the pending key of a row of another block that judges this cell behind its real source
    behind_source_row: str = ""


@dataclass(frozen=True)
class Inputs:
    """The files beside the run that sections read."""
    source: str = SOURCE_TABLE
    linearity: str = LINEARITY_TABLE
    pending: str = PENDING
    plots: str = "doc/plots"
    picture: str = ""


_IN = ("input", "signal, 0.2 V to 1.0 V")
_OUT = ("output", "hold node, the top plate of the hold capacitor")
_CLK = ("input", "high tracks and low holds, 0 V to vdd")
_CLKB = ("input", "complement of clk, supplied from outside (the cell has no inverter)")
_VSS = ("supply", "substrate, P-tap guard ring and bottom plate of the hold capacitor")

CELLS = {
    "sample_hold": Cell(
        "sample_hold, transmission-gate sample-and-hold",
        "The cell samples in onto a MIM hold capacitor through a transmission gate, an nfet_01v8_lvt "
        "on clk and a pfet_01v8_lvt on clkb, with a dummy of each on the opposite phase to take back "
        "channel charge. It tracks while clk is high and holds while clk is low. Both devices are "
        "only weakly on in the middle of the range at the slow cold corner, so acquisition there "
        "is far outside the 5 ns track window, and the bootstrapped cell sample_hold_boot is the "
        "sampler that meets the table.",
        {"in": _IN, "out": _OUT, "clk": _CLK, "clkb": _CLKB,
         "vdd": ("supply", "1.2 V, n-well of the PMOS devices and the N-well guard ring"), "vss": _VSS},
        static_gates=True,
        source_note="At 0.5 V the two devices' charges cancel. Away from it the pedestal grows with the "
                    "source's resistance, and behind the front end's follower it misses the 4 mV row at "
                    "the upper inputs.",
        source_caveat="(0.5 V only, where the two devices' charges cancel)",
    ),
    "sample_hold_boot": Cell(
        "sample_hold_boot, bootstrapped sample-and-hold",
        "The cell samples in onto a MIM hold capacitor through one nfet_01v8_lvt whose gate is lifted "
        "to about in plus vdd while clk is high, so that its on-resistance hardly depends on the "
        "input. A boost capacitor is charged to vdd in hold and placed between in and the switch "
        "gate in track. An NMOS and a PMOS dummy on clkb take back channel charge at the hold edge. "
        "The boost capacitor's bottom plate is reset only once the switch gate has fallen, so the hold "
        "edge draws no charge from in. Besides the native nfet_03v3_nvt that passes the gate's level to "
        "that release, only 1.8 V devices are used, and the device-stress rows hold every device within "
        "1.8 V.",
        {"in": _IN, "out": _OUT, "clk": _CLK,
         "clkb": ("input", "complement of clk, supplied from outside, drives the dummies and the "
                  "bootstrap's reset devices"),
         "vdd": ("supply", "1.2 V, charges the boost capacitor in hold, n-well of the PMOS dummy, "
                 "control_up and release_up"), "vss": _VSS},
        static_gates=False,
        behind_source_row="cap_frontend:spec:held_offset",
    ),
}


# reading

@dataclass
class Config:
    path: Path
    cell: str
    ports: list
    corners: list
    specs: dict
    limits: list
    locked: list


def read_config(path):
    try:
        tables = read_chain(path)
    except SizingError as error:
        raise DatasheetError(str(error)) from None
    cells = [cell for table in tables for cell in table.get("cell", [])]
    if len(cells) != 1:
        raise DatasheetError(f"{path}: a datasheet is for one cell, and the configuration has {len(cells)}")
    corners = [corner for table in tables for corner in table.get("corner", [])]
    if not corners:
        raise DatasheetError(f"{path}: no [[corner]] in the configuration or its includes")
    try:
        specs = {spec["name"]: spec for table in tables for spec in table.get("spec", [])}
    except KeyError as error:
        raise DatasheetError(f"{path}: {error}") from None
    try:
        limits = rowtable.limits(path)
    except rowtable.TableError as error:
        raise DatasheetError(str(error)) from None
    locked = [spec["name"] for spec in tables[0].get("spec", [])] if len(tables) > 1 else []
    return Config(Path(path), cells[0]["name"], cells[0].get("ports", "").split(), corners, specs, limits, locked)


@dataclass
class Run:
    folder: Path
    name: str
    report: dict
    values: list
    items: dict = field(default_factory=dict)


def read_run(folder, name):
    folder = Path(folder)
    path = folder / "report.json"
    if not path.is_file():
        raise DatasheetError(f"{path} not found: a datasheet is written from the run folder of a finished signoff run")
    try:
        report = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise DatasheetError(f"{path}: not a readable report ({error})") from None
    if not isinstance(report, dict) or not isinstance(report.get("checks"), dict) or "verdict" not in report:
        raise DatasheetError(f"{path}: no verdict or checks in the report")
    if "spec" not in report["checks"]:
        raise DatasheetError(f"{path}: the run has no spec check")
    try:
        found = runs.values(folder)
    except runs.RunError as error:
        raise DatasheetError(str(error)) from None
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    return Run(folder, name, report, found, items)


def _full(path):
    return Path(path) if Path(path).is_absolute() else ROOT / path


def read_pending(path=PENDING):
    """{key: reason} of a pending list."""
    full = _full(path)
    try:
        text = full.read_text()
    except OSError as error:
        raise DatasheetError(f"{full}: cannot read ({error.strerror})") from None
    found = {}
    for line in text.splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        found[key] = reason.strip()
    return found


def _commented(path):
    """(comment lines at the top, csv rows below them) of a data file."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path} not found")
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"{path}: cannot read ({error})") from None
    head = list(itertools.takewhile(lambda line: line.startswith("#"), lines))
    if not head:
        raise DatasheetError(f"{path}: the first line must name the generator and the runs")
    rows = list(csv.reader(lines[len(head):]))
    if not rows:
        raise DatasheetError(f"{path}: no header line")
    return [line.lstrip("# ").strip() for line in head], rows


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        value = math.nan
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    return value


def _table(path, needs):
    """(comment, [{column: text}]) of a data file whose header holds every column in needs."""
    head, rows = _commented(path)
    header = rows[0]
    missing = [name for name in needs if name not in header]
    if missing:
        raise DatasheetError(f"{path}: the header lacks {', '.join(missing)}")
    found = []
    for number, fields in enumerate(rows[1:], len(head) + 2):
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(header)}")
        found.append(dict(zip(header, fields)))
    return " ".join(head), found


# figures

_SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6}


def si(value):
    """A deck parameter as a float: 1.14, "50p", "2.5n"."""
    if isinstance(value, (int, float)) and not isinstance(value, bool):
        return float(value)
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)", str(value).strip(), re.I)
    if not match:
        raise DatasheetError(f"{value!r} is not a number with an SI prefix")
    return float(match[1]) * _SCALE[match[2].lower()]


def settings(spec, name):
    """The values that a row's at gives to one parameter, as floats; [] where it sets none."""
    value = spec.get("at", {}).get(name)
    if value is None:
        return []
    return [si(item) for item in (value if isinstance(value, list) else [value])]


def combinations(spec):
    """Every combination of a row's at settings, as dicts of floats."""
    at = spec.get("at", {})
    names = list(at)
    lists = [[si(item) for item in (at[name] if isinstance(at[name], list) else [at[name]])] for name in names]
    return [dict(zip(names, values)) for values in itertools.product(*lists)]


def _limit(config, name):
    for limit in config.limits:
        if limit.name == name:
            return limit
    raise DatasheetError(f"{config.path} has no row {name}")


def worst(config, run, name):
    """The worst value of a row in a run; a row without a value stops the datasheet."""
    picked = rowtable.worst_of(_limit(config, name), run.values)
    if picked is None:
        raise DatasheetError(f"row {name} has no value in {run.folder / 'spec' / 'values.csv'}")
    return picked


def state(config, run, name):
    """met, missed, open (pending), stretch, error, or not judged, as the run's report gives it."""
    if _limit(config, name).stretch:
        return "stretch"
    item = run.items.get(name)
    if item is None:
        return "not judged"
    if "pending" in item:
        return "open, out of reach" if item.get("may_stand") else "open"
    return {"pass": "met", "fail": "missed", "error": "error"}.get(item["status"], item["status"])


def shown_state(config, run, name):
    """state, with a stretch row said to be met or missed."""
    current = state(config, run, name)
    if current == "stretch":
        return "stretch row met" if worst(config, run, name).relative >= 0 else "stretch row missed"
    return current


def described(config, run, name):
    """A row's worst figure with its unit and place, and its margin."""
    picked = worst(config, run, name)
    unit = _limit(config, name).unit
    return f"{picked.value:.4g} {unit} at {picked.where} ({picked.relative:+.3f})".replace("  ", " ")


def judged(config, run, names):
    """One cell of text: met, or each row that is not met with its figure."""
    if not names:
        raise DatasheetError(f"{config.path}: no row judges this")
    left = []
    for name in names:
        if state(config, run, name) == "not judged":
            raise DatasheetError(f"row {name} was not judged in {run.folder}")
        worst(config, run, name)
        current = shown_state(config, run, name)
        if current not in ("met", "stretch row met"):
            left.append(f"{name} {current}, {described(config, run, name)}")
    return "met" if not left else "; ".join(left)


def _time(seconds):
    if abs(seconds) < 1e-9:
        return f"{seconds * 1e12:g} ps"
    if abs(seconds) < 1e-6:
        return f"{seconds * 1e9:g} ns"
    return f"{seconds * 1e6:g} us"


def _rate(hertz):
    return f"{hertz / 1e6:.3g} MS/s"


@dataclass
class Phase:
    """A judged phase length, its rows and the clock rate that follows."""
    seconds: float
    rows: list
    verdict: str
    rate: float
    supplies: tuple = ()


def track_window(config):
    limit = _limit(config, TRACK_ROW)
    if limit.high is None or limit.unit != "ns":
        raise DatasheetError(f"{config.path}: row {TRACK_ROW} has no upper limit in ns")
    return limit.high * 1e-9


def shortest_hold(config, run):
    """The shortest hold phase whose rows are all met, from the rows with at = {hold = ...}."""
    phases = {}
    for name, spec in config.specs.items():
        supplies = tuple(settings(spec, "vdd"))
        for value in settings(spec, "hold"):
            phases.setdefault((value, supplies), []).append(name)
    if not phases:
        raise DatasheetError(f"{config.path} has no row with at = {{hold = ...}}, "
                             "so the shortest hold phase is not judged")
    track = track_window(config)
    return [Phase(hold, names, judged(config, run, names), 1 / (track + hold), supplies)
            for (hold, supplies), names in sorted(phases.items())]


def _nominal_met(phases):
    """Phases at the corners' own supply whose rows are all met, shortest first."""
    return [phase for phase in phases if not phase.supplies and phase.verdict == "met"]


def _supply(phase):
    return ", ".join(f"{vdd:g} V" for vdd in phase.supplies) if phase.supplies else "the corners'"


def longest_track(config, run):
    """The long-track phase judged by the rows on the longtrack figure, or None where there are none."""
    phases = {}
    for limit in config.limits:
        match = LONGTRACK_FIGURE.fullmatch(limit.figure)
        if match:
            seconds = float(match[1]) * (1e-9 if match[2] == "ns" else 1e-6)
            phases.setdefault(seconds, []).append(limit.name)
    if not phases:
        return None
    return [Phase(seconds, names, judged(config, run, names), 1 / (2 * seconds))
            for seconds, names in sorted(phases.items())]


def row_supplies(config):
    """The supplies that rows set with at = {vdd = ...}."""
    return sorted({value for spec in config.specs.values() for value in settings(spec, "vdd")})


def source_pedestal(cell, path=SOURCE_TABLE):
    """(comment, {corner: {(ohm, fF): mV}}) of a cell from the source-resistance table."""
    comment, rows = _table(_full(path), SOURCE_HEADER)
    comment = comment.split("runs: ", 1)[-1]
    found = {}
    for row in rows:
        if row["cell"] != cell:
            continue
        key = (_number(row["source_ohm"], path), _number(row["source_fF"], path))
        found.setdefault(row["corner"], {})[key] = _number(row["pedestal_mV"], path)
    if not found:
        raise DatasheetError(f"{path} has no line for {cell}")
    return comment, found


def linearity(cell, path=LINEARITY_TABLE):
    """(comment, header, [{column: text}]) of a cell from the dynamic-linearity table."""
    full = _full(path)
    if not full.is_file():
        raise DatasheetError(f"{path} not found: SFDR and THD come from the linearity runs, which write that table")
    comment, rows = _table(full, LINEARITY_NEEDS)
    picked = [row for row in rows if row["cell"] == cell]
    if not picked:
        raise DatasheetError(f"{path} has no line for {cell}")
    for row in picked:
        for name in LINEARITY_NEEDS[2:]:
            _number(row[name], f"{path}, {cell} at {row['corner']}, {name}")
    return comment, [name for name in picked[0] if name != "cell"], picked


def sweep_of(run, corner):
    """{input V: pedestal mV} that the sweep printed at one corner."""
    try:
        found = runs.log_figures(run.folder, "sweep", corner)
    except runs.RunError as error:
        raise DatasheetError(str(error)) from None
    picked = {}
    for name, values in found.items():
        match = PEDESTAL_AT.fullmatch(name)
        if match:
            if len(values) != 1:
                raise DatasheetError(f"sweep at {corner}: {name} printed {len(values)} times, not once")
            picked[int(match[1]) + int(match[2]) / 100] = values[0]
    if len(picked) < 2:
        raise DatasheetError(f"sweep at {corner} printed no pedestal_XpYY_mV figures")
    return dict(sorted(picked.items()))


def acquire_of(run, corner):
    """{input V: (acq_ns, settled)} at one corner; the inputs come from the run's own deck."""
    deck = run.folder / "spec" / "acquire" / corner / "run.sp"
    try:
        text = deck.read_text()
    except OSError:
        raise DatasheetError(f"no {deck}") from None
    match = ACQUIRE_LEVELS.search(text)
    if not match:
        raise DatasheetError(f"{deck}: no 'foreach level' line names the inputs")
    levels = [_number(word, deck) for word in match[1].split()]
    try:
        found = runs.log_figures(run.folder, "acquire", corner, {"acq_ns": len(levels)})
    except runs.RunError as error:
        raise DatasheetError(str(error)) from None
    # a case still outside 1 mV at the end of the deck prints 199 and its residual
    unsettled = len(found.get("acq_residual_mV", []))
    settled = [value < 199 for value in found["acq_ns"]]
    if settled.count(False) != unsettled:
        raise DatasheetError(f"acquire at {corner}: {settled.count(False)} inputs read 199 ns, "
                             f"but {unsettled} residuals were printed")
    return dict(sorted(zip(levels, zip(found["acq_ns"], settled))))


def base_corners(config):
    return [corner["name"] for corner in config.corners]


# plots

def _plot(path, title, ylabel, series, limits, log, comment):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(7, 4), dpi=110)
    for label, points, open_points in series:
        xs = list(points)
        line, = axes.plot(xs, [points[x] for x in xs], marker="o", markersize=3, label=label)
        if open_points:
            axes.plot(open_points, [points[x] for x in open_points], linestyle="none", marker="o",
                      markersize=8, markerfacecolor="none", color=line.get_color())
    for limit in limits:
        axes.axhline(limit, color="tab:red", linestyle="--", linewidth=0.8)
    if log:
        axes.set_yscale("log")
    axes.set_xlabel("input (V)")
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=10)
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    figure.savefig(partial, format="png", metadata={"Software": None, "Comment": comment})
    plt.close(figure)
    os.replace(partial, path)


def plots(config, run, folder):
    """Write the pedestal and acquisition plots at the base corners; their paths."""
    corners = base_corners(config)
    pedestal = {corner: sweep_of(run, corner) for corner in corners}
    acquired = {corner: acquire_of(run, corner) for corner in corners}
    folder = Path(folder)
    comment = f"Generated by {GENERATOR} from {run.folder}, {run.name}"
    made = (folder / f"datasheet_{config.cell}_pedestal.png", folder / f"datasheet_{config.cell}_acquisition.png")

    band = _limit(config, "pedestal")
    _plot(made[0], f"{config.cell}: pedestal against input", "pedestal (mV)",
          [(corner, values, []) for corner, values in pedestal.items()],
          [bound for bound in (band.low, band.high) if bound is not None], False, comment)
    window = track_window(config) * 1e9
    longest = max(value for values in acquired.values() for value, _ in values.values())
    unsettled = any(not settled for values in acquired.values() for _, settled in values.values())
    _plot(made[1], f"{config.cell}: acquisition from 0 V against input" + " (open circles: not settled)" * unsettled,
          "acquisition (ns)",
          [(corner, {level: value for level, (value, _) in values.items()},
            [level for level, (_, settled) in values.items() if not settled]) for corner, values in acquired.items()],
          [window], longest > 4 * window, comment)
    return made


# page text

def _heading(text, mark="-"):
    return [text, mark * len(text), ""]


def _literal(name):
    return f"``{name}``"


def _relative(path, page):
    return Path(os.path.relpath(Path(path).resolve(), Path(page).resolve().parent)).as_posix()


class Page:
    """Lines of a page, with the sections that could not be filled where partial ones are allowed."""

    def __init__(self, partial):
        self.partial = partial
        self.lines = []
        self.missing = []

    def section(self, title, make, *args):
        try:
            body = make(*args)
        except DatasheetError as error:
            if not self.partial:
                raise DatasheetError(f"section {title}: {error}") from None
            self.missing.append(f"{title}: {error}")
            body = [f"Not filled yet: {error}.", ""]
        self.lines += _heading(title) + body


def pins_section(config):
    cell = CELLS[config.cell]
    if list(cell.pins) != config.ports:
        raise DatasheetError(f"{config.path} gives the ports {' '.join(config.ports)}, "
                             f"and the datasheet knows {' '.join(cell.pins)}")
    return ["The ports are in the order of the subcircuit.", ""] + rowtable.list_table(
        ["Pin", "Direction", "Function"], [[_literal(name), *cell.pins[name]] for name in config.ports])


def conditions_section(config, run, inputs):
    rows = [[corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C",
             corner.get("res", "typical")] for corner in config.corners]
    temps = [corner["temp"] for corner in config.corners]
    nominal = sorted({float(corner["vdd"]) for corner in config.corners})
    extra = row_supplies(config)
    samples = sorted({spec["samples"] for spec in config.specs.values() if spec.get("samples")})
    mismatch = (f", and the mismatch rows over {' or '.join(str(count) for count in samples)} fixed-seed samples"
                if samples else "")
    lines = [f"The corners run at vdd = {' V and '.join(f'{value:g}' for value in nominal)} V from "
             f"{min(temps):g} C to {max(temps):g} C. The rows are judged on the extracted netlist at the "
             f"{_count(len(rows))} corners below{mismatch}.", ""]
    lines += rowtable.list_table(["Corner", "Process", "vdd", "Temperature", "Resistors and capacitors"], rows)
    if extra:
        names = [name for name, spec in config.specs.items() if settings(spec, "vdd")]
        values = " V and ".join(f"{value:g}" for value in extra)
        lines += [f"The supply ends are judged by own rows at every corner with vdd = {values} V: "
                  f"{', '.join(_literal(name) for name in names)}.", ""]
    else:
        pending = read_pending(inputs.pending)
        reason = pending.get("plan:corner-crossings")
        if reason is None:
            raise DatasheetError("no row judges a supply other than the corners', "
                                 "and signoff/pending has no plan:corner-crossings")
        lines += ["No row of this cell judges a supply other than the corners' 1.2 V on the extracted cell, "
                  f"so the range 1.14 V to 1.26 V is not shown for it ({_literal('plan:corner-crossings')} in "
                  "signoff/pending).", ""]
    return lines


def clock_section(config, run):
    skew = sorted({value for spec in config.specs.values() for value in settings(spec, "skew")})
    pairs = [(combo.get("edge_clk"), combo.get("edge_clkb")) for spec in config.specs.values()
             if "edge_clk" in spec.get("at", {}) or "edge_clkb" in spec.get("at", {}) for combo in combinations(spec)]
    if not skew or not pairs or any(None in pair for pair in pairs):
        raise DatasheetError(f"{config.path}: the skew and edge rows give no window "
                             "(at = {skew}, at = {edge_clk, edge_clkb})")
    edges = sorted({edge for pair in pairs for edge in pair})
    difference = max(abs(clk - clkb) for clk, clkb in pairs)
    skew_rows = [name for name, spec in config.specs.items() if settings(spec, "skew")]
    edge_rows = [name for name, spec in config.specs.items() if {"edge_clk", "edge_clkb"} & set(spec.get("at", {}))]
    track_rows = [limit.name for limit in config.limits if limit.figure == _limit(config, TRACK_ROW).figure
                  and not {"edge_clk", "edge_clkb"} & set(config.specs[limit.name].get("at", {}))]
    window = track_window(config)

    rows = [
        ["Track phase (clk high)", f"at least {_time(window)}", ", ".join(track_rows), judged(config, run, track_rows)],
        ["clkb's hold edge against clk's, at the 50 % points",
         f"from {_time(-skew[0])} before to {_time(skew[-1])} after" if skew[0] < 0
         else f"{_time(skew[0])} to {_time(skew[-1])} after",
         ", ".join(skew_rows), judged(config, run, skew_rows)],
        ["Edge time of clk and of clkb, 0 to vdd", f"{_time(edges[0])} to {_time(edges[-1])}",
         ", ".join(edge_rows), judged(config, run, edge_rows)],
        ["Difference of clk's and clkb's edge times", f"at most {_time(difference)}", "the same rows", "as above"],
    ]
    lines = ["clk and clkb come from outside the cell, so they must meet the windows below. Own rows "
             "judge the cell at the ends of each window at every corner. A state other than met gives "
             "each row that is not met with its worst value, where it is and its margin.", ""]
    lines += rowtable.list_table(["Requirement", "Window", "Rows", "State"], rows, [24, 18, 30, 28])
    return lines


def _phase_row(phase):
    return [_time(phase.seconds), _rate(phase.rate), ", ".join(phase.rows), phase.verdict]


def hold_section(config, run):
    window = track_window(config)
    lines = []
    holds = shortest_hold(config, run)
    met = _nominal_met(holds)
    lines += [f"Back-to-back samples, with the input jumping across the whole range between them, are "
              f"judged at each hold phase and supply below with the {_time(window)} track window.", ""]
    lines += rowtable.list_table(["Hold phase", "Supply", "Clock rate", "Rows", "State"],
                         [_phase_row(phase)[:1] + [_supply(phase)] + _phase_row(phase)[1:] for phase in holds])
    if met:
        lines += [f"The shortest hold phase judged with every row met is {_time(met[0].seconds)}, so the highest "
                  f"clock rate is {_rate(met[0].rate)} (a period of {_time(window + met[0].seconds)}) at the corners' "
                  "supply. Where a row at another supply above is open, that rate does not hold there.", ""]
    else:
        lines += ["No hold phase has all its rows met, so no highest clock rate is stated yet.", ""]
    return lines


def track_section(config, run, inputs):
    cell = CELLS[config.cell]
    lines = []
    tracks = longest_track(config, run)
    droop = worst(config, run, DROOP_ROW)
    droop_limit = _limit(config, DROOP_ROW)
    droop_key = read_pending(inputs.pending).get("plan:droop")
    droop_text = (f"The stretch row {_literal(DROOP_ROW)} reads {droop.value:.4g} {droop_limit.unit} at "
                  f"{droop.where} against {droop_limit.text()} over 100 ns of hold while the input moves "
                  "to the far end of the range")
    droop_text += f" ({_literal('plan:droop')} in signoff/pending)." if droop_key and droop.relative < 0 else "."
    if tracks is None:
        if not cell.static_gates:
            raise DatasheetError(f"{config.path} has no row on the longtrack figure, "
                                 f"and {config.cell}'s switch gate floats in track")
        lines += [f"{config.cell} drives its gates straight from clk and clkb, so nothing in it decays "
                  "during a long track phase and it has no lowest clock rate of its own. A long hold "
                  f"phase is bounded by droop instead. {droop_text}", ""]
        return lines
    met = [phase for phase in tracks if phase.verdict == "met"]
    lines += ["The boosted gate floats while the cell tracks and leaks down at the hot fast corner, so "
              "the track phase has an upper end. The long-track rows step the input by 10 mV late in "
              "the phase and hold out within 1 mV of in 20 ns later.", ""]
    lines += rowtable.list_table(["Track phase", "Clock rate at half duty", "Rows", "State"],
                         [_phase_row(phase) for phase in tracks])
    if met:
        lines += [f"The longest track phase judged is {_time(met[-1].seconds)}, so the lowest clock rate "
                  f"at half duty is {_rate(met[-1].rate)}.", ""]
    else:
        lines += ["No long-track phase has all its rows met, so no lowest clock rate is stated yet.", ""]
    lines += [f"A long hold phase is bounded by droop. {droop_text}", ""]
    return lines


def _count(number):
    words = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten"]
    return words[number] if number < len(words) else str(number)


def _ohm(value):
    return "ideal" if value < IDEAL_OHM else f"{value:g} ohm"


def interpolated(points, x):
    """Linear interpolation of {x: y} at x, which must lie within the points."""
    xs = sorted(points)
    for low, high in zip(xs, xs[1:]):
        if low <= x <= high:
            return points[low] + (points[high] - points[low]) * (x - low) / (high - low)
    raise DatasheetError(f"{x} lies outside {xs[0]} to {xs[-1]}")


def source_agreement(config, run, inputs, corner, ideal):
    """The run's sweep pedestal at the study's input, checked against the study's ideal source."""
    swept = interpolated(sweep_of(run, corner), STUDY_INPUT_V)
    if abs(swept - ideal) > SOURCE_AGREEMENT_MV:
        raise DatasheetError(f"{inputs.source} gives {config.cell} {ideal:.3f} mV from an ideal source at {corner}, "
                             f"and the run's sweep {swept:.3f} mV at {STUDY_INPUT_V} V, more than "
                             f"{SOURCE_AGREEMENT_MV} mV apart: run the study again on this cell")
    return swept


def source_section(config, run, inputs):
    comment, found = source_pedestal(config.cell, inputs.source)
    lines = ["Every row is judged with in driven from an ideal source. A source's resistance adds to R_on, "
             "so the cell acquires more slowly behind one, and behind the front end's follower neither "
             "sampler acquires every input within the 5 ns window at ss_hot. Behind a resistance part of "
             "the channel charge that an ideal source would take flows to out, and capacitance on in "
             "takes part of it back. The table gives the pedestal of one sample at 0.5 V, with out "
             "starting at the input, behind each source.", ""]
    for corner, table in found.items():
        ohms = sorted({ohm for ohm, _ in table})
        loads = sorted({load for _, load in table})
        header = ["Source"] + [f"{corner}, no capacitance on in (mV)" if load < NO_LOAD_FF
                               else f"{corner}, {load:g} fF on in (mV)" for load in loads]
        rows = []
        for ohm in ohms:
            if any((ohm, load) not in table for load in loads):
                raise DatasheetError(f"{inputs.source}: {config.cell} at {corner} lacks a line for {_ohm(ohm)}")
            rows.append([_ohm(ohm)] + [f"{table[(ohm, load)]:.2f}" for load in loads])
        lines += rowtable.list_table(header, rows)
        ideal = [mV for (ohm, load), mV in table.items() if ohm < IDEAL_OHM and load < NO_LOAD_FF]
        if len(ideal) != 1:
            raise DatasheetError(f"{inputs.source}: {config.cell} at {corner} needs one line for an ideal source")
        swept = source_agreement(config, run, inputs, corner, ideal[0])
        lines += [f"From an ideal source the study reads {ideal[0]:.3f} mV at {corner}, and the sweep of the run "
                  f"{swept:.3f} mV at {STUDY_INPUT_V:g} V (interpolated between its inputs).", ""]
    cell = CELLS.get(config.cell)
    if cell and cell.source_note:
        lines += [cell.source_note, ""]
    if cell and cell.behind_source_row:
        reason = read_pending(inputs.pending).get(cell.behind_source_row)
        if reason is not None:
            lines += [f"Behind the front end's follower the held value misses the 4 mV row. The front end's "
                      f"own row is open ({_literal(cell.behind_source_row)} in signoff/pending): {reason}.", ""]
    lines += [f"The runs were {comment} ({inputs.source}).", ""]
    return lines


def rows_section(config, run, page):
    missing = [limit.name for limit in config.limits if rowtable.worst_of(limit, run.values) is None]
    lines = []
    if missing:
        text = f"no value in {run.folder / 'spec' / 'values.csv'} for {', '.join(missing)}"
        if not page.partial:
            raise DatasheetError(text)
        page.missing.append(f"Rows: {text}")
        lines += [f"Not filled yet: {text}.", ""]
    label = run.folder.as_posix()
    lines += [f"Every row of {config.path.as_posix()} at its worst place in {run.name}. Each cell gives the "
             "worst value, where it is, and its margin over the limit as a share of the limit "
             "(negative: missed). Stretch rows are printed and gate nothing.", ""]
    schematic = sorted({item.row for item in run.values if item.netlist == "schematic"})
    if schematic:
        lines += [f"These rows were judged on the schematic, as the cell had no layout: {', '.join(schematic)}.", ""]
    lines += rowtable.table(config.path, [(label, run.folder)]) + [""]
    return lines


def open_section(config, run, inputs):
    pending = read_pending(inputs.pending)
    rows = []
    for check, result in run.report["checks"].items():
        for item in result.get("items", []):
            if item["status"] == "pass":
                continue
            where = state(config, run, item["name"]) if item["name"] in config.specs else (
                "open" if "pending" in item else item["status"])
            figure = item.get("text", "")
            if check == "spec" and item["name"] in config.specs:
                figure = described(config, run, item["name"])
            rows.append([f"{check}: {item['name']}", where, figure, item.get("pending", "not on the pending list")])
    for limit in config.limits:
        picked = rowtable.worst_of(limit, run.values)
        if limit.stretch and picked is not None and picked.relative < 0:
            keys = [key for key in (f"{config.cell}:spec:{limit.name}", f"plan:{limit.name}") if key in pending]
            key = keys[0] if keys else None
            rows.append([f"spec: {limit.name} (stretch)", "missed", described(config, run, limit.name),
                         f"{_literal(key)}: {pending[key]}" if key else "not on the pending list"])
    verdict = f"The run's verdict is SIGNOFF {run.report['verdict']}."
    if run.report.get("not_run"):
        verdict += f" It left out {', '.join(run.report['not_run'])}."
    if not rows:
        return [verdict + " Every item it judged is met.", ""]
    return [verdict + " These items of the run are not met. An open item is on signoff/pending with the "
            "reason given there.", ""] + rowtable.list_table(["Item", "State", "Worst", "Reason"], rows, [22, 8, 25, 45])


def layout_section(config, run, picture, page):
    area = worst(config, run, "area")
    if not Path(picture).is_file():
        raise DatasheetError(f"{picture} not found (make {picture})")
    return [f"The layout's bounding box is {area.value:.1f} um^2 against a limit of "
            f"{_limit(config, 'area').text()}, a margin of {area.relative:+.3f} of the limit.", "",
            f".. image:: {_relative(picture, page)}", f"   :alt: layout of {config.cell}", ""]


def plots_section(config, run, folder, page):
    made = plots(config, run, folder)
    return [f"Pedestal and acquisition at every input at the {_count(len(config.corners))} corners, from the sweep "
            f"and acquire runs of {run.name}. The dashed lines are the limits.", "",
            f".. image:: {_relative(made[0], page)}", f"   :alt: pedestal of {config.cell} against input", "",
            f".. image:: {_relative(made[1], page)}", f"   :alt: acquisition of {config.cell} against input", ""]


def linearity_section(config, inputs):
    comment, header, rows = linearity(config.cell, inputs.linearity)
    lines = ["A coherent full-scale sine near the Nyquist frequency is sampled at 25 MS/s with the 5 ns "
             "track window, and SFDR and THD are computed from the held samples. The specification has "
             "no row for them, so they are reported figures.", ""]
    lines += rowtable.list_table([COLUMNS.get(name, name) for name in header], [[row[name] for name in header] for row in rows])
    lines += [f"From {inputs.linearity}: {comment}", ""]
    return lines


def datasheet(config, run, page, inputs=Inputs(), partial=False):
    if config.cell not in CELLS:
        raise DatasheetError(f"no description of cell {config.cell} in {GENERATOR}")
    cell = CELLS[config.cell]
    out = Page(partial)
    out.lines += [cell.title, "=" * len(cell.title), "", cell.summary, "",
                  "Every figure on this page comes from one run unless a section names another. That run is "
                  f"{run.name}. Its folder is {_literal(run.folder.as_posix())} and its verdict "
                  f"SIGNOFF {run.report['verdict']}.", ""]
    out.section("Pins", pins_section, config)
    out.section("Operating conditions", conditions_section, config, run, inputs)
    out.section("Clock requirements", clock_section, config, run)
    out.section("Highest clock rate", hold_section, config, run)
    out.section("Lowest clock rate", track_section, config, run, inputs)
    out.section("Source resistance", source_section, config, run, inputs)
    out.section("Rows", rows_section, config, run, out)
    out.section("Open items", open_section, config, run, inputs)
    out.section("Layout", layout_section, config, run, inputs.picture or f"doc/images/{config.cell}.png", page)
    out.section("Pedestal and acquisition against input", plots_section, config, run, inputs.plots, page)
    out.section("Dynamic linearity", linearity_section, config, inputs)
    return out


# the two cells side by side

def _try(make, missing, what):
    """make()'s text, or a note that the cell is not filled, with the reason added to missing."""
    try:
        return make()
    except DatasheetError as error:
        missing.append(f"{what}: {error}")
        return f"not filled yet ({error})"


def comparison(pairs, inputs=Inputs(), partial=False):
    """pairs: [(Config, Run)]."""
    out = Page(partial)
    names = [config.cell for config, _ in pairs]
    title = "Samplers side by side"
    out.lines += [title, "=" * len(title), "",
                  f"The main figures of {' and '.join(names)}, each at its worst place over the corners "
                  "from the run named below it. The margin in parentheses is a share of the limit "
                  "(negative: missed). The datasheets give every row.", ""]
    rows = [["Run", *[f"{run.name}, verdict SIGNOFF {run.report['verdict']}" for _, run in pairs]]]
    locked = [name for name in pairs[0][0].locked if all(name in config.locked for config, _ in pairs)]
    if not locked:
        raise DatasheetError("the configurations include no common locked rows")
    missing = []

    def cell_of(make, what):
        return _try(make, missing, what)

    def locked_row(config, run, names):
        least = min(names, key=lambda name: worst(config, run, name).relative)
        text = f"{described(config, run, least)}, {shown_state(config, run, least)}"
        return text if len(names) == 1 else f"{least}, {text}"

    # one line for the rows that differ only by input, with the least margin among them
    groups = {}
    for name in locked:
        groups.setdefault(PER_INPUT.sub("", name), []).append(name)
    for group, members in groups.items():
        label = group if len(members) == 1 else f"{group} (the input of least margin)"
        rows.append([label] + [cell_of(lambda c=c, r=r: locked_row(c, r, members), f"{c.cell} {group}")
                               for c, r in pairs])

    def hold(config, run):
        met = _nominal_met(shortest_hold(config, run))
        return f"{_time(met[0].seconds)}, {_rate(met[0].rate)}" if met else "no hold phase met"

    def track(config, run):
        phases = longest_track(config, run)
        if phases is None:
            return "no upper end (gates driven from clk and clkb)"
        met = [phase for phase in phases if phase.verdict == "met"]
        return f"{_time(met[-1].seconds)}, {_rate(met[-1].rate)} at half duty" if met else "no long-track phase met"

    rows.append(["Shortest hold phase, highest clock rate"]
                + [cell_of(lambda c=c, r=r: hold(c, r), f"{c.cell} hold") for c, r in pairs])
    rows.append(["Longest track phase, lowest clock rate"]
                + [cell_of(lambda c=c, r=r: track(c, r), f"{c.cell} track") for c, r in pairs])

    def source(config, ohm):
        _, found = source_pedestal(config.cell, inputs.source)
        texts = []
        for corner, table in found.items():
            values = [mV for (each, load), mV in table.items() if load < NO_LOAD_FF and abs(each - ohm) < 1e-6]
            if len(values) != 1:
                raise DatasheetError(f"{inputs.source} has no {_ohm(ohm)} line for {config.cell} at {corner}")
            texts.append(f"{values[0]:.2f} mV at {corner}")
        caveat = CELLS[config.cell].source_caveat if config.cell in CELLS else ""
        return ", ".join(texts) + (f" {caveat}" if caveat else "")

    ohms = set()
    for config, _ in pairs:
        try:
            ohms.update(each for table in source_pedestal(config.cell, inputs.source)[1].values() for each, _ in table)
        except DatasheetError as error:
            missing.append(f"{config.cell} source: {error}")
    for ohm in sorted(ohm for ohm in ohms if ohm >= IDEAL_OHM):
        rows.append([f"Pedestal at 0.5 V behind {_ohm(ohm)}"]
                    + [cell_of(lambda c=c: source(c, ohm), f"{c.cell} source") for c, _ in pairs])

    def dynamic(config):
        _, _, found = linearity(config.cell, inputs.linearity)
        return ", ".join(f"SFDR {row['sfdr_dB']} dB and THD {row['thd_dB']} dB at {row['corner']}" for row in found)

    rows.append(["Dynamic linearity"] + [cell_of(lambda c=c: dynamic(c), f"{c.cell} linearity") for c, _ in pairs])

    def not_met(config, run):
        left = []
        for limit in config.limits:
            current = shown_state(config, run, limit.name)
            if current not in ("met", "stretch row met"):
                left.append(f"{limit.name} ({current})")
        return f"{len(left)}: {', '.join(left)}" if left else "none"

    rows.append(["Rows not met, own rows included"]
                + [cell_of(lambda c=c, r=r: not_met(c, r), f"{c.cell} rows") for c, r in pairs])
    if missing and not partial:
        raise DatasheetError(missing[0])
    out.missing += missing
    out.lines += rowtable.list_table(["Figure", *names], rows)
    for config, run in pairs:
        out.lines += [f"The rows of {config.cell} are those of {_literal(config.path.as_posix())}, and its run "
                      f"folder is {_literal(run.folder.as_posix())}.", ""]
    out.lines += [f"The pedestal behind a source comes from {inputs.source} and SFDR and THD from "
                  f"{inputs.linearity}, each with the runs named at its top.", ""]
    return out


# the source-resistance table

def source_table(labelled, corner, runs_text, output, command):
    lines = []
    for cell, folder in labelled:
        try:
            found = runs.log_figures(folder, "study_source_pedestal", corner)
        except runs.RunError as error:
            raise DatasheetError(str(error)) from None
        counts = {len(found.get(name, [])) for name in ("source_ohm", "source_fF", "pedestal_mV")}
        if len(counts) != 1 or 0 in counts:
            raise DatasheetError(f"{folder}: study_source_pedestal at {corner} printed source_ohm, source_fF "
                                 "and pedestal_mV unequal times")
        for ohm, load, mV in zip(found["source_ohm"], found["source_fF"], found["pedestal_mV"]):
            lines.append([cell, corner, f"{ohm:g}", f"{load:g}", f"{mV:.6g}"])
    text = [f"# generated by {GENERATOR}: {command}", f"# runs: {runs_text}", ",".join(SOURCE_HEADER)]
    text += [",".join(line) for line in lines]
    Path(output).write_text("\n".join(text) + "\n")


# command line

def _write(page, output, command):
    head = [f".. generated by {GENERATOR}: {command}", ""]
    if page.missing:
        head += [".. partial page: the sections that say 'Not filled yet' lack an input", ""]
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    Path(output).write_text("\n".join(head + page.lines).rstrip("\n") + "\n")


def _source_main(argv):
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR} source-table")
    parser.add_argument("runs", nargs="+", help="CELL=FOLDER of a signoff sim of study_source_pedestal")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--runs", dest="runs_text", required=True, help="the commands and the tree that made the runs")
    parser.add_argument("-o", "--output", default=SOURCE_TABLE)
    args = parser.parse_args(argv)
    labelled = rowtable.labelled_folders(parser, args.runs, "CELL")
    words = [*args.runs, "--corner", args.corner, "-o", args.output]
    command = f"python -m {GENERATOR} source-table " + shlex.join(words)
    try:
        source_table(labelled, args.corner, args.runs_text, args.output, command)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = list(sys.argv[1:] if argv is None else argv)
    command = f"python -m {GENERATOR} " + shlex.join(argv)
    if argv[:1] == ["source-table"]:
        return _source_main(argv[1:])
    parser = argparse.ArgumentParser(prog=f"python -m {GENERATOR}")
    parser.add_argument("pairs", nargs="+", help="CONFIG RUN_FOLDER, once per cell")
    parser.add_argument("--run-name", action="append", required=True,
                        help="the command, tree and date of each run, in the order of the pairs")
    parser.add_argument("-o", "--output", required=True, help="RST page to write")
    parser.add_argument("--plots", default="doc/plots", help="folder of the plots (default doc/plots)")
    parser.add_argument("--picture", default="", help="layout picture (default doc/images/CELL.png)")
    parser.add_argument("--source-table", default=SOURCE_TABLE,
                        help=f"pedestal against source resistance (default {SOURCE_TABLE})")
    parser.add_argument("--linearity", default=LINEARITY_TABLE, help=f"SFDR and THD (default {LINEARITY_TABLE})")
    parser.add_argument("--pending", default=PENDING, help=f"the open list (default {PENDING})")
    parser.add_argument("--partial", action="store_true",
                        help="write a section that lacks an input as not filled, instead of stopping")
    args = parser.parse_args(argv)
    if len(args.pairs) % 2:
        parser.error("give CONFIG RUN_FOLDER pairs")
    pairs = list(zip(args.pairs[::2], args.pairs[1::2]))
    if len(args.run_name) != len(pairs):
        parser.error(f"{len(pairs)} runs need {len(pairs)} --run-name texts, not {len(args.run_name)}")
    if any(not text.strip() for text in args.run_name):
        parser.error("a --run-name is empty")
    inputs = Inputs(args.source_table, args.linearity, args.pending, args.plots, args.picture)
    try:
        loaded = [(read_config(config), read_run(folder, name)) for (config, folder), name in zip(pairs, args.run_name)]
        if len(loaded) == 1:
            page = datasheet(loaded[0][0], loaded[0][1], args.output, inputs, args.partial)
        else:
            page = comparison(loaded, inputs, args.partial)
    except DatasheetError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    _write(page, args.output, command)
    for text in page.missing:
        print(f"not filled: {text}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
