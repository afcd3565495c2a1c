"""xschem symbols of the cells and testbench schematics drawn from benches, and the pin-order check."""

import argparse
import itertools
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

# file format that we write; xschem keeps the rest of the v record as the file's header text
VERSION = "v {xschem version=3.4.7 file_version=1.2"
PIN_LAYER = "5"
SUPPLIES = ("vdd", "vss")

# number fields and brace blocks of each record; a polygon's fields follow from its point count
_SHAPES = {
    "v": (0, 1), "G": (0, 1), "K": (0, 1), "V": (0, 1), "S": (0, 1), "E": (0, 1), "F": (0, 1),
    "L": (5, 1), "B": (5, 1), "A": (6, 1), "P": (None, 1), "N": (4, 1), "T": (6, 2), "C": (4, 2),
}
_NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
_NODE = re.compile(r"[A-Za-z0-9_][\w.\[\]#:+-]*")
_KEY = re.compile(r"([^\s=]+)=")
_HEADER = {".lib", ".include", ".inc", ".param", ".options", ".option", ".temp", ".global", ".func", ".csparam"}


class SymbolError(Exception):
    pass


@dataclass(frozen=True)
class Pin:
    name: str
    x: float
    y: float


# reading xschem files

def _records(text, path):
    """(tag, words, blocks, line) of every record, with escapes in the blocks undone."""
    found = []
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return found
        line = text.count("\n", 0, position) + 1
        tag = text[position]
        if tag not in _SHAPES:
            raise SymbolError(f"{path} line {line}: unknown record {tag!r}")
        position += 1

        words, blocks = [], []
        fields, count = _SHAPES[tag]
        while True:
            while position < len(text) and text[position] in " \t\r\n":
                position += 1
            if position == len(text):
                raise SymbolError(f"{path} line {line}: record {tag} ends early")
            if text[position] == "{":
                block, position = _block(text, position, path, line)
                blocks.append(block)
                if len(blocks) == count:
                    break
                continue
            end = position
            while end < len(text) and not text[end].isspace() and text[end] != "{":
                end += 1
            words.append(text[position:end])
            position = end

        if tag == "P":
            fields = 2 + 2 * int(words[1]) if len(words) > 1 and words[1].isdigit() else -1
        if len(words) != fields or not all(_NUMBER.fullmatch(word) for word in words):
            raise SymbolError(f"{path} line {line}: record {tag} has fields {' '.join(words) or 'none'}")
        found.append((tag, words, blocks, line))


def _block(text, position, path, line):
    """The text of the brace block at position, and the position after it."""
    depth = 0
    characters = []
    index = position
    while index < len(text):
        character = text[index]
        if character == "\\" and index + 1 < len(text):
            characters.append(text[index + 1])
            index += 2
            continue
        if character == "{":
            depth += 1
            if depth > 1:
                characters.append(character)
        elif character == "}":
            depth -= 1
            if depth == 0:
                return "".join(characters), index + 1
            characters.append(character)
        else:
            characters.append(character)
        index += 1
    raise SymbolError(f"{path} line {line}: a brace block is not closed")


def properties(text, where="properties"):
    """{key: value} of an xschem property string, quotes removed."""
    found = {}
    position = 0
    while True:
        while position < len(text) and text[position].isspace():
            position += 1
        if position == len(text):
            return found
        match = _KEY.match(text, position)
        if not match:
            raise SymbolError(f"{where}: no key=value at {text[position:position + 20]!r}")
        key = match[1]
        position = match.end()
        if position < len(text) and text[position] == '"':
            characters = []
            position += 1
            while position < len(text) and text[position] != '"':
                if text[position] == "\\" and position + 1 < len(text):
                    position += 1
                characters.append(text[position])
                position += 1
            if position == len(text):
                raise SymbolError(f"{where}: the value of {key} is not closed")
            position += 1
            value = "".join(characters)
        else:
            end = position
            while end < len(text) and not text[end].isspace():
                end += 1
            value = text[position:end]
            position = end
        found[key] = value


def read_pins(path):
    """The pins of an xschem symbol in the order that xschem's SPICE netlist lists them.

    That is the order of the pin records, or of their sim_pinnumber where every pin has one.
    """
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"no symbol {path}")
    records = _records(path.read_text(errors="replace"), path)
    if not records or records[0][0] != "v":
        raise SymbolError(f"{path}: the first record is not xschem's v record")

    pins, numbers = [], []
    for tag, words, blocks, line in records:
        if tag != "B" or words[0] != PIN_LAYER:
            continue
        values = properties(blocks[0], f"{path} line {line}")
        name = values.get("name", "")
        if not _NODE.fullmatch(name):
            raise SymbolError(f"{path} line {line}: a pin record with no usable name: {blocks[0]!r}")
        if name in (pin.name for pin in pins):
            raise SymbolError(f"{path} line {line}: pin {name} is there twice")
        number = values.get("sim_pinnumber")
        if number is not None and not number.isdigit():
            raise SymbolError(f"{path} line {line}: pin {name} has sim_pinnumber {number!r}")
        x1, y1, x2, y2 = (float(word) for word in words[1:])
        pins.append(Pin(name, (x1 + x2) / 2, (y1 + y2) / 2))
        numbers.append(None if number is None else int(number))

    if not pins:
        raise SymbolError(f"{path}: the symbol has no pins")
    given = [number is not None for number in numbers]
    if any(given) and not all(given):
        # xschem then keeps the record order, which nobody reading the numbers would expect
        raise SymbolError(f"{path}: only some pins have a sim_pinnumber")
    if all(given):
        if len(set(numbers)) != len(numbers):
            raise SymbolError(f"{path}: two pins have the same sim_pinnumber")
        pins = [pin for _, pin in sorted(zip(numbers, pins), key=lambda pair: pair[0])]
    return pins


# reading SPICE

def _logical_lines(text):
    """(line number, text) of each line with its + continuations joined."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line))
    return joined


def read_ports(path, cell):
    """The ports of subcircuit cell on its .subckt line in a SPICE file."""
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"no netlist {path}")
    found = []
    for number, line in _logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] != cell:
            continue
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            if not _NODE.fullmatch(word):
                raise SymbolError(f"{path} line {number}: port {word!r} of {cell} is not a node name")
            ports.append(word)
        rest = words[2 + len(ports):]
        if rest and rest[0].lower() == "params:":
            rest = rest[1:]
        if any("=" not in word for word in rest):
            raise SymbolError(f"{path} line {number}: garbled .subckt line: {line.strip()}")
        if not ports:
            raise SymbolError(f"{path} line {number}: {cell} has no ports")
        if len(set(ports)) != len(ports):
            raise SymbolError(f"{path} line {number}: {cell} names a port twice")
        found.append(ports)

    if not found:
        raise SymbolError(f"{path}: no .subckt {cell}")
    if len(found) > 1:
        raise SymbolError(f"{path}: {cell} is defined {len(found)} times")
    return found[0]


def check(symbol, netlist, cell=None):
    """Fail unless the symbol lists its pins in the port order of the subcircuit's .subckt line."""
    cell = cell or Path(symbol).stem
    pins = [pin.name for pin in read_pins(symbol)]
    ports = read_ports(netlist, cell)
    if pins == ports:
        return pins

    missing = [port for port in ports if port not in pins]
    extra = [pin for pin in pins if pin not in ports]
    if missing or extra:
        detail = "; ".join(part for part in (
            f"missing {' '.join(missing)}" if missing else "",
            f"not ports {' '.join(extra)}" if extra else "") if part)
    else:
        place = next(index for index, (pin, port) in enumerate(zip(pins, ports)) if pin != port)
        detail = f"pin {place + 1} is {pins[place]}, not {ports[place]}"
    raise SymbolError(f"{symbol} netlists pins as {' '.join(pins)}, but .subckt {cell} in {netlist} "
                      f"has {' '.join(ports)} ({detail})")


# writing xschem files

def _escaped(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def _value(text):
    if text and not re.search(r'[\s"\\{}=]', text):
        return text
    return '"' + text.replace("\\", "\\\\").replace('"', '\\"') + '"'


def _props(**values):
    return _escaped(" ".join(f"{key}={_value(str(value))}" for key, value in values.items()))


def _number(value):
    return f"{value:g}"


def _header(notice, symbol_properties=""):
    return [f"{VERSION}", f"* {notice}", "}", "G {}", f"K {{{symbol_properties}}}", "V {}", "S {}", "E {}"]


def _text(text, x, y, size=0.2, flip=0, rotation=0):
    return f"T {{{_escaped(text)}}} {_number(x)} {_number(y)} {rotation} {flip} {size} {size} {{}}"


def _ends(x1, y1, x2, y2):
    # xschem saves lines and wires from the end with the lesser x, then lesser y
    if (x2, y2) < (x1, y1):
        x1, y1, x2, y2 = x2, y2, x1, y1
    return " ".join(_number(value) for value in (x1, y1, x2, y2))


def _wire(x1, y1, x2, y2, net):
    return f"N {_ends(x1, y1, x2, y2)} {{{_props(lab=net)}}}"


def _instance(symbol, x, y, flip=0, rotation=0, **values):
    return f"C {{{symbol}}} {_number(x)} {_number(y)} {rotation} {flip} {{{_props(**values)}}}"


def _sides(ports):
    """Pins by side: supplies on top and bottom, outputs on the right, the rest on the left."""
    sides = {"top": [], "bottom": [], "left": [], "right": []}
    for port in ports:
        if port == SUPPLIES[0]:
            sides["top"].append(port)
        elif port == SUPPLIES[1]:
            sides["bottom"].append(port)
        elif port.startswith("out"):
            sides["right"].append(port)
        else:
            sides["left"].append(port)
    return sides


def symbol_text(cell, ports, source):
    """An xschem symbol of subcircuit cell with its pin records in port order."""
    pitch, stub, half_width = 20, 20, 60
    sides = _sides(ports)
    rows = max(len(sides["left"]), len(sides["right"]), 1)
    half_height = rows * pitch // 2 + 20
    places = {}
    for side in ("left", "right"):
        for index, port in enumerate(sides[side]):
            x = -half_width - stub if side == "left" else half_width + stub
            places[port] = (side, x, -(rows - 1) * pitch // 2 + index * pitch)
    for side in ("top", "bottom"):
        count = len(sides[side])
        for index, port in enumerate(sides[side]):
            y = -half_height - stub if side == "top" else half_height + stub
            places[port] = (side, -(count - 1) * pitch // 2 + index * pitch, y)

    symbol_properties = 'type=primitive\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n'
    lines = _header(f"Generated by fujsampleprims.symbols (make symbols) from {source}", symbol_properties)

    # body and stubs
    left, right, top, bottom = -half_width, half_width, -half_height, half_height
    for x1, y1, x2, y2 in ((left, top, right, top), (right, top, right, bottom),
                           (left, bottom, right, bottom), (left, top, left, bottom)):
        lines.append(f"L 4 {_ends(x1, y1, x2, y2)} {{}}")
    for port in ports:
        side, x, y = places[port]
        inner = {"left": (left, y), "right": (right, y), "top": (x, top), "bottom": (x, bottom)}[side]
        lines.append(f"L 4 {_ends(x, y, *inner)} {{}}")

    # pins in port order, which is the netlist's
    for port in ports:
        side, x, y = places[port]
        direction = "out" if side == "right" else "inout" if side in ("top", "bottom") else "in"
        lines.append(f"B {PIN_LAYER} {x - 2.5:g} {y - 2.5:g} {x + 2.5:g} {y + 2.5:g} {{{_props(name=port, dir=direction)}}}")

    # names
    for port in ports:
        side, x, y = places[port]
        if side == "left":
            lines.append(_text(port, left + 5, y - 6))
        elif side == "right":
            lines.append(_text(port, right - 5, y - 6, flip=1))
        elif side == "top":
            lines.append(_text(port, x - 8, top + 4))
        else:
            lines.append(_text(port, x - 8, bottom - 16))
    lines.append(_text("@symname", 10, bottom + 4, size=0.25))
    lines.append(_text("@name", 10, top - 24, size=0.25))
    return "\n".join(lines) + "\n"


# testbenches

@dataclass(frozen=True)
class Instance:
    name: str
    nets: list
    cell: str
    notes: list


@dataclass(frozen=True)
class Source:
    name: str
    plus: str
    minus: str
    value: str
    notes: list


@dataclass
class Bench:
    title: str
    header: list = field(default_factory=list)
    tail: list = field(default_factory=list)
    instance: Instance = None
    sources: list = field(default_factory=list)


def _tidy(lines):
    """Lines with blank runs cut to one and no blank line at either end."""
    kept = []
    for line in lines:
        if line.strip() or (kept and kept[-1].strip()):
            kept.append(line.rstrip())
    while kept and not kept[-1].strip():
        kept.pop()
    return kept


def _repointed(line, bench_folder, deck_folder):
    """An .include or .lib line whose relative path is taken from the bench's folder to the deck's."""
    words = line.split()
    if len(words) < 2 or words[0].lower() not in (".include", ".inc", ".lib"):
        return line
    name = words[1].strip('"')
    if name.startswith(("/", "$", "~")) or (words[0].lower() == ".lib" and len(words) < 3):
        return line
    moved = os.path.relpath(os.path.normpath(Path(bench_folder) / name), deck_folder)
    return " ".join([words[0], moved, *words[2:]])


def read_bench(path, deck_folder):
    """Split a one-cell bench into what is drawn and the two code blocks of its schematic.

    The subcircuit instance and the voltage sources are drawn; .lib, .include and .param lines go
    to the header block, the rest up to .end to the closing block. Comments stay with the line
    that follows them, and those before a drawn line become notes.
    """
    path = Path(path)
    if not path.is_file():
        raise SymbolError(f"no bench {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not lines[0].strip():
        raise SymbolError(f"{path}: no title line")

    bench = Bench(lines[0].strip())
    pending = []
    control = False
    for number, line in _logical_lines("\n".join(lines[1:])):
        number += 1
        stripped = line.strip()
        if control:
            bench.tail.append(line)
            control = stripped.lower() != ".endc"
            continue
        if not stripped or stripped.startswith("*"):
            pending.append(stripped)
            continue
        keyword = stripped.split()[0].lower()
        if keyword == ".end":
            break
        if keyword.startswith("."):
            block = bench.header if keyword in _HEADER else bench.tail
            block.extend(pending)
            block.append(_repointed(stripped, path.parent, deck_folder))
            pending = []
            control = keyword == ".control"
            continue

        notes = [comment.lstrip("* ") for comment in pending if comment]
        pending = []
        if keyword.startswith("x"):
            if bench.instance:
                raise SymbolError(f"{path} line {number}: a second subcircuit instance, and only one is drawn")
            words = stripped.split()
            if len(words) < 3 or any("=" in word for word in words):
                raise SymbolError(f"{path} line {number}: an instance that is not drawn: {stripped}")
            bench.instance = Instance(words[0], words[1:-1], words[-1], notes)
        elif keyword.startswith("v"):
            words = stripped.split(maxsplit=3)
            if len(words) < 4:
                raise SymbolError(f"{path} line {number}: a source with no value: {stripped}")
            bench.sources.append(Source(*words, notes))
        else:
            raise SymbolError(f"{path} line {number}: only the cell and voltage sources are drawn: {stripped}")

    if control:
        raise SymbolError(f"{path}: .control has no .endc")
    if not bench.instance:
        raise SymbolError(f"{path}: no subcircuit instance")
    bench.tail.extend(pending)
    bench.header, bench.tail = _tidy(bench.header), _tidy(bench.tail)
    return bench


def _label(x, y, net, name, flip=0):
    if net == "0":
        return _instance("gnd.sym", x, y, name=name, lab="0")
    return _instance("lab_pin.sym", x, y, flip=flip, name=name, lab=net)


def testbench_text(bench, symbol, source):
    """An xschem testbench that draws bench around an instance of symbol."""
    instance = bench.instance
    name, nets, cell = instance.name, instance.nets, instance.cell
    if cell != Path(symbol).stem:
        raise SymbolError(f"{source}: the instance is of {cell}, not of {Path(symbol).stem}")
    pins = read_pins(symbol)
    if len(nets) != len(pins):
        raise SymbolError(f"{source}: {name} has {len(nets)} nets, and {symbol} {len(pins)} pins")

    lines = _header(f"Generated by fujsampleprims.symbols (make symbols) from {source}")
    texts, wires, instances = [], [], []
    labels = itertools.count(1)

    # the cell
    reach = 40
    instances.append(_instance(f"{cell}.sym", 0, 0, name=name))
    for pin, net in zip(pins, nets):
        horizontal = abs(pin.x) >= abs(pin.y)
        step = (reach if pin.x > 0 else -reach, 0) if horizontal else (0, reach if pin.y > 0 else -reach)
        end = (pin.x + step[0], pin.y + step[1])
        wires.append(_wire(pin.x, pin.y, *end, net))
        instances.append(_label(*end, net, f"l{next(labels)}", flip=1 if step[0] > 0 else 0))
    for index, note in enumerate(instance.notes):
        texts.append(_text(note, -200, -160 + 20 * index))

    # sources in a column, each note above its group
    x, y = 400, -200
    for source in bench.sources:
        y += 30 * len(source.notes)
        for index, note in enumerate(source.notes):
            texts.append(_text(note, x - 40, y - 60 - 30 * (len(source.notes) - index), size=0.25))
        wires.append(_wire(x, y - 30, x, y - 50, source.plus))
        wires.append(_wire(x, y + 30, x, y + 50, source.minus))
        instances.append(_instance("vsource.sym", x, y, name=source.name, value=source.value))
        instances.append(_label(x, y - 50, source.plus, f"l{next(labels)}"))
        instances.append(_label(x, y + 50, source.minus, f"l{next(labels)}"))
        y += 160

    # the deck's own lines
    header = [bench.title, *bench.header]
    instances.append(_instance("code_shown.sym", -700, -400, name="header", only_toplevel="false",
                               place="header", value="\n".join(header)))
    instances.append(_instance("code_shown.sym", -700, 200, name="control", only_toplevel="false",
                               value="\n".join(bench.tail)))
    return "\n".join(lines + texts + wires + instances) + "\n"


# command line

def _write(text, out):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.symbols", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    symbol = commands.add_parser("symbol", help="write a cell's symbol from its .subckt line")
    symbol.add_argument("netlist")
    symbol.add_argument("--cell", required=True)
    symbol.add_argument("-o", "--out", required=True)

    testbench = commands.add_parser("testbench", help="draw a one-cell bench as a testbench schematic")
    testbench.add_argument("bench")
    testbench.add_argument("--symbol", required=True, help="the cell's symbol, beside the schematic")
    testbench.add_argument("-o", "--out", required=True)
    testbench.add_argument("--deck-folder", help="where xschem writes the deck (default: the schematic's folder)")

    checked = commands.add_parser("check", help="hold a symbol's pin order to a subcircuit's ports")
    checked.add_argument("symbol")
    checked.add_argument("netlist")
    checked.add_argument("--cell", help="default: the symbol's name")

    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "symbol":
            ports = read_ports(arguments.netlist, arguments.cell)
            _write(symbol_text(arguments.cell, ports, arguments.netlist), arguments.out)
        elif arguments.command == "testbench":
            deck_folder = arguments.deck_folder or str(Path(arguments.out).parent)
            bench = read_bench(arguments.bench, deck_folder)
            _write(testbench_text(bench, arguments.symbol, arguments.bench), arguments.out)
        else:
            pins = check(arguments.symbol, arguments.netlist, arguments.cell)
            print(f"{arguments.symbol}: {' '.join(pins)}")
    except SymbolError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
