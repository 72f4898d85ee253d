"""blunc's model: the noise factor at 5 GHz as a sum of stage terms, IIP3 and SFDR.

    python3 -m blunc.model          (signoff's command bench `model`, cell blunc_core)

The view a receiver designer uses where a simulation is too long. Every parameter comes from a
block simulation at the bench's corner, on the netlist that signoff simulates (the extracted core
with the inductors, the route resistances and the macro around it): nothing is typed in.

Noise (architecture, section "Model"; design review R9). Each noise source is a current into a
node; T(n) is the differential output v_od = v(po) - v(pn) per ampere into node n, at 5 GHz, from
an .ac of the macro with a probe current into n (one node at a time). The source's own noise,
4 k T0 Rs, reaches the output through T_s (v_od per volt of the source's open voltage). Then

    F = 1 + sum_i F_i,      F_i = (what source i puts on v_od, mean square) / (4 k T0 Rs |T_s|^2).

A transistor is a noisy two-port: the short-circuit noise currents that it drives into its drain
(i_d) and its gate (i_g), each returning through its source, with densities S_d, S_g and the cross
density S_dg = <i_d i_g*>, all from its block's own .noise. With A = T(drain) - T(source) and
B = T(gate) - T(source),

    F_device = (S_d |A|^2 + S_g |B|^2 + 2 Re(A B* S_dg)) / D,     D = 4 k T0 Rs |T_s|^2.

S_d is fitted as S0 + S2 f^2 through 4, 5 and 6 GHz (gamma = S_d / (4 k T gm)); S_g and S_dg come
from the .noise of i_g, of i_d + i_g and of i_d + q i_g (q about -j, the gate current through a
capacitor of 1/(w C) = 1 ohm, calibrated by .ac). A resistor R from node a to node b gives
4 k T / R |T(a) - T(b)|^2; a route in series with an inductor from n to an AC ground (a supply),
4 k T Re(1/(r + Z_L)) |T(n)|^2.

The terms (the transfers that carry each, in the drains' responses H1 = v(d1)/v(x), H3 =
-v(d3)/v(x), the followers' gains Gp = v(po)/v(d1), Gn = v(pn)/v(d3) and the node impedances
Zx, Zd1, Zd3 seen by a probe):

    m1          M1 (d1, g1, x). A = T(d1) - T(x) = -Gp Zd1 e, where
                e = Zx (Gp H1 + Gn H3) / (Gp Zd1) - 1 is the cancellation's residual: zero when
                k gm3 R3 = R1/Rs and x is real (no susceptance B); printed as residual_mag.
    m1_gate     what drives M1's gate: M2 (d2, g2, ground) with the core's ground route under its
                source (4 k T r gm2^2 into d2), R2 with its vdd route into d2, M1's gate resistor
                into g1.
    r1          R1 (d1 to n1, T(d1) = Gp Zd1), n1's route and L1 with its losses (n1 to vdd_cg).
    rg_followers the followers' gate resistors, into gp and gn.
    m3          M3 (s3, g3, ground) and its source route (4 k T r gm3^2 into s3).
    cascode     M3c (d3, vb_cas, s3).
    bleed       the bleed (XBP with its source resistor): its short-circuit noise into s3.
    r3          R3 (d3 to n3, T(d3) = -Gn Zd3), n3's route and L3 (n3 to vdd_cs).
    followers   each follower (drain at vdd_sf, gate gp, source outp), each sink (outp, sbp,
                ground) and the sinks' gate resistors, both sides.
    x_loads     L0's losses (4 k T Re Y_L0 into x) and the gate resistors of M2 and M3.
    rfin        the input route, a voltage in series with the source: r_rfin T / (T0 Rs).

T is the corner's temperature for the circuit's own noise; the source's reference is T0 = 290 K.
Left out (each under 0.002 of F in the term-by-term check): Lb's losses, the routes into vdd_cs
and vdd_sf, the bias block's lines (filtered at each gate), the MIM capacitors' series resistance
and the sinks' common ground route (common-mode at the outputs).

The devices are taken with the W, L and fingers of their blocks in blocks/, each biased at the node
voltages of the macro's operating point, its drain and gate held by 0 V sources that read i_d and
i_g; gm = Re(i_d/v_g) from .ac. The resistors' values at the corner come from the same deck.

The routes with both ends inside the core (g3, d3 and M1's own branch of rfin), which the
capacitance-only extraction leaves out of every bench (see inner_terms), are carried beside the
sum:
f_inner_* and nf_5g_model_inner_db, the model's NF with them.

The bench also gathers the macro's own .noise, device by device, into the same terms (sim_f_*): the
model against the simulation term by term (design review R9).

Nonlinearity (blunc.linearity): IIP3 at 6 GHz, 10 MHz spacing, and
    SFDR = 2/3 (IIP3 - (-174 dBm/Hz + NF + 10 log10(500 MHz))),  NF the model's at 5 GHz.

The bench prints nf_5g_model_db, nf_5g_sim_db (the macro's own .noise at 5 GHz, in the same run),
nf_5g_error_db = |model - sim|, m1group_5g_error_pct (the model's M1-group term against the
simulation's, in % of the latter), iip3_dbm, sfdr_db, each term f_<name> and sim_f_<name>, and the
fitted parameters. It exits 1, printing no figure, when any simulation or fit fails.
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from blunc import raw
from blunc.spice import Setup, SimulationError, run, setup_from_env, values

__all__ = ["ModelError", "Noise", "Fitted", "noise_factor", "nf_db", "terms", "fit_white", "cross_density",
           "device_term", "inductor_z", "measure", "main"]

F0 = 5e9  # Hz, where the model's noise figure is judged
T0 = 290.0  # K
RS = 50.0  # ohm
NOISE_POINTS = (4e9, 5e9, 6e9)  # Hz, the block .noise points for the fit S0 + S2 f^2
W1, W2 = 2 * math.pi * 3.1e9, 2 * math.pi * 7e9  # blunc_ind's Q = 8 points


class ModelError(ValueError):
    """A fit or a term that cannot be formed from what the simulations gave."""


# ---------------------------------------------------------------- the equations


def noise_factor(parts: dict[str, float]) -> float:
    """F = 1 + the sum of the terms."""
    bad = {name: value for name, value in parts.items() if not (math.isfinite(value) and value >= 0)}
    if bad:
        raise ModelError(f"a noise term is negative or not finite: {bad}")
    return 1.0 + sum(parts.values())


def nf_db(parts: dict[str, float]) -> float:
    """NF = 10 log10(F)."""
    return 10.0 * math.log10(noise_factor(parts))


def inductor_z(l: float, f: float) -> complex:
    """blunc_ind at f: (j w L + Rs) || Rp, Rs = L w1 w2 / (8 (w1 + w2)), Rp = 8 L (w1 + w2)."""
    if l == 0:
        return 0j
    w = 2 * math.pi * f
    series = 1j * w * l + l * W1 * W2 / (8 * (W1 + W2))
    rp = 8 * l * (W1 + W2)
    return series * rp / (series + rp)


def fit_white(f, s) -> tuple[float, float]:
    """Least-squares S(f) = S0 + S2 f^2 through at least three points; (S0, S2)."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    if f.shape != s.shape or f.size < 3:
        raise ModelError(f"a noise fit needs at least 3 points, got {f.size}")
    if not (np.all(np.isfinite(s)) and np.all(s >= 0)):
        raise ModelError(f"a noise density is negative or not finite: {s}")
    scale_f, scale_s = float(np.max(f)), float(np.max(s)) or 1.0  # both columns near 1 for lstsq
    a = np.column_stack([np.ones_like(f), (f / scale_f) ** 2])
    (s0, s2), *_ = np.linalg.lstsq(a, s / scale_s, rcond=None)
    return float(s0 * scale_s), float(s2 * scale_s / scale_f ** 2)


def cross_density(s_d: float, s_g: float, s_a: float, s_b: float, q: complex) -> complex:
    """S_dg = <i_d i_g*> from the densities of i_d, i_g, i_d + i_g (s_a) and i_d + q i_g (s_b):
    s_a = S_d + S_g + 2 Re S_dg and s_b = S_d + |q|^2 S_g + 2 Re(q* S_dg)."""
    if abs(q.imag) < 1e-3 * abs(q):
        raise ModelError(f"q = {q} has no imaginary part: the cross density's phase is not reached")
    x = (s_a - s_d - s_g) / 2
    re_qs = (s_b - s_d - abs(q) ** 2 * s_g) / 2
    y = (re_qs - q.real * x) / q.imag
    return complex(x, y)


@dataclass(frozen=True)
class Noise:
    """A transistor's short-circuit noise currents into its drain and its gate (A^2/Hz)."""

    s_d: float
    s_g: float = 0.0
    s_dg: complex = 0j


def device_term(n: Noise, a: complex, b: complex = 0j) -> float:
    """Mean square on v_od: S_d |A|^2 + S_g |B|^2 + 2 Re(A B* S_dg)."""
    return n.s_d * abs(a) ** 2 + n.s_g * abs(b) ** 2 + 2 * (a * b.conjugate() * n.s_dg).real


@dataclass
class Fitted:
    """What the block simulations give at one corner; every quantity at f (5 GHz)."""

    temp_k: float
    ts: complex  # v_od per volt of the source's open voltage
    t: dict  # node -> v_od per ampere into it
    noise: dict  # device -> Noise: m1 m2 m3 cas fp sp fn sn bleed
    gm: dict  # S, by device
    r: dict  # ohm at the corner: r1 r2 r3 rg1 rg2 rg3 rgf rb
    route: dict  # ohm: rfin gnd gnd_cs n1 n3 vdd_bst
    l: dict  # H: l0 l1 l3
    f: float = F0
    rs: float = RS

    def residual(self) -> complex:
        """e = T(x)/T(d1) - 1 = Zx (Gp H1 + Gn H3) / (Gp Zd1) - 1: zero where M1's noise cancels."""
        return self.t["x"] / self.t["d1"] - 1


def terms(p: Fitted) -> dict[str, float]:
    """Each stage's term F_i of the noise factor."""
    kt = 4 * BOLTZMANN * p.temp_k
    t, n = p.t, p.noise
    d = 4 * BOLTZMANN * T0 * p.rs * abs(p.ts) ** 2
    yl1 = 1 / (p.route["n1"] + inductor_z(p.l["l1"], p.f))  # n1's route and L1 to vdd_cg
    yl3 = 1 / (p.route["n3"] + inductor_z(p.l["l3"], p.f))
    y_l0 = 1 / inductor_z(p.l["l0"], p.f)
    out = {
        "m1": device_term(n["m1"], t["d1"] - t["x"], t["g1"] - t["x"]),
        "m1_gate": device_term(n["m2"], t["d2"], t["g2"])
        + kt * p.route["gnd"] * p.gm["m2"] ** 2 * abs(t["d2"]) ** 2
        + kt / (p.r["r2"] + p.route["vdd_bst"]) * abs(t["d2"]) ** 2
        + kt / p.r["rg1"] * abs(t["g1"]) ** 2,
        "r1": kt / p.r["r1"] * abs(t["d1"] - t["n1"]) ** 2 + kt * yl1.real * abs(t["n1"]) ** 2,
        "rg_followers": kt / p.r["rgf"] * (abs(t["gp"]) ** 2 + abs(t["gn"]) ** 2),
        "m3": device_term(n["m3"], t["s3"], t["g3"]) + kt * p.route["gnd_cs"] * p.gm["m3"] ** 2 * abs(t["s3"]) ** 2,
        "cascode": device_term(n["cas"], t["d3"] - t["s3"], t["vb_cas"] - t["s3"]),
        "bleed": device_term(n["bleed"], t["s3"]),
        "r3": kt / p.r["r3"] * abs(t["d3"] - t["n3"]) ** 2 + kt * yl3.real * abs(t["n3"]) ** 2,
        "followers": device_term(n["fp"], -t["outp"], t["gp"] - t["outp"]) + device_term(n["sp"], t["outp"], t["sbp"])
        + device_term(n["fn"], -t["outn"], t["gn"] - t["outn"]) + device_term(n["sn"], t["outn"], t["sbn"])
        + kt / p.r["rb"] * (abs(t["sbp"]) ** 2 + abs(t["sbn"]) ** 2),
        "x_loads": kt * y_l0.real * abs(t["x"]) ** 2 + kt / p.r["rg2"] * abs(t["g2"]) ** 2
        + kt / p.r["rg3"] * abs(t["g3"]) ** 2,
    }
    out = {name: value / d for name, value in out.items()}
    out["rfin"] = p.route["rfin"] * p.temp_k / (T0 * p.rs)
    return out


def inner_terms(p: Fitted, zd3: complex) -> dict[str, float]:
    """The routes inside the core that the extracted netlist leaves out (capacitance only), as
    terms beside the sum, not in it: the sign-off benches don't see them either.

        g3       Cb3's plate to M3's gates, a voltage in series with M3's gate: 4 k T r gm3^2 into s3
        d3       R3 to the cascode's drains, a voltage in series with d3: 4 k T r |T(d3)/Zd3|^2 (an
                 upper bound: where Csf taps R3's end the followers don't see it)
        rfin_m1  M1's own branch of rfin, a voltage at M1's source: 4 k T r gm1^2 |T(d1) - T(x)|^2,
                 cancelled as M1's noise is"""
    kt = 4 * BOLTZMANN * p.temp_k
    d = 4 * BOLTZMANN * T0 * p.rs * abs(p.ts) ** 2
    t = p.t
    return {
        "g3": kt * p.route["g3"] * p.gm["m3"] ** 2 * abs(t["s3"]) ** 2 / d,
        "d3": kt * p.route["d3"] * abs(t["d3"] / zd3) ** 2 / d,
        "rfin_m1": kt * p.route["rfin_m1"] * p.gm["m1"] ** 2 * abs(t["d1"] - t["x"]) ** 2 / d,
    }


# ---------------------------------------------------------------- the block simulations

# The macro's nets that the model reads, as the bench's decks name them (Xdut is blunc).
NET = {
    "x": "xdut.rfin_c", "d1": "xdut.xcore.d1", "g1": "xdut.xcore.g1", "d2": "xdut.d2",
    "g2": "xdut.xcore.g2", "g3": "xdut.xcore.g3", "s3": "xdut.xcore.s3", "d3": "xdut.xcore.d3",
    "vb_cas": "xdut.xcore.vb_cas", "gp": "xdut.xcore.gp", "gn": "xdut.xcore.gn", "outp": "outp",
    "outn": "outn", "sbp": "xdut.xcore.sbp", "sbn": "xdut.xcore.sbn", "gnd_c": "xdut.gnd_c",
    "gnd_cs_c": "xdut.gnd_cs_c", "vdd_sf_c": "xdut.vdd_sf_c", "vdd_cs_c": "xdut.vdd_cs_c", "n1": "xdut.n1_c",
    "n3": "xdut.n3_c",
}
# The bleed's inner nets: named by the extraction (flat) or by the schematic's hierarchy.
BLEED = {"bg": ("xdut.xcore.xcs_bg", "xdut.xcore.xcs.bg"), "bs": ("xdut.xcore.xcs_bs", "xdut.xcore.xcs.bs")}

# Probe currents (1 A at 5 GHz, one at a time) into these nets.
PROBES = ("x", "d1", "g1", "d2", "g2", "s3", "g3", "d3", "vb_cas", "gp", "gn", "outp", "outn", "sbp", "sbn", "n1",
          "n3")

# device: (block file, instance, drain, gate, source, bulk) as the macro's nets.
DEVICES = {
    "m1": ("blunc_cg.spice", "XM1", "d1", "g1", "x", "0"),
    "m2": ("blunc_boost.spice", "XM2", "d2", "g2", "gnd_c", "0"),
    "m3": ("blunc_cs.spice", "XM3", "s3", "g3", "gnd_cs_c", "0"),
    "cas": ("blunc_cs.spice", "XM3c", "d3", "vb_cas", "s3", "0"),
    "fp": ("blunc_sf.spice", "XMFP", "vdd_sf_c", "gp", "outp", "0"),
    "sp": ("blunc_sf.spice", "XMSP", "outp", "sbp", "0", "0"),
    "fn": ("blunc_sf.spice", "XMFN", "vdd_sf_c", "gn", "outn", "0"),
    "sn": ("blunc_sf.spice", "XMSN", "outn", "sbn", "0", "0"),
}
# resistor: (block file, instance).
RESISTORS = {"r1": ("blunc_cg.spice", "XR1"), "r2": ("blunc_boost.spice", "XR2"), "r3": ("blunc_cs.spice", "XR3"),
             "rg1": ("blunc_cg.spice", "XRg1"), "rg2": ("blunc_boost.spice", "XRg2"),
             "rg3": ("blunc_cs.spice", "XRg3"), "rgf": ("blunc_sf.spice", "XRGP"), "rb": ("blunc_sf.spice", "XRBP")}
ROUTES = {"rfin": "Rrfin", "gnd": "Rgnd", "gnd_cs": "Rgnd_cs", "n1": "Rn1", "n3": "Rn3", "vdd_bst": "Rvdd_bst"}
INDUCTORS = {"l0": "XL0", "l1": "XL1", "l3": "XL3"}
INNER = ("g3", "d3", "rfin_m1")  # routes inside the core (blunc.routes.INNER), not simulated


def _instance(root: Path, block: str, name: str) -> list[str]:
    """An instance line of a block file, split into words."""
    for line in (root / "blocks" / block).read_text().splitlines():
        words = line.split()
        if words and words[0].lower() == name.lower():
            return words
    raise ModelError(f"blocks/{block} has no instance {name}")


def _params(words: list[str]) -> str:
    return " ".join(word for word in words if "=" in word)


def _number(text: str) -> float:
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.lower())
    if not match:
        raise ModelError(f"not a number: {text}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def _macro_values(root: Path) -> tuple[dict, dict]:
    """The route resistances (blocks/blunc_routes.spice) and the inductors (blocks/blunc.spice)."""
    routes_text = (root / "blocks" / "blunc_routes.spice").read_text()
    route = {}
    for key, name in ROUTES.items():
        match = re.search(rf"(?im)^{name}\s+\S+\s+\S+\s+(\S+)", routes_text)
        if not match:
            raise ModelError(f"blocks/blunc_routes.spice has no {name}")
        route[key] = _number(match[1])
    for name in INNER:
        match = re.search(rf"(?im)^\*\s*inner\s+{name}\s+(\S+)\s+ohm", routes_text)
        if not match:
            raise ModelError(f"blocks/blunc_routes.spice gives no inner route {name} (make routes writes it)")
        route[name] = _number(match[1])
    macro = (root / "blocks" / "blunc.spice").read_text()
    l = {}
    for key, name in INDUCTORS.items():
        match = re.search(rf"(?im)^{name}\s.*\bl=(\S+)", macro)
        if not match:
            raise ModelError(f"blocks/blunc.spice has no {name} with l=")
        l[key] = _number(match[1])
    return route, l


MACRO_BENCH = """\
.include {root}/benches/fixture.inc
Vs  src 0 dc 0 ac 1
Rs  src rfin 50 noisy=0
Rlp po 0 50 noisy=0
Rln pn 0 50 noisy=0
{probes}
.control
op
write {folder}/op.raw all
ac lin 1 {f} {f}
write {folder}/ac_signal.raw all
alter @vs[acmag] = 0
{probe_runs}
alter @vs[acmag] = 1
noise v(po,pn) vs lin 1 {f} {f} 1
write {folder}/noise.raw all
let inoise_5g = inoise_spectrum
print inoise_5g
.endc
.end
"""


def _macro_deck(setup: Setup) -> str:
    probes = "\n".join(f"Ip_{name} 0 {NET[name]} dc 0 ac 0" for name in PROBES)
    runs = []
    for name in PROBES:
        runs += [f"alter @ip_{name}[acmag] = 1", f"ac lin 1 {F0} {F0}",
                 f"write {setup.folder}/ac_{name}.raw v(po) v(pn) v({NET[name]})", f"alter @ip_{name}[acmag] = 0"]
    return setup.head("blunc model: the macro's operating point, its responses and probes at 5 GHz, and its .noise") + \
        MACRO_BENCH.format(root=setup.root, folder=setup.folder, f=F0, probes=probes, probe_runs="\n".join(runs))


def _voltage(plot: raw.Plot, net: str) -> complex:
    try:
        value = plot[f"v({net})"]
    except (KeyError, raw.RawFileError) as error:
        raise ModelError(f"{plot.source}: no voltage at {net}") from error
    value = complex(np.asarray(value).ravel()[0])
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise ModelError(f"{plot.source}: v({net}) is not finite")
    return value


def _one(folder: Path, name: str) -> raw.Plot:
    plots = raw.read(folder / f"{name}.raw")
    if len(plots) != 1:
        raise ModelError(f"{folder / name}.raw holds {len(plots)} plots, not 1")
    return plots[0]


def _bleed_nets(op: raw.Plot) -> dict[str, str]:
    nets = {}
    for key, names in BLEED.items():
        for name in names:
            try:
                op[f"v({name})"]
                nets[key] = name
                break
            except (KeyError, raw.RawFileError):
                continue
        else:
            raise ModelError(f"{op.source}: none of {names} is a net of the macro")
    return nets


BLOCK_CONTROL = """\
.control
op
{op_prints}
{ac_alters}
ac lin 1 {f} {f}
{ac_prints}
{noise_runs}
.endc
.end
"""


def _block_deck(setup: Setup, v: dict[str, float], bleed: dict[str, float]) -> tuple[str, list[str]]:
    """One deck with each device (and the bleed, and each resistor) at the macro's bias.

    Device NAME's drain and gate currents are read by 0 V sources (vNAME_i, vNAME_g) and copied
    to nodes by unit transresistances: NAME_od = i_d, NAME_og = i_g, NAME_oa = i_d + i_g, and
    NAME_ob = i_d + q i_g, q the gate current through a capacitor of 1 ohm at 5 GHz."""
    lines, op_prints, alters, ac_prints, noise_runs, wanted = [], [], [], [], [], []
    cq = 1 / (2 * math.pi * F0)

    def node(net: str, tag: str) -> str:
        if net == "0":
            return "0"
        lines.append(f"V{tag}_{net} {tag}_{net} 0 dc {v[net]:.6g}")
        return f"{tag}_{net}"

    def outputs(name: str, gate: bool) -> None:
        lines.append(f"H{name}d {name}_od 0 V{name}_i 1")
        points = [(f"{name}_od", f"{index}", f) for index, f in enumerate(NOISE_POINTS)]
        if gate:
            lines.extend([f"H{name}g {name}_og 0 V{name}_g 1",
                      f"E{name}a1 {name}_oa {name}_ma {name}_od 0 1", f"E{name}a2 {name}_ma 0 {name}_og 0 1",
                      f"F{name}q 0 {name}_oq V{name}_g 1", f"C{name}q {name}_oq 0 {cq:.6g}",
                      f"R{name}q {name}_oq 0 1e9 noisy=0",
                      f"E{name}b1 {name}_ob {name}_mb {name}_od 0 1", f"E{name}b2 {name}_mb 0 {name}_oq 0 1"])
            points += [(f"{name}_{out}", out, F0) for out in ("og", "oa", "ob")]
            ac_prints.extend([f"let q_{name} = v({name}_oq) / v({name}_og)", f"let q_{name}_re = real(q_{name})",
                              f"let q_{name}_im = imag(q_{name})", f"print q_{name}_re q_{name}_im"])
            wanted.extend([f"q_{name}_re", f"q_{name}_im"])
        for out, tag, f in points:
            noise_runs.extend([f"noise v({out}) v{name}_g lin 1 {f} {f}", f"let s_{name}_{tag} = onoise_spectrum",
                               f"print s_{name}_{tag}"])
            wanted.append(f"s_{name}_{tag}")

    for name, (block, inst, d, g, s, b) in DEVICES.items():
        words = _instance(setup.root, block, inst)
        lines.append(f"V{name}_g {name}_g 0 dc {v[g]:.6g} ac 0")
        lines.append(f"V{name}_i {name}_di {node(d, name)} 0")
        lines.append(f"X{name} {name}_di {name}_g {node(s, name + 's')} {node(b, name + 'b')} {words[5]} {_params(words)}")
        alters.append(f"alter @v{name}_g[acmag] = 1")
        ac_prints += [f"let gm_{name} = -real(i(v{name}_i))", f"print gm_{name}"]
        wanted.append(f"gm_{name}")
        outputs(name, gate=True)
    # The bleed: XBP with its source resistor XBRS from vdd_cs, its gate at its filtered line.
    xbp, xbrs = _instance(setup.root, "blunc_cs.spice", "XBP"), _instance(setup.root, "blunc_cs.spice", "XBRS")
    lines += [f"Vbleed_g bleed_g 0 dc {bleed['bg']:.6g} ac 0", f"Vbleed_s3 bleed_s3 0 dc {v['s3']:.6g}",
              "Vbleed_i bleed_di bleed_s3 0", f"Vbleed_vdd bleed_vdd 0 dc {v['vdd_cs_c']:.6g}",
              f"Xbleed bleed_di bleed_g bleed_bs bleed_bs {xbp[5]} {_params(xbp)}",
              f"Xbleed_rs bleed_vdd bleed_bs 0 {xbrs[4]} {_params(xbrs)}"]
    outputs("bleed", gate=False)
    for name, (block, inst) in RESISTORS.items():
        words = _instance(setup.root, block, inst)
        lines += [f"V{name} {name}_a 0 dc 1", f"X{name} {name}_a 0 0 {words[4]} {_params(words)}"]
        op_prints += [f"let r_{name} = -1 / i(v{name})", f"print r_{name}"]
        wanted.append(f"r_{name}")
    deck = setup.head("blunc model: each device at the macro's bias, gm and its noise currents", macro=False) + \
        "\n".join(lines) + "\n" + BLOCK_CONTROL.format(op_prints="\n".join(op_prints), ac_alters="\n".join(alters),
                                                         ac_prints="\n".join(ac_prints), f=F0,
                                                         noise_runs="\n".join(noise_runs))
    return deck, wanted


def _device_noise(block: dict[str, float], name: str, gate: bool) -> Noise:
    dens = [block[f"s_{name}_{index}"] ** 2 for index in range(len(NOISE_POINTS))]
    s0, s2 = fit_white(NOISE_POINTS, dens)
    s_d = s0 + s2 * F0 ** 2
    if not gate:
        return Noise(s_d)
    s_g, s_a, s_b = (block[f"s_{name}_{out}"] ** 2 for out in ("og", "oa", "ob"))
    q = complex(block[f"q_{name}_re"], block[f"q_{name}_im"])
    return Noise(s_d, s_g, cross_density(s_d, s_g, s_a, s_b, q))


def measure(setup: Setup) -> tuple[dict[str, float], dict[str, float], Fitted]:
    """Run the block simulations; (the figures, the terms, the fitted parameters)."""
    macro_log = run(setup, "model_macro", _macro_deck(setup), wanted=["inoise_5g"])
    inoise = values(macro_log)["inoise_5g"]
    op = _one(setup.folder, "op")
    v = {net: _voltage(op, name).real for net, name in NET.items()}
    bleed = {key: _voltage(op, name).real for key, name in _bleed_nets(op).items()}
    sig = _one(setup.folder, "ac_signal")
    vx, vd1, vd3 = _voltage(sig, NET["x"]), _voltage(sig, NET["d1"]), _voltage(sig, NET["d3"])
    vpo, vpn = _voltage(sig, "po"), _voltage(sig, "pn")
    t, z = {}, {}
    for name in PROBES:
        plot = _one(setup.folder, f"ac_{name}")
        t[name] = _voltage(plot, "po") - _voltage(plot, "pn")
        z[name] = _voltage(plot, NET[name])

    block_deck, wanted = _block_deck(setup, v, bleed)
    block = values(run(setup, "model_blocks", block_deck, wanted=wanted))
    temp_k = _temp_k(setup)
    gm = {name: block[f"gm_{name}"] for name in DEVICES}
    noise = {name: _device_noise(block, name, gate=True) for name in DEVICES}
    noise["bleed"] = _device_noise(block, "bleed", gate=False)
    r = {name: block[f"r_{name}"] for name in RESISTORS}
    route, l = _macro_values(setup.root)

    p = Fitted(temp_k=temp_k, ts=vpo - vpn, t=t, noise=noise, gm=gm, r=r, route=route, l=l)
    parts = terms(p)
    simulated = sim_terms(raw.read(setup.folder / "noise.raw", duplicates="number")[0], setup.netlist.read_text())
    nf_model = nf_db(parts)
    nf_sim = 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * RS))
    w = 2 * math.pi * F0
    h1, h3 = vd1 / vx, -vd3 / vx
    figures = {
        "nf_5g_model_db": nf_model, "nf_5g_sim_db": nf_sim, "nf_5g_error_db": abs(nf_model - nf_sim),
        "residual_mag": abs(p.residual()), "residual_deg": math.degrees(np.angle(p.residual())),
        "h1_mag": abs(h1), "h3_mag": abs(h3), "balance": abs(h3 / h1),
        "gp_mag": abs(vpo / vd1), "gn_mag": abs(vpn / vd3), "a_mag": abs(_voltage(sig, NET["g1"]) / vx),
        "cx_ff": 1e15 * (1 / z["x"]).imag / w, "cd1_ff": 1e15 * (1 / z["d1"]).imag / w,
        "cd3_ff": 1e15 * (1 / z["d3"]).imag / w,
        "m1group_5g": parts["m1"] + parts["m1_gate"],
    }
    # The M1 group against the same devices' share of the macro's own .noise: the residual that
    # cancellation leaves is too small at 5 GHz for nf_5g_error_db to see it go, but it is a
    # third to a half of the group.
    sim_group = simulated.get("m1", 0.0) + simulated.get("m1_gate", 0.0)
    if not sim_group > 0:
        raise ModelError("the macro's own .noise gives the M1 group no share")
    figures["m1group_5g_error_pct"] = 100 * abs(figures["m1group_5g"] - sim_group) / sim_group
    inner = inner_terms(p, z["d3"])
    figures.update({f"f_inner_{name}": value for name, value in inner.items()})
    figures["nf_5g_model_inner_db"] = nf_db({**parts, **{f"inner_{k}": v for k, v in inner.items()}})
    for name in DEVICES:
        figures[f"gm_{name}_ms"] = 1e3 * gm[name]
        figures[f"gamma_{name}"] = noise[name].s_d / (4 * BOLTZMANN * temp_k * gm[name])
        figures[f"corr_{name}"] = abs(noise[name].s_dg) / math.sqrt(noise[name].s_d * noise[name].s_g)
    figures["s_bleed_pa2"] = noise["bleed"].s_d * 1e24
    for name, value in r.items():
        figures[f"{name}_ohm"] = value
    for name in list(parts) + ["other"]:
        figures[f"sim_f_{name}"] = simulated.get(name, 0.0)
    return figures, parts, p


# The macro's own .noise, device by device, gathered into the model's terms (design review R9:
# the model against the simulation term by term). A device of the core is placed in a group by
# blunc.review (by its hierarchy in a schematic, by its nets in the flat extracted core); the
# rest by their names in blunc.
TERM_OF_GROUP = {"m1": "m1", "m1_gate_r": "m1_gate", "m2": "m1_gate", "r2": "m1_gate", "m3": "m3",
                 "cascode": "cascode", "r1": "r1", "r3": "r3", "bleed": "bleed", "followers": "followers",
                 "sinks": "followers", "sink_r": "followers", "sf_gate_r": "rg_followers",
                 "gate_r_m2_m3": "x_loads"}
OUTSIDE = {r"xl0\.": "x_loads", r"xlb\.": "m1_gate", r"xl1\.": "r1", r"xl3\.": "r3",
           r"xroutes\.rrfin$": "rfin", r"xroutes\.rgnd$": "m1_gate", r"xroutes\.rgnd_cs$": "m3",
           r"xroutes\.rn1$": "r1", r"xroutes\.rn3$": "r3", r"xroutes\.rvdd_bst$": "m1_gate",
           r"xroutes\.rvdd_cs$": "bleed"}


def _core_devices(netlist: str) -> dict[str, str]:
    """The model's term for each device of the netlist's blunc_core, keyed by its path pattern."""
    from blunc import review

    groups = review.core_groups(netlist)
    if not groups:  # the schematic: named by its hierarchy
        groups = {pattern: group for group, pattern in review.GROUPS.items() if pattern.startswith(r"xcore\.")}
    return {pattern: TERM_OF_GROUP.get(group, "other") for pattern, group in groups.items()}


def sim_terms(plot: raw.Plot, netlist: str) -> dict[str, float]:
    """Each model term's share of F - 1 in the macro's own .noise at 5 GHz; 'other' for the rest."""
    from blunc import review

    onoise = float(np.asarray(plot["onoise_spectrum"]).ravel()[0])
    f_minus_1 = float(np.asarray(review.noise.noise_factor(plot["inoise_spectrum"])).ravel()[0]) - 1
    places = {**_core_devices(netlist), **OUTSIDE}
    out: dict[str, float] = {}
    for path, density in review.device_totals(plot).items():
        term = next((t for pattern, t in places.items() if re.match(pattern, path)), "other")
        out[term] = out.get(term, 0.0) + float(np.asarray(density).ravel()[0]) ** 2 / onoise ** 2 * f_minus_1
    return out


def _temp_k(setup: Setup) -> float:
    match = re.search(r"(?im)^\.temp\s+(\S+)", setup.header.read_text())
    if not match:
        raise ModelError(f"{setup.header} sets no .temp")
    return float(match[1]) + 273.15


def main(argv=None) -> int:
    try:
        setup = setup_from_env()
        figures, parts, _ = measure(setup)
        from blunc import linearity

        lin = linearity.measure(setup)
        figures["iip3_dbm"] = lin["iip3_dbm"]
        figures["sfdr_db"] = linearity.sfdr_db(lin["iip3_dbm"], figures["nf_5g_model_db"])
        figures.update({f"lin_{name}": value for name, value in lin.items() if name != "iip3_dbm"})
    except (SimulationError, ModelError, raw.RawFileError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    bad = [name for name, value in {**figures, **parts}.items() if not math.isfinite(value)]
    if bad:
        print(f"model: not finite: {', '.join(bad)}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for name, value in parts.items():
        print(f"f_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
