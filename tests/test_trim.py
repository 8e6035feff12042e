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
    assert result.conversions <= trim.CONVERSIONS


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
    assert abs((1.006 * (1 + (result.gain_word - 16) * 0.0025) - 1) * 100) <= 0.3
    assert result.conversions <= trim.CONVERSIONS


@pytest.mark.parametrize("gain_pct", [0.0, 0.6, -0.6])
@pytest.mark.parametrize("null_words", [21.02, -21.02, 0.01, 40.99])
def test_null_just_past_a_whole_word(null_words, gain_pct):
    # A null a hair past a whole word is the worst case of the one-word searches.
    converter = Linear(-null_words * 100.0, gain_pct)
    result = trim.trim(converter)
    residual = converter.shunt_uv(500.0, result.offset_word, result.gain_word)
    assert abs(residual) <= 100.0
    assert result.conversions <= trim.CONVERSIONS


def test_trim_stops_at_its_conversion_bound():
    converter = Linear(-4300, 0.6)
    with pytest.raises(trim.TrimError):
        trim.trim(converter, limit=3)
    assert converter.calls == 3


@pytest.mark.parametrize("toggle_uv, inside", [(9000.0, False), (-9000.0, False), (6500.0, False), (-6500.0, False),
                                               (3100.0, True), (-3100.0, True)])
def test_drift_bisection_widens_past_its_first_span(toggle_uv, inside):
    # A toggle past the span sees every decision go one way, so the search widens rather than reading the span's end.
    runs = []

    def sign_at(current):
        runs.append(current)
        return int((current - 500.0) * 100.0 >= toggle_uv)

    found = trim.offset_uv(sign_at, resolution_uv=200.0, first_span_uv=6400.0)
    assert found == pytest.approx(toggle_uv, abs=100.0 if inside else 200.0)
    assert len(runs) == 6 if inside else len(runs) > 6


@pytest.mark.parametrize("step_uv", [80.0, 125.0])
def test_step_measured_from_the_searches(step_uv):
    converter = Linear(-6000, 0.4, step_uv)
    low_start, high_start = converter(150.0, 0, 16), converter(850.0, 0, 16)
    low_word = trim.transition_word(converter, 150.0, 81, 16, 0)
    high_word = trim.transition_word(converter, 850.0, 431, 16, 0)
    assert trim.measured_step_uv(low_start, low_word, high_start, high_word) == pytest.approx(step_uv, rel=0.06)
    assert trim.measured_step_uv(80, 2, 430, 1) == trim.OFFSET_STEP_UV


@pytest.mark.parametrize("offset_uv, gain_pct", [(3130.0, 0.9), (-3170.0, -0.9), (2249.0, 0.0), (-51.0, 1.2)])
def test_predicted_offset_against_the_toggle(offset_uv, gain_pct):
    converter = Linear(offset_uv, gain_pct)
    result = trim.trim(converter)
    toggle = trim.offset_uv(lambda current: int(converter(current, result.offset_word, result.gain_word) >= 256),
                            resolution_uv=5.0)
    assert result.predicted_offset_uv == pytest.approx(toggle, abs=55.0)


def test_bisection_from_the_prediction_takes_three_runs():
    runs = []

    def sign_at(current):
        runs.append(current)
        return int((current - 500.0) * 100.0 >= -37.0)

    found = trim.offset_uv(sign_at, resolution_uv=25.0, first_span_uv=100.0, near_uv=-20.0)
    assert found == pytest.approx(-37.0, abs=12.5) and len(runs) == 3


@pytest.mark.parametrize("near_uv", [400.0, -400.0])
def test_bisection_from_a_wrong_prediction_widens(near_uv):
    found = trim.offset_uv(lambda current: int((current - 500.0) * 100.0 >= 0.0), 25.0, 100.0, near_uv)
    assert found == pytest.approx(0.0, abs=12.5)


def test_centre_offset_signs():
    assert trim.centre_offset_uv(256) == 0.0
    assert trim.centre_offset_uv(259) == pytest.approx(-600.0)
    assert trim.centre_offset_uv(250) == pytest.approx(1200.0)
    with pytest.raises(code.GarbledCode):
        trim.centre_offset_uv(512)
