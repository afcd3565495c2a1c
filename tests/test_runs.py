import shutil

import pytest

from fujsampleprims import runs


def run_folder(tmp_path, case):
    spec = tmp_path / "spec"
    spec.mkdir()
    shutil.copy(case, spec / "values.csv")
    return tmp_path


def log_folder(tmp_path, case, bench="sweep", place="tt_skew_5p"):
    folder = tmp_path / "spec" / bench / place
    folder.mkdir(parents=True)
    shutil.copy(case, folder / "run.log")
    return tmp_path


# values.csv

def test_values_keep_order_and_fields(cases, tmp_path):
    found = runs.values(run_folder(tmp_path, cases / "runs_values_good.csv"))
    assert runs.row(found, "pedestal") == [0.622661, -1.5, 2.25]
    assert runs.row(found, "pedestal", "tt") == [0.622661, -1.5]
    assert found[4] == runs.Value("acquisition", "ss_cold", 83.1, "ns", "extracted")


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no .*spec/values.csv"):
        runs.values(tmp_path)


@pytest.mark.parametrize("case, message", [
    ("text", "line 3: pedestal has no readable number: 'none'"),
    ("nan", "line 2: pedestal has no readable number: 'nan'"),
    ("empty", "line 2: pedestal has no readable number: ''"),
    ("short", "line 2: 4 fields, not 5"),
    ("header", "the first line is not row,where,value,unit,netlist"),
    ("blank", "the first line is not"),
])
def test_garbled_values_fail(cases, tmp_path, case, message):
    with pytest.raises(runs.RunError, match=message):
        runs.values(run_folder(tmp_path, cases / f"runs_values_{case}.csv"))


def test_missing_row_fails(cases, tmp_path):
    found = runs.values(run_folder(tmp_path, cases / "runs_values_good.csv"))
    with pytest.raises(runs.RunError, match="row sampled_noise has no value"):
        runs.row(found, "sampled_noise")
    with pytest.raises(runs.RunError, match="row pedestal has no value at ss_cold"):
        runs.row(found, "pedestal", "ss_cold")
    for pick in (runs.greatest, runs.least):
        with pytest.raises(runs.RunError, match="row droop has no value"):
            pick(found, "droop")


@pytest.mark.parametrize("case", ["good", "reversed"])
def test_extremes_in_either_order(cases, tmp_path, case):
    found = runs.values(run_folder(tmp_path, cases / f"runs_values_{case}.csv"))
    assert runs.greatest(found, "pedestal") == (2.25, "ff_hot")
    assert runs.least(found, "pedestal") == (-1.5, "tt")
    assert runs.greatest(found, "acquisition") == (83.1, "ss_cold")
    assert runs.least(found, "acquisition") == (4.35, "tt")


# run logs

def test_log_figures_of_a_swept_run(cases, tmp_path):
    folder = log_folder(tmp_path, cases / "bench_figures_good.txt")
    found = runs.log_figures(folder, "sweep", "tt skew=5p", {"pedestal_mV": 2, "pedestal_spread_mV": 1})
    assert found["pedestal_0p28_mV"] == [-1.23457e-05]


def test_missing_log_fails(cases, tmp_path):
    folder = log_folder(tmp_path, cases / "bench_figures_good.txt")
    with pytest.raises(runs.RunError, match="no .*spec/sweep/tt_skew_-1p/run.log"):
        runs.log_figures(folder, "sweep", "tt skew=-1p")


def test_log_missing_or_miscounted_figure_fails(cases, tmp_path):
    folder = log_folder(tmp_path, cases / "bench_figures_good.txt")
    with pytest.raises(runs.RunError, match="figure acq_ns was not printed"):
        runs.log_figures(folder, "sweep", "tt skew=5p", {"acq_ns": 12})
    with pytest.raises(runs.RunError, match="pedestal_mV was printed 2 times, not 12"):
        runs.log_figures(folder, "sweep", "tt skew=5p", {"pedestal_mV": 12})


@pytest.mark.parametrize("case", ["nan", "garbled"])
def test_log_with_garbled_figure_fails(cases, tmp_path, case):
    folder = log_folder(tmp_path, cases / f"bench_figures_{case}.txt")
    with pytest.raises(runs.RunError, match="acq_ns has no readable number"):
        runs.log_figures(folder, "sweep", "tt skew=5p")


def test_log_without_figures_fails(tmp_path):
    empty = tmp_path / "empty.log"
    empty.write_text("Circuit: * run at tt, 1.2 v, 27 c\nDoing analysis at TEMP = 27.000000 and TNOM = 27.000000\n")
    folder = log_folder(tmp_path, empty, "noise", "tt")
    with pytest.raises(runs.RunError, match="holds no figure"):
        runs.log_figures(folder, "noise", "tt")


# signoff sim

def test_missing_signoff_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runs.RunError, match="signoff is not on PATH"):
        runs.simulate("tests/cases/bench_standin.toml", "acquire", tmp_path / "run")


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(runs.RunError, match="signoff sim acquire exited with code"):
        runs.simulate("tests/cases/bench_standin.toml", "acquire", tmp_path / "run", corners="nocorner")


# exit code 1 of signoff sim: missed rows against failed runs

@pytest.mark.parametrize(
    "case, whole",
    [
        ("runs_sim_missed.txt", True),
        ("runs_sim_met_and_missed.txt", True),
        ("runs_sim_not_measured.txt", False),
        ("runs_sim_error.txt", False),
        ("runs_sim_missed_nan.txt", False),
        ("runs_sim_clean.txt", False),
    ],
)
def test_only_missed_rows_leave_a_run_whole(cases, case, whole):
    assert runs.only_missed((cases / case).read_text()) is whole


def test_a_missed_row_is_read_only_when_asked(tmp_path):
    # a 1 Mohm stand-in in the sign-off configuration misses the acquisition row at tt
    standin = {"schematic": "tests/cases/bench_rc_1meg.spice"}
    with pytest.raises(runs.RunError, match="exited with code 1"):
        runs.simulate("benches/studies.toml", "acquire", tmp_path / "strict", corners="tt", defines=standin)
    folder = runs.simulate(
        "benches/studies.toml", "acquire", tmp_path / "lenient", corners="tt", defines=standin, misses=True
    )
    assert "row acquisition, missed" in (folder / "sim.out").read_text()
    assert len(runs.log_figures(folder, "acquire", "tt")["acq_ns"]) == 12
