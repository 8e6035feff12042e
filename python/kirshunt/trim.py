"""Two-point trim of offset and gain, and the transition searches that it and the benches use."""

import dataclasses
import math

from . import code

LOW_MA, HIGH_MA = 150.0, 850.0
LOW_CODE, HIGH_CODE = 81, 431        # the codes that start at 150 and 850 mA
OFFSET_STEP_UV = 100.0               # one offset word at the shunt
GAIN_STEP_PCT = 0.25
GAIN_NOMINAL = 16
REPEAT_STEPS = 4                     # a larger gain step is followed by a second search
CONVERSIONS = 12                     # most conversions a trim may take
WORD_SETTLE_US = 5.0                 # wait after a word change before a code is read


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
    step_uv: float = OFFSET_STEP_UV  # offset step at the shunt, as the searches measured it

    @property
    def predicted_offset_uv(self):
        """Sign toggle at the chosen words, from the searches alone.

        Each search returned the first word past its transition, so the null lies half a word
        below the mean of the two; the toggle sits as many steps away as the chosen word misses it.
        """
        return ((self.low_word + self.high_word - 1) / 2 - self.offset_word) * self.step_uv


def offset_pins(word):
    """Signed offset word to the TRIM_OFS pins: bit 7 sources into the plus side, bits 6:0 the magnitude."""
    if not -127 <= word <= 127:
        raise TrimError(f"offset word {word} is out of range")
    return (128 if word > 0 else 0) | abs(word)


def half_up(value):
    return math.floor(value + 0.5)


class Counter:
    """Wraps a converter convert(current_ma, offset_word, gain_word) -> code, counts its calls and bounds them."""

    def __init__(self, convert, limit=None):
        self.convert, self.calls, self.limit = convert, 0, limit

    def __call__(self, current_ma, offset_word, gain_word):
        if self.limit is not None and self.calls >= self.limit:
            raise TrimError(f"the search needs more than {self.limit} conversions")
        self.calls += 1
        found = self.convert(current_ma, offset_word, gain_word)
        if not isinstance(found, int) or not 0 <= found < code.CODES:
            raise code.GarbledCode(f"the converter returned {found!r}")
        return found


def transition_word(convert, current_ma, target, gain_word, estimate, known=()):
    """Smallest offset word that lifts the code at current_ma to target or above.

    The code rises with the word, about half a code a word. Each conversion narrows a
    bracket of words below and at or above the transition, and the next word is taken
    from the slope seen so far (known holds (word, code) pairs already converted), so a
    good estimate costs two or three conversions.
    """
    seen = dict(known)
    below = above = None
    for word, found in seen.items():
        if found < target and (below is None or word > below):
            below = word
        if found >= target and (above is None or word < above):
            above = word
    word = min(max(estimate, -127), 127)
    while True:
        if word not in seen:
            seen[word] = convert(current_ma, word, gain_word)
        if seen[word] < target:
            below = word if below is None else max(below, word)
        else:
            above = word if above is None else min(above, word)
        if below is not None and above is not None and above - below == 1:
            return above
        if above == -127:
            raise TrimError(f"the code at {current_ma:g} mA is {target} or above down to word -127")
        if below == 127:
            raise TrimError(f"the code at {current_ma:g} mA stays under {target} up to word 127")
        word = _next_word(seen, target, below, above)


def _next_word(seen, target, below, above):
    """Word to convert next: a straight line through every code seen, kept inside the bracket."""
    words = sorted(seen)
    codes = [seen[word] + 0.5 for word in words]
    slope = 2.0                                  # words a code
    if len(set(codes)) > 1:
        mean_word, mean_code = sum(words) / len(words), sum(codes) / len(codes)
        spread = sum((found - mean_code) ** 2 for found in codes)
        slope = sum((word - mean_word) * (found - mean_code) for word, found in zip(words, codes)) / spread
        slope = min(max(slope, 0.5), 8.0)
        guess = mean_word + slope * (target - mean_code)
    else:
        guess = words[0] + slope * (target - codes[0])
    word = round(guess)
    if below is not None and above is not None:
        # A narrow bracket is halved, since the line cannot place the step within a code.
        return (below + above) // 2 if above - below <= 4 else min(max(word, below + 1), above - 1)
    if below is not None:
        word = max(word, below + 1)
    if above is not None:
        word = min(word, above - 1)
    return min(max(word, -127), 127)


def trim(convert, limit=CONVERSIONS):
    """Offset and gain words from conversions at 150 and 850 mA alone.

    A gain step pivots the transfer about the 500 mA sign toggle, so it moves the two
    transitions' words in opposite directions while the offset word moves both alike.
    On silicon a code is read WORD_SETTLE_US or more after the words change (the trim settling
    bench holds the trim path to it); in simulation every conversion starts from the operating
    point at its own words, which is that settled state.
    """
    counted = Counter(convert, limit)
    gain_word = GAIN_NOMINAL
    first_error_pct = None
    # A code c at word 0 puts the transition between 2 (target - c - 1) and 2 (target - c) words.
    low_start = counted(LOW_MA, 0, gain_word)
    high_start = counted(HIGH_MA, 0, gain_word)
    low_known, high_known = [(0, low_start)], [(0, high_start)]
    low_estimate = 2 * (LOW_CODE - low_start) - 1
    high_estimate = 2 * (HIGH_CODE - high_start) - 1
    step_uv = OFFSET_STEP_UV
    span_uv = (HIGH_MA - LOW_MA) * code.SHUNT_OHM * 1e3
    for attempt in range(2):
        low_word = transition_word(counted, LOW_MA, LOW_CODE, gain_word, low_estimate, low_known)
        high_word = transition_word(counted, HIGH_MA, HIGH_CODE, gain_word, high_estimate, high_known)
        if not attempt:
            step_uv = measured_step_uv(low_start, low_word, high_start, high_word)
        low_known = high_known = ()
        gain_error_pct = (low_word - high_word) * step_uv / span_uv * 100
        first_error_pct = gain_error_pct if first_error_pct is None else first_error_pct
        new_gain = min(max(gain_word - half_up(gain_error_pct / GAIN_STEP_PCT), 0), 31)
        # The offset word is the mean of the two, which a gain step about the sign toggle leaves
        # alone; only a large step, whose pivot error could show, is searched again.
        if attempt or abs(new_gain - gain_word) <= REPEAT_STEPS:
            gain_word = gain_word if attempt else new_gain
            break
        # Each search returned the first word past its transition, half a word late on average.
        moved = (new_gain - gain_word) * GAIN_STEP_PCT / 100 * span_uv / 2 / step_uv
        low_estimate, high_estimate = math.ceil(low_word - 0.5 + moved), math.ceil(high_word - 0.5 - moved)
        gain_word = new_gain
    offset_word = min(max(half_up((low_word + high_word - 1) / 2), -127), 127)
    return Trim(offset_word, gain_word, low_word, high_word, first_error_pct, counted.calls, step_uv)


def measured_step_uv(low_start, low_word, high_start, high_word):
    """Offset step at the shunt from how far each search moved the code from word 0.

    Below eight codes of travel the count is too coarse, and the nominal step stands.
    """
    codes = abs(LOW_CODE - low_start - 0.5) + abs(HIGH_CODE - high_start - 0.5)
    words = abs(low_word - 0.5) + abs(high_word - 0.5)
    if codes < 8 or words < 1:
        return OFFSET_STEP_UV
    return 200.0 * codes / words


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


def offset_uv(sign_at, resolution_uv=10.0, first_span_uv=300.0, near_uv=0.0):
    """Shunt voltage of the sign toggle less 50 mV, in uV (signed). sign_at(current_ma) is 1 for codes of 256 and up.

    The bisection starts on near_uv +- first_span_uv and widens past it as transition_current does.
    """
    per_ma = code.SHUNT_OHM * 1e3
    found = transition_current(sign_at, 1, code.CENTRE_MA + near_uv / per_ma, resolution_uv / per_ma,
                               first_span_uv / per_ma)
    return (found - code.CENTRE_MA) * per_ma


def centre_offset_uv(found_code):
    """Offset read from one conversion at the centre of code 256: each code off is 200 uV, within +-100 uV."""
    if not 0 <= found_code < code.CODES:
        raise code.GarbledCode(f"{found_code} is no code")
    return -(found_code - 256) * code.LSB_MA * code.SHUNT_OHM * 1e3
