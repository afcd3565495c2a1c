"""A table of every row of a configuration at its worst place, for one or more runs side by side.

    python -m fujsampleprims.rowtable CONFIG LABEL=RUN [LABEL=RUN ...] -o FILE.rst

RUN is a folder that `signoff run` or `signoff sim` wrote (it holds spec/values.csv). A row's worst
value is the one with the least margin to its limits, over every place it was judged (corner,
supply, edge times, sample). The table gives that value, its place and the margin over the limit.
A row that a run printed no value for says so in its cell; a run that lacks spec/values.csv, or a
garbled line in it, stops the command.
"""

import argparse
import shlex
import sys
from dataclasses import dataclass
from pathlib import Path

from . import runs
from .sizing.study import Rule, SizingError, bound, read_specs


class TableError(Exception):
    pass


@dataclass(frozen=True)
class Limit(Rule):
    """A row with its unit, and whether it is a stretch row."""

    unit: str = ""
    stretch: bool = False

    def text(self):
        if self.low is not None and self.high is not None:
            return f"{self.low:g} to {self.high:g} {self.unit}".strip()
        if self.high is not None:
            return f"at most {self.high:g} {self.unit}".strip()
        return f"at least {self.low:g} {self.unit}".strip()


def limits(config):
    """Every row of a configuration and its includes, in order, with its bounds."""
    try:
        specs = read_specs(config)
    except SizingError as error:
        raise TableError(str(error)) from None
    found = []
    for spec in specs:
        name = spec.get("name")
        try:
            low, high = bound(spec, "min"), bound(spec, "max")
        except SizingError as error:
            raise TableError(str(error)) from None
        if not name or (low is None and high is None):
            raise TableError(f"{config}: a row without a name or without min and max")
        found.append(Limit(name, spec.get("figure", ""), low, high, None, unit=spec.get("unit", ""),
                           stretch=bool(spec.get("stretch"))))
    return found


@dataclass(frozen=True)
class Worst:
    value: float
    where: str
    relative: float


def worst_of(limit, values):
    """The value of least margin among a row's values; the first of equal ones, or None."""
    picked = None
    for item in values:
        if item.row != limit.name:
            continue
        relative = limit.margin(item.value) / limit.scale
        if picked is None or relative < picked.relative:
            picked = Worst(item.value, item.where, relative)
    return picked


def cell(worst):
    if worst is None:
        return "no value printed"
    return f"{worst.value:.4g} at {worst.where} ({worst.relative:+.3f})"


def least(rows, values):
    """(row, worst) of least margin over the rows that are not stretch rows; None if none printed."""
    found = [(limit.name, worst_of(limit, values)) for limit in rows if not limit.stretch]
    found = [(name, worst) for name, worst in found if worst is not None]
    return min(found, key=lambda item: item[1].relative) if found else None


def list_table(header, rows, widths=None):
    """RST list-table lines, a header row and the rows, each a list of cell texts."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append(f"   :widths: {' '.join(str(width) for width in widths)}")
    lines.append("")
    for row in [header, *rows]:
        lines += [f"   * - {row[0]}", *[f"     - {text}" for text in row[1:]]]
    return lines + [""]


def labelled_folders(parser, texts, what="LABEL"):
    """[(label, folder)] from LABEL=FOLDER arguments; a malformed one is a usage error."""
    found = []
    for text in texts:
        label, sep, folder = text.partition("=")
        if not sep or not label or not folder:
            parser.error(f"{text!r} is not {what}=FOLDER")
        found.append((label, Path(folder)))
    return found


def table(config, labelled):
    """RST list-table lines of every row for runs [(label, folder)], and below it the least margin
    of each run over every row that is not a stretch row."""
    rows = limits(config)
    found = []
    for label, folder in labelled:
        try:
            found.append(runs.values(folder))
        except runs.RunError as error:
            raise TableError(f"{label}: {error}") from None
    body = [[f"{limit.name} (stretch)" if limit.stretch else limit.name, limit.text(),
             *[cell(worst_of(limit, values)) for values in found]] for limit in rows]
    lines = list_table(["Row", "Limit", *[label for label, _ in labelled]], body)
    for (label, _), values in zip(labelled, found):
        picked = least(rows, values)
        text = f"{picked[0]}, {cell(picked[1])}" if picked else "no row printed a value"
        lines.append(f"Least margin over every row of {label}: {text}.")
        lines.append("")
    return lines[:-1]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.rowtable")
    parser.add_argument("config", help="sign-off configuration whose rows are listed")
    parser.add_argument("runs", nargs="+", help="LABEL=FOLDER of a signoff run or sim")
    parser.add_argument("-o", "--output", required=True, help="RST file to write")
    parser.add_argument("--title", default="", help="a line after the first, saying what the runs were")
    args = parser.parse_args(argv)
    try:
        lines = table(args.config, labelled_folders(parser, args.runs))
    except TableError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    command = "python -m fujsampleprims.rowtable " + shlex.join(argv if argv is not None else sys.argv[1:])
    head = [f".. Generated by fujsampleprims.rowtable: {command}", ""]
    if args.title:
        head += [args.title, ""]
    head += ["Each cell is the worst value, where it is, and its margin over the limit (negative: missed).", ""]
    Path(args.output).write_text("\n".join(head + lines) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
