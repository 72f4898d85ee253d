"""blunc.linearity: fits, the two-tone intercept of combined stages, SFDR and the two-tone post step.

Known answers throughout; no ngspice. A time-domain two-tone of a polynomial (numpy's FFT)
stands in for the transistors where the intercept is checked against its definition.
"""

import math
import warnings

import numpy as np
import pytest

from blunc import linearity as lin
from blunc.spice import Setup, SimulationError


def _im3_intercept_by_fft(poly, amplitude=1e-3):
    """Two tones of this amplitude through i = poly(v); IIP3 amplitude by extrapolation.

    Tones on bins 100 and 101 of a 4096-point record: IM3 on bin 99. poly maps v to i.
    """
    n = 4096
    t = np.arange(n) / n
    v = amplitude * (np.cos(2 * np.pi * 100 * t) + np.cos(2 * np.pi * 101 * t))
    spectrum = np.fft.rfft(poly(v)) * 2 / n
    fund, im3 = abs(spectrum[100]), abs(spectrum[99])
    # |fund| grows as A, |im3| as A^3; they meet at A_IP3 = A * sqrt(fund / im3)
    return amplitude * math.sqrt(fund / im3)


# The intercept of one cubic.

@pytest.mark.parametrize("a3", [-0.004, 0.004])
def test_a_cubic_meets_its_im3_at_sqrt_four_thirds_a1_over_a3_in_either_sign(a3):
    a1 = 0.02
    expected = math.sqrt(4 / 3 * abs(a1 / a3))
    assert lin.iip3_amplitude(a1, a3) == pytest.approx(expected, rel=1e-12)
    assert _im3_intercept_by_fft(lambda v: a1 * v + 0.01 * v ** 2 + a3 * v ** 3) == pytest.approx(expected, rel=1e-4)
    # as one stage of the model (h = 1, t = 1): the EMF at the intercept, and its available power
    stage = lin.Stage("one", a1, 0.01, a3, 1 + 0j, 1 + 0j)
    found = lin.two_tone(a1, [stage])
    assert found.emf == pytest.approx(expected, rel=1e-12)
    assert found.iip3_dbm == pytest.approx(10 * math.log10(expected ** 2 / (8 * 50) / 1e-3), abs=1e-9)
    assert found.shares == {"one": 1.0}


def test_a_cubic_without_a3_has_its_intercept_at_infinity():
    assert lin.iip3_amplitude(0.02, 0.0) == math.inf
    with pytest.raises(ValueError):
        lin.iip3_amplitude(0.0, 0.01)


# Two paths combined.

def test_two_paths_in_antiphase_add_their_fundamentals_and_their_im3():
    # A common-gate path (input v(x), output +) and a common-source path (input -k*v(x) seen
    # through the differential output's minus side): both fundamentals add, and so do IM3s of
    # like sign a3 * h^3 * t.
    cg = lin.Stage("cg", 0.01, 0.0, 0.002, 0.5 + 0j, 200 + 0j)
    cs = lin.Stage("cs", 0.06, 0.0, -0.01, 0.45 + 0j, -70 + 0j)
    gain = 200 * 0.01 * 0.5 + (-70) * 0.06 * 0.45
    c = 200 * 0.75 * 0.002 * 0.5 ** 3 + (-70) * 0.75 * (-0.01) * 0.45 ** 3
    found = lin.two_tone(gain, [cg, cs])
    assert found.emf == pytest.approx(math.sqrt(abs(gain) / abs(c)), rel=1e-12)
    assert found.im3["cg"] == pytest.approx(200 * 0.75 * 0.002 * 0.125)
    im3_cs = -70 * 0.75 * -0.01 * 0.45 ** 3
    assert found.shares["cs"] == pytest.approx(abs(im3_cs) / (abs(found.im3["cg"]) + abs(im3_cs)))
    assert sum(found.shares.values()) == pytest.approx(1.0)
    assert found.coherence == pytest.approx(1.0)


def test_equal_and_opposite_a3_cancel_to_an_intercept_at_infinity_without_nan():
    a = lin.Stage("a", 0.01, 0.0, 0.003, 1 + 0j, 1 + 0j)
    b = lin.Stage("b", 0.01, 0.0, -0.003, 1 + 0j, 1 + 0j)
    with warnings.catch_warnings():
        warnings.simplefilter("error")  # no divide-by-zero or invalid-value warning either
        found = lin.two_tone(0.02, [a, b])
    assert found.iip3_dbm == math.inf
    assert found.emf == math.inf
    assert found.shares == {"a": 0.5, "b": 0.5}
    assert found.coherence == 0.0
    assert lin.sfdr_db(found.iip3_dbm, 3.0) == math.inf
    # a partial cancellation leaves the difference
    c = lin.Stage("b", 0.01, 0.0, -0.002, 1 + 0j, 1 + 0j)
    assert lin.two_tone(0.02, [a, c]).emf == pytest.approx(math.sqrt(4 / 3 * 0.02 / 0.001), rel=1e-12)


def test_no_stage_at_all_has_no_im3_and_no_shares_to_divide():
    quiet = lin.Stage("quiet", 0.01, 0.0, 0.0, 1 + 0j, 1 + 0j)
    found = lin.two_tone(0.01, [quiet])
    assert found.iip3_dbm == math.inf
    assert found.shares == {"quiet": 0.0} and found.coherence == 0.0


def test_a_cascade_through_the_second_order_terms_is_the_composed_polynomial():
    # Stage r (the boost) drives stage s (M1's gate) through z ohm at every frequency: the
    # model's own a3 terms and the a2*a2 products must give the composed polynomial's third
    # coefficient c3 = a1s*z*a3r + 2*a2s*z^2*a1r*a2r + a3s*(z*a1r)^3, and its intercept.
    a1r, a2r, a3r = 0.011, 0.036, 0.028
    a1s, a2s, a3s = 0.0074, 0.026, 0.029
    z = -200.0
    t_s = 150.0
    # r's current reaches the output only through s
    boost = lin.Stage("bst", a1r, a2r, a3r, 1 + 0j, complex(t_s * a1s * z))
    gate = lin.Stage("cg", a1s, a2s, a3s, complex(z * a1r), complex(t_s))
    gain = t_s * a1s * z * a1r
    zs = {("cg", "bst"): (complex(z), complex(z))}
    found = lin.two_tone(gain, [boost, gate], zs)
    c3 = a1s * z * a3r + 2 * a2s * z ** 2 * a1r * a2r + a3s * (z * a1r) ** 3
    assert found.emf == pytest.approx(math.sqrt(abs(gain) / abs(0.75 * t_s * c3)), rel=1e-12)

    def composed(v):
        inner = z * (a1r * v + a2r * v ** 2 + a3r * v ** 3)
        return a1s * inner + a2s * inner ** 2 + a3s * inner ** 3

    assert found.emf == pytest.approx(_im3_intercept_by_fft(composed, amplitude=1e-4), rel=2e-3)
    # without the second-order products the intercept moves: the cascade matters here
    assert abs(lin.two_tone(gain, [boost, gate]).iip3_dbm - found.iip3_dbm) > 1.0


def test_second_order_products_at_the_spacing_and_at_twice_the_tone_weigh_two_to_one():
    s = lin.Stage("s", 1.0, 0.5, 0.0, 1 + 0j, 1 + 0j)
    r = lin.Stage("r", 1.0, 0.2, 0.0, 1 + 0j, 0j)
    only_df = lin.im3_currents([s, r], {("s", "r"): (1 + 0j, 0j)})["s"]
    only_2f = lin.im3_currents([s, r], {("s", "r"): (0j, 1 + 0j)})["s"]
    assert only_df == pytest.approx(0.5 * 0.2)
    assert only_2f == pytest.approx(0.5 * 0.2 / 2)


def test_bad_inputs_raise():
    with pytest.raises(ValueError, match="G = 0"):
        lin.two_tone(0.0, [lin.Stage("a", 0.01, 0.0, 0.001, 1 + 0j, 1 + 0j)])
    with pytest.raises(ValueError, match="not finite"):
        lin.two_tone(1.0, [lin.Stage("a", 0.01, 0.0, math.nan, 1 + 0j, 1 + 0j)])
    with pytest.raises(ValueError, match="named twice"):
        lin.two_tone(1.0, [lin.Stage("a", 0.01, 0.0, 0.001, 1 + 0j, 1 + 0j)] * 2)


# SFDR.

def test_sfdr_from_iip3_and_nf():
    # floor -174 + 3 + 10*log10(500e6) = -84.0103 dBm; SFDR = 2/3 * (0 + 84.0103)
    assert lin.sfdr_db(0.0, 3.0) == pytest.approx(2 / 3 * (174 - 3 - 10 * math.log10(500e6)), abs=1e-9)
    assert lin.sfdr_db(0.0, 3.0) == pytest.approx(56.0069, abs=1e-4)
    assert lin.sfdr_db(-10.0, 4.5, 1e6) == pytest.approx(2 / 3 * (-10 + 174 - 4.5 - 60), abs=1e-9)
    with pytest.raises(ValueError):
        lin.sfdr_db(0.0, 3.0, 0.0)
    with pytest.raises(ValueError):
        lin.sfdr_db(math.nan, 3.0)


# Fits.

@pytest.mark.parametrize("degree", [3, 5])
def test_a_fit_recovers_a_known_cubic(degree):
    v = np.linspace(-0.06, 0.06, 61)
    i = 6e-3 + 0.0587 * v + 0.172 * v ** 2 - 0.0085 * v ** 3
    fit = lin.fit_cubic(v, i, degree=degree)
    assert (fit.a0, fit.a1, fit.a2, fit.a3) == pytest.approx((6e-3, 0.0587, 0.172, -0.0085), rel=1e-9, abs=1e-15)


def test_a_degree_five_fit_keeps_higher_terms_out_of_a3():
    v = np.linspace(-0.15, 0.15, 61)
    i = 0.0092 * v + 0.0059 * v ** 2 - 0.0075 * v ** 3 + 0.02 * v ** 4 - 0.05 * v ** 5
    assert lin.fit_cubic(v, i).a3 == pytest.approx(-0.0075, rel=1e-9)
    assert lin.fit_cubic(v, i, degree=3, max_residual=1).a3 != pytest.approx(-0.0075, rel=0.05)


def test_a_fit_of_too_few_points_raises():
    v = np.linspace(-0.05, 0.05, 6)
    with pytest.raises(ValueError, match="at least 7"):
        lin.fit_cubic(v, 0.01 * v + 0.001 * v ** 3, degree=3)
    v = np.linspace(-0.05, 0.05, 7)
    with pytest.raises(ValueError, match="at least 8"):
        lin.fit_cubic(v, 0.01 * v, degree=5)


def test_a_fit_refuses_a_sweep_without_the_bias_a_glitch_or_a_value_not_finite():
    v = np.linspace(0.01, 0.1, 41)
    with pytest.raises(ValueError, match="bias"):
        lin.fit_cubic(v, v)
    v = np.linspace(-0.06, 0.06, 61)
    i = 0.0587 * v + 0.172 * v ** 2
    i[40:] += 0.7e-6  # a step of the Newton iteration, as at reltol = 1e-4
    with pytest.raises(ValueError, match="rms"):
        lin.fit_cubic(v, i)
    i[3] = math.nan
    with pytest.raises(ValueError, match="finite"):
        lin.fit_cubic(v, i)


def test_device_reads_a_blocks_size(tmp_path):
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "b.spice").write_text("* comment\nXM1 d g s b sg13_lv_nmos w=36u l=0.13u ng=18\n")
    assert lin.device(tmp_path, "b", "XM1") == "sg13_lv_nmos w=36u l=0.13u ng=18"
    with pytest.raises(ValueError, match="no device"):
        lin.device(tmp_path, "b", "XM9")


# measure(): a simulation that leaves out a figure gives no figures.

def test_measure_raises_when_the_macro_deck_leaves_out_a_transfer(tmp_path, monkeypatch):
    def fake_run(setup, name, deck, wanted=(), minutes=20):
        text = "\n".join(f"op_{node} = 0.5" for node in lin.NODES) + "\nsrc_f0_out_re = 1.0\n"
        lost = [w for w in wanted if f"{w} =" not in text]
        if lost:
            raise SimulationError(f"{name} printed no {lost[0]}")
        return text

    monkeypatch.setattr(lin, "run", fake_run)
    setup = Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(SimulationError, match="printed no"):
        lin.measure(setup)


# The two-tone post step, on a transient made here.

def _write_raw(path, t, po, pn):
    header = ("Title: twotone\nDate: today\nPlotname: Transient Analysis\nFlags: real\n"
              f"No. Variables: 3\nNo. Points: {t.size}\nVariables:\n"
              "\t0\ttime\ttime\n\t1\tv(po)\tvoltage\n\t2\tv(pn)\tvoltage\nBinary:\n")
    data = np.column_stack([t, po, pn]).astype("<f8").tobytes()
    path.write_bytes(header.encode() + data)


def _transient(tmp_path, end, fund=0.03, im3=3e-5):
    t = np.arange(0.0, end + 1e-15, 2e-12)  # the bench's step
    f1, f2 = 6.0e9, 6.01e9
    vd = (fund * np.cos(2 * np.pi * f1 * t) + fund * np.cos(2 * np.pi * f2 * t + 0.3)
          + im3 * np.cos(2 * np.pi * (2 * f1 - f2) * t + 1.0) + 2 * im3 * np.cos(2 * np.pi * (2 * f2 - f1) * t))
    _write_raw(tmp_path / "twotone.raw", t, vd / 2 + 0.01, -vd / 2 + 0.01)
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 30001\n")


def test_twotone_post_reads_tones_im3_and_the_extrapolated_iip3(tmp_path):
    _transient(tmp_path, 120e-9)
    found = dict(lin.twotone_figures(tmp_path, pin_dbm=-30.0, settle=20e-9))
    p_fund = 10 * math.log10(0.03 ** 2 / 200 / 1e-3)
    p_low = 10 * math.log10(3e-5 ** 2 / 200 / 1e-3)
    p_high = 10 * math.log10(6e-5 ** 2 / 200 / 1e-3)
    assert found["p_f1_dbm"] == pytest.approx(p_fund, abs=0.01)
    assert found["p_f2_dbm"] == pytest.approx(p_fund, abs=0.01)
    assert found["p_im3_low_dbm"] == pytest.approx(p_low, abs=0.01)
    assert found["p_im3_high_dbm"] == pytest.approx(p_high, abs=0.01)
    assert found["gain_tran_db"] == pytest.approx(p_fund + 30, abs=0.01)
    assert found["iip3_tran_low_dbm"] == pytest.approx(-30 + (p_fund - p_low) / 2, abs=0.01)
    # the lower side: the larger IM3 above the tones
    assert found["iip3_tran_dbm"] == pytest.approx(-30 + (p_fund - p_high) / 2, abs=0.01)


def test_twotone_post_refuses_a_run_of_no_whole_beat_period(tmp_path):
    _transient(tmp_path, 95e-9)
    with pytest.raises(ValueError, match="whole number"):
        lin.twotone_figures(tmp_path, settle=20e-9)


def test_twotone_post_refuses_a_run_whose_log_shows_an_error(tmp_path):
    _transient(tmp_path, 120e-9)
    (tmp_path / "run.log").write_text("Error: Transient op failed, timestep too small\n")
    with pytest.raises(ValueError):
        lin.twotone_figures(tmp_path, settle=20e-9)
    assert lin.main(["twotone", "--dir", str(tmp_path)]) == 1
