"""Command line: python3 -m measure BENCH [options], files read from $SIGNOFF_DIR."""

import argparse
import os
import sys
from pathlib import Path

from .clock import measure_clock
from .convert import measure_convert
from .errors import MeasureError
from .gain import measure_gain
from .rejection import measure_rejection
from .settling import measure_settling
from .startup import measure_startup
from .stability import measure_loop


def _parser():
    parser = argparse.ArgumentParser(prog="python3 -m measure")
    benches = parser.add_subparsers(dest="bench", required=True)

    def bench(name, **files):
        sub = benches.add_parser(name)
        for option, default in files.items():
            sub.add_argument(f"--{option}", default=default)
        return sub

    def supply(sub):
        # signoff sets SIGNOFF_VDD for each corner
        default = os.environ.get("SIGNOFF_VDD")
        sub.add_argument("--vdd", type=float, default=float(default) if default else None,
                         required=default is None)

    def skip_and_vdd(sub):
        sub.add_argument("--skip", type=int, default=0, help="warm-up samples to drop")
        supply(sub)

    skip_and_vdd(bench("gain", file="gain.txt"))
    skip_and_vdd(bench("convert", file="convert.txt"))
    skip_and_vdd(bench("settling", fast="settling_fast.txt", slow="settling_slow.txt"))
    skip_and_vdd(bench("clock", file="clock_block.txt"))

    rejection = bench("rejection", off="rejection_off.txt", on="rejection_on.txt")
    skip_and_vdd(rejection)
    rejection.add_argument("--expected-mv", type=float, required=True, help="expected RNSF-off shift")
    rejection.add_argument("--tolerance", type=float, default=0.35, help="allowed fraction off the expected shift")

    startup = bench("startup", file="startup.txt")
    supply(startup)
    startup.add_argument("--first", type=int, default=10, help="first clock of the window, from 1")
    startup.add_argument("--last", type=int, default=20, help="last clock of the window, also the final sample")

    stability = benches.add_parser("stability")
    stability.add_argument("--loop", action="append", required=True, metavar="NAME=FILE")
    stability.add_argument("--drop", action="append", default=[], metavar="NAME=REFERENCE,SHIFTED",
                           help="print NAME_gain_drop_db, the low-frequency loop gain lost from one loop to another")
    return parser


def _run(args, folder):
    def path(name):
        return folder / name

    if args.bench == "gain":
        return measure_gain(path(args.file), args.skip, args.vdd)
    if args.bench == "clock":
        return measure_clock(path(args.file), args.skip, args.vdd)
    if args.bench == "convert":
        return measure_convert(path(args.file), args.skip, args.vdd)
    if args.bench == "settling":
        return measure_settling(path(args.fast), path(args.slow), args.skip, args.vdd)
    if args.bench == "rejection":
        return measure_rejection(path(args.off), path(args.on), args.skip, args.vdd, args.expected_mv, args.tolerance)
    if args.bench == "startup":
        return measure_startup(path(args.file), args.vdd, args.first, args.last)
    raise ValueError(args.bench)


def _run_stability(loops, drops, folder):
    """Each loop stands alone, so a failed loop prints nothing and the rest still print."""
    failed = False
    gains = {}
    seen = set()
    for loop in loops:
        name, separator, file = loop.partition("=")
        try:
            if not separator or not name or not file:
                raise MeasureError(f"--loop wants NAME=FILE, got '{loop}'")
            if name in seen:
                raise MeasureError(f"loop {name} is given twice")
            seen.add(name)
            figures = measure_loop(name, folder / file)
        except MeasureError as error:
            print(f"measure stability: {error}", file=sys.stderr)
            failed = True
            continue
        gains[name] = figures[f"dcgain_{name}_db"]
        print("\n".join(figures.lines()))

    for drop in drops:
        name, separator, pair = drop.partition("=")
        reference, comma, shifted = pair.partition(",")
        if not (separator and comma and name and reference and shifted):
            print(f"measure stability: --drop wants NAME=REFERENCE,SHIFTED, got '{drop}'", file=sys.stderr)
            failed = True
        elif reference not in gains or shifted not in gains:
            print(f"measure stability: --drop {name} needs loops {reference} and {shifted}", file=sys.stderr)
            failed = True
        else:
            print(f"{name}_gain_drop_db = {gains[reference] - gains[shifted]:.6g}")
    return 1 if failed else 0


def main(argv=None):
    args = _parser().parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    if args.bench == "stability":
        return _run_stability(args.loop, args.drop, folder)

    try:
        lines = _run(args, folder).lines()
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0
