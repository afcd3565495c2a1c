"""Hand figures of the bootstrapped switch, and the reader of its device stress figure."""

import math

from . import design as design_points
from . import handmodel, runs

STRESS_LIMIT_V = 1.8
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


class StressError(Exception):
    pass


class RatioError(design_points.DesignError):
    pass


def strips(fet, node, ends):
    """(area, perimeter) of each source or drain strip of fet that lies on node; ends names the
    nets of the even and odd strips."""
    return [(area, perimeter) for finger, sides in enumerate(fet.fingers())
            for strip, (area, perimeter) in zip((finger, finger + 1), sides) if ends[strip % 2] == node]


def junctions(params, fet, node, ends):
    """Junction capacitance in fF of fet's strips on node."""
    device = params.devices[fet.kind]
    return sum(device.junction(area, perimeter, fet.finger_w) for area, perimeter in strips(fet, node, ends))


def node_load(circuit, switch, params, node):
    """Capacitance in fF on one node of a bootstrap that drives the gate of switch: every gate on
    the node in full, and the junctions on it.

    The gate of each device counts as W L Cox plus both overlaps, as if its channel were formed,
    which overstates the load of the devices that are off in track.
    """
    total = 0.0
    devices = {**circuit.devices, "switch": switch}
    terminals = design_points.bootstrap_terminals(circuit.devices)
    for role, fet in devices.items():
        device = params.devices[fet.kind]
        if role == "switch":
            gate, ends = "gate", ("in", "out")
        else:
            _, drain, gate, source, _ = terminals[role]
            ends = (drain, source)
        if gate == node:
            total += device.cox * fet.w * fet.l + 2 * device.cov * fet.w
        total += junctions(params, fet, node, ends)
    return total


def gate_load(circuit, switch, params):
    return node_load(circuit, switch, params, "gate")


def least_ratio(circuit, switch, table=None):
    """(ratio, corner): the smallest boost capacitance over gate load at the five corners."""
    table = handmodel.TABLE if table is None else table
    found = []
    for name in CORNERS:
        params = handmodel.corner(name, table)
        found.append((params.mim(circuit.boost.w, circuit.boost.l) / gate_load(circuit, switch, params), name))
    return min(found)


def check_ratio(point, table=None):
    """Refuse a point whose boost capacitor is under its stated ratio times the gate load at any
    corner. Trial points of the sizing loop never pass through the loader, so every netlist and
    trial comes here."""
    circuits = (("bootstrap", point.bootstrap, point.switch), ("dummy_bootstrap", point.dummy_bootstrap, point.dummy))
    for group, circuit, driven in circuits:
        if circuit is None:
            continue
        found, corner = least_ratio(circuit, driven, table)
        if found < point.boost_ratio:
            boost = circuit.boost
            raise RatioError(
                f"{point.source} [{group}.boost]: {boost.w:g} by {boost.l:g} um gives {found:.2f} times the gate load "
                f"at {corner}, under the stated ratio of {point.boost_ratio:g}"
            )


def load(path, table=None):
    """A bootstrapped design point, read by the loader and held to its boost ratio."""
    point = design_points.load_boot(path)
    check_ratio(point, table)
    return point


def boost_V(point, params, vin, vdd=None):
    """Switch gate minus vin in track, from charge kept on the top plate and the gate.

    In hold the capacitor and the top plate's junctions hold vdd and the gate is at vss. Every
    load is taken to vss, so the boost falls a little as vin rises.
    """
    vdd = params.vdd if vdd is None else vdd
    circuit = point.bootstrap
    boost = params.mim(circuit.boost.w, circuit.boost.l)
    top = node_load(circuit, point.switch, params, "top")
    gate = gate_load(circuit, point.switch, params)
    level = (vdd * (boost + top) + boost * vin) / (boost + top + gate)
    return level - vin


def gate_V(point, params, vin, vdd=None):
    """The hand figure of the stress: vin plus the boosted V_GS, which V_GD of the switch nears at
    track start when out is still at 0 V and the gate edge is fast."""
    return vin + boost_V(point, params, vin, vdd)


def worst_stress(values, limit=STRESS_LIMIT_V):
    """(value, where, met) of the largest stress figure among signoff values; a missing or
    unreadable figure raises."""
    picked = [item for item in values if item.row.startswith("device_stress")]
    if not picked:
        raise StressError("no device_stress value in the run")
    for item in picked:
        if not math.isfinite(item.value):
            raise StressError(f"{item.row} at {item.where} is not a number")
    worst = max(picked, key=lambda item: item.value)
    return worst.value, worst.where, worst.value <= limit


def read_stress(folder, limit=STRESS_LIMIT_V):
    """The worst stress of a signoff sim run folder; fails on a missing figure as on a value past the limit."""
    try:
        found = runs.values(folder)
    except runs.RunError as error:
        raise StressError(str(error)) from None
    value, where, met = worst_stress(found, limit)
    if not met:
        raise StressError(f"device stress {value:.3f} V at {where}, over {limit} V")
    return value, where
