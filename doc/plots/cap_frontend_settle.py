"""Draws doc/plots/cap_frontend_settle.png, the settle deck's rising and falling steps at one corner."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = Path(__file__).resolve().parent
START_NS = 2.05
BAND = 1e-3
LIMIT_NS = 10.0


def read(path):
    """time in ns and v(out), v(follow), v(sense) from an ngspice wrdata file of three vectors."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        words = line.split()
        if len(words) != 6:
            raise ValueError(f"{path} line {number}: {len(words)} columns, not 6")
        rows.append([float(word) for word in words])
    if len(rows) < 2:
        raise ValueError(f"{path} holds no waveform")
    return [row[0] * 1e9 for row in rows], [[row[k] for row in rows] for k in (1, 3, 5)]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python doc/plots/cap_frontend_settle.py")
    parser.add_argument("run", help="a settle run's folder, such as OUT/spec/settle/ss_hot after signoff sim --out OUT")
    parser.add_argument("--out", default=str(HERE / "cap_frontend_settle.png"))
    parser.add_argument("--title", default="")
    args = parser.parse_args(argv)
    run = Path(args.run)
    try:
        waves = {name: read(run / name) for name in ("rising", "falling")}
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, panels = plt.subplots(2, 2, figsize=(9, 6), dpi=120, sharex="col")
    for row, (name, (time, (out, follow, sense))) in enumerate(waves.items()):
        final = out[-1]
        start = out[max(k for k, t in enumerate(time) if t <= 2.0)]
        band = BAND * abs(final - start)
        whole, zoom = panels[row]

        # the whole step
        whole.plot(time, [1e3 * (value - start) for value in out], label="out", color="tab:blue")
        whole.plot(time, [1e3 * (value - start) for value in follow], label="follower output",
                   color="tab:orange", linewidth=0.8)
        whole.plot(time, [1e3 * (value - sense[0]) for value in sense], label="sense", color="tab:green",
                   linewidth=0.8)
        whole.set_xlim(1.5, 8)
        whole.set_ylabel(f"{name}: mV from 2.0 ns")
        whole.grid(True, alpha=0.3)
        whole.legend(fontsize=8, loc="best")

        # the last 0.1 %
        zoom.plot(time, [1e3 * (value - final) for value in out], label="out", color="tab:blue")
        for edge in (band, -band):
            zoom.axhline(1e3 * edge, color="tab:red", linestyle="--", linewidth=0.8)
        zoom.axvline(START_NS + LIMIT_NS, color="tab:red", linewidth=0.8)
        zoom.set_ylim(-4 * 1e3 * band, 4 * 1e3 * band)
        zoom.set_xlim(1.5, 14)
        zoom.set_ylabel("mV from final")
        zoom.grid(True, alpha=0.3)
    panels[-1][0].set_xlabel("time (ns)")
    panels[-1][1].set_xlabel("time (ns); red: 0.1 % band and the 10 ns limit")
    figure.suptitle(args.title or f"Settling of the front end at {run.name}", fontsize=10)
    figure.tight_layout()
    figure.savefig(args.out)
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
