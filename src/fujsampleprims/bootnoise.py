"""The bootstrapped cell's noise deck, benches/noise_boot.sp, against its hand values: the noise
against kT/C of the capacitance on out, that capacitance against the hold capacitor, and R_on
against the square law."""

import argparse
import math
import sys

from . import design as design_points
from . import handcheck, handmodel, runs

# The noise deck's figures, each printed once for every input of handmodel.INPUTS
NOISE_FIGURES = ("sampled_noise_uV", "out_cap_fF", "forced_gate_V", "ron_ohm")

# The noise figure against kT/C of the capacitance on out. The kit's channel noise at V_DS = 0 is
# 0.35 to 0.88 of 4kT R_on (doc/noise.rst, "Why .noise reads below kT/C"), so the switch alone
# gives sqrt(0.35) = 0.59 to 0.94 of kT/C, and the out net's other sources (the dummies, the
# wiring, the bootstrap nets coupled to out) can only add a little. A figure passes from 0.55 to
# 1.05 of kT/C: the lower end leaves room below the kit's least ratio, the upper 5 % for those
# other sources. The band spans 1.05 / 0.55 = 1.91, less than 2, so a figure that passes fails
# when doubled or halved.
NOISE_BAND = (0.55, 1.05)
# At 1.0 V a gate held at vdd instead of the boosted level leaves the switch off, so that input
# catches a deck that lost the boost; at 0.4 V the switch is on either way.
NOISE_INPUTS = (0.4, 1.0)


def ktc_uV(cap_fF, temp_C):
    """sqrt(kT/C) in uV rms of a capacitance that a deck printed, which must be a positive number."""
    if not (cap_fF > 0 and math.isfinite(cap_fF)):
        raise handcheck.CheckError(f"capacitance {cap_fF} fF is not a positive number")
    return handmodel.ktc_uV(cap_fF, temp_C)


def ron_hand(point, params, vin, gate):
    """Square-law R_on in ohm of the main switch at V_DS = 0, its source at vin over a bulk on vss."""
    switch = point.switch
    device = params.devices[switch.kind]
    return handmodel.resistance(device.beta(vin, switch.w, switch.l), gate - vin - device.threshold(vin))


def noise_comparisons(point, params, found):
    """The noise deck's figures against their hand values at one corner.

    found is {figure: [values]} of one run of benches/noise_boot.sp, as runs.log_figures reads it.
    The noise is held to kT/C of the capacitance on out that the same run read, at each of
    NOISE_INPUTS; that capacitance to the hold capacitor's MIM alone, and R_on at 0.4 V to the
    square law at the gate level that the deck forced, each within handcheck.TOLERANCE (the
    devices on out add about 2 % to the MIM on the schematic, and they and the wiring 7 % to 10 %
    on the extracted cell).
    """
    for name in NOISE_FIGURES:
        if name not in found:
            raise handcheck.CheckError(f"figure {name} was not printed")
        if len(found[name]) != len(handmodel.INPUTS):
            raise handcheck.CheckError(
                f"figure {name} was printed {len(found[name])} times, not {len(handmodel.INPUTS)}")
    comparisons = []
    for vin in NOISE_INPUTS:
        noise = handcheck.at_input(found["sampled_noise_uV"], vin)
        cap = handcheck.at_input(found["out_cap_fF"], vin)
        comparisons.append(handcheck.Comparison(
            f"noise_{vin:.2f}".replace(".", "p"), "uV", ktc_uV(cap, params.temp), noise,
            bounds=(1 / NOISE_BAND[1], 1 / NOISE_BAND[0])))
    gate = handcheck.at_input(found["forced_gate_V"], 0.4)
    comparisons.append(handcheck.Comparison(
        "out_cap_0p40", "fF", params.mim(point.hold.w, point.hold.l), handcheck.at_input(found["out_cap_fF"], 0.4)))
    comparisons.append(handcheck.Comparison(
        "ron_0p40", "ohm", ron_hand(point, params, 0.4, gate), handcheck.at_input(found["ron_ohm"], 0.4)))
    return comparisons


def noise_check(design, folder, corner, table=None):
    """Comparisons of a finished run of the noise bench in a signoff sim folder."""
    point = design_points.load_boot(design)
    params = handmodel.corner(corner, handmodel.TABLE if table is None else table)
    found = runs.log_figures(folder, "noise", corner, {name: len(handmodel.INPUTS) for name in NOISE_FIGURES})
    return noise_comparisons(point, params, found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.bootnoise",
                                     description="the noise bench's figures of a signoff sim run against their hand values")
    parser.add_argument("design", help="design point, designs/NAME.toml")
    parser.add_argument("folder", help="a signoff sim --out folder that ran the noise bench")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--table", default=str(handmodel.TABLE), help="kit parameter table")
    args = parser.parse_args(argv)
    try:
        comparisons = noise_check(args.design, args.folder, args.corner, args.table)
    except (handmodel.HandModelError, design_points.DesignError, runs.RunError, handcheck.CheckError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return handcheck.show(f"{args.design}, noise bench at {args.corner} in {args.folder}", comparisons)


if __name__ == "__main__":
    sys.exit(main())
