import pytest

from fujsampleprims import design, kit


def test_design_point_loads(cases):
    point = design.load(cases / "design_good.toml")
    assert (point.switch_n.w, point.switch_p.w, point.dummy_n.w, point.dummy_p.w) == (8.0, 16.0, 4.0, 7.5)
    assert (point.switch_n.nf, point.switch_p.nf, point.dummy_n.nf, point.dummy_p.nf) == (4, 8, 2, 3)
    assert (point.switch_n.l, point.switch_p.l) == (0.15, 0.35)
    assert point.hold.capacitance("low") == pytest.approx(202.1e-15, rel=1e-3)


def test_first_cut_point_loads(cases):
    point = design.load(cases / "design_first_cut.toml")
    assert point.hold.capacitance("low") >= 200e-15


@pytest.mark.parametrize(
    "case, words",
    [
        ("design_nokit.toml", ["'kit'", "nokit"]),
        ("design_narrow_finger.toml", ["[dummy.nmos]", "'w'", "0.4 um", "0.42"]),
        ("design_short_pmos.toml", ["[switch.pmos]", "'l'", "0.35"]),
        ("design_small_hold.toml", ["[hold]", "199.8 fF", "200 fF"]),
        ("design_missing_nf.toml", ["[dummy.pmos]", "missing key 'nf'"]),
        ("design_missing_hold.toml", ["missing key 'hold'"]),
        ("design_dummy_not_table.toml", ["missing key 'dummy.nmos'"]),
        ("design_text_width.toml", ["[switch.nmos]", "'w'", "must be a number"]),
        ("design_garbled.toml", ["not valid TOML"]),
        ("no_such_design.toml", ["cannot read"]),
    ],
)
def test_bad_design_names_the_key(cases, case, words):
    with pytest.raises(design.DesignError) as caught:
        design.load(cases / case)
    for word in words:
        assert word in str(caught.value)


def test_hold_just_inside_the_limit_loads(cases):
    point = design.load(cases / "design_edge_hold.toml")
    assert 200e-15 <= point.hold.capacitance("low") < 201e-15


def test_mim_corners_by_hand():
    # 10 um square: 2.0 fF/um^2 on 10.15 um sides nominal, 1.78 fF/um^2 on 10.055 um at the low corner
    assert kit.mim_capacitance(10, 10, "nom") == pytest.approx(206.0e-15, rel=1e-3)
    assert kit.mim_capacitance(10, 10, "low") == pytest.approx(180.0e-15, rel=1e-3)
    assert kit.mim_capacitance(10, 10, "high") > kit.mim_capacitance(10, 10, "nom")


def test_mim_parameters_garbled(tmp_path):
    garbled = tmp_path / "parameters_cap_low.spice"
    garbled.write_text(".param sw_cap_mim_ca = 2e-15\n.param sw_cap_mim_dw = {1.5e-07+corner_factor*oops}\n")
    with pytest.raises(kit.KitError, match="sw_cap_mim_ca, sw_cap_mim_dw"):
        kit.mim_parameters("low", garbled)
    with pytest.raises(kit.KitError, match="missing"):
        kit.mim_parameters("low", tmp_path / "absent.spice")


def test_missing_pdk(monkeypatch, cases):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(design.DesignError, match="PDK_ROOT"):
        design.load(cases / "design_good.toml")


def test_unknown_kit():
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_kit("nokit")
