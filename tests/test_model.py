import math
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from fujsampleprims import behaviour, model, runs

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
ROUND = CASES / "model_round_sample_hold.toml"

CELL_CONFIGS = {"sample_hold": "benches/model_studies.toml", "sample_hold_boot": "benches/model_boot_studies.toml"}
MODELS = "benches/model_va.toml"
CORNERS = ("tt", "ff_hot")
FAULTS = ("model_pedestal_sign", "model_tau_doubled")
SOURCE_FAULT = "model_source_ignored"
CELL_BENCHES = {"sample_hold": ["model_staircase"], "sample_hold_boot": ["model_staircase", "model_follower"]}
FOLLOWER = model.FOLLOWER_BENCHES["sample_hold_boot"]

SHORT_HOLD_MISS = (
    "listed miss: at 100 MS/s (5 ns of hold) the bootstrapped model misses its cell by -0.49 mV at tt "
    "and -0.48 mV at ff_hot. The boost capacitor recharges only in part in 5 ns, and every sample after "
    "the first lands 0.39 mV to 0.50 mV less negative than the sweep's pedestal, which the model takes "
    "from a full boost; the model has no state for the boost's charge."
)


NO_EDGE_MISS = (
    "listed miss: the released cell's hold edge has no fit in the model's edge form (at tt and 1.0 V it moves "
    "-0.892 mV behind 700 ohm but only -0.019 mV with 100 fF on in, from 8.70 fC drawn), so "
    "data/model_sample_hold_boot.toml has no edge tables and the model holds as from an ideal source; its "
    "source bench has no fit to give back, and model_source_ignored.patch no draw to take away."
)


FOLLOWER_MISS = (
    "listed miss: without edge tables the bootstrapped model holds its ideal-source pedestal behind the "
    "front end's follower too, and misses the released cell there by +1.71 mV at tt and +2.58 mV at ff_hot "
    "(0.36 V, model less cell). " + NO_EDGE_MISS
)


# runs

def compiled(source, folder):
    """Each .va file in source compiled by OpenVAF into folder; {cell: library}."""
    folder.mkdir(parents=True, exist_ok=True)
    libraries = {}
    for path in sorted(Path(source).glob("*.va")):
        library = folder / f"{path.stem}.osdi"
        done = subprocess.run(["openvaf", str(path), "-o", str(library)], capture_output=True, text=True)
        assert done.returncode == 0 and library.is_file(), done.stdout + done.stderr
        libraries[path.stem] = library
    assert set(libraries) == set(model.SOURCES), f"{source} holds models of {sorted(libraries)}"
    return libraries


def run_models(folder, libraries, benches, corner, period=None):
    defines = {"tgate_model": libraries["sample_hold"], "boot_model": libraries["sample_hold_boot"]}
    at = {"model_corner": model.CORNERS.index(corner)}
    if period:
        at["period"] = period
    return runs.simulate(MODELS, benches, folder, corners=corner, defines=defines, at=at)


def comparison(cells, models, cell, corner):
    bench = model.STAIRCASE_BENCHES[cell]
    theirs = model.read_staircase(cells[cell], "model_staircase", corner)
    ours = model.read_staircase(models[corner], bench, model.model_place(models[corner], bench, corner))
    return model.compare(theirs, ours, corner)


def line(item):
    return (
        f"sample {item.index} at {item.level_mV:.0f} mV: cell {item.cell_mV:.3f}, model {item.model_mV:.3f},"
        f" {item.difference_mV:+.3f} mV"
    )


def behind_follower(cells, models, corner):
    theirs = model.read_follower(cells["sample_hold_boot"], "model_follower", corner)
    ours = model.read_follower(models[corner], FOLLOWER, model.model_place(models[corner], FOLLOWER, corner))
    return model.compare_follower(theirs, ours, corner)


def copy_with(patch_name, folder):
    """veriloga/ copied into folder with a planted bug, compiled; {cell: library}."""
    patch = ROOT / "tests" / "faults" / f"{patch_name}.patch"
    assert patch.read_text().lower().startswith("deliberate test bug"), patch
    shutil.copytree(ROOT / "veriloga", folder / "veriloga")
    done = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return compiled(folder / "veriloga", folder / "osdi")


@pytest.fixture(scope="module")
def cells(tmp_path_factory):
    """The staircase on both extracted cells at tt and ff_hot, and the bootstrapped cell behind the
    front end's follower, the two cells side by side."""
    folder = tmp_path_factory.mktemp("cells")

    def one(cell):
        return runs.simulate(CELL_CONFIGS[cell], CELL_BENCHES[cell], folder / cell, corners=CORNERS, schematic=False)

    with ThreadPoolExecutor(max_workers=2) as pool:
        return dict(zip(CELL_CONFIGS, pool.map(one, CELL_CONFIGS)))


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    libraries = compiled(ROOT / "veriloga", folder / "osdi")
    benches = {corner: [*model.STAIRCASE_BENCHES.values(), FOLLOWER] for corner in CORNERS}
    benches["tt"].append("model_source_boot")
    return libraries, {corner: run_models(folder / corner, libraries, benches[corner], corner) for corner in CORNERS}


@pytest.fixture(scope="module", params=FAULTS)
def faulty(request, tmp_path_factory):
    """Both models with a planted bug, run at tt."""
    copy = tmp_path_factory.mktemp(request.param)
    libraries = copy_with(request.param, copy)
    for path in (copy / "veriloga").glob("*.va"):
        original = (ROOT / "veriloga" / path.name).read_text()
        assert path.read_text() != original, f"{request.param}.patch left {path.name} as it was"
    return request.param, {"tt": run_models(copy / "tt", libraries, list(model.STAIRCASE_BENCHES.values()), "tt")}


# the models against the extracted cells

@pytest.mark.parametrize("corner", CORNERS)
def test_transmission_gate_model_agrees_with_its_cell(cells, nominal, corner):
    largest = model.worst(comparison(cells, nominal[1], "sample_hold", corner))
    assert largest.agrees(), line(largest)


@pytest.mark.parametrize("corner", CORNERS)
def test_bootstrapped_model_agrees_with_its_cell(cells, nominal, corner):
    largest = model.worst(comparison(cells, nominal[1], "sample_hold_boot", corner))
    assert largest.agrees(), line(largest)


@pytest.fixture(scope="module")
def short_hold(tmp_path_factory, nominal):
    """The bootstrapped staircase with a 10 ns period, below the cell's rated 12.5 ns, cell and model."""
    folder = tmp_path_factory.mktemp("short_hold")
    libraries = nominal[0]
    defines = {"tgate_model": libraries["sample_hold"], "boot_model": libraries["sample_hold_boot"]}
    bench = model.STAIRCASE_BENCHES["sample_hold_boot"]
    cell = runs.simulate(
        CELL_CONFIGS["sample_hold_boot"], "model_staircase", folder / "cell", corners=CORNERS, schematic=False,
        at={"period": "10n"},
    )
    models = {
        corner: runs.simulate(
            MODELS, bench, folder / corner, corners=corner, defines=defines,
            at={"model_corner": model.CORNERS.index(corner), "period": "10n"},
        )
        for corner in CORNERS
    }
    return cell, models


def only_place(folder, bench, corner):
    """The one run of the cell's bench at a corner, whatever --at named it after."""
    places = sorted(path.name for path in (Path(folder) / "spec" / bench).glob(f"{corner}_*"))
    assert len(places) == 1, f"{folder}: runs of {bench} at {corner}: {places}"
    return places[0]


@pytest.mark.xfail(reason=SHORT_HOLD_MISS, strict=False)
@pytest.mark.parametrize("corner", CORNERS)
def test_bootstrapped_model_at_a_short_hold_phase(short_hold, corner):
    cell_folder, models = short_hold
    bench = model.STAIRCASE_BENCHES["sample_hold_boot"]
    theirs = model.read_staircase(cell_folder, "model_staircase", only_place(cell_folder, "model_staircase", corner))
    ours = model.read_staircase(models[corner], bench, model.model_place(models[corner], bench, corner))
    largest = model.worst(model.compare(theirs, ours, corner))
    assert largest.agrees(), line(largest)


@pytest.mark.parametrize("cell", sorted(model.SOURCES))
def test_planted_model_bug_misses_the_cell(cells, faulty, cell):
    name, runs_at = faulty
    largest = model.worst(comparison(cells, runs_at, cell, "tt"))
    assert not largest.agrees(), f"{name}: {line(largest)}"


# the bootstrapped model behind the front end's follower

@pytest.mark.xfail(reason=FOLLOWER_MISS, strict=False)
@pytest.mark.parametrize("corner", CORNERS)
def test_bootstrapped_model_agrees_with_its_cell_behind_the_follower(cells, nominal, corner):
    largest = model.worst(behind_follower(cells, nominal[1], corner))
    assert largest.agrees(model.FOLLOWER_TOLERANCE_MV), line(largest)


@pytest.mark.xfail(reason=NO_EDGE_MISS, strict=False)
def test_bootstrapped_model_gives_its_fit_back(nominal):
    # The model's equations in ngspice against the fit's own integration of them, behind 700 ohm
    # with and without 100 fF; the two agreed within 0.042 mV at all five corners.
    tables = model.load_tables(ROOT / "data" / "model_sample_hold_boot.toml").corners["tt"]
    assert tables.has_edge, "the bootstrapped model has no edge tables"
    found = nominal[1]["tt"]
    run = runs.log_figures(found, "model_source_boot", model.model_place(found, "model_source_boot", "tt"))
    order = [model.INPUTS.index(vin) for vin in model.KNOTS]
    ohms, farads = run["source_ohm"][0], run["source_fF"][0]
    for load, name in ((0.0, "resistive_pedestal_mV"), (farads, "loaded_pedestal_mV")):
        expected = model.edge_shift(
            tables.ron_ohm, tables.hold_fF, tables.drawn_fC, tables.fall_ps, tables.off_at, ohms, load, model.KNOTS)
        simulated = [run[name][index] - run["pedestal_mV"][index] for index in order]
        assert simulated == pytest.approx(list(expected), abs=0.05), name


def sourceless(folder):
    """The bootstrapped model with model_source_ignored.patch, behind the follower at tt."""
    libraries = copy_with(SOURCE_FAULT, folder)
    changed = (folder / "veriloga" / "sample_hold_boot.va").read_text()
    assert changed != (ROOT / "veriloga" / "sample_hold_boot.va").read_text()
    return {"tt": run_models(folder / "tt", libraries, [FOLLOWER], "tt")}


@pytest.mark.xfail(reason=NO_EDGE_MISS, strict=False)
def test_planted_source_bug_misses_the_cell_behind_the_follower(cells, tmp_path):
    largest = model.worst(behind_follower(cells, sourceless(tmp_path), "tt"))
    assert not largest.agrees(model.FOLLOWER_TOLERANCE_MV), line(largest)


# the model against hand calculation, on round-number tables

@pytest.fixture(scope="module")
def round_model(tmp_path_factory):
    """The transmission gate's model on the round tables: the staircase at tt and ff_hot, droop at tt."""
    folder = tmp_path_factory.mktemp("round")
    (folder / "veriloga").mkdir()
    (folder / "veriloga" / "sample_hold.va").write_text(model.render_va(model.load_tables(ROUND), ROUND.name))
    shutil.copy(ROOT / "veriloga" / "sample_hold_boot.va", folder / "veriloga")
    libraries = compiled(folder / "veriloga", folder / "osdi")
    # 5 ns of hold, so that the leak moves out by less than the hand figures' tolerance between samples
    staircases = {
        corner: run_models(folder / corner, libraries, ["model_staircase"], corner, period="10n") for corner in CORNERS
    }
    defines = {"tgate_model": libraries["sample_hold"], "boot_model": libraries["sample_hold_boot"]}
    droop = runs.simulate(MODELS, "model_droop", folder / "droop", corners="tt", defines=defines)
    return staircases, droop


def by_hand(levels_mV, tau_ns, pedestal_mV):
    """Held values of the round model: the previous pedestal comes off as the switch turns on."""
    held, landed, expected = 0.0, pedestal_mV, []
    for level in levels_mV:
        held = behaviour.step(held - landed, level, tau_ns, pedestal_mV)
        expected.append(held)
    return expected


@pytest.mark.parametrize("corner, tau_ns, pedestal_mV", [("tt", 1.0, 1.0), ("ff_hot", 0.5, -0.5)])
def test_round_model_staircase_by_hand(round_model, corner, tau_ns, pedestal_mV):
    # at tt, 0.8 V up from 0.2 V leaves 800 mV e^-5, 5.4 mV, so half or twice tau misses by far
    found = round_model[0][corner]
    run = model.read_staircase(found, "model_staircase", model.model_place(found, "model_staircase", corner))
    assert run.model_corner == model.CORNERS.index(corner)
    expected = by_hand(run.level_mV, tau_ns, pedestal_mV)
    assert run.held_mV == pytest.approx(expected, abs=0.005)


def test_round_model_droop_by_hand(round_model):
    # The deck tracks for 5 ns from 0 V, so with tau 1 ns out starts at vin - (vin + 1 mV) e^-5 and
    # then gains the 1 mV pedestal. 25 nS on 250 fF for 99.85 ns, with the input at the far end
    # from 8.15 ns, takes 1 - e^-0.009985 of the drive: at 0.2 V, 0.800354 V of it is 7.952 mV.
    droop = round_model[1]
    found = runs.log_figures(droop, "model_droop", "tt", expect={"droop_mV": 12})["droop_mV"]
    assert found[0] == pytest.approx(7.952, rel=0.003)
    for vin, value in zip(model.INPUTS, found):
        start = vin - (vin + 1e-3) * math.exp(-5) + 1e-3
        drive = model.far_end(vin) - start
        assert value / 1e3 == pytest.approx(drive * (1 - math.exp(-0.009985)), rel=0.003), vin

    # and the generator's formula takes the table's leak back from that droop
    assert model.leak_nS(250.0, found[0], 0.2, 1.0) == pytest.approx(25.0, rel=0.003)


# tables from run folders

# The round edge of the folders below: every input draws 25 fC, and the gate falls by 0.4 in two
# lags of 100 ps before the switch is off. The noise case's R_on in KNOTS order and its mean
# capacitance go with it.
ROUND_EDGE = (25.0, 100.0, 0.4)
ROUND_RON = (700, 710, 720, 725, 730, 740, 750, 760, 770, 780, 790, 800)
ROUND_HOLD = 301.0


def source_log(change=None):
    """A model_source run log of the round edge behind 700 ohm and 100 fF, in the deck's input order."""
    shifts = model.edge_shift(ROUND_RON, ROUND_HOLD, *ROUND_EDGE, 700.0, [[0.0], [100.0]], [model.KNOTS])
    lines = ["source_ohm = 700", "source_fF = 100", "model_corner = 0"]
    for vin in model.INPUTS:
        index = model.KNOTS.index(vin)
        lines += [
            "pedestal_mV = -2",
            "drawn_fC = 25",
            f"resistive_pedestal_mV = {-2 + shifts[0][index]:.6g}",
            f"loaded_pedestal_mV = {-2 + shifts[1][index]:.6g}",
        ]
    text = "\n".join(lines) + "\n"
    return change(text) if change else text


def run_folders(tmp_path, cases=None, corners=model.CORNERS, source=None):
    """spec, droop and source folders of the bootstrapped cell with one run.log per bench and corner."""
    cases = {"sweep": "good", "noise": "good", "droop": "good", **(cases or {})}
    places = {"sweep": "spec", "noise": "spec", "droop": "droop"}
    for bench, case in cases.items():
        for corner in corners:
            place = tmp_path / places[bench] / "spec" / bench / corner
            place.mkdir(parents=True)
            shutil.copy(CASES / f"model_{case}_{bench}.txt", place / "run.log")
    for corner in corners:
        place = tmp_path / "source" / "spec" / "model_source" / corner
        place.mkdir(parents=True)
        (place / "run.log").write_text(source or source_log())
    return {"spec": tmp_path / "spec", "droop": tmp_path / "droop", "source": tmp_path / "source"}


@pytest.fixture(scope="module")
def round_tables(tmp_path_factory):
    return model.read_runs("sample_hold_boot", run_folders(tmp_path_factory.mktemp("round_runs")))


def test_leak_by_hand():
    # out starts at 0.3 V less 2 mV and droops 2 mV towards 1.0 V: midway it is 0.299 V, so
    # g = 300 fF 2 mV / (100 ns 0.701 V) = 8.5592 nS
    assert model.leak_nS(300.0, 2.0, 0.3, -2.0) == pytest.approx(8.5592, abs=1e-4)
    # from 0.6 V up the input moves to 0.2 V: 300 fF (-2 mV) / (100 ns (0.2 V - 0.6 V)) = 15 nS
    assert model.leak_nS(300.0, -2.0, 0.6, 1.0) == pytest.approx(15.0, abs=1e-9)
    assert model.far_end(0.52) == 1.0 and model.far_end(0.6) == 0.2


def test_tables_from_runs_by_hand(round_tables):
    tables = round_tables
    tt = tables.corners["tt"]
    assert tt.ron_ohm == (700, 710, 720, 725, 730, 740, 750, 760, 770, 780, 790, 800)
    assert tt.pedestal_mV[:5] == (-2.0, -2.1, -2.2, -2.25, -2.3)
    assert tt.hold_fF == pytest.approx(301.0)
    # at 0.2 V: 301 fF 1.6 mV / (100 ns (1.0 V - 0.2 V + 2.0 mV - 0.8 mV)) = 6.0110 nS
    assert tt.leak_nS[0] == pytest.approx(6.0110, abs=1e-4)
    assert set(tables.corners) == set(model.CORNERS)

    # the fit finds the round edge again from out's moves behind the source
    assert tt.drawn_fC == (25.0,) * len(model.KNOTS)
    assert tt.fall_ps == pytest.approx([100.0] * len(model.KNOTS), rel=2e-3)
    assert tt.off_at == pytest.approx([0.4] * len(model.KNOTS), abs=1e-3)


def test_tables_round_trip_through_the_data_file(round_tables, tmp_path):
    model.write_tables(round_tables, tmp_path / "tables.toml")
    assert (tmp_path / "tables.toml").read_text().startswith("# Generated by fujsampleprims.model")
    again = model.load_tables(tmp_path / "tables.toml")
    for corner in model.CORNERS:
        for name in ("ron_ohm", "pedestal_mV", "leak_nS", "drawn_fC", "fall_ps", "off_at"):
            written = getattr(round_tables.corners[corner], name)
            assert getattr(again.corners[corner], name) == pytest.approx(written, rel=1e-5)


def test_a_model_without_edge_tables_renders_as_before():
    # the transmission gate's tables have no edge, and its committed model has none
    tables = model.load_tables(ROOT / "data" / "model_sample_hold.toml")
    assert not any(table.has_edge for table in tables.corners.values())
    rendered = model.render_va(tables, "data/model_sample_hold.toml")
    assert rendered == (ROOT / "veriloga" / "sample_hold.va").read_text()
    assert "drawn" not in rendered


def edited(round_tables, tmp_path, old, new, count=1):
    model.write_tables(round_tables, tmp_path / "tables.toml")
    text = (tmp_path / "tables.toml").read_text()
    assert old in text
    (tmp_path / "edited.toml").write_text(text.replace(old, new, count))
    return tmp_path / "edited.toml"


@pytest.mark.parametrize(
    "old, new, message",
    [
        ("off_at = [", "off_at = [1.0, ", "off_at must lie between 0 and 1"),
        ("off_at = [", "off_at = [0.0, ", "off_at must lie between 0 and 1"),
        ("fall_ps = [", "fall_ps = [0.0, ", "fall_ps must be positive"),
        ("fall_ps = [", "fall_ps = [-1.0, ", "fall_ps must be positive"),
        ("drawn_fC = [", "drawn_fC = [nan, ", "nan is not a number"),
        ("off_at = [", "unused = [", "drawn_fC, fall_ps without off_at"),
    ],
)
def test_bad_edge_tables_fail(round_tables, tmp_path, old, new, message):
    # each edit drops the list's last value, so that only the named fault is left
    path = edited(round_tables, tmp_path, old, new)
    text = path.read_text()
    start = text.index(new) + len(new)
    end = text.index("]", start)
    if new.endswith(", "):
        values = text[start:end].split(", ")
        path.write_text(text[:start] + ", ".join(values[:-1]) + text[end:])
    with pytest.raises(model.ModelError, match=message):
        model.load_tables(path)


def test_edge_tables_at_some_corners_only_fail(round_tables, tmp_path):
    model.write_tables(round_tables, tmp_path / "tables.toml")
    lines = (tmp_path / "tables.toml").read_text().splitlines()
    last = max(number for number, line in enumerate(lines) if line.startswith("off_at"))
    kept = [line for number, line in enumerate(lines) if number < last - 2 or number > last]
    (tmp_path / "edited.toml").write_text("\n".join(kept) + "\n")
    with pytest.raises(model.ModelError, match="edge tables at some corners only"):
        model.load_tables(tmp_path / "edited.toml")


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda text: text.replace("source_ohm = 700\n", ""), "source_ohm was not printed"),
        (lambda text: text.replace("source_fF = 100\n", "source_fF = 100\n" * 2), "printed 2 times, not 1"),
        (lambda text: text.replace("source_ohm = 700", "source_ohm = -700"), "not one to fit to"),
        (lambda text: text.replace("source_fF = 100", "source_fF = 0"), "not one to fit to"),
        (lambda text: text.replace("drawn_fC = 25", "drawn_fC = 2S", 1), "no readable number"),
        (lambda text: text.replace("loaded_pedestal_mV", "loaded_mV", 1), "printed 11 times, not 12"),
    ],
)
def test_bad_source_runs_fail(tmp_path, change, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_runs("sample_hold_boot", run_folders(tmp_path, source=source_log(change)))


def test_a_missing_source_folder_fails(tmp_path):
    folders = run_folders(tmp_path)
    del folders["source"]
    with pytest.raises(model.ModelError, match="no source run folder"):
        model.read_runs("sample_hold_boot", folders)


@pytest.mark.parametrize(
    "cases, message",
    [
        ({"droop": "short"}, "printed 11 times, not 12"),
        ({"sweep": "garbled"}, "no readable number"),
        ({"noise": "overflow"}, "is not a number"),
        ({"noise": "negative"}, "is not positive"),
    ],
)
def test_bad_run_figures_fail(tmp_path, cases, message):
    with pytest.raises(model.ModelError, match=message):
        model.read_runs("sample_hold_boot", run_folders(tmp_path, cases))


def test_a_missing_corner_fails(tmp_path):
    folders = run_folders(tmp_path)
    (folders["droop"] / "spec" / "droop" / "ff_hot" / "run.log").unlink()
    with pytest.raises(model.ModelError, match="droop.droop_mV at ff_hot: no .*run.log"):
        model.read_runs("sample_hold_boot", folders)


def test_a_missing_run_folder_fails(tmp_path):
    folders = run_folders(tmp_path)
    del folders["droop"]
    with pytest.raises(model.ModelError, match="no droop run folder"):
        model.read_runs("sample_hold_boot", folders)


@pytest.mark.parametrize(
    "case, message",
    [
        ("short", "11 values, not 12"),
        ("text", "'4000' is not a number"),
        ("zero", "ron_ohm must be positive"),
        ("nan", "nan is not a number"),
        ("missing_corner", "no tables at ff_hot"),
        ("garbled", "not valid TOML"),
    ],
)
def test_bad_data_files_fail(case, message):
    with pytest.raises(model.ModelError, match=message):
        model.load_tables(CASES / f"model_table_{case}.toml")


def test_a_missing_data_file_fails(tmp_path):
    with pytest.raises(model.ModelError, match="cannot read"):
        model.load_tables(tmp_path / "none.toml")


# the hold edge by hand

# A switch of 10 uohm keeps in and out together until it is nearly off. With 1 ohm they part
# while it fades, and out moves 9 % less than the figure by hand.
FLAT_RON = (1e-5,) * len(model.KNOTS)


@pytest.mark.parametrize("off", [0.25, 0.5])
def test_edge_shift_with_no_source_by_hand(off):
    # No source: in and out share what is drawn while the switch is on, which is the charge drawn
    # times off, so out moves by -20 fC off / (100 fF + 300 fF), -12.5 mV or -25 mV.
    found = model.edge_shift(FLAT_RON, 300.0, 20.0, 100.0, off, 1e12, 100.0, 0.5)
    assert found == pytest.approx(-20.0 * off / 400.0 * 1e3, rel=5e-3)


def test_edge_shift_from_an_ideal_source_is_nothing():
    # 1 mohm against 740 ohm of switch passes about 1e-6 of the 33 mV that 10 fC would move out by
    assert model.edge_shift(ROUND_RON, ROUND_HOLD, 25.0, 100.0, 0.4, 1e-3, 0.0, 0.5) == pytest.approx(0.0, abs=1e-4)
    assert model.edge_shift(ROUND_RON, ROUND_HOLD, 0.0, 100.0, 0.4, 700.0, 100.0, 0.5) == 0.0


def test_edge_shift_grows_with_the_source():
    found = model.edge_shift(ROUND_RON, ROUND_HOLD, 25.0, 100.0, 0.4, [200.0, 700.0, 2000.0], 0.0, 0.5)
    assert found[0] < 0 and found[1] < found[0] and found[2] < found[1]
    assert model.edge_shift(ROUND_RON, ROUND_HOLD, 25.0, 100.0, 0.4, 700.0, 100.0, 0.5) > found[1]


def test_fit_gives_back_an_edge_that_differs_by_input():
    levels = np.asarray(model.KNOTS)
    drawn, fall, off = 15.0 + 10.0 * levels, 150.0 - 60.0 * levels, 0.6 - 0.3 * levels
    resistive, loaded = model.edge_shift(ROUND_RON, ROUND_HOLD, drawn, fall, off, 700.0, [[0.0], [100.0]], [levels])
    found = model.fit_edge(ROUND_RON, ROUND_HOLD, drawn, resistive, loaded, 700.0, 100.0, "by hand")
    assert found[0] == pytest.approx(list(fall), rel=2e-3)
    assert found[1] == pytest.approx(list(off), abs=1e-3)


@pytest.mark.parametrize(
    "resistive, loaded, message",
    [
        # out moving up behind the source while charge is drawn from in
        (+1.0, +0.5, "no fall time"),
        # more with capacitance on in than without
        (-5.0, -6.0, "no fall time"),
        (math.nan, -3.0, "no fall time"),
    ],
)
def test_fit_fails_where_no_edge_gives_the_figures(resistive, loaded, message):
    count = len(model.KNOTS)
    with pytest.raises(model.ModelError, match=message):
        model.fit_edge(ROUND_RON, ROUND_HOLD, [25.0] * count, [resistive] * count, [loaded] * count, 700.0, 100.0, "x")


# comparison

def staircase(held, corner=0, levels=None):
    levels = levels or [600.0] * len(held)
    return model.Staircase(corner, tuple(levels), tuple(held))


@pytest.mark.parametrize("difference, agrees", [(0.2999, True), (0.3001, False), (-0.2999, True), (-0.3001, False)])
def test_tolerance_edges(difference, agrees):
    assert model.Difference(1, 600.0, 600.0, 600.0 + difference).agrees() is agrees


def test_nan_never_agrees():
    assert not model.Difference(1, 600.0, 600.0, math.nan).agrees()


@pytest.mark.parametrize("differences, index", [([0.1, -0.4, 0.2], 2), ([-0.1, 0.2, 0.4], 3), ([0.4, -0.4], 1)])
def test_worst_picks_the_largest_magnitude(differences, index):
    cell = staircase([600.0] * len(differences))
    ours = staircase([600.0 + value for value in differences])
    assert model.worst(model.compare(cell, ours, "tt")).index == index


def test_worst_of_nothing_fails():
    with pytest.raises(model.ModelError, match="no samples"):
        model.worst([])


def test_a_model_run_at_another_corner_fails():
    with pytest.raises(model.ModelError, match="model_corner 0, not 4"):
        model.compare(staircase([600.0]), staircase([600.0], corner=0), "ff_hot")


def test_unequal_levels_fail():
    with pytest.raises(model.ModelError, match="sample 2"):
        model.compare(staircase([600.0, 600.0]), staircase([600.0, 600.0], levels=[600.0, 680.0]), "tt")


def good_figures():
    return {"model_corner": [0.0], "level_mV": [600.0] * model.SAMPLES, "held_mV": [601.0] * model.SAMPLES}


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda found: found.pop("held_mV"), "held_mV was not printed"),
        (lambda found: found["level_mV"].pop(), "printed 13 times, not 14"),
        (lambda found: found["held_mV"].__setitem__(3, math.inf), "not a number"),
        (lambda found: found.__setitem__("model_corner", [0.5]), "not a whole number"),
    ],
)
def test_bad_staircase_figures_fail(change, message):
    found = good_figures()
    change(found)
    with pytest.raises(model.ModelError, match=message):
        model.staircase(found)


def test_a_garbled_staircase_log_fails(tmp_path):
    place = tmp_path / "spec" / "model_staircase" / "tt"
    place.mkdir(parents=True)
    shutil.copy(CASES / "model_staircase_garbled.txt", place / "run.log")
    with pytest.raises(model.ModelError, match="no readable number"):
        model.read_staircase(tmp_path, "model_staircase", "tt")


def follower_run(pedestals, corner=0, levels=(360.0, 520.0, 680.0)):
    return model.Follower(corner, tuple(levels), tuple(pedestals))


@pytest.mark.parametrize("difference, agrees", [(0.4999, True), (0.5001, False), (-0.4999, True), (-0.5001, False)])
def test_follower_tolerance_edges(difference, agrees):
    cell = follower_run([-8.0, -7.5, -6.5])
    ours = follower_run([-8.0, -7.5 + difference, -6.5])
    largest = model.worst(model.compare_follower(cell, ours, "tt"))
    assert largest.index == 2
    assert largest.agrees(model.FOLLOWER_TOLERANCE_MV) is agrees


@pytest.mark.parametrize("differences, index", [([0.1, -0.3, 0.2], 2), ([0.2, -0.1, 0.3], 3), ([-0.3, 0.1, 0.2], 1)])
def test_follower_worst_picks_the_largest_magnitude(differences, index):
    cell = follower_run([-8.0, -7.5, -6.5])
    ours = follower_run([value + change for value, change in zip(cell.pedestal_mV, differences)])
    assert model.worst(model.compare_follower(cell, ours, "tt")).index == index


@pytest.mark.parametrize("shift, fails", [(0.09, False), (-0.09, False), (0.11, True), (-0.11, True)])
def test_follower_levels_must_agree(shift, fails):
    cell = follower_run([-8.0, -7.5, -6.5])
    ours = follower_run([-8.0, -7.5, -6.5], levels=(360.0, 520.0 + shift, 680.0))
    if fails:
        with pytest.raises(model.ModelError, match="sample 2"):
            model.compare_follower(cell, ours, "tt")
    else:
        model.compare_follower(cell, ours, "tt")


def test_a_follower_run_at_another_corner_fails():
    with pytest.raises(model.ModelError, match="model_corner 0, not 4"):
        model.compare_follower(follower_run([-8.0] * 3), follower_run([-8.0] * 3), "ff_hot")


def good_follower():
    return {"model_corner": [0.0], "level_mV": [360.0, 520.0, 680.0], "pedestal_mV": [-8.0, -7.5, -6.5]}


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda found: found.pop("pedestal_mV"), "pedestal_mV was not printed"),
        (lambda found: found["level_mV"].pop(), "printed 2 times, not 3"),
        (lambda found: found["pedestal_mV"].__setitem__(1, math.nan), "not a number"),
        (lambda found: found.__setitem__("model_corner", [4.5]), "not a whole number"),
    ],
)
def test_bad_follower_figures_fail(change, message):
    found = good_follower()
    change(found)
    with pytest.raises(model.ModelError, match=message):
        model.follower(found)


def test_a_garbled_follower_log_fails(tmp_path):
    place = tmp_path / "spec" / "model_follower" / "tt"
    place.mkdir(parents=True)
    (place / "run.log").write_text("model_corner = 0\nlevel_mV = 360\npedestal_mV = -8.O\n")
    with pytest.raises(model.ModelError, match="no readable number"):
        model.read_follower(tmp_path, "model_follower", "tt")


def test_a_missing_follower_log_fails(tmp_path):
    with pytest.raises(model.ModelError, match="no .*run.log"):
        model.read_follower(tmp_path, "model_follower", "tt")


def test_a_model_run_must_be_found_once(tmp_path):
    with pytest.raises(model.ModelError, match="0 runs of model_staircase at tt"):
        model.model_place(tmp_path, "model_staircase", "tt")
