"""The reduced extraction of the amplifier held to the full one on the sampled top-plate differential.

Usage: python3 -m kirshunt.reduction [--corner C] [--seed N] [--folder DIR]
"""

import argparse
import os
import pathlib
import sys

from . import code, macro, trim
from .ngspice import ROOT

FULL_AMP = ROOT / "build" / "extracted" / "amp.spice"


def say(text):
    print(text, file=sys.stderr, flush=True)


def compare(reduced, full):
    worst = 0.0
    for current in (trim.LOW_MA, code.CENTRE_MA, trim.HIGH_MA):
        short = reduced.sampled_mv(current, 0, trim.GAIN_NOMINAL)
        long = full.sampled_mv(current, 0, trim.GAIN_NOMINAL)
        say(f"reduction: {current:g} mA, reduced {short:.4f} mV, full {long:.4f} mV")
        worst = max(worst, abs(short - long))
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kirshunt.reduction")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0) or None)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "benches" / f"reduction_{args.corner}")

    # The reduced amplifier comes with the cells (sign-off's netlist or make extract), the full one by path.
    try:
        reduced = macro.Macro(folder / "reduced", args.corner, args.seed)
        full = macro.Macro(folder / "full", args.corner, args.seed, amp=FULL_AMP)
        worst = compare(reduced, full)
    except (code.GarbledCode, trim.TrimError, macro.SimulationError) as error:
        say(f"reduction: {error}")
        return 1
    for name, bench in (("reduced", reduced), ("full", full)):
        say(f"reduction: {name}, {bench.runs} ngspice runs, {bench.cpu_s:.1f} s of ngspice CPU")
    print(f"difference_uv = {worst * 1e3:.6g}", flush=True)
    print(f"difference_code = {worst / code.DAC_LSB_MV:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
