"""The sample_hold cell: the tg_switch primitive under its hold capacitor."""

from pathlib import Path

import klayout.db as db

from . import LayoutError, devices
from .primitives import (CAPM_TO_MET3, MET3_MIN_SIDE, VIA1_PAD, check_keepout, import_gds, layer_box, new_layout, region,
                         snap, write_gds)
from .switch import tg_switch

# distances in nm
CAPM_MARGIN = 100
SHIELD_MARGIN = 500
SHIELD_GAP = 400


def parts(point):
    """The switch's devices, keyed as tg_switch names them."""
    return {"mn": point.switch_n, "mp": point.switch_p, "dn": point.dummy_n, "dp": point.dummy_p}


def hold_request(point):
    return (f"{point.name}_hold", "sky130_fd_pr__cap_mim_m3_1", f"w {point.hold.w:g} l {point.hold.l:g}")


def build(point, gds_path, work):
    work = Path(work)
    layout, top, canvas = new_layout(point.name)

    # the switch at the origin, so that its ports are in the top cell's own nm; it is drawn
    # without labels, because out and vss are labelled on the capacitor's plates below
    switch, ports = tg_switch(layout, f"{point.name}_switch", parts(point), work, labels=False)
    top.insert(db.CellInstArray(switch.cell_index(), db.Trans()))
    x_in, x_out, x_clk, x_clkb = ports.x_in, ports.x_out, ports.x_clk, ports.x_clkb
    y_lower, y_higher = ports.clkb_ends
    met1_a, met1_b = ports.nmos_ring, ports.pmos_ring
    half = VIA1_PAD // 2

    # hold capacitor over the rows, mirrored so that its plate contacts face away from out
    hold_name = hold_request(point)[0]
    drawn = devices.draw([hold_request(point)], work / "hold")
    hold = import_gds(layout, drawn[hold_name], hold_name)
    capm = layer_box(layout, hold, "capm")
    plate = layer_box(layout, hold, "met3")
    top_plate = _largest(layout, hold, "met4")
    capm_right = x_out - MET3_MIN_SIDE // 2 - CAPM_TO_MET3 - CAPM_MARGIN
    centre_y = snap((y_lower + y_higher) // 2)
    dx = capm_right + capm.left
    dy = centre_y - capm.center().y
    mirror = db.Trans(db.Trans.M90, dx, dy)
    top.insert(db.CellInstArray(hold.cell_index(), mirror))
    capm_placed = mirror * capm
    plate_placed = mirror * plate
    top_plate_placed = mirror * top_plate

    # The bottom plate grows over the clock wiring, so that the top plate's fringe reaches vss
    # rather than clk or clkb.
    shield = db.Box(plate_placed.left, y_lower - SHIELD_MARGIN, x_out - MET3_MIN_SIDE // 2 - SHIELD_GAP, y_higher + SHIELD_MARGIN)
    canvas.box("met3", shield.left, shield.bottom, shield.right, shield.top)

    # out: trunk to the top plate through a stack just clear of the capacitor
    y_stack = snap(min(max(capm_placed.center().y, ports.out_ends[0]), ports.out_ends[1]))
    canvas.via2(x_out, y_stack)
    canvas.via3(x_out, y_stack)
    canvas.box("met4", top_plate_placed.right - 400, y_stack - 200, x_out + 200, y_stack + 200)

    # vss: NMOS ring to the bottom plate, outside the capacitor's footprint
    x_vss = plate_placed.left + 1000
    if x_vss + 185 + 140 > x_clkb - half:
        raise LayoutError("no room for the bottom-plate contact left of the clkb trunk")
    y_vss = snap(ports.inner_nmos.center().y)
    canvas.box("met1", x_vss - 185, y_vss - 160, met1_a.left + 30, y_vss + 160)
    canvas.via1(x_vss, y_vss, met1=(VIA1_PAD, VIA1_PAD))
    canvas.via2(x_vss, y_vss)
    if not plate_placed.contains(db.Point(x_vss, y_vss)):
        raise LayoutError("bottom-plate contact falls outside the plate")

    # ports
    trunk_mid = snap((ports.in_ends[0] + ports.in_ends[1]) // 2)
    canvas.label("met2", "in", db.Box(x_in - half, trunk_mid - half, x_in + half, trunk_mid + half))
    # out and vss are labelled on the two plates, so that the held voltage is taken across the
    # capacitor itself and no wiring resistance sits in series with it
    plate_mid = top_plate_placed.center()
    canvas.label("met4", "out", db.Box(plate_mid.x - 200, plate_mid.y - 200, plate_mid.x + 200, plate_mid.y + 200))
    canvas.label("met3", "vss", db.Box(x_vss - 200, y_vss + 400, x_vss + 200, y_vss + 800))
    clock_mid = snap((ports.clk_ends[0] + ports.clk_ends[1]) // 2)
    canvas.label("met2", "clk", db.Box(x_clk - half, clock_mid - half, x_clk + half, clock_mid + half))
    canvas.label("met2", "clkb", db.Box(x_clkb - half, clock_mid - half, x_clkb + half, clock_mid + half))
    canvas.label("met1", "vdd", db.Box(met1_b.center().x - 100, met1_b.top - 230, met1_b.center().x + 100, met1_b.top))

    check_keepout(layout, top, {"out's via stack": (x_out, y_stack)})
    write_gds(layout, gds_path)
    return top.bbox()


def _largest(layout, cell, name):
    polygons = list(region(layout, cell, name).merged().each())
    if not polygons:
        raise LayoutError(f"{cell.name}: no {name}")
    return max((polygon.bbox() for polygon in polygons), key=lambda box: box.area())
