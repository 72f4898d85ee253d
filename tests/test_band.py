"""blunc.band: points and worsts over bands, and what is refused."""

import numpy as np
import pytest

from blunc import band


F = np.linspace(0.1e9, 20e9, 200)  # as `sp lin 200 0.1g 20g` sweeps: 0.1 GHz steps


def test_the_sweep_holds_the_benches_frequencies_within_the_tolerance():
    y = np.arange(200.0)
    assert band.at(F, y, 5e9) == 49
    assert band.at(F, y, 10.6e9) == 105
    assert band.at(F * (1 + 5e-7), y, 3.1e9) == 30


def test_a_frequency_that_is_not_a_point_fails():
    with pytest.raises(band.BandError, match="no point at 5.05 GHz"):
        band.at(F, np.zeros(200), 5.05e9)


def test_a_band_edge_that_is_not_a_point_fails():
    with pytest.raises(band.BandError, match="band edge 25 GHz"):
        band.worst(F, np.zeros(200), 3.1e9, 25e9, "max")
    with pytest.raises(band.BandError, match="band edge 3.15 GHz"):
        band.worst(F, np.zeros(200), 3.15e9, 7e9, "max")


def test_the_band_includes_both_edges_and_nothing_beyond():
    y = np.zeros(200)
    y[29], y[30], y[69], y[70] = 100.0, 1.0, 2.0, 200.0  # 3.0, 3.1, 7.0, 7.1 GHz
    assert band.worst(F, y, 3.1e9, 7e9, "max") == 2.0
    assert band.worst(F, -y, 3.1e9, 7e9, "min") == -2.0


def test_a_value_that_is_not_finite_fails():
    y = np.zeros(200)
    y[50] = np.nan
    with pytest.raises(band.BandError, match="not finite"):
        band.worst(F, y, 3.1e9, 7e9, "min")
