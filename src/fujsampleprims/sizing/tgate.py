"""Sizing of the transmission gate, which maximises the worst acquisition margin at ss_cold."""

import dataclasses
import sys
import time
from pathlib import Path

from .. import design as design_points
from .. import handcheck, handmodel, netlist, runs
from ..runs import ROOT
from .study import (
    Check, Grid, SizingError, Variant, Verdict, binding, chosen_line, fet_lines, hold_lines, judge_rule, on_grid,
    report, run_study, worst,
)

CONFIG = ROOT / "signoff" / "sample_hold.toml"
DESIGN = ROOT / "designs" / "sample_hold.toml"
BENCHES = ("acquire", "sweep")
CORNERS = ("tt", "ss_cold", "ff_hot")
TARGET = "ss_cold"

# values each run prints under a figure: one per input, or one per run
COUNTS = {
    "sweep.pedestal_mV": len(handmodel.INPUTS),
    "sweep.pedestal_spread_mV": 1,
    "acquire.acq_ns": len(handmodel.INPUTS),
}
ACQUISITION = "acquire.acq_ns"
AREA = "sample_hold.area_um2"


# search grid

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
        on_grid(finger, grid, "finger width ")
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


# judging one run

def judge(found, judged, area_rule, area, corners=CORNERS, target=TARGET):
    """Checks of one trial from its values.csv lines; a row without all its values fails."""
    constraints, goal = [], []
    for rule in judged:
        for corner in corners:
            if not rule.applies(corner):
                continue
            check = judge_rule(found, rule, corner, COUNTS)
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


def judge_trial(study, run, point):
    verdict = judge(runs.values(run), study.judged, study.area_rule, area_um2(point), study.corners)
    return verdict, worst_input(run, worst(verdict.target).where)


# trials.csv and the design point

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


def point_text(point, note):
    parts = [
        f"# Generated by fujsampleprims.sizing (make size): {note}",
        f'kit = "{point.kit}"',
        f'cell = "{point.name}"',
        "",
        "# widths are totals in um, split evenly over nf fingers",
    ]
    for section, role in (("switch.nmos", "switch_n"), ("switch.pmos", "switch_p"), ("dummy.nmos", "dummy_n"), ("dummy.pmos", "dummy_p")):
        parts += fet_lines(section, getattr(point, role))
    parts += hold_lines(point)
    return "\n".join(parts) + "\n"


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
    return handcheck.show(f"{path} at tt, input 0.4 V unless named", comparisons)


# study and report

def main(args, started):
    try:
        study, records, chosen, point = run_study(args, VARIANT)
        target = worst(chosen.verdict.target)
        vin = chosen.vin
        short = residual(point, vin, TARGET, study.out / "residual", study.config)
        comparisons = hand_check(point, study.out / "handcheck")
    except (SizingError, runs.RunError, design_points.DesignError, handmodel.HandModelError, handcheck.CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wall = time.monotonic() - started

    misses = binding(records, chosen)
    widths = {role: getattr(point, role).w for role in fingers_of(point)}
    figures = {
        "widths_um": widths,
        "area_um2": round(area_um2(point), 2),
        "acq_ss_cold_ns": target.value,
        "acq_ss_cold_at": target.where,
        "acq_ss_cold_vin": vin,
        "track_error_ss_cold_mV": short,
        "tightest": dataclasses.asdict(chosen.verdict.tightest()),
        "missed_by_better_trials": misses,
        "hand_over_simulated_tt": {item.name: [item.hand, item.simulated, item.ratio] for item in comparisons},
    }

    lines = [
        chosen_line(chosen, widths),
        f"ss_cold acquisition {target.value:.4g} ns at {vin} V ({target.where}), {short:.4g} mV short at the end of the window",
        *(f"missed by {count} of the trials with a better ss_cold acquisition: {key}" for key, count in misses[:5]),
        *(comparison.line() for comparison in comparisons),
    ]
    return report(args, study, records, chosen, point, wall, figures, lines)


VARIANT = Variant(
    name="tgate",
    config=CONFIG,
    design=DESIGN,
    out="build/size",
    benches=BENCHES,
    corners=CORNERS,
    grids=GRIDS,
    counts=COUNTS,
    area=AREA,
    load=design_points.load,
    render=netlist.render,
    candidate=candidate,
    sizes=fingers_of,
    judge=judge_trial,
    fields=FIELDS,
    table_row=table_row,
    point_text=point_text,
    main=main,
    check=_check_only,
)
