"""Each device group's term of the noise factor (design review R2 and R3).

    python3 -m blunc.post noise --terms [--dir DIR]

(through blunc.post, which checks the log first and refuses a figure that is not
finite). The noise bench's noise1 plot, written with every device's output noise
density (`noise ... 1` and `write ... all`), and the netlist of the cells it simulated
(cells.spice in the run's folder): a schematic core names its devices by its hierarchy
(GROUPS), a drawn core's extraction is flat and numbered, so each of its devices is placed
by the nets it touches (core_groups).
Each device group's term of the noise factor is

    F_group = sum over its devices of onoise_device^2 / (4 k T0 Rs |H|^2),
    4 k T0 Rs |H|^2 = 4 k T0 Rs * onoise^2 / inoise^2,

so the terms add up to F - 1. Printed as f_<group>_<3g1|5g|7g> for the groups
below, with f_total_<...> = F - 1 and f_unassigned_<...> for any device no group
claims (a new device lands there, never nowhere). The m1group is M1 with what
drives its gate: M2, R2, L2 (R2's shunt peaking), Lb and M1's gate resistor; its noise cancels only where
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
    "l2": r"xl2\.",
    "m3": r"xcore\.xcs\.xm3\.",
    "cascode": r"xcore\.xcs\.xm3c\.",
    "r1": r"xcore\.xcg\.xr1\.",
    "r3": r"xcore\.xcs\.xr3\.",
    "bleed": r"xcore\.xcs\.xb",
    "followers": r"xcore\.xsf\.xmf[pn]\.",
    "sinks": r"xcore\.xsf\.xms[pn]\.",
    "sf_gate_r": r"xcore\.xsf\.xrg[pn]\.",
    "sink_r": r"xcore\.xsf\.xrb[pn]\.",
    "gate_r_m2_m3": r"xcore\.(xboost\.xrg2|xcs\.xrg3)\.",
    "l0": r"xl0\.",
    "l1_l3": r"xl[13]\.",
    "wires": r"xroutes\.",
    "bias": r"xcore\.xbias\.",
    "capacitors": r"xcore\.x\w+\.xc\w+\.r1$",
}
M1GROUP = ("m1", "m1_gate_r", "m2", "r2", "lb", "l2")

# The drawn core, flat: a MOS by its gate net, a resistor by its two ends (either order).
GATES = {"g1": "m1", "g2": "m2", "g3": "m3", "gp": "followers", "gn": "followers",
         "sbp": "sinks", "sbn": "sinks"}
ENDS = {("d1", "n1"): "r1", ("d3", "n3"): "r3", ("d2", "vdd_bst"): "r2", ("g1", "vb_cg"): "m1_gate_r",
        ("g2", "vb_bst"): "gate_r_m2_m3", ("g3", "vb_cs"): "gate_r_m2_m3", ("gp", "vdd_sf"): "sf_gate_r",
        ("gn", "vdd_sf"): "sf_gate_r", ("sbp", "vb_sf"): "sink_r", ("sbn", "vb_sf"): "sink_r"}
BIAS_NETS = ("vb_cg", "vb_bst", "vb_cs", "vb_cas", "vb_sf", "iref", "vdd_bias")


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


def _core_group(model: str, nets: list[str]) -> str:
    """The group of one device of a flat blunc_core, from its model and its nets."""
    inside = lambda prefix: any(net.startswith(prefix) for net in nets)  # noqa: E731
    if model.startswith("sg13_lv_") and len(nets) == 4:
        d, g, s, _ = nets
        if g == "vb_cas" and "s3" in (d, s):
            return "cascode"
        if inside("xcs_") or model.endswith("pmos") and "s3" in (d, s):
            return "bleed"
        if g in GATES:
            return GATES[g]
    elif model in ("rppd", "rsil") and len(nets) == 3:
        ends = tuple(sorted(nets[:2]))
        group = next((g for pair, g in ENDS.items() if tuple(sorted(pair)) == ends), None)
        if group:
            return group
        if inside("xcs_"):
            return "bleed"
    elif model == "cap_cmim":
        return "capacitors"
    if inside("xbias_") or inside("net_") or any(net in BIAS_NETS for net in nets):
        return "bias"
    return "unassigned"


def core_groups(netlist: str) -> dict[str, str]:
    """{pattern on the device path: group} for each device of a flat blunc_core (a drawn core's
    extraction); {} for a schematic core, whose devices GROUPS names by their hierarchy."""
    if re.search(r"(?im)^\.subckt\s+blunc_cg\b", netlist):
        return {}
    body = re.search(r"(?ims)^\.subckt\s+blunc_core\b.*?^\.ends", netlist)
    if not body:
        raise ReviewError("the netlist holds no blunc_core")
    found = {}
    for line in body[0].splitlines()[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        nets = [w.lower() for w in words[1:] if "=" not in w]
        found[rf"xcore\.{re.escape(words[0].lower())}\."] = _core_group(nets[-1], nets[:-1])
    return found


def noise_terms(plot: raw.Plot, netlist: str | None = None) -> dict[str, np.ndarray]:
    """Each group's term of the noise factor, over the plot's frequencies; the netlist (the
    cells the bench simulated) places a flat core's devices."""
    onoise = np.asarray(plot["onoise_spectrum"])
    f_minus_1 = noise.noise_factor(plot["inoise_spectrum"]) - 1
    terms = {group: np.zeros_like(onoise) for group in GROUPS}
    terms["unassigned"] = np.zeros_like(onoise)
    places = list(core_groups(netlist).items()) if netlist else []
    places += [(pattern, group) for group, pattern in GROUPS.items()]
    for path, density in device_totals(plot).items():
        share = density ** 2 / onoise ** 2 * f_minus_1
        group = next((g for pattern, g in places if re.match(pattern, path)), "unassigned")
        terms[group] += share
    terms["m1group"] = sum(terms[g] for g in M1GROUP)
    terms["total"] = f_minus_1
    return terms


def figures_noise(plot: raw.Plot, netlist: str | None = None) -> list[tuple[str, float]]:
    """f_<group>_<3g1|5g|7g> for each group, from a noise1 plot with per-device densities."""
    f = np.asarray(plot["frequency"]).real
    terms = noise_terms(plot, netlist)
    out = []
    for group, values in terms.items():
        for tag, f0 in POINTS.items():
            out.append((f"f_{group}_{tag}", float(band.at(f, values, f0))))
    return out
