"""CPU cost of one steady-state conversion and of one trim, at tt and ss_cold."""

import argparse
import sys

from . import benches, macro, trim
from .ngspice import ROOT


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kirshunt.benchmark")
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_cold"])
    args = parser.parse_args(argv)
    rows = []
    for corner in args.corners:
        bench = macro.Macro(ROOT / "build" / "benchmark" / corner, corner)
        # Every run finds its operating point without a guess, so the first conversion is timed.
        before = bench.cpu_s, bench.runs, bench.points, bench.iterations
        bench.convert(trim.LOW_MA, 0, trim.GAIN_NOMINAL)
        rows.append((corner, "conversion", *spent(bench, before)))
        before = bench.cpu_s, bench.runs, bench.points, bench.iterations
        # The trim procedure runs at 27 C and 3.3 V whatever the corner's own temperature and rail.
        at = dict(temp=benches.TRIM_TEMP, vrail=benches.TRIM_RAIL)
        words = trim.trim(lambda current, offset, gain: bench.convert(current, offset, gain, **at))
        rows.append((corner, f"trim (words {words.offset_word}, {words.gain_word})", *spent(bench, before)))
    print(f"{'corner':8} {'what':32} {'CPU s':>8} {'runs':>5} {'time points':>12} {'Newton iterations':>18}")
    for corner, what, cpu, runs, points, iterations in rows:
        print(f"{corner:8} {what:32} {cpu:8.1f} {runs:5d} {points:12d} {iterations:18d}")
    return 0


def spent(bench, before):
    cpu, runs, points, iterations = before
    return bench.cpu_s - cpu, bench.runs - runs, bench.points - points, bench.iterations - iterations


if __name__ == "__main__":
    sys.exit(main())
