"""Candidates of the front end's bias and sizes, each run through its benches at every corner."""

import argparse
import copy
import csv
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import bootstrap, design, netlist, runs, tomlfile

CONFIG = "benches/frontend_studies.toml"
DESIGN = "designs/cap_frontend.toml"
GRID = "designs/studies/cap_frontend_grid.toml"
CORNERS = bootstrap.CORNERS
BENCHES = ("settle", "fe_noise", "study_frontend_op", "study_frontend_reset")

# (column, how it is found): a row of signoff's values with the least or greatest value, or a
# figure of a study deck's log at every corner with the pick over the corners
COLUMNS = (
    ("settle_ns", ("row", "fe_settling", max)),
    ("noise_uV", ("row", "fe_noise", max)),
    ("follow_low_V", ("row", "follower_level", min)),
    ("follow_high_V", ("row", "follower_level", max)),
    ("sink_headroom_V", ("log", ("study_frontend_op", "sink_headroom_V"), min)),
    ("reset_ns", ("log", ("study_frontend_reset", "reset_ns"), max)),
    ("hold_drift_uV", ("log", ("study_frontend_reset", "hold_drift_uV"), lambda values: max(values, key=abs))),
)


class SizingError(Exception):
    pass


def _toml(value):
    return f'"{value}"' if isinstance(value, str) else repr(value)


def write_point(data, path, note):
    """A design point's table as TOML, tables after plain keys."""
    lines = [f"# {note}"]
    lines += [f"{key} = {_toml(value)}" for key, value in data.items() if not isinstance(value, dict)]

    def tables(prefix, table):
        leaves = [(key, value) for key, value in table.items() if not isinstance(value, dict)]
        if leaves:
            lines.extend(["", f"[{prefix}]"])
            lines.extend(f"{key} = {_toml(value)}" for key, value in leaves)
        for key, value in table.items():
            if isinstance(value, dict):
                tables(f"{prefix}.{key}", value)

    for key, value in data.items():
        if isinstance(value, dict):
            tables(key, value)
    Path(path).write_text("\n".join(lines) + "\n")


def candidate(base, changes):
    """The base design point's table with changes such as {"follower.nmos.w": 20} applied."""
    data = copy.deepcopy(base)
    for dotted, value in changes.items():
        *groups, key = dotted.split(".")
        table = data
        for group in groups:
            if not isinstance(table.get(group), dict):
                raise SizingError(f"{dotted}: no table '{group}' in the design point")
            table = table[group]
        if key not in table:
            raise SizingError(f"{dotted}: no key '{key}' in the design point")
        table[key] = value
    return data


def run(name, data, folder, corners=CORNERS, defines=None):
    """Render one candidate, run the benches at the corners and return {column: value}; defines
    are more -D settings of the configuration, such as another sampler."""
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    point_path = folder / "design.toml"
    write_point(data, point_path, f"candidate {name}, written by fujsampleprims.sizing.frontend from {DESIGN}")
    point = design.load_frontend(point_path)
    cell = folder / "cap_frontend.spice"
    cell.write_text(netlist.render_frontend(point))
    at = {"vbias": f"{point.vbias:g}", "ibias": f"{point.ibias:g}"}
    where = runs.simulate(CONFIG, BENCHES, folder / "run", corners=corners, defines={**(defines or {}), "schematic": cell},
                          at=at, misses=True)

    found = runs.values(where)
    result = {}
    for column, (kind, source, pick) in COLUMNS:
        if kind == "row":
            values = runs.row(found, source)
        else:
            bench, figure = source
            values = []
            for corner in corners:
                place = f"{corner} ibias={at['ibias']} vbias={at['vbias']}"
                values += runs.log_figures(where, bench, place, {figure: 1})[figure]
        result[column] = pick(values)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.sizing.frontend")
    parser.add_argument("--grid", default=GRID, help="[[candidate]] tables of dotted keys and values, each named")
    parser.add_argument("--design", default=DESIGN, help="the point whose other keys every candidate keeps")
    parser.add_argument("--out", default="build/size_frontend")
    parser.add_argument("-j", "--jobs", type=int, default=4, help="candidates side by side, one core each")
    args = parser.parse_args(argv)
    try:
        base = tomlfile.read(args.design, SizingError)
        grid = tomlfile.read(args.grid, SizingError).get("candidate")
        if not isinstance(grid, list) or not grid:
            raise SizingError(f"{args.grid}: no [[candidate]] table")
        if any("name" not in entry for entry in grid):
            raise SizingError(f"{args.grid}: a candidate has no name")
    except SizingError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    def one(entry):
        changes = {key: value for key, value in entry.items() if key != "name"}
        try:
            return entry["name"], run(entry["name"], candidate(base, changes), args.out)
        except (SizingError, runs.RunError, design.DesignError) as error:
            return entry["name"], str(error)

    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(one, grid))

    names = [column for column, _ in COLUMNS]
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    with (out / "candidates.csv").open("w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["candidate", *names, "error"])
        for name, result in results:
            if isinstance(result, str):
                writer.writerow([name, *[""] * len(names), result])
            else:
                writer.writerow([name, *[f"{result[column]:.4g}" for column in names], ""])
    print(f"{'candidate':16}" + "".join(f"{column:>17}" for column in names))
    failed = 0
    for name, result in results:
        if isinstance(result, str):
            failed += 1
            print(f"{name:16} error: {result}")
        else:
            print(f"{name:16}" + "".join(f"{result[column]:17.4g}" for column in names))
    print(f"wrote {out / 'candidates.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
