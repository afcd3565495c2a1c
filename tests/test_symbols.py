import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT
from fujsampleprims import runs, symbols
from fujsampleprims.symbols import SymbolError

SAMPLERS = ("sample_hold", "sample_hold_boot")
PORTS = ["in", "out", "clk", "clkb", "vdd", "vss"]
FIGURES = ("pedestal_mV", "held_mV", "track_error_mV")
BENCHES = {"sample_hold": "benches/track.sp", "sample_hold_boot": "build/benches/sample_hold_boot/track.sp"}
CONFIGS = {"sample_hold": "benches/studies.toml", "sample_hold_boot": "benches/sampler_studies.toml"}


def run_check(*arguments):
    return subprocess.run([sys.executable, "-m", "fujsampleprims.symbols", "check", *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True, env={**os.environ, "PYTHONPATH": str(ROOT / "src")})


# committed views

@pytest.mark.parametrize("cell", SAMPLERS)
def test_committed_symbol_has_the_port_order(cases, root, cell):
    assert symbols.check(root / "xschem" / f"{cell}.sym", cases / "symbols_ports.spice", cell) == PORTS
    assert symbols.check(root / "xschem" / f"{cell}.sym", root / "cells" / f"{cell}.spice") == PORTS


@pytest.mark.parametrize("cell", SAMPLERS)
def test_committed_symbol_is_what_the_generator_writes(cases, root, cell):
    ports = symbols.read_ports(cases / "symbols_ports.spice", cell)
    assert symbols.symbol_text(cell, ports, f"build/cells/{cell}.spice") == (root / "xschem" / f"{cell}.sym").read_text()


@pytest.mark.parametrize("cell", SAMPLERS)
def test_committed_testbench_is_what_the_generator_writes(root, cell):
    bench = root / BENCHES[cell]
    assert bench.is_file(), f"no {bench}: run make benches"
    drawn = symbols.read_bench(bench, root / "build" / "xschem")
    text = symbols.testbench_text(drawn, root / "xschem" / f"{cell}.sym", BENCHES[cell])
    assert text == (root / "xschem" / f"{cell}_tb.sch").read_text()


def test_symbol_with_swapped_pins_fails(root, tmp_path):
    patch = root / "tests" / "faults" / "symbol_swapped_pins.patch"
    assert patch.read_text().lower().startswith("deliberate test bug")
    (tmp_path / "xschem").mkdir()
    shutil.copy(root / "xschem" / "sample_hold.sym", tmp_path / "xschem")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    copy = tmp_path / "xschem" / "sample_hold.sym"
    with pytest.raises(SymbolError, match="pin 3 is clkb, not clk"):
        symbols.check(copy, root / "cells" / "sample_hold.spice")
    done = run_check(copy, root / "cells" / "sample_hold.spice")
    assert done.returncode == 1 and "pin 3 is clkb, not clk" in done.stderr


# the check

def test_pins_in_record_order(cases):
    assert symbols.check(cases / "symbols_three.sym", cases / "symbols_three.spice", "three") == ["a", "b", "c"]
    assert run_check(cases / "symbols_three.sym", cases / "symbols_three.spice", "--cell", "three").returncode == 0


def test_pins_by_sim_pinnumber(cases):
    assert [pin.name for pin in symbols.read_pins(cases / "symbols_three_numbered.sym")] == ["a", "b", "c"]


@pytest.mark.parametrize("symbol, cell", [("symbols_three_swapped.sym", "three"), ("symbols_three.sym", "three_swapped")])
def test_swap_fails_in_either_order(cases, symbol, cell):
    with pytest.raises(SymbolError, match="pin 1 is"):
        symbols.check(cases / symbol, cases / "symbols_three.spice", cell)


def test_extra_pin_fails(cases):
    with pytest.raises(SymbolError, match="not ports d"):
        symbols.check(cases / "symbols_three_extra.sym", cases / "symbols_three.spice", "three")


def test_missing_pin_fails(cases):
    with pytest.raises(SymbolError, match="missing d"):
        symbols.check(cases / "symbols_three.sym", cases / "symbols_three.spice", "four")


@pytest.mark.parametrize("case, message", [
    ("symbols_absent.sym", "no symbol"),
    ("symbols_no_pins.sym", "has no pins"),
    ("symbols_garbled_pin.sym", "line 14: record B has fields 5 -82.5 -2.5 -77.5"),
    ("symbols_unclosed_pin.sym", "not closed"),
    ("symbols_unnamed_pin.sym", "no usable name"),
    ("symbols_three_part_numbered.sym", "only some pins"),
    ("symbols_three.spice", "unknown record"),
    ("symbols_no_version.sym", "first record is not"),
])
def test_unreadable_symbol_fails(cases, case, message):
    with pytest.raises(SymbolError, match=message):
        symbols.check(cases / case, cases / "symbols_three.spice", "three")
    assert run_check(cases / case, cases / "symbols_three.spice", "--cell", "three").returncode == 1


def test_ports_across_a_continuation(cases):
    assert symbols.read_ports(cases / "symbols_three.spice", "three_continued") == ["a", "b", "c"]


@pytest.mark.parametrize("netlist, cell, message", [
    ("symbols_absent.spice", "three", "no netlist"),
    ("symbols_three.spice", "absent", "no .subckt absent"),
    ("symbols_three.spice", "three_twice", "defined 2 times"),
    ("symbols_three.spice", "three_bare", "has no ports"),
    ("symbols_three.spice", "three_garbled", "garbled .subckt line"),
])
def test_unreadable_netlist_fails(cases, netlist, cell, message):
    with pytest.raises(SymbolError, match=message):
        symbols.check(cases / "symbols_three.sym", cases / netlist, cell)


# testbenches

def test_bench_is_split_into_drawing_and_code(cases, tmp_path):
    bench = symbols.read_bench(cases / "symbols_bench.sp", tmp_path)
    include = os.path.relpath(cases.parent / "cells" / "three.spice", tmp_path)
    assert bench.title == "* three one point: a stand-in bench for drawing a testbench"
    assert bench.header == [f".include {include}", "", ".param level=0.5"]
    assert bench.instance == symbols.Instance("xdut", ["a", "b", "c"], "three", [])
    assert bench.sources == [symbols.Source("va", "a", "0", "{level}", ["supply and input"]),
                             symbols.Source("vc", "c", "0", "pwl(0 0 1n {level})", [])]
    assert bench.tail[0] == ".ic v(b)=0" and bench.tail[2] == ".control" and bench.tail[-1] == ".endc"


@pytest.mark.parametrize("case, message", [
    ("symbols_absent.sp", "no bench"),
    ("symbols_bench_resistor.sp", "only the cell and voltage sources are drawn"),
    ("symbols_bench_no_cell.sp", "no subcircuit instance"),
    ("symbols_bench_open_control.sp", "no .endc"),
])
def test_bench_that_cannot_be_drawn_fails(cases, tmp_path, case, message):
    with pytest.raises(SymbolError, match=message):
        symbols.read_bench(cases / case, tmp_path)


def test_testbench_of_a_numbered_symbol_netlists_in_the_bench_order(cases, tmp_path):
    # with record order c a b and numbers a b c, a reader that took the records would wire every pin
    # to the wrong net, and xschem would print xdut b c a
    shutil.copy(cases / "symbols_three_numbered.sym", tmp_path / "three.sym")
    bench = symbols.read_bench(cases / "symbols_bench.sp", tmp_path)
    (tmp_path / "three_tb.sch").write_text(symbols.testbench_text(bench, tmp_path / "three.sym", "symbols_bench.sp"))
    (tmp_path / "home" / ".xschem").mkdir(parents=True)
    done = subprocess.run(["xschem", "-n", "-s", "-q", "-x", "-r", "-o", ".", "-N", "three_tb.spice", "three_tb.sch"],
                          cwd=tmp_path, capture_output=True, text=True, env={**os.environ, "HOME": str(tmp_path / "home")})
    assert done.returncode == 0, done.stdout + done.stderr
    deck = (tmp_path / "three_tb.spice").read_text().splitlines()
    assert "xdut a b c three" in deck
    assert "vc c 0 pwl(0 0 1n {level})" in deck
    assert 'echo "middle_V = $&middle"' in deck


def test_testbench_of_another_cell_fails(cases, tmp_path):
    bench = symbols.read_bench(cases / "symbols_bench.sp", tmp_path)
    with pytest.raises(SymbolError, match="not of symbols_three_extra"):
        symbols.testbench_text(bench, cases / "symbols_three_extra.sym", "symbols_bench.sp")


# the netlisted decks against the benches that they draw

@pytest.mark.parametrize("cell", SAMPLERS)
def test_netlisted_testbench_prints_the_bench_figures(root, tmp_path, cell):
    deck = root / "build" / "xschem" / f"{cell}_tb.spice"
    assert deck.is_file(), f"no {deck}: run make symbols"
    assert [line for line in deck.read_text().splitlines() if line.startswith("xdut ")] == [f"xdut {' '.join(PORTS)} {cell}"]

    folder = runs.simulate(CONFIGS[cell], ["track_xschem", "track"], tmp_path / "run", corners="tt")
    expect = {name: 1 for name in FIGURES}
    drawn = runs.log_figures(folder, "track_xschem", "tt", expect)
    bench = runs.log_figures(folder, "track", "tt", expect)
    for name in FIGURES:
        assert drawn[name][0] == pytest.approx(bench[name][0], rel=1e-6, abs=0), name
