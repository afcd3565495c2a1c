import shutil
from pathlib import Path

import klayout.db as db
import pytest

from fujsampleprims import design, netlist
from fujsampleprims.layout import LayoutError, cap_frontend
from fujsampleprims.layout.primitives import LAYERS
from fujsampleprims.layoutcheck import check_centroid, check_rings

from conftest import pin_count

CASES = Path(__file__).parent / "cases"
PORTS = {"drive_p", "drive_n", "sense", "vbias", "rst", "ibias", "clk", "clkb", "out", "vdd", "vss"}


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("frontend")
    point = design.load_frontend(CASES / "frontend_drawn.toml")
    gds = folder / "cap_frontend.gds"
    box = cap_frontend.build(point, gds, folder / "work", sampler=CASES / "boot_drawn.toml")
    # the rings check reads the sampler's subcircuit from its own file beside the front end's
    (folder / "cap_frontend.spice").write_text(netlist.render_frontend(point))
    (folder / "sample_hold_boot.spice").write_text(netlist.render_boot(design.load_boot(CASES / "boot_drawn.toml")))
    layout = db.Layout()
    layout.read(str(gds))
    return folder, layout, box


def test_sampler_bridge_and_follower_are_subcells(drawn):
    _, layout, _ = drawn
    top = layout.top_cell()
    assert top.name == "cap_frontend"
    children = {layout.cell(index).name for index in top.each_child_cell()}
    assert children == {"sample_hold_boot", "cap_frontend_follower", "cap_frontend_bridge"}


def test_ports_pinned_and_follow_named(drawn):
    _, layout, _ = drawn
    top = layout.top_cell()
    labels = cap_frontend.label_points(layout, top)
    assert set(labels) == PORTS | {"follow"}
    assert pin_count(layout, top) == len(PORTS)


def test_every_label_lies_on_metal_of_the_top_cell(drawn):
    # Magic attaches a label to paint of its own cell, not to a subcell's
    _, layout, _ = drawn
    top = layout.top_cell()
    for text, (metal, spot) in cap_frontend.label_points(layout, top).items():
        own = db.Region(top.shapes(layout.find_layer(*LAYERS[metal])))
        probe = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
        assert not own.interacting(probe).is_empty(), f"{text} is off the top cell's {metal}"


def test_rings_pass_with_the_sampler_read_from_its_own_netlist(drawn):
    folder, _, _ = drawn
    failures, lines = check_rings(folder / "cap_frontend.gds", folder / "cap_frontend.spice")
    assert failures == []
    # 12 fingers of the sampler and 18 of fe_follower
    assert lines[-1] == "cap_frontend.gds: 34 transistor fingers, rings in use: 4"


def test_rings_fail_without_the_sampler_netlist(drawn, tmp_path):
    folder, _, _ = drawn
    shutil.copy(folder / "cap_frontend.spice", tmp_path)
    with pytest.raises(Exception, match="sample_hold_boot"):
        check_rings(folder / "cap_frontend.gds", tmp_path / "cap_frontend.spice")


def test_bridge_placement_beside_the_gds_passes_centroid(drawn):
    folder, _, _ = drawn
    failures, lines = check_centroid(folder / "cap_frontend.placement.csv")
    assert failures == [] and len(lines) == 2


def test_sense_stays_away_from_the_sampler(drawn):
    # sense's own wiring in the top cell and the bridge's trunk keep clear of the clocks and the boost
    _, layout, _ = drawn
    top = layout.top_cell()
    sampler = next(instance for instance in top.each_inst() if instance.cell.name == "sample_hold_boot")
    near = sampler.bbox().enlarged(5000, 5000)
    metal, spot = cap_frontend.label_points(layout, top)["sense"]
    assert metal == "met4"
    assert not near.contains(db.Point(spot.x, spot.y))
    probe = db.Region(db.Box(spot.x - 1, spot.y - 1, spot.x + 1, spot.y + 1))
    sense = db.Region(top.shapes(layout.find_layer(*LAYERS["met4"]))).merged().interacting(probe)
    assert sense.count() == 1 and sense.interacting(db.Region(near)).is_empty()


def test_missing_sampler_design_refused(tmp_path):
    shutil.copy(CASES / "frontend_drawn.toml", tmp_path / "cap_frontend.toml")
    point = design.load_frontend(tmp_path / "cap_frontend.toml")
    with pytest.raises(LayoutError, match="sampler's design point"):
        cap_frontend.build(point, tmp_path / "cap_frontend.gds", tmp_path / "work")
