import math

import pytest

from fujsampleprims import design, figures, kit, netlist, runs

INPUTS = (0.2, 0.28, 0.36, 0.44, 0.52, 0.6, 0.68, 0.76, 0.84, 0.92, 1.0, 0.4)
LABELS = ("0p20", "0p28", "0p36", "0p44", "0p52", "0p60", "0p68", "0p76", "0p84", "0p92", "1p00", "0p40")
BOLTZMANN = 1.380649e-23
STANDIN = "tests/cases/bench_standin.toml"
SWEEP = {"pedestal_mV": 12, "pedestal_spread_mV": 1}

# stand-in cells: the sw switch closes at clk = 0.6 V, the 50 % point 50 ps after 1.00 ns
CLOSING_NS = 0.05
HOLD_F = 200e-15
COUPLING_F = 2e-15


def stand_in(tmp_path, bench, cell, at=None, expect=None):
    """Figures of one bench on a stand-in cell at tt, through signoff sim."""
    at = at or {}
    defines = {"standin": f"tests/cases/{cell}.spice"}
    folder = runs.simulate(STANDIN, bench, tmp_path / bench, corners="tt", defines=defines, at=at)
    where = " ".join(["tt"] + [f"{name}={value}" for name, value in sorted(at.items())])
    return runs.log_figures(folder, bench, where, expect)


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


# acquire

def test_acquire_matches_rc_settling(tmp_path):
    found = stand_in(tmp_path, "acquire", "bench_rc_1k", expect={"acq_ns": 12})
    expected = [CLOSING_NS + 0.2 * math.log(level / 1e-3) for level in INPUTS]
    assert found["acq_ns"] == pytest.approx(expected, abs=0.005)
    assert "acq_residual_mV" not in found


def test_acquire_takes_the_last_exit_from_the_band(tmp_path):
    # A 1.2 V step at 20 ns through 2 fF pushes out off the input again, so
    # the first entry into the band comes near 1.25 ns and the last near 19.5 ns.
    tau = 1e3 * (HOLD_F + COUPLING_F) * 1e9
    edge = 0.001
    peak = 1.2 * COUPLING_F / (HOLD_F + COUPLING_F) * tau / edge * (1 - math.exp(-edge / tau))
    expected = 20 + edge - 1 + tau * math.log(peak / 1e-3)
    found = stand_in(tmp_path, "acquire", "bench_rc_kick", expect={"acq_ns": 12})
    assert found["acq_ns"] == pytest.approx([expected] * 12, abs=0.005)


def test_acquire_either_side_of_the_run_end(tmp_path):
    # tau = 29 ns puts 0.92 V settled just before 200 ns and 1.0 V just after
    tau = 29.0
    found = stand_in(tmp_path, "acquire", "bench_rc_145k", expect={"acq_ns": 12})
    settled = [CLOSING_NS + tau * math.log(level / 1e-3) for level in INPUTS if level != 1.0]
    assert [value for level, value in zip(INPUTS, found["acq_ns"]) if level != 1.0] == pytest.approx(settled, abs=0.01)
    assert found["acq_ns"][INPUTS.index(1.0)] == 199
    assert found["acq_residual_mV"] == pytest.approx([1e3 * math.exp(-(199 - CLOSING_NS) / tau)], rel=2e-3)


def test_acquire_slow_point_prints_residual(tmp_path):
    tau = 200.0
    found = stand_in(tmp_path, "acquire", "bench_rc_1meg", expect={"acq_ns": 12})
    assert found["acq_ns"] == [199] * 12
    expected = [1e3 * level * math.exp(-(199 - CLOSING_NS) / tau) for level in INPUTS]
    assert found["acq_residual_mV"] == pytest.approx(expected, rel=1e-3)


# noise

def test_noise_is_kt_over_c(tmp_path):
    found = stand_in(tmp_path, "noise", "bench_rc_noise", expect={"sampled_noise_uV": 12})
    expected = 1e6 * math.sqrt(BOLTZMANN * 300.15 / HOLD_F)
    assert expected == pytest.approx(143.9, abs=0.05)
    assert found["sampled_noise_uV"] == pytest.approx([expected] * 12, rel=0.01)


# sweep

def test_clk_coupling_gives_negative_pedestal(tmp_path):
    found = stand_in(tmp_path, "sweep", "bench_clk_coupling", expect=SWEEP)
    assert found["pedestal_mV"] == pytest.approx([-charge_sharing_mV()] * 12, rel=2e-3)
    assert found["pedestal_spread_mV"] == pytest.approx([0], abs=1e-4)


def test_clkb_coupling_gives_positive_pedestal(tmp_path):
    found = stand_in(tmp_path, "sweep", "bench_clkb_coupling", expect=SWEEP)
    assert found["pedestal_mV"] == pytest.approx([charge_sharing_mV()] * 12, rel=2e-3)


def test_positive_skew_delays_clkb(tmp_path):
    # With clkb 200 ps late the switch is open before clkb moves, so out takes the whole share of its swing.
    found = stand_in(tmp_path, "sweep", "bench_clkb_coupling", at={"skew": "200p"}, expect=SWEEP)
    expected = 1e3 * 1.2 * COUPLING_F / (HOLD_F + COUPLING_F)
    assert found["pedestal_mV"] == pytest.approx([expected] * 12, rel=2e-3)


@pytest.mark.parametrize("cell", ["bench_pedestal_falling", "bench_pedestal_rising"])
def test_spread_is_largest_minus_smallest(tmp_path, cell):
    found = stand_in(tmp_path, "sweep", cell, expect=SWEEP)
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


def test_clock_edges_meet_at_their_50_percent_points(tmp_path):
    # clk's share falls with a 50 ps edge. clkb's 150 ps edge still has its first half while
    # the switch is closed, because both 50 % points are at 6.05 ns; edges aligned at their
    # start would give 11.76 mV. The 5 ps time step puts the 50 ps case 0.3 % off the hand
    # figure, and 0.5 % still tells each edge time from 100 ps, 3 % away.
    found = stand_in(tmp_path, "sweep", "bench_clk_coupling", at={"edge_clk": "50p"}, expect=SWEEP)
    assert found["pedestal_mV"] == pytest.approx([-charge_sharing_mV(0.05)] * 12, rel=5e-3)
    found = stand_in(tmp_path / "clkb", "sweep", "bench_clkb_coupling", at={"edge_clk": "50p", "edge_clkb": "150p"},
                     expect=SWEEP)
    assert found["pedestal_mV"] == pytest.approx([charge_sharing_mV(0.15)] * 12, rel=5e-3)
    for edge in (0.05, 0.15):
        assert abs(charge_sharing_mV(edge) / charge_sharing_mV(0.1) - 1) > 0.02


def test_acquisition_counts_from_the_edge_start(tmp_path):
    # The switch still closes at clk's 50 % point, 1.05 ns, whatever the edge time. A 150 ps
    # edge aligned at its start would close it 25 ps later; the 20 ps time step leaves up to 6 ps.
    found = stand_in(tmp_path, "acquire", "bench_rc_1k", at={"edge_clk": "150p", "edge_clkb": "50p"},
                     expect={"acq_ns": 12})
    expected = [CLOSING_NS + 0.2 * math.log(level / 1e-3) for level in INPUTS]
    assert found["acq_ns"] == pytest.approx(expected, abs=0.01)


# droop

def test_droop_follows_the_leak_towards_the_far_end(tmp_path):
    # 100 Mohm onto 200 fF is 20 us; the input reaches the far end 50 ps after 8.1 ns on average
    tau = 20e3
    found = stand_in(tmp_path, "droop", "bench_rc_leak", expect={"droop_mV": 12})
    expected = []
    for level in INPUTS:
        far = 1.0 if level < 0.6 else 0.2
        expected.append(1e3 * (far - level) * (1 - math.exp(-(108 - 8.15) / tau)))
    assert found["droop_mV"] == pytest.approx(expected, rel=2e-3)
    assert found["droop_mV"][INPUTS.index(0.52)] > 0 > found["droop_mV"][INPUTS.index(0.6)]




# decks that fail

@pytest.mark.parametrize("bench, message", [
    ("deck_error", "signoff sim deck_error exited with code 1"),
    ("deck_exit", "signoff sim deck_exit exited with code 1"),
])
def test_failed_run_fails(tmp_path, bench, message):
    with pytest.raises(runs.RunError, match=message):
        stand_in(tmp_path, bench, "bench_rc_1k")


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(runs.RunError, match="sampled_noise_uV has no readable number: 'sampled_noise_uV = nan'"):
        stand_in(tmp_path, "deck_nan", "bench_rc_1k")


def test_deck_without_figures_fails(tmp_path):
    with pytest.raises(runs.RunError, match="holds no figure"):
        stand_in(tmp_path, "deck_silent", "bench_rc_1k")
    with pytest.raises(runs.RunError, match="figure acq_ns was not printed"):
        stand_in(tmp_path / "again", "deck_silent", "bench_rc_1k", expect={"acq_ns": 12})


# second simulations

def test_hold_capacitor_low_corner_in_ngspice(tmp_path):
    """The MIM formula that the design point loader uses, against the kit's model at the low corner."""
    defines = {"standin": "tests/cases/bench_mim_10p6.spice"}
    folder = runs.simulate(STANDIN, "mim", tmp_path, corners="tt_low", defines=defines)
    simulated = runs.log_figures(folder, "mim", "tt_low", {"hold_fF": 1})["hold_fF"][0] * 1e-15
    assert simulated == pytest.approx(kit.mim_capacitance(10.6, 10.6, "low"), rel=0.005)
    assert simulated < kit.mim_capacitance(10.6, 10.6, "nom")


def test_droop_matches_the_leak_of_the_off_pmos(cases, tmp_path):
    # Second simulation for the droop figure, on the first cut's netlist: the off main PMOS
    # alone, biased as in the worst droop case (out at 0.2 V, input at 1.0 V), at ff_hot. Its
    # leak times the main PMOS width and the 99.85 ns from the input's mid-edge to 108 ns,
    # over the hold capacitor at the low corner, is the hand droop. The device and wiring
    # capacitance at out is left out and the leak falls as out rises, so the simulation
    # reads about 14 % below; 25 % still catches a factor of 2 or a swapped sense.
    # The whole cell in hold at the same bias leaks a few per cent more than its main PMOS.
    point = design.load(cases / "design_first_cut.toml")
    cell = tmp_path / "sample_hold.spice"
    cell.write_text(netlist.render(point))
    folder = runs.simulate(STANDIN, ["study_pmos_leak", "droop"], tmp_path / "run", corners="ff_hot",
                           defines={"standin": str(cell)})

    found = runs.log_figures(folder, "study_pmos_leak", "ff_hot", {"leak_nA_per_um": 4, "cell_leak_nA": 1})
    leak = found["leak_nA_per_um"]
    assert leak[0] > leak[1] > leak[2] > leak[3] > 0
    assert found["cell_leak_nA"][0] == pytest.approx(leak[0] * point.switch_p.w, rel=0.1)
    hand_mV = leak[0] * 1e-9 * point.switch_p.w * (108 - 8.15) * 1e-9 / point.hold.capacitance("low") * 1e3

    droop = runs.log_figures(folder, "droop", "ff_hot", {"droop_mV": 12})["droop_mV"]
    assert droop[INPUTS.index(0.2)] == pytest.approx(hand_mV, rel=0.25)
