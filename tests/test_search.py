import pytest

from ringclock.search import RingStoppedError, both_codes, counter_reading, trim_search

WINDOW = 400e-9


def linear(correct, at_correct=99.5, step=1.5):
    """Monotonic f(code) whose count is at_correct at the correct code and rises by step a code."""
    return lambda code: (at_correct + step * (code - correct)) / WINDOW


def test_counter_reading():
    assert counter_reading(250e6, "floor") == counter_reading(250e6, "ceil") == 100
    assert counter_reading(1 / 4e-9, "floor") == counter_reading(1 / 4e-9, "ceil") == 100
    assert (counter_reading(250.2e6, "floor"), counter_reading(250.2e6, "ceil")) == (100, 101)
    with pytest.raises(ValueError):
        counter_reading(250e6, "round")
    with pytest.raises(ValueError):
        counter_reading(float("nan"))


@pytest.mark.parametrize("rounding", ["floor", "ceil"])
@pytest.mark.parametrize("correct", [0, 8, 31, 32, 63])
def test_finds_the_code(correct, rounding):
    code, trials = trim_search(linear(correct), rounding)
    assert code == correct
    assert len(trials) == 6 and trials[0][0] == 32
    assert all(count == counter_reading(frequency, rounding) for _, frequency, count in trials)


def test_trial_sequence():
    code, trials = trim_search(linear(31))
    assert code == 31
    assert [trial[0] for trial in trials] == [32, 16, 24, 28, 30, 31]
    assert [trial[2] for trial in trials] == [101, 77, 89, 95, 98, 99]


def test_boundary_gives_two_codes():
    measure = linear(31, at_correct=100.08, step=1.2)
    assert trim_search(measure, "floor")[0] == 31
    assert trim_search(measure, "ceil")[0] == 30
    assert both_codes(measure) == {30, 31}


def test_both_codes_measures_each_code_once():
    calls = []

    def measure(code):
        calls.append(code)
        return linear(31, at_correct=100.08, step=1.2)(code)

    both_codes(measure)
    assert sorted(calls) == sorted(set(calls)) == [16, 24, 28, 30, 31, 32]
    assert both_codes(linear(8)) == {8}


def test_dead_ring_raises():
    with pytest.raises(RingStoppedError, match="code 32 counts 0"):
        trim_search(lambda code: 0.0)
    with pytest.raises(RingStoppedError, match="code 32 counts 15"):
        both_codes(lambda code: 15.5 / WINDOW if code == 32 else 250e6)
    with pytest.raises(RingStoppedError, match="code 16"):
        trim_search(lambda code: 260e6 if code >= 32 else 10e6, "ceil")
