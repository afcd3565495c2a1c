"""The back-to-back deck, benches/backtoback.sp, on RC stand-ins whose settling is known by hand."""

import math

import pytest

from fujsampleprims import runs

CONFIG = "tests/cases/backtoback_standin.toml"
LOW, HIGH = 0.2, 1.0
WARMUP, JUDGED = 6, 4
# the sw switch closes and opens at clk's 50 % points; acquisition counts from 50 ps before the
# closing, and its window ends where the 100 ps hold edges start, 50 ps before the opening
BEFORE_NS = 0.05
WINDOW_NS = 4.95
TRACK_NS = 5.0
UNSETTLED = 99.0


def run(folder, standin, hold=None, expect=True):
    at = {"hold": hold} if hold else None
    done = runs.simulate(CONFIG, "backtoback", folder, corners="tt", defines={"standin": f"tests/cases/{standin}"}, at=at)
    where = f"tt hold={hold}" if hold else "tt"
    counts = {"acq_ns": JUDGED, "pedestal_mV": JUDGED, "pedestal_spread_mV": 1, "pedestal_read_ns": 1} if expect else None
    return runs.log_figures(done, "backtoback", where, counts)


def by_hand(tau_ns, share=0.0):
    """(acquisition in ns or UNSETTLED, error where the window closes in mV, pedestal in mV) of each
    judged sample of an RC switch from an empty hold node. share is the part of each input jump
    that reaches out through coupling while the switch is open; the jump comes after the read."""
    out, found = 0.0, []
    for sample in range(WARMUP + JUDGED):
        level = LOW if sample % 2 == 0 else HIGH
        error = level - out
        closing = error * math.exp(-WINDOW_NS / tau_ns)
        pedestal = closing * (1 - math.exp(-(TRACK_NS - WINDOW_NS) / tau_ns))
        out = level - error * math.exp(-TRACK_NS / tau_ns)
        if sample >= WARMUP:
            settled = abs(closing) <= 1e-3
            acquisition = BEFORE_NS + tau_ns * math.log(abs(error) / 1e-3) if settled else UNSETTLED
            found.append((acquisition, 1e3 * abs(closing), 1e3 * pedestal))
        out += share * ((HIGH + LOW - level) - level)
    return found


def test_acquisition_and_pedestal_by_hand(tmp_path):
    # 2.5 kohm onto 200 fF: 0.5 ns * ln(800) after the closing, and the last 50 ps of settling
    # before the switch opens is the pedestal, falling after a fall and rising after a rise
    found = run(tmp_path, "backtoback_rc_2k5.spice")
    expected = by_hand(0.5)
    assert [acquisition for acquisition, _, _ in expected] == pytest.approx([BEFORE_NS + 0.5 * math.log(800)] * JUDGED, abs=1e-4)
    assert found["acq_ns"] == pytest.approx([acquisition for acquisition, _, _ in expected], abs=0.005)
    assert found["pedestal_mV"] == pytest.approx([pedestal for _, _, pedestal in expected], abs=2e-4)
    assert found["pedestal_mV"][0] < 0 < found["pedestal_mV"][1]
    assert found["pedestal_spread_mV"] == pytest.approx([max(found["pedestal_mV"]) - min(found["pedestal_mV"])], abs=1e-5)
    assert found["pedestal_read_ns"] == [1.95]
    assert "acq_unsettled_mV" not in found


def test_settles_just_inside_the_window(tmp_path):
    found = run(tmp_path, "backtoback_rc_3k65.spice")
    expected = [acquisition for acquisition, _, _ in by_hand(0.73)]
    assert max(expected) == pytest.approx(4.93, abs=0.005)
    assert found["acq_ns"] == pytest.approx(expected, abs=0.005)
    assert "acq_unsettled_mV" not in found


def test_just_past_the_window_reads_as_unsettled(tmp_path):
    # tau 0.75 ns would settle 5.06 ns after the edge start, past the window
    expected = by_hand(0.75)
    assert all(acquisition == UNSETTLED for acquisition, _, _ in expected)
    assert BEFORE_NS + 0.75 * math.log(0.8 / 1e-3) > 5.0
    found = run(tmp_path, "backtoback_rc_3k75.spice")
    assert found["acq_ns"] == [UNSETTLED] * JUDGED
    assert found["acq_unsettled_mV"] == pytest.approx([error for _, error, _ in expected], rel=2e-3)
    assert min(found["acq_unsettled_mV"]) > 1.0


def test_switch_that_never_settles(tmp_path):
    found = run(tmp_path, "backtoback_rc_1meg.spice")
    expected = by_hand(200.0)
    assert found["acq_ns"] == [UNSETTLED] * JUDGED
    assert found["acq_unsettled_mV"] == pytest.approx([error for _, error, _ in expected], rel=1e-3)
    assert min(found["acq_unsettled_mV"]) > 50


def test_input_moves_after_the_read_unless_the_hold_phase_is_short(tmp_path):
    # 2 fF from in to out carries 0.8 V * 2/202 of each jump onto out while the switch is open. With
    # 3 ns of hold the input jumps after the read; with 2 ns it jumps 100 ps after the hold edge and
    # the read at 1.95 ns sees it, and with 1.5 ns the read moves to where the track edges start.
    share = 2 / 202
    feedthrough = 1e3 * (HIGH - LOW) * share
    done = runs.simulate(CONFIG, "backtoback", tmp_path, corners="tt", at={"hold": ["3n", "2n", "1.5n"]},
                         defines={"standin": "tests/cases/backtoback_rc_feedthrough.spice"})
    found = {hold: runs.log_figures(done, "backtoback", f"tt hold={hold}") for hold in ("3n", "2n", "1.5n")}

    # the switch settles out with tau = 2.5 kohm * 202 fF
    expected = by_hand(2.5 * 0.202, share)
    for hold in found:
        assert found[hold]["acq_ns"] == pytest.approx([acquisition for acquisition, _, _ in expected], abs=0.005)
    assert found["3n"]["pedestal_mV"] == pytest.approx([pedestal for _, _, pedestal in expected], abs=2e-4)
    assert found["3n"]["pedestal_read_ns"] == [1.95]
    for hold, read in (("2n", 1.95), ("1.5n", 1.45)):
        assert found[hold]["pedestal_read_ns"] == [read]
        # a rise follows each sample at 0.2 V and a fall each one at 1.0 V
        assert found[hold]["pedestal_mV"] == pytest.approx([feedthrough, -feedthrough] * 2, rel=2e-3)
        assert found[hold]["pedestal_spread_mV"] == pytest.approx([2 * feedthrough], rel=2e-3)


def test_hold_phase_without_room_for_the_input_fails(tmp_path):
    # 240 ps of hold ends 190 ps after the hold edge, before the input's 100 ps ramp from 100 ps
    with pytest.raises(runs.RunError, match="exited with code 1"):
        run(tmp_path, "backtoback_rc_2k5.spice", hold="240p")
