import math
import shutil
import subprocess

import pytest

from fujsampleprims import design, figures, kit, sim

INPUTS = (0.2, 0.28, 0.36, 0.44, 0.52, 0.6, 0.68, 0.76, 0.84, 0.92, 1.0, 0.4)
LABELS = ("0p20", "0p28", "0p36", "0p44", "0p52", "0p60", "0p68", "0p76", "0p84", "0p92", "1p00", "0p40")
BOLTZMANN = 1.380649e-23

# stand-in cells: the sw switch closes at clk = 0.6 V, 50 ps into the 100 ps edge
CLOSING_NS = 0.05
HOLD_F = 200e-15
COUPLING_F = 2e-15


def bench(root, name):
    return root / "benches" / f"{name}.sp"


def stand_in(root, cases, tmp_path, deck, cell, **options):
    return sim.run(bench(root, deck), "tt", cases / cell, tmp_path / deck, models=False, **options)


def charge_sharing_mV(edge_ns=0.1):
    # The switch stays closed for the first half of the edge, where the
    # coupled current decays through 1 kohm, and then sees the other half whole.
    total = HOLD_F + COUPLING_F
    tau = 1e3 * total
    closed = edge_ns * 1e-9 / 2
    share = COUPLING_F / total
    return 1e3 * share * 0.6 * (1 + tau / closed * (1 - math.exp(-closed / tau)))


# figures.py

def test_figures_keep_order_and_skip_other_lines(cases):
    found = figures.parse((cases / "bench_figures_good.txt").read_text())
    assert found == {
        "pedestal_mV": [0.438807, -1.23457e-05],
        "pedestal_0p20_mV": [0.438807],
        "pedestal_0p28_mV": [-1.23457e-05],
        "pedestal_spread_mV": [0.43882],
    }


@pytest.mark.parametrize("case", ["nan", "inf", "text", "empty", "garbled"])
def test_figure_without_number_fails(cases, case):
    with pytest.raises(figures.FigureError, match=r"line \d: acq_ns has no readable number"):
        figures.parse((cases / f"bench_figures_{case}.txt").read_text())


def test_missing_figure_is_named(cases):
    found = figures.parse((cases / "bench_figures_good.txt").read_text())
    figures.require(found, ["pedestal_mV", "pedestal_spread_mV"])
    with pytest.raises(figures.FigureError, match="pedestal_0p36_mV"):
        figures.require(found, ["pedestal_mV", "pedestal_0p36_mV"])


def test_figure_count_is_exact(cases):
    found = figures.parse((cases / "bench_figures_good.txt").read_text())
    figures.require(found, ["pedestal_mV"], 2)
    for count in (1, 3):
        with pytest.raises(figures.FigureError, match=f"2 times, not {count}"):
            figures.require(found, ["pedestal_mV"], count)


# sim.py without ngspice

def test_bad_corner_fails(root, tmp_path):
    with pytest.raises(sim.SimError, match=r"unknown corner 'nocorner' \(known: tt, ss_cold"):
        sim.run(bench(root, "sweep"), "nocorner", folder=tmp_path)


def test_missing_deck_fails(cases, tmp_path):
    with pytest.raises(sim.SimError, match="no deck .*bench_no_such_deck.sp"):
        sim.run(cases / "bench_no_such_deck.sp", "tt", folder=tmp_path)


def test_missing_cell_fails(root, cases, tmp_path):
    with pytest.raises(sim.SimError, match="no cell netlist .*bench_no_such_cell.spice"):
        sim.run(bench(root, "sweep"), "tt", cases / "bench_no_such_cell.spice", tmp_path)


def test_deck_without_lib_line_fails(cases, tmp_path):
    with pytest.raises(sim.SimError, match=r"needs exactly one \.lib line, found 0"):
        sim.run(cases / "bench_deck_nolib.spice", "tt", cases / "bench_rc_1k.spice", tmp_path)


def test_unknown_parameter_fails(root, tmp_path):
    with pytest.raises(sim.SimError, match=r"\.param jitter line, found 0"):
        sim.prepare(bench(root, "sweep"), sim.corner_named("tt"), sim.CELL, tmp_path, {"jitter": 1e-12})


def test_missing_kit_fails(root, tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(sim.SimError, match="PDK_ROOT"):
        sim.prepare(bench(root, "sweep"), sim.corner_named("tt"), sim.CELL, tmp_path)


def test_typical_corner_uses_the_kit_section(root, tmp_path):
    text = sim.prepare(bench(root, "acquire"), sim.corner_named("tt"), sim.CELL, tmp_path).read_text()
    assert f".lib {kit.model_lib()} tt\n.option seed=1 reltol=1e-4\n.temp 27\n" in text
    assert f".include {sim.CELL}\n" in text
    assert not (tmp_path / "models.lib.spice").exists()


@pytest.mark.parametrize("corner, process, setting, temp", [("ss_cold", "ss", "high", -40), ("ff_hot", "ff", "low", 125)])
def test_corner_swaps_in_its_res_and_cap(root, tmp_path, corner, process, setting, temp):
    text = sim.prepare(bench(root, "acquire"), sim.corner_named(corner), sim.CELL, tmp_path).read_text()
    assert f".lib {tmp_path.resolve() / 'models.lib.spice'} {corner}\n" in text
    assert f".temp {temp}\n" in text
    library = (tmp_path / "models.lib.spice").read_text()
    for part in (f"parameters_fet_{process}", f"parameters_res_{setting}", f"parameters_cap_{setting}",
                 f"res_{setting}__cap_{setting}", f"corners/{process}.spice"):
        assert part in library, part
    assert "_nom" not in library and "typical" not in library


# sim.py failures with ngspice

@pytest.mark.parametrize("deck, message", [
    ("bench_deck_error.spice", "ngspice reported .*"),
    ("bench_deck_exit.spice", "exited with code 3"),
    ("bench_deck_nan.spice", "sampled_noise_uV has no readable number.*"),
])
def test_failed_run_fails(cases, tmp_path, deck, message):
    with pytest.raises(sim.SimError, match=f"{message} in {tmp_path}"):
        sim.run(cases / deck, "tt", cases / "bench_rc_1k.spice", tmp_path, models=False)


def test_deck_without_figures_fails(cases, tmp_path):
    with pytest.raises(sim.SimError, match=f"printed no figures in {tmp_path}"):
        sim.run(cases / "bench_deck_silent.spice", "tt", cases / "bench_rc_1k.spice", tmp_path, models=False)
    with pytest.raises(sim.SimError, match=f"figure acq_ns was not printed in {tmp_path}"):
        sim.run(cases / "bench_deck_silent.spice", "tt", cases / "bench_rc_1k.spice", tmp_path, models=False,
                expect={"acq_ns": 12})


# acquire

def test_acquire_matches_rc_settling(root, cases, tmp_path):
    found = stand_in(root, cases, tmp_path, "acquire", "bench_rc_1k.spice")
    expected = [CLOSING_NS + 0.2 * math.log(level / 1e-3) for level in INPUTS]
    assert found["acq_ns"] == pytest.approx(expected, abs=0.005)
    assert "acq_residual_mV" not in found


def test_acquire_takes_the_last_exit_from_the_band(root, cases, tmp_path):
    # A 1.2 V step at 20 ns through 2 fF pushes out off the input again, so
    # the first entry into the band comes near 1.25 ns and the last near 19.5 ns.
    tau = 1e3 * (HOLD_F + COUPLING_F) * 1e9
    edge = 0.001
    peak = 1.2 * COUPLING_F / (HOLD_F + COUPLING_F) * tau / edge * (1 - math.exp(-edge / tau))
    expected = 20 + edge - 1 + tau * math.log(peak / 1e-3)
    found = stand_in(root, cases, tmp_path, "acquire", "bench_rc_kick.spice")
    assert found["acq_ns"] == pytest.approx([expected] * 12, abs=0.005)


def test_acquire_either_side_of_the_run_end(root, cases, tmp_path):
    # tau = 29 ns puts 0.92 V settled just before 200 ns and 1.0 V just after
    tau = 29.0
    found = stand_in(root, cases, tmp_path, "acquire", "bench_rc_145k.spice")
    settled = [CLOSING_NS + tau * math.log(level / 1e-3) for level in INPUTS if level != 1.0]
    assert [value for level, value in zip(INPUTS, found["acq_ns"]) if level != 1.0] == pytest.approx(settled, abs=0.01)
    assert found["acq_ns"][INPUTS.index(1.0)] == 199
    assert found["acq_residual_mV"] == pytest.approx([1e3 * math.exp(-(199 - CLOSING_NS) / tau)], rel=2e-3)


def test_acquire_slow_point_prints_residual(root, cases, tmp_path):
    tau = 200.0
    found = stand_in(root, cases, tmp_path, "acquire", "bench_rc_1meg.spice")
    assert found["acq_ns"] == [199] * 12
    expected = [1e3 * level * math.exp(-(199 - CLOSING_NS) / tau) for level in INPUTS]
    assert found["acq_residual_mV"] == pytest.approx(expected, rel=1e-3)


# noise

def test_noise_is_kt_over_c(root, cases, tmp_path):
    found = stand_in(root, cases, tmp_path, "noise", "bench_rc_noise.spice")
    expected = 1e6 * math.sqrt(BOLTZMANN * 300.15 / HOLD_F)
    assert expected == pytest.approx(143.9, abs=0.05)
    assert found["sampled_noise_uV"] == pytest.approx([expected] * 12, rel=0.01)


# sweep

def test_clk_coupling_gives_negative_pedestal(root, cases, tmp_path):
    found = stand_in(root, cases, tmp_path, "sweep", "bench_clk_coupling.spice")
    assert found["pedestal_mV"] == pytest.approx([-charge_sharing_mV()] * 12, rel=2e-3)
    assert found["pedestal_spread_mV"] == pytest.approx([0], abs=1e-4)


def test_clkb_coupling_gives_positive_pedestal(root, cases, tmp_path):
    found = stand_in(root, cases, tmp_path, "sweep", "bench_clkb_coupling.spice")
    assert found["pedestal_mV"] == pytest.approx([charge_sharing_mV()] * 12, rel=2e-3)


def test_positive_skew_delays_clkb(root, cases, tmp_path):
    # With clkb 200 ps late the switch is open before clkb moves, so out takes the whole share of its swing.
    found = stand_in(root, cases, tmp_path, "sweep", "bench_clkb_coupling.spice", params={"skew": 0.2e-9})
    expected = 1e3 * 1.2 * COUPLING_F / (HOLD_F + COUPLING_F)
    assert found["pedestal_mV"] == pytest.approx([expected] * 12, rel=2e-3)


@pytest.mark.parametrize("cell", ["bench_pedestal_falling.spice", "bench_pedestal_rising.spice"])
def test_spread_is_largest_minus_smallest(root, cases, tmp_path, cell):
    found = stand_in(root, cases, tmp_path, "sweep", cell)
    pedestals = found["pedestal_mV"]
    assert [found[f"pedestal_{label}_mV"] for label in LABELS] == [[value] for value in pedestals]
    assert max(pedestals) - min(pedestals) > 5
    assert found["pedestal_spread_mV"] == pytest.approx([max(pedestals) - min(pedestals)], abs=1e-5)

    # the extremes sit at 0.2 V and 1.0 V, in opposite order for the two cells
    ends = pedestals[INPUTS.index(0.2)], pedestals[INPUTS.index(1.0)]
    if "falling" in cell:
        assert ends == (max(pedestals), min(pedestals))
    else:
        assert ends == (min(pedestals), max(pedestals))


# droop

def test_droop_follows_the_leak_towards_the_far_end(root, cases, tmp_path):
    # 100 Mohm onto 200 fF is 20 us; the input reaches the far end 50 ps after 8.1 ns on average
    tau = 20e3
    found = stand_in(root, cases, tmp_path, "droop", "bench_rc_leak.spice")
    expected = []
    for level in INPUTS:
        far = 1.0 if level < 0.6 else 0.2
        expected.append(1e3 * (far - level) * (1 - math.exp(-(108 - 8.15) / tau)))
    assert found["droop_mV"] == pytest.approx(expected, rel=2e-3)
    assert found["droop_mV"][INPUTS.index(0.52)] > 0 > found["droop_mV"][INPUTS.index(0.6)]


# the real cell against signoff

def test_real_cell_matches_signoff(root, tmp_path):
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    acquire = sim.run(bench(root, "acquire"), "tt", folder=tmp_path / "acquire")
    assert all(0 < value < 199 for value in acquire["acq_ns"])
    sweep = sim.run(bench(root, "sweep"), "tt", folder=tmp_path / "sweep")

    out = tmp_path / "signoff"
    done = subprocess.run(
        ["signoff", "sim", "signoff/sample_hold.toml", "sweep", "--corner", "tt", "--schematic",
         "--samples", "0", "-j", "1", "--out", str(out)],
        cwd=root, capture_output=True, text=True,
    )
    assert done.returncode == 0, done.stdout + done.stderr
    log = out / "spec" / "sweep" / "tt" / "run.log"
    assert log.is_file(), f"signoff left no {log}"
    reference = figures.parse(log.read_text(), str(log))
    figures.require(reference, ["pedestal_0p40_mV"], 1)
    assert sweep["pedestal_0p40_mV"] == pytest.approx(reference["pedestal_0p40_mV"], abs=1e-4)
    assert sweep["pedestal_mV"] == pytest.approx(reference["pedestal_mV"], abs=1e-4)


def test_droop_matches_the_leak_of_the_off_pmos(root, tmp_path):
    # Second simulation for the droop figure: the off main PMOS alone, biased as in the
    # worst droop case (out at 0.2 V, input at 1.0 V), at the kit's ff_hot models. Its
    # leak times the main PMOS width and the 99.85 ns from the input's mid-edge to 108 ns,
    # over the hold capacitor at the low corner, is the hand droop. The device and wiring
    # capacitance at out is left out and the leak falls as out rises, so the simulation
    # reads about 14 % below; 25 % still catches a factor of 2 or a swapped sense.
    point = design.load(root / "designs" / "sample_hold.toml")
    leak = sim.run(bench(root, "study_pmos_leak"), "ff_hot", folder=tmp_path / "leak")["leak_nA_per_um"]
    assert leak[0] > leak[1] > leak[2] > leak[3] > 0
    hand_mV = leak[0] * 1e-9 * point.switch_p.w * (108 - 8.15) * 1e-9 / point.hold.capacitance("low") * 1e3
    droop = sim.run(bench(root, "droop"), "ff_hot", folder=tmp_path / "droop")["droop_mV"]
    assert droop[INPUTS.index(0.2)] == pytest.approx(hand_mV, rel=0.25)
