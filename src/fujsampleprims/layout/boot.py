"""boot_switch: the bootstrapped NMOS switch, its dummies and the bootstrap devices in their rings.

The NMOS devices stand in one row, and the two PMOS wells (one on `top`, one on vdd) above it.
Every device terminal drops a met2 stub to a met1 track of its net in one of three channels
(under the NMOS row, between the row and the wells, over the wells), and met2 connectors in a
slot between the wells join a net's tracks across channels. So met2 only ever crosses met1, and
the rings are crossed in met2. Every fF on the switch gate divides the boost, so each device
that the gate drives is turned over (gate contact towards the channel between the row and the
wells), which puts the whole gate net on one track with no connector.
"""

from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import design
from . import LayoutError, devices
from .primitives import VIA2_PAD, Canvas, DeviceView, guard_ring, implant, import_gds, snap, write_gds

# distances in nm
DEVICE_GAP = 400
WELL_GAP = 1400
RING_MARGIN = 300
PITCH = 460
TRACK = 260
HALF = TRACK // 2
# a via1's met1 or met2 pad: 260 across the wire and 320 along it
PAD_LONG = 320
CHANNEL_CLEARANCE = 320
# met2.2
MET2_SPACE = 140
CONNECTOR_GAP = 500
SLOT_CLEARANCE = 450
EXIT_GAP = 450
ROUTE_CLEARANCE = 700

# Left strip, gate, right strip of each single-finger device, left to right, and whether it is
# turned over. An NMOS has its gate contact below the diffusion and its strips wired upwards, a
# PMOS the other way round; a turned-over device has both swapped.
NMOS_ROW = (
    ("bottom_reset", "vss", "clkb", "reset_mid", False),
    ("control_start", "bottom", "clk", "control", False),
    ("gate_reset", "vss", "clkb", "middle", False),
    ("gate_cascode", "middle", "vdd", "gate", False),
    ("control_down", "control", "gate", "bottom", True),
    ("bottom_pass", "bottom", "gate", "in", True),
    ("mn", "in", "gate", "out", True),
    ("dn", "out", "clkb", "out", True),
)
# the connector slot follows this device of the row
SLOT_AFTER = "gate_cascode"
TOP_WELL = (
    ("gate_pass", "top", "control", "gate", False),
    ("top_charge", "vdd", "gate", "top", True),
)
VDD_WELL = (
    ("release_up", "release", "clk", "vdd", False),
    ("control_up", "control", "clk", "vdd", False),
    ("dp", "out", "clkb", "out", False),
)
# the switch and its dummies, as the netlist template connects them: drain, gate, source, bulk
OWN = {
    "mn": ("nfet_01v8_lvt", "in", "gate", "out", "vss"),
    "dn": ("nfet_01v8_lvt", "out", "clkb", "out", "vss"),
    "dp": ("pfet_01v8_lvt", "out", "clkb", "out", "vdd"),
}
# The release's NMOS devices stand in a column left of the top well, above the row's left end,
# with their gate contacts on top; release_up is the vdd well's first device.
RELEASE_COLUMN = (
    ("bottom_release", "bottom", "release", "reset_mid", True),
    ("release_down", "vss", "copy", "release", True),
    ("gate_copy", "copy", "vdd", "gate", True),
)
PARTS = tuple(role for role, *_ in NMOS_ROW + TOP_WELL + VDD_WELL + RELEASE_COLUMN)
TURNED = {role for role, *_, turned in NMOS_ROW + TOP_WELL + VDD_WELL + RELEASE_COLUMN if turned}

# Tracks of each channel from the device side outwards; None leaves a level empty. In channel A
# the nets whose stubs come up from the row lie low and those that come down from the wells high,
# so that no two stubs of different nets meet, and the gate track has an empty level on each side.
CHANNEL_C = ("in", "bottom", "control", "out", "vdd", "clk", "clkb")
CHANNEL_A = ("vss", "clkb", "middle", "bottom", None, "gate", None, "control", "out", "vdd", "release")
CHANNEL_B = ("control", "vdd", "clk", "clkb")
# connectors in the slot from left to right; bottom has one of its own left of the row, on which
# it leaves the ring upwards
SLOT = ("clkb", "clk", "vdd", "control")
LEFT_EXITS = ("in", "clk", "clkb", "vdd")
# inner nets that the stress bench probes, labelled so that the extracted run can see them
INNER = ("gate", "top", "bottom", "control", "middle", "copy", "release", "reset_mid")


@dataclass
class Ports:
    """Where the cell meets the switch, in the switch cell's nm.

    labels maps each port and inner net to (metal, box) for a label. ring is the outer box of
    the P-tap ring's met1, whose left side the cell takes vss from.
    """

    labels: dict
    ring: db.Box


@dataclass
class Switch:
    """A drawn switch whose out, top and bottom still end inside it, in the switch cell's nm."""

    cell: object
    canvas: Canvas
    wiring: object
    ring: db.Box
    tracks: dict
    starts: dict
    labels: dict
    out_exit: int
    x_bottom: int
    top_ring: db.Box


def terminals():
    """Drain, gate, source and bulk of every device of boot_switch, keyed as PARTS."""
    return {**OWN, **design.bootstrap_terminals({**design.BOOTSTRAP, **design.RELEASE})}


def parts(point):
    """The point's transistors keyed as PARTS."""
    if point.upper_dummy is None or point.dummy_drive != "clkb":
        raise LayoutError("boot_switch draws the plain dummy on clkb with the PMOS dummy beside it")
    found = {"mn": point.switch, "dn": point.dummy, "dp": point.upper_dummy}
    found.update(point.bootstrap.devices)
    return found


def _check_wiring():
    """The rows must connect each device as the netlist template does."""
    wanted = terminals()
    for role, left, gate, right, _ in NMOS_ROW + TOP_WELL + VDD_WELL + RELEASE_COLUMN:
        _, drain, want_gate, source, _ = wanted[role]
        if gate != want_gate or sorted((left, right)) != sorted((drain, source)):
            raise LayoutError(f"{role}: the rows connect {left}, {gate}, {right}, the netlist {drain}, {want_gate}, {source}")


def requests(name, fets):
    found = []
    for role in PARTS:
        fet = fets[role]
        if fet.nf != 1:
            raise LayoutError(f"{role}: boot_switch draws single-finger devices, not nf {fet.nf}")
        found.append((f"{name}_{role}", fet.device.model, params(fet, role in TURNED)))
    return found


def params(fet, turned):
    """Magic's generator parameters, with the gate contacted on one side only."""
    nmos = fet.kind.startswith("nfet")
    side = "botc 0" if nmos == turned else "topc 0"
    return f"w {fet.finger_w:g} l {fet.l:g} nf 1 guard 0 {side}"


class Wiring:
    """met1 and met2 shapes by net, to check spacing before Magic and KLayout do."""

    def __init__(self, canvas, name="boot_switch"):
        self.canvas = canvas
        self.name = name
        self.shapes = {"met1": {}, "met2": {}}

    def box(self, layer, net, left, bottom, right, top):
        box = self.canvas.box(layer, snap(left), snap(bottom), snap(right), snap(top))
        if layer in self.shapes:
            self.shapes[layer].setdefault(net, db.Region()).insert(box)
        return box

    def via1(self, net, x, y, met1_vertical=False, met2_vertical=True):
        self.canvas.square("via1", x, y, 150)
        for layer, vertical in (("met1", met1_vertical), ("met2", met2_vertical)):
            w, h = (TRACK, PAD_LONG) if vertical else (PAD_LONG, TRACK)
            self.box(layer, net, x - w // 2, y - h // 2, x + w // 2, y + h // 2)

    def vertical(self, layer, net, x, y1, y2):
        low, high = sorted((y1, y2))
        return self.box(layer, net, x - HALF, low - PAD_LONG // 2, x + HALF, high + PAD_LONG // 2)

    def horizontal(self, layer, net, y, x1, x2):
        low, high = sorted((x1, x2))
        return self.box(layer, net, low - PAD_LONG // 2, y - HALF, high + PAD_LONG // 2, y + HALF)

    def add(self, layer, net, region):
        self.shapes[layer].setdefault(net, db.Region()).insert(region)

    def check(self, space=140):
        problems = []
        for layer, nets in self.shapes.items():
            names = sorted(nets)
            for index, first in enumerate(names):
                for second in names[index + 1:]:
                    found = nets[first].merged().separation_check(nets[second].merged(), space)
                    if found.count():
                        edge = next(iter(found.each())).first
                        problems.append(f"{layer}: {first} and {second} closer than {space} nm near ({edge.p1.x}, {edge.p1.y})")
                    if not (nets[first] & nets[second]).is_empty():
                        problems.append(f"{layer}: {first} and {second} overlap")
        if problems:
            raise LayoutError(f"{self.name} wiring: " + "; ".join(problems[:6]))


@dataclass
class Pin:
    net: str
    x: int
    y: int


def boot_switch(layout, name, fets, work, origin=(0, 0)):
    """Draw the switch as a new cell called name and return it as a Switch, to be finished by route.

    fets maps PARTS to design.Transistor. origin is where the exits start on the left and the
    P-tap ring's met1 at the bottom.
    """
    _check_wiring()
    if set(fets) != set(PARTS):
        raise LayoutError(f"boot_switch needs {', '.join(PARTS)}, got {sorted(fets)}")
    drawn = devices.draw(requests(name, fets), Path(work))

    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell)
    wiring = Wiring(canvas)
    view = {}
    for role in PARTS:
        device = import_gds(layout, drawn[f"{name}_{role}"], f"{name}_{role}")
        view[role] = DeviceView.read(layout, device)

    # NMOS row, diffusions on y = 0
    placed = {}
    x = 0
    slot_width = (len(SLOT) - 1) * PITCH + TRACK
    for role, *_ in NMOS_ROW:
        placed[role] = _place(cell, view[role], x - view[role].core.left, -view[role].diff.bottom)
        x = placed[role].core.right + DEVICE_GAP
        if role == SLOT_AFTER:
            slot_left = placed[role].core.right + SLOT_CLEARANCE
            x = slot_left + slot_width + SLOT_CLEARANCE
    slot = {net: slot_left + HALF + index * PITCH for index, net in enumerate(SLOT)}
    implant(canvas, layout, "nsdm", [placed[role] for role, *_ in NMOS_ROW])
    pins = {"C": [], "A": [], "B": []}
    inner = db.Box()
    for role, left, gate, right, turned in NMOS_ROW:
        device = placed[role]
        for strip, net in zip(device.strips, (left, right)):
            if turned:
                y = device.diff.bottom - 200
                wiring.box("met1", net, strip.left, y, strip.right, strip.top)
                pins["C"].append(Pin(net, strip.center().x, y))
            else:
                y = device.diff.top + 200
                wiring.box("met1", net, strip.left, strip.bottom, strip.right, y)
                pins["A"].append(Pin(net, strip.center().x, y))
            wiring.via1(net, strip.center().x, y, met1_vertical=True)
            wiring.add("met1", net, db.Region(strip))
        if turned:
            pad = device.top_pads[0]
            y = pad.bottom + 175
            pins["A"].append(Pin(gate, pad.center().x, y))
        else:
            pad = device.bottom_pads[0]
            y = pad.top - 175
            pins["C"].append(Pin(gate, pad.center().x, y))
        wiring.via1(gate, pad.center().x, y, met1_vertical=True)
        wiring.add("met1", gate, db.Region(pad))
        inner += device.core
    row_top = max(pin.y for pin in pins["A"]) + PAD_LONG // 2
    row_bottom = min(pin.y for pin in pins["C"]) - PAD_LONG // 2

    # wells above channel A
    levels_a = len(CHANNEL_A)
    channel_a = row_top + CHANNEL_CLEARANCE + HALF
    well_floor = channel_a + (levels_a - 1) * PITCH + HALF + CHANNEL_CLEARANCE
    wells = {}
    for key, rows, tie_down in (("top", TOP_WELL, False), ("vdd", VDD_WELL, True)):
        wells[key] = _well(cell, layout, view, rows, key, tie_down)
    top_ring, vdd_ring = wells["top"], wells["vdd"]
    # the wells stand on either side of the slot, the top well left of it
    shift_top = db.Vector(slot_left - SLOT_CLEARANCE - top_ring["met1"].right, well_floor - top_ring["met1"].bottom)
    shift_vdd = db.Vector(slot_left + slot_width + SLOT_CLEARANCE - vdd_ring["met1"].left, well_floor - vdd_ring["met1"].bottom)
    if slot_width + 2 * SLOT_CLEARANCE < WELL_GAP:
        raise LayoutError("the slot leaves the two wells closer than the n-well spacing")
    for well, shift in ((top_ring, shift_top), (vdd_ring, shift_vdd)):
        cell.insert(db.CellInstArray(well["cell"].cell_index(), db.Trans(shift)))
        for layer, nets in well["wiring"].shapes.items():
            for net, shapes in nets.items():
                wiring.add(layer, net, shapes.moved(shift))
        well["met1"] = well["met1"].moved(shift)
        pins["A"] += [Pin(pin.net, pin.x + shift.x, pin.y + shift.y) for pin in well["down"]]
        pins["B"] += [Pin(pin.net, pin.x + shift.x, pin.y + shift.y) for pin in well["up"]]
        inner += well["met1"]
    wells_top = max(top_ring["met1"].top, vdd_ring["met1"].top)

    # channel tracks
    channel_c = row_bottom - CHANNEL_CLEARANCE - HALF
    channel_b = wells_top + CHANNEL_CLEARANCE + HALF
    tracks = {
        "C": {net: channel_c - index * PITCH for index, net in enumerate(CHANNEL_C) if net},
        "A": {net: channel_a + index * PITCH for index, net in enumerate(CHANNEL_A) if net},
        "B": {net: channel_b + index * PITCH for index, net in enumerate(CHANNEL_B) if net},
    }
    connectors = dict(slot)
    connectors["bottom"] = inner.left - CONNECTOR_GAP
    exit_x = connectors["bottom"] - EXIT_GAP
    ring_inner_left = exit_x - PAD_LONG // 2 - RING_MARGIN
    out_exit = inner.right + EXIT_GAP

    column = _release_column(cell, layout, canvas, wiring, view, placed, pins, tracks, connectors, ring_inner_left,
                             top_ring["met1"])

    spans, starts = {}, {}
    for channel, order in tracks.items():
        for net, y in order.items():
            xs = [pin.x for pin in pins[channel] if pin.net == net]
            if net in connectors:
                xs.append(connectors[net])
            if net in LEFT_EXITS and channel == "C":
                xs.append(exit_x)
            if net == "out":
                xs.append(out_exit)
            if net == "vss":
                xs.append(ring_inner_left)
            if (channel, net) in column.reach:
                xs.append(column.reach[(channel, net)])
            if not xs:
                continue
            wiring.horizontal("met1", net, y, min(xs), max(xs))
            spans.setdefault(net, []).append(y)
            starts[(channel, net)] = min(xs)
            vias = []
            for pin in sorted((pin for pin in pins[channel] if pin.net == net), key=lambda pin: pin.x):
                wiring.vertical("met2", net, pin.x, pin.y, y)
                # a stub from the other side can land almost where one already has a via
                if vias and pin.x - vias[-1] < 320:
                    wiring.box("met2", net, vias[-1] - HALF, y - 160, pin.x + HALF, y + 160)
                    continue
                wiring.via1(net, pin.x, y)
                vias.append(pin.x)
    for net, x in connectors.items():
        ys = spans.get(net, [])
        if len(ys) < 2 and net != "bottom":
            raise LayoutError(f"connector of {net} joins {len(ys)} track")
        for y in ys:
            wiring.via1(net, x, y)
        wiring.vertical("met2", net, x, min(ys), max(ys))

    # P-tap ring on vss around everything
    inner_box = db.Box(ring_inner_left, min(tracks["C"].values()) - HALF - RING_MARGIN,
                       out_exit + PAD_LONG // 2 + RING_MARGIN,
                       max(tracks["B"].values()) + HALF + RING_MARGIN)
    _, met1 = guard_ring(canvas, inner_box, "p", "vss", label=False)
    wiring.add("met1", "vss", db.Region(met1) - db.Region(inner_box.enlarged(-30, -30)))

    # exits: in and the clocks and vdd leave through the ring's left side in met2
    label_boxes = {}
    edge_left = met1.left - 400
    for net in LEFT_EXITS:
        y = tracks["C"][net]
        wiring.via1(net, exit_x, y, met2_vertical=False)
        wiring.horizontal("met2", net, y, edge_left, exit_x)
        label_boxes[net] = ("met2", db.Box(edge_left - 100, y - HALF, edge_left + 160, y + HALF))
    for order in tracks.values():
        if "out" in order:
            wiring.via1("out", out_exit, order["out"], met2_vertical=False)

    # move everything so that the exits and the ring's met1 start at origin
    shift = db.Vector(origin[0] - (edge_left - 160), origin[1] - met1.bottom)
    cell.transform(db.Trans(shift))
    for layer in wiring.shapes:
        for net in wiring.shapes[layer]:
            wiring.shapes[layer][net] = wiring.shapes[layer][net].moved(shift)
    return Switch(
        cell, canvas, wiring, met1.moved(shift),
        {channel: {net: y + shift.y for net, y in order.items()} for channel, order in tracks.items()},
        {key: x + shift.x for key, x in starts.items()},
        {net: (metal, box.moved(shift)) for net, (metal, box) in {**label_boxes, **column.labels}.items()},
        out_exit + shift.x, connectors["bottom"] + shift.x, top_ring["met1"].moved(shift),
    )


def route(switch, targets=None, labels=True):
    """Take out, top and bottom up to where the cell brings each to met3, check the wiring, and
    return the Ports.

    targets maps out, top and bottom to an (x, y); without them the nets end just above the ring.
    With labels the ports are labelled on their metal and gate, control and middle named.
    """
    ring, tracks, wiring = switch.ring, switch.tracks, switch.wiring
    above = ring.top + ROUTE_CLEARANCE
    targets = dict(targets or {})
    targets.setdefault("out", (ring.right + 600, above + 1200))
    targets.setdefault("top", (snap((ring.left + ring.right) // 2), above + 2400))
    targets.setdefault("bottom", (switch.x_bottom, above + 600))

    # out: every out track to a trunk right of the ring
    outs = [order["out"] for order in tracks.values() if "out" in order]
    x_trunk, y_target = targets["out"]
    if x_trunk < ring.right + 400:
        raise LayoutError("the out trunk must pass right of the P-tap ring")
    for y in outs:
        wiring.horizontal("met2", "out", y, switch.out_exit, x_trunk)
    wiring.vertical("met2", "out", x_trunk, min(outs), y_target)
    # The cell's via2 pad at the trunk's end is wider than the trunk, so a track that meets the
    # trunk less than a spacing from that pad leaves a notch of one net (met2.2). The trunk is
    # then widened to the pad from the track to the pad. A switch twice as wide as the design
    # point's put channel A's out track 115 nm below the pad.
    pad = VIA2_PAD // 2
    for y in outs:
        if 0 < abs(y_target - y) - pad - HALF < MET2_SPACE:
            wiring.box("met2", "out", x_trunk - pad, min(y - HALF, y_target - pad),
                       x_trunk + pad, max(y + HALF, y_target + pad))

    # top: from its ring; the via's pad runs into the ring's left side, which leaves no notch
    x_top = switch.top_ring.left + 360
    y_ring = switch.top_ring.top - 115
    wiring.via1("top", x_top, y_ring)
    x_target, y_target = targets["top"]
    wiring.vertical("met2", "top", x_top, y_ring, y_target)
    wiring.horizontal("met2", "top", y_target, x_top, x_target)

    # bottom: on from its connector
    x_bottom = switch.x_bottom
    x_target, y_target = targets["bottom"]
    y_track = min(order["bottom"] for order in tracks.values() if "bottom" in order)
    wiring.vertical("met2", "bottom", x_bottom, y_track, y_target)
    wiring.horizontal("met2", "bottom", y_target, x_bottom, x_target)

    wiring.check()

    # labels
    boxes = dict(switch.labels)
    boxes["out"] = ("met2", db.Box(x_trunk - HALF, outs[0] - HALF, x_trunk + HALF, outs[0] + HALF))
    boxes["vss"] = ("met1", db.Box(ring.left, ring.bottom, ring.left + 230, ring.bottom + 400))
    for net in ("gate", "control", "middle"):
        y, x = tracks["A"][net], switch.starts[("A", net)]
        boxes[net] = ("met1", db.Box(x, y - HALF, x + 400, y + HALF))
    for net in RELEASE_NETS:
        boxes[net] = switch.labels[net]
    boxes["top"] = ("met2", db.Box(x_top - HALF, switch.top_ring.top + 200, x_top + HALF, switch.top_ring.top + 600))
    y = tracks["A"]["bottom"]
    boxes["bottom"] = ("met2", db.Box(x_bottom - HALF, y - HALF, x_bottom + HALF, y + HALF))
    if labels:
        for net in ("in", "out", "clk", "clkb", "vdd", "vss", "top", "bottom"):
            metal, box = boxes[net]
            switch.canvas.label(metal, net, box)
        for net in ("gate", "control", "middle") + RELEASE_NETS:
            metal, box = boxes[net]
            switch.canvas.text(metal, net, box)
    return Ports(boxes, ring)


RELEASE_NETS = ("copy", "release", "reset_mid")
# n+ diffusion to the native's (diff/tap.22 and 23), as Magic keeps them
NATIVE_DIFF_SPACE = 360


@dataclass
class Column:
    """The drawn release: how far each channel track must reach to meet it, and label boxes of
    its inner nets."""

    reach: dict
    labels: dict


def _release_column(cell, layout, canvas, wiring, view, placed, pins, tracks, connectors, ring_inner_left, top_met1):
    """Draw the release's NMOS devices left of the top well and return a Column.

    bottom_release sits on channel A's bottom track and takes reset_mid from bottom_reset's drain
    in a met2 stub that jogs left between the vss and bottom tracks. release_down stands above it
    and gate_copy beside it, right of the release lane, where its drain meets the gate track and
    its gate drops from the vdd track just left of the control track's end. release_down stands
    above channel A's release track. The copy node is kept short, because the boost capacitor
    charges it through gate_copy at every track edge.
    """
    bottom_y = tracks["A"]["bottom"]
    control_left = min(pin.x for pin in pins["A"] if pin.net == "control") - PAD_LONG // 2
    gate_left = min(pin.x for pin in pins["A"] if pin.net == "gate")

    # gate_copy: its gate contact takes a met1 drop from vdd, 145 nm clear of the control track,
    # and the copy lane keeps release_down's copy wire clear of the top well's ring
    copy_view = view["gate_copy"]
    copy_x = min(control_left - 825 - copy_view.diff.left,
                 top_met1.left - MET2_SPACE - PAD_LONG // 2 - copy_view.strips[0].center().x)
    copy_y = bottom_y + 460 - copy_view.diff.bottom + 130
    gate_copy = _place(cell, copy_view, copy_x, copy_y)
    copy_lane = gate_copy.strips[0].center().x
    release_lane = copy_lane - 2 * (TRACK // 2) - 200
    if release_lane - HALF < connectors["bottom"] + PAD_LONG // 2 + MET2_SPACE:
        raise LayoutError("the release lane falls on the bottom connector")

    # bottom_release, left of gate_copy on the bottom track
    release_view = view["bottom_release"]
    x = gate_copy.diff.left - NATIVE_DIFF_SPACE - release_view.diff.width() - release_view.diff.left
    y = bottom_y + HALF + MET2_SPACE - release_view.strips[0].bottom
    bottom_release = _place(cell, release_view, snap(x), snap(y))

    # release_down above channel A's release track, its drain on the release lane
    down_view = view["release_down"]
    x = release_lane - down_view.strips[1].center().x
    y = tracks["A"]["release"] + HALF + MET2_SPACE - down_view.strips[0].bottom
    if y + down_view.core.bottom < bottom_release.core.top + DEVICE_GAP:
        raise LayoutError("bottom_release reaches up to release_down")
    release_down = _place(cell, down_view, snap(x), snap(y))
    if release_down.diff.enlarged(NATIVE_DIFF_SPACE - 5, NATIVE_DIFF_SPACE - 5).overlaps(gate_copy.diff):
        raise LayoutError("release_down stands too close to the native gate_copy")
    # one implant over the two lower devices, whose own implants stand too close; release_down
    # keeps its own, which a box over all three would bring too near the top well's N-tap ring
    implant(canvas, layout, "nsdm", [bottom_release, gate_copy])

    # bottom_release: drain down onto the bottom track, reset_mid up from bottom_reset's drain
    drain = bottom_release.strips[0]
    wiring.box("met1", "bottom", drain.left, bottom_y, drain.right, drain.bottom + 50)
    wiring.add("met1", "bottom", db.Region(drain))
    source = bottom_release.strips[1]
    wiring.add("met1", "reset_mid", db.Region(source))
    reset = placed["bottom_reset"]
    start = next(pin for pin in pins["A"] if pin.net == "reset_mid")
    jog = snap((tracks["A"]["vss"] + bottom_y) // 2)
    mid_x, mid_y = source.center().x, source.center().y
    wiring.box("met2", "reset_mid", start.x - HALF, start.y - PAD_LONG // 2, start.x + HALF, jog + HALF)
    wiring.box("met2", "reset_mid", mid_x - HALF, jog - HALF, start.x + HALF, jog + HALF)
    wiring.box("met2", "reset_mid", mid_x - HALF, jog - HALF, mid_x + HALF, mid_y + PAD_LONG // 2)
    wiring.via1("reset_mid", mid_x, mid_y, met1_vertical=True)
    if reset.strips[1].center().x != start.x:
        raise LayoutError("reset_mid's stub does not start on bottom_reset's drain")

    # release: bottom_release's gate and release_down's drain on the release lane
    pad = bottom_release.top_pads[0]
    y = pad.center().y
    wiring.box("met1", "release", pad.left, pad.bottom, release_lane + PAD_LONG // 2, pad.top)
    wiring.via1("release", release_lane, y)
    wiring.add("met1", "release", db.Region(pad))
    strip = release_down.strips[1]
    wiring.add("met1", "release", db.Region(strip))
    wiring.via1("release", release_lane, strip.center().y, met1_vertical=True)

    # release_down's source to the P-tap ring on its left
    strip = release_down.strips[0]
    wiring.add("met1", "vss", db.Region(strip))
    wiring.box("met1", "vss", ring_inner_left + 30, strip.center().y - HALF, strip.right, strip.center().y + HALF)

    # copy: gate_copy's source and release_down's gate on the copy lane
    strip = gate_copy.strips[0]
    wiring.add("met1", "copy", db.Region(strip))
    wiring.via1("copy", copy_lane, strip.center().y, met1_vertical=True)
    pad = release_down.top_pads[0]
    wiring.add("met1", "copy", db.Region(pad))
    wiring.box("met1", "copy", pad.left, pad.bottom, copy_lane + PAD_LONG // 2, pad.top)
    wiring.via1("copy", copy_lane, pad.center().y)

    # gate_copy's drain on the gate track, which reaches left to it
    strip = gate_copy.strips[1]
    wiring.add("met1", "gate", db.Region(strip))
    gate_reach = strip.left + 80 + PAD_LONG // 2
    if gate_left <= gate_reach:
        raise LayoutError("the gate track already reaches gate_copy")

    # gate_copy's gate from the vdd track
    pad = gate_copy.top_pads[0]
    wiring.add("met1", "vdd", db.Region(pad))
    right = min(control_left - 145, pad.right)
    drop = db.Box(right - 180, pad.bottom, right, tracks["A"]["vdd"] + HALF)
    if drop.left < pad.left:
        raise LayoutError("gate_copy's gate contact misses the drop from vdd")
    wiring.box("met1", "vdd", drop.left, drop.bottom, drop.right, drop.top)

    # the release lane crosses channel A's release track, which release_up's drain comes down to
    release_y = tracks["A"]["release"]
    wiring.vertical("met2", "release", release_lane, bottom_release.top_pads[0].center().y,
                    release_down.strips[1].center().y)
    wiring.via1("release", release_lane, release_y, met2_vertical=False)
    wiring.vertical("met2", "copy", copy_lane, gate_copy.strips[0].center().y, release_down.top_pads[0].center().y)

    labels = {
        "copy": ("met2", db.Box(copy_lane - HALF, gate_copy.strips[0].center().y + 200, copy_lane + HALF,
                                gate_copy.strips[0].center().y + 600)),
        "release": ("met2", db.Box(release_lane - HALF, release_y - 600, release_lane + HALF, release_y - 200)),
        "reset_mid": ("met2", db.Box(mid_x - HALF, jog + 200, mid_x + HALF, jog + 600)),
    }
    reach = {("A", "gate"): gate_reach, ("A", "vdd"): drop.left + PAD_LONG // 2, ("A", "release"): release_lane,
             ("A", "bottom"): drain.center().x}
    return Column(reach, labels)


def _place(parent, view, dx, dy):
    parent.insert(db.CellInstArray(view.cell.cell_index(), db.Trans(dx, dy)))
    return view.moved(dx, dy)


def _well(cell, layout, view, rows, net, tie_down):
    """PMOS devices of one well with their N-tap ring, drawn at the origin in a cell of their own,
    which the caller places.

    With tie_down the ring also drops a stub to channel A, which joins the well to its net there.
    """
    well_cell = layout.create_cell(f"{cell.name}_{net}_well")
    well_canvas = Canvas(layout, well_cell)
    well_wiring = Wiring(well_canvas)
    devices_in = {}
    x = 0
    for role, *_ in rows:
        devices_in[role] = _place(well_cell, view[role], x - view[role].core.left, -view[role].diff.bottom)
        x = devices_in[role].core.right + DEVICE_GAP
    implant(well_canvas, layout, "psdm", list(devices_in.values()))

    down, up, keep = [], [], db.Box()
    ring_ties = []
    for role, left, gate, right, turned in rows:
        device = devices_in[role]
        keep += device.core
        for strip, strip_net in zip(device.strips, (left, right)):
            well_wiring.add("met1", strip_net, db.Region(strip))
            if strip_net == net:
                ring_ties.append((strip, turned))
                continue
            x = strip.center().x
            if turned:
                y = device.diff.top + 350
                well_wiring.box("met1", strip_net, strip.left, strip.bottom, strip.right, y)
                up.append(Pin(strip_net, x, y))
                keep += db.Box(strip.left, y, strip.right, y + PAD_LONG // 2)
            else:
                y = device.diff.bottom - 350
                well_wiring.box("met1", strip_net, strip.left, y, strip.right, strip.top)
                down.append(Pin(strip_net, x, y))
                keep += db.Box(strip.left, y - PAD_LONG // 2, strip.right, y)
            well_wiring.via1(strip_net, x, y, met1_vertical=True)
        if turned:
            pad = device.bottom_pads[0]
            y = pad.top - 175
            down.append(Pin(gate, pad.center().x, y))
            keep += db.Box(pad.left, y - PAD_LONG // 2, pad.right, pad.top)
        else:
            pad = device.top_pads[0]
            y = pad.bottom + 175
            up.append(Pin(gate, pad.center().x, y))
            keep += db.Box(pad.left, pad.bottom, pad.right, y + PAD_LONG // 2)
        well_wiring.add("met1", gate, db.Region(pad))
        well_wiring.via1(gate, pad.center().x, y, met1_vertical=True)

    inner = keep.enlarged(RING_MARGIN, RING_MARGIN)
    _, met1 = guard_ring(well_canvas, inner, "n", net, label=False)
    well_wiring.add("met1", net, db.Region(met1) - db.Region(inner.enlarged(-30, -30)))

    # strips on the well's own net go straight to the ring on their side
    for strip, turned in ring_ties:
        if turned:
            well_wiring.box("met1", net, strip.left, strip.top - 50, strip.right, inner.top)
        else:
            well_wiring.box("met1", net, strip.left, inner.bottom, strip.right, strip.bottom + 50)
    if tie_down:
        x = met1.left + 230
        y = met1.bottom + 115
        well_wiring.via1(net, x, y, met1_vertical=True)
        down.append(Pin(net, x, y))

    return {"cell": well_cell, "wiring": well_wiring, "down": down, "up": up, "met1": met1}


def write_cell(name, fets, gds_path, work):
    """The switch as a labelled cell of its own in gds_path; returns its bounding box."""
    layout = db.Layout()
    layout.dbu = 0.001
    switch = boot_switch(layout, name, fets, work)
    route(switch)
    write_gds(layout, gds_path)
    return switch.cell.bbox()
