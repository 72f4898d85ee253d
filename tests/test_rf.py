"""blunc.rf: the mixed-mode two-port, mu and imbalance as the specification defines them."""

import math

import numpy as np
import pytest

from blunc import rf


def test_mixed_mode_is_the_specifications_four_equations():
    rng = np.random.default_rng(7)
    s = 0.4 * (rng.normal(size=(25, 3, 3)) + 1j * rng.normal(size=(25, 3, 3)))
    f = np.linspace(1e9, 20e9, 25)
    m = rf.mixed_mode(f, s)
    S = lambda i, j: s[:, i - 1, j - 1]  # noqa: E731, the specification's 1-based names
    assert np.allclose(m.sss11, S(1, 1), atol=1e-14, rtol=0)
    assert np.allclose(m.sds21, (S(2, 1) - S(3, 1)) / math.sqrt(2), atol=1e-14, rtol=0)
    assert np.allclose(m.sdd22, (S(2, 2) - S(2, 3) - S(3, 2) + S(3, 3)) / 2, atol=1e-14, rtol=0)
    assert np.allclose(m.ssd12, (S(1, 2) - S(1, 3)) / math.sqrt(2), atol=1e-14, rtol=0)


def test_mixed_mode_does_not_depend_on_the_order_of_frequencies():
    rng = np.random.default_rng(3)
    s = 0.4 * (rng.normal(size=(6, 3, 3)) + 1j * rng.normal(size=(6, 3, 3)))
    f = np.array([5e9, 1e9, 3e9, 2e9, 4e9, 6e9])
    order = np.argsort(f)
    shuffled, sorted_ = rf.mixed_mode(f, s), rf.mixed_mode(f[order], s[order])
    assert np.allclose(shuffled.sds21[order], sorted_.sds21, atol=1e-15, rtol=0)


def test_mu_of_an_unconditionally_stable_two_port_is_above_1():
    # S11 = 0.5, S12 = 0, S21 = 2, S22 = 0.3: D = 0.15, |S22 - D*S11| = 0.3 - 0.075 = 0.225,
    # mu = (1 - 0.25)/0.225 = 3.3333
    value = rf.mu(0.5, 0.0, 2.0, 0.3)
    assert value == pytest.approx(0.75 / 0.225, abs=1e-12)
    assert value > 1


def test_mu_of_a_potentially_unstable_two_port_is_below_1():
    # S11 = 0.9, S12 = 0.3, S21 = 3, S22 = 0.5: D = 0.45 - 0.9 = -0.45,
    # |S22 - D*S11| = 0.5 + 0.405 = 0.905, |S12*S21| = 0.9, mu = 0.19/1.805 = 0.10526
    value = rf.mu(0.9, 0.3, 3.0, 0.5)
    assert value == pytest.approx(0.19 / 1.805, abs=1e-12)
    assert value < 1


def test_mu_with_complex_terms_against_a_hand_computation():
    # S11 = 0.6j, S12 = 0.1, S21 = 2j, S22 = -0.2: D = -0.12j - 0.2j = -0.32j,
    # D*conj(S11) = -0.32j * -0.6j = -0.192, |S22 - D*conj(S11)| = |-0.2 + 0.192| = 0.008,
    # |S12*S21| = 0.2, mu = (1 - 0.36)/0.208 = 3.0769
    assert rf.mu(0.6j, 0.1, 2j, -0.2) == pytest.approx(0.64 / 0.208, abs=1e-12)


def _three_port(s21, s31):
    s = np.zeros((1, 3, 3), dtype=complex)
    s[0, 1, 0], s[0, 2, 0] = s21, s31
    return s


@pytest.mark.parametrize("lead_deg", [10.0, -10.0, 170.0, -179.0])
def test_phase_imbalance_reads_an_output_that_leads_as_positive(lead_deg):
    # outp leads the inverted outn by lead_deg: S21 = e^(j*lead), S31 = -1
    s = _three_port(np.exp(1j * np.radians(lead_deg)), -1.0)
    assert rf.phase_imbalance_deg(s)[0] == pytest.approx(lead_deg, abs=1e-9)


def test_phase_imbalance_of_a_perfect_balun_is_0_and_its_wrap_is_minus_180_excluded():
    assert rf.phase_imbalance_deg(_three_port(0.8, -0.6))[0] == pytest.approx(0.0, abs=1e-12)
    assert rf.phase_imbalance_deg(_three_port(0.8, complex(-0.6, -0.0)))[0] == pytest.approx(0.0, abs=1e-12)
    assert rf.phase_imbalance_deg(_three_port(1.0, 1.0))[0] == 180.0  # in phase: (-180, 180]
    assert rf.wrap_deg(-180.0) == 180.0 and rf.wrap_deg(540.0) == 180.0 and rf.wrap_deg(-190.0) == 170.0


def test_gain_imbalance_is_outp_over_outn_in_db():
    assert rf.gain_imbalance_db(_three_port(1.0, -0.5))[0] == pytest.approx(20 * math.log10(2), abs=1e-12)
    assert rf.gain_imbalance_db(_three_port(0.5j, 1.0))[0] == pytest.approx(-20 * math.log10(2), abs=1e-12)


def test_a_plot_of_the_wrong_port_count_is_refused(run_deck):
    from blunc import raw
    plot = raw.read_plot(run_deck("rc_load.sp") / "sp.raw", "s_1_1")
    with pytest.raises(rf.RfError, match="2 ports, expected 3"):
        rf.sparams(plot, ports=3)
    with pytest.raises(rf.RfError, match="3-port"):
        rf.mixed_mode(*rf.sparams(plot))
