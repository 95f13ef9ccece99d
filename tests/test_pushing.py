import math

import pytest

from ringclock.pushing import one_sided, side, sides, worst


def test_known_slope():
    # 3 MHz of 250 MHz over 60 mV is 2 % a 100 mV
    assert one_sided({1.14: 253e6, 1.2: 250e6}, 1.2, 1.08, 1.32) == (pytest.approx(2.0), pytest.approx(-2.0),
                                                                     1.14)
    assert one_sided({1.2: 250e6, 1.26: 253e6}, 1.2, 1.08, 1.32) == (pytest.approx(2.0), pytest.approx(2.0),
                                                                     1.26)
    assert one_sided({3.3: 250e6, 3.45: 253.75e6}, 3.3, 3.0, 3.6)[1] == pytest.approx(1.0)


def test_both_signs():
    falling = {1.14: 253e6, 1.2: 250e6, 1.26: 247e6}
    rising = {1.14: 247e6, 1.2: 250e6, 1.26: 253e6}
    assert sides(falling, 1.2, 1.08, 1.32) == {1.14: pytest.approx(-2.0), 1.26: pytest.approx(-2.0)}
    assert sides(rising, 1.2, 1.08, 1.32) == {1.14: pytest.approx(2.0), 1.26: pytest.approx(2.0)}
    assert one_sided(falling, 1.2, 1.08, 1.32)[:2] == (pytest.approx(2.0), pytest.approx(-2.0))
    assert one_sided(rising, 1.2, 1.08, 1.32)[:2] == (pytest.approx(2.0), pytest.approx(2.0))


def test_hidden_slope_is_found():
    # ss_hot at code 20: flat across both points, -1.21 % on the side inside the range
    points = {1.08: 246.82e6, 1.14: 245.03e6}
    magnitude, signed, supply = one_sided(points, 1.08, 1.08, 1.32)
    assert (magnitude, signed, supply) == (pytest.approx(1.2087, abs=1e-4), pytest.approx(-1.2087, abs=1e-4), 1.14)


@pytest.mark.parametrize("points", [{1.14: 252e6, 1.2: 250e6, 1.26: 244e6},
                                    {1.26: 244e6, 1.2: 250e6, 1.14: 252e6}])
def test_worse_side_above(points):
    assert one_sided(points, 1.2, 1.08, 1.32) == (pytest.approx(4.0), pytest.approx(-4.0), 1.26)


@pytest.mark.parametrize("points", [{1.14: 256e6, 1.2: 250e6, 1.26: 248e6},
                                    {1.26: 248e6, 1.2: 250e6, 1.14: 256e6}])
def test_worse_side_below(points):
    assert one_sided(points, 1.2, 1.08, 1.32) == (pytest.approx(4.0), pytest.approx(-4.0), 1.14)


@pytest.mark.parametrize("points, nominal", [({1.02: 245.14e6, 1.08: 246.82e6, 1.14: 245.03e6}, 1.08),
                                             ({1.26: 247e6, 1.32: 250e6, 1.38: 253e6}, 1.32),
                                             ({2.85: 245e6, 3.0: 250e6}, 3.0)])
def test_point_outside_the_range_fails(points, nominal):
    low, high = (1.08, 1.32) if nominal < 2 else (3.0, 3.6)
    with pytest.raises(ValueError, match="outside"):
        one_sided(points, nominal, low, high)


@pytest.mark.parametrize("points, nominal", [({1.08: 246.82e6}, 1.08), ({1.14: 245.03e6, 1.2: 244e6}, 1.08),
                                             ({}, 1.2)])
def test_no_side_fails(points, nominal):
    with pytest.raises(ValueError):
        one_sided(points, nominal, 1.08, 1.32)


@pytest.mark.parametrize("bounds", [(1.32, 1.08), (1.2, 1.2), (None, 1.32), (1.08, math.nan)])
def test_bad_range_fails(bounds):
    with pytest.raises(ValueError):
        one_sided({1.14: 253e6, 1.2: 250e6}, 1.2, *bounds)


def test_sides():
    assert side(253e6, 250e6, -0.06) == pytest.approx(-2.0)
    assert side(247e6, 250e6, 0.06) == pytest.approx(-2.0)
    assert side(250e6, 250e6, 0.06) == 0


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
        one_sided(dict(zip((1.14, 1.2, 1.26), frequencies)), 1.2, 1.08, 1.32)


@pytest.mark.parametrize("offset", [0, None, math.nan])
def test_bad_offset_fails(offset):
    with pytest.raises(ValueError):
        side(247e6, 250e6, offset)


def test_bad_sides_fail():
    with pytest.raises(ValueError):
        side(0.0, 250e6, 0.06)
    with pytest.raises(ValueError):
        side(247e6, 250e6, 0)


@pytest.mark.parametrize("slopes", [{}, {14: math.nan}, {14: 2.0, 15: None}])
def test_worst_refuses_missing_slopes(slopes):
    with pytest.raises(ValueError):
        worst(slopes)
