import math
import shutil
from pathlib import Path

import pytest

from fujsampleprims import behaviour, design, handmodel, runs

CASES = Path(__file__).parent / "cases"
ROUND = CASES / "kit_params_round.toml"

# hold node of the round-number cases: tau 0.625 ns at 0.6 V, 0.025 ns elsewhere
C_HOLD = 250.0


def run_folders(tmp_path, **cases):
    """A run folder per bench, each with one run.log at tt, from tests/cases/behaviour_<case>_<bench>.txt."""
    folders = {}
    for bench in behaviour.BENCHES:
        folder = tmp_path / bench
        case = cases.get(bench, "good")
        if case is not None:
            place = folder / "spec" / bench / "tt"
            place.mkdir(parents=True)
            shutil.copy(CASES / f"behaviour_{case}_{bench}.txt", place / "run.log")
        folders[bench] = folder
    return folders


def good(tmp_path):
    return behaviour.figures(behaviour.read(run_folders(tmp_path), "tt"))


def samples(differences):
    return [behaviour.Sample(index, 600.0, 600.0, 600.0 + value) for index, value in enumerate(differences, 1)]


# model

def test_one_step_by_hand():
    # 600 mV from an empty node with tau 2.5 ns: 600 - 600 e^-2 + 0.625 = 600 - 81.2012 + 0.625
    assert behaviour.step(0.0, 600.0, 2.5, 0.625) == pytest.approx(519.4238, abs=1e-4)
    assert behaviour.step(440.0, 600.0, 0.01, -1.0) == pytest.approx(599.0, abs=1e-12)


@pytest.mark.parametrize("tau", [0.0, -1.0, math.nan])
def test_step_needs_a_positive_tau(tau):
    with pytest.raises(behaviour.BehaviourError, match="tau must be positive"):
        behaviour.step(0.0, 600.0, tau, 0.0)


def test_staircase_by_hand(tmp_path):
    # at 0.6 V tau is 2500 ohm times 250 fF, 0.625 ns, so e^-8 of the step is left: 159.5 mV from
    # below leaves -0.0535 mV, 160.9 mV from above +0.0540 mV; elsewhere nothing is left
    predicted = behaviour.predict(good(tmp_path), C_HOLD)
    expected = [280.3, 440.5, 600.646494, 760.9, 921.1, 760.9, 600.753976, 440.5]
    assert predicted == pytest.approx(expected, abs=1e-6)


def test_figures_follow_the_input_order(tmp_path):
    found = good(tmp_path)
    assert behaviour.at_input(found.pedestal_mV, 0.4) == 0.45
    assert behaviour.at_input(found.pedestal_mV, 0.44) == 0.5
    assert behaviour.at_input(found.ron_ohm, 0.6) == 2500
    assert found.initial_mV == 0
    assert found.level_mV == (280, 440, 600, 760, 920, 760, 600, 440)


def test_evaluate_by_hand(tmp_path):
    verdict = behaviour.evaluate(good(tmp_path), C_HOLD)
    assert (verdict.worst.index, verdict.worst.difference_mV) == (3, pytest.approx(0.146494, abs=1e-6))
    assert verdict.residual_mV == pytest.approx(0.053976, abs=1e-6)

    # wrong sign: 920 - 1.1 against 921.1; doubled tau: e^-4 of 160.9 mV, 2.947 mV, less 0.1 mV
    assert (verdict.wrong_sign.index, verdict.wrong_sign.difference_mV) == (5, pytest.approx(-2.2))
    assert (verdict.double_tau.index, verdict.double_tau.difference_mV) == (7, pytest.approx(2.846986, abs=1e-6))
    assert verdict.passed


def test_a_residual_beyond_the_budget_is_not_judged(tmp_path):
    # four times the hold node leaves e^-2 of the 0.6 V steps, about 21.6 mV
    with pytest.raises(behaviour.BehaviourError, match="more than the 0.15 mV"):
        behaviour.evaluate(good(tmp_path), 4 * C_HOLD)


def test_a_level_off_the_grid_fails(tmp_path):
    found = behaviour.figures(behaviour.read(run_folders(tmp_path, staircase="offgrid"), "tt"))
    with pytest.raises(behaviour.BehaviourError, match="input 0.5 V is not one of the sweep's inputs"):
        behaviour.predict(found, C_HOLD)


# tolerance and worst

def test_tolerance_is_the_sum_of_its_budget():
    assert behaviour.TOLERANCE_MV == pytest.approx(0.25)
    assert behaviour.TOLERANCE_MV == behaviour.RESIDUAL_MV + behaviour.SOLVER_MV


@pytest.mark.parametrize(
    "difference, passed",
    [(0.249, True), (0.251, False), (-0.249, True), (-0.251, False), (0.0, True), (math.nan, False), (math.inf, False)],
)
def test_tolerance_limits(difference, passed):
    assert samples([difference])[0].passed() is passed


@pytest.mark.parametrize("differences", [[0.1, -0.3, 0.2], [0.2, -0.3, 0.1]])
def test_worst_picks_the_greatest_magnitude_in_either_order(differences):
    picked = behaviour.worst(samples(differences))
    assert (picked.index, picked.difference_mV) == (2, pytest.approx(-0.3))


def test_worst_takes_the_first_of_equal_magnitudes():
    assert behaviour.worst(samples([0.1, 0.2, -0.2])).index == 2


def test_worst_of_nothing_or_of_no_number_fails():
    with pytest.raises(behaviour.BehaviourError, match="no samples"):
        behaviour.worst([])
    with pytest.raises(behaviour.BehaviourError, match="sample 2 has no finite difference"):
        behaviour.worst(samples([0.1, math.nan]))


def test_a_miss_of_either_wrong_model_is_needed(tmp_path):
    verdict = behaviour.evaluate(good(tmp_path), C_HOLD)
    near = behaviour.Verdict(verdict.samples, verdict.worst, verdict.wrong_sign, verdict.worst, verdict.residual_mV)
    assert not near.passed


# figure files

@pytest.mark.parametrize(
    "bench, case, message",
    [
        ("staircase", "missing", "staircase: figure held_mV was not printed"),
        ("staircase", "short", "staircase: figure held_mV was printed 7 times, not 8"),
        ("ron", "short", "ron: figure ron_ohm was printed 11 times, not 12"),
        ("staircase", "garbled", "held_mV has no readable number: 'held_mV = 6O0.5'"),
        ("staircase", "nan", "held_mV has no readable number: 'held_mV = nan'"),
        ("staircase", "overflow", "staircase: figure held_mV holds inf, not a number"),
        ("staircase", "empty", "holds no figure"),
        ("sweep", None, "no .*sweep/tt/run.log"),
    ],
)
def test_a_bad_figure_file_fails(tmp_path, bench, case, message):
    folders = run_folders(tmp_path, **{bench: case})
    with pytest.raises((runs.RunError, behaviour.BehaviourError), match=message):
        behaviour.figures(behaviour.read(folders, "tt"))


def test_a_bench_without_figures_fails(tmp_path):
    found = behaviour.read(run_folders(tmp_path), "tt")
    del found["sweep"]
    with pytest.raises(behaviour.BehaviourError, match="no figures of the sweep bench"):
        behaviour.figures(found)


# command

def command(tmp_path, monkeypatch, simulate):
    monkeypatch.setattr(behaviour, "simulate", simulate)
    point = str(CASES / "design_first_cut.toml")
    return behaviour.main([point, "--table", str(ROUND), "--out", str(tmp_path / "out")])


def test_command_prints_each_sample(tmp_path, capsys, monkeypatch):
    status = command(tmp_path, monkeypatch, lambda point, corner, folder: behaviour.read(run_folders(tmp_path), corner))
    out = capsys.readouterr().out
    assert out.count("  pass\n") == 8, out
    assert "worst +0.1" in out and "at sample 3" in out
    assert out.count("misses, caught") == 2
    assert status == 0


def test_command_fails_on_a_miss(tmp_path, capsys, monkeypatch):
    def shifted(point, corner, folder):
        found = behaviour.read(run_folders(tmp_path), corner)
        found["staircase"]["held_mV"][4] += 0.3
        return found

    status = command(tmp_path, monkeypatch, shifted)
    out = capsys.readouterr().out
    assert "at sample 5, tolerance 0.25 mV: FAIL" in out
    assert status == 1


def test_command_names_an_error(tmp_path, capsys, monkeypatch):
    def failed(point, corner, folder):
        raise runs.RunError("signoff sim staircase exited with code 1: ngspice stopped")

    status = command(tmp_path, monkeypatch, failed)
    assert status == 1
    assert "error: signoff sim staircase exited with code 1" in capsys.readouterr().err


# the staircase deck on an ideal RC

def test_staircase_deck_on_an_rc_follows_the_model(tmp_path):
    # 8 kohm onto 200 fF, closed between the clock's 0.6 V crossings, leaves e^-3.125 of each step
    folder = runs.simulate("tests/cases/behaviour_standin.toml", "staircase", tmp_path / "run", corners="tt")
    staircase = runs.log_figures(folder, "staircase", "tt")
    inputs = len(handmodel.INPUTS)
    found = behaviour.figures({
        "ron": {"ron_ohm": [8000.0] * inputs},
        "sweep": {"pedestal_mV": [0.0] * inputs},
        "staircase": staircase,
    })
    assert found.level_mV == (280, 440, 600, 760, 920, 760, 600, 440)
    assert found.held_mV[0] == pytest.approx(280 * (1 - math.exp(-3.125)), abs=0.05)

    picked = behaviour.worst(behaviour.compare(found, behaviour.predict(found, 200.0)))
    assert abs(picked.difference_mV) < 0.05, picked.line()


# against the transistor-level staircase

@pytest.fixture(scope="module")
def staircase_at_tt(tmp_path_factory):
    folder = tmp_path_factory.mktemp("behaviour_tt")
    point = design.load(CASES / "design_first_cut.toml")
    c_hold = handmodel.hold_capacitance(point, handmodel.corner("tt"))
    found = behaviour.figures(behaviour.simulate(point, "tt", folder))
    return found, c_hold


@pytest.fixture(scope="module")
def at_tt(staircase_at_tt):
    verdict = behaviour.evaluate(*staircase_at_tt)
    for sample in verdict.samples:
        print(sample.line())
    return verdict


def test_model_reproduces_the_staircase_at_tt(at_tt):
    assert at_tt.worst.passed(), at_tt.worst.line()
    assert abs(at_tt.residual_mV) <= behaviour.RESIDUAL_MV


def test_wrong_sign_pedestal_misses_at_tt(at_tt):
    assert not at_tt.wrong_sign.passed(), at_tt.wrong_sign.line()


def test_doubled_tau_misses_at_tt(at_tt):
    assert not at_tt.double_tau.passed(), at_tt.double_tau.line()


@pytest.mark.xfail(
    reason="listed miss (doc/behaviour_loop.rst): the modelled residual is smaller than the tolerance, "
    "so a tau that is too small is not caught",
    strict=False,
)
def test_halved_tau_misses_at_tt(staircase_at_tt):
    found, c_hold = staircase_at_tt
    halved = behaviour.worst(behaviour.compare(found, behaviour.predict(found, c_hold, tau_scale=0.5)))
    assert not halved.passed(), halved.line()
