"""Optuna study, trial folders and summary shared by the sizing variants."""

import csv
import dataclasses
import json
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import design as design_points
from .. import kit, netlist, runs, tomlfile
from ..runs import ROOT

JOBS = 5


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


def on_grid(value, grid, what=""):
    """Refuse a size outside the grid's range or off its step; what names the size in the message."""
    if not grid.low - 1e-9 <= value <= grid.high + 1e-9:
        raise SizingError(f"{grid.role}: {what}{value} um is outside {grid.low} to {grid.high} um")
    steps = (value - grid.low) / grid.step
    if abs(steps - round(steps)) > 1e-6:
        raise SizingError(f"{grid.role}: {what}{value} um is off the {grid.step} um grid")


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


def read_chain(config):
    """The tables of a configuration and of its includes, the included ones first."""
    path, found, seen = Path(config), [], set()
    while path is not None:
        if not path.is_absolute():
            path = ROOT / path
        if path in seen:
            raise SizingError(f"{path}: included twice")
        seen.add(path)
        data = tomlfile.read(path, SizingError)
        found.insert(0, data)
        path = Path(data["include"]) if "include" in data else None
    return found


def read_specs(config):
    """Every [[spec]] of a configuration, its includes' first."""
    return [spec for data in read_chain(config) for spec in data.get("spec", [])]


def bound(spec, key):
    """A row's min or max as a float, None where it is not given."""
    value = spec.get(key)
    if value is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizingError(f"row {spec.get('name')}: key '{key}' is {value!r}, not a number")
    return float(value)


def _variants(at):
    counts = [len(value) if isinstance(value, list) else 1 for value in (at or {}).values()]
    return math.prod(counts)


def rules(config, counts, area_figure):
    """(rows that the loop judges, area row) from a configuration and its includes.

    counts maps each judged figure to the values one run prints of it.
    """
    judged, area = [], None
    for spec in read_specs(config):
        if spec.get("stretch") or spec.get("samples"):
            continue
        figure = spec.get("figure", "")
        if figure not in counts and figure != area_figure:
            continue
        rule = Rule(
            spec["name"],
            figure,
            bound(spec, "min"),
            bound(spec, "max"),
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

def simulate(config, folder, corners, schematic, benches):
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


def judge_rule(found, rule, corner, counts):
    """The check of one row at one corner, from the least margin over its runs and inputs."""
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


# variants

@dataclass(frozen=True)
class Variant:
    """One cell variant as the study sees it.

    judge(study, run, point) gives a trial's verdict and the input of its worst acquisition (or
    None), table_row(record, base) one line of trials.csv, and main(args, started) the command
    line's study and report. check(path, folder), where given, serves --check.
    """

    name: str
    config: Path
    design: Path
    out: str
    benches: tuple
    corners: tuple
    grids: tuple
    counts: dict
    area: str
    load: object
    render: object
    candidate: object
    sizes: object
    judge: object
    fields: tuple
    table_row: object
    point_text: object
    main: object
    check: object = None


@dataclass
class Study:
    base: object
    out: Path
    variant: Variant
    render: object = None
    config: Path = None
    corners: tuple = None
    jobs: int = JOBS

    def __post_init__(self):
        self.out = Path(self.out)
        self.render = self.render or self.variant.render
        self.config = Path(self.config or self.variant.config)
        self.corners = tuple(self.corners or self.variant.corners)
        self.judged, self.area_rule = rules(self.config, self.variant.counts, self.variant.area)

    def trial(self, number, sizes):
        """Run and judge one candidate in its own folder; a failed run gives a failed record."""
        folder = self.out / f"trial_{number:03d}"
        folder.mkdir(parents=True, exist_ok=True)
        try:
            point = self.variant.candidate(self.base, sizes)
            schematic = folder / "sample_hold.spice"
            schematic.write_text(self.render(point))
            run = simulate(self.config, folder / "run", self.corners, schematic, self.variant.benches)
            verdict, vin = self.variant.judge(self, run, point)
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
            # a check that is both a target and a constraint is written once
            checks=[dataclasses.asdict(check) | {"target": check in verdict.target}
                    for check in dict.fromkeys(verdict.target + verdict.constraints)],
        )
    return data


def write_table(records, base, path, variant):
    with Path(path).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=variant.fields)
        writer.writeheader()
        for record in records:
            writer.writerow(variant.table_row(record, base))


def fet_lines(section, fet, extra=()):
    return [f"[{section}]", f"w = {fet.w:g}", f"l = {fet.l:g}", f"nf = {fet.nf}", *extra, ""]


def hold_lines(point):
    return ["# cap_mim_m3_1, square; at least 200 fF at the low-capacitance corner", "[hold]", f"w = {point.hold.w:g}", f"l = {point.hold.l:g}"]


def write_point(point, path, note, variant):
    """Write a design point and read it back through the loader before it replaces the old one."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text(variant.point_text(point, note))
    loaded = variant.load(partial)
    if variant.sizes(loaded) != variant.sizes(point) or loaded.transistors() != point.transistors():
        raise SizingError(f"{partial}: reads back as {variant.sizes(loaded)}")
    partial.replace(path)


# summary

def margins(verdict):
    """{row@corner: margin over its limit} of every check."""
    return {check.key: round(check.relative, 5) for check in verdict.constraints}


def summary_of(args, wall, records, chosen):
    """The study's figures that every variant reports."""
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


def chosen_line(chosen, sizes):
    state = "feasible" if chosen.feasible else f"infeasible, least violation {chosen.verdict.violation:.4g}"
    return f"chosen trial {chosen.number} ({state}): " + ", ".join(f"{role} {size:g} um" for role, size in sizes.items())


# command line

def run_study(args, variant):
    """(study, records, chosen trial, its point) of a study from the command line's settings."""
    base = variant.load(args.design)
    study = Study(base, Path(args.out), variant, config=Path(args.config), jobs=args.jobs)
    records = study.run(args.trials, args.seed)
    write_table(records, base, study.out / "trials.csv", variant)
    chosen = choose(records)
    return study, records, chosen, variant.candidate(base, chosen.fingers)


def report(args, study, records, chosen, point, wall, figures, lines):
    """Write study.json with the variant's own figures, print its lines between the totals and the
    tightest constraint, and write the chosen point where asked."""
    summary = summary_of(args, wall, records, chosen) | figures
    (study.out / "study.json").write_text(json.dumps(summary, indent=1) + "\n")

    print(f"seed {args.seed}, {args.trials} trials ({summary['feasible']} feasible, {summary['failed']} failed), {wall:.0f} s")
    for line in lines:
        print(line)
    tightest = chosen.verdict.tightest()
    print(f"tightest constraint {tightest.key}: {tightest.value:.4g} at {tightest.where}, margin {tightest.margin:.4g}")
    if not summary["feasible"]:
        print("no trial meets every constraint")
    if args.write:
        note = f"trial {chosen.number} of {args.trials}, seed {args.seed}"
        write_point(point, args.write, note, study.variant)
        print(f"wrote {args.write}")
    return 0
