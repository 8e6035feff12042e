"""Benches of the whole macro that need a search, run once per corner and sample.

Usage: python3 -m kirshunt.benches NAME [--corner C] [--seed N] [--folder DIR]
Figures are printed as 'name = value'; progress goes to standard error.
"""

import argparse
import math
import os
import pathlib
import sys

import numpy as np

from . import code, macro, trim
from .ngspice import ROOT

TRIM_TEMP, TRIM_RAIL = 27, 3.3


def say(text):
    print(text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def trimmed(bench, **conditions):
    result = trim.trim(lambda current, offset, gain: bench.convert(current, offset, gain, **conditions))
    say(f"trim: offset word {result.offset_word}, gain word {result.gain_word}, low {result.low_word}, "
        f"high {result.high_word}, gain error {result.gain_error_pct:.3f} %, {result.conversions} conversions")
    return result


def convert(bench):
    currents = [-100.0, 101.0, 499.0, 501.0, 899.0, 1100.0]
    found = {current: bench.convert(current, 0, trim.GAIN_NOMINAL) for current in currents}
    for current, value in found.items():
        say(f"convert: {current:g} mA gives code {value}, ideal {code.ideal_code(current)}")
    figure("error_lsb", max(abs(value - code.ideal_code(current)) for current, value in found.items()))
    low, high = 101.0, 899.0
    ideal_span = code.ideal_code(high) - code.ideal_code(low)
    figure("slope_pct", ((found[high] - found[low]) / ideal_span - 1) * 100)
    residual = ((found[low] - code.ideal_code(low)) + (found[high] - code.ideal_code(high))) / 2
    figure("offset_mv", residual * code.LSB_MA * code.SHUNT_OHM)
    codes, table = bench.codes(501.0, 0, trim.GAIN_NOMINAL, conversions=2)
    figure("strobe_ns", code.strobe_period(table["time"], table["valid"], bench.vdd) * 1e9)


def transfer(bench):
    words = trimmed(bench)
    targets = list(range(0, 512, 32)) + [511]
    worst = 0
    for target in targets:
        current = code.centre_ma(target)
        found = bench.convert(current, words.offset_word, words.gain_word)
        say(f"transfer: {current:g} mA gives code {found}, ideal {target}")
        worst = max(worst, abs(found - target))
    figure("error_lsb", worst)
    figure("offset_word", words.offset_word)
    figure("gain_word", words.gain_word)


def offset_at(bench, words, first_span_uv=200.0, resolution_uv=25.0, **conditions):
    """Sign toggle by bisection of sign runs, starting where the trim's own searches put it.

    The prediction misses by up to about 170 uV (DAC and trim nonlinearity between the 150 and
    850 mA chord and mid-scale, and the pivot of a gain step), so the span is +-200 uV, four runs.
    """
    return trim.offset_uv(lambda current: bench.sign(current, words.offset_word, words.gain_word, **conditions),
                          resolution_uv, first_span_uv, words.predicted_offset_uv)


def step_near(bench, convert_at, target, near_ma, resolution_ma):
    """Current at which the code steps up to target, placed first by one conversion near it."""
    found = convert_at(near_ma)
    guess = near_ma + code.LSB_MA * (target - found) - code.LSB_MA / 2
    return trim.transition_current(convert_at, target, guess, resolution_ma, first_span_ma=code.LSB_MA)


def trim_bench(bench):
    words = trimmed(bench)
    before = bench.runs
    offset = offset_at(bench, words)
    say(f"trim: signed offset {offset:.1f} uV, predicted by the searches {words.predicted_offset_uv:.1f} uV")
    figure("offset_uv", abs(offset))
    figure("offset_word", words.offset_word)
    figure("gain_word", words.gain_word)
    figure("conversions", words.conversions)
    figure("sign_runs", bench.runs - before)


def drift(bench):
    """Largest move of the trimmed offset from 27 C and 3.3 V over the corners of the temperature and rail box.

    Each point is one conversion at the centre of code 256, which reads the offset within +-100 uV.
    The offset moves monotonically with temperature and rail, so its largest move lies at a corner of the box.
    """
    reference = dict(temp=TRIM_TEMP, vrail=TRIM_RAIL)
    words = trimmed(bench, **reference)
    before = bench.runs
    centre = code.centre_ma(256)

    def offset(**conditions):
        return trim.centre_offset_uv(bench.convert(centre, words.offset_word, words.gain_word, **conditions))

    start = offset(**reference)
    moves = []
    for temp in (-40, 85):
        for rail in (3.0, 3.6):
            found = offset(temp=temp, vrail=rail)
            say(f"drift: {temp} C, {rail} V: offset {found:.0f} uV, trimmed {start:.0f} uV")
            moves.append(abs(found - start))
    figure("offset_mv", max(moves) / 1e3)
    figure("conversions", words.conversions + bench.runs - before)


def gain(bench):
    words = trimmed(bench, temp=TRIM_TEMP, vrail=TRIM_RAIL)
    points = {}
    for current in (100.0, 900.0):
        target = code.ideal_code(current)
        points[current] = step_near(bench, lambda value: bench.convert(value, words.offset_word, words.gain_word),
                                    target, current, 0.05)
        say(f"gain: step to code {target} at {points[current]:.3f} mA")
    slope = (points[900.0] - points[100.0]) / 800.0
    figure("error_pct", abs(slope - 1) * 100)


def ripple(bench):
    """Codes under a 50 mVpp, 1 MHz ripple on AVDD against the code without it.

    The trim DAC couples AVDD into the summing nodes in proportion to its word, so the ripple is
    taken at the trimmed words, near 150 and 850 mA, and at offset words +127 and -127 near 850 mA.
    Each input lies half a code above a transition found without ripple, where the quiet code is
    the transition's own. At 5 MS/s a 1 MHz ripple repeats its phase every five conversions, so
    five conversions see every phase once.
    """
    words = trimmed(bench, temp=TRIM_TEMP, vrail=TRIM_RAIL)
    points = [(words.offset_word, words.gain_word, trim.LOW_MA), (words.offset_word, words.gain_word, trim.HIGH_MA),
              (127, words.gain_word, trim.HIGH_MA), (-127, words.gain_word, trim.HIGH_MA)]
    spread = []
    for offset_word, gain_word, near in points:
        def convert_at(value):
            return bench.convert(value, offset_word, gain_word)

        target = convert_at(near) + 1
        step = trim.transition_current(convert_at, target, near + code.LSB_MA / 2, 0.25, first_span_ma=code.LSB_MA)
        current = step + code.LSB_MA / 2
        rippled, _ = bench.codes(current, offset_word, gain_word, conversions=5, ripple_mv=50.0)
        say(f"ripple: words {offset_word} and {gain_word}, {current:.3f} mA, quiet {target}, rippled {rippled}")
        spread += [value - target for value in rippled]
    figure("code_lsb_rms", math.sqrt(np.mean(np.square(spread))))


def railstep(bench):
    edge_ns, ramp_ns, conversions = 600.0, 600.0, 16
    codes, table = bench.codes(500.0, 0, trim.GAIN_NOMINAL, conversions=conversions, vrail=3.0, rail_step=(edge_ns, 3.6, ramp_ns))
    final = bench.convert(500.0, 0, trim.GAIN_NOMINAL, vrail=3.6)
    _, times = code.read_codes(table["time"], table["valid"], table["sign"],
                               [table[f"mag{bit}"] for bit in range(7, -1, -1)], bench.vdd)
    after = [value for value, when in zip(codes, times) if when * 1e9 >= edge_ns + ramp_ns + 1000.0]
    if len(after) < 3:
        raise code.GarbledCode("fewer than three conversions ended later than 1 us after the rail step")
    say(f"railstep: codes {codes}, final {final}")
    figure("error_lsb", max(abs(value - final) for value in after))


def steady(bench):
    """Sample held by the conversion that the searches read against the third of a continuous run."""
    worst = 0.0
    for current in (trim.LOW_MA, code.CENTRE_MA, trim.HIGH_MA):
        first = bench.sampled_mv(current, 0, trim.GAIN_NOMINAL)
        third = bench.sampled_mv(current, 0, trim.GAIN_NOMINAL, conversion=2)
        say(f"steady: {current:g} mA, first {first:.4f} mV, third {third:.4f} mV")
        worst = max(worst, abs(first - third))
    figure("difference_uv", worst * 1e3)
    figure("difference_code", worst / code.DAC_LSB_MV)


NUMERICS_MA = (103.3, 150.7, 251.1, 349.9, 451.7, 500.9, 602.3, 703.1, 849.5, 950.3)


def numerics(bench):
    """Searched conversions with the production tolerances against a tight reference.

    Each pair is compared on the held sample and on the code with the residue after the eighth
    decision, which is continuous across transitions, so an error made during the decisions shows
    even where the two codes agree.
    """
    tight = macro.Macro(bench.folder.parent / "reference", bench.corner, bench.seed, macro.REFERENCE)
    worst, moved = 0.0, 0
    for current in [bench.parameter("current_ma")] if bench.parameter("current_ma") is not None else NUMERICS_MA:
        production = bench.conversion(current, 0, trim.GAIN_NOMINAL)
        reference = tight.conversion(current, 0, trim.GAIN_NOMINAL)
        say(f"numerics: {current:g} mA, production {production.code} ({production.fine:.3f}, sample "
            f"{production.sample_mv:.4f} mV), reference {reference.code} ({reference.fine:.3f}, sample "
            f"{reference.sample_mv:.4f} mV)")
        worst = max(worst, abs(production.sample_mv - reference.sample_mv) / code.DAC_LSB_MV,
                    abs(production.fine - reference.fine))
        moved += production.code != reference.code
    figure("difference_code", worst)
    figure("codes_moved", moved)
    say(f"numerics: reference {tight.runs} runs, {tight.cpu_s:.1f} s of ngspice CPU")


BENCHES = {"convert": convert, "transfer": transfer, "trim": trim_bench, "drift": drift, "gain": gain,
           "ripple": ripple, "railstep": railstep, "steady": steady, "numerics": numerics}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kirshunt.benches")
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0) or None)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / "benches" / f"{args.bench}_{args.corner}")
    bench = macro.Macro(folder / "work", args.corner, args.seed)
    try:
        BENCHES[args.bench](bench)
    except (code.GarbledCode, trim.TrimError, macro.SimulationError) as error:
        say(f"{args.bench}: {error}")
        return 1
    say(f"{args.bench}: {bench.runs} ngspice runs, {bench.cpu_s:.1f} s of ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
