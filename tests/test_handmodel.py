import dataclasses
import math
import re
from pathlib import Path

import pytest

from fujsampleprims import design, handcheck, handmodel, netlist

ROUND = "tests/cases/kit_params_round.toml"
KELVIN = 300.15


@pytest.fixture
def first_cut(cases):
    return design.load(cases / "design_first_cut.toml")


@pytest.fixture
def params(root):
    return handmodel.corner("tt", root / ROUND)


def out_junctions(text, params):
    """Junction capacitance on out, read from the rendered netlist's ad/pd and as/ps."""
    total = 0.0
    kinds = {"sky130_fd_pr__nfet_01v8_lvt": "nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt": "pfet_01v8_lvt"}
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or len(fields) < 6 or fields[5] not in kinds:
            continue
        device = params.devices[kinds[fields[5]]]
        values = dict(field.split("=") for field in fields[6:])
        width = float(values["w"])
        if fields[1] == "out":
            total += device.junction(float(values["ad"]), float(values["pd"]), width)
        if fields[3] == "out":
            total += device.junction(float(values["as"]), float(values["ps"]), width)
    return total


# parameters

def test_threshold_interpolates_against_body_bias(params):
    nmos = params.devices["nfet_01v8_lvt"]
    assert nmos.threshold(0.52) == pytest.approx(0.53)
    assert nmos.beta(0.3, 8, 0.15) == pytest.approx(200e-6 * 8 / 0.15)
    assert nmos.body_slope(0.3) == pytest.approx(0.25)


def test_corner_reads_output_conductance_and_native_junctions(params):
    native, nmos = params.devices["nfet_03v3_nvt"], params.devices["nfet_01v8_lvt"]
    assert (native.lam, native.lam_l) == (2.0, 0.5)
    assert (nmos.lam, nmos.lam_l) == (0.2, 0.5)
    # the native's edge term is below zero, as the kit's is, and is taken as it stands
    assert native.junction(1.0, 4.0, 2.0) == pytest.approx(0.7 + 0.09 * 4 - 0.06 * 2)
    assert params.devices["pfet_01v8_lvt"].lam == 0.0


def test_corner_takes_temperature_and_supply_from_the_limits(params):
    assert (params.temp, params.vdd) == (27.0, 1.2)


def test_mim_by_hand(params):
    assert params.mim(10.6, 10.6) == pytest.approx(2.0 * 10.6 * 10.6 + 0.15 * 4 * 10.6)


def test_hold_node_is_mim_junctions_and_overlaps(first_cut, params):
    text = netlist.render(first_cut)
    overlaps = 8 * 0.25 + 16 * 0.1 + 2 * 4 * 0.25 + 2 * 7.5 * 0.1
    expected = params.mim(10.6, 10.6) + out_junctions(text, params) + overlaps
    assert handmodel.hold_capacitance(first_cut, params) == pytest.approx(expected)


def test_hold_node_of_a_variant_counts_only_its_devices(first_cut, params):
    omit = ("switch_p", "dummy_n", "dummy_p")
    text = netlist.render(first_cut, omit=omit)
    expected = params.mim(10.6, 10.6) + out_junctions(text, params) + 8 * 0.25
    assert handmodel.hold_capacitance(first_cut, params, omit) == pytest.approx(expected)


# figures by hand

def test_low_input_by_hand(first_cut, params):
    row = handmodel.evaluate(first_cut, params, 0.4)
    c_hold = handmodel.hold_capacitance(first_cut, params)

    # NMOS: vth 0.5 V at vsb 0.4 V, so 0.3 V of overdrive; the PMOS is off
    assert row.r_n == pytest.approx(0.15 / (8 * 200e-6 * 0.3))
    assert math.isinf(row.r_p)
    assert row.r_on == pytest.approx(312.5)
    assert row.tau_ns == pytest.approx(312.5 * c_hold * 1e-6)
    assert row.charge_n_mV == pytest.approx(-0.5 * 8 * 0.15 * 8 * 0.3 * 1e3 / c_hold)
    assert row.dummy_n_mV == pytest.approx(4 * 0.15 * 8 * 0.3 * 1e3 / c_hold)
    assert row.charge_p_mV == 0 and row.dummy_p_mV == 0
    assert row.feedthrough_mV == pytest.approx((-2 + 1.6 + 2 - 1.5) * 1.2 * 1e3 / c_hold)
    assert row.pedestal_mV == pytest.approx(row.feedthrough_mV)
    assert row.ktc_uV == pytest.approx(math.sqrt(1.380649e-23 * KELVIN / (c_hold * 1e-15)) * 1e6)


def test_high_input_by_hand(first_cut, params):
    row = handmodel.evaluate(first_cut, params, 1.0)
    c_hold = handmodel.hold_capacitance(first_cut, params)

    # PMOS: vth 0.45 V at vsb 0.2 V, so 0.55 V of overdrive; the NMOS is off
    assert math.isinf(row.r_n)
    assert row.r_p == pytest.approx(0.35 / (16 * 50e-6 * 0.55))
    assert row.charge_p_mV == pytest.approx(0.5 * 16 * 0.35 * 8 * 0.55 * 1e3 / c_hold)
    assert row.dummy_p_mV == pytest.approx(-7.5 * 0.35 * 8 * 0.55 * 1e3 / c_hold)


def test_signs_of_the_pedestal_pieces(first_cut, params):
    low = handmodel.evaluate(first_cut, params, 0.3)
    high = handmodel.evaluate(first_cut, params, 0.9)
    assert low.charge_n_mV < 0 < low.dummy_n_mV
    assert high.dummy_p_mV < 0 < high.charge_p_mV


def test_feedthrough_of_one_device_by_hand(first_cut, params):
    only_n = handmodel.hold_capacitance(first_cut, params, ("switch_p", "dummy_n", "dummy_p"))
    only_p = handmodel.hold_capacitance(first_cut, params, ("switch_n", "dummy_n", "dummy_p"))
    assert handmodel.feedthrough_mV(first_cut, params, "switch_n") == pytest.approx(-8 * 0.25 * 1.2e3 / only_n)
    assert handmodel.feedthrough_mV(first_cut, params, "switch_p") == pytest.approx(16 * 0.1 * 1.2e3 / only_p)


def test_acquisition_by_hand():
    # Only the PMOS conducts, with a fixed overdrive, so out charges at a constant saturation
    # current until it is one overdrive from the input, and then along the triode curve.
    vth, mu_cox = 0.2, 100.0
    flat = tuple([0.0, 0.5, 1.0])
    nmos = handmodel.Device("nfet_01v8_lvt", flat, (2.0, 2.0, 2.0), (200.0,) * 3, 8.0, 0.25)
    pmos = handmodel.Device("pfet_01v8_lvt", flat, (vth,) * 3, (mu_cox,) * 3, 8.0, 0.1)
    params = handmodel.Corner("tt", 27.0, 1.2, {"nfet_01v8_lvt": nmos, "pfet_01v8_lvt": pmos}, 2.0, 0.15)
    point = design.load("tests/cases/design_first_cut.toml")

    vin, c_hold = 0.8, 200e-15
    overdrive = vin - vth
    beta = mu_cox * 1e-6 * 16 / 0.35
    saturated = c_hold * (vin - overdrive) / (beta * overdrive**2 / 2)
    triode = c_hold / (beta * overdrive) * (math.log(2) - math.log(1e-3 / (overdrive - 0.5e-3)))
    expected = handmodel.EDGE_DELAY_NS + (saturated + triode) * 1e9
    assert handmodel.acquisition_ns(point, params, vin, 200.0) == pytest.approx(expected, rel=2e-3)


def test_dead_zone_has_no_square_law_conduction(first_cut, params):
    # vin 0.6 V: NMOS overdrive 1.2 - 0.6 - 0.55 = 0.05 V and PMOS 0.6 - 0.55 = 0.05 V
    assert math.isfinite(handmodel.evaluate(first_cut, params, 0.6).acq_ns)

    # 0.1 V more on both thresholds leaves neither on from 0.56 V to 0.64 V
    raised = {
        kind: dataclasses.replace(device, vth=tuple(value + 0.1 for value in device.vth))
        for kind, device in params.devices.items()
    }
    row = handmodel.evaluate(first_cut, dataclasses.replace(params, devices=raised), 0.6)
    assert math.isinf(row.r_on) and math.isinf(row.acq_ns)


# worst input

def make_row(vin, acq, pedestal):
    return handmodel.Figures(vin, 1, 1, 1, 200, 0.2, acq, 0, 0, 0, 0, 0, pedestal, 140)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_picks_the_greatest_magnitude_in_either_order(order):
    rows = [make_row(0.2, 1.5, -3.2), make_row(0.6, 83.1, 1.0), make_row(1.0, 2.0, 2.9)][::order]
    assert handmodel.worst(rows, "acq_ns").vin == 0.6
    assert handmodel.worst(rows, "pedestal_mV").vin == 0.2


@pytest.mark.parametrize("order", [1, -1])
def test_worst_takes_an_endless_acquisition(order):
    rows = [make_row(0.2, 1.5, 0), make_row(0.6, math.inf, 0)][::order]
    assert handmodel.worst(rows, "acq_ns").vin == 0.6


def test_worst_of_nothing_fails():
    with pytest.raises(handmodel.HandModelError, match="no inputs"):
        handmodel.worst([], "acq_ns")


# bad input

@pytest.mark.parametrize(
    "table, corner, message",
    [
        ("kit_params_round.toml", "hot", "corner 'hot' is not one of tt, ss_cold"),
        ("kit_params_round.toml", "ss_cold", "no parameters for corner 'ss_cold'"),
        ("kit_params_missing_cov.toml", "tt", r"\[tt.nfet_01v8_lvt\]: missing key 'cov'"),
        ("kit_params_short_vth.toml", "tt", "key 'vth' must be a list of 6 numbers"),
        ("kit_params_text.toml", "tt", "key 'cox' holds 'eight', not a number"),
        ("kit_params_garbled.toml", "tt", "not valid TOML"),
        ("kit_params_nokit.toml", "tt", "key 'kit' is 'nokit'"),
        ("kit_params_absent.toml", "tt", "cannot read"),
        ("kit_params_missing_lambda.toml", "tt", r"\[tt.nfet_03v3_nvt\]: missing key 'lambda_l'"),
        ("kit_params_zero_lambda.toml", "tt", r"\[tt.nfet_01v8_lvt\]: key 'lambda' must be positive, not 0.0"),
        ("kit_params_text_lambda.toml", "tt", "key 'lambda' holds 'steep', not a number"),
        ("kit_params_missing_native_junction.toml", "tt", r"\[tt.nfet_03v3_nvt\]: missing key 'cj_area'"),
        ("kit_params_negative_native_junction.toml", "tt", "key 'cj_perimeter' must be positive, not -0.09"),
    ],
)
def test_bad_table_or_corner_is_named(cases, table, corner, message):
    with pytest.raises(handmodel.HandModelError, match=message):
        handmodel.corner(corner, cases / table)


@pytest.mark.parametrize("vin", [-0.1, 1.3])
def test_input_outside_the_supply_fails(first_cut, params, vin):
    with pytest.raises(handmodel.HandModelError, match=f"input {vin} V is outside 0 V to vdd"):
        handmodel.evaluate(first_cut, params, vin)


def test_input_beyond_the_body_bias_table_fails(first_cut, params):
    with pytest.raises(handmodel.HandModelError, match="source-to-body voltage 1.200 V is outside"):
        handmodel.evaluate(first_cut, params, 0.0)


def test_command_prints_twelve_inputs(cases, capsys):
    assert handmodel.main([str(cases / "design_first_cut.toml"), "--corner", "tt", "--table", ROUND]) == 0
    out = capsys.readouterr().out
    rows = [line for line in out.splitlines() if re.match(r"\s+\d\.\d\d\s", line)]
    assert len(rows) == 12
    assert "largest net pedestal" in out and "slowest acquisition" in out


@pytest.mark.parametrize(
    "design_case, corner, message",
    [
        ("design_nokit.toml", "tt", "nokit"),
        ("design_first_cut.toml", "hot", "corner 'hot'"),
        ("design_garbled.toml", "tt", "not valid TOML"),
    ],
)
def test_command_names_the_bad_input(cases, capsys, design_case, corner, message):
    assert handmodel.main([str(cases / design_case), "--corner", corner, "--table", ROUND]) == 1
    assert message in capsys.readouterr().err


# comparisons

@pytest.mark.parametrize(
    "hand, simulated, passed",
    [
        (1.39, 1.0, True),
        (1.41, 1.0, False),
        (1.0, 1.39, True),
        (1.0, 1.41, False),
        (-1.39, -1.0, True),
        (-1.41, -1.0, False),
        (1.0, -1.0, False),
        (-1.0, 1.0, False),
        (1.0, 0.0, False),
        (math.nan, 1.0, False),
        (math.inf, 1.0, False),
    ],
)
def test_comparison_limits(hand, simulated, passed):
    assert handcheck.Comparison("x", "mV", hand, simulated).passed is passed


@pytest.mark.parametrize("ratio", [1 / 1.4, 0.8, 1.0, 1.2, 1.4])
def test_factor_of_two_from_any_passing_ratio_fails(ratio):
    assert handcheck.Comparison("x", "mV", ratio, 1.0).passed
    assert not handcheck.Comparison("x", "mV", 2 * ratio, 1.0).passed
    assert not handcheck.Comparison("x", "mV", ratio / 2, 1.0).passed


def test_comparison_line_shows_both_values_and_ratio():
    line = handcheck.Comparison("ron_0p40", "ohm", 658.7, 689.5).line()
    assert "658.7" in line and "689.5" in line and "0.955" in line and line.endswith("pass")


def test_figure_of_an_input_follows_the_print_order():
    values = list(range(12))
    assert handcheck.at_input(values, 0.4) == 11
    assert handcheck.at_input(values, 1.0) == 10
    assert handcheck.at_input(values, 0.2) == 0
    with pytest.raises(handcheck.CheckError, match="11 values where 12 inputs"):
        handcheck.at_input(values[:11], 0.4)
    with pytest.raises(handcheck.CheckError, match="not one of"):
        handcheck.at_input(values, 0.5)


def good_figures():
    return {
        "cell": {"ron": {"ron_ohm": [300.0] * 12}, "noise": {"sampled_noise_uV": [140.0] * 12}},
        "no_dummies": {"track": {"pedestal_mV": [-10.0], "held_mV": [390.0]}},
        "nmos_only": {"feedthrough": {"feedthrough_top_mV": [-10.0], "feedthrough_bottom_mV": [-19.0]}},
        "pmos_only": {"feedthrough": {"feedthrough_top_mV": [65.0], "feedthrough_bottom_mV": [1.6]}},
    }


def test_compare_reads_each_figure(first_cut, params):
    names = [item.name for item in handcheck.compare(first_cut, params, good_figures())]
    assert names == [
        "ron_0p40", "ron_1p00", "pedestal_no_dummies", "feedthrough_nmos", "feedthrough_pmos", "ktc_0p40",
    ]


@pytest.mark.parametrize(
    "variant, bench, name, values, message",
    [
        ("cell", "ron", "ron_ohm", None, "figure ron_ohm was not printed"),
        ("cell", "noise", "sampled_noise_uV", [140.0] * 11, "printed 11 times, not 12"),
        ("no_dummies", "track", "pedestal_mV", [1.0, 2.0], "printed 2 times, not 1"),
        ("pmos_only", "feedthrough", "feedthrough_bottom_mV", None, "feedthrough_bottom_mV was not printed"),
    ],
)
def test_compare_fails_on_a_missing_figure(first_cut, params, variant, bench, name, values, message):
    found = good_figures()
    if values is None:
        del found[variant][bench][name]
    else:
        found[variant][bench][name] = values
    with pytest.raises(handcheck.CheckError, match=message):
        handcheck.compare(first_cut, params, found)


def test_hand_model_against_simulation_at_tt(cases, tmp_path, capsys):
    # the four kinds of figure of the first cut, through signoff sim, with the committed kit table
    status = handcheck.main([str(cases / "design_first_cut.toml"), "--corner", "tt", "--out", str(tmp_path)])
    out = capsys.readouterr().out
    print(out)
    assert out.count(" pass") == 6, out
    assert status == 0


@pytest.fixture(scope="module")
def at_ff_hot(tmp_path_factory):
    # the same comparison at ff_hot, where 0.4 V lies near the PMOS threshold
    cases = Path(__file__).parent / "cases"
    folder = tmp_path_factory.mktemp("handcheck_ff_hot")
    design_point = design.load(cases / "design_first_cut.toml")
    table = handmodel.corner("ff_hot", handmodel.TABLE, handmodel.LIMITS)
    found = handcheck.simulate(design_point, "ff_hot", folder)
    return {item.name: item for item in handcheck.compare(design_point, table, found)}


def test_hand_model_against_simulation_at_ff_hot(at_ff_hot):
    for name, item in at_ff_hot.items():
        if name != "pedestal_no_dummies":
            assert item.passed, item.line()


@pytest.mark.xfail(
    reason="listed miss (doc/hand_model.rst): near its threshold the PMOS holds far more channel charge "
    "than the square law gives, so the hand pedestal without dummies is 5.2 times the simulated one",
    strict=False,
)
def test_pedestal_without_dummies_at_ff_hot(at_ff_hot):
    item = at_ff_hot["pedestal_no_dummies"]
    assert item.passed, item.line()
