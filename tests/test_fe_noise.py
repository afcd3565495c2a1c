"""The front end's noise deck, benches/fe_noise.sp, on stand-ins with an ideal follower."""

import math
import shutil

import pytest

from conftest import CASES, drawn_sampler, patched_deck
from fujsampleprims import bootnoise, design, handmodel, runs

CONFIG = "tests/cases/frontend_benches.toml"
FIGURES = ("track_noise_uV", "sense_noise_uV", "follower_gain", "reset_noise_uV", "sampled_noise_uV")
COUNTS = {name: 1 for name in FIGURES}
JUDGED = ("sampled_noise_uV", "sense_noise_uV", "follower_gain")
STANDINS = {"0k5": "frontend_standin_0k5.spice", "5k": "frontend_standin_5k.spice"}

# the stand-ins' E source and their bridge, four MIM units of 11 um by 11 um
GAIN = 0.85
BRIDGE_UNITS = 4
BRIDGE_UNIT = (11.0, 11.0)

NOISE_BAND = 0.05
GAIN_BAND = 0.01

# The deck echoes six significant figures, so each printed value is within 5e-6 of itself and a
# product or root sum of squares of two of them within 1.5e-5.
ROUNDING = 2e-5

# The kit's channel noise at V_DS = 0 is below 4kT R_on (doc/noise.rst), so the noise figures read
# low. With a 1 kohm resistor in place of the reset switch the deck gives 64.53 uV on sense, against
# 64.55 uV by hand. The totals sit at the edge of the 5 % band (0.944 and 0.951 at vbias 0.35 V,
# 0.941 and 0.948 at 0.45 V), so that case is a listed miss whichever side it lands on.
KIT_SHORTFALL = ("the kit's channel noise at V_DS = 0 is below 4kT R_on; at tt and vbias 0.35 V sense_noise_uV "
                 "is 59.75 uV against 64.55 uV by hand (0.926), and sampled_noise_uV is 115.59 uV (0.5 kohm, "
                 "0.944) and 116.44 uV (5 kohm, 0.951) against 122.44 uV")
# the noise deck's band of the bootstrapped cell, which allows for that shortfall
KIT_BAND = bootnoise.NOISE_BAND


def agrees(hand, simulated, band=NOISE_BAND):
    """True when simulated lies within band of hand, as a fraction of hand."""
    if not (hand > 0 and math.isfinite(hand) and math.isfinite(simulated)):
        return False
    return abs(simulated / hand - 1) <= band


def only(found, name):
    count = len(found.get(name, ()))
    if count != 1:
        raise runs.RunError(f"figure {name} was printed {count} times, not once")
    return found[name][0]


def capacitances(params):
    """(C_out, C_sense) in fF: the sampler's hold capacitor and the bridge, MIM alone."""
    hold = design.load_boot(CASES / "boot_drawn.toml").hold
    return params.mim(hold.w, hold.l), BRIDGE_UNITS * params.mim(*BRIDGE_UNIT)


def hand_noise_uV(gain, out_fF, sense_fF, temp_C):
    """kT/C on out, and the reset kT/C that sense freezes, through the follower's gain.

    The follower's output resistance and R_on are in series onto out, so together they give one
    kT/C of out. Left out: the junctions and overlaps of the devices on out and sense (about 1.6 %
    on out), the kit's channel noise below 4kT R_on, the boosted gate net's own noise, which the
    deck shorts, and the off reset switch's noise on sense in track.
    """
    return math.hypot(handmodel.ktc_uV(out_fF, temp_C), gain * handmodel.ktc_uV(sense_fF, temp_C))


def parts_add_up(found):
    """{part: passed}: the total against the root sum of squares of the track and reset parts, and
    the reset part against the follower's gain times the sense noise, each as printed."""
    track, sense, gain, reset, total = (only(found, name) for name in FIGURES)
    return {
        "sampled_noise_uV": agrees(math.hypot(track, reset), total, ROUNDING),
        "reset_noise_uV": agrees(gain * sense, reset, ROUNDING),
    }


def verdicts(found, params):
    """{figure: passed} of the deck's figures against their hand values at one corner."""
    out, sense = capacitances(params)
    total, reset, gain = (only(found, name) for name in JUDGED)
    return {
        "sampled_noise_uV": agrees(hand_noise_uV(GAIN, out, sense, params.temp), total),
        "sense_noise_uV": agrees(handmodel.ktc_uV(sense, params.temp), reset),
        "follower_gain": agrees(GAIN, gain, GAIN_BAND),
    }


@pytest.fixture(scope="module")
def tt():
    return handmodel.corner("tt")


@pytest.fixture(scope="module")
def sampler(tmp_path_factory):
    return drawn_sampler(tmp_path_factory.mktemp("sampler"))


def noise_run(folder, standin, sampler, config=CONFIG):
    defines = {"schematic": CASES / standin, "sampler": sampler}
    done = runs.simulate(config, "fe_noise", folder / "run", corners="tt", defines=defines)
    return runs.log_figures(done, "fe_noise", "tt", COUNTS)


@pytest.fixture(scope="module")
def standin_runs(tmp_path_factory, sampler):
    return {name: noise_run(tmp_path_factory.mktemp(f"standin_{name}"), standin, sampler)
            for name, standin in STANDINS.items()}


# the deck on the two stand-ins

def test_source_resistance_leaves_the_total(standin_runs):
    low, high = (only(standin_runs[name], "sampled_noise_uV") for name in STANDINS)
    assert agrees(high, low), (low, high)


@pytest.mark.xfail(strict=False, raises=AssertionError, reason=KIT_SHORTFALL)
@pytest.mark.parametrize("name", STANDINS)
def test_total_meets_the_hand_figure(standin_runs, tt, name):
    found = standin_runs[name]
    assert verdicts(found, tt)["sampled_noise_uV"], {figure: only(found, figure) for figure in FIGURES}


@pytest.mark.parametrize("name", STANDINS)
def test_parts_lie_in_the_kits_band(standin_runs, tt, name):
    """Each part against its kT/C within the band that the sampler's own noise check allows for
    the kit's channel noise (0.55 to 1.05 of kT/C)."""
    found = standin_runs[name]
    out, sense = capacitances(tt)
    least, greatest = KIT_BAND
    track = only(found, "track_noise_uV") / handmodel.ktc_uV(out, tt.temp)
    reset = only(found, "reset_noise_uV") / (GAIN * handmodel.ktc_uV(sense, tt.temp))
    assert least <= track <= greatest, track
    assert least <= reset <= greatest, reset


@pytest.mark.parametrize("name", STANDINS)
def test_follower_gain_is_the_sources(standin_runs, tt, name):
    assert verdicts(standin_runs[name], tt)["follower_gain"], only(standin_runs[name], "follower_gain")


@pytest.mark.xfail(strict=True, raises=AssertionError, reason=KIT_SHORTFALL)
@pytest.mark.parametrize("name", STANDINS)
def test_sense_noise_is_the_reset_ktc(standin_runs, tt, name):
    assert verdicts(standin_runs[name], tt)["sense_noise_uV"], only(standin_runs[name], "sense_noise_uV")


def test_follower_counted_twice_fails(tmp_path, sampler, tt):
    standin = STANDINS["5k"]
    config = patched_deck(tmp_path, "fe_noise.sp", "tests/faults/fe_noise_added_twice.patch", CONFIG,
                          cell=CASES / standin)
    found = noise_run(tmp_path, standin, sampler, config)
    assert not verdicts(found, tt)["sampled_noise_uV"]
    # the right deck reads below the hand figure, so the fault must fail it from above
    out, sense = capacitances(tt)
    assert only(found, "sampled_noise_uV") > (1 + NOISE_BAND) * hand_noise_uV(GAIN, out, sense, tt.temp)


@pytest.mark.parametrize("name", STANDINS)
def test_parts_add_up_in_the_deck(standin_runs, name):
    assert parts_add_up(standin_runs[name]) == {"sampled_noise_uV": True, "reset_noise_uV": True}, standin_runs[name]


def test_reset_part_left_out_fails(tmp_path, sampler):
    standin = STANDINS["5k"]
    config = patched_deck(tmp_path, "fe_noise.sp", "tests/faults/fe_noise_reset_zero.patch", CONFIG,
                          cell=CASES / standin)
    found = noise_run(tmp_path, standin, sampler, config)
    assert only(found, "reset_noise_uV") == 0.0
    # the total is then the track part alone, which its own sum still matches
    assert parts_add_up(found) == {"sampled_noise_uV": True, "reset_noise_uV": False}


# the comparisons on made-up figures and on logs kept in tests/cases

def test_hand_figure_by_hand():
    # kT/C of 200 fF is 143.95 uV and of 800 fF 71.97 uV, whose 0.85 is 61.18 uV
    assert hand_noise_uV(0.85, 200.0, 800.0, 27.0) == pytest.approx(math.hypot(143.95, 61.18), abs=0.02)
    assert hand_noise_uV(0.0, 200.0, 800.0, 27.0) == pytest.approx(143.95, abs=0.01)


@pytest.mark.parametrize("scale, passes", [(0.949, False), (0.951, True), (1.049, True), (1.051, False)])
def test_noise_band_edges(scale, passes):
    assert agrees(100.0, 100.0 * scale) is passes


@pytest.mark.parametrize("scale, passes", [(0.989, False), (0.991, True), (1.009, True), (1.011, False)])
def test_gain_band_edges(scale, passes):
    assert agrees(GAIN, GAIN * scale, GAIN_BAND) is passes


@pytest.mark.parametrize("hand, simulated", [(100.0, math.nan), (math.nan, 100.0), (0.0, 0.0), (100.0, math.inf)])
def test_no_number_fails(hand, simulated):
    assert not agrees(hand, simulated)


def case_figures(cases, name, tmp_path):
    """Figures of a run log kept in tests/cases, read from a run folder as signoff leaves it."""
    log = tmp_path / "run" / "spec" / "fe_noise" / "tt" / "run.log"
    log.parent.mkdir(parents=True)
    shutil.copy(cases / name, log)
    return runs.log_figures(tmp_path / "run", "fe_noise", "tt", COUNTS)


@pytest.mark.parametrize("scale, passes", [(0.949, False), (0.951, True), (1.049, True), (1.051, False)])
def test_case_band_edges(cases, tmp_path, tt, scale, passes):
    found = case_figures(cases, "fe_noise_good.txt", tmp_path)
    out, sense = capacitances(tt)
    found["sampled_noise_uV"] = [scale * hand_noise_uV(GAIN, out, sense, tt.temp)]
    found["sense_noise_uV"] = [scale * handmodel.ktc_uV(sense, tt.temp)]
    results = verdicts(found, tt)
    assert (results["sampled_noise_uV"], results["sense_noise_uV"], results["follower_gain"]) == (passes, passes, True)


@pytest.mark.parametrize("name", JUDGED)
def test_missing_figure_fails(cases, tmp_path, tt, name):
    found = case_figures(cases, "fe_noise_good.txt", tmp_path)
    del found[name]
    with pytest.raises(runs.RunError, match=f"figure {name} was printed 0 times"):
        verdicts(found, tt)


def test_log_without_the_total_fails(cases, tmp_path):
    with pytest.raises(runs.RunError, match="sampled_noise_uV"):
        case_figures(cases, "fe_noise_no_total.txt", tmp_path)


def test_garbled_log_fails(cases, tmp_path):
    with pytest.raises(runs.RunError, match="sense_noise_uV has no readable number"):
        case_figures(cases, "fe_noise_garbled.txt", tmp_path)


def test_parts_of_the_kept_log_add_up(cases, tmp_path):
    # hypot(104.743, 50.0352) is 116.0797 and 0.850121 times 58.8566 is 50.03527
    assert parts_add_up(case_figures(cases, "fe_noise_good.txt", tmp_path)) == {
        "sampled_noise_uV": True, "reset_noise_uV": True}


def made_up_parts():
    """Parts that add up exactly: 0.75 times 60 uV, and that with 100 uV in root sum of squares."""
    return {"track_noise_uV": [100.0], "sense_noise_uV": [60.0], "follower_gain": [0.75],
            "reset_noise_uV": [45.0], "sampled_noise_uV": [math.hypot(100.0, 45.0)]}


@pytest.mark.parametrize("part", ["sampled_noise_uV", "reset_noise_uV"])
@pytest.mark.parametrize("scale, passes", [(1 - 2.1e-5, False), (1 - 1.9e-5, True), (1 + 1.9e-5, True),
                                           (1 + 2.1e-5, False)])
def test_rounding_edges(part, scale, passes):
    found = made_up_parts()
    found[part] = [scale * found[part][0]]
    results = parts_add_up(found)
    assert results[part] is passes
    # a reset part 2e-5 off moves the root sum of squares by only a sixth of that
    assert all(passed for name, passed in results.items() if name != part)


@pytest.mark.parametrize("part", ["sampled_noise_uV", "reset_noise_uV"])
@pytest.mark.parametrize("value", [math.nan, math.inf])
def test_parts_that_are_no_number_fail(part, value):
    found = made_up_parts()
    found[part] = [value]
    assert parts_add_up(found)[part] is False


def test_missing_reset_part_fails(cases, tmp_path):
    found = case_figures(cases, "fe_noise_good.txt", tmp_path)
    del found["reset_noise_uV"]
    with pytest.raises(runs.RunError, match="figure reset_noise_uV was printed 0 times"):
        parts_add_up(found)
