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
REPEAT_STEPS = 2                     # a larger gain step is followed by a second search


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


def transition_word(convert, current_ma, target, gain_word, estimate, walk=3):
    """Smallest offset word that lifts the code at current_ma to target or above.

    The code rises with the word. A good estimate is off by a word or two, so the
    search first walks from it a word at a time; past walk words it brackets the
    transition SPAN words either side and bisects, moving the bracket outward where
    the estimate was far off.
    """
    word = min(max(estimate, -127), 127)
    found = convert(current_ma, word, gain_word)
    for _ in range(2):
        # Two words a code: a code further off moves the estimate, since the step may not be exactly 100 uV.
        if found in (target - 1, target):
            break
        moved = min(max(word + 2 * (target - found) - 1, -127), 127)
        if moved == word:
            break
        word, found = moved, convert(current_ma, moved, gain_word)
    above = found >= target
    for _ in range(walk):
        neighbour = word - 1 if above else word + 1
        if not -127 <= neighbour <= 127:
            break
        neighbour_above = convert(current_ma, neighbour, gain_word) >= target
        if neighbour_above != above:
            return word if above else neighbour
        word = neighbour
    return _bracketed(convert, current_ma, target, gain_word, word)


def _bracketed(convert, current_ma, target, gain_word, estimate):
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
    # A code c at word 0 puts the transition between 2 (target - c - 1) and 2 (target - c) words.
    low_estimate = 2 * (LOW_CODE - counted(LOW_MA, 0, gain_word)) - 1
    high_estimate = 2 * (HIGH_CODE - counted(HIGH_MA, 0, gain_word)) - 1
    for attempt in range(2):
        low_word = transition_word(counted, LOW_MA, LOW_CODE, gain_word, low_estimate)
        high_word = transition_word(counted, HIGH_MA, HIGH_CODE, gain_word, high_estimate)
        span_uv = (HIGH_MA - LOW_MA) * code.SHUNT_OHM * 1e3
        gain_error_pct = (low_word - high_word) * OFFSET_STEP_UV / span_uv * 100
        first_error_pct = gain_error_pct if first_error_pct is None else first_error_pct
        step = half_up(gain_error_pct / GAIN_STEP_PCT)
        new_gain = min(max(gain_word - step, 0), 31)
        # The offset word is the mean of the two, which a gain step about the sign toggle leaves
        # alone; only a large step, whose pivot error could show, is searched again.
        if attempt:
            break
        if abs(new_gain - gain_word) <= REPEAT_STEPS:
            gain_word = new_gain
            break
        moved = (new_gain - gain_word) * GAIN_STEP_PCT / 100 * (code.CENTRE_MA - LOW_MA) / code.LSB_MA * 2
        low_estimate, high_estimate = half_up(low_word + moved), half_up(high_word - moved)
        gain_word = new_gain
    # Each search returns the first word past its transition, half a word late on average.
    offset_word = min(max(half_up((low_word + high_word - 1) / 2), -127), 127)
    return Trim(offset_word, gain_word, low_word, high_word, first_error_pct, counted.calls)


def transition_current(convert_at, target, near_ma, resolution_ma, first_span_ma=3.0, widest_ma=300.0):
    """Input current at which the code steps up to target, by bisection.

    convert_at(current_ma) -> code. The bisection starts on near_ma +- first_span_ma
    without converting at its ends; only when every answer fell on one side is that
    end checked, and the span widened tenfold (up to widest_ma) if the step lies beyond.
    """
    span = first_span_ma
    while True:
        low, high = near_ma - span, near_ma + span
        checked_low = checked_high = False
        while high - low > resolution_ma:
            middle = (low + high) / 2
            if convert_at(middle) >= target:
                high, checked_high = middle, True
            else:
                low, checked_low = middle, True
        inside = (checked_low or convert_at(low) < target) and (checked_high or convert_at(high) >= target)
        if inside:
            return (low + high) / 2
        if span >= widest_ma:
            raise TrimError(f"no step to code {target} within {near_ma:g} +- {span:g} mA")
        span *= 10


def offset_uv(sign_at, resolution_uv=10.0, first_span_uv=300.0):
    """Shunt voltage of the sign toggle less 50 mV, in uV (signed). sign_at(current_ma) is 1 for codes of 256 and up."""
    per_ma = code.SHUNT_OHM * 1e3
    found = transition_current(sign_at, 1, code.CENTRE_MA, resolution_uv / per_ma, first_span_uv / per_ma)
    return (found - code.CENTRE_MA) * code.SHUNT_OHM * 1e3
