"""Two-point trim of offset and gain, and the transition searches that it and the benches use."""

import dataclasses
import math

from . import code

LOW_MA, HIGH_MA = 150.0, 850.0
LOW_CODE, HIGH_CODE = 81, 431        # the codes that start at 150 and 850 mA
OFFSET_STEP_UV = 100.0               # one offset word at the shunt
GAIN_STEP_PCT = 0.25
GAIN_NOMINAL = 16
SPAN = 4                             # words either side of the estimate


class TrimError(RuntimeError):
    """The search found no transition where it must be."""


@dataclasses.dataclass
class Trim:
    offset_word: int                 # signed, -127 to 127
    gain_word: int
    low_word: int
    high_word: int
    gain_error_pct: float            # at the nominal gain word, positive when the slope is steep
    conversions: int


def offset_pins(word):
    """Signed offset word to the TRIM_OFS pins: bit 7 sources into the plus side, bits 6:0 the magnitude."""
    if not -127 <= word <= 127:
        raise TrimError(f"offset word {word} is out of range")
    return (128 if word > 0 else 0) | abs(word)


def half_up(value):
    return math.floor(value + 0.5)


class Counter:
    """Wraps a converter convert(current_ma, offset_word, gain_word) -> code and counts its calls."""

    def __init__(self, convert):
        self.convert, self.calls = convert, 0

    def __call__(self, current_ma, offset_word, gain_word):
        self.calls += 1
        found = self.convert(current_ma, offset_word, gain_word)
        if not isinstance(found, int) or not 0 <= found < code.CODES:
            raise code.GarbledCode(f"the converter returned {found!r}")
        return found


def transition_word(convert, current_ma, target, gain_word, estimate):
    """Smallest offset word that lifts the code at current_ma to target or above.

    The code rises with the word. The search starts from estimate +- SPAN and moves
    the bracket outward, SPAN words at a time, where the estimate was off.
    """
    low, high = max(estimate - SPAN, -127), min(estimate + SPAN, 127)
    while convert(current_ma, low, gain_word) >= target:
        if low == -127:
            raise TrimError(f"the code at {current_ma:g} mA stays at {target} or above down to word -127")
        low, high = max(low - 2 * SPAN, -127), low
    while convert(current_ma, high, gain_word) < target:
        if high == 127:
            raise TrimError(f"the code at {current_ma:g} mA stays under {target} up to word 127")
        low, high = high, min(high + 2 * SPAN, 127)
    while high - low > 1:
        middle = (low + high) // 2
        if convert(current_ma, middle, gain_word) >= target:
            high = middle
        else:
            low = middle
    return high


def trim(convert):
    """Offset and gain words from conversions at 150 and 850 mA alone.

    A gain step pivots the transfer about the 500 mA sign toggle, so it moves the two
    transitions' words in opposite directions while the offset word moves both alike.
    """
    counted = Counter(convert)
    gain_word = GAIN_NOMINAL
    first_error_pct = None
    low_estimate = half_up(2 * (LOW_CODE - 0.5 - counted(LOW_MA, 0, gain_word)))
    high_estimate = half_up(2 * (HIGH_CODE - 0.5 - counted(HIGH_MA, 0, gain_word)))
    for attempt in range(2):
        low_word = transition_word(counted, LOW_MA, LOW_CODE, gain_word, low_estimate)
        high_word = transition_word(counted, HIGH_MA, HIGH_CODE, gain_word, high_estimate)
        span_uv = (HIGH_MA - LOW_MA) * code.SHUNT_OHM * 1e3
        gain_error_pct = (low_word - high_word) * OFFSET_STEP_UV / span_uv * 100
        first_error_pct = gain_error_pct if first_error_pct is None else first_error_pct
        step = half_up(gain_error_pct / GAIN_STEP_PCT)
        new_gain = min(max(gain_word - step, 0), 31)
        if attempt or new_gain == gain_word:
            break
        moved = (new_gain - gain_word) * GAIN_STEP_PCT / 100 * (code.CENTRE_MA - LOW_MA) / code.LSB_MA * 2
        low_estimate, high_estimate = half_up(low_word + moved), half_up(high_word - moved)
        gain_word = new_gain
    # Each search returns the first word past its transition, half a word late on average.
    offset_word = min(max(half_up((low_word + high_word - 1) / 2), -127), 127)
    return Trim(offset_word, gain_word, low_word, high_word, first_error_pct, counted.calls)


def transition_current(convert_at, target, near_ma, resolution_ma, first_span_ma=3.0, widest_ma=300.0):
    """Input current at which the code steps up to target, by bisection.

    convert_at(current_ma) -> code. The first bracket is near_ma +- first_span_ma; it
    widens tenfold up to widest_ma where the transition lies outside.
    """
    span = first_span_ma
    while True:
        low, high = near_ma - span, near_ma + span
        below, above = convert_at(low) < target, convert_at(high) >= target
        if below and above:
            break
        if span >= widest_ma:
            raise TrimError(f"no step to code {target} within {near_ma:g} +- {span:g} mA")
        span *= 10
    while high - low > resolution_ma:
        middle = (low + high) / 2
        if convert_at(middle) >= target:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def offset_uv(convert_at, resolution_uv=10.0):
    """Shunt voltage of the sign toggle less 50 mV, in uV (signed)."""
    step_ma = resolution_uv / code.SHUNT_OHM / 1e3
    found = transition_current(convert_at, 256, code.CENTRE_MA, step_ma)
    return (found - code.CENTRE_MA) * code.SHUNT_OHM * 1e3
