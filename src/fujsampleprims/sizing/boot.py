"""Sizing of the bootstrapped switch, which maximises its least spread or acquisition margin."""

import dataclasses
import sys
import time

from .. import design as design_points
from .. import bootstrap, handmodel, netlist, runs
from ..runs import ROOT
from .study import (
    Grid, SizingError, Variant, Verdict, binding, chosen_line, fet_lines, hold_lines, judge_rule, margins, on_grid,
    report, run_study, worst,
)

CONFIG = ROOT / "signoff" / "sample_hold_boot.toml"
DESIGN = ROOT / "designs" / "sample_hold_boot.toml"
BENCHES = ("acquire", "sweep", "stress")

# ss_hot binds acquisition, ff_hot the pedestal spread and ss_cold the device stress. ff_cold is
# the worst corner of none of them in doc/bootstrap.rst, so it is left to the sign-off run.
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")

# values each run prints under a figure: one per input, or one per run
COUNTS = {
    "sweep.pedestal_mV": len(handmodel.INPUTS),
    "sweep.pedestal_spread_mV": 1,
    "acquire.acq_ns": len(handmodel.INPUTS),
    "stress.stress_V": len(handmodel.INPUTS),
}
ACQUISITION = "acquire.acq_ns"
SPREAD = "sweep.pedestal_spread_mV"
STRESS = "stress.stress_V"
AREA = "sample_hold_boot.area_um2"


# search grid

# Widths in um of one finger each, and the side in um of the square boost capacitor. A side that
# gives less than the point's boost ratio (under about 4.3 um to 4.8 um here) is refused by
# bootstrap.check_ratio, as a netlist of that point would be, and its trial is recorded as failed.
GRIDS = (
    Grid("switch", 0.8, 2.0, 0.05),
    Grid("dummy", 0.42, 1.5, 0.01),
    Grid("boost", 4.0, 16.0, 0.25),
)


def candidate(base, sizes, table=None):
    """The bootstrapped point with a new switch, dummy and boost side {role: um}, the rest kept.

    A boost capacitor under the point's ratio times the gate load is refused with the message
    that a netlist of such a point gets.
    """
    for grid in GRIDS:
        on_grid(sizes[grid.role], grid)
    switch = dataclasses.replace(base.switch, w=round(sizes["switch"] * base.switch.nf, 6))
    dummy = dataclasses.replace(base.dummy, w=round(sizes["dummy"] * base.dummy.nf, 6))
    side = sizes["boost"]
    circuit = dataclasses.replace(base.bootstrap, boost=design_points.HoldCap(side, side))
    point = dataclasses.replace(base, switch=switch, dummy=dummy, bootstrap=circuit)
    bootstrap.check_ratio(point, table)
    return point


def sizes_of(point):
    boost = point.bootstrap.boost
    if boost.w != boost.l:
        raise SizingError(f"boost: {boost.w} by {boost.l} um is not square")
    return {"switch": point.switch.finger_w, "dummy": point.dummy.finger_w, "boost": boost.w}


# judging one run

def judge(found, judged, corners=CORNERS, counts=COUNTS):
    """Checks of one trial of the bootstrapped variant; a row without all its values fails.

    Every row is a constraint. The spread and acquisition rows are the target too, so that the
    objective is the least of their margins over their limits.
    """
    constraints, goal = [], []
    for rule in judged:
        for corner in corners:
            if not rule.applies(corner):
                continue
            check = judge_rule(found, rule, corner, counts)
            constraints.append(check)
            if rule.figure in (SPREAD, ACQUISITION):
                goal.append(check)
    if not goal:
        raise SizingError("no spread or acquisition row applies")
    return Verdict(tuple(constraints), tuple(goal), relative=True)


def judge_trial(study, run, point):
    return judge(runs.values(run), study.judged, study.corners, study.variant.counts), None


# trials.csv and the design point

FIELDS = (
    "trial", "state", "switch_um", "dummy_um", "boost_um", "feasible", "violation", "objective",
    "acq_worst_ns", "acq_worst_at", "spread_worst_mV", "spread_worst_at", "stress_worst_V", "stress_worst_at",
    "tightest", "tightest_margin", "error",
)


def _greatest(checks, prefix):
    picked = [check for check in checks if check.row.startswith(prefix)]
    return max(picked, key=lambda check: check.value) if picked else None


def table_row(record, base):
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


# comments of designs/sample_hold_boot.toml, kept with their devices
NOTES = {
    "bottom_pass": [
        "# Weak on purpose. It sets how fast the bottom plate follows in, and so the gate's second step",
        "# from about vdd to vin plus vdd, which out must follow to keep the switch within 1.8 V.",
    ],
    "gate_reset": ["# long, because at 0.15 um its leak at ff_hot drains the boosted gate over a 200 ns track"],
}


def point_text(point, note):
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
        *fet_lines("switch.nmos", point.switch),
        "# plain dummy with its gate on clkb (see doc/bootstrap.rst); drive = \"bootstrap\" puts the gate",
        "# on a bootstrap of its own from a [dummy_bootstrap] table",
        *fet_lines("dummy.nmos", point.dummy, ['drive = "clkb"']),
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
        parts += NOTES.get(role, [])
        parts += fet_lines(f"bootstrap.{role}", point.bootstrap.devices[role])
    parts += hold_lines(point)
    return "\n".join(parts) + "\n"


# study and report

def main(args, started):
    try:
        study, records, chosen, point = run_study(args, VARIANT)
    except (SizingError, runs.RunError, design_points.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    start = records[0]
    verdict = chosen.verdict
    figures = {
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
    }

    goal = worst(verdict.target, relative=True)
    lines = [
        chosen_line(chosen, chosen.fingers),
        f"least spread or acquisition margin {goal.relative:.4g} of the limit, {goal.key} at {goal.where}",
    ]
    if start.state == "complete":
        first = worst(start.verdict.target, relative=True)
        lines.append(f"design point (trial 0): {first.relative:.4g} of the limit, {first.key} at {first.where}")
    return report(args, study, records, chosen, point, wall, figures, lines)


VARIANT = Variant(
    name="boot",
    config=CONFIG,
    design=DESIGN,
    out="build/size_boot",
    benches=BENCHES,
    corners=CORNERS,
    grids=GRIDS,
    counts=COUNTS,
    area=AREA,
    load=bootstrap.load,
    render=netlist.render_boot,
    candidate=candidate,
    sizes=sizes_of,
    judge=judge_trial,
    fields=FIELDS,
    table_row=table_row,
    point_text=point_text,
    main=main,
)
