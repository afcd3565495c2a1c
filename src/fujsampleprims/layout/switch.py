"""tg_switch: the transmission gate with its dummies, each row in its own guard ring.

sample_hold places this cell under its hold capacitor, and the standalone build writes it as a
cell of its own.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from . import LayoutError, devices
from .primitives import VIA1_PAD, Canvas, DeviceView, guard_ring, implant, import_gds, write_gds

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

PARTS = ("mn", "mp", "dn", "dp")


@dataclass
class Ports:
    """Where a caller meets the switch, in the switch cell's own nm.

    The in, out, clk and clkb trunks are vertical met2 wires VIA1_PAD wide at x_in, x_out, x_clk
    and x_clkb. in runs from in_ends[0] to in_ends[1], out from out_ends[0] to out_ends[1], clk
    from clk_ends[0] to clk_ends[1], and clkb from clkb_ends[0] to clkb_ends[1]. nmos_ring and
    pmos_ring are the outer boxes of the two met1 rings (vss and vdd), and inner_nmos the box
    that the NMOS ring encloses.
    """

    x_in: int
    x_out: int
    x_clk: int
    x_clkb: int
    in_ends: tuple
    out_ends: tuple
    clk_ends: tuple
    clkb_ends: tuple
    nmos_ring: db.Box
    pmos_ring: db.Box
    inner_nmos: db.Box


def requests(name, parts):
    return [
        (f"{name}_{key}", transistor.device.model, devices.transistor_params(transistor))
        for key, transistor in parts.items()
    ]


def tg_switch(layout, name, parts, work, labels=True):
    """Draw the switch as a new cell called name in layout and return (cell, Ports).

    parts maps "mn", "mp", "dn" and "dp" to design.Transistor. Out lies on the inner side of both
    rows and its trunk on the right, while both clocks go round the rows on the left. With labels
    the ports are labelled on the trunks and vss and vdd on the rings; a caller that labels its
    own ports draws the switch without.
    """
    if set(parts) != set(PARTS):
        raise LayoutError(f"tg_switch needs {', '.join(PARTS)}, got {sorted(parts)}")
    drawn = devices.draw(requests(name, parts), Path(work))

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    cells = {key: import_gds(layout, drawn[f"{name}_{key}"], f"{name}_{key}") for key in PARTS}
    view = {key: DeviceView.read(layout, device) for key, device in cells.items()}

    # NMOS row: main switch, then its dummy, diffusions on y = 0, in a P-tap ring on vss
    mn = _place(cell, view["mn"], -view["mn"].diff.left, -view["mn"].diff.bottom)
    dn = _place(cell, view["dn"], mn.core.right + DEVICE_GAP - view["dn"].core.left, -view["dn"].diff.bottom)
    clk_n, keep_mn = _gates(canvas, mn, "left", "left")
    clkb_n, keep_dn = _gates(canvas, dn, "right", "right")
    implant(canvas, layout, "nsdm", [mn, dn])
    inner_a = (mn.core + dn.core + keep_mn + keep_dn).enlarged(RING_MARGIN, RING_MARGIN)
    ring_a, met1_a = guard_ring(canvas, inner_a, "p", "vss", label=labels)

    # PMOS row above the n-well gap: dummy, then main switch, in an N-tap ring on vdd
    well_bottom = ring_a.top + 125 + ROW_GAP
    base = well_bottom + WELL_ENCLOSURE + 170 + RING_MARGIN
    dp_probe = view["dp"].moved(-view["dp"].diff.left, -view["dp"].diff.bottom)
    mp_probe = view["mp"].moved(dp_probe.core.right + DEVICE_GAP - view["mp"].core.left, -view["mp"].diff.bottom)
    row_b = dp_probe.core + mp_probe.core
    shift_x = inner_a.left + RING_MARGIN - row_b.left
    shift_y = base - row_b.bottom
    dp = _place(cell, view["dp"], shift_x - view["dp"].diff.left, shift_y - view["dp"].diff.bottom)
    mp = _place(cell, view["mp"], dp.core.right + DEVICE_GAP - view["mp"].core.left, shift_y - view["mp"].diff.bottom)
    clk_p, keep_dp = _gates(canvas, dp, "left", "left")
    clkb_p, keep_mp = _gates(canvas, mp, "right", "left")
    implant(canvas, layout, "psdm", [dp, mp])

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
    ring_b, met1_b = guard_ring(canvas, inner_b, "n", "vdd", WELL_ENCLOSURE, label=labels)
    well = ring_b.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)

    # trunks in met2: in and the clocks on the left, out on the right
    left_edge = min(met1_a.left, met1_b.left)
    right_edge = max(met1_a.right, met1_b.right)
    x_in = left_edge - TRUNK_OFFSET
    x_clk = x_in - TRUNK_PITCH
    x_clkb = x_clk - TRUNK_PITCH
    x_out = right_edge + TRUNK_OFFSET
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

    # Both clocks go round the rows on the side away from out, clkb outside clk. Every clock wire
    # near the out trunk added coupling from clkb to out and moved the pedestal by millivolts.
    y_low = met1_a.bottom - 300
    y_high = well.top + 300
    y_lower = y_low - TRUNK_PITCH
    y_higher = y_high + TRUNK_PITCH
    canvas.wire("met2", [clk_n, (clk_n[0], y_low), (x_clk, y_low), (x_clk, y_high), (clk_p[0], y_high), clk_p], VIA1_PAD)
    canvas.wire("met2", [clkb_n, (clkb_n[0], y_lower), (x_clkb, y_lower), (x_clkb, y_higher), (clkb_p[0], y_higher), clkb_p], VIA1_PAD)

    ports = Ports(
        x_in, x_out, x_clk, x_clkb, (y_in_a, y_in_b), (y_out_a, out_p[1]), (y_low, y_high), (y_lower, y_higher),
        met1_a, met1_b, inner_a,
    )
    if labels:
        for net, x, ends in (("in", x_in, ports.in_ends), ("out", x_out, ports.out_ends),
                             ("clk", x_clk, ports.clk_ends), ("clkb", x_clkb, ports.clkb_ends)):
            middle = (ends[0] + ends[1]) // 2 // 5 * 5
            canvas.label("met2", net, db.Box(x - half, middle - half, x + half, middle + half))
    return cell, ports


def write_cell(name, parts, gds_path, work):
    """The switch as a labelled cell of its own in gds_path; returns its bounding box."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell, _ = tg_switch(layout, name, parts, work)
    write_gds(layout, gds_path)
    return cell.bbox()


def _place(parent, view, dx, dy):
    parent.insert(db.CellInstArray(view.cell.cell_index(), db.Trans(dx, dy)))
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
