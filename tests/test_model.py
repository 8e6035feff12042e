import math

import numpy as np
import pytest

from kirshunt import code, model
from kirshunt.ngspice import SimulationError

LOG = """No. of Data Rows : 201
gain_vv = 7.58034
offset_uv = -752.342
Note: Simulation executed from .control section
"""


def quantised_sine(bits, conversions=4096, cycles=331, amplitude=None, noise=0.0, seed=5):
    """Codes of an ideal quantiser of the given resolution, spread over the 512 codes."""
    levels = 2 ** bits
    amplitude = levels / 2 if amplitude is None else amplitude
    phase = 2 * math.pi * cycles * np.arange(conversions) / conversions + 0.3
    value = levels / 2 + amplitude * np.sin(phase) + np.random.default_rng(seed).normal(0, noise, conversions)
    return (np.clip(np.floor(value), 0, levels - 1) * (512 // levels)).astype(int).tolist()


# PARSING
def test_figures_reads_the_last_value_of_each_name():
    found = model.figures(LOG + "gain_vv = 7.6\n", ("gain_vv", "offset_uv"))
    assert found == {"gain_vv": 7.6, "offset_uv": -752.342}


def test_figures_fail_on_a_missing_or_garbled_value():
    with pytest.raises(SimulationError):
        model.figures(LOG, ("gain_vv", "noise_uv_rms"))
    with pytest.raises(SimulationError):
        model.figures("gain_vv = \n", ("gain_vv",))
    with pytest.raises(SimulationError):
        model.figures("gain_vv = nan\n", ("gain_vv",))


def test_model_codes_decode_sign_and_magnitude():
    output = "code 1 00000000\ncode 0 10101110\ncode 1 10101111\nrun.sv:115: $finish called at 609250 (1ps)\n"
    assert model.model_codes(output, 3) == [256, 81, 431]


@pytest.mark.parametrize("output", ["code 1 00000000\n", "code 1 0000x000\ncode 0 00000000\n",
                                    "code 1 0000000\ncode 0 00000000\n", "stopped after 0 codes\n"])
def test_model_codes_fail_on_a_short_or_unknown_record(output):
    with pytest.raises(code.GarbledCode):
        model.model_codes(output, 2)


# SPECTRUM
def test_coherent_cycles_are_prime_and_near_the_frequency():
    assert model.coherent_cycles(4096, 400e3) == 331
    assert model.coherent_cycles(1024, 400e3) == 83
    assert model.is_prime(331) and not model.is_prime(327)


@pytest.mark.parametrize("bits", [9, 7, 5])
def test_ideal_quantiser_gives_its_resolution(bits):
    assert model.enob(quantised_sine(bits), 331) == pytest.approx(bits, abs=0.1)


def test_known_noise_gives_its_enob():
    # 2 codes rms of noise on a full-scale 9-bit sine: SNR = 20 log10(256 / sqrt(2) / sqrt(4 + 1/12)).
    expected = (20 * math.log10(256 / math.sqrt(2) / math.sqrt(4 + 1 / 12)) - 1.76) / 6.02
    assert model.enob(quantised_sine(9, amplitude=250, noise=2.0), 331) == pytest.approx(expected, abs=0.05)


def test_half_amplitude_costs_one_bit():
    full = model.enob(quantised_sine(9, amplitude=250), 331)
    half = model.enob(quantised_sine(9, amplitude=125), 331)
    assert full - half == pytest.approx(1.0, abs=0.1)


def test_spectrum_fails_on_a_garbled_record():
    codes = quantised_sine(9)
    with pytest.raises(code.GarbledCode):
        model.enob(codes[:32], 331)
    with pytest.raises(code.GarbledCode):
        model.enob(codes[:-1] + [512], 331)
    with pytest.raises(code.GarbledCode):
        model.enob(codes[:-1] + [float("nan")], 331)
    with pytest.raises(code.GarbledCode):
        model.enob(codes, 337)                      # the tone is not where the record says
    with pytest.raises(ValueError):
        model.enob(codes, 332)                      # not coherent with 4096
