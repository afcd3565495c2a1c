import math
import tomllib

import pytest

from fujsampleprims import handmodel, kitparams

GRID = [round(-0.4 + 0.01 * k, 2) for k in range(221)]
# made-up saturation currents in uA at the two drain voltages, and the slope that they give
SATURATION = {"nnvt": (8.0, 12.8, 2.0), "nlvt": (10.0, 10.6, 0.2)}


def triode(vth, beta, vds=kitparams.VDS):
    """Drain current of a square-law device at a small drain voltage, none below threshold."""
    return [max(0.0, beta * (vgs - vth - vds / 2) * vds) for vgs in GRID]


def synthetic():
    """Figures of one run whose parameters are known."""
    found = {"iv_vgs": list(GRID)}
    for spec in kitparams.DEVICES.values():
        label, w, l = spec["label"], spec["w"], spec["l"]
        for vsb, text in zip(kitparams.VSB, kitparams.VSB_LABELS):
            found[f"iv_{label}_{text}"] = triode(0.4 + 0.1 * vsb, 200e-6 * w / l)
        found[f"cap_{label}_on_fF"] = [w * l * 8.0 + 2 * w * 0.3]
        found[f"cap_{label}_off_fF"] = [2 * w * 0.3]
        found[f"cap_{label}_ov_fF"] = [w * 0.25]
    for kind in kitparams.JUNCTION_DEVICES:
        label = kitparams.DEVICES[kind]["label"]
        for index, (area, perimeter) in enumerate(kitparams.JUNCTIONS, 1):
            found[f"cap_{label}_j{index}_fF"] = [1.0 * area + 0.1 * perimeter + 0.05 * kitparams.JUNCTION_W]
    for kind in kitparams.LAMBDA_DEVICES:
        label = kitparams.DEVICES[kind]["label"]
        low, high, _ = SATURATION[label]
        found[f"lambda_{label}_vgs"] = [0.3]
        found[f"lambda_{label}_id1_uA"] = [low]
        found[f"lambda_{label}_id2_uA"] = [high]
        found[f"lambda_{label}_vdsat1"] = [0.1]
        found[f"lambda_{label}_vdsat2"] = [0.1]
    for name, (w, l) in zip(("a", "b"), kitparams.MIMS):
        found[f"cap_mim_{name}_fF"] = [2.0 * w * l + 0.15 * 2 * (w + l)]
    return found


def test_threshold_of_a_square_law_device():
    vth, beta = kitparams.threshold(GRID, triode(0.45, 3e-3))
    assert vth == pytest.approx(0.45, abs=1e-9)
    assert beta == pytest.approx(3e-3)


def test_threshold_with_mobility_loss_by_hand():
    # I = b (vgs - vt) vds / (1 + t (vgs - vt)): the steepest point is where the curve
    # leaves zero, so the line through it extrapolates to vt
    current = [max(0.0, 2e-3 * (v - 0.5) * 0.05 / (1 + 0.8 * (v - 0.5))) for v in GRID]
    vth, beta = kitparams.threshold(GRID, current)
    assert vth + kitparams.VDS / 2 == pytest.approx(0.5, abs=0.011)
    assert beta == pytest.approx(2e-3, rel=0.02)


@pytest.mark.parametrize(
    "grid, current, message",
    [
        (GRID, triode(0.45, 3e-3)[:-1], "221 gate points and 220 currents"),
        (GRID, [math.nan] + triode(0.45, 3e-3)[1:], "not a number"),
        (GRID[::-1], triode(0.45, 3e-3), "do not rise"),
        (GRID, [v * v for v in GRID], "no peak inside the sweep"),
        (GRID, [0.0] * len(GRID), "no peak inside the sweep"),
    ],
)
def test_bad_sweep_fails(grid, current, message):
    with pytest.raises(kitparams.KitParamError, match=message):
        kitparams.threshold(grid, current)


def test_extract_by_hand():
    table = kitparams.extract(synthetic())
    nmos = table["nfet_01v8_lvt"]
    assert nmos["vth"] == pytest.approx([0.4 + 0.1 * vsb for vsb in kitparams.VSB], abs=1e-9)
    assert nmos["mu_cox"] == pytest.approx([200.0] * 6)
    assert nmos["cox"] == pytest.approx(8.0)
    assert nmos["cov"] == pytest.approx(0.25)
    assert (nmos["cj_area"], nmos["cj_perimeter"], nmos["cj_edge"]) == pytest.approx((1.0, 0.1, 0.05))
    assert table["mim"] == pytest.approx({"area": 2.0, "perimeter": 0.15})
    native = table["nfet_03v3_nvt"]
    assert (native["cj_area"], native["cj_perimeter"], native["cj_edge"]) == pytest.approx((1.0, 0.1, 0.05))
    assert list(native) == [*kitparams.DEVICE_KEYS, *kitparams.JUNCTION_KEYS, *kitparams.LAMBDA_KEYS]


def test_extract_saturation_slopes_by_hand():
    table = kitparams.extract(synthetic())
    # (12.8 - 8) / (0.3 V * 8) and (10.6 - 10) / (0.3 V * 10)
    assert table["nfet_03v3_nvt"]["lambda"] == pytest.approx(2.0)
    assert table["nfet_01v8_lvt"]["lambda"] == pytest.approx(0.2)
    for kind in kitparams.LAMBDA_DEVICES:
        assert table[kind]["lambda_l"] == 0.5
        assert table[kind]["lambda_vgs"] == 0.3
    assert table["nfet_03v3_nvt"]["lambda_id"] == [8.0, 12.8]
    assert "lambda" not in table["pfet_01v8_lvt"]


@pytest.mark.parametrize(
    "low, high, vds, expected",
    [
        (8.0, 12.8, (0.4, 0.7), 4.8 / (0.3 * 8.0)),
        (5.0, 5.3, (0.4, 0.7), 0.3 / (0.3 * 5.0)),
        (2.0, 2.5, (0.2, 0.7), 0.5 / (0.5 * 2.0)),
    ],
)
def test_output_slope_by_hand(low, high, vds, expected):
    assert kitparams.output_slope(low, high, vds) == pytest.approx(expected)


@pytest.mark.parametrize(
    "low, high, message",
    [
        (12.8, 8.0, "does not rise"),
        (8.0, 8.0, "does not rise"),
        (0.0, 8.0, "not both positive"),
        (8.0, -1.0, "not both positive"),
    ],
)
def test_output_slope_refuses_a_current_that_does_not_rise(low, high, message):
    with pytest.raises(kitparams.KitParamError, match=message):
        kitparams.output_slope(low, high)


def test_native_slope_where_the_two_point_form_turns_negative():
    # the native's currents at ff_cold: they rise faster than the drain voltage, so
    # (I2 - I1) / (I1 V2 - I2 V1) has no positive value, while the slope over I1 does
    low, high = 7.9991, 14.357
    two_point = (high - low) / (low * 0.7 - high * 0.4)
    assert two_point < 0
    assert kitparams.output_slope(low, high) == pytest.approx(6.3579 / (0.3 * 7.9991))
    # and where the two-point form holds, the two agree to first order in lambda
    low, high = 10.0, 10.6
    two_point = (high - low) / (low * 0.7 - high * 0.4)
    assert two_point == pytest.approx(0.6 / 2.76)
    assert kitparams.output_slope(low, high) == pytest.approx(two_point / (1 + two_point * 0.4))


def test_every_printed_figure_is_expected_once():
    singles = {name for name in synthetic() if not name.startswith("iv_")}
    assert set(kitparams._expected()) == singles
    assert set(kitparams._expected().values()) == {1}


@pytest.mark.parametrize(
    "change, message",
    [
        (lambda found: found.pop("cap_plvt_ov_fF"), "cap_plvt_ov_fF is missing"),
        (lambda found: found.pop("iv_nnvt_0p6"), "iv_nnvt_0p6 is missing"),
        (lambda found: found.pop("iv_vgs"), "iv_vgs is missing"),
        (lambda found: found["cap_mim_a_fF"].append(1.0), "printed 2 times"),
        (lambda found: found.update(cap_nlvt_on_fF=[0.1]), "gate capacitance"),
        (lambda found: found.update(cap_nlvt_j2_fF=[0.1]), "junction capacitance is not positive"),
        (lambda found: found.update(iv_plvt_1p0=[1e-3] * len(GRID)), "pfet_01v8_lvt at vsb 1.0 V: the transconductance"),
        (lambda found: found.pop("cap_nnvt_j2_fF"), "cap_nnvt_j2_fF is missing"),
        (lambda found: found["cap_nnvt_j3_fF"].append(1.0), "cap_nnvt_j3_fF was printed 2 times"),
        (lambda found: found.update(cap_nnvt_j2_fF=[0.1]), "nfet_03v3_nvt: junction capacitance is not positive"),
        (lambda found: found.update(cap_nnvt_j3_fF=[0.1]), "nfet_03v3_nvt: junction capacitance is not positive"),
        (lambda found: found.pop("lambda_nnvt_id2_uA"), "lambda_nnvt_id2_uA is missing"),
        (lambda found: found.pop("lambda_nlvt_vgs"), "lambda_nlvt_vgs is missing"),
        (lambda found: found.pop("lambda_nlvt_vdsat2"), "lambda_nlvt_vdsat2 is missing"),
        (lambda found: found["lambda_nlvt_id1_uA"].append(10.0), "lambda_nlvt_id1_uA was printed 2 times"),
        (lambda found: found.update(lambda_nnvt_id2_uA=[7.0]), "nfet_03v3_nvt: the drain current does not rise"),
        (lambda found: found.update(lambda_nlvt_id2_uA=[-10.6]), "nfet_01v8_lvt: drain currents 10 and -10.6"),
        (lambda found: found.update(lambda_nlvt_id1_uA=[5.0]), "nfet_01v8_lvt: the gate of 0.3 V gives 5 uA, not 10 uA"),
        (lambda found: found.update(lambda_nnvt_id1_uA=[-8.0]), "gives -8 uA, not 8 uA"),
        (lambda found: found.update(lambda_nnvt_vdsat2=[0.35]), "nfet_03v3_nvt: saturation voltage 0.35 V"),
        (lambda found: found.update(lambda_nlvt_vdsat1=[0.0]), "nfet_01v8_lvt: saturation voltage 0 V"),
    ],
)
def test_extract_fails_on_bad_figures(change, message):
    found = synthetic()
    change(found)
    with pytest.raises(kitparams.KitParamError, match=message):
        kitparams.extract(found)


def test_written_table_loads_in_the_hand_model(tmp_path):
    path = tmp_path / "kit_params.toml"
    kitparams.write({"tt": kitparams.extract(synthetic())}, path)
    assert path.read_text().splitlines()[0].startswith("# Generated by fujsampleprims.kitparams (make kit-params)")
    params = handmodel.corner("tt", path)
    assert params.devices["nfet_01v8_lvt"].threshold(0.5) == pytest.approx(0.45)
    assert params.mim_area == pytest.approx(2.0)
    native = params.devices["nfet_03v3_nvt"]
    assert (native.lam, native.lam_l) == pytest.approx((2.0, 0.5))
    assert native.junction(1.0, 4.0, 2.0) == pytest.approx(1.0 + 0.4 + 0.1)
    assert params.devices["nfet_01v8_lvt"].lam == pytest.approx(0.2)
    assert params.devices["pfet_01v8_lvt"].lam == 0.0
    assert tomllib.loads(path.read_text())["lambda_vds"] == [0.4, 0.7]


def test_committed_table_equals_a_fresh_run_at_tt(root, tmp_path):
    committed = tomllib.loads((root / "data" / "kit_params.toml").read_text())
    fresh = kitparams.measure(("tt",), tmp_path)["tt"]
    assert set(committed["tt"]) == set(fresh)
    for group, values in fresh.items():
        assert set(committed["tt"][group]) == set(values), group
        for key, value in values.items():
            # equal at the five digits that the table keeps
            assert committed["tt"][group][key] == pytest.approx(kitparams.rounded(value), rel=2e-5), (group, key)
    assert committed["vsb"] == list(kitparams.VSB)
