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
