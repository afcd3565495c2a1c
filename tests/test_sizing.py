import dataclasses
import json
import shutil
from pathlib import Path

import pytest

from fujsampleprims import bootstrap, design, handcheck, handmodel, netlist, runs
from fujsampleprims.sizing import boot, tgate
from fujsampleprims.sizing import study as sizing
from fujsampleprims.layout import sample_hold

CASES = Path(__file__).parent / "cases"
STANDIN = CASES / "sizing_standin.toml"
CORNERS = tgate.CORNERS
FIRST_CUT = {"switch_n": 2.0, "switch_p": 2.0, "dummy_n": 4.0, "dummy_p": 2.5}


@pytest.fixture(scope="module")
def base():
    return design.load(CASES / "design_first_cut.toml")


@pytest.fixture(scope="module")
def standin_rules():
    return sizing.rules(STANDIN, tgate.COUNTS, tgate.AREA)


def standin_cell(point):
    """A 200 fF hold node behind a switch whose resistance and clock coupling follow the widths.

    The resistor's temperature coefficient makes ss_cold the slow corner. The main NMOS and the
    PMOS dummy couple clk, which falls into hold; the main PMOS and the NMOS dummy couple clkb.
    """
    ron = 20e3 / (point.switch_n.w + point.switch_p.w / 2)
    clk = 0.05 * (point.switch_n.w + 2 * point.dummy_p.w)
    clkb = 0.05 * (point.switch_p.w + 2 * point.dummy_n.w)
    return (
        "* Stand-in for sample_hold in the sizing tests, rendered by tests/test_sizing.py\n"
        ".subckt sample_hold in out clk clkb vdd vss\n"
        "s1 in mid clk vss closed\n"
        f"r1 mid out {ron:.6g} tc1=-4m\n"
        "c1 out vss 200f\n"
        f"cclk clk out {clk:.6g}f\n"
        f"cclkb clkb out {clkb:.6g}f\n"
        ".model closed sw vt=0.6 vh=0 ron=1 roff=1e12\n"
        ".ends sample_hold\n"
    )


def broken_cell(point):
    return "* Stand-in that ngspice cannot read\n.subckt sample_hold in out clk clkb vdd vss\nr1 in out\n.ends sample_hold\n"


# grid and area

def test_grids_hold_the_first_cut_and_are_drawable():
    for grid in tgate.GRIDS:
        values = grid.values()
        assert FIRST_CUT[grid.role] in values
        assert values[0] == grid.low and values[-1] == grid.high
        assert all(round(value / 0.005) * 0.005 == pytest.approx(value) for value in values)


def test_candidate_keeps_finger_counts_and_lengths(base):
    point = tgate.candidate(base, FIRST_CUT | {"switch_n": 3.25})
    assert point.switch_n.w == 13.0 and point.switch_n.nf == 4 and point.switch_n.l == 0.15
    assert point.dummy_p == base.dummy_p
    assert tgate.fingers_of(tgate.candidate(base, FIRST_CUT)) == FIRST_CUT


@pytest.mark.parametrize(
    "role, finger, message",
    [
        ("switch_n", 2.1, "off the 0.25 um grid"),
        ("switch_n", 1.25, "outside 1.5 to 8.0"),
        ("dummy_p", 8.25, "outside 0.5 to 8.0"),
    ],
)
def test_candidate_off_the_grid_fails(base, role, finger, message):
    with pytest.raises(sizing.SizingError, match=message):
        tgate.candidate(base, FIRST_CUT | {role: finger})


def test_area_estimate_of_the_first_cut(base):
    # 14.2 um wide, and the rows 4.0 + 2.5 + 7.67 um high, as drawn
    assert tgate.area_um2(base) == pytest.approx(14.2 * 14.17)


@pytest.mark.parametrize(
    "dummy_p, inside",
    [(4.25, True), (4.5, False)],
)
def test_area_just_past_the_limit(base, standin_rules, dummy_p, inside):
    # a 16 um NMOS dummy and 4.5 um PMOS dummy fingers give 400.01 um^2
    point = tgate.candidate(base, FIRST_CUT | {"dummy_n": 16.0, "dummy_p": dummy_p})
    _, area_rule = standin_rules
    assert (area_rule.margin(tgate.area_um2(point)) >= 0) is inside


@pytest.mark.parametrize(
    "fingers",
    [FIRST_CUT, {"switch_n": 8.0, "switch_p": 0.5, "dummy_n": 16.0, "dummy_p": 8.0}, {"switch_n": 1.5, "switch_p": 8.0, "dummy_n": 1.5, "dummy_p": 0.5}],
)
def test_area_estimate_against_the_drawn_layout(base, tmp_path, fingers):
    point = tgate.candidate(base, fingers)
    box = sample_hold.build(point, tmp_path / "sample_hold.gds", tmp_path / "work")
    drawn = box.width() * box.height() / 1e6
    assert tgate.area_um2(point) == pytest.approx(drawn, rel=0.01)


# rows

def test_rules_follow_the_include(standin_rules):
    judged, area_rule = standin_rules
    names = {rule.name: rule for rule in judged}
    assert set(names) == {
        "acquisition", "pedestal", "pedestal_spread", "pedestal_spread_skew", "acquisition_held_corners",
    }
    assert (names["pedestal"].low, names["pedestal"].high) == (-4.0, 4.0)
    assert names["pedestal_spread_skew"].variants == 2 and names["pedestal_spread_skew"].corners == ("ff_hot",)
    assert area_rule.high == 400.0


def test_rules_of_the_signoff_configuration():
    judged, _ = sizing.rules(tgate.CONFIG, tgate.COUNTS, tgate.AREA)
    names = {rule.name: rule for rule in judged}
    assert names["pedestal_edges_clk100_ff_hot"].variants == 2
    assert names["acquisition_slow_edges_ss_cold"].corners == ("ss_cold",)
    assert not any(name.startswith("pedestal_mc") for name in names)


@pytest.mark.parametrize(
    "text, message",
    [
        (None, "cannot read"),
        ("kind = [", "not valid TOML"),
        ('kind = "analog"\n[[spec]]\nname = "area"\nfigure = "sample_hold.area_um2"\nmax = 400.0\n', "no row judges"),
        ('[[spec]]\nname = "pedestal"\nfigure = "sweep.pedestal_mV"\nmax = "4"\n', "not a number"),
    ],
)
def test_bad_configuration_fails(tmp_path, text, message):
    config = tmp_path / "config.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(sizing.SizingError, match=message):
        sizing.rules(config, tgate.COUNTS, tgate.AREA)


@pytest.mark.parametrize(
    "low, high, value, margin",
    [(-4.0, 4.0, 4.01, -0.01), (-4.0, 4.0, -4.01, -0.01), (-4.0, 4.0, 3.0, 1.0), (None, 2.0, 2.01, -0.01), (None, 5.0, 1.0, 4.0)],
)
def test_margin_to_the_nearer_limit(low, high, value, margin):
    rule = sizing.Rule("row", "sweep.pedestal_mV", low, high, None)
    assert rule.margin(value) == pytest.approx(margin)


# judging a run

WHERE = {"pedestal_spread_skew": ("skew=-1p", "skew=5p")}


def good_values(rules, corners=CORNERS, pedestal=1.0, spread=1.0, acquisition=2.0):
    """values.csv lines for every row at every corner, as signoff sim writes them."""
    found = []
    for rule in rules:
        level = {"sweep.pedestal_mV": pedestal, "sweep.pedestal_spread_mV": spread, "acquire.acq_ns": acquisition}[rule.figure]
        for corner in corners:
            for variant in WHERE.get(rule.name, ("",)):
                where = f"{corner} {variant}".strip()
                for _ in range(tgate.COUNTS[rule.figure]):
                    found.append(runs.Value(rule.name, where, level, "", "schematic"))
    return found


def replace(found, row, where, value, index=0):
    """Set the index-th value of a row at one place."""
    result, seen = [], 0
    for item in found:
        if item.row == row and item.where == where:
            if seen == index:
                item = dataclasses.replace(item, value=value)
            seen += 1
        result.append(item)
    return result


def judged_run(standin_rules, found, area=200.0):
    judged, area_rule = standin_rules
    return tgate.judge(found, judged, area_rule, area)


def test_good_run_is_feasible_and_scored_at_ss_cold(standin_rules):
    verdict = judged_run(standin_rules, good_values(standin_rules[0]))
    assert verdict.feasible
    assert verdict.objective == pytest.approx(3.0)
    assert {check.corner for check in verdict.target} == {"ss_cold"}


@pytest.mark.parametrize(
    "row, where, inside, outside",
    [
        ("pedestal", "tt", 3.99, 4.01),
        ("pedestal", "ff_hot", -3.99, -4.01),
        ("pedestal", "ss_cold", 3.99, 4.01),
        ("pedestal_spread", "ff_hot", 1.99, 2.01),
        ("acquisition", "tt", 4.99, 5.01),
        ("acquisition", "ff_hot", 4.99, 5.01),
        ("acquisition_held_corners", "ff_hot", 4.99, 5.01),
        ("pedestal_spread_skew", "ff_hot skew=-1p", 1.99, 2.01),
        ("pedestal_spread_skew", "ff_hot skew=5p", 1.99, 2.01),
    ],
)
def test_constraint_just_past_each_limit(standin_rules, row, where, inside, outside):
    found = good_values(standin_rules[0])
    assert judged_run(standin_rules, replace(found, row, where, inside)).feasible
    verdict = judged_run(standin_rules, replace(found, row, where, outside))
    assert not verdict.feasible
    assert verdict.tightest().key == f"{row}@{where.split()[0]}"
    assert verdict.violation > 0


def test_area_just_past_its_limit_is_infeasible(standin_rules):
    found = good_values(standin_rules[0])
    assert judged_run(standin_rules, found, area=399.9).feasible
    verdict = judged_run(standin_rules, found, area=400.1)
    assert not verdict.feasible and verdict.tightest().key == "area@layout"


@pytest.mark.parametrize(
    "row, where",
    [("pedestal_spread_skew", "ss_cold skew=5p"), ("acquisition_held_corners", "ss_cold"), ("pedestal_spread_skew", "tt skew=-1p")],
)
def test_rows_are_judged_only_at_their_corners(standin_rules, row, where):
    found = replace(good_values(standin_rules[0]), row, where, 99.0)
    assert judged_run(standin_rules, found).feasible


def test_equal_values_written_once_are_judged(standin_rules):
    # signoff writes one line where every input printed the same number
    found = [item for item in good_values(standin_rules[0]) if not (item.row == "acquisition" and item.where == "ss_cold")]
    found.append(runs.Value("acquisition", "ss_cold", 199.0, "ns", "schematic"))
    verdict = judged_run(standin_rules, found)
    assert verdict.objective == pytest.approx(5.0 - 199.0)
    assert sizing.worst(verdict.target).index == -1


def test_acquisition_at_ss_cold_is_the_objective_not_a_constraint(standin_rules):
    found = replace(good_values(standin_rules[0]), "acquisition", "ss_cold", 83.1, index=5)
    verdict = judged_run(standin_rules, found)
    assert verdict.feasible
    assert verdict.objective == pytest.approx(5.0 - 83.1)
    assert handmodel.INPUTS[sizing.worst(verdict.target).index] == 0.6


@pytest.mark.parametrize("order", [(4.5, 3.0), (3.0, 4.5)])
def test_worst_input_in_both_orders(standin_rules, order):
    found = good_values(standin_rules[0])
    found = replace(found, "pedestal", "tt", order[0], index=2)
    found = replace(found, "pedestal", "tt", order[1], index=7)
    check = [item for item in judged_run(standin_rules, found).constraints if item.key == "pedestal@tt"][0]
    assert check.value == 4.5 and check.index == (2 if order[0] == 4.5 else 7)


@pytest.mark.parametrize("order", [(2.5, 1.5), (1.5, 2.5)])
def test_worst_window_end_in_both_orders(standin_rules, order):
    found = good_values(standin_rules[0])
    found = replace(found, "pedestal_spread_skew", "ff_hot skew=-1p", order[0])
    found = replace(found, "pedestal_spread_skew", "ff_hot skew=5p", order[1])
    check = [item for item in judged_run(standin_rules, found).constraints if item.key == "pedestal_spread_skew@ff_hot"][0]
    assert check.value == 2.5
    assert check.where == ("ff_hot skew=-1p" if order[0] == 2.5 else "ff_hot skew=5p")


@pytest.mark.parametrize("order", [(30.0, 60.0), (60.0, 30.0)])
def test_worst_ss_cold_row_is_the_objective_in_both_orders(tmp_path, order):
    # two acquisition rows apply at ss_cold; the slower one sets the objective
    config = tmp_path / "config.toml"
    config.write_text(
        STANDIN.read_text().replace("tests/cases", str(CASES))
        + '\n[[spec]]\nname = "acquisition_ss_cold_only"\nfigure = "acquire.acq_ns"\nmax = 5.0\n'
        + 'reason = "test"\ncell = "sample_hold"\ncorners = ["ss_cold"]\n'
    )
    judged, area_rule = sizing.rules(config, tgate.COUNTS, tgate.AREA)
    found = good_values(judged)
    found = replace(found, "acquisition", "ss_cold", order[0])
    found = replace(found, "acquisition_ss_cold_only", "ss_cold", order[1])
    verdict = tgate.judge(found, judged, area_rule, 200.0)
    assert verdict.objective == pytest.approx(5.0 - 60.0)
    assert sizing.worst(verdict.target).row == ("acquisition" if order[0] == 60.0 else "acquisition_ss_cold_only")


@pytest.mark.parametrize(
    "change, message",
    [
        ("drop_corner", "row pedestal at ff_hot: 0 runs where 1 were expected"),
        ("drop_variant", "row pedestal_spread_skew at ff_hot: 1 runs where 2 were expected"),
        ("extra_value", "row acquisition at tt: 13 values, more than 12"),
        ("extra_spread", "row pedestal_spread at ss_cold: 2 values, more than 1"),
    ],
)
def test_missing_or_miscounted_values_fail(standin_rules, change, message):
    found = good_values(standin_rules[0])
    if change == "drop_corner":
        found = [item for item in found if not (item.row == "pedestal" and item.where == "ff_hot")]
    elif change == "drop_variant":
        found = [item for item in found if not (item.row == "pedestal_spread_skew" and item.where == "ff_hot skew=5p")]
    elif change == "extra_value":
        found.append(runs.Value("acquisition", "tt", 0.5, "ns", "schematic"))
    else:
        found.append(runs.Value("pedestal_spread", "ss_cold", 0.5, "mV", "schematic"))
    with pytest.raises(sizing.SizingError, match=message):
        judged_run(standin_rules, found)


# picking the chosen trial

def record(number, objective, violation=0.0, state="complete"):
    if state != "complete":
        return sizing.Record(number, state, dict(FIRST_CUT), error="run failed")
    target = sizing.Check("acquisition", "ss_cold", objective, 5.0, 5.0 - objective, "ss_cold", 5)
    margin = -4.0 * violation
    check = sizing.Check("pedestal", "tt", margin, 4.0, 4.0 - margin, "tt", 0)
    return sizing.Record(number, state, dict(FIRST_CUT), sizing.Verdict((check,), (target,)))


@pytest.mark.parametrize("order", [(-70.0, -40.0), (-40.0, -70.0)])
def test_best_feasible_trial_in_both_orders(order):
    records = [record(0, order[0]), record(1, order[1]), record(2, 10.0, violation=0.5)]
    chosen = sizing.choose(records)
    assert chosen.verdict.objective == -40.0 and chosen.number == (0 if order[0] == -40.0 else 1)


def test_equal_feasible_trials_give_the_lower_number():
    assert sizing.choose([record(3, -40.0), record(1, -40.0), record(2, -40.0)]).number == 1


@pytest.mark.parametrize("order", [(0.2, 0.9), (0.9, 0.2)])
def test_least_violation_when_no_trial_is_feasible(order):
    records = [record(0, -10.0, violation=order[0]), record(1, 4.0, violation=order[1])]
    chosen = sizing.choose(records)
    assert chosen.verdict.violation == pytest.approx(0.2)
    assert not chosen.feasible


def test_failed_trials_are_never_chosen():
    records = [record(0, 0.0, state="failed"), record(1, -90.0, violation=0.7)]
    assert sizing.choose(records).number == 1
    with pytest.raises(sizing.SizingError, match="no trial completed"):
        sizing.choose([record(0, 0.0, state="failed")])


def test_binding_counts_the_misses_of_better_trials():
    chosen = record(0, -70.0)
    records = [chosen, record(1, -40.0, violation=0.3), record(2, -20.0, violation=0.1), record(3, -80.0, violation=0.5)]
    assert sizing.binding(records, chosen) == [("pedestal@tt", 2)]


# one trial

@pytest.fixture
def study(base, tmp_path):
    return sizing.Study(base, tmp_path / "size", render=standin_cell, config=STANDIN, jobs=2, variant=tgate.VARIANT)


@pytest.mark.parametrize("case", [None, "sizing_values_garbled.csv", "sizing_values_short.csv"])
def test_bad_values_mark_the_trial_failed(study, monkeypatch, tmp_path, case):
    def simulated(config, benches, folder, **options):
        folder = Path(folder)
        (folder / "spec").mkdir(parents=True)
        if case:
            shutil.copy(CASES / case, folder / "spec" / "values.csv")
        return folder

    monkeypatch.setattr(runs, "simulate", simulated)
    result = study.trial(0, FIRST_CUT)
    assert result.state == "failed" and result.verdict is None
    assert json.loads((study.out / "trial_000" / "trial.json").read_text())["state"] == "failed"


def test_failed_run_marks_the_trial_failed(base, tmp_path):
    study = sizing.Study(base, tmp_path / "size", render=broken_cell, config=STANDIN, jobs=1, variant=tgate.VARIANT)
    result = study.trial(4, FIRST_CUT)
    assert result.state == "failed" and "exited with code" in result.error
    assert not result.feasible


def test_failed_trial_is_told_as_failed(study, monkeypatch):
    import optuna

    told = []

    def trial(number, fingers):
        if number == 1:
            return sizing.Record(number, "failed", fingers, error="run failed")
        return dataclasses.replace(record(number, -50.0), fingers=fingers)

    original = optuna.study.Study.tell

    def tell(self, trial, values=None, state=None, skip_if_finished=False):
        told.append((trial.number, values, state))
        return original(self, trial, values, state, skip_if_finished)

    monkeypatch.setattr(study, "trial", trial)
    monkeypatch.setattr(optuna.study.Study, "tell", tell)
    records = study.run(3, seed=1)
    assert [item.state for item in records] == ["complete", "failed", "complete"]
    assert told[1] == (1, None, optuna.trial.TrialState.FAIL)
    assert told[0][1] == -50.0
    assert sizing.choose(records).number == 0


# reduced study on the stand-in

@pytest.fixture(scope="module")
def reduced(tmp_path_factory):
    base = design.load(CASES / "design_first_cut.toml")
    studies = []
    for name in ("first", "rerun"):
        study = sizing.Study(base, tmp_path_factory.mktemp(name), render=standin_cell, config=STANDIN, jobs=2, variant=tgate.VARIANT)
        studies.append(study.run(8, seed=7))
    return studies


def test_reduced_study_starts_from_the_design_point(reduced):
    first, _ = reduced
    assert len(first) == 8
    assert first[0].fingers == FIRST_CUT
    assert all(item.state == "complete" for item in first)
    assert any(item.feasible for item in first) and not all(item.feasible for item in first)


def test_reduced_study_repeats_with_its_seed(reduced):
    first, rerun = reduced
    assert [item.fingers for item in first] == [item.fingers for item in rerun]
    chosen, again = sizing.choose(first), sizing.choose(rerun)
    assert chosen.number == again.number and chosen.fingers == again.fingers
    assert chosen.verdict.objective == pytest.approx(again.verdict.objective, abs=1e-9)


def test_chosen_point_writes_and_loads(reduced, base, tmp_path):
    chosen = sizing.choose(reduced[0])
    path = tmp_path / "sample_hold.toml"
    sizing.write_point(tgate.candidate(base, chosen.fingers), path, "test", tgate.VARIANT)
    assert path.read_text().startswith("# Generated by fujsampleprims.sizing")
    assert tgate.fingers_of(design.load(path)) == chosen.fingers


# hand model at the chosen point

def test_tau_comparison_fails_at_a_factor_of_two(base):
    params = handmodel.corner("tt", handmodel.TABLE, handmodel.LIMITS)
    hand = handmodel.evaluate(base, params, 0.4)
    noise = handmodel.BOLTZMANN * (params.temp + 273.15) / (hand.c_hold * 1e-15)
    found = {
        "cell": {"ron": {"ron_ohm": [hand.r_on] * 12}, "noise": {"sampled_noise_uV": [noise**0.5 * 1e6] * 12}},
        "no_dummies": {"track": {"pedestal_mV": [-10.0]}},
        "nmos_only": {"feedthrough": {"feedthrough_top_mV": [-10.0], "feedthrough_bottom_mV": [-10.0]}},
        "pmos_only": {"feedthrough": {"feedthrough_top_mV": [1.6], "feedthrough_bottom_mV": [1.6]}},
    }
    assert tgate.hand_comparisons(base, params, found)[0].ratio == pytest.approx(1.0, rel=1e-6)
    for scale in (2.0, 0.5, -1.0):
        found["cell"]["ron"]["ron_ohm"] = [hand.r_on * scale] * 12
        assert not tgate.hand_comparisons(base, params, found)[0].passed


@pytest.fixture(scope="module")
def chosen_at_tt(tmp_path_factory):
    point = design.load(CASES / "sizing_chosen.toml")
    params = handmodel.corner("tt", handmodel.TABLE, handmodel.LIMITS)
    found = handcheck.simulate(point, "tt", tmp_path_factory.mktemp("chosen_tt"))
    return {item.name: item for item in tgate.hand_comparisons(point, params, found)}


@pytest.mark.parametrize(
    "name", ["tau_0p40", "pedestal_no_dummies", "feedthrough_nmos", "feedthrough_pmos", "ktc_0p40"]
)
def test_hand_model_at_the_chosen_point(chosen_at_tt, name):
    item = chosen_at_tt[name]
    print(item.line())
    assert item.passed, item.line()


# bootstrapped variant

BOOT_ROWS = CASES / "sizing_boot_rows.toml"
BOOT_START = {"switch": 1.1, "dummy": 0.55, "boost": 8.5, "bottom_pass": 0.42, "hold": 10.6}
BOOT_WHERE = {
    "device_stress_high_supply": ("vdd=1.26",),
    "pedestal_spread_edges_clk100_ff_hot": ("edge_clk=100p edge_clkb=50p", "edge_clk=100p edge_clkb=150p"),
}


@pytest.fixture(scope="module")
def boot_base():
    return design.load_boot(CASES / "boot_good.toml")


@pytest.fixture(scope="module")
def upper_base():
    return design.load_boot(CASES / "boot_upper_dummy.toml")


@pytest.fixture(scope="module")
def boot_rules():
    return sizing.rules(BOOT_ROWS, boot.COUNTS, boot.AREA)


def boot_values(judged, pedestal=-2.0, spread=1.0, acquisition=2.5, stress=0.9):
    """values.csv lines for every row at the variant's corners; every margin is half its limit."""
    levels = {
        "sweep.pedestal_mV": pedestal, "sweep.pedestal_spread_mV": spread,
        "acquire.acq_ns": acquisition, "stress.stress_V": stress,
    }
    found = []
    for rule in judged:
        for corner in boot.CORNERS:
            for variant in BOOT_WHERE.get(rule.name, ("",)):
                where = f"{corner} {variant}".strip()
                for _ in range(boot.COUNTS[rule.figure]):
                    found.append(runs.Value(rule.name, where, levels[rule.figure], "", "schematic"))
    return found


def boot_judge(found, rules, area=200.0):
    """The verdict with an area check of the given estimate."""
    judged, area_rule = rules
    extra = (sizing.Check(area_rule.name, "estimate", area_rule.margin(area), area_rule.scale, area, "estimated footprint", -1),)
    return boot.judge(found, judged, extra=extra)


def test_boot_grids_hold_the_design_point_and_are_drawable(boot_base):
    assert boot.sizes_of(boot_base) == BOOT_START
    assert [grid.role for grid in boot.GRIDS] == list(BOOT_START)
    for grid in boot.GRIDS:
        values = grid.values()
        assert BOOT_START[grid.role] in values
        assert values[0] == grid.low and values[-1] == grid.high
        assert all(round(value / 0.005) * 0.005 == pytest.approx(value) for value in values)
    grids = {grid.role: grid for grid in boot.GRIDS}
    for role in ("switch", "dummy", "bottom_pass"):
        assert grids[role].low >= 0.42
    for role in ("boost", "hold"):
        assert 2.0 <= grids[role].low and grids[role].high <= 30.0


def test_boot_hold_grid_starts_at_200_fF_at_the_low_corner():
    low = boot.GRIDS[-1].low
    assert design.HoldCap(low, low).capacitance("low") >= design.HOLD_MIN_F
    below = round(low - 0.1, 6)
    assert design.HoldCap(below, below).capacitance("low") < design.HOLD_MIN_F


def test_boot_candidate_changes_only_its_sizes(boot_base):
    sizes = {"switch": 1.45, "dummy": 0.7, "boost": 10.25, "bottom_pass": 1.0, "hold": 12.3}
    point = boot.candidate(boot_base, sizes)
    assert (point.switch.w, point.switch.l, point.switch.nf) == (1.45, 0.15, 1)
    assert (point.dummy.w, point.dummy.l, point.dummy_drive) == (0.7, 0.15, "clkb")
    assert (point.bootstrap.boost.w, point.bootstrap.boost.l) == (10.25, 10.25)
    assert (point.hold.w, point.hold.l) == (12.3, 12.3)
    moved = point.bootstrap.devices["bottom_pass"]
    assert (moved.w, moved.l, moved.nf) == (1.0, 0.5, 1)
    kept = {role: fet for role, fet in point.bootstrap.devices.items() if role != "bottom_pass"}
    assert kept == {role: fet for role, fet in boot_base.bootstrap.devices.items() if role != "bottom_pass"}
    assert point.boost_ratio == boot_base.boost_ratio and point.upper_dummy is None
    assert boot.sizes_of(point) == sizes


@pytest.mark.parametrize(
    "change, message",
    [
        ({"switch": 1.12}, "off the 0.05 um grid"),
        ({"switch": 3.05}, "outside 0.8 to 3.0"),
        ({"dummy": 0.41}, "outside 0.42 to 1.5"),
        ({"dummy": 0.555}, "off the 0.01 um grid"),
        ({"boost": 16.25}, "outside 4.0 to 16.0"),
        ({"bottom_pass": 0.43}, "off the 0.02 um grid"),
        ({"hold": 10.5}, "outside 10.6 to 16.0"),
        ({"switch": 2.0, "boost": 4.5}, "under the stated ratio of 5"),
    ],
)
def test_boot_candidate_off_the_grid_or_under_the_ratio_fails(boot_base, change, message):
    with pytest.raises((sizing.SizingError, bootstrap.RatioError), match=message):
        boot.candidate(boot_base, BOOT_START | change)


@pytest.mark.parametrize("sizes", [{"switch": 1.1, "dummy": 0.55, "boost": 8.5}, BOOT_START | {"upper": 0.42}])
def test_boot_candidate_with_other_roles_than_the_grid_fails(boot_base, sizes):
    with pytest.raises(sizing.SizingError, match="where the grid has switch, dummy, boost, bottom_pass, hold"):
        boot.candidate(boot_base, sizes)


def test_boot_boost_just_past_the_ratio(boot_base):
    # at 2 um the switch gate needs a side of 4.75 um for five times its load at ff_cold
    boot.candidate(boot_base, BOOT_START | {"switch": 2.0, "dummy": 1.0, "boost": 4.75})
    with pytest.raises(bootstrap.RatioError, match="4.5 by 4.5 um gives .* at ff_cold, under the stated ratio of 5"):
        boot.candidate(boot_base, BOOT_START | {"switch": 2.0, "dummy": 1.0, "boost": 4.5})


def test_boot_rules_hold_the_stress_rows(boot_rules):
    names = {rule.name: rule for rule in boot_rules[0]}
    assert {"device_stress", "device_stress_high_supply", "acquisition", "pedestal", "pedestal_spread"} <= set(names)
    assert names["device_stress_high_supply"].high == 1.8
    assert names["pedestal_spread_edges_clk100_ff_hot"].variants == 2
    assert boot_rules[1].high == 400.0


def test_boot_rules_of_the_signoff_configuration():
    judged, area = sizing.rules(boot.CONFIG, boot.COUNTS, boot.AREA)
    names = {rule.name for rule in judged}
    assert {"device_stress", "device_stress_high_supply", "pedestal_skew", "acquisition_slow_edges_ss_cold"} <= names
    supply = {f"{kind}_{level}_supply" for kind in ("acquisition", "pedestal", "pedestal_spread") for level in ("low", "high")}
    assert supply <= names
    assert not any(name.startswith("sampled_noise") or "_mc" in name for name in names)
    assert area.name == "area" and area.high == 400.0


def test_boot_rows_without_a_stress_row_fail(tmp_path):
    config = tmp_path / "config.toml"
    config.write_text(STANDIN.read_text().replace("tests/cases", str(CASES)))
    with pytest.raises(sizing.SizingError, match="no row judges stress.stress_V"):
        sizing.rules(config, boot.COUNTS, boot.AREA)


def test_boot_good_run_is_feasible(boot_rules):
    verdict = boot_judge(boot_values(boot_rules[0]), boot_rules)
    assert verdict.feasible
    assert verdict.objective == pytest.approx(0.5)
    assert verdict.target == verdict.constraints
    assert {boot.family(check.row) for check in verdict.target} == {"acq", "pedestal", "spread", "stress", "area"}


@pytest.mark.parametrize(
    "row, where, inside, outside",
    [
        ("acquisition", "ss_hot", 4.99, 5.01),
        ("acquisition_held_corners", "tt", 4.99, 5.01),
        ("pedestal", "ff_hot", -3.99, -4.01),
        ("pedestal", "ff_cold", -3.99, -4.01),
        ("pedestal", "tt", 3.99, 4.01),
        ("pedestal", "ss_cold", -3.99, -4.01),
        ("pedestal_spread", "ff_hot", 1.99, 2.01),
        ("pedestal_spread_edges_clk100_ff_hot", "ff_hot edge_clk=100p edge_clkb=50p", 1.99, 2.01),
        ("pedestal_spread_edges_clk100_ff_hot", "ff_hot edge_clk=100p edge_clkb=150p", 1.99, 2.01),
        ("device_stress", "ss_cold", 1.79, 1.81),
        ("device_stress_high_supply", "ss_cold vdd=1.26", 1.79, 1.81),
    ],
)
def test_boot_constraint_just_past_each_limit(boot_rules, row, where, inside, outside):
    found = boot_values(boot_rules[0])
    assert boot_judge(replace(found, row, where, inside), boot_rules).feasible
    verdict = boot_judge(replace(found, row, where, outside), boot_rules)
    assert not verdict.feasible
    assert verdict.tightest().key == f"{row}@{where.split()[0]}"
    assert verdict.violation > 0


def test_boot_area_estimate_just_past_its_limit(boot_rules):
    found = boot_values(boot_rules[0])
    assert boot_judge(found, boot_rules, area=399.9).feasible
    verdict = boot_judge(found, boot_rules, area=400.1)
    assert not verdict.feasible and verdict.tightest().key == "area@estimate"


@pytest.mark.parametrize(
    "first, second",
    [
        (("pedestal", "ff_cold", -3.6), ("pedestal_spread", "ff_hot", 1.84)),
        (("pedestal_spread", "ff_hot", 1.76), ("pedestal", "ff_cold", -3.68)),
        (("device_stress_high_supply", "ss_cold vdd=1.26", 1.71), ("acquisition", "ss_hot", 4.8)),
        (("acquisition", "ss_hot", 4.6), ("device_stress_high_supply", "ss_cold vdd=1.26", 1.674)),
    ],
)
def test_boot_objective_is_the_least_relative_margin_in_both_orders(boot_rules, first, second):
    # -3.6 of 4 mV leaves 0.1 and 1.84 of 2 mV 0.08; 1.76 leaves 0.12 and -3.68 0.08;
    # 1.71 of 1.8 V leaves 0.05 and 4.8 of 5 ns 0.04; 4.6 leaves 0.08 and 1.674 0.07
    found = boot_values(boot_rules[0])
    for row, where, value in (first, second):
        found = replace(found, row, where, value, index=10 if row != "pedestal_spread" else 0)
    verdict = boot_judge(found, boot_rules)
    row, where, value = second
    assert verdict.feasible and verdict.tightest().key == f"{row}@{where.split()[0]}"
    assert verdict.objective == pytest.approx(verdict.tightest().relative)
    assert verdict.objective == pytest.approx({1.84: 0.08, -3.68: 0.08, 4.8: 0.04, 1.674: 0.07}[value])
    if row != "pedestal_spread":
        assert verdict.tightest().index == 10


@pytest.mark.parametrize("order", [(0.3, 0.1), (0.1, 0.3)])
def test_boot_best_feasible_trial_in_both_orders(boot_rules, order):
    records = []
    for number, margin in enumerate(order):
        found = replace(boot_values(boot_rules[0]), "pedestal", "ff_cold", -4.0 * (1 - margin))
        records.append(sizing.Record(number, "complete", dict(BOOT_START), boot_judge(found, boot_rules)))
    infeasible = replace(boot_values(boot_rules[0]), "device_stress", "tt", 1.85)
    records.append(sizing.Record(2, "complete", dict(BOOT_START), boot_judge(infeasible, boot_rules)))
    chosen = sizing.choose(records)
    assert chosen.verdict.objective == pytest.approx(0.3) and chosen.number == order.index(0.3)


@pytest.mark.parametrize(
    "change, message",
    [
        ("drop_supply", "row device_stress_high_supply at ss_cold: 0 runs where 1 were expected"),
        ("drop_corner", "row pedestal at ff_cold: 0 runs where 1 were expected"),
        ("drop_window_end", "row pedestal_spread_edges_clk100_ff_hot at ff_hot: 1 runs where 2 were expected"),
        ("extra_stress", "row device_stress at tt: 13 values, more than 12"),
    ],
)
def test_boot_missing_or_miscounted_values_fail(boot_rules, change, message):
    found = boot_values(boot_rules[0])
    if change == "drop_supply":
        found = [item for item in found if item.where != "ss_cold vdd=1.26"]
    elif change == "drop_corner":
        found = [item for item in found if not (item.row == "pedestal" and item.where == "ff_cold")]
    elif change == "drop_window_end":
        found = [item for item in found if item.where != "ff_hot edge_clk=100p edge_clkb=150p"]
    else:
        found.append(runs.Value("device_stress", "tt", 1.0, "V", "schematic"))
    with pytest.raises(sizing.SizingError, match=message):
        boot_judge(found, boot_rules)


def test_boot_row_of_unknown_kind_fails():
    with pytest.raises(sizing.SizingError, match="row droop: no kind of figure"):
        boot.family("droop")


# estimated layout

def test_boot_couplings_against_the_hand_estimate(boot_base):
    # gate: 0.02 fF of route plus 0.03 fF per um of switch edge, 0.053 fF at 1.1 um
    assert boot.couplings_fF(boot_base) == {"gate": 0.053, "top": 0.02, "bottom": 0.02, "control": 0.02}
    wide = boot.candidate(boot_base, BOOT_START | {"switch": 2.0})
    assert boot.couplings_fF(wide)["gate"] == pytest.approx(0.08)


def test_boot_trial_netlist_carries_the_couplings_and_the_cell_netlist_does_not(boot_base):
    trial = boot.render_trial(boot_base)
    assert trial.startswith(boot.TRIAL_NOTE + "\n")
    switch = trial[trial.index(".subckt sample_hold_boot_switch"):trial.index(".ends sample_hold_boot_switch")]
    lines = [line.split() for line in switch.splitlines() if line.startswith("ccouple_")]
    assert lines == [["ccouple_gate", "gate", "out", "0.053f"], ["ccouple_top", "top", "out", "0.02f"],
                     ["ccouple_bottom", "bottom", "out", "0.02f"], ["ccouple_control", "control", "out", "0.02f"]]
    cell = netlist.render_boot(boot_base)
    assert "ccouple" not in cell and cell.startswith("* Generated by fujsampleprims.netlist")
    assert trial.replace(boot.TRIAL_NOTE, "").count("\n") == cell.count("\n") + 5 + 1


def test_boot_trial_netlist_of_a_changed_template_fails(boot_base, monkeypatch):
    monkeypatch.setattr(netlist, "render_boot", lambda point: "* Generated by fujsampleprims.netlist\n.subckt x\n.ends x\n")
    with pytest.raises(sizing.SizingError, match="0 lines '.ends sample_hold_boot_switch'"):
        boot.render_trial(boot_base)


def test_boot_area_estimate_against_the_hand_value(boot_base):
    # hold 10.6 um and boost 8.5 um side by side: (10.6 + 8.5 + 1.34 + 3 x 0.14) by (10.6 + 2 x 0.14)
    assert boot.area_estimate_um2(boot_base) == pytest.approx(20.86 * 10.88)
    # the architecture's 15 um hold capacitor beside the boost capacitor: about 25 um by 15 um
    assert boot.area_estimate_um2(boot.candidate(boot_base, BOOT_START | {"hold": 15.0})) == pytest.approx(25.26 * 15.28)


def test_boot_area_check_just_past_its_limit(boot_base, boot_rules):
    area_rule = boot_rules[1]
    inside = boot.candidate(boot_base, BOOT_START | {"hold": 15.3})
    outside = boot.candidate(boot_base, BOOT_START | {"hold": 15.4})
    assert boot.area_check(inside, area_rule).margin > 0 > boot.area_check(outside, area_rule).margin


# the PMOS dummy on clkb

def test_upper_variant_sizes_and_candidate(upper_base):
    from fujsampleprims.sizing import boot_upper

    variant = boot_upper.VARIANT
    start = variant.sizes(upper_base)
    assert start == {"switch": 2.2, "dummy": 1.1, "boost": 8.5, "bottom_pass": 0.42, "hold": 15.0, "upper": 0.42}
    point = variant.candidate(upper_base, start | {"upper": 0.6, "switch": 2.5})
    assert (point.upper_dummy.w, point.upper_dummy.l, point.upper_dummy.kind) == (0.6, 0.35, "pfet_01v8_lvt")
    assert point.switch.w == 2.5
    with pytest.raises(sizing.SizingError, match="outside 0.42 to 1.5"):
        variant.candidate(upper_base, start | {"upper": 0.4})


def test_upper_variant_refuses_a_point_without_the_pmos(boot_base):
    from fujsampleprims.sizing import boot_upper

    with pytest.raises(sizing.SizingError, match="the point has no PMOS dummy"):
        boot_upper.VARIANT.sizes(boot_base)
    sizes = BOOT_START | {"upper": 0.42}
    with pytest.raises(sizing.SizingError, match="the starting point has no PMOS dummy"):
        boot_upper.VARIANT.candidate(boot_base, sizes | {"switch": 1.1})


def test_upper_point_writes_and_loads(upper_base, tmp_path):
    from fujsampleprims.sizing import boot_upper

    variant = boot_upper.VARIANT
    point = variant.candidate(upper_base, variant.sizes(upper_base) | {"upper": 0.55, "hold": 14.2})
    path = tmp_path / "sample_hold_boot.toml"
    sizing.write_point(point, path, "test", variant)
    text = path.read_text()
    assert text.startswith("# Generated by fujsampleprims.sizing (python -m fujsampleprims.sizing --variant boot_upper)")
    loaded = design.load_boot(path)
    assert variant.sizes(loaded) == variant.sizes(point) and loaded.upper_dummy == point.upper_dummy
    assert "xdp1 out clkb out vdd sky130_fd_pr__pfet_01v8_lvt w=0.55 l=0.35" in netlist.render_boot(loaded)


def test_boot_point_writes_and_loads(boot_base, tmp_path):
    sizes = {"switch": 1.3, "dummy": 0.48, "boost": 9.75, "bottom_pass": 0.6, "hold": 11.0}
    point = boot.candidate(boot_base, sizes)
    path = tmp_path / "sample_hold_boot.toml"
    sizing.write_point(point, path, "test", boot.VARIANT)
    assert path.read_text().startswith("# Generated by fujsampleprims.sizing (python -m fujsampleprims.sizing --variant boot)")
    loaded = design.load_boot(path)
    assert boot.sizes_of(loaded) == sizes and loaded.upper_dummy is None
    assert loaded.transistors() == point.transistors() and loaded.boost_ratio == 5.0


def test_boot_point_with_its_own_dummy_bootstrap_is_not_written(tmp_path):
    point = design.load_boot(CASES / "boot_dummy_bootstrap.toml")
    with pytest.raises(sizing.SizingError, match="only the plain dummy"):
        sizing.write_point(point, tmp_path / "sample_hold_boot.toml", "test", boot.VARIANT)
    assert not (tmp_path / "sample_hold_boot.toml").exists()


@pytest.fixture
def boot_study(boot_base, tmp_path):
    return sizing.Study(boot_base, tmp_path / "size_boot", config=BOOT_ROWS, jobs=1, variant=boot.VARIANT)


def test_boot_study_takes_the_variant_defaults(boot_study, base, tmp_path):
    assert boot_study.corners == boot.CORNERS and boot_study.render is boot.render_trial
    assert "ff_cold" in boot.CORNERS
    plain = sizing.Study(base, tmp_path / "size", variant=tgate.VARIANT)
    assert plain.corners == tgate.CORNERS and plain.config == tgate.CONFIG and plain.render is netlist.render


def test_boot_refused_candidate_runs_nothing(boot_study, monkeypatch):
    def simulated(*args, **options):
        raise AssertionError("a refused candidate must not run")

    monkeypatch.setattr(runs, "simulate", simulated)
    result = boot_study.trial(3, BOOT_START | {"switch": 2.0, "dummy": 1.0, "boost": 4.0})
    assert result.state == "failed" and "under the stated ratio of 5" in result.error


@pytest.mark.parametrize("case", ["sizing_values_garbled.csv", "sizing_values_short.csv"])
def test_boot_bad_values_mark_the_trial_failed(boot_study, monkeypatch, case):
    benches = []

    def simulated(config, names, folder, **options):
        benches.append(tuple(names))
        folder = Path(folder)
        (folder / "spec").mkdir(parents=True)
        shutil.copy(CASES / case, folder / "spec" / "values.csv")
        return folder

    monkeypatch.setattr(runs, "simulate", simulated)
    result = boot_study.trial(0, dict(BOOT_START))
    assert result.state == "failed" and result.verdict is None
    assert benches == [("acquire", "sweep", "stress")]
    assert (boot_study.out / "trial_000" / "sample_hold.spice").read_text().startswith(boot.TRIAL_NOTE)


# the estimated couplings against a hand figure

def spread_at_high_supply(tmp_path, name, text):
    cell = tmp_path / f"{name}.spice"
    cell.write_text(text)
    folder = runs.simulate(CASES / "boot_standin.toml", "sweep", tmp_path / name, corners="ff_hot",
                           defines={"standin": cell}, at={"vdd": 1.26})
    return runs.log_figures(folder, "sweep", "ff_hot vdd=1.26", {"pedestal_spread_mV": 1})["pedestal_spread_mV"][0]


def test_estimated_couplings_add_the_hand_spread(boot_base, tmp_path):
    # At the hold edge gate, top and bottom fall by vin plus a constant and control rises by vdd
    # minus vin, so over 0.2 V to 1.0 V each coupling C adds C times 0.8 V over the hold
    # capacitor to the spread: 0.113 fF x 0.8 V / 202.1 fF = 0.447 mV at the low-capacitance corner.
    added = spread_at_high_supply(tmp_path, "coupled", boot.render_trial(boot_base)) - spread_at_high_supply(
        tmp_path, "plain", netlist.render_boot(boot_base))
    hand = sum(boot.couplings_fF(boot_base).values()) * 0.8 / (boot_base.hold.capacitance("low") * 1e15) * 1e3
    assert hand == pytest.approx(0.447, abs=0.001)
    assert added == pytest.approx(hand, rel=0.1)
