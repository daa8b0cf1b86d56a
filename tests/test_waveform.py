import math

import numpy as np
import pytest

from measure import waveform
from measure.wrdata import MeasureError


def test_window_mean_of_a_ramp_on_an_uneven_grid():
    t = np.array([0.0, 0.1, 0.15, 0.7, 1.0, 2.0])
    y = 3 * t
    assert waveform.window_mean(t, y, 0.05, 0.95) == pytest.approx(1.5)
    assert waveform.window_mean(t, y, 1.0, 2.0) == pytest.approx(4.5)


def test_window_outside_the_data():
    t = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="outside"):
        waveform.window_mean(t, t, 0.5, 1.5)


def test_running_mean_nulls_whole_periods():
    t = np.linspace(0, 40e-9, 4001)
    y = 0.2 + 0.05 * np.sin(2 * math.pi * 1.8e9 * t)
    centre, mean = waveform.moving_average(t, y, 5e-9)
    assert centre[0] == pytest.approx(2.5e-9)
    assert centre[-1] == pytest.approx(37.5e-9)
    assert np.max(np.abs(mean - 0.2)) < 1e-5


def test_crossings_by_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    y = np.array([0.0, 2.0, 0.0, 2.0, 2.0])
    np.testing.assert_allclose(waveform.crossings(t, y, 0.5, +1), [0.25, 2.25])
    np.testing.assert_allclose(waveform.crossings(t, y, 0.5, -1), [1.75])


def test_dbm_of_an_envelope():
    # 1 V peak into 50 ohm is 10 mW.
    assert waveform.envelope_dbm([1.0])[0] == pytest.approx(10.0)
    assert waveform.envelope_dbm([math.sqrt(10)])[0] == pytest.approx(20.0)


def test_steady_runs_finds_each_level_and_drops_short_ones():
    t = np.arange(0, 10e-6, 0.1e-6)
    y = np.where(t < 3e-6, -20.0, np.where(t < 3.25e-6, -18.0, np.where(t < 7e-6, -16.0, -14.0)))
    runs = waveform.steady_runs(t, y, 1e-3, 0.5e-6)
    assert [round(level, 6) for level, _, _ in runs] == [-20.0, -16.0, -14.0]
    assert runs[1][1] == pytest.approx(3.3e-6)
    assert runs[1][2] == pytest.approx(6.9e-6)
    assert waveform.steady_runs(t, y, 1e-3, 20e-6) == []
