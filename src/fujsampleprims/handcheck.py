"""The hand model against simulation at one point for each kind of figure."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_points
from . import handmodel, kit, netlist, runs

CONFIG = "benches/studies.toml"

# A passing ratio r lies within 1/1.4 to 1.4, and since 1.4 squared is under 2, 2r and r/2 both
# fall outside, so a factor of 2 in either figure fails.
TOLERANCE = 1.4

DUMMIES = ("dummy_n", "dummy_p")
VARIANTS = {
    "cell": (),
    "no_dummies": DUMMIES,
    "nmos_only": ("switch_p", *DUMMIES),
    "pmos_only": ("switch_n", *DUMMIES),
}


class CheckError(Exception):
    pass


@dataclass(frozen=True)
class Comparison:
    name: str
    unit: str
    hand: float
    simulated: float
    tolerance: float = TOLERANCE
    # (least, greatest) of the ratio hand over simulated, for a figure that lies on one side of its
    # hand value; it takes the place of the tolerance
    bounds: tuple = None

    @property
    def ratio(self):
        if self.simulated == 0 or not math.isfinite(self.simulated) or not math.isfinite(self.hand):
            return math.nan
        return self.hand / self.simulated

    @property
    def passed(self):
        ratio = self.ratio
        least, greatest = self.bounds or (1 / self.tolerance, self.tolerance)
        return math.isfinite(ratio) and least <= ratio <= greatest

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (
            f"{self.name:22} hand {self.hand:10.4g} {self.unit:4} simulated {self.simulated:10.4g} {self.unit:4}"
            f" ratio {self.ratio:6.3f}  {verdict}"
        )


def at_input(values, vin):
    """The figure printed for one input, from a deck that prints one per input in handmodel.INPUTS order."""
    if len(values) != len(handmodel.INPUTS):
        raise CheckError(f"{len(values)} values where {len(handmodel.INPUTS)} inputs were run")
    # the reference point comes last and also lies on the grid at 0.4 V, so take the last match
    matches = [index for index, level in enumerate(handmodel.INPUTS) if abs(level - vin) < 1e-9]
    if not matches:
        raise CheckError(f"input {vin} V is not one of the decks' inputs")
    return values[matches[-1]]


def simulate(point, corner, folder):
    """Run the comparison benches on the cell and its variants side by side, one core a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    jobs = {
        "cell": ("ron", "noise"),
        "no_dummies": ("track",),
        "nmos_only": ("feedthrough",),
        "pmos_only": ("feedthrough",),
    }

    def one(variant):
        schematic = folder / f"{variant}.spice"
        schematic.write_text(netlist.render(point, omit=VARIANTS[variant]))
        where = runs.simulate(
            CONFIG, jobs[variant], folder / variant, corners=corner, defines={"schematic": schematic}
        )
        return {bench: runs.log_figures(where, bench, corner) for bench in jobs[variant]}

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = dict(zip(jobs, pool.map(one, jobs)))
    return results


def _figure(found, name, count=None):
    if name not in found:
        raise CheckError(f"figure {name} was not printed")
    values = found[name]
    if count is not None and len(values) != count:
        raise CheckError(f"figure {name} was printed {len(values)} times, not {count}")
    return values


def compare(point, params, simulated):
    """Comparisons of the hand model with the figures of simulate()."""
    cell = simulated["cell"]
    inputs = len(handmodel.INPUTS)
    ron = _figure(cell["ron"], "ron_ohm", inputs)
    noise = _figure(cell["noise"], "sampled_noise_uV", inputs)
    pedestal = _figure(simulated["no_dummies"]["track"], "pedestal_mV", 1)[0]
    nmos_step = _figure(simulated["nmos_only"]["feedthrough"], "feedthrough_top_mV", 1)[0]
    pmos_step = _figure(simulated["pmos_only"]["feedthrough"], "feedthrough_bottom_mV", 1)[0]

    low = handmodel.evaluate(point, params, 0.4)
    high = handmodel.evaluate(point, params, 1.0)
    bare = handmodel.evaluate(point, params, 0.4, omit=DUMMIES)
    return [
        Comparison("ron_0p40", "ohm", low.r_on, at_input(ron, 0.4)),
        Comparison("ron_1p00", "ohm", high.r_on, at_input(ron, 1.0)),
        Comparison("pedestal_no_dummies", "mV", bare.pedestal_mV, pedestal),
        Comparison("feedthrough_nmos", "mV", handmodel.feedthrough_mV(point, params, "switch_n"), nmos_step),
        Comparison("feedthrough_pmos", "mV", handmodel.feedthrough_mV(point, params, "switch_p"), pmos_step),
        Comparison("ktc_0p40", "uV", low.ktc_uV, at_input(noise, 0.4)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.handcheck")
    parser.add_argument("design", help="design point, designs/NAME.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", default=str(handmodel.TABLE), help="kit parameter table")
    parser.add_argument("--out", default="build/handcheck", help="folder for the runs")
    args = parser.parse_args(argv)
    try:
        point = design_points.load(args.design)
        params = handmodel.corner(args.corner, args.table)
        comparisons = compare(point, params, simulate(point, args.corner, args.out))
    except (handmodel.HandModelError, design_points.DesignError, kit.KitError, runs.RunError, CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return show(f"{args.design} at {args.corner}, input 0.4 V unless named", comparisons)


def show(title, comparisons):
    """Print the comparisons under a title; the exit code is 1 where any of them fails."""
    print(title)
    for comparison in comparisons:
        print(comparison.line())
    return 0 if all(comparison.passed for comparison in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
