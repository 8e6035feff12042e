"""Records too long for the sign-off, on the model at one corner: code density of a slow ramp and a long spectrum."""

import math
import pathlib
import resource
import sys

import numpy as np

from . import code, model

RAMP_FROM_MA, RAMP_TO_MA = -20.0, 1020.0
HITS_PER_CODE = 64
SPECTRUM_CONVERSIONS = 65536


def transitions(codes, first_ma, step_ma):
    """Input current of each transition 1 to 511 from the code density of a ramp, one conversion every step_ma.

    Every code from 0 to 511 must appear, and the codes must not run backwards by more than the noise allows,
    so that counts below a code give the current at which it starts.
    """
    values = np.asarray(codes)
    counts = np.bincount(values, minlength=code.CODES)
    if len(counts) != code.CODES or np.any(counts[1:-1] == 0):
        raise code.GarbledCode("the ramp misses a code or leaves the range")
    return first_ma + step_ma * np.cumsum(counts)[:-1]


def linearity(levels):
    """DNL and INL in LSB from the 511 transitions, INL against the line through the end transitions."""
    widths = np.diff(levels)
    lsb = (levels[-1] - levels[0]) / (len(levels) - 1)
    dnl = widths / lsb - 1
    line = levels[0] + lsb * np.arange(len(levels))
    inl = (levels - line) / lsb
    return dnl, inl


def harmonics_db(codes, cycles, orders=range(2, 6)):
    """Each harmonic's power against the fundamental, in dB, with its bin folded into the first Nyquist zone."""
    values = np.asarray(codes, dtype=float)
    count = len(values)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    found = {}
    for order in orders:
        place = (order * cycles) % count
        place = min(place, count - place)
        found[order] = 10 * math.log10(power[place] / power[cycles])
    return found


def run(folder, corner, seed, output=None):
    header, cells = model.netlists(corner, seed)
    parameters = model.block_parameters(folder / "blocks", header, cells)
    quiet = model.Model(folder / "model_quiet", parameters, noise=False)
    words = model.trimmed("records", quiet.convert)
    noisy = model.Model(folder / "model_noise", parameters, noise=True)

    # RAMP
    conversions = int(round((RAMP_TO_MA - RAMP_FROM_MA) / code.LSB_MA * HITS_PER_CODE))
    step_ma = code.LSB_MA / HITS_PER_CODE
    slope = step_ma / 0.2                       # mA/us, one conversion every 200 ns
    # The first sample is taken 81.25 ns into the record. The band limit's lag of about 0.1 us is
    # 0.01 mA on this ramp and is left in.
    start_ma = RAMP_FROM_MA - slope * 0.08125
    ramp = noisy.codes(start_ma, words.offset_word, words.gain_word, conversions=conversions, slope_ma_per_us=slope)
    levels = transitions(ramp, RAMP_FROM_MA - step_ma / 2, step_ma)
    dnl, inl = linearity(levels)
    ideal = np.array([code.transition_ma(value) for value in range(1, code.CODES)])
    offset_uv = (levels[255] - ideal[255]) * code.SHUNT_OHM * 1e3
    gain_pct = ((ideal[-1] - ideal[0]) / (levels[-1] - levels[0]) - 1) * 100
    print(f"records: ramp of {conversions} conversions, DNL {dnl.min():.3f} to {dnl.max():.3f}, "
          f"INL {inl.min():.3f} to {inl.max():.3f} LSB", file=sys.stderr, flush=True)

    # SPECTRUM
    codes, cycles, frequency = model.full_scale_enob(noisy, words, SPECTRUM_CONVERSIONS)
    sinad = model.sinad_db(codes, cycles)
    sfdr = model.sfdr_db(codes, cycles)
    harmonic = harmonics_db(codes, cycles)
    short_codes, short_cycles, short_frequency = model.full_scale_enob(noisy, words)
    print(f"records: {SPECTRUM_CONVERSIONS} conversions, SINAD {sinad:.2f} dB, SFDR {sfdr:.2f} dB",
          file=sys.stderr, flush=True)

    rows = [
        ("offset word, gain word (trim of the model without its noise)", f"{words.offset_word}, {words.gain_word}"),
        ("ramp record", f"{conversions} conversions, {HITS_PER_CODE} a code, {RAMP_FROM_MA:g} to {RAMP_TO_MA:g} mA"),
        ("DNL", f"{dnl.min():.3f} to {dnl.max():.3f} LSB"),
        ("INL, end-point line", f"{inl.min():.3f} to {inl.max():.3f} LSB"),
        ("sign toggle against 500 mA", f"{offset_uv:.0f} uV at the shunt"),
        ("gain error, end transitions", f"{gain_pct:.3f} %"),
        ("long spectrum", f"{SPECTRUM_CONVERSIONS} conversions, {cycles} periods, {frequency / 1e3:.3f} kHz, full scale"),
        ("SINAD, ENOB", f"{sinad:.2f} dB, {(sinad - 1.76) / 6.02:.3f} bits"),
        ("SFDR", f"{sfdr:.2f} dB"),
        ("2nd to 5th harmonic", ", ".join(f"{value:.1f}" for value in harmonic.values()) + " dBc"),
        ("sign-off record", f"{len(short_codes)} conversions, {short_cycles} periods, "
                            f"{short_frequency / 1e3:.3f} kHz, ENOB {model.enob(short_codes, short_cycles):.3f} bits"),
    ]
    blocks = [(name, f"{value:.6g}") for name, value in parameters.items()]
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    text = document(corner, rows, blocks, cpu)
    if output:
        pathlib.Path(output).write_text(text)
        print(f"records: written to {output}", file=sys.stderr, flush=True)
    else:
        sys.stdout.write(text)


def table(rows, heads):
    widths = [max(len(str(row[index])) for row in [heads, *rows]) for index in range(2)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(head).ljust(width) for head, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return "\n".join(lines + [rule])


def document(corner, rows, blocks, cpu_s):
    return f"""Model records
=============

These records run the real-number model of the chain for longer than the sign-off can afford.
The model takes its parameters from the front-end and DAC block decks at the named corner, is
trimmed by the two-point procedure without its noise, and then converts with its noise from the
seeded generator. Every figure here comes from the model, not from transistors.

Command
-------

::

    PYTHONPATH=python python3 -m kirshunt.model records --corner {corner} --output doc/model_records.rst

The run below was made at corner {corner} and took {cpu_s:.0f} s of CPU in ngspice and Icarus.

Results
-------

{table(rows, ("record", "result"))}

The linearity comes from the code density of a slow ramp with the model's noise. The model's
quantiser is ideal, so its DNL and INL show only the counting error of the ramp and the noise.
Transistor linearity is not measured by these records.

Block parameters
----------------

{table(blocks, ("model parameter", "value"))}
"""
