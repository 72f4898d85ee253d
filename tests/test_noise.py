"""blunc.noise: NF from the input-referred noise density."""

import math

import numpy as np
import pytest
from scipy.constants import k

from blunc import noise


def test_a_density_equal_to_the_sources_own_noise_is_3_db():
    source = math.sqrt(4 * k * 290 * 50)  # V/sqrt(Hz) of 50 ohm at 290 K
    assert noise.nf_db(source) == pytest.approx(10 * math.log10(2), abs=1e-12)
    assert noise.nf_db(0.0) == 0.0
    assert noise.noise_factor(np.array([source, 3 * source])) == pytest.approx([2.0, 10.0])
