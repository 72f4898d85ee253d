"""blunc.review: each device group's noise-factor term from a per-device noise plot."""

import numpy as np
import pytest

from blunc import noise, raw, review

K, T0, RS = 1.380649e-23, 290.0, 50.0


def _plot(tmp_path, devices):
    """An ASCII noise1 plot at 3.1, 5 and 7 GHz: each device's total (and one part of it),
    onoise the root of their sum, and inoise set for F - 1 = 1 (so |H| = onoise/inoise)."""
    f = [3.1e9, 5e9, 7e9]
    onoise = np.sqrt(sum(np.asarray(d, float) ** 2 for d in devices.values()))
    inoise = np.full(3, np.sqrt(4 * K * T0 * RS))
    columns = {"frequency": f, "inoise_spectrum": inoise, "onoise_spectrum": onoise}
    for path, density in devices.items():
        columns[f"onoise_{path}"] = density
        columns[f"onoise_{path}_thermal"] = density
    names = list(columns)
    lines = ["Title: review", "Date: today", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", "No. Points: 3", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    for point in range(3):
        lines.append(f" {point}\t" + "\n\t".join(repr(float(columns[n][point])) for n in names))
    path = tmp_path / "noise.raw"
    path.write_text("\n".join(lines) + "\n")
    return raw.find(raw.read(path, duplicates="number"), "inoise_spectrum")


def test_group_terms_add_up_to_f_minus_1_and_an_unknown_device_is_unassigned(tmp_path):
    plot = _plot(tmp_path, {
        "r.xdut.xl0.rs": [1e-9, 1e-9, 1e-9],
        "n.xdut.xcore.xcs.xm3.nsg13_lv_nmos": [3e-9, 2e-9, 2e-9],
        "n.xdut.xcore.xcg.xm1.nsg13_lv_nmos": [1e-9, 1e-9, 3e-9],
        "r.xdut.xcore.newpart": [1e-9, 1e-9, 1e-9],
    })
    terms = review.noise_terms(plot)
    assert np.allclose(noise.noise_factor(plot["inoise_spectrum"]) - 1, 1.0)
    parts = sum(v for g, v in terms.items() if g not in ("m1group", "total"))
    assert np.allclose(parts, terms["total"])
    assert terms["m3"][0] == pytest.approx(9 / 12)
    assert terms["l0"][1] == pytest.approx(1 / 7)
    assert terms["m1group"][2] == pytest.approx(9 / 15)
    assert terms["unassigned"][0] == pytest.approx(1 / 12)


FLAT_CORE = """* a drawn core as the extraction writes it: flat, devices numbered, nets by name
.subckt blunc_core rfin y d2 n1 n3 outp outn iref vdd_bst vdd_cs vdd_sf vdd_bias vss gnd_cs
X0 vss sbp outp vss sg13_lv_nmos w=2u l=0.26u pre_layout=0
X1 s3 g3 gnd_cs vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X2 d3 vb_cas s3 vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X3 s3 xcs_bg xcs_bs xcs_bs sg13_lv_pmos w=3u l=0.3u pre_layout=0
X4 n1 d1 vss rppd l=7.5u w=10u b=0
X5 d1 gp cap_cmim l=36.5u w=36.5u
X6 xbias_ecg vb_cg xbias_s1r vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X7 vdd_sf gn outn vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X8 sbn vb_sf vss rppd l=18u w=0.5u b=0
X9 d1 g1 rfin vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
X10 odd1 odd2 odd3 vss sg13_lv_nmos w=2u l=0.13u pre_layout=0
C0 d1 vss 1f
.ends
"""


def test_a_flat_core_places_each_device_by_its_nets():
    groups = review.core_groups(FLAT_CORE)
    got = {pattern.split("\\.")[1].rstrip("\\"): group for pattern, group in groups.items()}
    assert got == {"x0": "sinks", "x1": "m3", "x2": "cascode", "x3": "bleed", "x4": "r1", "x5": "capacitors",
                   "x6": "bias", "x7": "followers", "x8": "sink_r", "x9": "m1", "x10": "unassigned"}


def test_a_schematic_core_is_left_to_its_hierarchy():
    assert review.core_groups(".subckt blunc_cg x y d1 n1 vb_cg g1 vss\n.ends\n" + FLAT_CORE) == {}


def test_terms_of_a_flat_core_follow_its_nets(tmp_path):
    plot = _plot(tmp_path, {
        "n.xdut.xcore.x1.nsg13_lv_nmos": [3e-9, 2e-9, 2e-9],
        "n.xdut.xcore.x9.nsg13_lv_nmos": [1e-9, 1e-9, 3e-9],
    })
    terms = review.noise_terms(plot, FLAT_CORE)
    assert terms["m3"][0] == pytest.approx(9 / 10)
    assert terms["m1group"][2] == pytest.approx(9 / 13)
    assert terms["unassigned"][0] == 0
