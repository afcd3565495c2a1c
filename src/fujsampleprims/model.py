"""Verilog-A models of the two samplers, with tables read from runs of the extracted cells."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import figures, handmodel, runs, tomlfile

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
PORTS = ("in", "out", "clk", "clkb", "vdd", "vss")

# the decks print one figure per input in this order, 0.4 V last; the tables run in rising order
INPUTS = handmodel.INPUTS
KNOTS = tuple(sorted(INPUTS))

# benches/droop.sp reads out at 8 ns and 108 ns, with the input moved to the far end at 8.1 ns
DROOP_NS = 100.0


def far_end(vin):
    """The level that benches/droop.sp moves the input to in hold."""
    return 1.0 if vin < 0.6 else 0.2


@dataclass(frozen=True)
class Source:
    run: str
    bench: str
    figure: str

    def __str__(self):
        return f"{self.bench}.{self.figure}"


# Run folders by role: spec is a sign-off style run of the cell's configuration (signoff run
# --only drawn,spec), and the others are signoff sim runs of what it lacks. The droop row is
# judged at ff_hot alone, so droop is run at every corner on its own.
SOURCES = {
    "sample_hold": {
        "ron": Source("ron", "ron", "ron_ohm"),
        "pedestal": Source("spec", "sweep", "pedestal_mV"),
        "droop": Source("droop", "droop", "droop_mV"),
        "hold": Source("cap", "model_cap", "out_cap_fF"),
    },
    # A DC run of this cell leaves the boosted gate at vdd, so R_on comes from the noise deck's
    # forced-gate operating point.
    "sample_hold_boot": {
        "ron": Source("spec", "noise", "ron_ohm"),
        "pedestal": Source("spec", "sweep", "pedestal_mV"),
        "droop": Source("droop", "droop", "droop_mV"),
        "hold": Source("spec", "noise", "out_cap_fF"),
    },
}


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    """One corner's tables over KNOTS: R_on in ohm, pedestal in mV, leak in nS; hold in fF."""

    hold_fF: float
    ron_ohm: tuple
    pedestal_mV: tuple
    leak_nS: tuple


@dataclass(frozen=True)
class Tables:
    cell: str
    corners: dict
    sources: dict


# reading the runs

def figure(folder, source, corner):
    """One figure at each input, in KNOTS order, from one run's log."""
    try:
        found = runs.log_figures(folder, source.bench, corner, expect={source.figure: len(INPUTS)})
    except runs.RunError as error:
        raise ModelError(f"{source} at {corner}: {error}") from None
    values = found[source.figure]
    for value in values:
        if not math.isfinite(value):
            raise ModelError(f"{source} at {corner}: {value} is not a number")
    by_input = dict(zip(INPUTS, values))
    return tuple(by_input[vin] for vin in KNOTS)


def leak_nS(hold_fF, droop_mV, vin, pedestal_mV):
    """Leak conductance to in that gives the droop bench's droop over DROOP_NS.

    g = C droop / (T (far - out)), with out midway through its droop: the held value starts at
    the input plus its pedestal, and the input sits at the far end for the whole interval.
    """
    out = vin + (pedestal_mV + droop_mV / 2) / 1e3
    return hold_fF * 1e-15 * (droop_mV / 1e3) / (DROOP_NS * 1e-9 * (far_end(vin) - out)) * 1e9


def corner_tables(cell, folders, corner):
    sources = SOURCES[cell]
    read = {}
    for name, source in sources.items():
        if source.run not in folders:
            raise ModelError(f"no {source.run} run folder for {source}")
        read[name] = figure(folders[source.run], source, corner)

    for value in read["ron"]:
        if value <= 0:
            raise ModelError(f"{sources['ron']} at {corner}: {value} ohm is not positive")
    for value in read["hold"]:
        if value <= 0:
            raise ModelError(f"{sources['hold']} at {corner}: {value} fF is not positive")

    # one capacitance per corner keeps the hold node's charge a plain C V
    hold = sum(read["hold"]) / len(read["hold"])
    leak = tuple(
        leak_nS(hold, droop, vin, pedestal) for vin, droop, pedestal in zip(KNOTS, read["droop"], read["pedestal"])
    )
    return Corner(hold, read["ron"], read["pedestal"], leak)


def read_runs(cell, folders):
    if cell not in SOURCES:
        raise ModelError(f"no sources for cell {cell}")
    folders = {role: Path(folder) for role, folder in folders.items()}
    corners = {corner: corner_tables(cell, folders, corner) for corner in CORNERS}
    sources = {name: f"{source} in {folders[source.run]}" for name, source in SOURCES[cell].items()}
    return Tables(cell, corners, sources)


# Runs that the sign-off style runs lack, each as (role, config, bench). The droop row is
# judged at ff_hot, where it is a stretch row that misses, so a run whose only fault is a
# missed row is read like a clean one.
EXTRA_RUNS = {
    "sample_hold": (
        ("ron", "benches/studies.toml", "ron"),
        ("cap", "benches/model_studies.toml", "model_cap"),
        ("droop", "signoff/sample_hold.toml", "droop"),
    ),
    "sample_hold_boot": (("droop", "signoff/sample_hold_boot.toml", "droop"),),
}


def run_extra(folder, jobs=2):
    """Every extra run of both cells under folder, on the extracted cells; {cell: {role: folder}}."""
    planned = [(cell, role, config, bench) for cell, items in EXTRA_RUNS.items() for role, config, bench in items]

    def one(item):
        cell, role, config, bench = item
        out = Path(folder) / f"{cell}_{role}"
        return runs.simulate(config, bench, out, corners=CORNERS, schematic=False, misses=True)

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        done = list(pool.map(one, planned))
    found = {}
    for (cell, role, _, _), out in zip(planned, done):
        found.setdefault(cell, {})[role] = out
    return found


# the data file

def _number(value):
    text = f"{value:.6g}"
    return text if any(mark in text for mark in ".en") else text + ".0"


def _numbers(values):
    return "[" + ", ".join(_number(value) for value in values) + "]"


def _listed(words):
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def write_tables(tables, path):
    folders = sorted({text.rpartition(" in ")[2] for text in tables.sources.values()})
    lines = [
        f"# Generated by fujsampleprims.model (make model-tables) from the runs in {_listed(folders)}",
        f'cell = "{tables.cell}"',
        f"inputs_V = {_numbers(KNOTS)}",
        "",
        "[sources]",
    ]
    lines += [f'{name} = "{text}"' for name, text in tables.sources.items()]
    for corner, table in tables.corners.items():
        lines += [
            "",
            f"[corner.{corner}]",
            f"hold_fF = {_number(table.hold_fF)}",
            f"ron_ohm = {_numbers(table.ron_ohm)}",
            f"pedestal_mV = {_numbers(table.pedestal_mV)}",
            f"leak_nS = {_numbers(table.leak_nS)}",
        ]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def _list(where, values):
    if not isinstance(values, list) or len(values) != len(KNOTS):
        count = len(values) if isinstance(values, list) else "no list"
        raise ModelError(f"{where}: {count} values, not {len(KNOTS)}")
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ModelError(f"{where}: {value!r} is not a number")
    return tuple(float(value) for value in values)


def load_tables(path):
    data = tomlfile.read(path, ModelError)
    cell = data.get("cell")
    if cell not in SOURCES:
        raise ModelError(f"{path}: cell {cell!r} is not one of {', '.join(SOURCES)}")
    if _list(f"{path}: inputs_V", data.get("inputs_V")) != KNOTS:
        raise ModelError(f"{path}: inputs_V are not {list(KNOTS)}")

    corners = {}
    found = data.get("corner", {})
    for corner in CORNERS:
        if corner not in found:
            raise ModelError(f"{path}: no tables at {corner}")
        table = found[corner]
        where = f"{path} [corner.{corner}]"
        hold = table.get("hold_fF")
        if isinstance(hold, bool) or not isinstance(hold, (int, float)) or not hold > 0 or not math.isfinite(hold):
            raise ModelError(f"{where}: hold_fF {hold!r} is not a positive number")
        ron = _list(f"{where} ron_ohm", table.get("ron_ohm"))
        if min(ron) <= 0:
            raise ModelError(f"{where}: ron_ohm must be positive at every input")
        corners[corner] = Corner(
            float(hold), ron, _list(f"{where} pedestal_mV", table.get("pedestal_mV")),
            _list(f"{where} leak_nS", table.get("leak_nS")),
        )
    extra = sorted(set(found) - set(CORNERS))
    if extra:
        raise ModelError(f"{path}: unknown corner {extra[0]}")
    return Tables(cell, corners, dict(data.get("sources", {})))


# the model

# the switch opens as the clocks' difference crosses these fractions of vdd, and the pedestal
# lands across the next span, once the switch is off
SWITCH_SPAN = (-0.1, 0.1)
PEDESTAL_SPAN = (-0.2, -0.9)


def _table_function():
    count = len(KNOTS)
    names = ", ".join(f"y{index}" for index in range(count))
    lines = [
        "    // linear between the twelve inputs; outside 0.2 V to 1.0 V the end values hold",
        "    analog function real lookup;",
        f"        input v, {names};",
        f"        real v, {names};",
        "        real x;",
        "        begin",
        f"            x = min(max(v, {KNOTS[0]}), {KNOTS[-1]});",
    ]
    for index in range(count - 1):
        low, high = KNOTS[index], KNOTS[index + 1]
        test = "if" if index == 0 else "else if"
        step = f"y{index} + (y{index + 1} - y{index}) * (x - {low}) / {high - low:.6g}"
        if index == count - 2:
            lines.append(f"            else lookup = {step};")
        else:
            lines.append(f"            {test} (x <= {high}) lookup = {step};")
    lines += ["        end", "    endfunction"]
    return lines


def _arguments(values, scale):
    return ", ".join(f"{value * scale:.6g}" for value in values)


def render_va(tables, source):
    lines = [
        f"// Generated by fujsampleprims.model (make models) from {source}",
        '`include "disciplines.vams"',
        "",
        f"module {tables.cell}({', '.join(PORTS)});",
        f"    inout {', '.join(PORTS)};",
        f"    electrical {', '.join(PORTS)};",
        "    // the input as it was at the hold edge, and the pedestal as it lands",
        "    electrical sampled, shift;",
        "",
        "    // " + ", ".join(f"{index} {corner}" for index, corner in enumerate(CORNERS)),
        f"    parameter integer corner = 0 from [0:{len(CORNERS) - 1}];",
        "",
        *_table_function(),
        "",
        "    // 0 below 0, 1 above 1, smooth between",
        "    analog function real ease;",
        "        input u;",
        "        real u, x;",
        "        begin",
        "            x = min(max(u, 0), 1);",
        "            ease = x * x * (3 - 2 * x);",
        "        end",
        "    endfunction",
        "",
        "    real hold, ron, pedestal, leak, control, track, landed;",
        "",
        "    analog begin",
    ]

    # OpenVAF crashes on a case statement, so the corners are an if chain
    for index, (corner, table) in enumerate(tables.corners.items()):
        test = "if" if index == 0 else "end else if"
        lines += [
            f"        {test} (corner == {index}) begin",
            f"            hold = {table.hold_fF * 1e-15:.6g};",
            f"            ron = lookup(V(in, vss), {_arguments(table.ron_ohm, 1)});",
            f"            pedestal = lookup(V(sampled, vss), {_arguments(table.pedestal_mV, 1e-3)});",
            f"            leak = lookup(V(sampled, vss), {_arguments(table.leak_nS, 1e-9)});",
        ]
    lines += [
        "        end",
        "",
        "        // +1 in track, -1 in hold, from the clocks' difference",
        "        control = V(clk, clkb) / max(V(vdd, vss), 0.1);",
        f"        track = ease((control - ({SWITCH_SPAN[0]})) / {SWITCH_SPAN[1] - SWITCH_SPAN[0]:.6g});",
        "",
        "        // OpenVAF runs the body of a cross event at every step, so the input at the hold edge",
        "        // is kept on a node of its own behind a switch that opens with the main one.",
        "        I(in, sampled) <+ (1e-3 * track + 1e-12) * V(in, sampled);",
        "        I(sampled, vss) <+ ddt(1e-15 * V(sampled, vss));",
        "",
        "        // The pedestal lands once the switch is off, by moving the hold capacitor's far plate.",
        "        // Charge injected as a function of the clocks landed up to 4 % short at reltol 1e-4.",
        f"        landed = ease((({PEDESTAL_SPAN[0]}) - control) / {PEDESTAL_SPAN[0] - PEDESTAL_SPAN[1]:.6g});",
        "        V(shift, vss) <+ landed * pedestal;",
        "",
        "        I(in, out) <+ (track / ron + leak) * V(in, out);",
        "        I(out, shift) <+ ddt(hold * V(out, shift));",
        "    end",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def render_wrapper(cell):
    corners = ", ".join(f"{index} {corner}" for index, corner in enumerate(CORNERS))
    return "\n".join([
        f"* {cell}'s Verilog-A model in the cell's place, generated by fujsampleprims.model (make models)",
        f"* It needs veriloga/{cell}.va compiled by OpenVAF and loaded (pre_osdi). The tables are those",
        f"* of corner model_corner ({corners}), which is 0 unless the deck sets it.",
        ".param model_corner=0",
        f".subckt {cell} {' '.join(PORTS)}",
        f".model {cell}_va {cell} corner={{model_corner}}",
        f"nmodel {' '.join(PORTS)} {cell}_va",
        f".ends {cell}",
    ]) + "\n"


# model against cell

# held values of the model and the extracted cell in benches/model_staircase.sp
TOLERANCE_MV = 0.3
SAMPLES = 14
# the cell's run is bench model_staircase of its own configuration; the models share benches/model_va.toml
STAIRCASE_BENCHES = {"sample_hold": "model_staircase", "sample_hold_boot": "model_staircase_boot"}


@dataclass(frozen=True)
class Staircase:
    model_corner: int
    level_mV: tuple
    held_mV: tuple


def staircase(found, source="staircase"):
    """The staircase's figures from {name: [values]}, each printed as often as the deck prints it."""
    try:
        figures.require(found, ["model_corner"], 1)
        figures.require(found, ["level_mV", "held_mV"], SAMPLES)
    except figures.FigureError as error:
        raise ModelError(f"{source}: {error}") from None
    for name in ("model_corner", "level_mV", "held_mV"):
        for value in found[name]:
            if not math.isfinite(value):
                raise ModelError(f"{source}: figure {name} holds {value}, not a number")
    index = found["model_corner"][0]
    if index != int(index):
        raise ModelError(f"{source}: model_corner {index} is not a whole number")
    return Staircase(int(index), tuple(found["level_mV"]), tuple(found["held_mV"]))


def read_staircase(folder, bench, where):
    try:
        found = runs.log_figures(folder, bench, where)
    except runs.RunError as error:
        raise ModelError(str(error)) from None
    return staircase(found, f"{bench} at {where}")


def model_place(folder, bench, corner):
    """The one run of a model bench at a corner, which signoff names after --at model_corner."""
    places = sorted((Path(folder) / "spec" / bench).glob(f"{corner}_model_corner_*"))
    if len(places) != 1:
        raise ModelError(f"{folder}: {len(places)} runs of {bench} at {corner} with a model_corner, not 1")
    return places[0].name.replace(f"{corner}_model_corner_", f"{corner} model_corner=", 1)


@dataclass(frozen=True)
class Difference:
    index: int
    level_mV: float
    cell_mV: float
    model_mV: float

    @property
    def difference_mV(self):
        return self.model_mV - self.cell_mV

    def agrees(self, tolerance=TOLERANCE_MV):
        return math.isfinite(self.difference_mV) and abs(self.difference_mV) <= tolerance


def compare(cell, model, corner):
    """Held values of the model less the cell's, sample by sample, for the model run at corner."""
    if model.model_corner != CORNERS.index(corner):
        expected = CORNERS.index(corner)
        raise ModelError(f"the model ran with model_corner {model.model_corner}, not {expected} ({corner})")
    for number, (ours, theirs) in enumerate(zip(cell.level_mV, model.level_mV), 1):
        if abs(ours - theirs) > 1e-3:
            raise ModelError(f"sample {number}: the cell's level is {ours} mV and the model's {theirs} mV")
    return [
        Difference(number, level, held, guess)
        for number, (level, held, guess) in enumerate(zip(cell.level_mV, cell.held_mV, model.held_mV), 1)
    ]


def worst(differences):
    """The sample whose difference is greatest in magnitude; the first of equal ones."""
    if not differences:
        raise ModelError("no samples to choose from")
    return max(differences, key=lambda item: abs(item.difference_mV))


# command line

def _folders(pairs):
    folders = {}
    for pair in pairs or ():
        role, _, folder = pair.partition("=")
        if not role or not folder:
            raise ModelError(f"--run takes ROLE=FOLDER, not {pair!r}")
        folders[role] = folder
    return folders


def _print_comparison(args):
    bench = STAIRCASE_BENCHES[args.cell]
    cell = read_staircase(args.cell_run, "model_staircase", args.corner)
    model = read_staircase(args.model_run, bench, model_place(args.model_run, bench, args.corner))
    differences = compare(cell, model, args.corner)
    print(f"{args.cell} at {args.corner}: held values in mV, model less cell")
    print(f"{'sample':>6}  {'level':>8}  {'cell':>10}  {'model':>10}  {'difference':>10}")
    for item in differences:
        print(
            f"{item.index:6}  {item.level_mV:8.1f}  {item.cell_mV:10.3f}  {item.model_mV:10.3f}"
            f"  {item.difference_mV:+10.3f}"
        )
    largest = worst(differences)
    verdict = "agrees" if largest.agrees() else "MISSES"
    print(f"largest {largest.difference_mV:+.3f} mV at sample {largest.index}, {verdict} within {TOLERANCE_MV} mV")
    return 0 if largest.agrees() else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.model")
    commands = parser.add_subparsers(dest="command", required=True)

    extra = commands.add_parser("runs", help="the runs that the sign-off style runs lack, two at a time")
    extra.add_argument("--out", default="build/model", help="folder for the runs, one CELL_ROLE folder each")

    tables = commands.add_parser("tables", help="read the runs and write a cell's tables")
    tables.add_argument("cell", choices=sorted(SOURCES))
    tables.add_argument("--run", action="append", metavar="ROLE=FOLDER", help="a run folder: spec, ron or cap")
    tables.add_argument("--out", required=True, help="data file to write")

    render = commands.add_parser("render", help="write the model and its subcircuit from a data file")
    render.add_argument("data", help="data/model_CELL.toml")
    render.add_argument("--out", required=True, help="folder for CELL.va and CELL.spice")

    against = commands.add_parser("compare", help="print a model run's held values against the cell's")
    against.add_argument("cell", choices=sorted(SOURCES))
    against.add_argument("--corner", choices=CORNERS, default="tt")
    against.add_argument("--cell-run", required=True, help="signoff sim folder of the cell's staircase")
    against.add_argument("--model-run", required=True, help="signoff sim folder of the model's staircase")

    args = parser.parse_args(argv)
    try:
        if args.command == "compare":
            return _print_comparison(args)
        if args.command == "runs":
            for cell, folders in run_extra(args.out).items():
                print(f"{cell}: " + ", ".join(f"{role} in {folder}" for role, folder in folders.items()))
            return 0
        if args.command == "tables":
            found = read_runs(args.cell, _folders(args.run))
            write_tables(found, args.out)
            print(f"wrote {args.out}")
        else:
            found = load_tables(args.data)
            out = Path(args.out)
            out.mkdir(parents=True, exist_ok=True)
            (out / f"{found.cell}.va").write_text(render_va(found, args.data))
            (out / f"{found.cell}.spice").write_text(render_wrapper(found.cell))
            print(f"wrote {out / found.cell}.va and .spice")
    except (ModelError, runs.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
