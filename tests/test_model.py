"""The model's equations against answers known by hand (no simulation)."""

import math

import pytest
from scipy.constants import k as BOLTZMANN

from blunc import model

RS = 50.0
T0 = 290.0


def ideal(r1=200.0, gm3=0.065, gamma3=0.75, k=1.0, **change):
    """The textbook noise-cancelling balun at a perfect match and balance (k gm3 R3 = R1/Rs):
    x at Rs/2, both drains R1/Rs times v(x), unit followers, an ideal cascode, lossless
    inductors taken out by making them huge, no routes, no bleed, noiseless followers."""
    r3 = r1 / RS / (k * gm3)
    kt = 4 * BOLTZMANN * T0
    h = r1 / RS
    values = dict(
        temp_k=T0, ts=h, zx=RS / 2, zd1=r1, zd3=r3, zt3=r3, zt2=0.0, zop=25.0, zon=25.0, gp=1.0, gn=1.0,
        h1=h, h3=h, a=2.0, k2=1.0,
        gm={"m1": 1 / (3 * RS), "m2": 0.01, "m3": gm3, "cas": 0.05},
        s={"m1": kt * 0.8 / (3 * RS), "m2": 0.0, "m3": kt * gamma3 * gm3, "cas": kt * 0.7 * 0.05,
           "bleed": 0.0, "fp": 0.0, "sp": 0.0, "fn": 0.0, "sn": 0.0},
        r={"r1": r1, "r2": 300.0, "r3": r3, "rg2": math.inf, "rg3": math.inf, "rgf": math.inf},
        route={"rfin": 0.0, "gnd": 0.0, "gnd_cs": 0.0, "n1": 0.0, "n3": 0.0, "vdd_bst": 0.0},
        l={"l0": 1e3, "l1": 1e-3, "l3": 1e-3},
    )
    values.update(change)
    return model.Fitted(**values)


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
    p = ideal(r1=200.0, l={"l0": 1e3, "l1": 0.0, "l3": 0.0})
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
    p = ideal()
    p = ideal(h3=1.1 * p.h1)
    assert p.residual() == pytest.approx(0.05)
    d = 4 * BOLTZMANN * T0 * RS * abs(p.ts) ** 2
    assert model.terms(p)["m1"] == pytest.approx(p.s["m1"] * abs(p.zd1 * 0.05) ** 2 / d, rel=1e-9)


def test_a_susceptance_at_x_leaves_m1_a_residual():
    """Zx = 1/(2/Rs + jB) for B = 0.8/Rs: e = Zx 2/Rs - 1 = 1/(1 + 0.4j) - 1."""
    zx = 1 / (2 / RS + 0.8j / RS)
    assert ideal(zx=zx).residual() == pytest.approx(1 / (1 + 0.4j) - 1)


def test_circuit_temperature_scales_its_own_terms():
    """The resistors' noise follows the circuit's temperature; the reference stays T0."""
    cold = model.terms(ideal(l={"l0": 1e3, "l1": 0.0, "l3": 0.0}))["r1"]
    hot = model.terms(ideal(temp_k=2 * T0, l={"l0": 1e3, "l1": 0.0, "l3": 0.0}))["r1"]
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
