import pytest

from fujsampleprims.sizing.whatif import main, whatif

FET = "sky130_fd_pr__nfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"
SWITCH = f"X6 out__label6xt0 gate__label8xt2 in__label0xt0 vss__label7xt8 {FET}"
CONTROL_DOWN = f"X4 bottom__a_522_887t2 gate__label8xt4 control__label9xt0 vss__label7xt6 {FET}"
DUMMY = f"X5 out__label6xt4 clkb__label2xt0 out__label6xt3 vss__label7xt5 {FET}"
SECOND_FINGER = f"X7 xgate_bottom xgate_gate xgate_control vss {FET} ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15\n"


@pytest.fixture
def extracted(cases):
    return (cases / "whatif_extracted.spice").read_text()


def test_width_scales_ad_and_as(extracted):
    # 0.725 um^2 at 2.5 um is 1.45 at 5 um, and 0.1218 at 0.42 um is 0.145 at 0.5 um
    lines = whatif(extracted, {"mn": 5, "control_down": 0.5}).splitlines()
    assert f"{SWITCH} ad=1.45 pd=5.58 as=1.45 ps=5.58 w=5 l=0.15" in lines
    assert f"{CONTROL_DOWN} ad=0.145 pd=1.42 as=0.145 ps=1.42 w=0.5 l=0.15" in lines


def test_other_lines_unchanged(extracted):
    before = whatif(extracted, {}).splitlines()
    after = whatif(extracted, {"dn": 2.16}).splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert [new for _, new in changed[1:]] == [f"{DUMMY} ad=0.6264 pd=2.74 as=0 ps=0 w=2.16 l=0.15"]


def test_boost_and_hold_sides(extracted):
    lines = whatif(extracted, {}, boost=(14, 10), hold=15).splitlines()
    assert f"X1 top__label4xt4 bottom__a_522_887t3 {MIM} l=10 w=14" in lines
    assert f"X3 out__label6xt5 vss__label7xt9 {MIM} l=15 w=15" in lines


def test_flat_cell_one_level_down(extracted):
    text = whatif(extracted, {"mn": 5}, source="cell.spice")
    lines = text.splitlines()
    assert lines[0] == (
        "* What-if netlist written by fujsampleprims.sizing.whatif from cell.spice, never signed off. Replaced: mn w=5"
    )
    assert "xgate_" not in text
    assert "Rw0 gate gate__label8xt2 633.441" in lines
    assert ".subckt sample_hold_boot_flat in out clk clkb vdd vss" in lines
    assert lines[-5:] == [
        ".ends sample_hold_boot_flat",
        "",
        ".subckt sample_hold_boot in out clk clkb vdd vss",
        "xgate in out clk clkb vdd vss sample_hold_boot_flat",
        ".ends sample_hold_boot",
    ]


def test_argument_order_does_not_matter(cases, tmp_path):
    source = str(cases / "whatif_extracted.spice")
    first, second = tmp_path / "first.spice", tmp_path / "second.spice"
    assert main([source, str(first), "--width", "mn=5", "--width", "bottom_pass=3", "--hold", "15"]) == 0
    assert main([source, str(second), "--hold", "15", "--width", "bottom_pass=3", "--width", "mn=5"]) == 0
    assert first.read_text() == second.read_text()


@pytest.mark.parametrize(
    "edit, options, message",
    [
        (lambda text: text, ["--width", "gate_reset=2"], "gate_reset: no nfet"),
        (lambda text: text.replace("Rw0", SECOND_FINGER + "Rw0"), ["--width", "control_down=1"],
         "control_down: more than one"),
        (lambda text: text.replace("w=2.5 ", "w=2.5x "), ["--width", "mn=5"], "X6: w=2.5x is not a number"),
        (lambda text: text.replace("X1 ", "* X1 "), ["--boost", "14,10"], "boost: no MIM"),
        (lambda text: text.replace(".subckt sample_hold_boot ", ".subckt other "), [], "no .subckt sample_hold_boot"),
        (lambda text: text, ["--width", "mn=5", "--width", "mn=6"], "role given twice: mn"),
        (None, ["--width", "mn=5"], "cannot read"),
    ],
)
def test_failure_writes_nothing(extracted, tmp_path, capsys, edit, options, message):
    source, out = tmp_path / "extracted.spice", tmp_path / "out.spice"
    if edit:
        source.write_text(edit(extracted))
    out.write_text("old")
    assert main([str(source), str(out), *options]) == 1
    assert capsys.readouterr().err.startswith(f"error: {message}")
    assert out.read_text() == "old"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["extracted.spice", "out.spice"][0 if edit else 1:]


@pytest.mark.parametrize(
    "options",
    [
        ["--width", "mn"], ["--width", "xx=3"], ["--width", "mn=0"], ["--width", "mn=-1"],
        ["--boost", "14"], ["--hold", "nan"],
    ],
)
def test_bad_argument_exits_2(cases, tmp_path, options):
    with pytest.raises(SystemExit) as exit:
        main([str(cases / "whatif_extracted.spice"), str(tmp_path / "out.spice"), *options])
    assert exit.value.code == 2
    assert not (tmp_path / "out.spice").exists()
