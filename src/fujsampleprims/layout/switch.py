"""Transmission gate with dummies in its own guard rings, the sample_hold switch as a cell of its own."""

from pathlib import Path

import klayout.db as db

from . import LayoutError, devices
from .primitives import VIA1_PAD, Canvas, DeviceView, guard_ring, import_gds
from .sample_hold import (
    BAR_WIDTH, DEVICE_GAP, OUT_BAR_GAP, RING_MARGIN, ROW_GAP, STRIP_BAR, TRUNK_OFFSET, TRUNK_PITCH,
    WELL_ENCLOSURE, _gates, _implant, _place, _strip_vias,
)


def requests(name, parts):
    return [
        (f"{name}_{key}", transistor.device.model, devices.transistor_params(transistor))
        for key, transistor in parts.items()
    ]


def tg_switch(name, parts, gds_path, work):
    """Draw the switch from parts {"mn", "mp", "dn", "dp": design.Transistor} and write gds_path.

    Out lies on the inner side of both rows and the out trunk on the right, while both clocks go
    round the rows on the left, as in sample_hold.
    """
    if set(parts) != {"mn", "mp", "dn", "dp"}:
        raise LayoutError(f"tg_switch needs mn, mp, dn and dp, got {sorted(parts)}")
    drawn = devices.draw(requests(name, parts), Path(work))

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    canvas = Canvas(layout, top)
    cells = {key: import_gds(layout, drawn[f"{name}_{key}"], f"{name}_{key}") for key in parts}
    view = {key: DeviceView.read(layout, cell) for key, cell in cells.items()}

    # NMOS row, in its P-tap ring on vss
    mn = _place(top, view["mn"], -view["mn"].diff.left, -view["mn"].diff.bottom)
    dn = _place(top, view["dn"], mn.core.right + DEVICE_GAP - view["dn"].core.left, -view["dn"].diff.bottom)
    clk_n, keep_mn = _gates(canvas, mn, "left", "left")
    clkb_n, keep_dn = _gates(canvas, dn, "right", "right")
    _implant(canvas, layout, "nsdm", [mn, dn])
    inner_a = (mn.core + dn.core + keep_mn + keep_dn).enlarged(RING_MARGIN, RING_MARGIN)
    ring_a, met1_a = guard_ring(canvas, inner_a, "p", "vss")

    # PMOS row above, in its N-tap ring on vdd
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

    # PMOS out strips joined below the diffusion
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
    ring_b, met1_b = guard_ring(canvas, inner_b, "n", "vdd", WELL_ENCLOSURE)
    well = ring_b.enlarged(WELL_ENCLOSURE, WELL_ENCLOSURE)

    # trunks in met2, in and the clocks on the left, out on the right
    left_edge = min(met1_a.left, met1_b.left)
    right_edge = max(met1_a.right, met1_b.right)
    x_in = left_edge - TRUNK_OFFSET
    x_clk = x_in - TRUNK_PITCH
    x_clkb = x_clk - TRUNK_PITCH
    x_out = right_edge + TRUNK_OFFSET
    half = VIA1_PAD // 2

    # NMOS row bars
    y_in_a = max(mn.diff.bottom, dn.diff.bottom) + STRIP_BAR
    y_out_a = min(mn.diff.top, dn.diff.top) - STRIP_BAR
    if y_out_a - y_in_a < VIA1_PAD + 140:
        raise LayoutError("NMOS row: diffusion too short for two met2 bars")
    ins = _strip_vias(canvas, mn, range(0, len(mn.strips), 2), y_in_a)
    outs = _strip_vias(canvas, mn, range(1, len(mn.strips), 2), y_out_a)
    outs += _strip_vias(canvas, dn, range(len(dn.strips)), y_out_a)
    canvas.box("met2", x_in - half, y_in_a - half, max(ins) + half, y_in_a + half)
    canvas.box("met2", min(outs) - half, y_out_a - half, x_out + half, y_out_a + half)

    # PMOS row bars
    y_in_b = (mp.diff.bottom + mp.diff.top) // 2
    ins = _strip_vias(canvas, mp, range(0, len(mp.strips), 2), y_in_b)
    canvas.box("met2", x_in - half, y_in_b - half, max(ins) + half, y_in_b + half)
    canvas.box("met2", out_p[0] - half, out_p[1] - half, x_out + half, out_p[1] + half)
    canvas.wire("met2", [(x_in, y_in_a), (x_in, y_in_b)], VIA1_PAD)
    canvas.wire("met2", [(x_out, y_out_a), (x_out, out_p[1])], VIA1_PAD)

    # clocks round the rows, clkb outside clk
    y_low = met1_a.bottom - 300
    y_high = well.top + 300
    y_lower = y_low - TRUNK_PITCH
    y_higher = y_high + TRUNK_PITCH
    canvas.wire("met2", [clk_n, (clk_n[0], y_low), (x_clk, y_low), (x_clk, y_high), (clk_p[0], y_high), clk_p], VIA1_PAD)
    canvas.wire("met2", [clkb_n, (clkb_n[0], y_lower), (x_clkb, y_lower), (x_clkb, y_higher), (clkb_p[0], y_higher), clkb_p], VIA1_PAD)

    # ports on the trunks; vss and vdd are labelled on the rings
    middle = (y_in_a + y_in_b) // 2 // 5 * 5
    canvas.label("met2", "in", db.Box(x_in - half, middle - half, x_in + half, middle + half))
    middle = (y_out_a + out_p[1]) // 2 // 5 * 5
    canvas.label("met2", "out", db.Box(x_out - half, middle - half, x_out + half, middle + half))
    middle = (y_low + y_high) // 2 // 5 * 5
    canvas.label("met2", "clk", db.Box(x_clk - half, middle - half, x_clk + half, middle + half))
    canvas.label("met2", "clkb", db.Box(x_clkb - half, middle - half, x_clkb + half, middle + half))

    write(layout, gds_path)
    return top.bbox()


def write(layout, gds_path):
    gds_path = Path(gds_path)
    gds_path.parent.mkdir(parents=True, exist_ok=True)
    partial = gds_path.with_suffix(".partial.gds")
    layout.write(str(partial))
    partial.replace(gds_path)
