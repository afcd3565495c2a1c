import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def run(netlist):
    environment = dict(os.environ, SIGNOFF_NETLIST=str(netlist))
    done = subprocess.run([sys.executable, "benches/coupling.py"], cwd=ROOT, env=environment, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


@pytest.mark.parametrize("case, clk, clkb", [("coupling_good", 0.76, 0.83), ("coupling_swapped", 0.83, 0.76)])
def test_coupling_by_hand_in_both_orders(case, clk, clkb):
    # net pieces (out__1, clk__2) count towards their nets
    status, out, _ = run(CASES / f"{case}.spice")
    assert status == 0
    assert f"clk_out_fF = {clk:.4f}" in out
    assert f"clkb_out_fF = {clkb:.4f}" in out
    assert "clock_difference_fF = 0.0700" in out


@pytest.mark.parametrize(
    "case, message",
    [
        ("coupling_no_clk", "no capacitance from clk to out"),
        ("coupling_garbled", "is not a number"),
        ("no_such_netlist", "is not a file"),
    ],
)
def test_missing_or_garbled_netlist_fails(case, message):
    status, out, error = run(CASES / f"{case}.spice")
    assert status == 1
    assert message in error
    assert "clock_difference_fF" not in out
