"""Crossings and settling times."""

import math

import pytest

from conftest import settling
from measure import settling as measure
from measure.data import MeasureError


def sample(function, end, steps=20000):
    times = [end * index / steps for index in range(steps + 1)]
    return times, [function(t) for t in times]


def test_crossing_picks_the_asked_edge():
    times = [0, 1, 2, 3, 4]
    values = [0, 2, 0, 2, 0]
    assert measure.crossing(times, values, 1.0, rising=True) == pytest.approx(0.5)
    assert measure.crossing(times, values, 1.0, rising=False) == pytest.approx(1.5)
    assert measure.crossing(times, values, 1.0, start=1.6, rising=True) == pytest.approx(2.5)
    assert measure.crossing(times, values, 3.0) is None


def test_midpoint_crossing_of_falling_and_rising_steps():
    times = [0, 1, 2, 3]
    assert measure.midpoint_crossing(times, [1.2, 1.2, 0, 0]) == pytest.approx(1.5)
    assert measure.midpoint_crossing(times, [0, 0, 3.3, 3.3]) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="does not move"):
        measure.midpoint_crossing(times, [1, 1, 1, 1])


@pytest.mark.parametrize("tau", [1e-6, 2e-6])
def test_exponential_settles_at_known_time(tau):
    times, values = sample(settling(1.0, 2e-6, tau), 30e-6)
    found = measure.settle_time(times, values, 1.0, 0.01, 2e-6)
    assert found == pytest.approx(tau * math.log(100), rel=1e-3)


def test_settling_from_above_and_below_agree():
    times, rising = sample(settling(1.0, 0, 1e-6, initial=0.0), 20e-6)
    _, falling = sample(settling(1.0, 0, 1e-6, initial=2.0), 20e-6)
    up = measure.settle_time(times, rising, 1.0, 0.01, 0)
    down = measure.settle_time(times, falling, 1.0, 0.01, 0)
    assert up == pytest.approx(down, rel=1e-3)


def test_late_excursion_counts():
    times, values = sample(settling(1.0, 0, 1e-6), 20e-6)
    values = [v + (0.05 if 10e-6 <= t <= 11e-6 else 0.0) for t, v in zip(times, values)]
    assert measure.settle_time(times, values, 1.0, 0.01, 0) == pytest.approx(11e-6, rel=1e-3)


def test_ending_outside_band_fails():
    times, values = sample(settling(1.0, 0, 10e-6), 20e-6)
    with pytest.raises(MeasureError, match="outside"):
        measure.settle_time(times, values, 1.0, 0.01, 0)


def test_value_at_and_mean():
    times, values = [0, 1, 2], [0, 2, 2]
    assert measure.value_at(times, values, 0.25) == pytest.approx(0.5)
    assert measure.mean_over(times, values, 0, 2) == pytest.approx(1.5)
    with pytest.raises(MeasureError, match="outside the run"):
        measure.value_at(times, values, 3)
    with pytest.raises(MeasureError, match="empty"):
        measure.mean_over(times, values, 1, 1)
