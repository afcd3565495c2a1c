"""What-if netlists of the extracted sample_hold_boot with new device widths or capacitor sides, the wiring kept."""

import argparse
import math
import re
import sys
from pathlib import Path

CELL = "sample_hold_boot"
FLAT = "sample_hold_boot_flat"
PORTS = ("in", "out", "clk", "clkb", "vdd", "vss")
INNER = "xgate_"

# role: (polarity, gate net, drain and source nets) as base net names. The polarity keeps dn
# apart from the PMOS dummy, which sits on the same nets.
ROLES = {
    "mn": ("nfet", "gate", {"in", "out"}),
    "dn": ("nfet", "clkb", {"out"}),
    "dp": ("pfet", "clkb", {"out"}),
    "bottom_reset": ("nfet", "clkb", {"reset_mid", "vss"}),
    "bottom_release": ("nfet", "release", {"bottom", "reset_mid"}),
    "gate_copy": ("nfet", "vdd", {"gate", "copy"}),
    "release_up": ("pfet", "clk", {"release", "vdd"}),
    "release_down": ("nfet", "copy", {"release", "vss"}),
    "bottom_pass": ("nfet", "gate", {"bottom", "in"}),
    "top_charge": ("pfet", "gate", {"top", "vdd"}),
    "gate_pass": ("pfet", "control", {"gate", "top"}),
    "control_up": ("pfet", "clk", {"control", "vdd"}),
    "control_down": ("nfet", "gate", {"control", "bottom"}),
    "control_start": ("nfet", "clk", {"control", "bottom"}),
    "gate_cascode": ("nfet", "vdd", {"gate", "middle"}),
    "gate_reset": ("nfet", "clkb", {"middle", "vss"}),
}

# first node of each MIM
MIMS = {"boost": "top", "hold": "out"}


class WhatIfError(Exception):
    pass


def base(node):
    """Net of a node, with the net piece and the switch's xgate_ prefix dropped."""
    return node.split("__", 1)[0].removeprefix(INNER)


def _format(value):
    return f"{value:.6g}"


def _split(line):
    """Name, nodes and model, then the key=value words, of one instance line."""
    words = line.split()
    first = next((index for index, word in enumerate(words) if "=" in word), len(words))
    return words[:first], words[first:]


def _parameters(words):
    return {key.lower(): value for key, _, value in (word.partition("=") for word in words)}


def _number(name, parameters, key):
    if key not in parameters:
        raise WhatIfError(f"{name} has no {key}=")
    text = parameters[key]
    try:
        value = float(text)
    except ValueError:
        raise WhatIfError(f"{name}: {key}={text} is not a number") from None
    if not math.isfinite(value) or value < 0 or (value == 0 and key in ("w", "l")):
        raise WhatIfError(f"{name}: {key}={text} is out of range")
    return value


def _replaced(line, values):
    positional, words = _split(line)
    words = [
        f"{key}={values[key.lower()]}" if key.lower() in values else f"{key}={value}"
        for key, _, value in (word.partition("=") for word in words)
    ]
    return " ".join(positional + words)


def _only(lines, found, what, where):
    if not found:
        raise WhatIfError(f"{what}: no {where}")
    if len(found) > 1:
        names = ", ".join(_split(lines[index])[0][0] for index in found)
        raise WhatIfError(f"{what}: more than one {where} ({names})")
    return found[0]


def _fet(lines, role):
    polarity, gate, ends = ROLES[role]
    found = []
    for index, line in enumerate(lines):
        positional, _ = _split(line)
        if len(positional) != 6 or positional[0][:1] not in "xX" or f"__{polarity}_" not in positional[5].lower():
            continue
        drain, gate_node, source = (base(node) for node in positional[1:4])
        if gate_node == gate and {drain, source} == ends:
            found.append(index)
    where = f"{polarity} with gate on {gate} and ends on {' and '.join(sorted(ends))}"
    return _only(lines, found, role, where)


def _mim(lines, which):
    top = MIMS[which]
    found = [
        index for index, line in enumerate(lines)
        if len(positional := _split(line)[0]) == 4 and positional[0][:1] in "xX"
        and "cap_mim" in positional[3].lower() and base(positional[1]) == top
    ]
    return _only(lines, found, which, f"MIM with first node on {top}")


def _check(widths, boost, hold):
    unknown = sorted(set(widths) - set(ROLES))
    if unknown:
        raise WhatIfError(f"unknown role {', '.join(unknown)}")
    if boost is not None and len(boost) != 2:
        raise WhatIfError("boost takes a width and a length")
    sizes = [*widths.values(), *(boost or ()), *([hold] if hold is not None else [])]
    if any(not (math.isfinite(size) and size > 0) for size in sizes):
        raise WhatIfError("every size must be a positive number of um")


def _joined(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def whatif(text, widths, boost=None, hold=None, source="the extracted netlist"):
    """The extracted cell with the given widths (role: um), boost (w, l) and hold side replaced,
    as sample_hold_boot_flat under a sample_hold_boot wrapper."""
    _check(widths, boost, hold)
    lines = _joined(text)

    # the flat cell
    header = re.compile(rf"\.subckt\s+{CELL}\s", re.I)
    start = next((index for index, line in enumerate(lines) if header.match(line)), None)
    if start is None:
        raise WhatIfError(f"no .subckt {CELL}")
    ports = lines[start].split()[2:]
    if sorted(ports) != sorted(PORTS):
        raise WhatIfError(f".subckt {CELL} has ports {' '.join(ports)}, not {' '.join(PORTS)}")
    end = next((index for index in range(start, len(lines)) if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise WhatIfError(f".subckt {CELL} has no .ends")

    # devices by role
    changes, notes = {}, []
    for role in ROLES:
        if role not in widths:
            continue
        index = _fet(lines, role)
        name = _split(lines[index])[0][0]
        parameters = _parameters(_split(lines[index])[1])
        ratio = widths[role] / _number(name, parameters, "w")
        values = {"w": _format(widths[role])}
        # pd and ps stay as extracted. Each um added to w then leaves out about 2 um of perimeter
        # on each side, 0.06 fF on an NMOS and 0.16 fF on a PMOS at tt (data/kit_params.toml).
        for key in ("ad", "as"):
            if key in parameters:
                values[key] = _format(_number(name, parameters, key) * ratio)
        changes[index] = values
        notes.append(f"{role} w={values['w']}")

    # capacitors
    for which, size in (("boost", boost), ("hold", (hold, hold) if hold is not None else None)):
        if size is None:
            continue
        index = _mim(lines, which)
        name = _split(lines[index])[0][0]
        parameters = _parameters(_split(lines[index])[1])
        for key in ("w", "l"):
            _number(name, parameters, key)
        changes[index] = {"w": _format(size[0]), "l": _format(size[1])}
        notes.append(f"{which} w={_format(size[0])} l={_format(size[1])}")
    for index, values in changes.items():
        lines[index] = _replaced(lines[index], values)

    # The stress bench probes xdut.xgate.gate and the like, so the xgate_ prefix is dropped here and the
    # wrapper's xgate adds the level back. A name that would land on an existing net is refused to avoid a short.
    words = {word for line in lines if not line.startswith("*") for word in line.split()}
    for word in sorted(words):
        if word.startswith(INNER) and word.removeprefix(INNER) in words:
            raise WhatIfError(f"{word} would be renamed onto the cell's own {word.removeprefix(INNER)}")
    lines = [line if line.startswith("*") else re.sub(rf"(?<!\S){INNER}(?=\S)", "", line) for line in lines]

    # flat cell one level down
    lines[start] = re.sub(rf"^(\.subckt\s+){CELL}", rf"\g<1>{FLAT}", lines[start], flags=re.I)
    lines[end] = re.sub(rf"^(\.ends\s+){CELL}\b", rf"\g<1>{FLAT}", lines[end], flags=re.I)
    wrapper = ["", f".subckt {CELL} {' '.join(PORTS)}", f"xgate {' '.join(ports)} {FLAT}", f".ends {CELL}"]
    lines[end + 1:end + 1] = wrapper

    replaced = ", ".join(notes) if notes else "nothing"
    title = f"* What-if netlist written by fujsampleprims.sizing.whatif from {source}, never signed off"
    return "\n".join([f"{title}. Replaced: {replaced}", *lines]) + "\n"


def _size(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"{text} is not a positive size")
    return value


def _width(text):
    role, equals, value = text.partition("=")
    if not equals:
        raise argparse.ArgumentTypeError(f"{text} is not ROLE=UM")
    if role not in ROLES:
        raise argparse.ArgumentTypeError(f"unknown role {role} (roles: {', '.join(ROLES)})")
    return role, _size(value)


def _boost(text):
    parts = text.split(",")
    if len(parts) != 2:
        raise argparse.ArgumentTypeError(f"{text} is not W,L")
    return tuple(_size(part) for part in parts)


def write(text, path):
    path = Path(path)
    partial = path.with_name(path.name + ".partial")
    try:
        path.parent.mkdir(parents=True, exist_ok=True)
        partial.write_text(text)
        partial.replace(path)
    except OSError as error:
        raise WhatIfError(f"cannot write {path}: {error}") from None
    finally:
        partial.unlink(missing_ok=True)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.sizing.whatif")
    parser.add_argument("extracted", help="extracted netlist, build/extracted/sample_hold_boot.spice")
    parser.add_argument("out", help="what-if netlist to write")
    parser.add_argument("--width", type=_width, action="append", default=[], metavar="ROLE=UM",
                        help="new width of one device")
    parser.add_argument("--boost", type=_boost, metavar="W,L", help="new boost capacitor, um")
    parser.add_argument("--hold", type=_size, metavar="SIDE", help="new side of the square hold capacitor, um")
    args = parser.parse_args(argv)

    try:
        roles = [role for role, _ in args.width]
        twice = sorted({role for role in roles if roles.count(role) > 1})
        if twice:
            raise WhatIfError(f"role given twice: {', '.join(twice)}")
        try:
            text = Path(args.extracted).read_text()
        except (OSError, UnicodeDecodeError) as error:
            raise WhatIfError(f"cannot read {args.extracted}: {error}") from None
        result = whatif(text, dict(args.width), args.boost, args.hold, source=args.extracted)
        write(result, args.out)
    except WhatIfError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
