"""Kit parameters at each corner, extracted from signoff sim runs of benches/kit_params.sp."""

import argparse
import math
import os
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from . import runs

CONFIG = "benches/studies.toml"
BENCH = "kit_params"
TABLE = runs.ROOT / "data" / "kit_params.toml"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")

# geometry and biases as drawn in benches/kit_params.sp
DEVICES = {
    "nfet_01v8_lvt": {"label": "nlvt", "w": 2.0, "l": 0.15},
    "pfet_01v8_lvt": {"label": "plvt", "w": 2.0, "l": 0.35},
    "nfet_03v3_nvt": {"label": "nnvt", "w": 4.0, "l": 0.5},
}
JUNCTION_DEVICES = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
VSB = (0.0, 0.2, 0.4, 0.6, 0.8, 1.0)
VSB_LABELS = ("0p0", "0p2", "0p4", "0p6", "0p8", "1p0")
VDS = 0.05
# drain (ad um^2, pd um) of the three junction devices, all at w = 2 um
JUNCTIONS = ((1.0, 4.0), (2.0, 4.0), (1.0, 8.0))
JUNCTION_W = 2.0
# MIM (w, l) in um: equal area, unequal perimeter
MIMS = ((10.0, 10.0), (4.0, 25.0))
# saturation pairs: drawn length in um, and the current in uA that the gate is set for at the
# lower drain voltage (2 uA/um on the native follower, 5 uA/um on the lvt sink)
LAMBDA_DEVICES = {
    "nfet_03v3_nvt": {"l": 0.5, "current": 8.0},
    "nfet_01v8_lvt": {"l": 0.5, "current": 10.0},
}
LAMBDA_VDS = (0.4, 0.7)
# limits of the gate search's current and of the model's vdsat below the lower drain voltage
CURRENT_TOLERANCE = 0.02
SATURATION_MARGIN = 0.1

DEVICE_KEYS = ("w", "l", "vth", "mu_cox", "cox", "cov")
JUNCTION_KEYS = ("cj_area", "cj_perimeter", "cj_edge")
LAMBDA_KEYS = ("lambda", "lambda_l", "lambda_vgs", "lambda_id")
MIM_KEYS = ("area", "perimeter")
SIGNIFICANT = 5


class KitParamError(Exception):
    pass


def _expected():
    counts = {f"cap_{spec['label']}_{kind}_fF": 1 for spec in DEVICES.values() for kind in ("on", "off", "ov")}
    for kind in JUNCTION_DEVICES:
        for index in range(1, len(JUNCTIONS) + 1):
            counts[f"cap_{DEVICES[kind]['label']}_j{index}_fF"] = 1
    for kind in LAMBDA_DEVICES:
        for figure in ("vgs", "id1_uA", "id2_uA", "vdsat1", "vdsat2"):
            counts[f"lambda_{DEVICES[kind]['label']}_{figure}"] = 1
    counts["cap_mim_a_fF"] = 1
    counts["cap_mim_b_fF"] = 1
    return counts


def threshold(grid, current, vds=VDS):
    """Threshold and beta (A/V^2) by linear extrapolation at the greatest transconductance.

    grid holds the gate overdrive points in V and current the drain current at a drain voltage of vds.
    """
    if len(grid) != len(current) or len(grid) < 5:
        raise KitParamError(f"a sweep has {len(grid)} gate points and {len(current)} currents")
    if any(not math.isfinite(value) for value in [*grid, *current]):
        raise KitParamError("a sweep holds a value that is not a number")
    if any(later <= earlier for earlier, later in zip(grid, grid[1:])):
        raise KitParamError("the gate points of a sweep do not rise")

    slopes = [(current[k + 1] - current[k - 1]) / (grid[k + 1] - grid[k - 1]) for k in range(1, len(grid) - 1)]
    # the first point of a flat top, so that a square-law sweep gives its own threshold
    greatest = max(slopes)
    peak = next(k for k, slope in enumerate(slopes) if slope >= greatest * (1 - 1e-9))
    if peak in (0, len(slopes) - 1) or slopes[peak] <= 0:
        raise KitParamError("the transconductance has no peak inside the sweep")
    point = peak + 1
    gm = slopes[peak]
    vth = grid[point] - current[point] / gm - vds / 2
    return vth, gm / vds


def output_slope(low, high, vds=LAMBDA_VDS):
    """lambda in 1/V: the rise in drain current per volt above vds[0], over the current there.

    low and high are the currents at the two drain voltages, so that gds = lambda * id at vds[0].
    We do not use the two-point form (I2 - I1) / (I1 V2 - I2 V1), because the native device at
    l = 0.5 has an Early voltage near zero, and that form turns negative at ff_cold.
    """
    if not low > 0 or not high > 0:
        raise KitParamError(f"drain currents {low:g} and {high:g} are not both positive")
    if high <= low:
        raise KitParamError(f"the drain current does not rise with the drain ({low:g} to {high:g})")
    first, second = vds
    return (high - low) / ((second - first) * low)


def _one(found, name):
    values = found.get(name)
    if not values:
        raise KitParamError(f"figure {name} is missing")
    if len(values) != 1:
        raise KitParamError(f"figure {name} was printed {len(values)} times, not once")
    return values[0]


def extract(found):
    """Parameters of one corner from the figures of one kit_params run."""
    grid = found.get("iv_vgs")
    if not grid:
        raise KitParamError("figure iv_vgs is missing")
    table = {}
    for kind, spec in DEVICES.items():
        label, w, l = spec["label"], spec["w"], spec["l"]
        vth, mu_cox = [], []
        for vsb, text in zip(VSB, VSB_LABELS):
            name = f"iv_{label}_{text}"
            if name not in found:
                raise KitParamError(f"figure {name} is missing")
            try:
                value, beta = threshold(grid, found[name])
            except KitParamError as error:
                raise KitParamError(f"{kind} at vsb {vsb} V: {error}") from None
            vth.append(value)
            mu_cox.append(beta * l / w * 1e6)

        on = _one(found, f"cap_{label}_on_fF")
        off = _one(found, f"cap_{label}_off_fF")
        overlap = _one(found, f"cap_{label}_ov_fF")
        cox = (on - off) / (w * l)
        cov = overlap / w
        if cox <= 0 or cov <= 0:
            raise KitParamError(f"{kind}: gate capacitance {cox:g} fF/um^2 or overlap {cov:g} fF/um is not positive")
        table[kind] = {"w": w, "l": l, "vth": vth, "mu_cox": mu_cox, "cox": cox, "cov": cov}

        if kind in JUNCTION_DEVICES:
            first, wider, longer = (_one(found, f"cap_{label}_j{index}_fF") for index in (1, 2, 3))
            (area1, perimeter1), (area2, _), (_, perimeter3) = JUNCTIONS
            cj_area = (wider - first) / (area2 - area1)
            cj_perimeter = (longer - first) / (perimeter3 - perimeter1)
            cj_edge = (first - cj_area * area1 - cj_perimeter * perimeter1) / JUNCTION_W
            if cj_area <= 0 or cj_perimeter <= 0:
                raise KitParamError(f"{kind}: junction capacitance is not positive")
            table[kind].update(cj_area=cj_area, cj_perimeter=cj_perimeter, cj_edge=cj_edge)

        if kind in LAMBDA_DEVICES:
            table[kind].update(_saturation(found, kind))

    square, long = _one(found, "cap_mim_a_fF"), _one(found, "cap_mim_b_fF")
    (w1, l1), (w2, l2) = MIMS
    perimeter = (long - square) / (2 * (w2 + l2) - 2 * (w1 + l1))
    area = (square - perimeter * 2 * (w1 + l1)) / (w1 * l1)
    if area <= 0 or perimeter <= 0:
        raise KitParamError(f"MIM capacitance {area:g} fF/um^2 and {perimeter:g} fF/um are not both positive")
    table["mim"] = {"area": area, "perimeter": perimeter}
    return table


def _saturation(found, kind):
    label = DEVICES[kind]["label"]
    pair = LAMBDA_DEVICES[kind]
    gate = _one(found, f"lambda_{label}_vgs")
    low, high = (_one(found, f"lambda_{label}_id{index}_uA") for index in (1, 2))
    if not abs(low / pair["current"] - 1) <= CURRENT_TOLERANCE:
        raise KitParamError(f"{kind}: the gate of {gate:g} V gives {low:g} uA, not {pair['current']:g} uA")
    for index in (1, 2):
        saturation = _one(found, f"lambda_{label}_vdsat{index}")
        if not 0 < saturation <= LAMBDA_VDS[0] - SATURATION_MARGIN:
            raise KitParamError(
                f"{kind}: saturation voltage {saturation:g} V leaves less than {SATURATION_MARGIN:g} V "
                f"below the lower drain voltage of {LAMBDA_VDS[0]:g} V"
            )
    try:
        slope = output_slope(low, high)
    except KitParamError as error:
        raise KitParamError(f"{kind}: {error}") from None
    return {"lambda": slope, "lambda_l": pair["l"], "lambda_vgs": gate, "lambda_id": [low, high]}


def measure(corners, folder, jobs=None):
    """Run the kit_params deck at each corner, side by side with one core a run, and extract."""
    folder = Path(folder)
    jobs = jobs or min(len(corners), os.cpu_count() or 1)

    def one(corner):
        where = runs.simulate(CONFIG, BENCH, folder / corner, corners=corner)
        found = runs.log_figures(where, BENCH, corner, expect=_expected())
        try:
            return extract(found)
        except KitParamError as error:
            raise KitParamError(f"{corner}: {error}") from None

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(one, corners))
    return dict(zip(corners, results))


def rounded(value):
    if isinstance(value, list):
        return [rounded(item) for item in value]
    if value == 0:
        return 0.0
    return float(f"{value:.{SIGNIFICANT}g}")


def _number(value):
    if isinstance(value, list):
        return "[" + ", ".join(_number(item) for item in value) + "]"
    return repr(rounded(value))


UNITS = {
    "w": "drawn width, um",
    "l": "drawn length, um",
    "vth": "threshold, V, at each vsb (the PMOS as a magnitude; the native NMOS is below zero)",
    "mu_cox": "mobility times Cox, uA/V^2, at each vsb",
    "cox": "gate-to-channel capacitance in strong inversion, fF/um^2",
    "cov": "gate-to-drain overlap in cut-off, fF/um",
    "cj_area": "drain junction at 0.6 V reverse bias, fF/um^2",
    "cj_perimeter": "drain junction at 0.6 V reverse bias, fF/um of pd",
    "cj_edge": "drain junction remainder per um of width",
    "lambda": "gds over id in saturation, 1/V: the current's rise per V above the first lambda_vds over its value there",
    "lambda_l": "drawn length at which lambda was measured, um",
    "lambda_vgs": "gate-source voltage that sets the lambda current, V",
    "lambda_id": "drain current at each lambda_vds, uA",
    "area": "fF/um^2 of drawn area",
    "perimeter": "fF/um of drawn perimeter",
}


def write(table, path):
    lines = [
        "# Generated by fujsampleprims.kitparams (make kit-params) from signoff sim runs of benches/kit_params.sp",
        'kit = "sky130"',
        f"vsb = {_number(list(VSB))}",
        f"vds = {_number(VDS)}",
        f"lambda_vds = {_number(list(LAMBDA_VDS))}",
    ]
    for corner, groups in table.items():
        for group, values in groups.items():
            lines.append("")
            lines.append(f"[{corner}.{group}]")
            for key, value in values.items():
                lines.append(f"{key} = {_number(value)}  # {UNITS[key]}")
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    partial = path.with_name(path.name + ".partial")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.kitparams")
    parser.add_argument("--out", default=str(TABLE), help="table to write")
    parser.add_argument("--runs", default="build/kit_params", help="folder for the runs")
    parser.add_argument("--corner", action="append", choices=CORNERS, help="one corner (default: all five)")
    parser.add_argument("-j", "--jobs", type=int, help="runs side by side (default: one per core)")
    args = parser.parse_args(argv)
    try:
        table = measure(tuple(args.corner or CORNERS), args.runs, args.jobs)
    except (KitParamError, runs.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    write(table, args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
