"""Clock-to-out coupling of a switch, read from the extracted netlist that signoff hands over."""

import os
import re
import sys
from pathlib import Path

SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)([a-z]*)$", re.IGNORECASE)


def farads(text):
    match = NUMBER.match(text)
    if not match:
        raise ValueError(f"capacitance {text!r} is not a number")
    suffix = match.group(2).lower()
    if suffix not in SCALE:
        suffix = suffix[:1] if suffix[:1] in SCALE else None
    if suffix is None:
        raise ValueError(f"capacitance {text!r} has an unknown unit")
    return float(match.group(1)) * SCALE[suffix]


def base(net):
    # with parasitics = "rc" the pieces of a net are NET__N
    return net.split("__")[0]


def coupling(text):
    pairs, ports, found = {}, None, 0
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and ports is None:
            ports = set(words[2:])
        if words[0][0].lower() == "c" and len(words) >= 4:
            key = frozenset((base(words[1]), base(words[2])))
            pairs[key] = pairs.get(key, 0.0) + farads(words[3])
            found += 1
    if ports is None or not found:
        raise ValueError("no subcircuit or no capacitor in the netlist")
    return ports, pairs


def main():
    path = os.environ.get("SIGNOFF_NETLIST")
    if not path or not Path(path).is_file():
        print(f"error: SIGNOFF_NETLIST ({path}) is not a file", file=sys.stderr)
        return 1
    try:
        ports, pairs = coupling(Path(path).read_text())
    except ValueError as error:
        print(f"error: {path}: {error}", file=sys.stderr)
        return 1
    missing = {"clk", "clkb", "out"} - ports
    if missing:
        print(f"error: {path}: no port {', '.join(sorted(missing))}", file=sys.stderr)
        return 1
    absent = [clock for clock in ("clk", "clkb") if frozenset((clock, "out")) not in pairs]
    if absent:
        print(f"error: {path}: no capacitance from {' or '.join(absent)} to out", file=sys.stderr)
        return 1
    clk = pairs[frozenset(("clk", "out"))] * 1e15
    clkb = pairs[frozenset(("clkb", "out"))] * 1e15
    print(f"clk_out_fF = {clk:.4f}")
    print(f"clkb_out_fF = {clkb:.4f}")
    print(f"clock_difference_fF = {abs(clkb - clk):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
