"""Sizing of the bootstrapped switch: the least margin over every row, with estimated layout couplings.

This is the variant's second study (doc/bootstrap.rst, "Second sizing study"). Every row of the
configuration that is not a Monte Carlo or stretch row is a constraint at every corner it applies
to, the supply rows included, and so is an estimate of the area. The objective is the least
margin over all of them, each divided by its limit. The candidate netlists carry fixed capacitors
from the switch gate, the boost capacitor's plates and the control net to out, of an estimated
layout value; they are written only into the study's trial folders.
"""

import dataclasses
import sys
import time

from .. import design as design_points
from .. import bootstrap, handmodel, netlist, runs
from ..runs import ROOT
from .study import (
    Check, Grid, SizingError, Variant, Verdict, binding, chosen_line, fet_lines, hold_lines, judge_rule, margins,
    on_grid, report, run_study, worst,
)

CONFIG = ROOT / "signoff" / "sample_hold_boot.toml"
DESIGN = ROOT / "designs" / "sample_hold_boot.toml"
BENCHES = ("acquire", "sweep", "stress")

# every corner of the table, ff_cold included: at the first study's chosen point its pedestal came
# within 0.1 mV of ff_hot's
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# values each run prints under a figure: one per input, or one per run
COUNTS = {
    "sweep.pedestal_mV": len(handmodel.INPUTS),
    "sweep.pedestal_spread_mV": 1,
    "acquire.acq_ns": len(handmodel.INPUTS),
    "stress.stress_V": len(handmodel.INPUTS),
}
AREA = "sample_hold_boot.area_um2"


# search grid

# Widths in um of one finger each, and sides in um of the square capacitors.
# - switch: from the first study's feasible region (1.0 um to 1.3 um) outwards. A wider switch is
#   the move for acquisition at ss_hot and 1.14 V, which the first point misses; 3 um is past any
#   point whose spread could hold with the plain dummy.
# - dummy: from the kit's least width, which the first study reached, to 1.5 um.
# - boost: a side that gives less than the point's boost ratio is refused by bootstrap.check_ratio,
#   as a netlist of that point would be, and its trial is recorded as failed.
# - bottom_pass: its width sets how soon the gate takes its second step, from about vdd to vin plus
#   the boost, so it trades acquisition against the stress row. Its length stays 0.5 um.
# - hold: from 10.6 um, the least square side that holds 200 fF at the low-capacitance corner
#   (design.HOLD_MIN_F), to 16 um. A larger hold capacitor divides the channel charge and the
#   estimated couplings, and slows acquisition.
# Every other bootstrap device and the boost ratio of 5 are kept: they set the stress row and the
# boost level, which the boost side already moves. The switch, dummy and bottom_pass keep one
# finger each.
GRIDS = (
    Grid("switch", 0.8, 3.0, 0.05),
    Grid("dummy", 0.42, 1.5, 0.01),
    Grid("boost", 4.0, 16.0, 0.25),
    Grid("bottom_pass", 0.42, 2.0, 0.02),
    Grid("hold", 10.6, 16.0, 0.1),
)


def candidate(base, sizes, table=None, grids=GRIDS):
    """The bootstrapped point with new sizes {role: um} for every role of the grids, the rest kept.

    A boost capacitor under the point's ratio times the gate load is refused with the message
    that a netlist of such a point gets. A hold capacitor under 200 fF at the low corner is
    refused when the trial's netlist is rendered (netlist.hold_capacitor).
    """
    roles = [grid.role for grid in grids]
    if sorted(sizes) != sorted(roles):
        raise SizingError(f"sizes of {', '.join(sorted(sizes))}, where the grid has {', '.join(roles)}")
    for grid in grids:
        on_grid(sizes[grid.role], grid)

    def resized(fet, role):
        return dataclasses.replace(fet, w=round(sizes[role] * fet.nf, 6)) if role in sizes else fet

    devices = dict(base.bootstrap.devices)
    devices["bottom_pass"] = resized(devices["bottom_pass"], "bottom_pass")
    side = sizes["boost"]
    circuit = dataclasses.replace(base.bootstrap, devices=devices, boost=design_points.HoldCap(side, side))
    hold = design_points.HoldCap(sizes["hold"], sizes["hold"])
    upper = base.upper_dummy
    if "upper" in sizes:
        if upper is None:
            raise SizingError("upper: the starting point has no PMOS dummy to size")
        upper = resized(upper, "upper")
    point = dataclasses.replace(
        base, switch=resized(base.switch, "switch"), dummy=resized(base.dummy, "dummy"),
        bootstrap=circuit, hold=hold, upper_dummy=upper,
    )
    bootstrap.check_ratio(point, table)
    return point


def sizes_of(point, grids=GRIDS):
    """{role: um} of a point, for every role of the grids."""
    found = {}
    for role in (grid.role for grid in grids):
        if role in ("boost", "hold"):
            capacitor = point.bootstrap.boost if role == "boost" else point.hold
            if capacitor.w != capacitor.l:
                raise SizingError(f"{role}: {capacitor.w} by {capacitor.l} um is not square")
            found[role] = capacitor.w
        elif role == "upper":
            if point.upper_dummy is None:
                raise SizingError("upper: the point has no PMOS dummy")
            found[role] = point.upper_dummy.finger_w
        else:
            fet = {"switch": point.switch, "dummy": point.dummy}.get(role) or point.bootstrap.devices[role]
            found[role] = fet.finger_w
    return found


# estimated layout

# Capacitance from an inner net to out in a layout, in fF: a fixed part for the route and a part
# per um of switch width. The basis, in doc/bootstrap.rst ("Estimated couplings"):
# - gate: one contacted finger edge of the switch next to out, about 0.03 fF per um of gate edge
#   in the tg_switch layout (architecture, "Layout of sample_hold_boot"), plus 0.02 fF of route;
#   0.053 fF at 1.1 um, the "about 0.05 fF" of the plan.
# - top, bottom, control: 0.02 fF each, a met1 route of about 0.5 um that runs beside out at 1 um
#   (Magic's met1 sidewall term of the kit, 44 aF/um over (1 um + 0.25 um), 35 aF/um). top's met4
#   plate beside out's met4 plate would couple far more (94 aF/um over (d + 0.57 um) along 8.5 um
#   of edge), so the layout puts a vss line between the two capacitors; the estimate assumes it.
COUPLINGS = {
    "gate": (0.02, 0.03),
    "top": (0.02, 0.0),
    "bottom": (0.02, 0.0),
    "control": (0.02, 0.0),
}


def couplings_fF(point):
    """{net: fF} of the estimated layout capacitance from each inner net to out."""
    width = point.switch.finger_w
    return {net: round(fixed + per_um * width, 6) for net, (fixed, per_um) in COUPLINGS.items()}


TRIAL_NOTE = "* Trial netlist of the sizing study with estimated layout couplings to out; never signed off"


def render_trial(point):
    """The point's netlist with the estimated couplings to out inside the switch's subcircuit.

    The couplings are ideal capacitors, so a trial netlist is never the cell's netlist.
    """
    text = netlist.render_boot(point)
    end = f".ends {point.name}_switch\n"
    if text.count(end) != 1:
        raise SizingError(f"the rendered netlist has {text.count(end)} lines '{end.strip()}', not one")
    lines = ["* estimated layout couplings to out (sizing study only)"]
    lines += [f"ccouple_{net} {net} out {value:g}f" for net, value in couplings_fF(point).items()]
    text = text.replace(end, "\n".join(lines) + "\n" + end)
    first, rest = text.split("\n", 1)
    if not first.startswith("* Generated by fujsampleprims.netlist"):
        raise SizingError(f"the rendered netlist starts with {first!r}")
    return f"{TRIAL_NOTE}\n* rendered by fujsampleprims.netlist from {point.source.as_posix()}, sizes replaced\n{rest}"


# MIM rules of the kit (Magic's sky130A.tech): met3 encloses the capacitor by 0.14 um (capm.3), and
# a capacitor keeps 1.34 um from unrelated met3 (capm.11), which the other capacitor's bottom plate is.
MIM_ENCLOSURE_UM = 0.14
MIM_TO_OTHER_MET3_UM = 1.34


def area_estimate_um2(point):
    """The least footprint in um^2: the hold and boost capacitors side by side on met3, with every
    device under them (architecture, "Layout of sample_hold_boot"). It is a lower bound, since the
    devices and rings may need more room than the capacitors give."""
    hold, boost = point.hold, point.bootstrap.boost
    width = hold.w + boost.w + MIM_TO_OTHER_MET3_UM + 3 * MIM_ENCLOSURE_UM
    height = max(hold.l, boost.l) + 2 * MIM_ENCLOSURE_UM
    return width * height


# judging one run

def area_check(point, rule):
    """The area row held to the estimated footprint."""
    estimate = area_estimate_um2(point)
    return Check(rule.name, "estimate", rule.margin(estimate), rule.scale, estimate, "estimated footprint", -1)


def judge(found, judged, corners=CORNERS, counts=COUNTS, extra=()):
    """Checks of one trial of the bootstrapped variant; a row without all its values fails.

    Every row at every corner it applies to is a constraint, with the checks in extra (the area
    estimate), and the objective is the least margin over all of them, each over its limit.
    """
    constraints = []
    for rule in judged:
        for corner in corners:
            if rule.applies(corner):
                constraints.append(judge_rule(found, rule, corner, counts))
    if not constraints:
        raise SizingError("no row applies at the study's corners")
    constraints = tuple(constraints) + tuple(extra)
    return Verdict(constraints, constraints, relative=True)


def judge_trial(study, run, point):
    extra = (area_check(point, study.area_rule),)
    return judge(runs.values(run), study.judged, study.corners, study.variant.counts, extra), None


# trials.csv and the design point

FIELDS = (
    "trial", "state", "switch_um", "dummy_um", "boost_um", "bottom_pass_um", "hold_um", "upper_um",
    "feasible", "violation", "objective", "least_at", "least_where",
    "acq_worst_ns", "acq_worst_at", "pedestal_worst_mV", "pedestal_worst_at", "spread_worst_mV", "spread_worst_at",
    "stress_worst_V", "stress_worst_at", "area_estimate_um2", "error",
)


def family(row):
    """The kind of figure a row judges, from its name: acq, spread, pedestal, stress or area."""
    for prefix, kind in (("acquisition", "acq"), ("pedestal_spread", "spread"), ("pedestal", "pedestal"),
                         ("device_stress", "stress"), ("area", "area")):
        if row.startswith(prefix):
            return kind
    raise SizingError(f"row {row}: no kind of figure is known for it")


WORST = (("acq", "ns"), ("pedestal", "mV"), ("spread", "mV"), ("stress", "V"))


def table_row(record, base):
    row = {"trial": record.number, "state": record.state, "error": record.error}
    row.update({f"{role}_um": size for role, size in record.fingers.items()})
    if record.verdict is None:
        return row
    verdict = record.verdict
    least = verdict.tightest()
    row.update(feasible=int(verdict.feasible), violation=f"{verdict.violation:.5g}",
               objective=f"{verdict.objective:.5g}", least_at=least.key, least_where=least.where)
    for kind, unit in WORST:
        checks = [check for check in verdict.constraints if family(check.row) == kind]
        if checks:
            check = worst(checks)
            row[f"{kind}_worst_{unit}"] = f"{check.value:.5g}"
            row[f"{kind}_worst_at"] = f"{check.row} {check.where}"
    for check in verdict.constraints:
        if family(check.row) == "area":
            row["area_estimate_um2"] = f"{check.value:.5g}"
    return row


# comments of designs/sample_hold_boot.toml, kept with their devices
NOTES = {
    "bottom_pass": [
        "# Weak on purpose. It sets how fast the bottom plate follows in, and so the gate's second step",
        "# from about vdd to vin plus vdd, which out must follow to keep the switch within 1.8 V.",
    ],
    "gate_reset": ["# long, because at 0.15 um its leak at ff_hot drains the boosted gate over a 200 ns track"],
}


def point_text(point, note, variant="boot"):
    if point.dummy_drive != "clkb":
        raise SizingError(f"dummy drive {point.dummy_drive!r}: only the plain dummy on clkb is sized")
    parts = [
        f"# Generated by fujsampleprims.sizing (python -m fujsampleprims.sizing --variant {variant}): {note}",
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
        *([
            "# PMOS dummy on clkb with source and drain on out and its well on vdd: its holes reach out at",
            "# the hold edge only at the upper inputs, where the NMOS dummy has turned off",
            *fet_lines("dummy.pmos", point.upper_dummy),
        ] if point.upper_dummy else []),
        "# the boost capacitor must be at least ratio times the load on the switch gate at every corner",
        "[bootstrap]",
        f"ratio = {point.boost_ratio:g}",
        "",
        "[bootstrap.boost]",
        f"w = {point.bootstrap.boost.w:g}",
        f"l = {point.bootstrap.boost.l:g}",
        "",
    ]
    for role in design_points.bootstrap_terminals(point.bootstrap.devices):
        parts += NOTES.get(role, [])
        parts += fet_lines(f"bootstrap.{role}", point.bootstrap.devices[role])
    parts += hold_lines(point)
    return "\n".join(parts) + "\n"


# study and report

def study_main(args, started, variant):
    """Run a study of one of the bootstrapped variants and report it."""
    try:
        study, records, chosen, point = run_study(args, variant)
    except (SizingError, runs.RunError, design_points.DesignError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    start = records[0]
    verdict = chosen.verdict
    least = verdict.tightest()
    figures = {
        "variant": variant.name,
        "sizes_um": chosen.fingers,
        "couplings_fF": couplings_fF(point),
        "area_estimate_um2": round(area_estimate_um2(point), 2),
        "objective": verdict.objective,
        "tightest": dataclasses.asdict(least),
        "margins": margins(verdict),
        "start_sizes_um": start.fingers,
        "start_objective": start.verdict.objective if start.state == "complete" else None,
        "start_margins": margins(start.verdict) if start.state == "complete" else None,
        "missed_by_better_trials": binding(records, chosen),
    }
    lines = [
        chosen_line(chosen, chosen.fingers),
        f"least margin over every row {least.relative:.4g} of the limit, {least.key} at {least.where}",
    ]
    if start.state == "complete":
        first = start.verdict.tightest()
        lines.append(f"starting point (trial 0): {first.relative:.4g} of the limit, {first.key} at {first.where}")
    return report(args, study, records, chosen, point, wall, figures, lines)


def variant(name, design, out, grids):
    """A study of the bootstrapped cell over the given grids, whose main runs and reports it."""
    made = Variant(
        name=name,
        config=CONFIG,
        design=design,
        out=out,
        benches=BENCHES,
        corners=CORNERS,
        grids=grids,
        counts=COUNTS,
        area=AREA,
        load=bootstrap.load,
        render=render_trial,
        candidate=lambda base, sizes, table=None: candidate(base, sizes, table, grids),
        sizes=lambda point: sizes_of(point, grids),
        judge=judge_trial,
        fields=FIELDS,
        table_row=table_row,
        point_text=lambda point, note: point_text(point, note, name),
        main=lambda args, started: study_main(args, started, made),
    )
    return made


VARIANT = variant("boot", DESIGN, "build/size_boot", GRIDS)
