"""Dynamic linearity of a sampler from a coherent record of held samples (benches/linearity.sp)."""

import argparse
import csv
import math
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import figures, runs

ROOT = Path(__file__).resolve().parents[2]

SHORTEST = 64
# THD sums the 2nd to the 9th harmonic
HARMONICS = 9
# The input record is an ideal source read at the sample instants, so anything above this beside
# its fundamental means that the stated cycle count is not what the deck ran.
INPUT_SPUR_DBC = -80.0
# below this, against the input, the held record has no fundamental to measure against
FLOOR_GAIN = 1e-6

# the runs behind data/linearity.csv: cell, configuration, corners
RUNS = [
    ("sample_hold", "benches/studies.toml", ["tt", "ss_cold", "ss_hot", "ff_hot"]),
    ("sample_hold_boot", "benches/sampler_studies.toml", ["tt", "ss_hot", "ff_hot"]),
]
COLUMNS = ["cell", "corner", "sfdr_dB", "thd_dB", "gain", "phase_deg", "spur_harmonic", "input_MHz", "samples"]


class LinearityError(Exception):
    pass


@dataclass(frozen=True)
class Linearity:
    sfdr_dB: float
    thd_dB: float
    gain: float
    phase_deg: float
    # the largest spur's bin, and the lowest harmonic that folds onto it (0 for none)
    spur_bin: int
    spur_harmonic: int
    # dBc of each harmonic from the 2nd on
    harmonics_dBc: dict


def harmonic_bin(order, cycles, count):
    """The bin in the first Nyquist zone that harmonic order of a tone at bin cycles folds onto."""
    place = (order * cycles) % count
    return min(place, count - place)


def _whole(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        number = math.nan
    if isinstance(value, bool) or not math.isfinite(number) or number != int(number):
        raise LinearityError(f"{name} is {value}, not a whole number")
    return int(number)


def _record(values, name):
    try:
        record = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise LinearityError(f"the {name} record holds something that is not a number") from None
    if record.ndim != 1:
        raise LinearityError(f"the {name} record is not a list of numbers")
    if not np.all(np.isfinite(record)):
        raise LinearityError(f"the {name} record holds a value that is not finite")
    return record


def harmonic_bins(cycles, count, harmonics):
    """The bins of the 2nd to the highest harmonic, refused where two fall together or on DC or the tone."""
    if harmonics < 2:
        raise LinearityError(f"the highest harmonic is {harmonics}, so there is no harmonic to sum")
    taken = {0: "DC", cycles: "the fundamental"}
    bins = {}
    for order in range(2, harmonics + 1):
        place = harmonic_bin(order, cycles, count)
        if place in taken:
            raise LinearityError(f"harmonic {order} of {cycles} cycles in {count} samples falls on {taken[place]} (bin {place})")
        taken[place] = f"harmonic {order}"
        bins[order] = place
    return bins


def analyse(held, reference, cycles, harmonics=HARMONICS):
    """SFDR and THD of the held record, and its fundamental against the reference record.

    Both records are taken at the same instants, cycles is the input's whole number of cycles in the
    record, and no window is applied, so every tone falls on one bin.
    """
    held = _record(held, "held")
    reference = _record(reference, "input")
    count = len(held)
    if count < SHORTEST:
        raise LinearityError(f"the record has {count} samples, fewer than {SHORTEST}")
    if len(reference) != count:
        raise LinearityError(f"the input record has {len(reference)} samples and the held record {count}")
    cycles = _whole(cycles, "the cycle count")
    harmonics = _whole(harmonics, "the highest harmonic")
    if not 0 < cycles < count / 2:
        raise LinearityError(f"{cycles} cycles in {count} samples is not below the Nyquist frequency")
    if math.gcd(cycles, count) != 1:
        raise LinearityError(f"{cycles} cycles and {count} samples share the factor {math.gcd(cycles, count)}, "
                             "so the record repeats itself")
    bins = harmonic_bins(cycles, count, harmonics)

    # one-sided power per bin, DC left out
    def powers(record):
        spectrum = np.fft.rfft(record) / count
        power = 2 * np.abs(spectrum) ** 2
        power[0] = 0.0
        if count % 2 == 0:
            power[-1] /= 2
        return spectrum, power

    held_spectrum, held_power = powers(held)
    input_spectrum, input_power = powers(reference)

    # the input must be a clean sine at the stated bin
    input_tone = input_power[cycles]
    if input_tone == 0:
        raise LinearityError("the input record has no tone")
    others = input_power.copy()
    others[cycles] = 0.0
    worst = int(np.argmax(others))
    if others[worst] > input_tone * 10 ** (INPUT_SPUR_DBC / 10):
        raise LinearityError(f"the input record is not a sine of {cycles} cycles in {count} samples "
                             f"(bin {worst} is at {10 * math.log10(others[worst] / input_tone):.1f} dBc)")

    gain = abs(held_spectrum[cycles]) / abs(input_spectrum[cycles])
    if gain < FLOOR_GAIN:
        raise LinearityError("the held record has no fundamental")
    phase = math.degrees(np.angle(held_spectrum[cycles] / input_spectrum[cycles]))

    tone = held_power[cycles]
    spurs = held_power.copy()
    spurs[cycles] = 0.0
    spur_bin = int(np.argmax(spurs))
    if spurs[spur_bin] == 0:
        raise LinearityError("every bin but the fundamental is exactly zero, so SFDR has no bound")
    folded = [order for order, place in bins.items() if place == spur_bin]

    levels = {order: 10 * math.log10(held_power[place] / tone) if held_power[place] > 0 else -math.inf
              for order, place in bins.items()}
    distortion = sum(held_power[place] for place in bins.values())
    return Linearity(
        sfdr_dB=10 * math.log10(tone / spurs[spur_bin]),
        thd_dB=10 * math.log10(distortion / tone) if distortion > 0 else -math.inf,
        gain=gain,
        phase_deg=phase + 0.0,
        spur_bin=spur_bin,
        spur_harmonic=min(folded) if folded else 0,
        harmonics_dBc=levels,
    )


@dataclass(frozen=True)
class Record:
    held: list
    reference: list
    cycles: float
    period_ns: float

    @property
    def input_MHz(self):
        return 1e3 * self.cycles / (len(self.held) * self.period_ns)


def read(text, source="output"):
    """The record that benches/linearity.sp printed: its counts, its sample period and the two records."""
    try:
        found = figures.parse(text, source)
    except figures.FigureError as error:
        raise LinearityError(str(error)) from None
    try:
        figures.require(found, ["cycle_count", "sample_count", "sample_period_ns"], 1)
        count = _whole(found["sample_count"][0], "the sample count")
        figures.require(found, ["input_mV", "held_mV"], count)
    except figures.FigureError as error:
        raise LinearityError(f"{source}: {error}") from None
    period = found["sample_period_ns"][0]
    if not period > 0:
        raise LinearityError(f"{source}: the sample period is {period} ns")
    return Record([value / 1e3 for value in found["held_mV"]], [value / 1e3 for value in found["input_mV"]],
                  found["cycle_count"][0], period)


def read_file(path):
    path = Path(path)
    if not path.is_file():
        raise LinearityError(f"no {path}")
    return read(path.read_text(errors="replace"), str(path))


def lines(record, result):
    """The figures as name = number lines."""
    shown = [
        f"sfdr_dB = {result.sfdr_dB:.6g}",
        f"thd_dB = {result.thd_dB:.6g}",
        f"gain = {result.gain:.6g}",
        f"phase_deg = {result.phase_deg:.6g}",
        f"spur_bin = {result.spur_bin}",
        f"spur_harmonic = {result.spur_harmonic}",
    ]
    shown += [f"harmonic{order}_dBc = {level:.6g}" for order, level in result.harmonics_dBc.items()]
    shown += [f"input_MHz = {record.input_MHz:.8g}"]
    return shown


def _tree():
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True,
                                check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "a tree outside git"
    return f"commit {commit}" + (" with uncommitted changes" if changed else "")


def _command(cell, config, corners, folder, jobs):
    return f"signoff sim {config} linearity --corner {','.join(corners)} --samples 0 -j {jobs} --out {folder}/{cell}"


def table(folder, out, simulate=True, jobs=2):
    """Run (or with simulate off, read) the linearity bench of both cells and write the CSV table."""
    folder = Path(folder)
    commands = [_command(cell, config, corners, folder, jobs) for cell, config, corners in RUNS]
    if simulate:
        for cell, config, corners in RUNS:
            try:
                runs.simulate(config, "linearity", ROOT / folder / cell, corners=corners, schematic=False, jobs=jobs)
            except runs.RunError as error:
                raise LinearityError(str(error)) from None

    rows = []
    for cell, _, corners in RUNS:
        for corner in corners:
            record = read_file(ROOT / folder / cell / "spec" / "linearity" / corner / "run.log")
            result = analyse(record.held, record.reference, record.cycles)
            rows.append([cell, corner, f"{result.sfdr_dB:.2f}", f"{result.thd_dB:.2f}", f"{result.gain:.5f}",
                         f"{result.phase_deg:.3f}", str(result.spur_harmonic), f"{record.input_MHz:.6f}",
                         str(len(record.held))])

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with out.open("w", newline="") as handle:
        handle.write(f"# written by python -m fujsampleprims.linearity --table from the runs of {'; '.join(commands)} "
                     f"on {_tree()}\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        writer.writerows(rows)
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.linearity",
                                     description="SFDR, THD, gain and phase of a linearity run's held samples")
    parser.add_argument("log", nargs="?", help="the deck's output (default: run.log in $SIGNOFF_DIR, as signoff's post)")
    parser.add_argument("--harmonics", type=int, default=HARMONICS, help="highest harmonic in THD")
    parser.add_argument("--table", metavar="CSV", help="run both cells and write the table here")
    parser.add_argument("--runs", default="build/linearity", help="the table's run folder")
    parser.add_argument("--reuse", action="store_true", help="read the table's runs as they are, without simulating")
    parser.add_argument("-j", type=int, default=2, help="signoff sim's parallel runs for the table")
    args = parser.parse_args(argv)
    try:
        if args.table:
            for row in table(args.runs, args.table, simulate=not args.reuse, jobs=args.j):
                print(",".join(row))
            return 0
        if args.log:
            log = args.log
        elif os.environ.get("SIGNOFF_DIR"):
            log = Path(os.environ["SIGNOFF_DIR"]) / "run.log"
        else:
            raise LinearityError("give the deck's output, or run as signoff's post with SIGNOFF_DIR set")
        record = read_file(log)
        result = analyse(record.held, record.reference, record.cycles, args.harmonics)
    except LinearityError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(record, result)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
