"""Output code of kirshunt: scaling, decoding and the waveform reader."""

import math

import numpy as np

LSB_MA = 2.0            # one code at the shunt, in mA
CENTRE_MA = 500.0       # sign toggle
SHUNT_OHM = 0.1
CODES = 512
DAC_LSB_MV = 1.5625     # one code of top-plate differential, 0.8 V over 512
READ_AFTER_S = 3e-9     # code outputs settle this long after VALID rises


class GarbledCode(ValueError):
    """A conversion gave no clean code: a bit between the rails, no strobe, or a missing vector."""


def ideal_code(current_ma):
    """N = clamp(floor((I - 500 mA)/2 mA) + 256, 0, 511)."""
    return min(max(math.floor((current_ma - CENTRE_MA) / LSB_MA) + 256, 0), CODES - 1)


def transition_ma(code):
    """Input current at which the code steps from code - 1 to code."""
    return CENTRE_MA + LSB_MA * (code - 256)


def centre_ma(code):
    return transition_ma(code) + LSB_MA / 2


def decode(sign, magnitude):
    """Sign-magnitude pins to the offset-binary code N."""
    if sign not in (0, 1) or not 0 <= magnitude <= 255:
        raise GarbledCode(f"sign {sign} and magnitude {magnitude} are no code")
    return 256 + magnitude if sign else 255 - magnitude


def encode(code):
    if not 0 <= code < CODES:
        raise GarbledCode(f"{code} is out of range")
    return (1, code - 256) if code >= 256 else (0, 255 - code)


def logic_level(volts, supply):
    """1 or 0 for a sampled output; None between 20 % and 80 % of the supply."""
    if volts >= 0.8 * supply:
        return 1
    if volts <= 0.2 * supply:
        return 0
    return None


def read_codes(time, valid, sign, magnitude_bits, supply, settle=READ_AFTER_S):
    """Codes read settle seconds after each rising edge of VALID, with the times they were read.

    magnitude_bits lists the waveforms of MAG7 down to MAG0. SIGN and MAG change on the
    edge that raises VALID, so a record that ends sooner after that edge is not read.
    """
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) < 0):
        raise GarbledCode("the time vector is missing or not monotonic")
    waves = [np.asarray(wave, dtype=float) for wave in (valid, sign, *magnitude_bits)]
    if len(magnitude_bits) != 8 or any(wave.shape != time.shape for wave in waves):
        raise GarbledCode("a code needs VALID, SIGN and eight magnitude bits on the time axis")
    if not all(np.all(np.isfinite(wave)) for wave in waves):
        raise GarbledCode("a waveform holds a value that is not finite")
    high = waves[0] > supply / 2
    rises = [index + 1 for index in np.flatnonzero(np.diff(high.astype(int))) if high[index + 1]]
    codes, times = [], []
    for rise in rises:
        when = time[rise] + settle
        if when > time[-1]:
            break
        bits = [logic_level(float(np.interp(when, time, wave)), supply) for wave in waves[1:]]
        if None in bits:
            raise GarbledCode(f"an output bit sits between the rails at {when * 1e9:.2f} ns")
        magnitude = int("".join(map(str, bits[1:])), 2)
        codes.append(decode(bits[0], magnitude))
        times.append(when)
    return codes, times


def strobe_period(time, valid, supply):
    """Mean spacing of VALID's rising edges, in seconds; needs two edges."""
    time, valid = np.asarray(time, dtype=float), np.asarray(valid, dtype=float)
    high = valid > supply / 2
    rises = [index for index in np.flatnonzero(np.diff(high.astype(int))) if high[index + 1]]
    if len(rises) < 2:
        raise GarbledCode("VALID rose fewer than two times")
    crossings = []
    for index in rises:
        low_value, high_value = valid[index] - supply / 2, valid[index + 1] - supply / 2
        share = -low_value / (high_value - low_value)
        crossings.append(time[index] + share * (time[index + 1] - time[index]))
    return float(np.mean(np.diff(crossings)))


def first_decision(time, plus_msb, minus_msb, when, supply):
    """Sign decision from the split-MSB halves sampled at VREF: the side that was higher has switched its half down."""
    time = np.asarray(time, dtype=float)
    if len(time) < 2 or when > time[-1] or when < time[0]:
        raise GarbledCode("the record does not reach the sign decision")
    levels = [logic_level(float(np.interp(when, time, np.asarray(wave, dtype=float))), supply) for wave in (plus_msb, minus_msb)]
    if levels == [0, 1]:
        return 1
    if levels == [1, 0]:
        return 0
    raise GarbledCode(f"the split-MSB controls read {levels} after the sign decision")


def decided_code(split_msb, second_msb, plus_bits, minus_bits, last):
    """Code from the DAC controls after the eighth decision and the comparator's ninth.

    Each argument is a logic level (0, 1 or None) read at one time: split_msb and second_msb are
    the (plus, minus) halves of DP8/DN8 and DP6/DN6, which start high and drop on the side that
    was higher; plus_bits and minus_bits are DP5..DP0 and DN5..DN0, which start low and rise on
    the minus side for a one; last is the comparator output. The nine decisions, most significant
    first, are the offset-binary code N itself.
    """
    if len(plus_bits) != 6 or len(minus_bits) != 6:
        raise GarbledCode("the binary bits need six controls a side")
    decisions = []
    for plus, minus in (split_msb, second_msb):
        if (plus, minus) not in ((0, 1), (1, 0)):
            raise GarbledCode(f"a split-MSB pair reads {(plus, minus)}")
        decisions.append(1 if plus == 0 else 0)
    for plus, minus in zip(plus_bits, minus_bits):
        if (plus, minus) not in ((0, 1), (1, 0)):
            raise GarbledCode(f"a binary bit pair reads {(plus, minus)}")
        decisions.append(minus)
    if last not in (0, 1):
        raise GarbledCode("the comparator output sits between the rails at the last decision")
    decisions.append(last)
    return int("".join(map(str, decisions)), 2)


def fine_code(code, residue_mv):
    """Code with the sub-code position that the top-plate residue after the eighth decision gives.

    The eighth decision leaves the DAC on the threshold between codes 2m and 2m + 1, and the
    residue is the sample's distance from it, so the result is continuous across every
    transition: it reads 2m + 1 + residue in codes.
    """
    return (code - (code & 1)) + 1 + residue_mv / DAC_LSB_MV


def sampled_difference(time, plus, minus, when):
    """plus - minus at time when, interpolated; the record must reach it."""
    time = np.asarray(time, dtype=float)
    plus, minus = np.asarray(plus, dtype=float), np.asarray(minus, dtype=float)
    if time.ndim != 1 or len(time) < 2 or plus.shape != time.shape or minus.shape != time.shape:
        raise GarbledCode("the top-plate waveforms do not share the time axis")
    if not time[0] <= when <= time[-1]:
        raise GarbledCode(f"the record does not reach {when * 1e9:.2f} ns")
    if not (np.all(np.isfinite(plus)) and np.all(np.isfinite(minus))):
        raise GarbledCode("a top-plate waveform holds a value that is not finite")
    return float(np.interp(when, time, plus) - np.interp(when, time, minus))
