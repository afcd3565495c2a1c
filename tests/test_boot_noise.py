"""The bootstrapped cell's noise deck, benches/noise_boot.sp, and its hand check against kT/C."""

import math
import shutil

import pytest

from conftest import drawn_sampler, patched_deck
from fujsampleprims import bootnoise, design, handcheck, handmodel, runs

STANDIN = "tests/cases/boot_standin.toml"
COUNTS = {name: len(handmodel.INPUTS) for name in bootnoise.NOISE_FIGURES}


def noise_run(tmp_path, cell, config=STANDIN):
    folder = runs.simulate(config, "noise", tmp_path / "run", corners="tt", defines={"standin": cell})
    return runs.log_figures(folder, "noise", "tt", COUNTS)


def comparisons(cases, found):
    point = design.load_boot(cases / "boot_drawn.toml")
    return {item.name: item for item in bootnoise.noise_comparisons(point, handmodel.corner("tt"), found)}


# the deck on an RC stand-in, whose figures are known by hand

def test_standin_gives_its_hand_figures(cases, tmp_path):
    found = noise_run(tmp_path, cases / "boot_rc_noise.spice")
    # kT/C of 200 fF at 27 C is sqrt(1.380649e-23 * 300.15 / 200e-15) = 143.9 uV
    assert found["sampled_noise_uV"] == pytest.approx([143.9] * 12, rel=0.01)
    assert found["out_cap_fF"] == pytest.approx([200.0] * 12, rel=1e-3)
    assert found["ron_ohm"] == pytest.approx([1000.0] * 12, rel=1e-3)
    # the stand-in's gate follows in plus clk, which the transient reads at vdd
    assert found["forced_gate_V"] == pytest.approx([level + 1.2 for level in handmodel.INPUTS], abs=1e-3)
    assert found["gate_lift_V"] == pytest.approx([1.2] * 12, abs=1e-3)


def test_ktc_by_hand():
    assert bootnoise.ktc_uV(200.0, 27.0) == pytest.approx(143.95, abs=0.01)
    # four times the capacitance halves the noise; a hotter node is noisier
    assert bootnoise.ktc_uV(800.0, 27.0) == pytest.approx(143.95 / 2, abs=0.01)
    assert bootnoise.ktc_uV(200.0, 125.0) > bootnoise.ktc_uV(200.0, 27.0)


@pytest.mark.parametrize("cap", [0.0, -1.0, math.nan, math.inf])
def test_ktc_of_no_capacitance_fails(cap):
    with pytest.raises(handcheck.CheckError, match="not a positive number"):
        bootnoise.ktc_uV(cap, 27.0)


# the hand check on the drawn point's schematic at tt

def test_drawn_point_meets_its_hand_values(cases, tmp_path):
    found = noise_run(tmp_path, drawn_sampler(tmp_path))
    results = comparisons(cases, found)
    assert set(results) == {"noise_0p40", "noise_1p00", "out_cap_0p40", "ron_0p40"}
    assert all(item.passed for item in results.values()), [item.line() for item in results.values()]


def test_doubled_figure_fails_at_both_inputs(cases, tmp_path):
    config = patched_deck(tmp_path, "noise_boot.sp", "tests/faults/noise_boot_doubled.patch", STANDIN)
    results = comparisons(cases, noise_run(tmp_path, drawn_sampler(tmp_path), config))
    assert not results["noise_0p40"].passed and not results["noise_1p00"].passed
    assert results["out_cap_0p40"].passed and results["ron_0p40"].passed


def test_gate_at_vdd_fails_at_the_upper_input(cases, tmp_path):
    config = patched_deck(tmp_path, "noise_boot.sp", "tests/faults/noise_boot_gate_at_vdd.patch", STANDIN)
    found = noise_run(tmp_path, drawn_sampler(tmp_path), config)
    assert handcheck.at_input(found["forced_gate_V"], 1.0) == pytest.approx(1.2, abs=1e-6)
    results = comparisons(cases, found)
    assert not results["noise_1p00"].passed, results["noise_1p00"].line()
    # with its gate at vdd the switch is still on at 0.4 V, and kT/C does not depend on R_on
    assert results["noise_0p40"].passed, results["noise_0p40"].line()


# the comparison on figures written in tests/cases

def case_figures(cases, name, tmp_path):
    """Figures of a run log kept in tests/cases, read from a run folder as signoff leaves it."""
    log = tmp_path / "run" / "spec" / "noise" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    shutil.copy(cases / name, log)
    return runs.log_figures(tmp_path / "run", "noise", "tt", COUNTS)


def test_case_log_passes(cases, tmp_path):
    results = comparisons(cases, case_figures(cases, "noise_boot_good.txt", tmp_path))
    assert all(item.passed for item in results.values()), [item.line() for item in results.values()]


def scaled(found, vin, scale):
    """found with the noise at vin set to scale times kT/C of its own capacitance at tt."""
    index = [k for k, level in enumerate(handmodel.INPUTS) if abs(level - vin) < 1e-9][-1]
    noise = list(found["sampled_noise_uV"])
    noise[index] = scale * bootnoise.ktc_uV(found["out_cap_fF"][index], 27.0)
    return {**found, "sampled_noise_uV": noise}


@pytest.mark.parametrize("vin", bootnoise.NOISE_INPUTS)
@pytest.mark.parametrize("scale, passes", [(0.549, False), (0.551, True), (1.049, True), (1.051, False)])
def test_noise_band_edges(cases, tmp_path, vin, scale, passes):
    found = scaled(case_figures(cases, "noise_boot_good.txt", tmp_path), vin, scale)
    name = f"noise_{vin:.2f}".replace(".", "p")
    assert comparisons(cases, found)[name].passed is passes


def test_band_is_narrower_than_a_factor_of_two():
    least, greatest = bootnoise.NOISE_BAND
    assert greatest / least < 2


@pytest.mark.parametrize("name", bootnoise.NOISE_FIGURES)
def test_missing_figure_fails(cases, tmp_path, name):
    found = case_figures(cases, "noise_boot_good.txt", tmp_path)
    del found[name]
    with pytest.raises(handcheck.CheckError, match=f"figure {name} was not printed"):
        comparisons(cases, found)


def test_short_figure_fails(cases, tmp_path):
    found = case_figures(cases, "noise_boot_good.txt", tmp_path)
    found["out_cap_fF"] = found["out_cap_fF"][:-1]
    with pytest.raises(handcheck.CheckError, match="printed 11 times, not 12"):
        comparisons(cases, found)


def test_garbled_log_fails(cases, tmp_path):
    with pytest.raises(runs.RunError):
        case_figures(cases, "noise_boot_garbled.txt", tmp_path)


def test_log_without_a_figure_fails(cases, tmp_path):
    with pytest.raises(runs.RunError, match="ron_ohm"):
        case_figures(cases, "noise_boot_no_ron.txt", tmp_path)


def test_command_line_fails_on_a_missing_run(cases, tmp_path, capsys):
    assert bootnoise.main([str(cases / "boot_drawn.toml"), str(tmp_path), "--corner", "tt"]) == 1
    assert "no " in capsys.readouterr().err
