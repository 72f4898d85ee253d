"""Each device group's term of the noise factor (design review R2 and R3).

    python3 -m blunc.post noise --terms [--dir DIR]

(through blunc.post, which checks the log first and refuses a figure that is not
finite). The noise bench's noise1 plot, written with every device's output noise
density (`noise ... 1` and `write ... all`).
Each device group's term of the noise factor is

    F_group = sum over its devices of onoise_device^2 / (4 k T0 Rs |H|^2),
    4 k T0 Rs |H|^2 = 4 k T0 Rs * onoise^2 / inoise^2,

so the terms add up to F - 1. Printed as f_<group>_<3g1|5g|7g> for the groups
below, with f_total_<...> = F - 1 and f_unassigned_<...> for any device no group
claims (a new device lands there, never nowhere). The m1group is M1 with what
drives its gate: M2, R2, Lb and M1's gate resistor; its noise cancels only where
the input's susceptance is zero (design review R3).
"""

from __future__ import annotations

import re
import numpy as np

from blunc import band, noise, raw

GHZ = 1e9
POINTS = {"3g1": 3.1 * GHZ, "5g": 5 * GHZ, "7g": 7 * GHZ}

# group: regular expression on the device path after 'xdut.'
GROUPS = {
    "m1": r"xcore\.xcg\.xm1\.",
    "m1_gate_r": r"xcore\.xcg\.xrg1\.",
    "m2": r"xcore\.xboost\.xm2\.",
    "r2": r"xcore\.xboost\.xr2\.",
    "lb": r"xlb\.",
    "m3": r"xcore\.xcs\.xm3\.",
    "cascode": r"xcore\.xcs\.xm3c\.",
    "r1": r"xcore\.xcg\.xr1\.",
    "r3": r"xcore\.xcs\.xr3\.",
    "bleed": r"xcore\.xcs\.xb",
    "followers": r"xcore\.xsf\.xmf[pn]\.",
    "sinks": r"xcore\.xsf\.xms[pn]\.",
    "sf_resistors": r"xcore\.xsf\.xr[gb][pn]\.",
    "gate_r_m2_m3": r"xcore\.(xboost\.xrg2|xcs\.xrg3)\.",
    "l0": r"xl0\.",
    "l1_l3": r"xl[13]\.",
    "wires": r"xroutes\.",
    "bias": r"xcore\.xbias\.",
    "capacitors": r"xcore\.x\w+\.xc\w+\.r1$",
}
M1GROUP = ("m1", "m1_gate_r", "m2", "r2", "lb")


class ReviewError(ValueError):
    """A review bench whose files don't give its figures."""


def device_totals(plot: raw.Plot) -> dict[str, np.ndarray]:
    """Each device's output noise density (V/sqrt(Hz)), keyed by its path.

    ngspice writes a device's total as onoise_<path> and its parts as
    onoise_<path>_<part>: a total is a vector that some other vector extends."""
    names = [n for n in plot.variables if n.startswith("onoise_") and n != "onoise_spectrum" and "#" not in n]
    totals = {}
    for name in names:
        if any(other.startswith(name + "_") for other in names):
            path = name.split(".", 1)[1] if "." in name else name
            totals[re.sub(r"^xdut\.", "", path)] = np.asarray(plot[name])
    if not totals:
        raise ReviewError(f"{plot.source}: no per-device noise vectors (was the noise run written with one point a summary?)")
    return totals


def noise_terms(plot: raw.Plot) -> dict[str, np.ndarray]:
    """Each group's term of the noise factor, over the plot's frequencies."""
    onoise = np.asarray(plot["onoise_spectrum"])
    f_minus_1 = noise.noise_factor(plot["inoise_spectrum"]) - 1
    terms = {group: np.zeros_like(onoise) for group in GROUPS}
    terms["unassigned"] = np.zeros_like(onoise)
    for path, density in device_totals(plot).items():
        share = density ** 2 / onoise ** 2 * f_minus_1
        groups = [g for g, pattern in GROUPS.items() if re.match(pattern, path)]
        terms[groups[0] if groups else "unassigned"] += share
    terms["m1group"] = sum(terms[g] for g in M1GROUP)
    terms["total"] = f_minus_1
    return terms


def figures_noise(plot: raw.Plot) -> list[tuple[str, float]]:
    """f_<group>_<3g1|5g|7g> for each group, from a noise1 plot with per-device densities."""
    f = np.asarray(plot["frequency"]).real
    terms = noise_terms(plot)
    out = []
    for group, values in terms.items():
        for tag, f0 in POINTS.items():
            out.append((f"f_{group}_{tag}", float(band.at(f, values, f0))))
    return out
