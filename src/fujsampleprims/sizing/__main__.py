"""Command line of the sizing studies."""

import argparse
import importlib
import pkgutil
import sys
import time
from pathlib import Path

from .study import JOBS, Variant


def variants():
    """{name: variant} of every module of this package that defines a VARIANT."""
    found = {}
    for module in pkgutil.iter_modules([str(Path(__file__).parent)]):
        if module.name.startswith("_"):
            continue
        variant = getattr(importlib.import_module(f"{__package__}.{module.name}"), "VARIANT", None)
        if isinstance(variant, Variant):
            found[variant.name] = variant
    return found


def main(argv=None):
    found = variants()
    parser = argparse.ArgumentParser(prog="python -m fujsampleprims.sizing")
    parser.add_argument("--variant", choices=sorted(found), default="tgate", help="cell variant to size")
    parser.add_argument("--trials", type=int)
    parser.add_argument("--seed", type=int)
    parser.add_argument("--check", help="compare the hand model with simulation at this design point, and run no study")
    parser.add_argument("--out", help="folder for the trials (build/size, or build/size_boot)")
    parser.add_argument("--write", help="design point to write the chosen trial to")
    parser.add_argument("--design", help="starting point, enqueued as trial 0 (the variant's design point)")
    parser.add_argument("--config", help="sign-off configuration (the variant's own)")
    parser.add_argument("--jobs", type=int, default=JOBS, help="trials side by side; part of the study's definition")
    args = parser.parse_args(argv)
    variant = found[args.variant]
    args.out = args.out or variant.out
    args.design = args.design or str(variant.design)
    args.config = args.config or str(variant.config)
    if args.check:
        if variant.check is None:
            parser.error("--check compares the transmission gate's hand model")
        return variant.check(args.check, Path(args.out) / "handcheck")
    if args.trials is None or args.seed is None:
        parser.error("--trials and --seed are required for a study")
    if args.trials < 1 or args.jobs < 1:
        parser.error("--trials and --jobs must be at least 1")

    started = time.monotonic()
    return variant.main(args, started)


if __name__ == "__main__":
    sys.exit(main())
