import math

import pytest

from kirshunt import code, trim


class Linear:
    """A converter with a known offset (uV at the shunt) and gain error (%), and a trim step of step_uv."""

    def __init__(self, offset_uv, gain_pct, step_uv=100.0):
        self.offset_uv, self.gain_pct, self.step_uv, self.calls = offset_uv, gain_pct, step_uv, 0

    def shunt_uv(self, current_ma, offset_word, gain_word):
        gain = (1 + self.gain_pct / 100) * (1 + (gain_word - 16) * 0.0025)
        return (current_ma - 500.0) * 100 * gain + self.offset_uv + offset_word * self.step_uv

    def __call__(self, current_ma, offset_word, gain_word):
        self.calls += 1
        value = math.floor(self.shunt_uv(current_ma, offset_word, gain_word) / 200) + 256
        return min(max(value, 0), 511)


@pytest.mark.parametrize("offset_uv, gain_pct", [(0, 0), (3100, 1.3), (-3100, 1.3), (3100, -1.3), (-3100, -1.3),
                                                 (7400, 1.9), (-7400, -1.9), (50, 0.1)])
def test_trim_cancels_known_errors(offset_uv, gain_pct):
    converter = Linear(offset_uv, gain_pct)
    result = trim.trim(converter)
    residual_gain = (1 + gain_pct / 100) * (1 + (result.gain_word - 16) * 0.0025) - 1
    residual_offset = converter.shunt_uv(500.0, result.offset_word, result.gain_word)
    assert abs(residual_gain) * 100 <= 0.2
    assert abs(residual_offset) <= 100
    assert result.conversions <= 16


def test_trim_direction_of_gain_word():
    steep = trim.trim(Linear(0, 2.0))
    shallow = trim.trim(Linear(0, -2.0))
    assert steep.gain_word < 16 < shallow.gain_word
    assert steep.gain_error_pct > 0 > shallow.gain_error_pct


def test_estimate_a_word_off_still_converges():
    converter = Linear(1000, 0.5)
    exact = trim.transition_word(converter, 150.0, 81, 16, 0)
    for estimate in (exact - 1, exact + 1, exact - 5, exact + 5, exact - 13, exact + 13, exact - 40):
        assert trim.transition_word(converter, 150.0, 81, 16, estimate) == exact


def test_search_fails_out_of_range():
    with pytest.raises(trim.TrimError):
        trim.transition_word(Linear(30000, 0), 150.0, 81, 16, 0)


def test_offset_pins():
    assert trim.offset_pins(5) == 128 + 5
    assert trim.offset_pins(-5) == 5
    assert trim.offset_pins(0) == 0
    with pytest.raises(trim.TrimError):
        trim.offset_pins(128)


def test_offset_bisection_signs():
    for offset in (120.0, -120.0, 2500.0, -2500.0):
        converter = Linear(offset, 0)
        found = trim.offset_uv(lambda current: int(converter(current, 0, 16) >= 256))
        assert found == pytest.approx(-offset, abs=10)


def test_transition_current_missing_step_fails():
    with pytest.raises(trim.TrimError):
        trim.transition_current(lambda current: 100, 256, 500.0, 0.1)


def test_garbled_converter_output_fails():
    with pytest.raises(code.GarbledCode):
        trim.trim(lambda current, offset, gain: 600)


@pytest.mark.parametrize("step_uv", [90.0, 110.0])
def test_trim_step_off_nominal(step_uv):
    converter = Linear(-4300, 0.6, step_uv)
    result = trim.trim(converter)
    assert abs(converter.shunt_uv(500.0, result.offset_word, result.gain_word)) <= step_uv
    assert result.conversions <= 16
