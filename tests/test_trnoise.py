import math
import shutil
from pathlib import Path

import pytest

from fujsampleprims import design, runs, trnoise

CASES = Path(__file__).parent / "cases"


def logged(tmp_path, case, bench="trnoise"):
    """Figures of a case file, read back as signoff sim leaves them."""
    place = tmp_path / "spec" / bench / "tt"
    place.mkdir(parents=True)
    shutil.copy(CASES / f"{case}.txt", place / "run.log")
    return runs.log_figures(tmp_path, bench, "tt")


# sizing

def test_source_by_hand():
    # 120 uV over 3 nV/sqrt(Hz): 1.6 GHz of noise bandwidth, tau 0.15625 ns, a step of tau / 10
    source = trnoise.size(120.0, 3.0)
    assert source.bandwidth_GHz == pytest.approx(1.6)
    assert source.tau_ns == pytest.approx(0.15625)
    assert source.step_ps == pytest.approx(15.625)
    # one-sided density 2 NA^2 NT must give back 3 nV/sqrt(Hz)
    assert math.sqrt(2 * (source.amplitude_uV * 1e-6) ** 2 * source.step_ps * 1e-12) == pytest.approx(3e-9)
    assert source.amplitude_uV == pytest.approx(536.656, rel=1e-5)


def test_deck_settings_scale_the_amplitude_only():
    source = trnoise.size(120.0, 3.0)
    assert source.at() == {"na": "536.656u", "nt": "15.625p"}
    assert source.at(2.0) == {"na": "1073.31u", "nt": "15.625p"}


def test_source_of_a_one_pole_rc_by_hand():
    # 1 kohm onto 200 fF at 300 K: density sqrt(4kTR), total sqrt(kT/C), tau RC
    boltzmann = 1.380649e-23
    density = math.sqrt(4 * boltzmann * 300 * 1e3) * 1e9
    total = math.sqrt(boltzmann * 300 / 200e-15) * 1e6
    assert trnoise.size(total, density).tau_ns == pytest.approx(0.2)


@pytest.mark.parametrize("total, density", [(0.0, 3.0), (120.0, -1.0), (math.nan, 3.0), (120.0, math.inf)])
def test_source_needs_positive_figures(total, density):
    with pytest.raises(trnoise.NoiseError, match="must be a positive number"):
        trnoise.size(total, density)


def test_source_from_the_noise_bench_takes_the_reference_input(tmp_path):
    source = trnoise.from_noise(logged(tmp_path, "noise_good", "noise"))
    assert (source.total_uV, source.density_nV) == (120.0, 3.0)


def test_noise_bench_without_its_density_fails(tmp_path):
    with pytest.raises(trnoise.NoiseError, match="figure noise_density_nV was not printed"):
        trnoise.from_noise(logged(tmp_path, "noise_no_density", "noise"))


# statistics

def test_rms_about_the_mean_by_hand():
    assert trnoise.rms([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert trnoise.rms([-50.0, 150.0] * 100) == pytest.approx(100 * math.sqrt(200 / 199))


@pytest.mark.parametrize("values, message", [([5.0], "1 samples"), ([1.0, math.nan], "not a number")])
def test_rms_of_too_few_or_bad_samples_fails(values, message):
    with pytest.raises(trnoise.NoiseError, match=message):
        trnoise.rms(values)


def test_tolerances_from_the_count_of_samples():
    # four sigma: 200 samples give 5.0 % a sigma, 95 ns over tau 0.1714 ns give 3.0 %
    assert trnoise.held_tolerance(200) == pytest.approx(4 / math.sqrt(398))
    assert trnoise.track_tolerance(0.1714) == pytest.approx(4 * math.sqrt(0.1714 / 190))
    assert 0.19 < trnoise.held_tolerance(200) < 0.21


@pytest.mark.parametrize(
    "transient, passed",
    [(80.1, True), (79.9, False), (119.9, True), (120.1, False), (-100.0, False), (200.0, False)],
)
def test_comparison_limits(transient, passed):
    assert trnoise.Comparison("held", transient, 100.0, 0.2).passed is passed


def test_twice_the_density_fails_at_any_tolerance_that_the_counts_give():
    source = trnoise.size(119.2, 3.121)
    for tolerance in (trnoise.held_tolerance(trnoise.CYCLES), trnoise.track_tolerance(source.tau_ns)):
        assert not trnoise.Comparison("x", 2 * 119.2 * (1 - tolerance / 2), 119.2, tolerance).passed


def test_comparison_line_shows_both_values_and_ratio():
    line = trnoise.Comparison("held", 112.6, 119.2, 0.2).line()
    assert "112.6 uV" in line and "119.2 uV" in line and "ratio  0.945" in line and "pass" in line


# figure files

def test_compare_reads_the_trnoise_figures(tmp_path):
    source = trnoise.size(120.0, 3.0)
    track, held = trnoise.compare(source, logged(tmp_path, "trnoise_good"))
    assert track.transient_uV == 115.0
    assert held.transient_uV == pytest.approx(100 * math.sqrt(200 / 199))
    assert held.tolerance == pytest.approx(trnoise.held_tolerance(200))


@pytest.mark.parametrize(
    "case, message",
    [
        ("trnoise_short", "held_uV was printed 199 times, not 200"),
        ("trnoise_no_track", "figure track_rms_uV was not printed"),
        ("trnoise_nan", "held_uV has no readable number"),
        ("trnoise_garbled", "held_uV has no readable number"),
    ],
)
def test_a_bad_trnoise_file_fails(tmp_path, case, message):
    with pytest.raises((trnoise.NoiseError, runs.RunError), match=message):
        trnoise.compare(trnoise.size(120.0, 3.0), logged(tmp_path, case))


# against .noise at tt

@pytest.fixture(scope="module")
def at_tt(tmp_path_factory):
    point = design.load(CASES / "design_first_cut.toml")
    source, found = trnoise.simulate(point, tmp_path_factory.mktemp("trnoise"), scales=(1.0, 2.0))
    results = {scale: trnoise.compare(source, figures) for scale, figures in found.items()}
    for scale, items in results.items():
        for item in items:
            print(f"scale {scale:g}: {item.line()}")
    return source, results


def test_source_is_sized_well_under_tau(at_tt):
    source, _ = at_tt
    assert 0.1 < source.tau_ns < 0.3
    assert source.step_ps == pytest.approx(source.tau_ns * 1e3 / 10)


def test_trnoise_agrees_with_noise_at_tt(at_tt):
    for item in at_tt[1][1.0]:
        assert item.passed, item.line()


def test_twice_the_density_fails_at_tt(at_tt):
    for item in at_tt[1][2.0]:
        assert not item.passed, item.line()


# thermal equilibrium of the channel noise

def test_nyquist_ratio_of_a_resistor_is_one():
    density = math.sqrt(4 * trnoise.BOLTZMANN * 300.15 * 1e3) * 1e9
    assert trnoise.nyquist_ratio(density, 1e3, 27.0) == pytest.approx(1.0)
    assert trnoise.nyquist_ratio(density, 2e3, 27.0) == pytest.approx(0.5)
    assert trnoise.nyquist_ratio(density, 1e3, -40.0) == pytest.approx(300.15 / 233.15)


@pytest.mark.parametrize("density, ron", [(3.0, 0.0), (3.0, -5.0), (math.nan, 1e3), (3.0, math.inf)])
def test_nyquist_ratio_needs_readable_figures(density, ron):
    with pytest.raises(trnoise.NoiseError, match="must be finite"):
        trnoise.nyquist_ratio(density, ron, 27.0)


def test_equilibrium_fails_on_a_short_figure(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "simulate", lambda *args, **kwargs: tmp_path)
    printed = {"noise": {"sampled_noise_uV": [100.0] * 12, "noise_density_nV": [3.0] * 11}, "ron": {"ron_ohm": [500.0] * 12}}
    monkeypatch.setattr(runs, "log_figures", lambda folder, bench, where: printed[bench])
    point = design.load(CASES / "design_first_cut.toml")
    with pytest.raises(trnoise.NoiseError, match="tt: figure noise_density_nV was printed 11 times, not 12"):
        trnoise.equilibrium(point, ["tt"], tmp_path / "out")


def test_equilibrium_rows_by_hand(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "simulate", lambda *args, **kwargs: tmp_path)
    density = math.sqrt(4 * trnoise.BOLTZMANN * 300.15 * 500.0) * 1e9
    printed = {
        "noise": {"sampled_noise_uV": [100.0] * 12, "noise_density_nV": [density] * 11 + [1.0]},
        "ron": {"ron_ohm": [500.0] * 10 + [1000.0, 7.0]},
    }
    monkeypatch.setattr(runs, "log_figures", lambda folder, bench, where: printed[bench])
    rows = trnoise.equilibrium(design.load(CASES / "design_first_cut.toml"), ["tt"], tmp_path / "out")
    assert [row[1] for row in rows] == [0.2, 0.28, 0.36, 0.44, 0.52, 0.6, 0.68, 0.76, 0.84, 0.92, 1.0, 0.4]
    assert rows[0][5] == pytest.approx(1.0)
    assert rows[10][5] == pytest.approx(0.5)
    assert rows[11][2:5] == (100.0, 1.0, 7.0)
