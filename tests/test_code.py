import numpy as np
import pytest

from kirshunt import code


def test_ideal_code_scaling():
    assert code.ideal_code(500.0) == 256
    assert code.ideal_code(499.999) == 255
    assert code.ideal_code(150.0) == 81
    assert code.ideal_code(149.99) == 80
    assert code.ideal_code(850.0) == 431
    assert code.ideal_code(-100.0) == 0
    assert code.ideal_code(1100.0) == 511
    assert code.transition_ma(81) == 150.0
    assert code.centre_ma(0) == -11.0
    assert code.centre_ma(511) == 1011.0


def test_sign_magnitude_both_ways():
    assert code.decode(1, 0) == 256
    assert code.decode(0, 0) == 255
    assert code.decode(0, 174) == 81
    assert code.decode(1, 175) == 431
    for value in (0, 81, 255, 256, 431, 511):
        assert code.decode(*code.encode(value)) == value
    with pytest.raises(code.GarbledCode):
        code.decode(2, 0)
    with pytest.raises(code.GarbledCode):
        code.decode(1, 256)


def waves(codes, supply=1.2, period=200e-9, points=4000, first=190e-9):
    """Pins of a converter that shows each code while VALID is high for 12.5 ns."""
    time = np.linspace(0, first + period * len(codes), points)
    valid = np.zeros_like(time)
    sign = np.zeros_like(time)
    bits = [np.zeros_like(time) for _ in range(8)]
    for index, value in enumerate(codes):
        start = first + index * period
        window = (time >= start) & (time < start + 12.5e-9)
        after = time >= start
        valid[window] = supply
        level_sign, magnitude = code.encode(value)
        sign[after] = supply * level_sign
        for bit in range(8):
            bits[bit][after] = supply * ((magnitude >> (7 - bit)) & 1)
    return time, valid, sign, bits


def test_read_codes_known_sequence():
    time, valid, sign, bits = waves([81, 431, 256, 255, 0, 511])
    found, times = code.read_codes(time, valid, sign, bits, 1.2)
    assert found == [81, 431, 256, 255, 0, 511]
    assert times[1] - times[0] == pytest.approx(200e-9, rel=0.01)


def test_read_codes_swapped_bit_order_differs():
    time, valid, sign, bits = waves([1, 254])
    found, _ = code.read_codes(time, valid, sign, bits[::-1], 1.2)
    assert found != [1, 254]


def test_read_codes_rejects_mid_rail_bit():
    time, valid, sign, bits = waves([300])
    bits[3][:] = 0.6
    with pytest.raises(code.GarbledCode):
        code.read_codes(time, valid, sign, bits, 1.2)


def test_read_codes_rejects_missing_bit_and_bad_time():
    time, valid, sign, bits = waves([300])
    with pytest.raises(code.GarbledCode):
        code.read_codes(time, valid, sign, bits[:7], 1.2)
    with pytest.raises(code.GarbledCode):
        code.read_codes(time[::-1], valid, sign, bits, 1.2)
    broken = valid.copy()
    broken[10] = np.nan
    with pytest.raises(code.GarbledCode):
        code.read_codes(time, broken, sign, bits, 1.2)


def test_unfinished_strobe_is_not_read():
    time, valid, sign, bits = waves([300, 301])
    cut = time < time[-1] - 5e-9
    valid[-3:] = 1.2
    found, _ = code.read_codes(time, valid, sign, bits, 1.2)
    assert found[:2] == [300, 301] and len(found) == 2


def test_strobe_still_high_at_the_end_is_read_once_settled():
    time, valid, sign, bits = waves([300, 301])
    keep = time < 390e-9 + 4e-9
    found, times = code.read_codes(time[keep], valid[keep], sign[keep], [bit[keep] for bit in bits], 1.2)
    assert found == [300, 301]
    assert times[1] == pytest.approx(393e-9, abs=0.5e-9)
    keep = time < 390e-9 + 2e-9
    found, _ = code.read_codes(time[keep], valid[keep], sign[keep], [bit[keep] for bit in bits], 1.2)
    assert found == [300]


def test_strobe_period_factor_of_two():
    time, valid, _, _ = waves([1, 2, 3])
    assert code.strobe_period(time, valid, 1.2) == pytest.approx(200e-9, rel=0.01)
    time, valid, _, _ = waves([1, 2, 3], period=400e-9)
    assert code.strobe_period(time, valid, 1.2) == pytest.approx(400e-9, rel=0.01)
    time, valid, _, _ = waves([1])
    with pytest.raises(code.GarbledCode):
        code.strobe_period(time, valid, 1.2)


def test_sampled_difference_interpolates_and_checks():
    time = np.array([0.0, 1e-9, 2e-9])
    plus = np.array([0.6, 0.7, 0.7])
    minus = np.array([0.6, 0.5, 0.4])
    assert code.sampled_difference(time, plus, minus, 0.5e-9) == pytest.approx(0.1)
    assert code.sampled_difference(time, minus, plus, 2e-9) == pytest.approx(-0.3)
    with pytest.raises(code.GarbledCode):
        code.sampled_difference(time, plus, minus, 3e-9)
    with pytest.raises(code.GarbledCode):
        code.sampled_difference(time, plus[:2], minus, 1e-9)
    with pytest.raises(code.GarbledCode):
        code.sampled_difference(time, np.array([0.6, np.nan, 0.7]), minus, 1e-9)


def controls(value):
    """DAC controls and last comparator output that the logic leaves for the code value."""
    bits = [(value >> shift) & 1 for shift in range(8, -1, -1)]
    split = (0, 1) if bits[0] else (1, 0)
    second = (0, 1) if bits[1] else (1, 0)
    plus = [1 - bit for bit in bits[2:8]]
    minus = list(bits[2:8])
    return split, second, plus, minus, bits[8]


@pytest.mark.parametrize("value", [0, 1, 81, 254, 255, 256, 257, 431, 510, 511])
def test_decided_code_reads_the_decisions(value):
    assert code.decided_code(*controls(value)) == value


def test_decided_code_halves_in_both_orders():
    low, high = controls(0b011111111), controls(0b100000000)
    assert code.decided_code(*low) == 255 and code.decided_code(*high) == 256
    assert code.decided_code((1, 0), (0, 1), [1] * 6, [0] * 6, 0) == 0b010000000


@pytest.mark.parametrize("broken", ["split", "binary", "last", "short"])
def test_decided_code_garbled_controls_fail(broken):
    split, second, plus, minus, last = controls(300)
    if broken == "split":
        split = (1, 1)
    elif broken == "binary":
        plus = [None] + plus[1:]
    elif broken == "last":
        last = None
    else:
        plus = plus[1:]
    with pytest.raises(code.GarbledCode):
        code.decided_code(split, second, plus, minus, last)


def test_fine_code_continuous_across_a_transition():
    # The same residue reads the same whatever the last decision was.
    assert code.fine_code(153, 0.1 * code.DAC_LSB_MV) == pytest.approx(153.1)
    assert code.fine_code(152, 0.1 * code.DAC_LSB_MV) == pytest.approx(153.1)
    assert code.fine_code(152, -0.6 * code.DAC_LSB_MV) == pytest.approx(152.4)
    assert code.fine_code(256, 1.2 * code.DAC_LSB_MV) == pytest.approx(258.2)
