"""Sizing loop of the sample-and-hold variants.

An Optuna study (TPE, fixed seed, a trial count) moves the sizes of one variant. Each trial renders
its netlist, runs the variant's benches through signoff sim, and is judged against the rows of its
sign-off configuration. For the transmission gate every pedestal, spread and acquisition row
outside ss_cold and the area estimate are constraints, and the worst acquisition margin at ss_cold
is maximised. For the bootstrapped switch every row is a constraint, and the least relative margin
of the spread and acquisition rows is maximised.
"""

import argparse
import csv
import dataclasses
import json
import math
import re
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_points
from . import bootstrap, handcheck, handmodel, kit, netlist, runs
from .runs import ROOT

CONFIG = ROOT / "signoff" / "sample_hold.toml"
DESIGN = ROOT / "designs" / "sample_hold.toml"
BENCHES = ("acquire", "sweep")
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET = "ss_cold"
JOBS = 5

# values each run prints under a figure: one per input, or one per run
COUNTS = {
    "sweep.pedestal_mV": len(handmodel.INPUTS),
    "sweep.pedestal_spread_mV": 1,
    "acquire.acq_ns": len(handmodel.INPUTS),
}
ACQUISITION = "acquire.acq_ns"
AREA = "sample_hold.area_um2"


class SizingError(Exception):
    pass


# search grid

@dataclass(frozen=True)
class Grid:
    role: str
    low: float
    high: float
    step: float = 0.25

    def values(self):
        count = round((self.high - self.low) / self.step)
        return [round(self.low + index * self.step, 6) for index in range(count + 1)]


def _on_grid(value, grid, what=""):
    """Refuse a size outside the grid's range or off its step; what names the size in the message."""
    if not grid.low - 1e-9 <= value <= grid.high + 1e-9:
        raise SizingError(f"{grid.role}: {what}{value} um is outside {grid.low} to {grid.high} um")
    steps = (value - grid.low) / grid.step
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"{grid.role}: {what}{value} um is off the {grid.step} um grid")


# Finger widths in um; finger counts stay those of the first cut. The NMOS rows start at 1.5 um,
# because the layout needs that much diffusion for its in and out bars in met2, and the PMOS
# fingers stop at 8 um, because a taller PMOS row moves the capacitor off the vss contact.
GRIDS = (
    Grid("switch_n", 1.5, 8.0),
    Grid("switch_p", 0.5, 8.0),
    Grid("dummy_n", 1.5, 16.0),
    Grid("dummy_p", 0.5, 8.0),
)


def candidate(base, fingers):
    """The base point with new finger widths {role: um}, finger counts and lengths kept."""
    changed = {}
    for grid in GRIDS:
        finger = fingers[grid.role]
        _on_grid(finger, grid, "finger width ")
        fet = getattr(base, grid.role)
        changed[grid.role] = dataclasses.replace(fet, w=round(finger * fet.nf, 6))
    return dataclasses.replace(base, **changed)


def fingers_of(point):
    return {grid.role: getattr(point, grid.role).finger_w for grid in GRIDS}


# Area estimate, fitted to the bounding boxes that fujsampleprims.layout draws with the first cut's
# finger counts. The width is set by the hold capacitor and its shield, and the height by the NMOS
# row over the PMOS row, or by the capacitor where the rows are short. A single-finger NMOS dummy
# has gate pads on one side only, so its row is 0.79 um lower for the same finger.
AREA_WIDTH_UM = 14.2
AREA_HEIGHT_MIN_UM = 11.0
AREA_ROWS_UM = 7.67
AREA_PADS_UM = 0.79


def area_um2(point):
    nmos = max(point.switch_n.finger_w + AREA_PADS_UM, point.dummy_n.finger_w)
    pmos = max(point.switch_p.finger_w, point.dummy_p.finger_w)
    return AREA_WIDTH_UM * max(AREA_HEIGHT_MIN_UM, nmos + pmos + AREA_ROWS_UM)


# rows

@dataclass(frozen=True)
class Rule:
    name: str
    figure: str
    low: float | None
    high: float | None
    corners: tuple | None
    variants: int = 1

    @property
    def scale(self):
        return max(abs(bound) for bound in (self.low, self.high) if bound is not None)

    def margin(self, value):
        margins = []
        if self.low is not None:
            margins.append(value - self.low)
        if self.high is not None:
            margins.append(self.high - value)
        return min(margins)

    def applies(self, corner):
        return self.corners is None or corner in self.corners


def _read(path, seen):
    path = Path(path)
    if not path.is_absolute():
        path = ROOT / path
    if path in seen:
        raise SizingError(f"{path}: included twice")
    seen.add(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise SizingError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not valid TOML ({error})") from None
    specs = list(data.get("spec", []))
    if "include" in data:
        specs = _read(data["include"], seen) + specs
    return specs


def _bound(spec, key):
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"row {spec.get('name')}: key '{key}' is {value!r}, not a number")
    return float(value)


def _variants(at):
    counts = [len(value) if isinstance(value, list) else 1 for value in (at or {}).values()]
    return math.prod(counts)


def rules(config=CONFIG, counts=COUNTS, area_figure=AREA):
    """(rows that the loop judges, area row) from a configuration and its includes."""
    judged, area = [], None
    for spec in _read(config, set()):
        if spec.get("stretch") or spec.get("samples"):
            continue
        figure = spec.get("figure", "")
        if figure not in counts and figure != area_figure:
            continue
        rule = Rule(
            spec["name"],
            figure,
            _bound(spec, "min"),
            _bound(spec, "max"),
            tuple(spec["corners"]) if "corners" in spec else None,
            _variants(spec.get("at")),
        )
        if rule.low is None and rule.high is None:
            raise SizingError(f"row {rule.name} has neither min nor max")
        if figure == area_figure:
            area = rule
        else:
            judged.append(rule)
    missing = sorted(set(counts) - {rule.figure for rule in judged})
    if missing:
        raise SizingError(f"{config}: no row judges {', '.join(missing)}")
    if area is None:
        raise SizingError(f"{config}: no row judges {area_figure}")
    return judged, area


# judging one run

def simulate(config, folder, corners, schematic, benches=BENCHES):
    """Run the benches on one candidate, and return the run folder; a missed row keeps the run."""
    return runs.simulate(config, benches, folder, corners=corners, defines={"schematic": schematic}, misses=True)


@dataclass(frozen=True)
class Check:
    row: str
    corner: str
    margin: float
    scale: float
    value: float
    where: str
    index: int

    @property
    def relative(self):
        return self.margin / self.scale

    @property
    def key(self):
        return f"{self.row}@{self.corner}"


@dataclass(frozen=True)
class Verdict:
    constraints: tuple
    target: tuple
    relative: bool = False

    @property
    def feasible(self):
        return all(check.margin >= 0 for check in self.constraints)

    @property
    def objective(self):
        """Least margin of the target checks, in their unit or over their limits."""
        if self.relative:
            return worst(self.target, relative=True).relative
        return worst(self.target).margin

    @property
    def violation(self):
        """Sum of the relative margins below zero, the distance from feasibility."""
        return sum(-check.relative for check in self.constraints if check.margin < 0)

    def tightest(self):
        return worst(self.constraints, relative=True)


def worst(checks, relative=False):
    """The check with the least margin; the first of equal ones."""
    if not checks:
        raise SizingError("no checks to choose from")
    return min(checks, key=lambda check: check.relative if relative else check.margin)


def _judge_rule(found, rule, corner, counts=COUNTS):
    items = [item for item in found if item.row == rule.name and item.where.split()[0] == corner]
    places = list(dict.fromkeys(item.where for item in items))
    if len(places) != rule.variants:
        raise SizingError(f"row {rule.name} at {corner}: {len(places)} runs where {rule.variants} were expected")
    picked = None
    for where in places:
        # signoff writes a value once where several inputs print the same number
        values = [item.value for item in items if item.where == where]
        if len(values) > counts[rule.figure]:
            raise SizingError(f"row {rule.name} at {where}: {len(values)} values, more than {counts[rule.figure]}")
        full = len(values) == counts[rule.figure]
        for index, value in enumerate(values):
            check = Check(rule.name, corner, rule.margin(value), rule.scale, value, where, index if full else -1)
            if picked is None or check.margin < picked.margin:
                picked = check
    return picked


def judge(found, judged, area_rule, area, corners=CORNERS, target=TARGET):
    """Checks of one trial from its values.csv lines; a row without all its values fails."""
    constraints, goal = [], []
    for rule in judged:
        for corner in corners:
            if not rule.applies(corner):
                continue
            check = _judge_rule(found, rule, corner)
            if corner == target and rule.figure == ACQUISITION:
                goal.append(check)
            else:
                constraints.append(check)
    if not goal:
        raise SizingError(f"no acquisition row applies at {target}")
    constraints.append(Check(area_rule.name, "layout", area_rule.margin(area), area_rule.scale, area, "estimate", 0))
    return Verdict(tuple(constraints), tuple(goal))


def worst_input(run, where):
    """The input of the slowest acquisition of one acquire run, from its log."""
    found = runs.log_figures(run, "acquire", where, {"acq_ns": len(handmodel.INPUTS)})
    values = found["acq_ns"]
    return handmodel.INPUTS[values.index(max(values))]


# trials

@dataclass(frozen=True)
class Record:
    number: int
    state: str
    fingers: dict
    verdict: Verdict | None = None
    error: str = ""
    vin: float | None = None

    @property
    def feasible(self):
        return self.state == "complete" and self.verdict.feasible


def choose(records):
    """The best feasible trial, else the one nearest feasibility; the lower number among equals."""
    done = [record for record in records if record.state == "complete"]
    if not done:
        raise SizingError("no trial completed")
    feasible = [record for record in done if record.verdict.feasible]
    if feasible:
        return max(feasible, key=lambda record: (record.verdict.objective, -record.number))
    return min(done, key=lambda record: (record.verdict.violation, -record.verdict.objective, record.number))


def binding(records, chosen):
    """How often each constraint is missed by the trials that beat the chosen one at the target."""
    counts = {}
    for record in records:
        if record.state != "complete" or record.verdict.objective <= chosen.verdict.objective:
            continue
        for check in record.verdict.constraints:
            if check.margin < 0:
                counts[check.key] = counts.get(check.key, 0) + 1
    return sorted(counts.items(), key=lambda item: (-item[1], item[0]))


# bootstrapped variant

BOOT_CONFIG = ROOT / "signoff" / "sample_hold_boot.toml"
BOOT_DESIGN = ROOT / "designs" / "sample_hold_boot.toml"
BOOT_BENCHES = ("acquire", "sweep", "stress")

# ss_hot binds acquisition, ff_hot the pedestal spread and ss_cold the device stress. ff_cold is
# the worst corner of none of them in doc/bootstrap.rst, so it is left to the sign-off run.
BOOT_CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BOOT_COUNTS = COUNTS | {"stress.stress_V": len(handmodel.INPUTS)}
BOOT_AREA = "sample_hold_boot.area_um2"
STRESS = "stress.stress_V"
SPREAD = "sweep.pedestal_spread_mV"

# Widths in um of one finger each, and the side in um of the square boost capacitor. A side that
# gives less than the point's boost ratio (under about 4.3 um to 4.8 um here) is refused as the
# loader refuses it, and its trial is recorded as failed.
BOOT_GRIDS = (
    Grid("switch", 0.8, 2.0, 0.05),
    Grid("dummy", 0.42, 1.5, 0.01),
    Grid("boost", 4.0, 16.0, 0.25),
)


def boot_candidate(base, sizes, table=None):
    """The bootstrapped point with a new switch, dummy and boost side {role: um}, the rest kept.

    A boost capacitor under the point's ratio times the gate load is refused with the message
    that a netlist of such a point gets.
    """
    for grid in BOOT_GRIDS:
        _on_grid(sizes[grid.role], grid)
    switch = dataclasses.replace(base.switch, w=round(sizes["switch"] * base.switch.nf, 6))
    dummy = dataclasses.replace(base.dummy, w=round(sizes["dummy"] * base.dummy.nf, 6))
    side = sizes["boost"]
    circuit = dataclasses.replace(base.bootstrap, boost=design_points.HoldCap(side, side))
    point = dataclasses.replace(base, switch=switch, dummy=dummy, bootstrap=circuit)
    bootstrap.check_ratio(point, table)
    return point


def boot_sizes(point):
    boost = point.bootstrap.boost
    if boost.w != boost.l:
        raise SizingError(f"boost: {boost.w} by {boost.l} um is not square")
    return {"switch": point.switch.finger_w, "dummy": point.dummy.finger_w, "boost": boost.w}


def judge_boot(found, judged, corners=BOOT_CORNERS, counts=BOOT_COUNTS):
    """Checks of one trial of the bootstrapped variant; a row without all its values fails.

    Every row is a constraint. The spread and acquisition rows are the target too, so that the
    objective is the least of their margins over their limits.
    """
    constraints, goal = [], []
    for rule in judged:
        for corner in corners:
            if not rule.applies(corner):
                continue
            check = _judge_rule(found, rule, corner, counts)
            constraints.append(check)
            if rule.figure in (SPREAD, ACQUISITION):
                goal.append(check)
    if not goal:
        raise SizingError("no spread or acquisition row applies")
    return Verdict(tuple(constraints), tuple(goal), relative=True)


# variants

@dataclass(frozen=True)
class Variant:
    name: str
    config: Path
    design: Path
    benches: tuple
    corners: tuple
    grids: tuple
    counts: dict
    area: str
    load: object
    render: object
    candidate: object
    sizes: object


TGATE = Variant("tgate", CONFIG, DESIGN, BENCHES, CORNERS, GRIDS, COUNTS, AREA, design_points.load, netlist.render, candidate, fingers_of)
BOOT = Variant(
    "boot", BOOT_CONFIG, BOOT_DESIGN, BOOT_BENCHES, BOOT_CORNERS, BOOT_GRIDS, BOOT_COUNTS, BOOT_AREA,
    bootstrap.load, netlist.render_boot, boot_candidate, boot_sizes,
)
VARIANTS = {variant.name: variant for variant in (TGATE, BOOT)}


@dataclass
class Study:
    base: object
    out: Path
    render: object = None
    config: Path = None
    corners: tuple = None
    target: str = TARGET
    jobs: int = JOBS
    variant: Variant = TGATE

    def __post_init__(self):
        self.out = Path(self.out)
        self.render = self.render or self.variant.render
        self.config = Path(self.config or self.variant.config)
        self.corners = tuple(self.corners or self.variant.corners)
        self.judged, self.area_rule = rules(self.config, self.variant.counts, self.variant.area)

    def _judge(self, run, point):
        found = runs.values(run)
        if self.variant is BOOT:
            return judge_boot(found, self.judged, self.corners, self.variant.counts), None
        verdict = judge(found, self.judged, self.area_rule, area_um2(point), self.corners, self.target)
        return verdict, worst_input(run, worst(verdict.target).where)

    def trial(self, number, sizes):
        """Run and judge one candidate in its own folder; a failed run gives a failed record."""
        folder = self.out / f"trial_{number:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            point = self.variant.candidate(self.base, sizes)
            schematic = folder / "sample_hold.spice"
            schematic.write_text(self.render(point))
            run = simulate(self.config, folder / "run", self.corners, schematic, self.variant.benches)
            verdict, vin = self._judge(run, point)
            record = Record(number, "complete", sizes, verdict, vin=vin)
        except (runs.RunError, SizingError, design_points.DesignError, netlist.NetlistError, kit.KitError) as error:
            record = Record(number, "failed", sizes, error=str(error))
        (folder / "trial.json").write_text(json.dumps(describe(record), indent=1) + "\n")
        return record

    def run(self, trials, seed):
        import optuna

        optuna.logging.set_verbosity(optuna.logging.WARNING)
        sampler = optuna.samplers.TPESampler(
            seed=seed,
            n_startup_trials=min(10, max(1, trials // 2)),
            multivariate=True,
        )
        study = optuna.create_study(direction="maximize", sampler=sampler)
        study.enqueue_trial(self.variant.sizes(self.base))

        # Trials are asked for in batches of self.jobs and told in order, so that the sampler sees
        # the same history on every run and a fixed seed repeats the study.
        records = []
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            while len(records) < trials:
                batch = [study.ask() for _ in range(min(self.jobs, trials - len(records)))]
                asked = [
                    {grid.role: round(trial.suggest_float(grid.role, grid.low, grid.high, step=grid.step), 6) for grid in self.variant.grids}
                    for trial in batch
                ]
                done = list(pool.map(self.trial, [trial.number for trial in batch], asked))
                for trial, record in zip(batch, done):
                    if record.state == "complete":
                        for check in record.verdict.constraints:
                            trial.set_constraint(check.key, -check.relative)
                        study.tell(trial, record.verdict.objective)
                    else:
                        study.tell(trial, state=optuna.trial.TrialState.FAIL)
                records += done
        return records


# records and files

def describe(record):
    data = {"number": record.number, "state": record.state, "fingers": record.fingers, "vin": record.vin}
    if record.error:
        data["error"] = record.error
    if record.verdict is not None:
        verdict = record.verdict
        data.update(
            feasible=verdict.feasible,
            **{"objective" if verdict.relative else "objective_ns": verdict.objective},
            violation=verdict.violation,
            checks=[dataclasses.asdict(check) | {"target": check in verdict.target} for check in verdict.target + verdict.constraints],
        )
    return data


FIELDS = (
    "trial", "state", "wn_um", "wp_um", "wdn_um", "wdp_um", "area_um2", "feasible", "violation",
    "acq_ss_cold_ns", "acq_ss_cold_vin", "spread_worst_mV", "spread_worst_at", "tightest", "tightest_margin", "error",
)


def table_row(record, base):
    point = candidate(base, record.fingers)
    row = {
        "trial": record.number,
        "state": record.state,
        "wn_um": point.switch_n.w,
        "wp_um": point.switch_p.w,
        "wdn_um": point.dummy_n.w,
        "wdp_um": point.dummy_p.w,
        "area_um2": round(area_um2(point), 2),
        "error": record.error,
    }
    if record.verdict is not None:
        verdict = record.verdict
        target = worst(verdict.target)
        spreads = [check for check in verdict.constraints if check.row.startswith("pedestal_spread")]
        spread = max(spreads, key=lambda check: check.value) if spreads else None
        tightest = verdict.tightest()
        row.update(
            feasible=int(verdict.feasible),
            violation=f"{verdict.violation:.5g}",
            acq_ss_cold_ns=f"{target.value:.5g}",
            acq_ss_cold_vin=record.vin,
            spread_worst_mV=f"{spread.value:.5g}" if spread else "",
            spread_worst_at=spread.where if spread else "",
            tightest=tightest.key,
            tightest_margin=f"{tightest.margin:.5g}",
        )
    return row


BOOT_FIELDS = (
    "trial", "state", "switch_um", "dummy_um", "boost_um", "feasible", "violation", "objective",
    "acq_worst_ns", "acq_worst_at", "spread_worst_mV", "spread_worst_at", "stress_worst_V", "stress_worst_at",
    "tightest", "tightest_margin", "error",
)


def _greatest(checks, prefix):
    picked = [check for check in checks if check.row.startswith(prefix)]
    return max(picked, key=lambda check: check.value) if picked else None


def boot_table_row(record):
    row = {
        "trial": record.number,
        "state": record.state,
        "switch_um": record.fingers["switch"],
        "dummy_um": record.fingers["dummy"],
        "boost_um": record.fingers["boost"],
        "error": record.error,
    }
    if record.verdict is not None:
        verdict = record.verdict
        acquisition = max((check for check in verdict.target if check.row.startswith("acquisition")), key=lambda check: check.value)
        spread = _greatest(verdict.target, "pedestal_spread")
        stress = _greatest(verdict.constraints, "device_stress")
        tightest = verdict.tightest()
        row.update(
            feasible=int(verdict.feasible),
            violation=f"{verdict.violation:.5g}",
            objective=f"{verdict.objective:.5g}",
            acq_worst_ns=f"{acquisition.value:.5g}",
            acq_worst_at=acquisition.where,
            spread_worst_mV=f"{spread.value:.5g}" if spread else "",
            spread_worst_at=spread.where if spread else "",
            stress_worst_V=f"{stress.value:.5g}" if stress else "",
            stress_worst_at=stress.where if stress else "",
            tightest=tightest.key,
            tightest_margin=f"{tightest.margin:.5g}",
        )
    return row


def write_table(records, base, path, variant=TGATE):
    fields = BOOT_FIELDS if variant is BOOT else FIELDS
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=fields)
        writer.writeheader()
        for record in records:
            writer.writerow(boot_table_row(record) if variant is BOOT else table_row(record, base))


def point_text(point, note):
    parts = [
        f"# Generated by fujsampleprims.sizing (make size): {note}",
        f'kit = "{point.kit}"',
        f'cell = "{point.name}"',
        "",
        "# widths are totals in um, split evenly over nf fingers",
    ]
    for section, role in (("switch.nmos", "switch_n"), ("switch.pmos", "switch_p"), ("dummy.nmos", "dummy_n"), ("dummy.pmos", "dummy_p")):
        parts += _fet_lines(section, getattr(point, role))
    parts += _hold_lines(point)
    return "\n".join(parts) + "\n"


def _fet_lines(section, fet, extra=()):
    return [f"[{section}]", f"w = {fet.w:g}", f"l = {fet.l:g}", f"nf = {fet.nf}", *extra, ""]


def _hold_lines(point):
    return ["# cap_mim_m3_1, square; at least 200 fF at the low-capacitance corner", "[hold]", f"w = {point.hold.w:g}", f"l = {point.hold.l:g}"]


# comments of designs/sample_hold_boot.toml, kept with their devices
BOOT_NOTES = {
    "bottom_pass": [
        "# Weak on purpose. It sets how fast the bottom plate follows in, and so the gate's second step",
        "# from about vdd to vin plus vdd, which out must follow to keep the switch within 1.8 V.",
    ],
    "gate_reset": ["# long, because at 0.15 um its leak at ff_hot drains the boosted gate over a 200 ns track"],
}


def boot_point_text(point, note):
    if point.dummy_drive != "clkb":
        raise SizingError(f"dummy drive {point.dummy_drive!r}: only the plain dummy on clkb is sized")
    parts = [
        f"# Generated by fujsampleprims.sizing (python -m fujsampleprims.sizing --variant boot): {note}",
        "# Bootstrapped NMOS sample-and-hold, schematic only",
        f'kit = "{point.kit}"',
        f'cell = "{point.name}"',
        'variant = "bootstrap"',
        "",
        "# widths are totals in um, split evenly over nf fingers",
        *_fet_lines("switch.nmos", point.switch),
        "# plain dummy with its gate on clkb (see doc/bootstrap.rst); drive = \"bootstrap\" puts the gate",
        "# on a bootstrap of its own from a [dummy_bootstrap] table",
        *_fet_lines("dummy.nmos", point.dummy, ['drive = "clkb"']),
        "# the boost capacitor must be at least ratio times the load on the switch gate at every corner",
        "[bootstrap]",
        f"ratio = {point.boost_ratio:g}",
        "",
        "[bootstrap.boost]",
        f"w = {point.bootstrap.boost.w:g}",
        f"l = {point.bootstrap.boost.l:g}",
        "",
    ]
    for role in design_points.BOOTSTRAP:
        parts += BOOT_NOTES.get(role, [])
        parts += _fet_lines(f"bootstrap.{role}", point.bootstrap.devices[role])
    parts += _hold_lines(point)
    return "\n".join(parts) + "\n"


def write_point(point, path, note, variant=TGATE):
    """Write a design point and read it back through the loader before it replaces the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text((boot_point_text if variant is BOOT else point_text)(point, note))
    loaded = variant.load(partial)
    if variant.sizes(loaded) != variant.sizes(point) or loaded.transistors() != point.transistors():
        raise SizingError(f"{partial}: reads back as {variant.sizes(loaded)}")
    partial.replace(path)


# residual at the end of the track window

def residual(point, vin, corner, folder, config=CONFIG, render=netlist.render):
    """track_error_mV of the track bench at one input: how far out is from vin when clk falls."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "sample_hold.spice"
    schematic.write_text(render(point))
    run = runs.simulate(config, "track", folder / "run", corners=corner, defines={"schematic": schematic}, at={"vin": vin})
    found = runs.log_figures(run, "track", f"{corner} vin={vin}", {"track_error_mV": 1})
    return found["track_error_mV"][0]


# the hand model at the chosen point

def hand_comparisons(point, params, simulated):
    """handcheck's comparisons and tau, whose simulated value takes C from the noise bench's kT/C."""
    comparisons = handcheck.compare(point, params, simulated)
    ron = handcheck.at_input(simulated["cell"]["ron"]["ron_ohm"], 0.4)
    noise_uV = handcheck.at_input(simulated["cell"]["noise"]["sampled_noise_uV"], 0.4)
    if not noise_uV > 0:
        raise SizingError(f"sampled noise at 0.4 V is {noise_uV} uV")
    capacitance = handmodel.BOLTZMANN * (params.temp + 273.15) / (noise_uV * 1e-6) ** 2
    hand = handmodel.evaluate(point, params, 0.4)
    tau = handcheck.Comparison("tau_0p40", "ns", hand.tau_ns, ron * capacitance * 1e9)
    return [tau, *comparisons]


def hand_check(point, folder, corner="tt"):
    """The hand model against simulation at one point, through handcheck's runs."""
    params = handmodel.corner(corner)
    return hand_comparisons(point, params, handcheck.simulate(point, corner, folder))


def _check_only(path, folder):
    try:
        comparisons = hand_check(design_points.load(path), folder)
    except (handmodel.HandModelError, handcheck.CheckError, SizingError, runs.RunError, design_points.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{path} at tt, input 0.4 V unless named")
    for comparison in comparisons:
        print(comparison.line())
    return 0 if all(comparison.passed for comparison in comparisons) else 1


def margins(verdict):
    """{row@corner: margin over its limit} of every check."""
    return {check.key: round(check.relative, 5) for check in verdict.constraints}


def _boot_main(args, started):
    try:
        base = bootstrap.load(args.design)
        study = Study(base, Path(args.out), config=Path(args.config), jobs=args.jobs, variant=BOOT)
        records = study.run(args.trials, args.seed)
        write_table(records, base, study.out / "trials.csv", BOOT)
        chosen = choose(records)
        point = boot_candidate(base, chosen.fingers)
    except (SizingError, runs.RunError, design_points.DesignError, bootstrap.StressError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    start = records[0]
    summary = _summary(args, wall, records, chosen)
    feasible, failed = summary["feasible"], summary["failed"]
    verdict = chosen.verdict
    summary.update({
        "variant": "boot",
        "sizes_um": chosen.fingers,
        "objective": verdict.objective,
        "objective_check": dataclasses.asdict(worst(verdict.target, relative=True)),
        "tightest": dataclasses.asdict(verdict.tightest()),
        "margins": margins(verdict),
        "start_sizes_um": start.fingers,
        "start_objective": start.verdict.objective if start.state == "complete" else None,
        "start_margins": margins(start.verdict) if start.state == "complete" else None,
        "missed_by_better_trials": binding(records, chosen),
    })
    (study.out / "study.json").write_text(json.dumps(summary, indent=1) + "\n")

    state = "feasible" if chosen.feasible else f"infeasible, least violation {verdict.violation:.4g}"
    print(f"seed {args.seed}, {args.trials} trials ({feasible} feasible, {failed} failed), {wall:.0f} s")
    print(f"chosen trial {chosen.number} ({state}): " + ", ".join(f"{role} {size:g} um" for role, size in chosen.fingers.items()))
    goal = worst(verdict.target, relative=True)
    print(f"least spread or acquisition margin {goal.relative:.4g} of the limit, {goal.key} at {goal.where}")
    if start.state == "complete":
        first = worst(start.verdict.target, relative=True)
        print(f"design point (trial 0): {first.relative:.4g} of the limit, {first.key} at {first.where}")
    tightest = verdict.tightest()
    print(f"tightest constraint {tightest.key}: {tightest.value:.4g} at {tightest.where}, margin {tightest.margin:.4g}")
    if not feasible:
        print("no trial meets every constraint")
    if args.write:
        note = f"trial {chosen.number} of {args.trials}, seed {args.seed}"
        write_point(point, args.write, note, BOOT)
        print(f"wrote {args.write}")
    return 0


def _summary(args, wall, records, chosen):
    """The study's figures that both variants report."""
    return {
        "seed": args.seed,
        "trials": args.trials,
        "jobs": args.jobs,
        "wall_s": round(wall, 1),
        "feasible": sum(record.feasible for record in records),
        "failed": sum(record.state == "failed" for record in records),
        "chosen": chosen.number,
        "chosen_feasible": chosen.feasible,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.sizing")
    parser.add_argument("--variant", choices=sorted(VARIANTS), default="tgate", help="cell variant to size")
    parser.add_argument("--trials", type=int)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--check", help="compare the hand model with simulation at this design point, and run no study")
    parser.add_argument("--out", help="folder for the trials (build/size, or build/size_boot)")
    parser.add_argument("--write", help="design point to write the chosen trial to")
    parser.add_argument("--design", help="starting point, enqueued as trial 0 (the variant's design point)")
    parser.add_argument("--config", help="sign-off configuration (the variant's own)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="trials side by side; part of the study's definition")
    args = parser.parse_args(argv)
    variant = VARIANTS[args.variant]
    args.out = args.out or ("build/size" if variant is TGATE else "build/size_boot")
    args.design = args.design or str(variant.design)
    args.config = args.config or str(variant.config)
    if args.check:
        if variant is not TGATE:
            parser.error("--check compares the transmission gate's hand model")
        return _check_only(args.check, Path(args.out) / "handcheck")
    if args.trials is None or args.seed is None:
        parser.error("--trials and --seed are required for a study")
    if args.trials < 1 or args.jobs < 1:
        parser.error("--trials and --jobs must be at least 1")

    started = time.monotonic()
    if variant is BOOT:
        return _boot_main(args, started)
    try:
        base = design_points.load(args.design)
        study = Study(base, Path(args.out), config=Path(args.config), jobs=args.jobs)
        records = study.run(args.trials, args.seed)
        write_table(records, base, study.out / "trials.csv")
        chosen = choose(records)
        point = candidate(base, chosen.fingers)
        target = worst(chosen.verdict.target)
        vin = chosen.vin
        short = residual(point, vin, study.target, study.out / "residual", study.config)
        comparisons = hand_check(point, study.out / "handcheck")
    except (SizingError, runs.RunError, design_points.DesignError, handmodel.HandModelError, handcheck.CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    misses = binding(records, chosen)
    summary = _summary(args, wall, records, chosen)
    feasible, failed = summary["feasible"], summary["failed"]
    summary.update({
        "widths_um": {role: getattr(point, role).w for role in fingers_of(point)},
        "area_um2": round(area_um2(point), 2),
        "acq_ss_cold_ns": target.value,
        "acq_ss_cold_at": target.where,
        "acq_ss_cold_vin": vin,
        "track_error_ss_cold_mV": short,
        "tightest": dataclasses.asdict(chosen.verdict.tightest()),
        "missed_by_better_trials": misses,
        "hand_over_simulated_tt": {item.name: [item.hand, item.simulated, item.ratio] for item in comparisons},
    })
    (study.out / "study.json").write_text(json.dumps(summary, indent=1) + "\n")

    verdict = "feasible" if chosen.feasible else f"infeasible, least violation {chosen.verdict.violation:.4g}"
    print(f"seed {args.seed}, {args.trials} trials ({feasible} feasible, {failed} failed), {wall:.0f} s")
    print(f"chosen trial {chosen.number} ({verdict}): " + ", ".join(f"{role} {w:g} um" for role, w in summary["widths_um"].items()))
    print(f"ss_cold acquisition {target.value:.4g} ns at {vin} V ({target.where}), {short:.4g} mV short at the end of the window")
    tightest = chosen.verdict.tightest()
    print(f"tightest constraint {tightest.key}: {tightest.value:.4g} at {tightest.where}, margin {tightest.margin:.4g}")
    for key, count in misses[:5]:
        print(f"missed by {count} of the trials with a better ss_cold acquisition: {key}")
    if not feasible:
        print("no trial meets every constraint")
    for comparison in comparisons:
        print(comparison.line())
    if args.write:
        note = f"trial {chosen.number} of {args.trials}, seed {args.seed}"
        write_point(point, args.write, note)
        print(f"wrote {args.write}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
