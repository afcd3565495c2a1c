"""Hand model of the transmission-gate sampler, fed by the kit parameter table; the front end's is fujsampleprims.frontend."""

import argparse
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import design as design_points
from . import kit, tomlfile
from .runs import ROOT

TABLE = ROOT / "data" / "kit_params.toml"
LIMITS = ROOT / "signoff" / "sample_hold.limits.toml"
BOLTZMANN = 1.380649e-23

# the decks' inputs, in their print order
INPUTS = (0.2, 0.28, 0.36, 0.44, 0.52, 0.6, 0.68, 0.76, 0.84, 0.92, 1.0, 0.4)

# acquisition is counted from the start of a 100 ps clock edge, and the switch turns on near its middle
EDGE_DELAY_NS = 0.05
SETTLED_V = 1e-3

DEVICE_KEYS = ("w", "l", "vth", "mu_cox", "cox", "cov")
JUNCTION_KEYS = ("cj_area", "cj_perimeter", "cj_edge")
KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
JUNCTION_KINDS = ("nfet_01v8_lvt", "pfet_01v8_lvt", "nfet_03v3_nvt")
# output conductance: table key and Device field
LAMBDA_KEYS = {"lambda": "lam", "lambda_l": "lam_l"}
LAMBDA_KINDS = ("nfet_01v8_lvt", "nfet_03v3_nvt")


class HandModelError(Exception):
    pass


def _interpolate(points, values, x):
    for (x0, y0), (x1, y1) in zip(zip(points, values), zip(points[1:], values[1:])):
        if x0 <= x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise ValueError(x)


@dataclass(frozen=True)
class Device:
    kind: str
    vsb: tuple
    vth: tuple
    mu_cox: tuple
    cox: float
    cov: float
    cj_area: float = 0.0
    cj_perimeter: float = 0.0
    cj_edge: float = 0.0
    lam: float = 0.0
    lam_l: float = 0.0

    def _at(self, values, vsb):
        # a millivolt beyond either end of the table is rounding, not extrapolation
        if self.vsb[0] - 1e-3 <= vsb <= self.vsb[-1] + 1e-3:
            vsb = min(max(vsb, self.vsb[0]), self.vsb[-1])
        try:
            return _interpolate(self.vsb, values, vsb)
        except ValueError:
            raise HandModelError(
                f"{self.kind}: source-to-body voltage {vsb:.3f} V is outside the table's "
                f"{self.vsb[0]:g} V to {self.vsb[-1]:g} V"
            ) from None

    def threshold(self, vsb):
        """Threshold in V, the PMOS as a magnitude."""
        return self._at(self.vth, vsb)

    def beta(self, vsb, w, l):
        """mu Cox W / L in A/V^2."""
        return self._at(self.mu_cox, vsb) * 1e-6 * w / l

    def body_slope(self, vsb):
        """dVth/dVsb, the ratio gmb/gm."""
        for (x0, y0), (x1, y1) in zip(zip(self.vsb, self.vth), zip(self.vsb[1:], self.vth[1:])):
            if x0 <= vsb <= x1:
                return (y1 - y0) / (x1 - x0)
        raise HandModelError(f"{self.kind}: source-to-body voltage {vsb:.3f} V is outside the table")

    def junction(self, area, perimeter, width):
        """Junction capacitance in fF of one source or drain side."""
        return self.cj_area * area + self.cj_perimeter * perimeter + self.cj_edge * width


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    vdd: float
    devices: dict
    mim_area: float
    mim_perimeter: float

    def mim(self, w, l):
        """cap_mim_m3_1 capacitance in fF."""
        return self.mim_area * w * l + self.mim_perimeter * 2 * (w + l)


def _corners(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise HandModelError(f"{limits}: cannot read the corners ({error})") from None
    return {entry["name"]: entry for entry in data.get("corner", [])}


def _numbers(section, key, where, length=None):
    if key not in section:
        raise HandModelError(f"{where}: missing key '{key}'")
    value = section[key]
    items = value if isinstance(value, list) else [value]
    if length is not None and (not isinstance(value, list) or len(value) != length):
        raise HandModelError(f"{where}: key '{key}' must be a list of {length} numbers")
    if length is None and isinstance(value, list):
        raise HandModelError(f"{where}: key '{key}' must be one number")
    for item in items:
        if isinstance(item, bool) or not isinstance(item, (int, float)) or not math.isfinite(item):
            raise HandModelError(f"{where}: key '{key}' holds {item!r}, not a number")
    return tuple(float(item) for item in items) if length is not None else float(value)


def corner(name, table=TABLE, limits=LIMITS):
    """Parameters of one corner, from the kit table and the corner's temperature and supply."""
    known = _corners(limits)
    if name not in known:
        raise HandModelError(f"corner '{name}' is not one of {', '.join(known)}")
    table = Path(table)
    data = tomlfile.read(table, HandModelError)

    if data.get("kit") not in kit.KITS:
        raise HandModelError(f"{table}: key 'kit' is {data.get('kit')!r}, not one of {', '.join(kit.KITS)}")
    if not isinstance(data.get("vsb"), list):
        raise HandModelError(f"{table}: key 'vsb' must be a list of source-to-body voltages")
    vsb = _numbers(data, "vsb", str(table), length=len(data["vsb"]))
    if len(vsb) < 2 or any(later <= earlier for earlier, later in zip(vsb, vsb[1:])):
        raise HandModelError(f"{table}: key 'vsb' must rise over at least two points")
    section = data.get(name)
    if not isinstance(section, dict):
        raise HandModelError(f"{table}: no parameters for corner '{name}'")

    devices = {}
    for kind in KINDS:
        where = f"{table} [{name}.{kind}]"
        group = section.get(kind)
        if not isinstance(group, dict):
            raise HandModelError(f"{table}: missing key '{name}.{kind}'")
        values = {
            "vth": _numbers(group, "vth", where, len(vsb)),
            "mu_cox": _numbers(group, "mu_cox", where, len(vsb)),
            "cox": _numbers(group, "cox", where),
            "cov": _numbers(group, "cov", where),
        }
        if kind in JUNCTION_KINDS:
            values.update({key: _numbers(group, key, where) for key in JUNCTION_KEYS})
        for key in ("cox", "cov", *(JUNCTION_KEYS if kind in JUNCTION_KINDS else ())):
            if key != "cj_edge" and values[key] <= 0:
                raise HandModelError(f"{where}: key '{key}' must be positive, not {values[key]}")
        if kind in LAMBDA_KINDS:
            for key, field in LAMBDA_KEYS.items():
                values[field] = _numbers(group, key, where)
                if values[field] <= 0:
                    raise HandModelError(f"{where}: key '{key}' must be positive, not {values[field]}")
        if any(value <= 0 for value in values["mu_cox"]):
            raise HandModelError(f"{where}: key 'mu_cox' must be positive")
        devices[kind] = Device(kind, vsb, **values)

    mim = section.get("mim")
    if not isinstance(mim, dict):
        raise HandModelError(f"{table}: missing key '{name}.mim'")
    area = _numbers(mim, "area", f"{table} [{name}.mim]")
    perimeter = _numbers(mim, "perimeter", f"{table} [{name}.mim]")
    if area <= 0:
        raise HandModelError(f"{table} [{name}.mim]: key 'area' must be positive, not {area}")
    entry = known[name]
    return Corner(name, float(entry["temp"]), float(entry["vdd"]), devices, area, perimeter)


@dataclass(frozen=True)
class Figures:
    vin: float
    r_n: float
    r_p: float
    r_on: float
    c_hold: float
    tau_ns: float
    acq_ns: float
    charge_n_mV: float
    charge_p_mV: float
    dummy_n_mV: float
    dummy_p_mV: float
    feedthrough_mV: float
    pedestal_mV: float
    ktc_uV: float


def _overdrive_n(params, vdd, vin):
    return max(0.0, vdd - vin - params.threshold(vin))


def _overdrive_p(params, vdd, vin):
    return max(0.0, vin - params.threshold(vdd - vin))


def resistance(beta, overdrive):
    """Square-law channel resistance in ohm at V_DS = 0; infinite when the device is off."""
    return math.inf if overdrive <= 0 else 1.0 / (beta * overdrive)


def ktc_uV(c_fF, temp_C):
    """sqrt(kT/C) in uV rms of a capacitance in fF at a temperature in C."""
    return math.sqrt(BOLTZMANN * (temp_C + 273.15) / (c_fF * 1e-15)) * 1e6


def hold_capacitance(point, params, omit=()):
    """Capacitance on out in fF: the MIM, the junctions and gate overlaps of every device on out."""
    total = params.mim(point.hold.w, point.hold.l)
    for role in ("switch_n", "switch_p", "dummy_n", "dummy_p"):
        if role in omit:
            continue
        fet = getattr(point, role)
        device = params.devices[fet.kind]
        dummy = role.startswith("dummy")
        for finger, sides in enumerate(fet.fingers()):
            for strip, (area, perimeter) in zip((finger, finger + 1), sides):
                if dummy or strip % 2 == 1:
                    total += device.junction(area, perimeter, fet.finger_w)
        total += device.cov * fet.w * (2 if dummy else 1)
    return total


def _current(point, params, vdd, vin, v):
    """Square-law current in A from in to out with out at v below vin."""
    n, p = params.devices[point.switch_n.kind], params.devices[point.switch_p.kind]
    total = 0.0
    drop = vin - v
    for beta, overdrive in (
        (n.beta(v, point.switch_n.w, point.switch_n.l), max(0.0, vdd - v - n.threshold(v))),
        (p.beta(vdd - vin, point.switch_p.w, point.switch_p.l), _overdrive_p(p, vdd, vin)),
    ):
        if overdrive <= 0:
            continue
        if drop < overdrive:
            total += beta * (overdrive * drop - drop * drop / 2)
        else:
            total += beta * overdrive * overdrive / 2
    return total


def acquisition_ns(point, params, vin, c_hold, vdd=None, steps=2000):
    """Time from the clock edge's start for out to go from 0 V to within 1 mV of vin.

    The charging integral runs in u = ln(vin - v), where its integrand C (vin - v) / I ends at tau.
    """
    vdd = params.vdd if vdd is None else vdd
    if vin <= SETTLED_V:
        return EDGE_DELAY_NS
    start, end = math.log(vin), math.log(SETTLED_V)
    width = (start - end) / steps
    total = 0.0
    previous = None
    for k in range(steps + 1):
        u = start - k * width
        gap = math.exp(u)
        current = _current(point, params, vdd, vin, vin - gap)
        if current <= 0:
            return math.inf
        value = c_hold * 1e-15 * gap / current
        if previous is not None:
            total += (previous + value) / 2 * width
        previous = value
    return EDGE_DELAY_NS + total * 1e9


def evaluate(point, params, vin, omit=(), vdd=None):
    """Every hand figure of one input."""
    vdd = params.vdd if vdd is None else vdd
    if not 0 <= vin <= vdd:
        raise HandModelError(f"input {vin} V is outside 0 V to vdd ({vdd} V)")
    n, p = params.devices[point.switch_n.kind], params.devices[point.switch_p.kind]
    main_n, main_p = point.switch_n, point.switch_p
    dummy_n, dummy_p = point.dummy_n, point.dummy_p

    overdrive_n = _overdrive_n(n, vdd, vin)
    overdrive_p = _overdrive_p(p, vdd, vin)
    r_n = math.inf if "switch_n" in omit else resistance(n.beta(vin, main_n.w, main_n.l), overdrive_n)
    r_p = math.inf if "switch_p" in omit else resistance(p.beta(vdd - vin, main_p.w, main_p.l), overdrive_p)
    conductance = (0 if math.isinf(r_n) else 1 / r_n) + (0 if math.isinf(r_p) else 1 / r_p)
    r_on = math.inf if conductance == 0 else 1 / conductance
    c_hold = hold_capacitance(point, params, omit)
    tau_ns = r_on * c_hold * 1e-6

    # charges in fC, so that charge over c_hold in fF is in V
    def present(role, value):
        return 0.0 if role in omit else value

    charge_n = present("switch_n", -0.5 * main_n.w * main_n.l * n.cox * overdrive_n)
    charge_p = present("switch_p", 0.5 * main_p.w * main_p.l * p.cox * overdrive_p)
    back_n = present("dummy_n", dummy_n.w * dummy_n.l * n.cox * overdrive_n)
    back_p = present("dummy_p", -dummy_p.w * dummy_p.l * p.cox * overdrive_p)
    coupled = (
        present("switch_n", -main_n.w * n.cov * vdd)
        + present("switch_p", main_p.w * p.cov * vdd)
        + present("dummy_n", 2 * dummy_n.w * n.cov * vdd)
        + present("dummy_p", -2 * dummy_p.w * p.cov * vdd)
    )
    millivolts = 1e3 / c_hold
    pieces = [charge * millivolts for charge in (charge_n, charge_p, back_n, back_p, coupled)]

    if "switch_n" in omit and "switch_p" in omit:
        acq = math.inf
    else:
        acq = acquisition_ns(point, params, vin, c_hold, vdd) if not omit else math.nan
    ktc = ktc_uV(c_hold, params.temp)
    return Figures(vin, r_n, r_p, r_on, c_hold, tau_ns, acq, *pieces, sum(pieces), ktc)


def feedthrough_mV(point, params, role, vdd=None):
    """Step on out from one gate's overlaps alone, over a cell that holds only that device."""
    vdd = params.vdd if vdd is None else vdd
    fet = getattr(point, role)
    device = params.devices[fet.kind]
    sides = 2 if role.startswith("dummy") else 1
    sign = {"switch_n": -1, "switch_p": 1, "dummy_n": 1, "dummy_p": -1}[role]
    others = tuple(other for other in ("switch_n", "switch_p", "dummy_n", "dummy_p") if other != role)
    return sign * sides * fet.w * device.cov * vdd * 1e3 / hold_capacitance(point, params, others)


def worst(rows, name):
    """The row whose figure name is greatest in magnitude; the first of equal ones."""
    if not rows:
        raise HandModelError("no inputs to choose from")
    return max(rows, key=lambda row: abs(getattr(row, name)))


# table

COLUMNS = (
    ("vin", "vin V", "{:.2f}"),
    ("r_n", "Rn kohm", "{:.3g}"),
    ("r_p", "Rp kohm", "{:.3g}"),
    ("r_on", "Ron kohm", "{:.3g}"),
    ("tau_ns", "tau ns", "{:.3g}"),
    ("acq_ns", "acq ns", "{:.3g}"),
    ("charge_n_mV", "Qn/2 mV", "{:+.2f}"),
    ("charge_p_mV", "Qp/2 mV", "{:+.2f}"),
    ("dummy_n_mV", "dummy n mV", "{:+.2f}"),
    ("dummy_p_mV", "dummy p mV", "{:+.2f}"),
    ("feedthrough_mV", "ft mV", "{:+.2f}"),
    ("pedestal_mV", "net mV", "{:+.2f}"),
    ("ktc_uV", "kT/C uV", "{:.1f}"),
)


def _cell(row, name, form):
    value = getattr(row, name)
    if name.startswith("r_"):
        value /= 1e3
    if math.isinf(value):
        return "off" if name.startswith("r_") else "inf"
    return form.format(value)


def table(rows):
    lines = ["  ".join(f"{title:>10}" for _, title, _ in COLUMNS)]
    for row in sorted(rows, key=lambda row: row.vin):
        lines.append("  ".join(f"{_cell(row, name, form):>10}" for name, _, form in COLUMNS))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.handmodel")
    parser.add_argument("design", help="design point, designs/NAME.toml")
    parser.add_argument("--corner", required=True)
    parser.add_argument("--table", default=str(TABLE), help="kit parameter table")
    args = parser.parse_args(argv)
    try:
        point = design_points.load(args.design)
        params = corner(args.corner, args.table)
        rows = [evaluate(point, params, vin) for vin in INPUTS]
    except (HandModelError, design_points.DesignError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{args.design} at {params.name} ({params.temp:g} C, {params.vdd:g} V), hold node {rows[0].c_hold:.1f} fF")
    print(table(rows))
    slowest = worst(rows, "acq_ns")
    largest = worst(rows, "pedestal_mV")
    print(f"slowest acquisition {_cell(slowest, 'acq_ns', '{:.3g}')} ns at {slowest.vin:.2f} V")
    print(f"largest net pedestal {largest.pedestal_mV:+.2f} mV at {largest.vin:.2f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
