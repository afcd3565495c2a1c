"""The sample_hold cell: transmission gate with dummies under its hold capacitor."""

from pathlib import Path

import klayout.db as db

from . import LayoutError, devices
from .primitives import MET3_MIN_SIDE, VIA1_PAD, Canvas, DeviceView, import_gds, region, snap, tap_ring

# distances in nm
DEVICE_GAP = 400
RING_MARGIN = 300
LINK_IN, LINK_OUT = 600, 830
BAR_STANDOFF = 300
BAR_WIDTH = 230
OUT_BAR_GAP = 200
STRIP_BAR = 500
WELL_ENCLOSURE = 180
ROW_GAP = 400
TRUNK_OFFSET = 350
TRUNK_PITCH = 520
CAPM_TO_MET3 = 1340
CAPM_MARGIN = 100
SHIELD_MARGIN = 500
SHIELD_GAP = 400


def requests(point):
    parts = [
        ("mn", point.switch_n),
        ("mp", point.switch_p),
        ("dn", point.dummy_n),
        ("dp", point.dummy_p),
    ]
    result = [
        (f"{point.name}_{name}", transistor.device.model, devices.transistor_params(transistor))
        for name, transistor in parts
    ]
    result.append((f"{point.name}_hold", "sky130_fd_pr__cap_mim_m3_1", f"w {point.hold.w:g} l {point.hold.l:g}"))
    return result


def _place(top, view, dx, dy):
    top.insert(db.CellInstArray(view.cell.cell_index(), db.Trans(dx, dy)))
    return view.moved(dx, dy)


def _gates(canvas, view, link_side, exit_side):
    """Strap the gate pads in met1 and return the centre of the gate's via to met2.

    NMOS pads alternate between the top and bottom of the device, so a met1 link on one side joins
    the two bars. The bars stand off from the pads because a bar along the ends of the source and
    drain strips couples the gate into out and moves the pedestal.
    """
    if link_side == "left":
        link = (view.diff.left - LINK_OUT, view.diff.left - LINK_IN)
    else:
        link = (view.diff.right + LINK_IN, view.diff.right + LINK_OUT)
    both = bool(view.top_pads and view.bottom_pads)
    bars = {}
    for side, pads in (("top", view.top_pads), ("bottom", view.bottom_pads)):
        if not pads:
            continue
        if side == "top":
            low = max(pad.top for pad in pads) + BAR_STANDOFF
            high = low + BAR_WIDTH
        else:
            high = min(pad.bottom for pad in pads) - BAR_STANDOFF
            low = high - BAR_WIDTH
        left = min(pad.left for pad in pads)
        right = max(pad.right for pad in pads)
        if both:
            left, right = min(left, link[0]), max(right, link[1])
        canvas.box("met1", left, low, right, high)
        for pad in pads:
            canvas.box("met1", pad.left, min(pad.bottom, low), pad.right, max(pad.top, high))
        bars[side] = (low, high)
    if both:
        canvas.box("met1", link[0], bars["bottom"][0], link[1], bars["top"][1])

    side = "bottom" if view.bottom_pads else "top"
    pads = view.bottom_pads or view.top_pads
    pad = pads[0] if exit_side == "left" else pads[-1]
    centre = (pad.center().x, (bars[side][0] + bars[side][1]) // 2)
    canvas.via1(*centre, met1=(VIA1_PAD, VIA1_PAD))
    keep = db.Box(*centre, *centre).enlarged(VIA1_PAD // 2, VIA1_PAD // 2)
    for low, high in bars.values():
        keep += db.Box(view.diff.left, low, view.diff.right, high)
    if both:
        keep += db.Box(link[0], bars["bottom"][0], link[1], bars["top"][1])
    return centre, keep


def _strip_vias(canvas, view, indices, y):
    xs = []
    for index in indices:
        strip = view.strips[index]
        canvas.via1(strip.center().x, y)
        xs.append(strip.center().x)
    return xs


def build(point, gds_path, work):
    work = Path(work)
    drawn = devices.draw(requests(point), work)

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(point.name)
    canvas = Canvas(layout, top)
    cells = {name: import_gds(layout, path, name) for name, path in drawn.items()}
    view = {key: DeviceView.read(layout, cells[f"{point.name}_{key}"]) for key in ("mn", "mp", "dn", "dp")}

    # NMOS row: main switch, then its dummy, diffusions on y = 0
    mn = _place(top, view["mn"], -view["mn"].diff.left, -view["mn"].diff.bottom)
    dn = _place(top, view["dn"], mn.core.right + DEVICE_GAP - view["dn"].core.left, -view["dn"].diff.bottom)
    clk_n, keep_mn = _gates(canvas, mn, "left", "left")
    clkb_n, keep_dn = _gates(canvas, dn, "right", "right")
    _implant(canvas, layout, "nsdm", [mn, dn])
    inner_a = (mn.core + dn.core + keep_mn + keep_dn).enlarged(RING_MARGIN, RING_MARGIN)
    ring_a, met1_a = tap_ring(canvas, inner_a, "p")

    # PMOS row: dummy, then main switch, above the n-well gap
    well_bottom = ring_a.top + 125 + ROW_GAP
    base = well_bottom + WELL_ENCLOSURE + 170 + RING_MARGIN
    dp_probe = view["dp"].moved(-view["dp"].diff.left, -view["dp"].diff.bottom)
    mp_probe = view["mp"].moved(dp_probe.core.right + DEVICE_GAP - view["mp"].core.left, -view["mp"].diff.bottom)
    row_b = dp_probe.core + mp_probe.core
    shift_x = inner_a.left + RING_MARGIN - row_b.left
    shift_y = base - row_b.bottom
    dp = _place(top, view["dp"], shift_x - view["dp"].diff.left, shift_y - view["dp"].diff.bottom)
    mp = _place(top, view["mp"], dp.core.right + DEVICE_GAP - view["mp"].core.left, shift_y - view["mp"].diff.bottom)
    clk_p, keep_dp = _gates(canvas, dp, "left", "left")
    clkb_p, keep_mp = _gates(canvas, mp, "right", "left")
    _implant(canvas, layout, "psdm", [dp, mp])

    # PMOS out strips meet below the diffusion in met1, so that no out wire crosses a PMOS gate
    joined = list(dp.strips) + [mp.strips[index] for index in range(1, len(mp.strips), 2)]
    bar_top = min(dp.diff.bottom, mp.diff.bottom) - OUT_BAR_GAP
    bar_bottom = bar_top - BAR_WIDTH
    for strip in joined:
        canvas.box("met1", strip.left, bar_bottom, strip.right, strip.bottom)
    canvas.box("met1", joined[0].left, bar_bottom, joined[-1].right, bar_top)
    out_p = (joined[-1].center().x, (bar_bottom + bar_top) // 2)
    canvas.via1(*out_p, met1=(VIA1_PAD, VIA1_PAD))
    keep_bar = db.Box(joined[0].left, out_p[1] - VIA1_PAD // 2, joined[-1].right, bar_top)
    inner_b = (dp.core + mp.core + keep_dp + keep_mp + keep_bar).enlarged(RING_MARGIN, RING_MARGIN)
    ring_b, met1_b = tap_ring(canvas, inner_b, "n")
    well = ring_b.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)
    canvas.box("nwell", well.left, well.bottom, well.right, well.top)

    # source and drain bars in met2, in towards the left, out towards the right
    left_edge = min(met1_a.left, met1_b.left)
    right_edge = max(met1_a.right, met1_b.right)
    x_in = left_edge - TRUNK_OFFSET
    x_clk = x_in - TRUNK_PITCH
    x_out = right_edge + TRUNK_OFFSET
    x_clkb = x_clk - TRUNK_PITCH
    half = VIA1_PAD // 2

    # NMOS row: in and out bars in met2 across the diffusion
    y_in_a = max(mn.diff.bottom, dn.diff.bottom) + STRIP_BAR
    y_out_a = min(mn.diff.top, dn.diff.top) - STRIP_BAR
    if y_out_a - y_in_a < VIA1_PAD + 140:
        raise LayoutError("NMOS row: diffusion too short for two met2 bars")
    ins = _strip_vias(canvas, mn, range(0, len(mn.strips), 2), y_in_a)
    outs = _strip_vias(canvas, mn, range(1, len(mn.strips), 2), y_out_a)
    outs += _strip_vias(canvas, dn, range(len(dn.strips)), y_out_a)
    canvas.box("met2", x_in - half, y_in_a - half, max(ins) + half, y_in_a + half)
    canvas.box("met2", min(outs) - half, y_out_a - half, x_out + half, y_out_a + half)

    # PMOS row: in bar in met2, out from the joined strips below
    y_in_b = (mp.diff.bottom + mp.diff.top) // 2
    ins = _strip_vias(canvas, mp, range(0, len(mp.strips), 2), y_in_b)
    canvas.box("met2", x_in - half, y_in_b - half, max(ins) + half, y_in_b + half)
    canvas.box("met2", out_p[0] - half, out_p[1] - half, x_out + half, out_p[1] + half)

    canvas.wire("met2", [(x_in, y_in_a), (x_in, y_in_b)], VIA1_PAD)
    canvas.wire("met2", [(x_out, y_out_a), (x_out, out_p[1])], VIA1_PAD)
    rows = {"a": (y_in_a, y_out_a), "b": (y_in_b, out_p[1])}

    # Both clocks go round the rows on the side away from out, clkb outside clk. Every clock wire
    # near the out trunk added coupling from clkb to out and moved the pedestal by millivolts.
    y_low = met1_a.bottom - 300
    y_high = well.top + 300
    y_lower = y_low - TRUNK_PITCH
    y_higher = y_high + TRUNK_PITCH
    canvas.wire("met2", [clk_n, (clk_n[0], y_low), (x_clk, y_low), (x_clk, y_high), (clk_p[0], y_high), clk_p], VIA1_PAD)
    canvas.wire("met2", [clkb_n, (clkb_n[0], y_lower), (x_clkb, y_lower), (x_clkb, y_higher), (clkb_p[0], y_higher), clkb_p], VIA1_PAD)

    # hold capacitor over the rows, mirrored so that its plate contacts face away from out
    hold = cells[f"{point.name}_hold"]
    capm = _bbox(layout, hold, "capm")
    plate = _bbox(layout, hold, "met3")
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
    y_stack = snap(min(max(capm_placed.center().y, rows["a"][1]), rows["b"][1]))
    canvas.via2(x_out, y_stack)
    canvas.via3(x_out, y_stack)
    canvas.box("met4", top_plate_placed.right - 400, y_stack - 200, x_out + 200, y_stack + 200)

    # vss: NMOS ring to the bottom plate, outside the capacitor's footprint
    x_vss = plate_placed.left + 1000
    if x_vss + 185 + 140 > x_clkb - half:
        raise LayoutError("no room for the bottom-plate contact left of the clkb trunk")
    y_vss = snap(inner_a.center().y)
    canvas.box("met1", x_vss - 185, y_vss - 160, met1_a.left + 30, y_vss + 160)
    canvas.via1(x_vss, y_vss, met1=(VIA1_PAD, VIA1_PAD))
    canvas.via2(x_vss, y_vss)
    if not plate_placed.contains(db.Point(x_vss, y_vss)):
        raise LayoutError("bottom-plate contact falls outside the plate")

    # ports
    trunk_mid = snap((rows["a"][0] + rows["b"][0]) // 2)
    canvas.label("met2", "in", db.Box(x_in - half, trunk_mid - half, x_in + half, trunk_mid + half))
    # out and vss are labelled on the two plates, so that the held voltage is taken across the
    # capacitor itself and no wiring resistance sits in series with it
    plate_mid = top_plate_placed.center()
    canvas.label("met4", "out", db.Box(plate_mid.x - 200, plate_mid.y - 200, plate_mid.x + 200, plate_mid.y + 200))
    canvas.label("met3", "vss", db.Box(x_vss - 200, y_vss + 400, x_vss + 200, y_vss + 800))
    clock_mid = snap((y_low + y_high) // 2)
    canvas.label("met2", "clk", db.Box(x_clk - half, clock_mid - half, x_clk + half, clock_mid + half))
    canvas.label("met2", "clkb", db.Box(x_clkb - half, clock_mid - half, x_clkb + half, clock_mid + half))
    canvas.label("met1", "vdd", db.Box(met1_b.center().x - 100, met1_b.top - 230, met1_b.center().x + 100, met1_b.top))

    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    partial = gds_path.with_suffix(".partial.gds")
    layout.write(str(partial))
    partial.replace(gds_path)
    return top.bbox()


def _implant(canvas, layout, name, views):
    """One implant box over a row, because the gap between two devices' own implants is too narrow."""
    box = db.Box()
    for view in views:
        own = region(layout, view.cell, name)
        if own.is_empty():
            raise LayoutError(f"{view.cell.name}: no {name}")
        box += own.bbox().moved(view.offset)
    canvas.box(name, box.left, box.bottom, box.right, box.top)


def _bbox(layout, cell, name):
    shapes = region(layout, cell, name)
    if shapes.is_empty():
        raise LayoutError(f"{cell.name}: no {name}")
    return shapes.bbox()


def _largest(layout, cell, name):
    polygons = list(region(layout, cell, name).merged().each())
    if not polygons:
        raise LayoutError(f"{cell.name}: no {name}")
    return max((polygon.bbox() for polygon in polygons), key=lambda box: box.area())
