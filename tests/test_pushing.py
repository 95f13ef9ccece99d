import math

import pytest

from ringclock.pushing import side, slope, worst


def test_known_slope():
    # 6 MHz of 250 MHz over 120 mV is 2 % a 100 mV
    assert slope(253e6, 250e6, 247e6, 0.06) == pytest.approx(-2.0)
    assert slope(247e6, 250e6, 253e6, 0.06) == pytest.approx(2.0)
    assert slope(247e6, 250e6, 253e6, 0.03) == pytest.approx(4.0)


def test_sides():
    assert side(253e6, 250e6, -0.06) == pytest.approx(-2.0)
    assert side(247e6, 250e6, 0.06) == pytest.approx(-2.0)
    assert side(250e6, 250e6, 0.06) == 0


def test_swapped_sides_turn_the_sign():
    rising = slope(247e6, 250e6, 253e6, 0.06)
    assert rising > 0
    assert slope(253e6, 250e6, 247e6, 0.06) == pytest.approx(-rising)


@pytest.mark.parametrize("slopes", [{14: -4.2, 15: 3.1}, {15: 3.1, 14: -4.2}])
def test_worst_by_magnitude_keeps_the_sign(slopes):
    assert worst(slopes) == (pytest.approx(4.2), pytest.approx(-4.2), 14)


@pytest.mark.parametrize("slopes", [{33: 6.4, 34: 6.9}, {34: 6.9, 33: 6.4}])
def test_worst_of_two_of_one_sign(slopes):
    assert worst(slopes) == (pytest.approx(6.9), pytest.approx(6.9), 34)


@pytest.mark.parametrize("frequencies", [
    (0.0, 250e6, 253e6), (247e6, -250e6, 253e6), (247e6, 250e6, None), (math.nan, 250e6, 253e6),
    (247e6, math.inf, 253e6), ("fast", 250e6, 253e6)])
def test_bad_frequencies_fail(frequencies):
    with pytest.raises(ValueError):
        slope(*frequencies, 0.06)


@pytest.mark.parametrize("offset", [0, -0.06, None, math.nan])
def test_bad_offset_fails(offset):
    with pytest.raises(ValueError):
        slope(247e6, 250e6, 253e6, offset)


def test_bad_sides_fail():
    with pytest.raises(ValueError):
        side(0.0, 250e6, 0.06)
    with pytest.raises(ValueError):
        side(247e6, 250e6, 0)


@pytest.mark.parametrize("slopes", [{}, {14: math.nan}, {14: 2.0, 15: None}])
def test_worst_refuses_missing_slopes(slopes):
    with pytest.raises(ValueError):
        worst(slopes)
