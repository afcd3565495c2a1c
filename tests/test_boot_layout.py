import dataclasses
from pathlib import Path

import klayout.db as db
import pytest

from fujsampleprims import design, netlist
from fujsampleprims.layout import LayoutError, boot, sample_hold_boot
from fujsampleprims.layout.primitives import CAPM_TO_MET3, LABELS, LAYERS, Canvas, check_keepout, new_layout
from fujsampleprims.layoutcheck import check_rings

from conftest import pin_count

CASES = Path(__file__).parent / "cases"
PORTS = {"in", "out", "clk", "clkb", "vdd", "vss"}
INNER = {"gate", "top", "bottom", "control", "middle", "copy", "release", "reset_mid"}


@pytest.fixture(scope="module")
def cell(tmp_path_factory):
    folder = tmp_path_factory.mktemp("boot")
    point = design.load_boot(CASES / "boot_upper_dummy.toml")
    gds = folder / "sample_hold_boot.gds"
    box = sample_hold_boot.build(point, gds, folder / "work")
    schematic = folder / "sample_hold_boot.spice"
    schematic.write_text(netlist.render_boot(point))
    layout = db.Layout()
    layout.read(str(gds))
    return point, layout, gds, schematic, box


def texts(layout, cell, numbers):
    found = {}
    for metal, number in numbers.items():
        index = layout.find_layer(*number)
        if index is not None:
            for shape in cell.shapes(index).each():
                if shape.is_text():
                    found[shape.text.string] = metal
    return found


def test_subcells_named_after_the_cell(cell):
    _, layout, _, _, _ = cell
    top = layout.top_cell()
    assert top.name == "sample_hold_boot"
    children = sorted(layout.cell(index).name for index in top.each_child_cell())
    assert children == ["sample_hold_boot_boost", "sample_hold_boot_hold", "sample_hold_boot_switch"]
    everything = {layout.cell(index).name for index in top.each_child_cell()}
    for child in top.each_child_cell():
        everything |= {layout.cell(index).name for index in layout.cell(child).each_child_cell()}
    assert all(name.startswith("sample_hold_boot_") for name in everything)


def test_ports_pinned_and_inner_nets_named(cell):
    _, layout, _, _, _ = cell
    top = layout.top_cell()
    labels = texts(layout, top, LABELS)
    assert set(labels) == PORTS | INNER
    assert labels["out"] == "met4" and labels["vss"] == "met3"
    # inner nets are named for the stress bench's probes but are no ports
    assert pin_count(layout, top) == len(PORTS)


def test_switch_carries_no_labels(cell):
    _, layout, _, _, _ = cell
    assert texts(layout, layout.cell("sample_hold_boot_switch"), LABELS) == {}


def test_rings_pass_with_the_top_well_on_its_own_net(cell):
    _, _, gds, schematic, _ = cell
    failures, lines = check_rings(gds, schematic)
    assert failures == []
    assert any(line.startswith("N-tap ring on top") and "2 PMOS" in line for line in lines)
    assert any(line.startswith("N-tap ring on vdd") and "3 PMOS" in line for line in lines)
    assert lines[-1] == "sample_hold_boot.gds: 16 transistor fingers, rings in use: 3"


def test_boost_capacitor_drawn_at_design_size_beside_hold(cell):
    point, layout, _, _, _ = cell
    capm = layout.find_layer(89, 44)
    boxes = {}
    for name in ("sample_hold_boot_hold", "sample_hold_boot_boost"):
        boxes[name] = layout.cell(name).bbox_per_layer(capm)
    assert boxes["sample_hold_boot_boost"].width() == round(point.bootstrap.boost.w * 1000)
    assert boxes["sample_hold_boot_hold"].width() == round(point.hold.w * 1000)


def test_multi_finger_device_refused(tmp_path):
    point = design.load_boot(CASES / "boot_upper_dummy.toml")
    wide = dataclasses.replace(point.switch, w=point.switch.w * 2, nf=2)
    with pytest.raises(LayoutError, match="single-finger"):
        boot.requests("probe", {**boot.parts(point), "mn": wide})


def test_point_without_pmos_dummy_refused():
    point = design.load_boot(CASES / "boot_good.toml")
    with pytest.raises(LayoutError, match="PMOS dummy"):
        boot.parts(point)


@pytest.mark.parametrize("kind, turned, side", [
    ("nfet_01v8_lvt", False, "topc 0"), ("nfet_01v8_lvt", True, "botc 0"),
    ("pfet_01v8_lvt", False, "botc 0"), ("pfet_01v8_lvt", True, "topc 0"),
])
def test_gate_contact_side(kind, turned, side):
    fet = design.Transistor("probe", kind, 1.0, 0.35, 1)
    assert boot.params(fet, turned).endswith(side)


def test_rows_held_to_the_netlist_template(monkeypatch):
    rows = list(boot.NMOS_ROW)
    rows[-2] = ("mn", "in", "clk", "out", True)
    monkeypatch.setattr(boot, "NMOS_ROW", tuple(rows))
    with pytest.raises(LayoutError, match="mn: the rows connect in, clk, out"):
        boot._check_wiring()


@pytest.mark.parametrize("gap, fails", [(140, False), (135, True)])
def test_wiring_spacing_just_past_limit(gap, fails):
    layout = db.Layout()
    layout.dbu = 0.001
    wiring = boot.Wiring(Canvas(layout, layout.create_cell("probe")))
    wiring.box("met1", "gate", 0, 0, 1000, 260)
    wiring.box("met1", "out", 0, 260 + gap, 1000, 520 + gap)
    if fails:
        with pytest.raises(LayoutError, match="gate and out closer than 140 nm"):
            wiring.check()
    else:
        wiring.check()


def test_every_label_lies_on_its_metal(cell):
    # a label off its metal names no net, and the stress bench's probe would find nothing
    _, layout, _, _, _ = cell
    top = layout.top_cell()
    for metal, number in LABELS.items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        drawn = db.Region(top.begin_shapes_rec(layout.find_layer(*LAYERS[metal]))).merged()
        for shape in top.shapes(index).each():
            if shape.is_text():
                point = shape.text.trans.disp
                probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
                assert not drawn.interacting(probe).is_empty(), f"{shape.text.string} is off {metal}"


def test_short_gate_reset_clears_the_capacitor_keepout(tmp_path):
    # the 0.35 um shorter row once pulled out's via stack to 1.05 um from the boost capacitor's capm
    point = design.load_boot(CASES / "boot_short_reset.toml")
    assert point.bootstrap.devices["gate_reset"].l == pytest.approx(0.15)
    gds = tmp_path / "sample_hold_boot.gds"
    sample_hold_boot.build(point, gds, tmp_path / "work")
    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    check_keepout(layout, top)

    # measured apart from the check: out's and top's islands both stand clear of the boost capacitor
    capm = layout.find_layer(*LAYERS["capm"])
    boost = next(inst.bbox(capm) for inst in top.each_inst() if inst.cell.name == "sample_hold_boot_boost")
    met3 = db.Region(top.shapes(layout.find_layer(*LAYERS["met3"]))).merged()
    islands = [polygon.bbox() for polygon in met3.each() if polygon.bbox().left > boost.right]
    assert len(islands) == 2
    assert min(island.left for island in islands) - boost.right >= CAPM_TO_MET3


def test_wide_switch_leaves_no_met2_notch(tmp_path):
    # With the switch at 5.3 um, channel A's out track met the trunk 115 nm below out's via2 pad,
    # a notch of one net that KLayout's and Magic's met2.2 found; the trunk is now widened there.
    point = design.load_boot(CASES / "boot_wide_switch.toml")
    assert point.switch.w == pytest.approx(5.3)
    gds = tmp_path / "sample_hold_boot.gds"
    sample_hold_boot.build(point, gds, tmp_path / "work")
    layout = db.Layout()
    layout.read(str(gds))
    met2 = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*LAYERS["met2"]))).merged()
    found = met2.space_check(140)
    assert found.is_empty(), [str(pair.first) for pair in found.each()][:4]


def keepout_probe(island, plate=True):
    layout, top, canvas = new_layout("probe")
    if plate:
        canvas.box("met3", -140, -140, 10140, 10140)
    canvas.box("capm", 0, 0, 10000, 10000)
    canvas.box("met3", *island)
    return layout, top


@pytest.mark.parametrize("gap, fails", [(1340, False), (1335, True)])
def test_keepout_just_past_limit(gap, fails):
    layout, top = keepout_probe((10000 + gap, 4000, 10500 + gap, 4500))
    if fails:
        with pytest.raises(LayoutError, match=r"is 1\.335 um from probe's capm, .* 1\.34 um away \(capm\.11\)"):
            check_keepout(layout, top)
    else:
        check_keepout(layout, top)


def test_keepout_square_at_corners():
    # 1.41 um away on the diagonal, but the keep-out is a square around the capm
    layout, top = keepout_probe((11000, 11000, 11500, 11500))
    with pytest.raises(LayoutError, match=r"is 1\.000 um from"):
        check_keepout(layout, top)


def test_keepout_names_the_stack():
    layout, top = keepout_probe((10600, 4000, 11100, 4500))
    with pytest.raises(LayoutError, match=r"out's via stack \(10\.6, 4; 11\.1, 4\.5\) is 0\.600 um"):
        check_keepout(layout, top, {"out's via stack": (10850, 4250)})


def test_keepout_without_capacitor_fails():
    layout, top, canvas = new_layout("probe")
    canvas.box("met3", 0, 0, 500, 500)
    with pytest.raises(LayoutError, match="no capm"):
        check_keepout(layout, top)


def test_keepout_capacitor_without_plate_fails():
    layout, top = keepout_probe((20000, 4000, 20500, 4500), plate=False)
    with pytest.raises(LayoutError, match="no met3 plate under it"):
        check_keepout(layout, top)
