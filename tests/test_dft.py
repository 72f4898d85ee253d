"""blunc.dft: the gain at one tone from a transient."""

import math

import numpy as np
import pytest

from blunc import dft


def _uneven_time(end, rng):
    steps = rng.uniform(0.2e-12, 1.0e-12, size=int(end / 0.6e-12) + 100)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[t <= end]


def test_a_tone_on_uneven_time_points_gives_its_amplitude_and_phase():
    rng = np.random.default_rng(5)
    t = _uneven_time(6e-9, rng)
    f0, amplitude, phase = 5e9, 0.05, 0.7
    v = 0.3 + amplitude * np.cos(2 * np.pi * f0 * t + phase) + 0.01 * np.cos(3 * 2 * np.pi * f0 * t)
    phasor = dft.tone(t, v, f0, 4e-9)
    assert abs(phasor) == pytest.approx(amplitude, rel=1e-4)
    assert np.angle(phasor * np.exp(-2j * np.pi * f0 * 4e-9)) == pytest.approx(phase, abs=1e-3)


def test_gain_is_output_power_into_100_ohm_over_available_power():
    t = np.linspace(0, 6e-9, 6001)
    pav_dbm = -24.0
    amplitude = 0.1  # V peak across the 100 ohm differential load
    v = amplitude * np.sin(2 * np.pi * 5e9 * t)
    expected = 10 * math.log10(amplitude ** 2 / (2 * 100) / (1e-3 * 10 ** (pav_dbm / 10)))
    assert dft.gain_db(t, v, 5e9, pav_dbm, 4e-9) == pytest.approx(expected, abs=1e-3)
    assert dft.gain_error_db(1.2, 1.5) == pytest.approx(0.3)


def test_a_run_shorter_than_one_period_after_settling_fails():
    t = np.linspace(0, 4.1e-9, 500)
    with pytest.raises(dft.DftError, match="less than one period"):
        dft.tone(t, np.sin(2 * np.pi * 5e9 * t), 5e9, 4e-9)
    with pytest.raises(dft.DftError, match="before the run starts"):
        dft.tone(t + 1e-9, np.sin(t), 5e9, 0.5e-9)
