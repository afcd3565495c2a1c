"""Transient noise of the sampler, with its source sized from the .noise bench."""

import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from . import design as design_points
from . import handcheck, handmodel, kit, netlist, runs

CONFIG = "benches/studies.toml"
CORNER = "tt"
INPUT = 0.4
CYCLES = 200

# the trnoise deck's track window, 5 ns to 100 ns
TRACK_NS = 95.0
# noise points per time constant
STEPS_PER_TAU = 10
# tolerances are this many standard deviations of the estimate from the count of samples
SIGMAS = 4.0


class NoiseError(Exception):
    pass


@dataclass(frozen=True)
class Source:
    density_nV: float
    total_uV: float
    bandwidth_GHz: float
    tau_ns: float
    step_ps: float
    amplitude_uV: float

    def at(self, scale=1.0):
        """Deck parameters, with the amplitude scaled for a deliberately wrong source."""
        return {"na": f"{self.amplitude_uV * scale:.6g}u", "nt": f"{self.step_ps:.6g}p"}


def size(total_uV, density_nV):
    """The input source that gives the .noise output: white density, time step and rms amplitude.

    The output density at low frequency is the input-referred density, since the track-mode gain is
    one there. The noise bandwidth is total^2 / density^2, which for one pole is 1 / (4 tau). A
    trnoise source with rms amplitude NA and step NT has a one-sided density of 2 NA^2 NT.
    """
    for name, value in (("onoise_total", total_uV), ("output density", density_nV)):
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} must be a positive number, not {value}")
    total = total_uV * 1e-6
    density = density_nV * 1e-9
    bandwidth = total**2 / density**2
    tau = 1 / (4 * bandwidth)
    step = tau / STEPS_PER_TAU
    amplitude = density / math.sqrt(2 * step)
    return Source(density_nV, total_uV, bandwidth * 1e-9, tau * 1e9, step * 1e12, amplitude * 1e6)


def rms(values):
    """The rms about the mean."""
    if len(values) < 2:
        raise NoiseError(f"{len(values)} samples, at least 2 are needed")
    if not all(math.isfinite(value) for value in values):
        raise NoiseError("a sample is not a number")
    mean = sum(values) / len(values)
    return math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def held_tolerance(count):
    """Relative tolerance of an rms from count independent samples, 1 / sqrt(2 (count - 1)) a sigma."""
    return SIGMAS / math.sqrt(2 * (count - 1))


def track_tolerance(tau_ns, window_ns=TRACK_NS):
    """Relative tolerance of the rms of one-pole noise over a window, sqrt(tau / (2 window)) a sigma."""
    return SIGMAS * math.sqrt(tau_ns / (2 * window_ns))


@dataclass(frozen=True)
class Comparison:
    name: str
    transient_uV: float
    noise_uV: float
    tolerance: float

    @property
    def ratio(self):
        return self.transient_uV / self.noise_uV

    @property
    def passed(self):
        return abs(self.ratio - 1) <= self.tolerance

    def line(self):
        verdict = "pass" if self.passed else "FAIL"
        return (
            f"{self.name:<10} trnoise {self.transient_uV:8.4g} uV  .noise {self.noise_uV:8.4g} uV  "
            f"ratio {self.ratio:6.3f}  tolerance {self.tolerance:5.1%}  {verdict}"
        )


def _one(found, name):
    values = found.get(name)
    if not values:
        raise NoiseError(f"figure {name} was not printed")
    if len(values) != 1:
        raise NoiseError(f"figure {name} was printed {len(values)} times, not once")
    return values[0]


def compare(source, transient):
    """The track-mode and held rms of the trnoise run against the .noise figures at the same point."""
    held = transient.get("held_uV")
    if not held:
        raise NoiseError("figure held_uV was not printed")
    if len(held) != CYCLES:
        raise NoiseError(f"figure held_uV was printed {len(held)} times, not {CYCLES}")
    track = _one(transient, "track_rms_uV")
    return [
        Comparison("track", track, source.total_uV, track_tolerance(source.tau_ns)),
        Comparison("held", rms(held), source.total_uV, held_tolerance(len(held))),
    ]


def from_noise(found):
    """The source sized from the noise bench's figures at the input of INPUT V."""
    try:
        total = handcheck.at_input(found["sampled_noise_uV"], INPUT)
        density = handcheck.at_input(found["noise_density_nV"], INPUT)
    except KeyError as error:
        raise NoiseError(f"figure {error.args[0]} was not printed") from None
    except handcheck.CheckError as error:
        raise NoiseError(str(error)) from None
    return size(total, density)


def simulate(point, folder, scales=(1.0,)):
    """Run the noise bench, size the source from it, then run the trnoise deck at each scale of it.

    Returns the source and the trnoise figures of each scale, on the same netlist.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "cell.spice"
    schematic.write_text(netlist.render(point))
    defines = {"schematic": schematic}

    where = runs.simulate(CONFIG, "noise", folder / "noise", corners=CORNER, defines=defines)
    source = from_noise(runs.log_figures(where, "noise", CORNER))

    def one(scale):
        settings = source.at(scale)
        where = runs.simulate(
            CONFIG, "trnoise", folder / f"trnoise_{scale:g}", corners=CORNER, defines=defines, at=settings
        )
        place = " ".join([CORNER] + [f"{name}={value}" for name, value in settings.items()])
        return runs.log_figures(where, "trnoise", place)

    with ThreadPoolExecutor(max_workers=len(scales)) as pool:
        found = list(pool.map(one, scales))
    return source, dict(zip(scales, found))


BOLTZMANN = 1.380649e-23


def nyquist_ratio(density_nV, ron_ohm, temp_C):
    """Output density squared over 4kT R_on: one where the channel gives its thermal-equilibrium noise."""
    if not (math.isfinite(ron_ohm) and ron_ohm > 0 and math.isfinite(density_nV) and density_nV >= 0):
        raise NoiseError(f"density {density_nV} nV and R_on {ron_ohm} ohm must be finite, R_on above zero")
    return (density_nV * 1e-9) ** 2 / (4 * BOLTZMANN * (temp_C + 273.15) * ron_ohm)


def equilibrium(point, corners, folder):
    """Rows (corner, input, noise uV, density nV, R_on ohm, ratio) from the noise and ron benches."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    schematic = folder / "cell.spice"
    schematic.write_text(netlist.render(point))
    where = runs.simulate(CONFIG, ("noise", "ron"), folder / "runs", corners=corners, defines={"schematic": schematic})
    rows = []
    for corner in corners:
        temp = handmodel.corner(corner).temp
        noise = runs.log_figures(where, "noise", corner)
        ron = runs.log_figures(where, "ron", corner)
        count = len(handmodel.INPUTS)
        for name, found in (("sampled_noise_uV", noise), ("noise_density_nV", noise), ("ron_ohm", ron)):
            if len(found.get(name, [])) != count:
                raise NoiseError(f"{corner}: figure {name} was printed {len(found.get(name, []))} times, not {count}")
        for index, level in enumerate(handmodel.INPUTS):
            density, resistance = noise["noise_density_nV"][index], ron["ron_ohm"][index]
            ratio = nyquist_ratio(density, resistance, temp)
            rows.append((corner, level, noise["sampled_noise_uV"][index], density, resistance, ratio))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.trnoise")
    parser.add_argument("design", help="design point, designs/NAME.toml")
    parser.add_argument("--out", default="build/trnoise", help="folder for the runs")
    parser.add_argument("--scale", type=float, default=1.0, help="source amplitude against the sized one")
    parser.add_argument("--equilibrium", metavar="CORNERS", help="print the .noise density against 4kT R_on instead")
    args = parser.parse_args(argv)
    if args.equilibrium:
        try:
            rows = equilibrium(design_points.load(args.design), args.equilibrium.split(","), args.out)
        except (NoiseError, design_points.DesignError, kit.KitError, runs.RunError, handmodel.HandModelError) as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"{'corner':>8}  {'vin V':>6}  {'noise uV':>9}  {'nV/rtHz':>8}  {'R_on ohm':>9}  {'S/4kTR':>7}")
        for corner, level, total, density, resistance, ratio in rows:
            print(f"{corner:>8}  {level:6.2f}  {total:9.4g}  {density:8.4g}  {resistance:9.4g}  {ratio:7.3f}")
        return 0
    try:
        point = design_points.load(args.design)
        source, transient = simulate(point, args.out, (args.scale,))
        comparisons = compare(source, transient[args.scale])
    except (NoiseError, design_points.DesignError, kit.KitError, runs.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"{args.design} at {CORNER}, {INPUT} V in track")
    print(
        f"source: {source.density_nV:.4g} nV/sqrt(Hz) for {source.total_uV:.4g} uV, noise bandwidth "
        f"{source.bandwidth_GHz:.4g} GHz, tau {source.tau_ns:.4g} ns, step {source.step_ps:.4g} ps, "
        f"amplitude {source.amplitude_uV * args.scale:.4g} uV (scale {args.scale:g})"
    )
    for item in comparisons:
        print(item.line())
    return 0 if all(item.passed for item in comparisons) else 1


if __name__ == "__main__":
    sys.exit(main())
