"""The real-number model with its parameters from block decks at one corner, held to the transistors.

Usage: python3 -m kirshunt.model [--corner C] [--seed N] [--folder DIR]
       python3 -m kirshunt.model records [--corner C] [--folder DIR] [--output FILE]
Figures are printed as 'name = value'; progress goes to standard error.
"""

import argparse
import dataclasses
import math
import os
import pathlib
import resource
import subprocess
import sys

import numpy as np

from . import code, macro, ngspice, trim
from .benches import figure, say
from .ngspice import ROOT, SimulationError

MODEL_SOURCES = [ROOT / "model" / "kirshunt_model.sv", ROOT / "rtl" / "kirshunt_sar.sv",
                 ROOT / "model" / "kirshunt_model_run.sv"]
TOP = "kirshunt_model_run"
FRONT_END_DECK = ROOT / "benches" / "model_frontend.sp"
DAC_DECK = ROOT / "benches" / "model_dac.sp"
FRONT_END_FIGURES = ("gain_vv", "offset_uv", "step_plus_uv", "step_minus_uv", "gain_step_pct", "rail_uv_per_v",
                     "f3db_mhz", "noise_uv_rms", "avdd_uv_per_v")

SAMPLE_RATE_HZ = 5e6
RECORD = {"current_ma": 500.0, "amplitude_ma": 100.0, "frequency_hz": 400e3, "conversions": 25}
FULL_SCALE_MA = 512.0                 # sine amplitude that spans the 1024 mA of the code
ENOB_CONVERSIONS = 4096
ENOB_FREQUENCY_HZ = 400e3
SETTLE_CONVERSIONS = 16               # 3.2 us, over 30 time constants of the band limit
MODEL_SEED = 1


# PARSING
def figures(log, names):
    """Values printed as 'name = number' in a log, the last of each; every name must be there and finite."""
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition("=")
        if equals and name.strip() in names:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                raise SimulationError(f"{name.strip()} reads {value.strip()!r}, not a number") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the log gives no {', '.join(missing)}")
    bad = [name for name, value in found.items() if not math.isfinite(value)]
    if bad:
        raise SimulationError(f"{', '.join(bad)} is not finite")
    return found


def model_codes(output, conversions):
    """Codes from the model run's 'code SIGN MAG' lines (binary); any other count or an unknown bit is garbled."""
    codes = []
    for line in output.splitlines():
        words = line.split()
        if not words or words[0] != "code":
            continue
        if len(words) != 3 or len(words[1]) != 1 or len(words[2]) != 8 or set(words[1] + words[2]) - {"0", "1"}:
            raise code.GarbledCode(f"the model printed {line.strip()!r}")
        codes.append(code.decode(int(words[1]), int(words[2], 2)))
    if len(codes) != conversions:
        raise code.GarbledCode(f"{len(codes)} codes came out of {conversions} conversions")
    return codes


# SPECTRUM
def is_prime(number):
    return number > 1 and all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def coherent_cycles(conversions, frequency_hz, sample_rate_hz=SAMPLE_RATE_HZ):
    """Prime number of input periods in the record nearest to frequency_hz."""
    target = frequency_hz / sample_rate_hz * conversions
    for distance in range(conversions):
        for cycles in (math.floor(target) - distance, math.ceil(target) + distance):
            if 0 < cycles < conversions / 2 and is_prime(cycles) and math.gcd(cycles, conversions) == 1:
                return cycles
    raise ValueError(f"no coherent prime near {target:g} periods")


def sinad_db(codes, cycles):
    """Signal over noise and distortion of a coherent record with the input in bin cycles, no window."""
    values = np.asarray(codes, dtype=float)
    count = len(values)
    if values.ndim != 1 or count < 64:
        raise code.GarbledCode("a spectrum needs a flat record of 64 codes or more")
    if not np.all(np.isfinite(values)) or np.any(values != np.round(values)) or values.min() < 0 \
            or values.max() >= code.CODES:
        raise code.GarbledCode("the record holds a value that is no code")
    if not 0 < cycles < count / 2 or math.gcd(cycles, count) != 1:
        raise ValueError(f"{cycles} periods in {count} codes is no coherent record")
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:(count + 1) // 2] *= 2          # both halves of the spectrum; Nyquist once
    power[0] = 0.0
    if int(np.argmax(power)) != cycles:
        raise code.GarbledCode(f"the largest tone is in bin {int(np.argmax(power))}, not in the input's bin {cycles}")
    rest = power.sum() - power[cycles]
    if rest <= 0:
        raise code.GarbledCode("the record holds no noise at all")
    return 10 * math.log10(power[cycles] / rest)


def enob(codes, cycles):
    return (sinad_db(codes, cycles) - 1.76) / 6.02


def sfdr_db(codes, cycles):
    values = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[0] = 0.0
    spurs = np.delete(power, cycles)
    return 10 * math.log10(power[cycles] / spurs.max())


# BLOCK DECKS
def netlists(corner, seed):
    """Corner header and cells: the sign-off run's, or else those that the whole-macro runs use."""
    given = os.environ.get("SIGNOFF_HEADER")
    if given:
        return pathlib.Path(given).read_text(), pathlib.Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    cells = [macro.amp_cell(macro.REDUCED_AMP)]
    cells += [(ROOT / "spice" / f"{name}.sp").read_text() for name in ("divider", "cmamp", "gainnet", "dac", "comparator")]
    return ngspice.header(corner, seed), "\n".join(cells)


def header_value(header, name):
    found = [line.split("=", 1)[1] for line in header.splitlines() if line.startswith(f".param {name}=")]
    if not found:
        raise SimulationError(f"the corner header sets no {name}")
    return float(found[-1])


def block_parameters(folder, header, cells):
    """Model parameters at the corner from the front-end and DAC decks."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(header)
    (folder / "cells.sp").write_text(cells)
    front = figures(ngspice.run(FRONT_END_DECK.read_text(), folder, "frontend"), FRONT_END_FIGURES)
    dac = figures(ngspice.run(DAC_DECK.read_text(), folder, "dac"), ("dac_attenuation",))
    for name, value in {**front, **dac}.items():
        say(f"blocks: {name} = {value:.6g}")
    return {
        "GAIN": front["gain_vv"],
        "OFFSET_V": front["offset_uv"] * 1e-6,
        "BANDWIDTH_HZ": front["f3db_mhz"] * 1e6,
        "NOISE_V_RMS": front["noise_uv_rms"] * 1e-6,
        "AVDD_NOMINAL": header_value(header, "vdd"),
        "AVDD_SENSITIVITY": front["avdd_uv_per_v"] * 1e-6,
        "RAIL_NOMINAL": header_value(header, "vrail"),
        "RAIL_SENSITIVITY": front["rail_uv_per_v"] * 1e-6,
        "OFFSET_STEP_PLUS_V": front["step_plus_uv"] * 1e-6,
        "OFFSET_STEP_MINUS_V": front["step_minus_uv"] * 1e-6,
        "GAIN_STEP": front["gain_step_pct"] / 100,
        "DAC_ATTENUATION": dac["dac_attenuation"],
    }


# MODEL RUNS
class Model:
    """The model and the SAR logic in Icarus, compiled once with one set of parameters."""

    def __init__(self, folder, parameters, noise=True, seed=MODEL_SEED):
        self.folder = pathlib.Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        self.runs, self.cpu_s = 0, 0.0
        values = dict(parameters, SEED=seed)
        if not noise:
            values.update(NOISE_V_RMS=0.0, COMPARATOR_NOISE_V_RMS=0.0)
        self.program = self.folder / "model.vvp"
        command = ["iverilog", "-g2012", "-o", str(self.program)]
        command += [f"-P{TOP}.{name}={value:.9g}" if isinstance(value, float) else f"-P{TOP}.{name}={value}"
                    for name, value in values.items()]
        command += ["-s", TOP, *map(str, MODEL_SOURCES)]
        self.call(command)

    def call(self, command):
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        try:
            done = subprocess.run(command, cwd=self.folder, capture_output=True, text=True)
        except FileNotFoundError as error:
            raise SimulationError(f"{command[0]} is not installed") from error
        self.cpu_s += resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - cpu
        if done.returncode:
            raise SimulationError(f"{command[0]} failed: {(done.stderr or done.stdout).strip()[:500]}")
        return done.stdout

    def codes(self, current_ma, offset_word, gain_word, conversions=1, sine=None, slope_ma_per_us=0.0, ripple_mv=0.0):
        """Codes of consecutive conversions, the first after a full track, sampled when the whole-macro deck samples."""
        if not 0 <= gain_word <= 31:
            raise trim.TrimError(f"gain word {gain_word} is out of range")
        amplitude_ma, frequency_hz = sine if sine else (0.0, 1e6)
        arguments = [f"+current_ma={current_ma:.9g}", f"+amplitude_ma={amplitude_ma:.9g}",
                     f"+frequency_hz={frequency_hz:.12g}", f"+slope_ma_per_us={slope_ma_per_us:.9g}",
                     f"+ripple_mv={ripple_mv:.9g}", f"+offset_pins={trim.offset_pins(offset_word)}",
                     f"+gain_word={gain_word}", f"+conversions={conversions}"]
        self.runs += 1
        return model_codes(self.call(["vvp", "-n", str(self.program), *arguments]), conversions)

    def convert(self, current_ma, offset_word, gain_word):
        return self.codes(current_ma, offset_word, gain_word)[0]


def trimmed(name, convert):
    words = trim.trim(convert)
    say(f"{name}: trim to offset word {words.offset_word}, gain word {words.gain_word} (low {words.low_word}, "
        f"high {words.high_word}, gain error {words.gain_error_pct:.3f} %, {words.conversions} conversions)")
    return words


def record(codes, words):
    """The ripple record through a codes(current_ma, offset_word, gain_word, conversions=, sine=) function."""
    return codes(RECORD["current_ma"], words.offset_word, words.gain_word, conversions=RECORD["conversions"],
                 sine=(RECORD["amplitude_ma"], RECORD["frequency_hz"]))


def full_scale_enob(model, words, conversions=ENOB_CONVERSIONS):
    """A coherent record of a full-scale sine, with its cycles and frequency.

    The run starts from the operating point at 500 mA while the sine already moves at full slope,
    so the band limit's pole starts off its steady state (24 codes at the first sample). The first
    SETTLE_CONVERSIONS codes are dropped.
    """
    cycles = coherent_cycles(conversions, ENOB_FREQUENCY_HZ)
    frequency = cycles / conversions * SAMPLE_RATE_HZ
    codes = model.codes(code.CENTRE_MA, words.offset_word, words.gain_word, conversions=conversions + SETTLE_CONVERSIONS,
                        sine=(FULL_SCALE_MA, frequency))
    return codes[SETTLE_CONVERSIONS:], cycles, frequency


# BENCH
def bench(folder, corner, seed):
    """Agreement of mean code over the ripple record, and the model's ENOB.

    Transient runs of the transistors carry no device noise, so the model is trimmed and run
    without its noise for the agreement; the ENOB record carries it.
    """
    header, cells = netlists(corner, seed)
    started = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    parameters = block_parameters(folder / "blocks", header, cells)
    say(f"blocks: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - started:.1f} s of ngspice CPU")

    # MODEL
    quiet = Model(folder / "model_quiet", parameters, noise=False)
    model_words = trimmed("model run", quiet.convert)
    model_record = record(quiet.codes, model_words)
    say(f"model run: codes {model_record}")
    noisy = Model(folder / "model_noise", parameters, noise=True)
    codes, cycles, frequency = full_scale_enob(noisy, model_words)
    bits = enob(codes, cycles)
    say(f"model run: {len(codes)} conversions of a full-scale {frequency / 1e3:.3f} kHz sine ({cycles} periods), "
        f"SINAD {sinad_db(codes, cycles):.2f} dB")
    say(f"model run: {quiet.runs + noisy.runs} runs, {quiet.cpu_s + noisy.cpu_s:.1f} s of Icarus CPU")
    figure("enob_bits", bits)

    # TRANSISTORS
    # The transistors run at XSPICE's own truncation tolerance, because a trim and 25 continuous
    # conversions at the production tolerance of 5 stop on a too small timestep about half the time.
    transistors = macro.Macro(folder / "macro", corner, seed, settings={"xtrtol": 0})
    try:
        macro_words = trimmed("transistors", transistors.convert)
        macro_record, _ = record(transistors.codes, macro_words)
        say(f"transistors: codes {macro_record}")
    finally:
        say(f"transistors: {transistors.runs} ngspice runs, "
            f"{transistors.cpu_s:.1f} s of ngspice CPU")

    model_mean, macro_mean = float(np.mean(model_record)), float(np.mean(macro_record))
    say(f"mean code: model {model_mean:.3f}, transistors {macro_mean:.3f}")
    figure("agreement_lsb", abs(model_mean - macro_mean))
    figure("model_offset_word", model_words.offset_word)
    figure("model_gain_word", model_words.gain_word)
    figure("offset_word", macro_words.offset_word)
    figure("gain_word", macro_words.gain_word)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="kirshunt.model")
    parser.add_argument("job", nargs="?", choices=["bench", "records"], default="bench")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER", "tt"))
    parser.add_argument("--seed", type=int, default=int(os.environ.get("SIGNOFF_SEED") or 0) or None)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--output", help="records: the reStructuredText file to write")
    args = parser.parse_args(argv)
    folder = pathlib.Path(args.folder or ROOT / "build" / f"model_{args.job}" / args.corner)
    try:
        if args.job == "records":
            from . import model_records
            model_records.run(folder, args.corner, args.seed, args.output)
        else:
            bench(folder, args.corner, args.seed)
    except (code.GarbledCode, trim.TrimError, SimulationError, ValueError) as error:
        say(f"model: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
