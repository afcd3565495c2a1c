"""Attempt 2 at the dead zone: the PMOS n-well on a node of its own, below vdd."""

import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_points
from . import handmodel, kit, netlist, runs

CONFIG = "benches/studies.toml"
ACQUIRE = "study_nwell_acquire"
HOLD = "study_nwell_hold"
SLOW = "ss_cold"
HOLD_CORNERS = ("tt", "ff_hot")
FAST = "ff_hot"

# from vdd down to 1.0 V, below which the p+ strips at the top of the range (1.0 V) forward-bias in hold
WELLS = ("1.2", "1.15", "1.1", "1.05", "1.0")
TOP = 1.0


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Worst:
    value: float
    vin: float


@dataclass(frozen=True)
class Step:
    well: float
    acquisition: Worst
    pedestal_tt: Worst
    pedestal_fast: Worst
    spread_fast: float
    droop_fast: Worst
    well_nA: float


def _series(found, name, where):
    values = found.get(name)
    if values is None:
        raise StudyError(f"{where}: figure {name} was not printed")
    if len(values) != len(handmodel.INPUTS):
        raise StudyError(f"{where}: figure {name} was printed {len(values)} times, not {len(handmodel.INPUTS)}")
    return values


def worst(values, pick=abs):
    """The input whose value is greatest by pick, the first of equal ones."""
    if not values:
        raise StudyError("no inputs to choose from")
    index = max(range(len(values)), key=lambda k: pick(values[k]))
    return Worst(values[index], handmodel.INPUTS[index])


def step(well, acquire, hold_tt, hold_fast):
    """Figures of one well voltage from the logs of its three runs."""
    where = f"vwell={well}"
    # an input that never settles within the run prints 199 ns, which stays the worst
    acquisition = _series(acquire, "acq_ns", f"{SLOW} {where}")
    fast = _series(hold_fast, "pedestal_mV", f"{FAST} {where}")
    droop = _series(hold_fast, "droop_mV", f"{FAST} {where}")
    current = _series(hold_fast, "well_nA", f"{FAST} {where}")
    top = handmodel.INPUTS.index(TOP)
    return Step(
        well=float(well),
        acquisition=worst(acquisition, pick=lambda value: value),
        pedestal_tt=worst(_series(hold_tt, "pedestal_mV", f"tt {where}")),
        pedestal_fast=worst(fast),
        spread_fast=max(fast) - min(fast),
        droop_fast=worst(droop),
        well_nA=current[top],
    )


def simulate(point, folder, wells=WELLS):
    """Render the cell with its n-well on nwell and run both study decks at every well voltage."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "nwell.spice"
    schematic.write_text(netlist.render(point, well="nwell"))
    defines = {"schematic": schematic}
    at = {"vwell": list(wells)}
    jobs = {ACQUIRE: (SLOW,), HOLD: HOLD_CORNERS}

    def one(bench):
        return runs.simulate(CONFIG, bench, folder / bench, corners=jobs[bench], defines=defines, at=at, misses=True)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        where = dict(zip(jobs, pool.map(one, jobs)))
    return {
        well: (
            runs.log_figures(where[ACQUIRE], ACQUIRE, f"{SLOW} vwell={well}"),
            runs.log_figures(where[HOLD], HOLD, f"tt vwell={well}"),
            runs.log_figures(where[HOLD], HOLD, f"{FAST} vwell={well}"),
        )
        for well in wells
    }


def table(steps):
    lines = [
        f"{'vwell V':>8}  {'acq ss_cold ns':>15}  {'ped tt mV':>14}  {'ped ff_hot mV':>14}  "
        f"{'spread mV':>9}  {'droop ff_hot mV':>16}  {'well nA':>8}"
    ]
    for item in steps:
        lines.append(
            f"{item.well:8.2f}  {item.acquisition.value:7.3g} @{item.acquisition.vin:4.2f}  "
            f"{item.pedestal_tt.value:+6.3f} @{item.pedestal_tt.vin:4.2f}  "
            f"{item.pedestal_fast.value:+6.3f} @{item.pedestal_fast.vin:4.2f}  {item.spread_fast:9.3f}  "
            f"{item.droop_fast.value:+8.2f} @{item.droop_fast.vin:4.2f}  {item.well_nA:8.3g}"
        )
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.bodybias")
    parser.add_argument("design", help="design point, designs/NAME.toml")
    parser.add_argument("--out", default="build/bodybias", help="folder for the runs")
    parser.add_argument("--wells", default=",".join(WELLS), help="n-well voltages in V, from vdd down")
    args = parser.parse_args(argv)
    try:
        point = design_points.load(args.design)
        wells = args.wells.split(",")
        found = simulate(point, args.out, wells)
        steps = [step(well, *found[well]) for well in wells]
    except (StudyError, design_points.DesignError, kit.KitError, runs.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"{args.design}: PMOS n-well below vdd; worst input after each figure, well current at {TOP} V in hold")
    print(table(steps))
    return 0


if __name__ == "__main__":
    sys.exit(main())
