"""The linearity reader on known records, and benches/linearity.sp on an RC stand-in."""

import math

import pytest

from conftest import CASES
from fujsampleprims import linearity, runs

CONFIG = "tests/cases/linearity_standin.toml"
# the stand-in's 5 kohm and 1 pF, and the deck's input and its read 1.95 ns after the hold edge
TAU = 5e-9
FREQUENCY = 31 / (64 * 40e-9)
DELAY = 1.95e-9


def analysed(name, harmonics=linearity.HARMONICS):
    record = linearity.read_file(CASES / name)
    return linearity.analyse(record.held, record.reference, record.cycles, harmonics)


def refused(name, words):
    with pytest.raises(linearity.LinearityError, match=words):
        analysed(name)


# known records
def test_third_harmonic_at_minus_60():
    found = analysed("linearity_third.txt")
    assert found.sfdr_dB == pytest.approx(60.0, abs=0.5)
    assert found.thd_dB == pytest.approx(-60.0, abs=0.5)
    assert found.harmonics_dBc[3] == pytest.approx(-60.0, abs=0.5)
    assert found.spur_harmonic == 3
    assert found.spur_bin == 29


def test_gain_and_phase_of_the_fundamental():
    found = analysed("linearity_third.txt")
    assert found.gain == pytest.approx(0.98, abs=1e-4)
    assert found.phase_deg == pytest.approx(-3.0, abs=0.01)


def test_second_harmonic_at_minus_45():
    found = analysed("linearity_second.txt")
    assert found.sfdr_dB == pytest.approx(45.0, abs=0.5)
    assert found.thd_dB == pytest.approx(-45.0, abs=0.5)
    assert found.spur_harmonic == 2
    assert found.harmonics_dBc[3] < -100


@pytest.mark.parametrize("name, largest, other", [
    ("linearity_third_above.txt", 3, 2),
    ("linearity_second_above.txt", 2, 3),
])
def test_largest_spur_in_both_orders(name, largest, other):
    found = analysed(name)
    assert found.spur_harmonic == largest
    assert found.sfdr_dB == pytest.approx(55.0, abs=0.5)
    assert found.harmonics_dBc[other] == pytest.approx(-70.0, abs=0.5)
    # THD sums both: 10 log10(10^-5.5 + 10^-7)
    assert found.thd_dB == pytest.approx(-54.86, abs=0.1)


def test_longer_record():
    found = analysed("linearity_long.txt")
    assert found.sfdr_dB == pytest.approx(60.0, abs=0.5)
    assert found.spur_bin == linearity.harmonic_bin(3, 63, 128) == 61


def test_clean_record_shows_the_print_floor():
    # six printed digits of a 0.4 V sine leave spurs about 127 dB down
    found = analysed("linearity_clean.txt")
    assert found.sfdr_dB > 110
    assert found.gain == pytest.approx(1.0, abs=1e-5)


def test_harmonic_bins_fold_into_the_first_zone():
    # 31 cycles in 64: 62 folds to 2, 93 to 29, 155 to 27
    assert [linearity.harmonic_bin(order, 31, 64) for order in (1, 2, 3, 5)] == [31, 2, 29, 27]


# records past a limit
def test_63_samples_refused():
    refused("linearity_short.txt", "63 samples, fewer than 64")


def test_fractional_cycle_count_refused():
    refused("linearity_fractional.txt", "not a whole number")


def test_input_not_at_the_stated_cycle_count_refused():
    refused("linearity_leaky.txt", "not a sine of 31 cycles")


@pytest.mark.parametrize("name, factor", [("linearity_even.txt", 2), ("linearity_common.txt", 5)])
def test_common_factor_refused(name, factor):
    refused(name, f"share the factor {factor}")


@pytest.mark.parametrize("cycles, harmonics, words", [
    (16, 3, "harmonic 3 .* falls on the fundamental"),
    (32, 2, "harmonic 2 .* falls on DC"),
    (31, 33, "harmonic 33 .* falls on harmonic 31"),
])
def test_bin_clash_refused(cycles, harmonics, words):
    with pytest.raises(linearity.LinearityError, match=words):
        linearity.harmonic_bins(cycles, 64, harmonics)


def test_clash_refused_by_the_reader():
    with pytest.raises(linearity.LinearityError, match="falls on harmonic"):
        analysed("linearity_third.txt", harmonics=33)


def test_nan_sample_refused():
    record = linearity.read_file(CASES / "linearity_third.txt")
    held = list(record.held)
    held[5] = math.nan
    with pytest.raises(linearity.LinearityError, match="not finite"):
        linearity.analyse(held, record.reference, record.cycles)


def test_records_of_unequal_length_refused():
    record = linearity.read_file(CASES / "linearity_long.txt")
    with pytest.raises(linearity.LinearityError, match="input record has 127"):
        linearity.analyse(record.held, record.reference[:-1], record.cycles)


def test_flat_record_refused():
    record = linearity.read_file(CASES / "linearity_clean.txt")
    with pytest.raises(linearity.LinearityError, match="no fundamental"):
        linearity.analyse([0.6] * 64, record.reference, record.cycles)


# missing and garbled input
@pytest.mark.parametrize("name, words", [
    ("linearity_garbled.txt", "held_mV has no readable number"),
    ("linearity_nan.txt", "held_mV has no readable number"),
    ("linearity_no_held.txt", "held_mV was not printed"),
    ("linearity_miscounted.txt", "held_mV was printed 63 times, not 64"),
    ("linearity_absent.txt", "no .*linearity_absent.txt"),
])
def test_bad_input_refused(name, words):
    with pytest.raises(linearity.LinearityError, match=words):
        linearity.read_file(CASES / name)


def test_command_fails_on_bad_input(capsys):
    assert linearity.main([str(CASES / "linearity_garbled.txt")]) == 1
    assert "error:" in capsys.readouterr().err


def test_post_without_run_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert linearity.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_command_prints_figures(capsys):
    assert linearity.main([str(CASES / "linearity_third.txt")]) == 0
    printed = capsys.readouterr().out
    assert "sfdr_dB = 59.99" in printed
    assert "input_MHz = 12.109375" in printed


# the deck on an RC stand-in, through signoff sim and the post step
@pytest.fixture(scope="module")
def standin(tmp_path_factory):
    folder = runs.simulate(CONFIG, "linearity", tmp_path_factory.mktemp("linearity") / "run", corners="tt")
    post = folder / "spec" / "linearity" / "tt" / "post.log"
    assert post.is_file(), f"no {post}"
    return linearity.figures.parse(post.read_text())


def test_standin_gain_by_hand(standin):
    turn = 2 * math.pi * FREQUENCY * TAU
    assert standin["gain"][0] == pytest.approx(1 / math.sqrt(1 + turn ** 2), abs=2e-4)


def test_standin_phase_by_hand(standin):
    # against the input at the hold edge, so the read 1.95 ns later adds its own angle
    turn = 2 * math.pi * FREQUENCY * TAU
    hand = -math.degrees(math.atan(turn)) + 360 * FREQUENCY * DELAY
    assert standin["phase_deg"][0] == pytest.approx(hand, abs=0.02)


def test_standin_has_only_the_print_floor(standin):
    assert standin["sfdr_dB"][0] > 110
    assert standin["input_MHz"][0] == pytest.approx(12.109375)


def test_standin_without_a_path_fails_the_run(tmp_path):
    # out never sees in, so the post step refuses the record and signoff sim fails the run
    with pytest.raises(runs.RunError, match="exited with code 1"):
        runs.simulate(CONFIG, "linearity", tmp_path / "run", corners="tt",
                      defines={"standin": CASES / "linearity_rc_open.spice"})
    assert "no fundamental" in (tmp_path / "run" / "spec" / "linearity" / "tt" / "post.log").read_text()
