"""Draws doc/plots/dead_zone.png, ss_cold acquisition against pedestal spread over a sizing study's trials."""

import argparse
import csv
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
ACQUISITION_NS = 5.0
SPREAD_MV = 2.0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/plots/dead_zone.py")
    parser.add_argument("study", nargs="?", default="build/size", help="output folder of python -m fujsampleprims.sizing")
    parser.add_argument("--out", default=str(HERE / "dead_zone.png"))
    args = parser.parse_args(argv)
    study = Path(args.study)
    try:
        with (study / "trials.csv").open(newline="") as handle:
            rows = list(csv.DictReader(handle))
        summary = json.loads((study / "study.json").read_text())
    except (OSError, json.JSONDecodeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    done = [row for row in rows if row["state"] == "complete"]
    if not done:
        print(f"error: {study / 'trials.csv'} holds no completed trial", file=sys.stderr)
        return 1
    groups = {
        "meets every constraint": [row for row in done if row["feasible"] == "1"],
        "misses a constraint": [row for row in done if row["feasible"] != "1"],
    }

    figure, axes = plt.subplots(figsize=(7, 4.5), dpi=120)
    for (label, group), style in zip(groups.items(), (dict(marker="o", color="tab:blue"), dict(marker="x", color="tab:gray"))):
        if group:
            axes.scatter(
                [float(row["spread_worst_mV"]) for row in group],
                [float(row["acq_ss_cold_ns"]) for row in group],
                label=f"{label} ({len(group)})",
                s=28,
                **style,
            )
    chosen = next(row for row in done if int(row["trial"]) == summary["chosen"])
    axes.scatter(
        [float(chosen["spread_worst_mV"])], [float(chosen["acq_ss_cold_ns"])],
        s=160, facecolors="none", edgecolors="tab:red", linewidths=1.5, label=f"chosen, trial {summary['chosen']}",
    )
    first = next((row for row in done if int(row["trial"]) == 0), None)
    if first is not None:
        axes.annotate("first cut", (float(first["spread_worst_mV"]), float(first["acq_ss_cold_ns"])),
                      textcoords="offset points", xytext=(6, -12), fontsize=8)
    axes.axhline(ACQUISITION_NS, color="tab:red", linestyle="--", linewidth=1, label="acquisition limit, 5 ns")
    axes.axvline(SPREAD_MV, color="tab:orange", linestyle="--", linewidth=1, label="spread limit, 2 mV")
    axes.set_xscale("log")
    axes.set_yscale("log")
    axes.set_xlabel("worst pedestal spread over tt, ss_cold, ff_hot and the clock windows (mV)")
    axes.set_ylabel("slowest acquisition at ss_cold (ns)")
    failed = len(rows) - len(done)
    axes.set_title(
        f"Sizing study, seed {summary['seed']}, {summary['trials']} trials, {failed} failed and not drawn", fontsize=10
    )
    axes.legend(fontsize=8, loc="best")
    axes.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
