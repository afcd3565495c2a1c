from pathlib import Path

import klayout.db as db
import pytest

from fujsampleprims import design
from fujsampleprims.layout import LayoutError, devices, sample_hold, switch
from fujsampleprims.layout.__main__ import main
from fujsampleprims.layout.primitives import LABELS, LAYERS, Canvas, DeviceView

PORTS = {"in", "out", "clk", "clkb", "vdd", "vss"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    point = design.load(Path(__file__).parent / "cases" / "design_first_cut.toml")
    gds = folder / "sample_hold.gds"
    box = sample_hold.build(point, gds, folder / "work")
    layout = db.Layout()
    layout.read(str(gds))
    return point, layout, box


def test_switch_primitive_and_hold_capacitor_under_one_top_cell(drawn):
    point, layout, _ = drawn
    tops = layout.top_cells()
    assert [cell.name for cell in tops] == ["sample_hold"]
    children = sorted(layout.cell(index).name for index in tops[0].each_child_cell())
    assert children == ["sample_hold_hold", "sample_hold_switch"]
    switch = layout.cell("sample_hold_switch")
    devices_in_switch = sorted(layout.cell(index).name for index in switch.each_child_cell())
    assert devices_in_switch == [f"sample_hold_switch_{name}" for name in ("dn", "dp", "mn", "mp")]


def test_switch_inside_carries_no_labels(drawn):
    # the top cell labels every port once; a second out label on the switch's trunk would let
    # extraction take the held voltage away from the capacitor's plate
    _, layout, _ = drawn
    switch = layout.cell("sample_hold_switch")
    for number in LABELS.values():
        index = layout.find_layer(*number)
        if index is not None:
            assert not [shape for shape in switch.shapes(index).each() if shape.is_text()]


def test_every_port_labelled_on_metal_in_top_cell(drawn):
    _, layout, _ = drawn
    top = layout.top_cell()
    found = {}
    for metal, number in LABELS.items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                found[shape.text.string] = metal
    assert set(found) == PORTS
    # the held voltage is taken across the capacitor plates
    assert found["out"] == "met4" and found["vss"] == "met3"


def test_area_inside_budget(drawn):
    _, _, box = drawn
    area = box.width() * box.height() / 1e6
    assert 100 < area <= 400


def test_hold_capacitor_drawn_at_design_size(drawn):
    point, layout, _ = drawn
    hold = layout.cell("sample_hold_hold")
    capm = db.Region(hold.begin_shapes_rec(layout.find_layer(*LAYERS["capm"]))).bbox()
    assert (capm.width(), capm.height()) == (round(point.hold.w * 1000), round(point.hold.l * 1000))


def test_device_script_asks_for_no_generator_ring(cases):
    point = design.load(cases / "design_first_cut.toml")
    requests = switch.requests("sample_hold_switch", sample_hold.parts(point)) + [sample_hold.hold_request(point)]
    text = devices.script(requests, "/tmp/nowhere")
    assert text.count("magic::gencell sky130::sky130_fd_pr__nfet_01v8_lvt") == 2
    assert text.count("magic::gencell sky130::sky130_fd_pr__pfet_01v8_lvt") == 2
    assert "w 2 l 0.15 nf 4 guard 0" in text
    assert "w 2.5 l 0.35 nf 3 guard 0 botc 0" in text
    assert "w 4 l 0.15 nf 1 guard 0 topc 0" in text
    assert "sky130_fd_pr__cap_mim_m3_1 sample_hold_hold_gen w 10.6 l 10.6" in text


def test_off_grid_box_refused():
    layout = db.Layout()
    canvas = Canvas(layout, layout.create_cell("probe"))
    canvas.box("met1", 0, 0, 320, 320)
    with pytest.raises(LayoutError, match="off the 5 nm grid"):
        canvas.box("met1", 0, 0, 322, 320)


def test_missing_magic_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(LayoutError, match="magic is not on PATH"):
        devices.draw([("probe", "sky130_fd_pr__nfet_01v8_lvt", "w 1 l 0.15 nf 1 guard 0")], tmp_path)


def test_unknown_generator_parameter_fails(tmp_path):
    with pytest.raises(LayoutError, match="wrote no probe.gds"):
        devices.draw([("probe", "sky130_fd_pr__nofet", "w 1 l 0.15")], tmp_path)


@pytest.mark.parametrize("case", ["design_nokit.toml", "design_garbled.toml", "design_small_hold.toml"])
def test_bad_design_writes_nothing(cases, tmp_path, capsys, case):
    out = tmp_path / "gds" / "sample_hold.gds"
    assert main([str(cases / case), "--out", str(out)]) == 1
    assert "error:" in capsys.readouterr().err
    assert not (tmp_path / "gds").exists()
    assert not (tmp_path / "layout").exists()


def test_device_without_diffusion_refused():
    layout = db.Layout()
    cell = layout.create_cell("probe")
    Canvas(layout, cell).box("met1", 0, 0, 320, 320)
    with pytest.raises(LayoutError, match="expected one diffusion"):
        DeviceView.read(layout, cell)


def test_device_without_strips_refused():
    layout = db.Layout()
    cell = layout.create_cell("probe")
    canvas = Canvas(layout, cell)
    canvas.box("diff", 0, 0, 2000, 2000)
    canvas.box("met1", 0, 2200, 320, 2520)
    with pytest.raises(LayoutError, match="no source/drain strips"):
        DeviceView.read(layout, cell)
