import numpy as np
import pytest

from meas import signals
from meas.wrdata import MeasureError


def test_rising_and_falling_edges_are_told_apart():
    time = np.arange(6.0)
    values = np.array([0, 0, 1, 1, 0, 0], dtype=float)
    assert signals.crossings(time, values, 0.5, rising=True) == pytest.approx([1.5])
    assert signals.crossings(time, values, 0.5, rising=False) == pytest.approx([3.5])


def test_first_crossing_after_a_time():
    time = np.arange(8.0)
    values = np.array([0, 1, 0, 0, 1, 1, 0, 1], dtype=float)
    assert signals.first_crossing(time, values, 0.5, after=2.0) == pytest.approx(3.5)


def test_missing_edge_fails():
    with pytest.raises(MeasureError):
        signals.first_crossing(np.arange(3.0), np.zeros(3), 0.5)


def test_sample_outside_record_fails():
    with pytest.raises(MeasureError):
        signals.sample(np.arange(3.0), np.arange(3.0), 5.0)


def test_unequal_columns_fail():
    with pytest.raises(MeasureError):
        signals.crossings(np.arange(3.0), np.arange(4.0), 0.5)
