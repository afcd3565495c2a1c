import pytest

from fujsampleprims import bodybias, design, handmodel, runs

INPUTS = len(handmodel.INPUTS)


def figures(**changes):
    acquire = {"acq_ns": [1.0] * INPUTS}
    tt = {"pedestal_mV": [0.5] * INPUTS, "droop_mV": [1.0] * INPUTS, "well_nA": [1.0] * INPUTS}
    fast = {"pedestal_mV": [0.5] * INPUTS, "droop_mV": [1.0] * INPUTS, "well_nA": [2.0] * INPUTS}
    for key, value in changes.items():
        group, name = key.split("__")
        {"acquire": acquire, "tt": tt, "fast": fast}[group][name] = value
    return acquire, tt, fast


def with_one(value, index, base=0.5):
    values = [base] * INPUTS
    values[index] = value
    return values


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0)])
def test_worst_pedestal_is_the_greatest_magnitude_in_either_order(first, second):
    values = with_one(first, 2)
    values[7] = second
    picked = bodybias.worst(values)
    assert picked.value == -3.0
    assert picked.vin == handmodel.INPUTS[2 if first == -3.0 else 7]


@pytest.mark.parametrize("order", [(5.0, 80.0), (80.0, 5.0)])
def test_worst_acquisition_is_the_slowest_in_either_order(order):
    values = with_one(order[0], 4, base=1.0)
    values[5] = order[1]
    acquire, tt, fast = figures(acquire__acq_ns=values)
    item = bodybias.step("1.1", acquire, tt, fast)
    assert item.acquisition.value == 80.0
    assert item.acquisition.vin == handmodel.INPUTS[5 if order[1] == 80.0 else 4]
    assert item.well == 1.1


def test_step_by_hand():
    acquire, tt, fast = figures(
        fast__pedestal_mV=with_one(-1.5, 0, base=0.25),
        fast__droop_mV=with_one(-90.0, 10),
        fast__well_nA=with_one(10.5, 10, base=3.0),
    )
    item = bodybias.step("1.0", acquire, tt, fast)
    assert item.spread_fast == pytest.approx(1.75)
    assert item.droop_fast == bodybias.Worst(-90.0, 1.0)
    # the well current is taken where in and out sit at the top of the range
    assert item.well_nA == 10.5


@pytest.mark.parametrize(
    "change, message",
    [
        ({"acquire__acq_ns": [1.0] * 11}, "ss_cold vwell=1.2: figure acq_ns was printed 11 times, not 12"),
        ({"fast__well_nA": None}, "ff_hot vwell=1.2: figure well_nA was not printed"),
        ({"tt__pedestal_mV": None}, "tt vwell=1.2: figure pedestal_mV was not printed"),
    ],
)
def test_a_missing_or_miscounted_figure_fails(change, message):
    acquire, tt, fast = figures(**{key: value for key, value in change.items() if value is not None})
    for key, value in change.items():
        if value is None:
            group, name = key.split("__")
            del {"acquire": acquire, "tt": tt, "fast": fast}[group][name]
    with pytest.raises(bodybias.StudyError, match=message):
        bodybias.step("1.2", acquire, tt, fast)


def test_worst_of_nothing_fails():
    with pytest.raises(bodybias.StudyError, match="no inputs"):
        bodybias.worst([])


def test_well_at_vdd_repeats_the_signoff_decks(cases, tmp_path):
    # second simulation: with the well at vdd the study decks must give the sign-off decks' figures
    point = design.load(cases / "design_first_cut.toml")
    study = bodybias.simulate(point, tmp_path / "study", wells=("1.2",))["1.2"]
    schematic = tmp_path / "cell.spice"
    schematic.write_text(bodybias.netlist.render(point))
    defines = {"schematic": schematic}
    slow = runs.simulate(
        "benches/studies.toml", "acquire", tmp_path / "acquire", corners="ss_cold", defines=defines, misses=True
    )
    fast = runs.simulate(
        "benches/studies.toml", ("droop", "track"), tmp_path / "hold", corners=("tt", "ff_hot"), defines=defines, misses=True
    )

    acquisition = runs.log_figures(slow, "acquire", "ss_cold")["acq_ns"]
    assert study[0]["acq_ns"] == pytest.approx(acquisition, rel=1e-3)
    droop = runs.log_figures(fast, "droop", "ff_hot")["droop_mV"]
    assert study[2]["droop_mV"] == pytest.approx(droop, rel=1e-3, abs=1e-3)
    pedestal = runs.log_figures(fast, "track", "tt")["pedestal_mV"][0]
    assert study[1]["pedestal_mV"][-1] == pytest.approx(pedestal, abs=2e-3)
