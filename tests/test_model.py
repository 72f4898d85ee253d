"""The model's equations against answers known by hand (no simulation)."""

import math

import pytest
from scipy.constants import k as BOLTZMANN

from blunc import model

RS = 50.0
T0 = 290.0


def ideal(r1=200.0, gm3=0.065, gamma3=0.75, k=1.0, zx=RS / 2, h3_factor=1.0, temp_k=T0, l1=1e-3, l3=1e-3):
    """The textbook noise-cancelling balun at a perfect match and balance (k gm3 R3 = R1/Rs):
    x at Rs/2, both drains R1/Rs times v(x), unit followers into 25 ohm, an ideal cascode, no
    gate noise, no routes, no bleed, noiseless followers. T(n) is v_od per ampere into n:
    into x, Zx (H1 + H3); into d1, +R1; into s3 or d3, -R3 (the cascode passes a current into s3
    on to d3, and d3 feeds the negative output)."""
    r3 = r1 / RS / (k * gm3)
    kt = 4 * BOLTZMANN * T0
    h1 = r1 / RS
    t = {node: 0j for node in model.PROBES}
    t.update(x=zx * (h1 + h3_factor * h1), d1=r1, s3=-r3, d3=-r3, outp=25.0, outn=-25.0)
    # n1 and n3 at the supply's end of R1 and R3: with the inductors shorted they are AC ground.
    quiet = model.Noise(0.0)
    return model.Fitted(
        temp_k=temp_k, ts=h1, t=t,
        noise={"m1": model.Noise(kt * 0.8 / (3 * RS)), "m2": quiet, "m3": model.Noise(kt * gamma3 * gm3),
               "cas": model.Noise(kt * 0.7 * 0.05), "bleed": quiet, "fp": quiet, "sp": quiet, "fn": quiet,
               "sn": quiet},
        gm={"m1": 1 / (3 * RS), "m2": 0.01, "m3": gm3, "cas": 0.05},
        r={"r1": r1, "r2": 300.0, "r3": r3, "rg1": math.inf, "rg2": math.inf, "rg3": math.inf, "rgf": math.inf,
           "rb": math.inf},
        route={"rfin": 0.0, "gnd": 0.0, "gnd_cs": 0.0, "n1": 1e-3, "n3": 1e-3, "vdd_bst": 0.0},
        l={"l0": 1e3, "l1": l1, "l3": l3},
    )


def test_noise_factor_is_one_plus_the_sum():
    assert model.noise_factor({"a": 0.25, "b": 0.5}) == pytest.approx(1.75)
    assert model.nf_db({"a": 1.0}) == pytest.approx(10 * math.log10(2))


def test_a_negative_or_nan_term_is_refused():
    with pytest.raises(model.ModelError):
        model.noise_factor({"a": -0.1})
    with pytest.raises(model.ModelError):
        model.noise_factor({"a": float("nan")})


def test_ideal_balun_gives_the_textbook_terms():
    """F = 1 + gamma/(k^2 gm3 Rs) + Rs/R1 + R3 Rs/R1^2 (the cascode takes nothing when ideal,
    M1 cancels); inductors so large that their branches carry no current."""
    p = ideal(r1=200.0, gm3=0.065, gamma3=0.75)
    parts = model.terms(p)
    assert p.residual() == pytest.approx(0)
    assert parts["m1"] == pytest.approx(0, abs=1e-12)
    assert parts["m3"] == pytest.approx(0.75 / (0.065 * RS), rel=1e-9)
    # R1 and R3 in series with L1, L3 (1 mH): the branch conducts almost nothing, so use the
    # resistor alone by a short inductor instead.
    p = ideal(r1=200.0, l1=0.0, l3=0.0)
    parts = model.terms(p)
    r3 = 200.0 / RS / 0.065
    assert parts["r1"] == pytest.approx(RS / 200.0, rel=1e-9)
    assert parts["r3"] == pytest.approx(r3 * RS / 200.0 ** 2, rel=1e-9)
    assert parts["cascode"] == pytest.approx(0, abs=1e-15)
    assert parts["rfin"] == 0


def test_k_below_one_raises_m3s_term_as_one_over_k_squared():
    base = model.terms(ideal(k=1.0))["m3"]
    assert model.terms(ideal(k=0.85))["m3"] == pytest.approx(base / 0.85 ** 2, rel=1e-9)


def test_departure_from_balance_leaves_m1_a_residual():
    """d3 10 % high: e = Zx (H1 + 1.1 H1)/Zd1 - 1 = 0.05, so F_m1 = S1 |Zd1 e|^2 / D."""
    p = ideal(h3_factor=1.1)
    assert p.residual() == pytest.approx(0.05)
    d = 4 * BOLTZMANN * T0 * RS * abs(p.ts) ** 2
    assert model.terms(p)["m1"] == pytest.approx(p.noise["m1"].s_d * abs(200.0 * 0.05) ** 2 / d, rel=1e-9)


def test_a_susceptance_at_x_leaves_m1_a_residual():
    """Zx = 1/(2/Rs + jB) for B = 0.8/Rs: e = Zx 2/Rs - 1 = 1/(1 + 0.4j) - 1."""
    zx = 1 / (2 / RS + 0.8j / RS)
    assert ideal(zx=zx).residual() == pytest.approx(1 / (1 + 0.4j) - 1)


def test_circuit_temperature_scales_its_own_terms():
    """The resistors' noise follows the circuit's temperature; the reference stays T0."""
    cold = model.terms(ideal(l1=0.0, l3=0.0))["r1"]
    hot = model.terms(ideal(temp_k=2 * T0, l1=0.0, l3=0.0))["r1"]
    assert hot == pytest.approx(2 * cold)


def test_inductor_q_is_8_at_the_band_edges():
    for f in (3.1e9, 7e9):
        z = model.inductor_z(2e-9, f)
        y = 1 / z
        assert (-y.imag / y.real) == pytest.approx(8.0, rel=0.005)


def test_fit_white_recovers_known_coefficients():
    f = [4e9, 5e9, 6e9]
    s = [3e-22 + 2e-42 * x ** 2 for x in f]
    s0, s2 = model.fit_white(f, s)
    assert s0 == pytest.approx(3e-22, rel=1e-9)
    assert s2 == pytest.approx(2e-42, rel=1e-6)


def test_fit_of_a_flat_density_at_ghz_keeps_its_value():
    """Hz squared is 1e19: the fit must not lose a flat density to the columns' scale."""
    s0, s2 = model.fit_white([4e9, 5e9, 6e9], [1.1166e-22, 1.1160e-22, 1.1156e-22])
    assert s0 + s2 * 25e18 == pytest.approx(1.1160e-22, rel=1e-3)


def test_cross_density_of_known_correlated_currents():
    """i_g = c i_d-like: S_d = 4, S_g = 1, S_dg = 0.3 - 0.7j; the four densities that the block
    deck measures give it back."""
    s_d, s_g, s_dg, q = 4.0, 1.0, complex(0.3, -0.7), complex(1e-9, -1.0)
    s_a = s_d + s_g + 2 * s_dg.real
    s_b = s_d + abs(q) ** 2 * s_g + 2 * (q.conjugate() * s_dg).real
    assert model.cross_density(s_d, s_g, s_a, s_b, q) == pytest.approx(s_dg)


def test_cross_density_needs_a_quadrature_reading():
    with pytest.raises(model.ModelError):
        model.cross_density(4.0, 1.0, 5.6, 5.6, complex(1.0, 0.0))


def test_correlated_gate_noise_through_a_capacitive_gate_lowers_the_term():
    """A device whose gate noise is anticorrelated in effect with its drain noise: with B = A
    and S_dg = -sqrt(S_d S_g), the output sees (sqrt S_d - sqrt S_g)^2 |A|^2."""
    n = model.Noise(4.0, 1.0, -2.0 + 0j)
    assert model.device_term(n, 3.0, 3.0) == pytest.approx((2 - 1) ** 2 * 9)


def test_fit_with_too_few_points_fails():
    with pytest.raises(model.ModelError):
        model.fit_white([4e9, 5e9], [1e-22, 1e-22])


def test_fit_of_a_negative_density_fails():
    with pytest.raises(model.ModelError):
        model.fit_white([4e9, 5e9, 6e9], [1e-22, -1e-22, 1e-22])


def test_not_run_by_signoff_is_an_error(monkeypatch):
    from blunc import spice

    for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    with pytest.raises(spice.SimulationError):
        spice.setup_from_env()
    assert model.main([]) == 1
