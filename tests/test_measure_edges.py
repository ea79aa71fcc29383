import numpy as np
import pytest

from measure import MeasureError
from measure.edges import high_pulses, interval_mean, rising_edges, sample_at_falling_edges


def test_samples_at_falling_edges_only():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0])
    valid = np.array([0.0, 1.8, 1.8, 0.0, 0.0, 1.8, 1.8, 0.0])
    signal = 10 * time

    # falls cross 0.9 V halfway through 2..3 and 6..7, rises halfway through 0..1 and 4..5
    np.testing.assert_allclose(sample_at_falling_edges(time, valid, signal, 0.9), [25.0, 65.0])
    np.testing.assert_allclose(rising_edges(time, valid, 0.9), [0.5, 4.5])


def test_threshold_sets_the_crossing_instant():
    time = np.array([0.0, 1.0, 2.0])
    valid = np.array([1.8, 1.8, 0.0])
    signal = np.array([0.0, 0.0, 1.0])
    assert sample_at_falling_edges(time, valid, signal, 0.45)[0] == pytest.approx(0.75)


def test_sample_exactly_on_threshold_counts_once():
    time = np.arange(5.0)
    valid = np.array([1.8, 1.8, 0.9, 0.0, 0.0])
    assert sample_at_falling_edges(time, valid, time, 0.9).tolist() == [2.0]


def test_high_pulses_need_both_edges():
    time = np.arange(9.0)
    line = np.array([1.8, 0, 0, 1.8, 1.8, 0, 1.8, 1.8, 1.8])
    np.testing.assert_allclose(high_pulses(time, line, 0.9), [[2.5, 4.5]])


def test_interval_mean_is_a_time_average():
    # dense points inside the spike must not weigh more than their duration
    time = np.array([0.0, 1.0, 1.001, 1.002, 1.003, 1.004, 2.0, 10.0])
    current = np.array([1.0, 1.0, 5.0, 5.0, 5.0, 1.0, 1.0, 1.0])
    expected = 1.0 + 4.0 * 0.003 / 4.0
    assert interval_mean(time, current, 0.0, 4.0) == pytest.approx(expected)


def test_interval_mean_interpolates_its_ends():
    time = np.array([0.0, 10.0])
    assert interval_mean(time, time, 2.0, 4.0) == pytest.approx(3.0)
    with pytest.raises(MeasureError, match="leaves the waveform"):
        interval_mean(time, time, 2.0, 12.0)
