"""Discrete-time model of the sampler's held values, against the transistor-level staircase."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_points
from . import handmodel, kit, netlist, runs

CONFIG = "benches/studies.toml"
BENCHES = ("ron", "sweep", "staircase")
SAMPLES = 8

# track window between the 50 % points of the clock edges, as in the sweep and the staircase
WINDOW_NS = 5.0

# Error budget of one held value, in mV. The model lets the small-signal tau at the new level act
# over the whole window, which the turn-on kick and the edges can make too short and the
# large-signal start too long. So the whole modelled residual is counted as error, and a run whose
# largest modelled residual exceeds RESIDUAL_MV fails without a judgement. The solver's reltol of 1e-4 allows
# about 0.1 mV on a held value near 1 V and on the sweep's pedestal together.
RESIDUAL_MV = 0.15
SOLVER_MV = 0.1
TOLERANCE_MV = RESIDUAL_MV + SOLVER_MV


class BehaviourError(Exception):
    pass


@dataclass(frozen=True)
class Sample:
    index: int
    level_mV: float
    simulated_mV: float
    predicted_mV: float

    @property
    def difference_mV(self):
        return self.predicted_mV - self.simulated_mV

    def passed(self, tolerance=TOLERANCE_MV):
        return math.isfinite(self.difference_mV) and abs(self.difference_mV) <= tolerance

    def line(self):
        verdict = "pass" if self.passed() else "FAIL"
        return (
            f"{self.index:6}  {self.level_mV:8.1f}  {self.simulated_mV:12.3f}  {self.predicted_mV:12.3f}"
            f"  {self.difference_mV:+10.3f}  {verdict}"
        )


# figures

def _figure(found, bench, name, count):
    if name not in found:
        raise BehaviourError(f"{bench}: figure {name} was not printed")
    values = found[name]
    if len(values) != count:
        raise BehaviourError(f"{bench}: figure {name} was printed {len(values)} times, not {count}")
    for value in values:
        if not math.isfinite(value):
            raise BehaviourError(f"{bench}: figure {name} holds {value}, not a number")
    return values


def at_input(values, vin):
    """The figure of one input, from a deck that prints one per input in handmodel.INPUTS order."""
    # the reference point comes last and also lies on the grid at 0.4 V, so take the last match
    matches = [index for index, level in enumerate(handmodel.INPUTS) if abs(level - vin) < 1e-6]
    if not matches:
        raise BehaviourError(f"input {vin:g} V is not one of the sweep's inputs")
    return values[matches[-1]]


@dataclass(frozen=True)
class Figures:
    ron_ohm: tuple
    pedestal_mV: tuple
    initial_mV: float
    level_mV: tuple
    held_mV: tuple


def figures(found):
    """The model's inputs and the staircase's held values, from the figures of each bench."""
    for bench in BENCHES:
        if bench not in found:
            raise BehaviourError(f"no figures of the {bench} bench")
    inputs = len(handmodel.INPUTS)
    ron = _figure(found["ron"], "ron", "ron_ohm", inputs)
    if any(value <= 0 for value in ron):
        raise BehaviourError("ron: figure ron_ohm must be positive at every input")
    return Figures(
        ron_ohm=tuple(ron),
        pedestal_mV=tuple(_figure(found["sweep"], "sweep", "pedestal_mV", inputs)),
        initial_mV=_figure(found["staircase"], "staircase", "initial_mV", 1)[0],
        level_mV=tuple(_figure(found["staircase"], "staircase", "level_mV", SAMPLES)),
        held_mV=tuple(_figure(found["staircase"], "staircase", "held_mV", SAMPLES)),
    )


def read(folders, corner):
    """{bench: {name: [values]}} from the run folder of each bench at one corner."""
    return {bench: runs.log_figures(folders[bench], bench, corner) for bench in BENCHES}


def simulate(point, corner, folder):
    """Run the three benches on the design point's netlist side by side, one core a run."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "cell.spice"
    schematic.write_text(netlist.render(point))

    def one(bench):
        return runs.simulate(CONFIG, bench, folder / bench, corners=corner, defines={"schematic": schematic})

    # the sweep also runs the edge and skew settings that its rows ask for, and only the plain run is read
    with ThreadPoolExecutor(max_workers=len(BENCHES)) as pool:
        folders = dict(zip(BENCHES, pool.map(one, BENCHES)))
    return read(folders, corner)


# model

def step(previous_mV, level_mV, tau_ns, pedestal_mV, window_ns=WINDOW_NS):
    """Held value after one sample: the residual decays over the window, then the pedestal lands."""
    if not tau_ns > 0:
        raise BehaviourError(f"tau must be positive, not {tau_ns} ns")
    return level_mV + (previous_mV - level_mV) * math.exp(-window_ns / tau_ns) + pedestal_mV


def predict(found, c_hold_fF, window_ns=WINDOW_NS, tau_scale=1.0, pedestal_sign=1.0):
    """Predicted held values of the staircase's samples, from Figures.

    tau_scale and pedestal_sign give the wrong models that the tolerance must catch.
    """
    held = found.initial_mV
    predicted = []
    for level in found.level_mV:
        vin = level / 1e3
        tau_ns = at_input(found.ron_ohm, vin) * c_hold_fF * 1e-6 * tau_scale
        pedestal = at_input(found.pedestal_mV, vin) * pedestal_sign
        held = step(held, level, tau_ns, pedestal, window_ns)
        predicted.append(held)
    return predicted


def compare(found, predicted):
    if len(predicted) != len(found.held_mV):
        raise BehaviourError(f"{len(predicted)} predictions for {len(found.held_mV)} samples")
    return [
        Sample(index, level, simulated, guess)
        for index, (level, simulated, guess) in enumerate(zip(found.level_mV, found.held_mV, predicted), 1)
    ]


def worst(samples):
    """The sample whose difference is greatest in magnitude; the first of equal ones."""
    if not samples:
        raise BehaviourError("no samples to choose from")
    for sample in samples:
        if not math.isfinite(sample.difference_mV):
            raise BehaviourError(f"sample {sample.index} has no finite difference")
    return max(samples, key=lambda sample: abs(sample.difference_mV))


def residuals(found, predicted):
    """Modelled residual of each sample: the prediction less its level and its pedestal."""
    return [
        guess - level - at_input(found.pedestal_mV, level / 1e3) for guess, level in zip(predicted, found.level_mV)
    ]


@dataclass(frozen=True)
class Verdict:
    samples: list
    worst: Sample
    wrong_sign: Sample
    double_tau: Sample
    residual_mV: float

    @property
    def passed(self):
        return self.worst.passed() and not self.wrong_sign.passed() and not self.double_tau.passed()


def evaluate(found, c_hold_fF):
    """The model against the staircase, and the two wrong models that must miss it."""
    predicted = predict(found, c_hold_fF)
    residual = max(residuals(found, predicted), key=abs)
    if abs(residual) > RESIDUAL_MV:
        raise BehaviourError(
            f"a modelled residual of {residual:+.3f} mV is more than the {RESIDUAL_MV} mV that the "
            "tolerance counts, so the staircase's steps are too large for a judgement"
        )
    samples = compare(found, predicted)
    wrong_sign = worst(compare(found, predict(found, c_hold_fF, pedestal_sign=-1.0)))
    double_tau = worst(compare(found, predict(found, c_hold_fF, tau_scale=2.0)))
    return Verdict(samples, worst(samples), wrong_sign, double_tau, residual)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.behaviour")
    parser.add_argument("design", help="design point, designs/NAME.toml")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", default=str(handmodel.TABLE), help="kit parameter table")
    parser.add_argument("--out", default="build/behaviour", help="folder for the runs")
    args = parser.parse_args(argv)
    try:
        point = design_points.load(args.design)
        params = handmodel.corner(args.corner, args.table)
        c_hold = handmodel.hold_capacitance(point, params)
        verdict = evaluate(figures(simulate(point, args.corner, args.out)), c_hold)
    except (handmodel.HandModelError, design_points.DesignError, kit.KitError, runs.RunError, BehaviourError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{args.design} at {args.corner}, hold node {c_hold:.1f} fF, window {WINDOW_NS:g} ns")
    print(f"{'sample':>6}  {'level mV':>8}  {'simulated mV':>12}  {'predicted mV':>12}  {'diff mV':>10}")
    for sample in verdict.samples:
        print(sample.line())
    print(f"largest modelled residual {verdict.residual_mV:+.3f} mV (at most {RESIDUAL_MV} mV)")
    verdict_line = "pass" if verdict.worst.passed() else "FAIL"
    print(f"worst {verdict.worst.difference_mV:+.3f} mV at sample {verdict.worst.index}, "
          f"tolerance {TOLERANCE_MV} mV: {verdict_line}")
    for name, miss in (("wrong-sign pedestal", verdict.wrong_sign), ("doubled tau", verdict.double_tau)):
        caught = "misses, caught" if not miss.passed() else "within the tolerance, FAIL"
        print(f"{name}: worst {miss.difference_mV:+.3f} mV at sample {miss.index}, {caught}")
    return 0 if verdict.passed else 1


if __name__ == "__main__":
    sys.exit(main())
