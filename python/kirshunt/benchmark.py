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
        # The first run finds its operating point without a guess; the conversion timed is the second.
        bench.convert(trim.HIGH_MA, 0, trim.GAIN_NOMINAL)
        before_cpu, before_runs = bench.cpu_s, bench.runs
        bench.convert(trim.LOW_MA, 0, trim.GAIN_NOMINAL)
        rows.append((corner, "conversion", bench.cpu_s - before_cpu, bench.runs - before_runs))
        before_cpu, before_runs = bench.cpu_s, bench.runs
        # The trim procedure runs at 27 C and 3.3 V whatever the corner's own temperature and rail.
        at = dict(temp=benches.TRIM_TEMP, vrail=benches.TRIM_RAIL)
        words = trim.trim(lambda current, offset, gain: bench.convert(current, offset, gain, **at))
        rows.append((corner, f"trim (words {words.offset_word}, {words.gain_word})", bench.cpu_s - before_cpu,
                     bench.runs - before_runs))
    print(f"{'corner':8} {'what':32} {'CPU s':>8} {'runs':>5}")
    for corner, what, cpu, runs in rows:
        print(f"{corner:8} {what:32} {cpu:8.1f} {runs:5d}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
