"""Verilog-A models of the two samplers, with tables read from runs of the extracted cells."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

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
        "drawn": Source("source", "model_source", "drawn_fC"),
        "ideal": Source("source", "model_source", "pedestal_mV"),
        "resistive": Source("source", "model_source", "resistive_pedestal_mV"),
        "loaded": Source("source", "model_source", "loaded_pedestal_mV"),
    },
}

# The bootstrapped cell draws charge from in at the hold edge while its switch is still closing,
# which an ideal source absorbs and a resistive one passes in part to out. Cells whose sources
# hold these figures get edge tables fitted to benches/model_source.sp.
EDGE_SOURCES = ("drawn", "ideal", "resistive", "loaded")
EDGE_TABLES = ("drawn_fC", "fall_ps", "off_at")


class ModelError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    """One corner's tables over KNOTS: R_on in ohm, pedestal in mV, leak in nS; hold in fF.

    A cell with a hold edge of its own adds drawn_fC, the charge drawn from in at the hold edge,
    fall_ps, the time constant of each of the gate's two lags, and off_at, how far the gate has
    fallen when the switch is off.
    """

    hold_fF: float
    ron_ohm: tuple
    pedestal_mV: tuple
    leak_nS: tuple
    drawn_fC: tuple = None
    fall_ps: tuple = None
    off_at: tuple = None

    @property
    def has_edge(self):
        return self.drawn_fC is not None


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


def cell_sources(cell, edge=True):
    """SOURCES of cell, without the edge bench's figures unless edge."""
    return {name: source for name, source in SOURCES[cell].items() if edge or name not in EDGE_SOURCES}


def corner_figures(cell, folders, corner, edge=True):
    """Every figure that a corner's tables come from, {name: values in KNOTS order}, with the
    edge bench's source as source_ohm and source_fF where the cell has one and edge is set."""
    sources = cell_sources(cell, edge)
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
    if all(name in sources for name in EDGE_SOURCES):
        source = sources["drawn"]
        read["source_ohm"], read["source_fF"] = source_of(folders[source.run], source.bench, corner)
    return read


def corner_tables(read, corner):
    # one capacitance per corner keeps the hold node's charge a plain C V
    hold = sum(read["hold"]) / len(read["hold"])
    leak = tuple(
        leak_nS(hold, droop, vin, pedestal) for vin, droop, pedestal in zip(KNOTS, read["droop"], read["pedestal"])
    )
    if "source_ohm" not in read:
        return Corner(hold, read["ron"], read["pedestal"], leak)

    resistive = [behind - ideal for behind, ideal in zip(read["resistive"], read["ideal"])]
    loaded = [behind - ideal for behind, ideal in zip(read["loaded"], read["ideal"])]
    fall, off = fit_edge(
        read["ron"], hold, read["drawn"], resistive, loaded, read["source_ohm"], read["source_fF"],
        f"the hold edge at {corner}",
    )
    return Corner(hold, read["ron"], read["pedestal"], leak, read["drawn"], fall, off)


def source_of(folder, bench, corner):
    """The resistance and capacitance of the source that the edge bench printed once each."""
    try:
        found = runs.log_figures(folder, bench, corner, expect={"source_ohm": 1, "source_fF": 1})
    except runs.RunError as error:
        raise ModelError(f"{bench} at {corner}: {error}") from None
    ohms, farads = found["source_ohm"][0], found["source_fF"][0]
    if not (math.isfinite(ohms) and ohms > 0 and math.isfinite(farads) and farads > 0):
        raise ModelError(f"{bench} at {corner}: a source of {ohms} ohm and {farads} fF is not one to fit to")
    return ohms, farads


# the hold edge

# benches/model_source.sp and the model benches clock the cell with 100 ps edges; the fit follows
# the model through the hold edge of such clocks, from the start of the edge
EDGE_S = 100e-12
# the gate's fall is fitted on these grids, then twice on finer ones about the answer, each
# spanning one step of the grid before
FALL_GRID_PS = tuple(float(value) for value in np.geomspace(10.0, 1000.0, 13))
OFF_GRID = tuple(float(value) for value in np.linspace(0.02, 0.96, 24))
FINER = 7
# the fitted edge must give back the cell's figures this closely
FIT_MV = 0.01


def _ease(value):
    clipped = np.clip(value, 0.0, 1.0)
    return clipped * clipped * (3 - 2 * clipped)


def edge_shift(ron_ohm, hold_fF, drawn_fC, fall_ps, off_at, source_ohm, source_fF, vin):
    """out's move in mV behind a source of source_ohm with source_fF on in, beyond its move from an
    ideal source, as the model's equations give it at the hold edge.

    drawn_fC, fall_ps, off_at, source_ohm, source_fF and vin broadcast against each other;
    ron_ohm is the corner's table over KNOTS, looked up at in as the model does. The model's
    out moves only while its switch is on, so the integration ends once every switch is off.
    """
    arrays = np.broadcast_arrays(*(np.asarray(value, dtype=float) for value in (
        drawn_fC, fall_ps, off_at, source_ohm, source_fF, vin)))
    drawn, fall, off, ohms, farads, level = (
        arrays[0] * 1e-15, arrays[1] * 1e-12, arrays[2], arrays[3], arrays[4] * 1e-15, arrays[5])
    ron = np.asarray(ron_ohm, dtype=float)
    hold = hold_fF * 1e-15
    zero = np.zeros(drawn.shape)
    # each state now and one step back: the gate's two lags, in's charge, in and out
    first, gate, charge, at_in, at_out = zero, zero, zero, zero, zero
    past = None

    # second-order backward differences (BDF2, the first step backward Euler), with a step that
    # grows with time once the clocks' edge is past; unlike the trapezoidal rule it does not ring
    # on in, which has no capacitance of its own behind a plain resistor
    time, step, limit = 0.0, 0.0, 40 * float(fall.max()) + 2 * EDGE_S
    while True:
        previous, step = step, min(max(0.002 * time, 0.25e-12), 2e-12)
        time += step
        if past is None:
            now, back, rate = 1.0, 0.0, 1.0
        else:
            ratio = step / previous
            now = (1 + ratio) ** 2 / (1 + 2 * ratio)
            back = ratio * ratio / (1 + 2 * ratio)
            rate = (1 + ratio) / (1 + 2 * ratio)
        state = first, gate, charge, at_in, at_out
        before = past or state

        def history(value, older):
            return now * value - back * older

        control = 1 - 2 * min(time / EDGE_S, 1.0)
        track = float(_ease((control + 0.1) / 0.2))
        weight = rate * step / fall
        first = (history(first, before[0]) + weight * (1 - track)) / (1 + weight)
        gate = (history(gate, before[1]) + weight * first) / (1 + weight)
        on = 1 - (1 - track) * _ease(gate / off)
        conductance = rate * step * on / np.interp(level + at_in, KNOTS, ron)

        # in's charge (its capacitance and the charge drawn) and out's, after the step
        in_in = farads + rate * step / ohms + conductance
        out_out = hold + conductance
        in_side = history(charge, before[2]) - drawn * gate
        out_side = hold * history(at_out, before[4])
        determinant = in_in * out_out - conductance * conductance
        at_in, at_out = (
            (in_side * out_out + conductance * out_side) / determinant,
            (in_in * out_side + conductance * in_side) / determinant,
        )
        charge = farads * at_in + drawn * gate
        past = state
        if track == 0.0 and bool(np.all(gate >= off)):
            return at_out * 1e3
        if time > limit:
            raise ModelError(f"the switch was still on {time * 1e9:.1f} ns after the hold edge")


def _crossing(values, target):
    """Index and fraction of the first crossing of target along the last axis, between two finite
    values; index -1 where there is none. target has the shape of values without the last axis."""
    above = values - target[..., None]
    low, high = above[..., :-1], above[..., 1:]
    change = np.isfinite(low) & np.isfinite(high) & ((low == 0) | (np.sign(low) != np.sign(high)))
    index = np.where(change.any(axis=-1), change.argmax(axis=-1), -1)
    safe = np.maximum(index, 0)[..., None]
    low = np.take_along_axis(low, safe, axis=-1)[..., 0]
    high = np.take_along_axis(high, safe, axis=-1)[..., 0]
    with np.errstate(divide="ignore", invalid="ignore"):
        fraction = np.where(high != low, low / (low - high), 0.0)
    return index, fraction


def _along(values, index, fraction):
    """values read between index and index + 1 of the last axis; nan where index is -1."""
    safe = np.maximum(index, 0)[..., None]
    low = np.take_along_axis(values, safe, axis=-1)[..., 0]
    high = np.take_along_axis(values, safe + 1, axis=-1)[..., 0]
    return np.where(index >= 0, low + fraction * (high - low), np.nan)


def _solve(falls, offs, resistive, loaded, target_resistive, target_loaded):
    """fall and off at each input from out's moves over grids, [input, fall, off]; nan where none fits.

    Past some off, the switch stays on until in has come back and out follows it back, so the
    resistive figure is met twice. The smaller off is taken for each fall, and then the smaller
    fall at which that off also gives the loaded figure.
    """
    count = len(target_resistive)
    index, fraction = _crossing(resistive, np.repeat(target_resistive[:, None], falls.shape[1], axis=1))
    grid = np.broadcast_to(offs[:, None, :], resistive.shape)
    off_at_fall = _along(grid, index, fraction)
    loaded_at_fall = _along(loaded, index, fraction)

    which, part = _crossing(loaded_at_fall, target_loaded)
    fall = np.exp(_along(np.log(falls), which, part))
    off = _along(off_at_fall, which, part)
    return fall.reshape(count), off.reshape(count)


def fit_edge(ron_ohm, hold_fF, drawn_fC, resistive_mV, loaded_mV, source_ohm, source_fF, where):
    """fall_ps and off_at at each of KNOTS, so that the model's out moves as the cell's did behind
    the source alone (resistive_mV) and with source_fF on in (loaded_mV), each less its move from
    an ideal source; the model draws drawn_fC from in at each input."""
    drawn = np.asarray(drawn_fC, dtype=float)
    targets = np.asarray(resistive_mV, dtype=float), np.asarray(loaded_mV, dtype=float)
    levels = np.asarray(KNOTS)
    loads = np.array([0.0, source_fF])

    def shifts(falls, offs):
        # [input, fall, off, load] with falls and offs of shape [input, n] each
        found = edge_shift(
            ron_ohm, hold_fF, drawn[:, None, None, None], falls[:, :, None, None], offs[:, None, :, None],
            source_ohm, loads[None, None, None, :], levels[:, None, None, None],
        )
        return found[..., 0], found[..., 1]

    count = len(KNOTS)
    falls = np.tile(np.asarray(FALL_GRID_PS), (count, 1))
    offs = np.tile(np.asarray(OFF_GRID), (count, 1))
    fall_step = FALL_GRID_PS[1] / FALL_GRID_PS[0]
    off_step = OFF_GRID[1] - OFF_GRID[0]
    for finer in range(3):
        if finer:
            falls = fall[:, None] * np.geomspace(1 / fall_step, fall_step, FINER)[None, :]
            offs = np.clip(off[:, None] + np.linspace(-off_step, off_step, FINER)[None, :], 1e-3, 0.999)
            fall_step **= 2 / (FINER - 1)
            off_step *= 2 / (FINER - 1)
        resistive, loaded = shifts(falls, offs)
        fall, off = _solve(falls, offs, resistive, loaded, *targets)
        for number, vin in enumerate(KNOTS):
            if not (math.isfinite(fall[number]) and math.isfinite(off[number])):
                raise ModelError(
                    f"{where}: no fall time from {falls[number, 0]:.4g} ps to {falls[number, -1]:.4g} ps and no off"
                    f" from {offs[number, 0]:.4g} to {offs[number, -1]:.4g} give out's moves of"
                    f" {targets[0][number]:+.3f} mV behind {source_ohm:g} ohm and {targets[1][number]:+.3f} mV with"
                    f" {source_fF:g} fF at {vin} V, from {drawn[number]:.3f} fC drawn"
                )

    found = edge_shift(ron_ohm, hold_fF, drawn[:, None], fall[:, None], off[:, None], source_ohm,
                       loads[None, :], levels[:, None])
    for number, vin in enumerate(KNOTS):
        misses = [found[number, load] - targets[load][number] for load in (0, 1)]
        if not all(math.isfinite(miss) and abs(miss) <= FIT_MV for miss in misses):
            raise ModelError(
                f"{where}: the fitted edge at {vin} V gives out's moves {misses[0]:+.4f} mV and {misses[1]:+.4f} mV"
                f" from the cell's, more than {FIT_MV} mV"
            )
    return tuple(float(value) for value in fall), tuple(float(value) for value in off)


def read_runs(cell, folders, edge=True):
    """The cell's Tables from its runs; without edge a cell's edge tables are left out."""
    if cell not in SOURCES:
        raise ModelError(f"no sources for cell {cell}")
    folders = {role: Path(folder) for role, folder in folders.items()}
    # every figure is read before the edge is fitted, which takes seconds a corner
    found = {corner: corner_figures(cell, folders, corner, edge) for corner in CORNERS}
    corners = {corner: corner_tables(found[corner], corner) for corner in CORNERS}
    sources = {name: f"{source} in {folders[source.run]}" for name, source in cell_sources(cell, edge).items()}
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
    "sample_hold_boot": (
        ("droop", "signoff/sample_hold_boot.toml", "droop"),
        ("source", "benches/model_boot_studies.toml", "model_source"),
    ),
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
        if table.has_edge:
            lines += [
                f"drawn_fC = {_numbers(table.drawn_fC)}",
                f"fall_ps = {_numbers(table.fall_ps)}",
                f"off_at = {_numbers(table.off_at)}",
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


def _edge(where, table):
    """drawn_fC, fall_ps and off_at of a corner's table, or nothing where it has none."""
    present = [name for name in EDGE_TABLES if name in table]
    if not present:
        return ()
    if len(present) < len(EDGE_TABLES):
        missing = [name for name in EDGE_TABLES if name not in table]
        raise ModelError(f"{where}: {', '.join(present)} without {', '.join(missing)}")
    drawn = _list(f"{where} drawn_fC", table["drawn_fC"])
    fall = _list(f"{where} fall_ps", table["fall_ps"])
    if min(fall) <= 0:
        raise ModelError(f"{where}: fall_ps must be positive at every input")
    off = _list(f"{where} off_at", table["off_at"])
    if not all(0 < value < 1 for value in off):
        raise ModelError(f"{where}: off_at must lie between 0 and 1 at every input")
    return drawn, fall, off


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
            _list(f"{where} leak_nS", table.get("leak_nS")), *_edge(where, table),
        )
    extra = sorted(set(found) - set(CORNERS))
    if extra:
        raise ModelError(f"{path}: unknown corner {extra[0]}")
    if len({table.has_edge for table in corners.values()}) > 1:
        raise ModelError(f"{path}: edge tables at some corners only")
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
    edge = all(table.has_edge for table in tables.corners.values())
    lines = [
        f"// Generated by fujsampleprims.model (make models) from {source}",
        '`include "disciplines.vams"',
        "",
        f"module {tables.cell}({', '.join(PORTS)});",
        f"    inout {', '.join(PORTS)};",
        f"    electrical {', '.join(PORTS)};",
        "    // the input as it was at the hold edge, and the pedestal as it lands",
        "    electrical sampled, shift;",
    ]
    if edge:
        lines += ["    // the switch gate's fall at the hold edge, in two lags", "    electrical falling, fallen;"]
    lines += [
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
        "    real hold, ron, pedestal, leak, control, track, landed" + (", drawn, fall, off, on;" if edge else ";"),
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
        if edge:
            lines += [
                f"            drawn = lookup(V(sampled, vss), {_arguments(table.drawn_fC, 1e-15)});",
                f"            fall = lookup(V(sampled, vss), {_arguments(table.fall_ps, 1e-12)});",
                f"            off = lookup(V(sampled, vss), {_arguments(table.off_at, 1)});",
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
    ]
    if edge:
        lines += [
            "        // The gate falls in two lags of time constant fall once the clocks have crossed, and",
            "        // the switch stays on until the gate has fallen by off. It turns on with the clocks.",
            "        // Each lag is a fixed capacitance and a conductance of 1/fall: with fall as the factor",
            "        // of a ddt, ngspice stalled in hold behind a source of 1 mohm.",
            "        I(falling, vss) <+ ddt(1e-12 * V(falling, vss))",
            "            + 1e-12 / fall * (V(falling, vss) - (1 - track));",
            "        I(fallen, vss) <+ ddt(1e-12 * V(fallen, vss))",
            "            + 1e-12 / fall * (V(fallen, vss) - V(falling, vss));",
            "        on = 1 - (1 - track) * ease(V(fallen, vss) / off);",
            "",
            "        // The cell draws charge from in as its gate falls. An ideal source gives all of it, and",
            "        // a resistive one lets in dip, which out follows until the switch is off. The charge",
            "        // comes back as the gate rises at the track edge.",
            "        I(in, vss) <+ ddt(drawn * V(fallen, vss));",
            "",
            "        // The pedestal lands once the switch is off, by moving the hold capacitor's far plate,",
            "        // and is taken off at the track edge before the switch turns on. Charge injected as a",
            "        // function of the clocks landed up to 4 % short at reltol 1e-4.",
            "        landed = ease((V(fallen, vss) - off) / ((1 - off) / 2))",
            f"            * ease((({PEDESTAL_SPAN[0]}) - control) / {PEDESTAL_SPAN[0] - PEDESTAL_SPAN[1]:.6g});",
            "        V(shift, vss) <+ landed * pedestal;",
            "",
            "        I(in, out) <+ (on / ron + leak) * V(in, out);",
        ]
    else:
        lines += [
            "        // The pedestal lands once the switch is off, by moving the hold capacitor's far plate.",
            "        // Charge injected as a function of the clocks landed up to 4 % short at reltol 1e-4.",
            f"        landed = ease((({PEDESTAL_SPAN[0]}) - control) / {PEDESTAL_SPAN[0] - PEDESTAL_SPAN[1]:.6g});",
            "        V(shift, vss) <+ landed * pedestal;",
            "",
            "        I(in, out) <+ (track / ron + leak) * V(in, out);",
        ]
    lines += [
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


def _samples(found, source, figure, count):
    """(model_corner, levels, figures) of a bench that prints its model corner once and a level and
    a figure per sample."""
    try:
        figures.require(found, ["model_corner"], 1)
        figures.require(found, ["level_mV", figure], count)
    except figures.FigureError as error:
        raise ModelError(f"{source}: {error}") from None
    for name in ("model_corner", "level_mV", figure):
        for value in found[name]:
            if not math.isfinite(value):
                raise ModelError(f"{source}: figure {name} holds {value}, not a number")
    index = found["model_corner"][0]
    if index != int(index):
        raise ModelError(f"{source}: model_corner {index} is not a whole number")
    return int(index), tuple(found["level_mV"]), tuple(found[figure])


def _read(folder, bench, where, parse):
    try:
        found = runs.log_figures(folder, bench, where)
    except runs.RunError as error:
        raise ModelError(str(error)) from None
    return parse(found, f"{bench} at {where}")


def staircase(found, source="staircase"):
    """The staircase's figures from {name: [values]}, each printed as often as the deck prints it."""
    return Staircase(*_samples(found, source, "held_mV", SAMPLES))


def read_staircase(folder, bench, where):
    return _read(folder, bench, where, staircase)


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


def compare(cell, model, corner, figure="held_mV", level_mV=1e-3):
    """A figure of the model less the cell's, sample by sample, for the model run at corner; the
    two runs' levels must agree within level_mV."""
    if model.model_corner != CORNERS.index(corner):
        expected = CORNERS.index(corner)
        raise ModelError(f"the model ran with model_corner {model.model_corner}, not {expected} ({corner})")
    for number, (ours, theirs) in enumerate(zip(cell.level_mV, model.level_mV), 1):
        if not abs(ours - theirs) <= level_mV:
            raise ModelError(f"sample {number}: the cell's level is {ours} mV and the model's {theirs} mV")
    pairs = zip(cell.level_mV, getattr(cell, figure), getattr(model, figure))
    return [Difference(number, level, theirs, ours) for number, (level, theirs, ours) in enumerate(pairs, 1)]


# Held minus tracked behind the front end's follower (benches/model_follower.sp), one sample at
# each of three levels. The follower's output dips with the charge that the cell draws at the
# hold edge, so this comparison holds the model's edge tables, where the staircase cannot.
# The limit is an eighth of the pedestal row's 4 mV. Fitted behind 700 ohm with and without
# 100 fF, the model came within 0.35 mV of the cell behind the follower at all five corners and
# within 0.47 mV behind plain sources of 200 ohm to 2000 ohm at tt and ff_hot. A model that
# ignores its source misses by 5.4 mV at tt.
FOLLOWER_TOLERANCE_MV = 0.5
FOLLOWER_LEVELS = 3
FOLLOWER_BENCHES = {"sample_hold_boot": "model_follower_boot"}


@dataclass(frozen=True)
class Follower:
    model_corner: int
    level_mV: tuple
    pedestal_mV: tuple


def follower(found, source="follower"):
    """The follower bench's figures from {name: [values]}."""
    return Follower(*_samples(found, source, "pedestal_mV", FOLLOWER_LEVELS))


def read_follower(folder, bench, where):
    return _read(folder, bench, where, follower)


def compare_follower(cell, model, corner):
    """The model's held minus tracked less the cell's behind the follower. The deck sets the gate
    for each level from the operating point, so the levels of the two runs agree within 0.1 mV."""
    return compare(cell, model, corner, figure="pedestal_mV", level_mV=0.1)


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


def _print_follower(args):
    bench = FOLLOWER_BENCHES["sample_hold_boot"]
    cell = read_follower(args.cell_run, "model_follower", args.corner)
    model = read_follower(args.model_run, bench, model_place(args.model_run, bench, args.corner))
    differences = compare_follower(cell, model, args.corner)
    print(f"sample_hold_boot at {args.corner} behind the follower: held minus tracked in mV, model less cell")
    print(f"{'level':>8}  {'cell':>8}  {'model':>8}  {'difference':>10}")
    for item in differences:
        print(f"{item.level_mV:8.1f}  {item.cell_mV:8.3f}  {item.model_mV:8.3f}  {item.difference_mV:+10.3f}")
    largest = worst(differences)
    agrees = largest.agrees(FOLLOWER_TOLERANCE_MV)
    verdict = "agrees" if agrees else "MISSES"
    print(
        f"largest {largest.difference_mV:+.3f} mV at {largest.level_mV:.0f} mV, {verdict} within"
        f" {FOLLOWER_TOLERANCE_MV} mV"
    )
    return 0 if agrees else 1


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.model")
    commands = parser.add_subparsers(dest="command", required=True)

    extra = commands.add_parser("runs", help="the runs that the sign-off style runs lack, two at a time")
    extra.add_argument("--out", default="build/model", help="folder for the runs, one CELL_ROLE folder each")

    tables = commands.add_parser("tables", help="read the runs and write a cell's tables")
    tables.add_argument("cell", choices=sorted(SOURCES))
    tables.add_argument(
        "--run", action="append", metavar="ROLE=FOLDER", help="a run folder: spec, ron, cap, droop or source"
    )
    tables.add_argument("--out", required=True, help="data file to write")
    tables.add_argument("--no-edge", action="store_true",
                        help="leave the edge tables out, so that the model holds as from an ideal source")

    render = commands.add_parser("render", help="write the model and its subcircuit from a data file")
    render.add_argument("data", help="data/model_CELL.toml")
    render.add_argument("--out", required=True, help="folder for CELL.va and CELL.spice")

    against = commands.add_parser("compare", help="print a model run's held values against the cell's")
    against.add_argument("cell", choices=sorted(SOURCES))
    against.add_argument("--corner", choices=CORNERS, default="tt")
    against.add_argument("--cell-run", required=True, help="signoff sim folder of the cell's staircase")
    against.add_argument("--model-run", required=True, help="signoff sim folder of the model's staircase")

    behind = commands.add_parser(
        "follower", help="print the bootstrapped model's run behind the follower against the cell's"
    )
    behind.add_argument("--corner", choices=CORNERS, default="tt")
    behind.add_argument("--cell-run", required=True, help="signoff sim folder of the cell's model_follower")
    behind.add_argument("--model-run", required=True, help="signoff sim folder of the model's model_follower_boot")

    args = parser.parse_args(argv)
    try:
        if args.command == "compare":
            return _print_comparison(args)
        if args.command == "follower":
            return _print_follower(args)
        if args.command == "runs":
            for cell, folders in run_extra(args.out).items():
                print(f"{cell}: " + ", ".join(f"{role} in {folder}" for role, folder in folders.items()))
            return 0
        if args.command == "tables":
            found = read_runs(args.cell, _folders(args.run), edge=not args.no_edge)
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
