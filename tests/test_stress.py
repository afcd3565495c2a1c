import re

import pytest

from conftest import patched_deck
from fujsampleprims import runs

CONFIG = "tests/cases/stress_standin.toml"
LEVELS = (0.2, 0.28, 0.36, 0.44, 0.52, 0.6, 0.68, 0.76, 0.84, 0.92, 1.0, 0.4)
VDD = 1.2

# The stand-ins are ideal sources, so the deck prints the hand values to its last digit. Every fault
# that we plant moves the figure by 0.2 V or more.
TOLERANCE = 1e-3


def drain_source(vin):
    # top_charge, drain at -(vdd + vin) and source on vdd; next are its own gate to drain and
    # gate_pass, both vdd + vin
    return 2 * VDD + vin


def off_gate_bulk(vin):
    # control_down, off with its gate at vin + 1.5 clk over a bulk on vss, read with clk at vdd;
    # next is bottom_reset's drain on reset_mid, 0.2 V lower
    return vin + 1.5 * VDD


CASES = {
    "drain_source": ("stress_drain_source.spice", "top_charge", drain_source, "tests/faults/stress_no_vds.patch"),
    "off_gate_bulk": ("stress_off_gate_bulk.spice", "control_down", off_gate_bulk,
                      "tests/faults/stress_no_off_gate_bulk.patch"),
}


def stress_run(tmp_path, cell, config=CONFIG):
    folder = runs.simulate(config, "stress", tmp_path / "run", corners="tt", defines={"standin": cell})
    found = runs.log_figures(folder, "stress", "tt", {"stress_V": 12, "gate_V": 12, "boost_V": 12})
    log = (folder / "spec" / "stress" / "tt" / "run.log").read_text(errors="replace")
    leaders = re.findall(r"^largest on (\S+)$", log, re.MULTILINE)
    assert len(leaders) == 12, f"{len(leaders)} largest-on lines in {folder}"
    return found["stress_V"], leaders


def off_hand(stress, hand):
    return [level for level, value in zip(LEVELS, stress, strict=True) if abs(value - hand(level)) > TOLERANCE]


@pytest.mark.parametrize("case", CASES)
def test_stand_in_stress_is_the_hand_value(cases, tmp_path, case):
    cell, leader, hand, _ = CASES[case]
    stress, leaders = stress_run(tmp_path, cases / cell)
    assert off_hand(stress, hand) == [], stress
    assert leaders == [leader] * 12


# planted faults in a copy of the deck

@pytest.mark.parametrize("case", CASES)
def test_stand_in_misses_without_its_term(cases, tmp_path, case):
    cell, _, hand, patch = CASES[case]
    config = patched_deck(tmp_path, "stress.sp", patch, CONFIG)
    stress, _ = stress_run(tmp_path, cases / cell, config)
    assert off_hand(stress, hand) == list(LEVELS), stress
