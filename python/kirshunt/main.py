"""The whole macro at typical: trim, then convert a 500 mA current with a 200 mApp, 400 kHz ripple."""

import argparse
import math
import pathlib
import sys

from . import code, macro, trim
from .ngspice import ROOT

AMPLITUDE_MA, FREQUENCY_HZ, CONVERSIONS = 100.0, 400e3, 26


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kirshunt.main")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plot", default=str(ROOT / "build" / "main" / "codes.png"))
    parser.add_argument("--nominal", action="store_true", help="skip the trim and use offset word 0, gain word 16")
    args = parser.parse_args(argv)
    folder = ROOT / "build" / "main"
    bench = macro.Macro(folder / "work", args.corner)

    if args.nominal:
        offset_word, gain_word = 0, trim.GAIN_NOMINAL
    else:
        print("trimming at 150 and 850 mA ...", flush=True)
        words = trim.trim(bench.convert)
        offset_word, gain_word = words.offset_word, words.gain_word
    print(f"offset word {offset_word}, gain word {gain_word}")

    codes, table = bench.codes(code.CENTRE_MA, offset_word, gain_word, conversions=CONVERSIONS,
                               sine=(AMPLITUDE_MA, FREQUENCY_HZ))
    _, times = code.read_codes(table["time"], table["valid"], table["sign"],
                               [table[f"mag{bit}"] for bit in range(7, -1, -1)], bench.vdd)
    sampled = [time - code.READ_AFTER_S - (macro.VALID_RISE_NS - macro.SAMPLE_EDGE_NS) * 1e-9 for time in times]
    print(f"{'valid (ns)':>10} {'input (mA)':>11} {'code':>5} {'ideal':>6}")
    for value, when, sample in zip(codes, times, sampled):
        current = code.CENTRE_MA + AMPLITUDE_MA * math.sin(2 * math.pi * FREQUENCY_HZ * sample)
        print(f"{when * 1e9:10.1f} {current:11.2f} {value:5d} {code.ideal_code(current):6d}")
    plot(pathlib.Path(args.plot), codes, times, sampled)
    print(f"plot: {args.plot}")
    return 0


def plot(path, codes, times, sampled):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    path.parent.mkdir(parents=True, exist_ok=True)
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    fine = [index * 1e-9 for index in range(0, int(max(times) * 1e9) + 1, 5)]
    ideal = [(code.CENTRE_MA + AMPLITUDE_MA * math.sin(2 * math.pi * FREQUENCY_HZ * time) - code.CENTRE_MA) / code.LSB_MA + 256
             for time in fine]
    axes.plot([time * 1e6 for time in fine], ideal, color="0.6", label="input, in codes")
    axes.step([time * 1e6 for time in sampled], codes, where="post", color="C0", label="code at the sampling edge")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("code")
    axes.set_title("kirshunt at tt, amplifier extracted, 500 mA with 200 mApp at 400 kHz", fontsize=9)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)


if __name__ == "__main__":
    sys.exit(main())
