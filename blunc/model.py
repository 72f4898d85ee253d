"""blunc's model: the noise factor at 5 GHz as a sum of stage terms, IIP3 and SFDR.

    python3 -m blunc.model          (signoff's command bench `model`, cell blunc_core)

The view a receiver designer uses where a simulation is too long. Every parameter comes from a
block simulation at the bench's corner, on the netlist that signoff simulates (the extracted core
with the inductors, the route resistances and the macro around it): nothing is typed in.

Noise (architecture, section "Model"; design review R9). Each noise source i is a current of
density S_i (A^2/Hz) between two nodes; its transfer to the differential output v_od = v(po) -
v(pn) is T_i (ohm). The source's own noise, 4 k T0 Rs, reaches the output through T_s (v_od per
volt of the source's open voltage). Then

    F = 1 + sum_i F_i,      F_i = S_i |T_i|^2 / (4 k T0 Rs |T_s|^2).

The transfers are built from the drains' complex responses and the nodes' impedances at 5 GHz,
measured by .ac on the macro (signal from the source; a 1 A probe current into one node at a time):

    H1 = v(d1)/v(x),  H3 = -v(d3)/v(x)          the two drains' responses to the input node x
    Gp = v(po)/v(d1), Gn = v(pn)/v(d3)            the followers' gains
    Zx, Zd1, Zd3                                  node impedances (probe into x, d1, d3), from which
                                                  the admittance Y = 1/Z gives G and C = Im(Y)/w
    Zt3 = v(d3)/i(s3)                             current into M3's drain s3 to d3 (the cascode)
    Zt2 = v_od/i(d2)                              current into the boost's drain to the output
    Zop, Zon                                      v(po) per current into outp, v(pn) into outn
    A = -v(g1)/v(x), k2 = v(g2)/v(x)              the boost's gain at M1's gate; Cb2's divider

Terms (symbol: what makes it; transfer):

    F_m1   M1's channel noise S1 = 4 k T gamma1 gm1, from d1 into x; it cancels but for the
           residual e = Zx (Gp H1 + Gn H3) / (Gp Zd1) - 1, the departure from k gm3 R3 = R1/Rs
           and from a real input (susceptance B at x):   T = Gp Zd1 e
    F_m1g  what drives M1's gate: M2 (4 k T gamma2 gm2), R2 with its vdd route (4 k T / (R2 +
           r)), the gnd route under M2's source (4 k T r gm2^2), all a current into d2. On M1's
           gate it acts as M1's own noise (gm1 v(g1) from d1 into x, cancelled as M1's is) and
           through M1's gate capacitance as a current into x (not cancelled); the probe into
           d2 takes both, and the loop through x back to M2:   T = Zt2 = v_od/i(d2)
    F_r1   R1 in series with its route to n1 and L1 (with L1's losses), a current
           4 k T Re(Yb1), Yb1 = 1/(R1 + r_n1 + Z_L1), into d1: T = Gp Zd1
    F_rgf  the followers' gate resistors Rg (4 k T / Rg into gp, through Csf into d1), both sides
    F_m3   M3's channel noise 4 k T gamma3 gm3 and its source route (4 k T r gm3^2), into s3:
                                                          T = Gn Zt3
    F_cas  the cascode's channel noise, d3 to s3:         T = Gn (Zd3 - Zt3)
    F_bld  the bleed (XBP with its source resistor; the block's short-circuit noise into s3):
                                                          T = Gn Zt3
    F_r3   R3, its route to n3 and L3:  4 k T Re(Yb3) into d3:  T = Gn Zd3
    F_out  each follower and its sink, the short-circuit noise of both into the output node:
                                                          T = Zop, Zon
    F_x    what else loads x with a current: L0's losses (4 k T Re Y_L0) and the gate resistors
           of M2 and M3 (4 k T / Rg through Cb2, Cb3):     T = Zx (Gp H1 + Gn H3)
    F_rfin the input route, a voltage in series with the source: F = r_rfin T / (T0 Rs)

T is the corner's temperature for the circuit's own noise; the source's reference is T0 = 290 K.
Left out (each estimated under 0.002 of F): M1's gate resistor (cancelled with M1), Lb's losses,
the routes into vdd_cs and vdd_sf, the bias block's lines (filtered at each gate) and the sinks'
common ground route (common-mode at the outputs).

The device parameters come from one block deck at the macro's operating point: each device (with
the W, L and fingers of its block in blocks/) biased at the node voltages that the macro's
operating point gives, its drain shorted for AC through a 0 V source: gm = Re(i_d/v_g) from .ac,
and the short-circuit drain-noise density S(f) from .noise at 4, 5 and 6 GHz, fitted as
S(f) = S0 + S2 f^2 (the white channel noise and the part that rises with f); gamma = S(5 GHz) /
(4 k T gm). The resistors' values at the corner come from the same deck (1 V across each).

Nonlinearity (blunc.linearity): IIP3 at 6 GHz, 10 MHz spacing, and
    SFDR = 2/3 (IIP3 - (-174 dBm/Hz + NF + 10 log10(500 MHz))),  NF the model's at 5 GHz.

The bench prints nf_5g_model_db, nf_5g_sim_db (the macro's own .noise at 5 GHz, in the same run),
nf_5g_error_db = |model - sim|, iip3_dbm, sfdr_db, each term f_<name>, and the fitted parameters.
It exits 1, printing no figure, when any simulation or fit fails.
"""

from __future__ import annotations

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np
from scipy.constants import k as BOLTZMANN

from blunc import raw
from blunc.spice import Setup, SimulationError, run, setup_from_env

__all__ = ["ModelError", "Fitted", "noise_factor", "nf_db", "terms", "fit_white", "inductor_z",
           "measure", "main"]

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
    a = np.column_stack([np.ones_like(f), f ** 2])
    (s0, s2), *_ = np.linalg.lstsq(a, s, rcond=None)
    return float(s0), float(s2)


@dataclass
class Fitted:
    """What the block simulations give at one corner; every quantity at f (5 GHz)."""

    temp_k: float
    ts: complex  # v_od per volt of the source
    zx: complex
    zd1: complex
    zd3: complex
    zt3: complex
    zt2: complex  # v_od per current into d2
    zop: complex
    zon: complex
    gp: complex
    gn: complex
    h1: complex
    h3: complex
    a: complex  # -v(g1)/v(x)
    k2: complex  # v(g2)/v(x)
    gm: dict  # S, by device: m1 m2 m3 cas
    s: dict  # A^2/Hz short-circuit noise at f, by device: m1 m2 m3 cas bleed fp sp fn sn
    r: dict  # ohm at the corner: r1 r2 r3 rg2 rg3 rgf
    route: dict  # ohm: rfin gnd gnd_cs n1 n3 vdd_bst
    l: dict  # H: l0 l1 l3
    f: float = F0
    rs: float = RS

    def residual(self) -> complex:
        """e = Zx (Gp H1 + Gn H3) / (Gp Zd1) - 1: zero where M1's noise cancels."""
        return self.zx * (self.gp * self.h1 + self.gn * self.h3) / (self.gp * self.zd1) - 1


def terms(p: Fitted) -> dict[str, float]:
    """Each stage's term F_i = S_i |T_i|^2 / (4 k T0 Rs |T_s|^2)."""
    kt = 4 * BOLTZMANN * p.temp_k
    d = 4 * BOLTZMANN * T0 * p.rs * abs(p.ts) ** 2
    e = p.residual()
    t1 = p.gp * p.zd1 * e
    t_d1 = p.gp * p.zd1
    t_d3 = p.gn * p.zd3
    t_x = p.zx * (p.gp * p.h1 + p.gn * p.h3)
    yb1 = 1 / (p.r["r1"] + p.route["n1"] + inductor_z(p.l["l1"], p.f))
    yb3 = 1 / (p.r["r3"] + p.route["n3"] + inductor_z(p.l["l3"], p.f))
    y_l0 = 1 / inductor_z(p.l["l0"], p.f)
    s_gate = p.s["m2"] + kt / (p.r["r2"] + p.route["vdd_bst"]) + kt * p.route["gnd"] * p.gm["m2"] ** 2
    out = {
        "m1": p.s["m1"] * abs(t1) ** 2,
        "m1_gate": s_gate * abs(p.zt2) ** 2,
        "r1": kt * yb1.real * abs(t_d1) ** 2,
        "rg_followers": kt / p.r["rgf"] * (abs(t_d1) ** 2 + abs(t_d3) ** 2),
        "m3": (p.s["m3"] + kt * p.route["gnd_cs"] * p.gm["m3"] ** 2) * abs(p.gn * p.zt3) ** 2,
        "cascode": p.s["cas"] * abs(p.gn * (p.zd3 - p.zt3)) ** 2,
        "bleed": p.s["bleed"] * abs(p.gn * p.zt3) ** 2,
        "r3": kt * yb3.real * abs(t_d3) ** 2,
        "followers": (p.s["fp"] + p.s["sp"]) * abs(p.zop) ** 2 + (p.s["fn"] + p.s["sn"]) * abs(p.zon) ** 2,
        "x_loads": (kt * y_l0.real + kt / p.r["rg2"] + kt / p.r["rg3"]) * abs(t_x) ** 2,
    }
    out = {name: value / d for name, value in out.items()}
    out["rfin"] = p.route["rfin"] * p.temp_k / (T0 * p.rs)
    return out


# ---------------------------------------------------------------- the block simulations

# The macro's nets that the model reads, as the bench's decks name them (Xdut is blunc).
NET = {
    "x": "xdut.rfin_c", "d1": "xdut.xcore.d1", "g1": "xdut.xcore.g1", "d2": "xdut.d2",
    "g2": "xdut.xcore.g2", "g3": "xdut.xcore.g3", "s3": "xdut.xcore.s3", "d3": "xdut.xcore.d3",
    "vb_cas": "xdut.xcore.vb_cas", "gp": "xdut.xcore.gp", "gn": "xdut.xcore.gn", "outp": "outp",
    "outn": "outn", "sbp": "xdut.xcore.sbp", "sbn": "xdut.xcore.sbn", "gnd_c": "xdut.gnd_c",
    "gnd_cs_c": "xdut.gnd_cs_c", "vdd_sf_c": "xdut.vdd_sf_c", "vdd_cs_c": "xdut.vdd_cs_c",
}
# The bleed's inner nets: named by the extraction (flat) or by the schematic's hierarchy.
BLEED = {"bg": ("xdut.xcore.xcs_bg", "xdut.xcore.xcs.bg"), "bs": ("xdut.xcore.xcs_bs", "xdut.xcore.xcs.bs")}

# Probe currents (1 A at 5 GHz, one at a time) into these nets.
PROBES = {"x": NET["x"], "d1": NET["d1"], "d2": NET["d2"], "d3": NET["d3"], "s3": NET["s3"], "outp": "outp",
          "outn": "outn"}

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
             "rg2": ("blunc_boost.spice", "XRg2"), "rg3": ("blunc_cs.spice", "XRg3"), "rgf": ("blunc_sf.spice", "XRGP")}
ROUTES = {"rfin": "Rrfin", "gnd": "Rgnd", "gnd_cs": "Rgnd_cs", "n1": "Rn1", "n3": "Rn3", "vdd_bst": "Rvdd_bst"}
INDUCTORS = {"l0": "XL0", "l1": "XL1", "l3": "XL3"}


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
noise v(po,pn) vs lin 1 {f} {f}
let nf_in = inoise_spectrum
echo "inoise_5g = $&nf_in"
.endc
.end
"""


def _macro_deck(setup: Setup) -> str:
    probes = "\n".join(f"Ip_{name} 0 {net} dc 0 ac 0" for name, net in PROBES.items())
    runs = []
    for name in PROBES:
        runs += [f"alter @ip_{name}[acmag] = 1", f"ac lin 1 {F0} {F0}",
                 f"write {setup.folder}/ac_{name}.raw all", f"alter @ip_{name}[acmag] = 0"]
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
{gm_prints}
{noise_runs}
.endc
.end
"""


def _block_deck(setup: Setup, v: dict[str, float], bleed: dict[str, float]) -> tuple[str, list[str]]:
    """One deck with each device (and the bleed, and each resistor) at the macro's bias."""
    lines, op_prints, alters, gm_prints, noise_runs, wanted = [], [], [], [], [], []

    def node(net: str, tag: str) -> str:
        if net == "0":
            return "0"
        lines.append(f"V{tag}_{net} {tag}_{net} 0 dc {v[net]:.6g}")
        return f"{tag}_{net}"

    for name, (block, inst, d, g, s, b) in DEVICES.items():
        words = _instance(setup.root, block, inst)
        model = words[5]
        gnode = f"{name}_g"
        lines.append(f"V{name}_g {gnode} 0 dc {v[g]:.6g} ac 0")
        dnode = node(d, name)
        lines.append(f"V{name}_i {name}_di {dnode} 0")  # the drain's AC short, and its current
        lines.append(f"H{name} {name}_o 0 V{name}_i 1")
        lines.append(f"X{name} {name}_di {gnode} {node(s, name + 's')} {node(b, name + 'b')} {model} {_params(words)}")
        alters.append(f"alter @v{name}_g[acmag] = 1")
        gm_prints += [f"let gm_{name}_v = -real(i(v{name}_i))", f'echo "gm_{name} = $&gm_{name}_v"']
        wanted.append(f"gm_{name}")
    # The bleed: XBP with its source resistor XBRS from vdd_cs; gate at its filtered line.
    xbp, xbrs = _instance(setup.root, "blunc_cs.spice", "XBP"), _instance(setup.root, "blunc_cs.spice", "XBRS")
    lines += [f"Vbleed_g bleed_g 0 dc {bleed['bg']:.6g} ac 0", f"Vbleed_s3 bleed_s3 0 dc {v['s3']:.6g}",
              "Vbleed_i bleed_di bleed_s3 0", "Hbleed bleed_o 0 Vbleed_i 1",
              f"Vbleed_vdd bleed_vdd 0 dc {v['vdd_cs_c']:.6g}",
              f"Xbleed bleed_di bleed_g bleed_bs bleed_bs {xbp[5]} {_params(xbp)}",
              f"Xbleed_rs bleed_vdd bleed_bs 0 {xbrs[4]} {_params(xbrs)}"]
    for name, (block, inst) in RESISTORS.items():
        words = _instance(setup.root, block, inst)
        lines += [f"V{name} {name}_a 0 dc 1", f"X{name} {name}_a 0 0 {words[4]} {_params(words)}"]
        op_prints += [f"let r_{name}_v = -1 / i(v{name})", f'echo "r_{name} = $&r_{name}_v"']
        wanted.append(f"r_{name}")
    for name in list(DEVICES) + ["bleed"]:
        for index, f in enumerate(NOISE_POINTS):
            noise_runs += [f"noise v({name}_o) v{name}_g lin 1 {f} {f}", f"let s_{name}_{index}_v = onoise_spectrum",
                           f'echo "s_{name}_{index} = $&s_{name}_{index}_v"']
            wanted.append(f"s_{name}_{index}")
    deck = setup.head("blunc model: each device at the macro's bias, gm and drain noise", macro=False) + \
        "\n".join(lines) + "\n" + BLOCK_CONTROL.format(op_prints="\n".join(op_prints), ac_alters="\n".join(alters),
                                                         gm_prints="\n".join(gm_prints), f=F0,
                                                         noise_runs="\n".join(noise_runs))
    return deck, wanted


def measure(setup: Setup) -> tuple[dict[str, float], dict[str, float], Fitted]:
    """Run the block simulations; (the figures, the terms, the fitted parameters)."""
    from blunc.spice import values

    macro_log = run(setup, "model_macro", _macro_deck(setup), wanted=["inoise_5g"])
    inoise = values(macro_log)["inoise_5g"]
    op = _one(setup.folder, "op")
    v = {net: _voltage(op, name).real for net, name in NET.items()}
    bleed_nets = _bleed_nets(op)
    bleed = {key: _voltage(op, name).real for key, name in bleed_nets.items()}
    sig = _one(setup.folder, "ac_signal")
    vx = _voltage(sig, NET["x"])
    vod = _voltage(sig, "po") - _voltage(sig, "pn")
    vd1, vd3 = _voltage(sig, NET["d1"]), _voltage(sig, NET["d3"])
    probe = {name: _one(setup.folder, f"ac_{name}") for name in PROBES}

    block_deck, wanted = _block_deck(setup, v, bleed)
    block = values(run(setup, "model_blocks", block_deck, wanted=wanted))
    temp_k = _temp_k(setup)
    gm = {name: block[f"gm_{name}"] for name in DEVICES}
    s = {}
    for name in list(DEVICES) + ["bleed"]:
        dens = [block[f"s_{name}_{index}"] ** 2 for index in range(len(NOISE_POINTS))]
        s0, s2 = fit_white(NOISE_POINTS, dens)
        s[name] = s0 + s2 * F0 ** 2
    r = {name: block[f"r_{name}"] for name in RESISTORS}
    route, l = _macro_values(setup.root)

    p = Fitted(
        temp_k=temp_k, ts=vod, zx=_voltage(probe["x"], NET["x"]),
        zd1=_voltage(probe["d1"], NET["d1"]), zd3=_voltage(probe["d3"], NET["d3"]),
        zt3=_voltage(probe["s3"], NET["d3"]),
        zt2=_voltage(probe["d2"], "po") - _voltage(probe["d2"], "pn"),
        zop=_voltage(probe["outp"], "po"), zon=-_voltage(probe["outn"], "pn"),
        gp=_voltage(sig, "po") / vd1, gn=_voltage(sig, "pn") / vd3,
        h1=vd1 / vx, h3=-vd3 / vx, a=-_voltage(sig, NET["g1"]) / vx, k2=_voltage(sig, NET["g2"]) / vx,
        gm=gm, s=s, r=r, route=route, l=l)
    parts = terms(p)
    nf_model = nf_db(parts)
    nf_sim = 10 * math.log10(1 + inoise ** 2 / (4 * BOLTZMANN * T0 * RS))
    w = 2 * math.pi * F0
    figures = {
        "nf_5g_model_db": nf_model, "nf_5g_sim_db": nf_sim, "nf_5g_error_db": abs(nf_model - nf_sim),
        "residual_mag": abs(p.residual()), "residual_deg": math.degrees(np.angle(p.residual())),
        "h1_mag": abs(p.h1), "h3_mag": abs(p.h3), "a_mag": abs(p.a), "gp_mag": abs(p.gp), "gn_mag": abs(p.gn),
        "rx_ohm": (1 / p.zx).real ** -1, "cx_ff": 1e15 * (1 / p.zx).imag / w,
        "rd1_ohm": (1 / p.zd1).real ** -1, "cd1_ff": 1e15 * (1 / p.zd1).imag / w,
        "rd3_ohm": (1 / p.zd3).real ** -1, "cd3_ff": 1e15 * (1 / p.zd3).imag / w,
        "balance": abs(p.h3 / p.h1),
        "m1group_5g": parts["m1"] + parts["m1_gate"],
    }
    for name in DEVICES:
        figures[f"gm_{name}_ms"] = 1e3 * gm[name]
        figures[f"gamma_{name}"] = s[name] / (4 * BOLTZMANN * temp_k * gm[name])
    figures["s_bleed_pa2"] = s["bleed"] * 1e24
    for name, value in r.items():
        figures[f"{name}_ohm"] = value
    return figures, parts, p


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
