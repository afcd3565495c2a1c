"""Figures that a bench run prints as name = number lines."""

import re

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# A vector print such as "v(out) = 0.4" has no plain name, so it is not a figure.
_FIGURE = re.compile(r"\s*([A-Za-z_]\w*)\s*=(.*)")


class FigureError(Exception):
    pass


def parse(text, source="output"):
    """{name: [values in printed order]} of every name = number line."""
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = _FIGURE.fullmatch(line)
        if not match:
            continue
        value = match[2].strip()
        if not re.fullmatch(NUMBER, value):
            raise FigureError(f"{source} line {number}: {match[1]} has no readable number: {line.strip()!r}")
        found.setdefault(match[1], []).append(float(value))
    return found


def require(figures, names, count=None):
    """Fail unless every name was printed, and exactly count times where count is given."""
    for name in names:
        if name not in figures:
            raise FigureError(f"figure {name} was not printed")
        if count is not None and len(figures[name]) != count:
            raise FigureError(f"figure {name} was printed {len(figures[name])} times, not {count}")
