"""Nonlinearity of blunc: two-tone IIP3 at 6 GHz from each stage's cubic, and SFDR.

Each stage s is a transconductor about its bias,

    i_s = a1_s*v_s + a2_s*v_s^2 + a3_s*v_s^3,

fitted by least squares to a DC sweep of that block alone, its devices as blocks/*.spice draws
them and its terminals at the macro's operating point:

    cg    M1's drain current against its gate-source voltage, at its Vds;
    bst   M2's drain current against its gate (the boost, driving M1's gate through Lb, Cg1);
    cs    the cascode's drain current against M3's gate (M3, M3c and the bleed into s3);
    sfp,  each follower's current into its 50 ohm port against its gate, the sink below it
    sfn   and the port (50 ohm to the output's DC level) in the sweep.

Between the stages the macro is linear. An .ac of the whole macro (the netlist that sign-off
simulates) at f0 = 6 GHz gives, per unit source EMF e (the 50 ohm source of the input port):

    G    = v_out / e,           v_out = v(po) - v(pn), the differential output
    h_s  = v_s / e,             the stage's own input (vgs1 = v(g1) - v(x), v(g2), v(g3), v(gp), v(gn))

and, with a unit current in place of stage r's channel (drain to source: M1 d1 to x, M2 d2 to
ground, the cascode d3 to M3's source return), at f0, at the tones' spacing df = 10 MHz and at
2*f0:

    t_r     = v_out / i_r (f0),          how the output hears stage r's own current
    z_sr(f) = v_s / i_r (f),             how stage r's current moves stage s's input.

A follower's fitted current is already that of its port: t_sfp = +R_L, t_sfn = -R_L, and its
current moves no other stage's input (z_s,sf = 0).

Two tones of EMF amplitude E each, at f1 and f2 = f1 + df, leave in stage s, at 2*f1 - f2, the
current

    i3_s = E^3 * [ 3/4 * a3_s * |h_s|^2 * h_s
                   + a2_s * sum_r a2_r * ( h_s * |h_r|^2 * z_sr(df) + 1/2 * conj(h_s) * h_r^2 * z_sr(2*f0) ) ]

The first term is the stage's own cubic; the second, the second-order products of stage r (at
df and at 2*f0) mixed again by stage s's square law: among them the cascade of the boost into
M1's gate (s = cg, r = bst), which makes the boost gain A nonlinear. The output at 2*f1 - f2 is
sum_s t_s * i3_s = c * E^3; the fundamental is G * E. The two meet at the input intercept

    E_IP3^2 = |G| / |c|,      IIP3 = E_IP3^2 / (8 * Rs)  (the source's available power),

which at a match (v(x) = e/2) is |v(x)|^2 / (2 * Rs). A single stage of h = 1 and t = 1 gives
E_IP3 = sqrt(4/3 * |a1/a3|). Stage s's share of IM3 is |t_s * i3_s| / sum_k |t_k * i3_k|; the
coherence |c| / sum_k |t_k * i3_k| is 1 when every stage adds in phase and 0 when they cancel.
When c is exactly zero the intercept is at infinity: two_tone() says so with math.inf, and
measure(), which never reports an infinite figure, raises.

Spurious-free dynamic range over a noise bandwidth B, with the noise floor -174 dBm/Hz + NF:

    SFDR = 2/3 * (IIP3 - (-174 dBm/Hz + NF + 10*log10(B)))

The transistor-level check is benches/twotone.sp (`make twotone`), whose post step is
`python3 -m blunc.linearity twotone`: IIP3 = P_in + (P_fund - P_im3)/2 from the transient's DFT.

What the model leaves out: each fit is static and has one input. M1's current is fitted
against vgs alone (its body effect, as x moves, and its drain's swing are not in it), the
cascode's drain d3 and M2's drain are held, and a follower's fit holds its sink's gate and
sees 50 ohm where the port, at 6 GHz, also sees the output's capacitance. The follower block
alone, driven from 225 ohm in a two-tone transient, read an IIP3 0.4 dB under its static fit's
at 0.6 GHz and 0.8 dB under at 6 GHz; the followers carry most of the macro's IM3, so the model
reads high by about that much.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import dft, oplog, raw
from .spice import Setup, SimulationError, run, setup_from_env, values as _values

__all__ = ["Cubic", "Stage", "Intercept", "fit_cubic", "iip3_amplitude", "dbm", "im3_currents",
           "two_tone", "sfdr_db", "measure", "twotone_figures", "main"]

RS = 50.0  # ohm, the source
RL = 50.0  # ohm, each output port
F0 = 6e9  # Hz, where the model combines the paths
DF = 10e6  # Hz, the two tones' spacing
KT_DBM_HZ = -174.0  # dBm/Hz, the noise floor at 290 K
MIN_POINTS = 7  # a fit of fewer points can't check itself
FIT_DEGREE = 5  # the fit's degree; a1, a2, a3 are its first three Taylor coefficients
FIT_RESIDUAL = 1e-5  # largest rms residual of a fit, as a fraction of the current's span
SWEEP_POINTS = 61

# Stages: their order in the figures.
STAGES = ("cg", "bst", "cs", "sfp", "sfn")
# Stages whose channel current the .ac replaces by a unit source: (from, to) nodes of the macro.
INJECTED = {
    "cg": ("xdut.xcore.d1", "xdut.rfin_c"),
    "bst": ("xdut.d2", "0"),
    "cs": ("xdut.xcore.d3", "xdut.gnd_cs_c"),
}
# Each stage's input voltage in the macro. M2's source is on gnd, which ngspice makes node 0.
INPUTS = {
    "cg": "v(xdut.xcore.g1) - v(xdut.rfin_c)",
    "bst": "v(xdut.xcore.g2)",
    "cs": "v(xdut.xcore.g3) - v(xdut.gnd_cs_c)",
    "sfp": "v(xdut.xcore.gp)",
    "sfn": "v(xdut.xcore.gn)",
}
OUTPUT = "v(po) - v(pn)"
# The operating point: name -> node of the macro.
NODES = {
    "x": "xdut.rfin_c", "g1": "xdut.xcore.g1", "d1": "xdut.xcore.d1", "g2": "xdut.xcore.g2",
    "d2": "xdut.d2", "g3": "xdut.xcore.g3", "s3": "xdut.xcore.s3", "d3": "xdut.xcore.d3",
    "vb_cas": "xdut.xcore.vb_cas", "gnd_cs": "xdut.gnd_cs_c", "gp": "xdut.xcore.gp",
    "gn": "xdut.xcore.gn", "outp": "outp", "outn": "outn", "sbp": "xdut.xcore.sbp",
    "sbn": "xdut.xcore.sbn", "vdd_sf": "xdut.vdd_sf_c",
}
# Half-span of each stage's sweep about its bias, V: a degree-5 fit over it gives a3 within 1 %
# of fits over half and twice the span (the followers' gates swing about four times as far as
# the others' inputs, and their sweep reads noisier at 2 mV steps). The cancelling stage's is
# 50 mV: on the redrawn core at ff_cold 60 mV left the fit a residual of 3.9e-5 of the span,
# and 40 and 50 mV read IIP3 within 0.004 dB of each other (model bench, ff_cold, tt, ss_hot).
SPANS = {"cg": 0.06, "bst": 0.06, "cs": 0.05, "sfp": 0.15, "sfn": 0.15}
FREQS = {"f0": F0, "df": DF, "f2": 2 * F0}


# Fits and the intercept.

@dataclass(frozen=True)
class Cubic:
    """i - i(0) = a1*v + a2*v^2 + a3*v^3 about the bias (v = 0), and the fit's rms residual."""

    a0: float
    a1: float
    a2: float
    a3: float
    residual: float


def fit_cubic(v, i, degree: int = FIT_DEGREE, max_residual: float = FIT_RESIDUAL) -> Cubic:
    """Least-squares polynomial of i against v (the bias at v = 0); its terms to the cube.

    degree 3 fits the cubic itself; a higher degree keeps the curve's higher terms out of a3 over
    a wider sweep. Raises ValueError for fewer than max(MIN_POINTS, degree + 3) points, values
    not finite, a sweep that does not hold the bias inside it, or an rms residual above
    max_residual times the current's span.
    """
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if degree < 3:
        raise ValueError(f"a fit of degree {degree} has no cubic term")
    if v.ndim != 1 or v.shape != i.shape:
        raise ValueError(f"sweep and current differ in shape: {v.shape}, {i.shape}")
    needed = max(MIN_POINTS, degree + 3)
    if v.size < needed:
        raise ValueError(f"{v.size} points for a degree-{degree} fit: at least {needed} needed")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("the sweep holds a value that is not finite")
    if not (v.min() < 0 < v.max()):
        raise ValueError(f"the sweep {v.min():g} to {v.max():g} V does not hold the bias (0) inside it")
    if np.unique(v).size < needed:
        raise ValueError(f"{np.unique(v).size} distinct points for a degree-{degree} fit: at least {needed} needed")
    scale = float(np.max(np.abs(v)))
    x = v / scale  # well conditioned
    coeffs, *_ = np.linalg.lstsq(np.vander(x, degree + 1, increasing=True), i, rcond=None)
    rms = float(np.sqrt(np.mean((np.vander(x, degree + 1, increasing=True) @ coeffs - i) ** 2)))
    span = float(np.ptp(i))
    if span == 0 or rms > max_residual * span:
        raise ValueError(f"the degree-{degree} fit leaves {rms:.3g} A rms of a {span:.3g} A span: "
                         "the sweep is too wide or the curve is not smooth")
    a = coeffs / scale ** np.arange(degree + 1)
    return Cubic(float(a[0]), float(a[1]), float(a[2]), float(a[3]), rms)


def iip3_amplitude(a1: float, a3: float) -> float:
    """Input amplitude at which a3's two-tone IM3 meets a1's fundamental: sqrt(4/3*|a1/a3|).

    Either sign of a3 (compressive or expansive); math.inf for a3 = 0.
    """
    if not (math.isfinite(a1) and math.isfinite(a3)) or a1 == 0:
        raise ValueError(f"no intercept for a1 = {a1}, a3 = {a3}")
    if a3 == 0:
        return math.inf
    return math.sqrt(4.0 / 3.0 * abs(a1 / a3))


def dbm(emf_amplitude: float, rs: float = RS) -> float:
    """Available power of a source of this EMF amplitude behind rs, in dBm (inf stays inf)."""
    if emf_amplitude == math.inf:
        return math.inf
    if not emf_amplitude > 0:
        raise ValueError(f"EMF amplitude {emf_amplitude} is not positive")
    return 10.0 * math.log10(emf_amplitude ** 2 / (8.0 * rs) / 1e-3)


@dataclass(frozen=True)
class Stage:
    """One stage at f0: its fit, its input per unit EMF (h) and the output per unit of its current (t, ohm)."""

    name: str
    a1: float
    a2: float
    a3: float
    h: complex
    t: complex


@dataclass(frozen=True)
class Intercept:
    """The two-tone intercept and how each stage makes up the output's IM3."""

    iip3_dbm: float  # available source power a tone; math.inf when the IM3 terms cancel exactly
    emf: float  # the source's EMF amplitude at the intercept, V
    im3: dict  # stage -> its IM3 at the output per E^3 (complex, 1/V^2)
    own: dict  # stage -> the part of it from its own a3
    shares: dict  # stage -> |its IM3| / sum of all |IM3|
    coherence: float  # |sum of IM3| / sum of |IM3|


def im3_currents(stages, z=None, own_only: bool = False) -> dict:
    """Each stage's current at 2*f1 - f2 per E^3 (the equation of the module's docstring).

    z maps (s, r) to (z_sr(df), z_sr(2*f0)), ohm; a pair not in it is 0. own_only leaves out the
    second-order products.
    """
    z = z or {}
    found = {}
    for s in stages:
        i3 = 0.75 * s.a3 * abs(s.h) ** 2 * s.h
        if not own_only:
            for r in stages:
                z_df, z_2f = z.get((s.name, r.name), (0j, 0j))
                i3 += s.a2 * r.a2 * (s.h * abs(r.h) ** 2 * z_df + 0.5 * np.conj(s.h) * r.h ** 2 * z_2f)
        found[s.name] = complex(i3)
    return found


def two_tone(gain: complex, stages, z=None, rs: float = RS) -> Intercept:
    """IIP3 of the stages combined: E_IP3^2 = |G| / |sum_s t_s * i3_s|; see the module's docstring."""
    stages = list(stages)
    if not stages:
        raise ValueError("no stages")
    names = [s.name for s in stages]
    if len(set(names)) != len(names):
        raise ValueError(f"a stage is named twice: {names}")
    numbers = [gain] + [x for s in stages for x in (s.a1, s.a2, s.a3, s.h, s.t)]
    numbers += [x for pair in (z or {}).values() for x in pair]
    if not all(np.isfinite(complex(x)) for x in numbers):
        raise ValueError("a gain, coefficient or transfer is not finite")
    if gain == 0:
        raise ValueError("no fundamental at the output (G = 0)")
    i3 = im3_currents(stages, z)
    own = im3_currents(stages, z, own_only=True)
    out = {s.name: complex(s.t * i3[s.name]) for s in stages}
    total = sum(out.values())
    size = sum(abs(c) for c in out.values())
    shares = {name: (abs(c) / size if size > 0 else 0.0) for name, c in out.items()}
    coherence = abs(total) / size if size > 0 else 0.0
    if total == 0:
        emf = math.inf
    else:
        emf = math.sqrt(abs(gain) / abs(total))
    return Intercept(dbm(emf, rs), emf, out, {s.name: complex(s.t * own[s.name]) for s in stages}, shares,
                     coherence)


def sfdr_db(iip3_dbm: float, nf_db: float, bandwidth_hz: float = 500e6) -> float:
    """SFDR = 2/3*(IIP3 - (-174 dBm/Hz + NF + 10*log10(B))), dB."""
    if not bandwidth_hz > 0:
        raise ValueError(f"bandwidth {bandwidth_hz} Hz is not positive")
    if math.isnan(iip3_dbm) or not math.isfinite(nf_db):
        raise ValueError(f"IIP3 {iip3_dbm} dBm or NF {nf_db} dB is not a number")
    return 2.0 / 3.0 * (iip3_dbm - (KT_DBM_HZ + nf_db + 10.0 * math.log10(bandwidth_hz)))


# The block simulations.

def device(root: Path, block: str, name: str) -> str:
    """The model and parameters of device NAME as blocks/BLOCK.spice draws it: 'sg13_lv_nmos w=.. l=.. ng=..'."""
    path = Path(root) / "blocks" / f"{block}.spice"
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == name.lower():
            if len(fields) < 6:
                raise ValueError(f"{path}: {name} has too few fields: {line}")
            return " ".join(fields[5:])
    raise ValueError(f"{path}: no device {name}")


def _echo(name: str, expression: str) -> str:
    return f"let q_ = {expression}\necho \"{name} = $&q_\"\n"


def macro_deck(setup: Setup) -> str:
    """The operating point and the .ac runs of the macro, with the sign-off benches' fixture."""
    lines = [setup.head("blunc linearity: operating point and transfers of the macro"),
             f".include {setup.root / 'benches' / 'fixture.inc'}\n",
             "* The 50 ohm source of the input port and the 50 ohm output ports (as benches/noise.sp).\n"
             "Vs  src 0 dc 0 ac 1\nRs  src rfin 50\nRlp po 0 50\nRln pn 0 50\n",
             "* Unit currents in place of the stages' channels, off until their turn.\n"]
    lines += [f"I{name} {a} {b} dc 0 ac 0\n" for name, (a, b) in INJECTED.items()]
    lines.append(".control\nop\n")
    lines += [_echo(f"op_{name}", f"v({node})") for name, node in NODES.items()]
    probes = dict(INPUTS, out=OUTPUT)

    def analysis(tag: str, freq: float, names) -> list[str]:
        text = [f"ac lin 1 {freq:.6g} {freq:.6g}\n"]
        for probe in names:
            text.append(_echo(f"{tag}_{probe}_re", f"real({probes[probe]})"))
            text.append(_echo(f"{tag}_{probe}_im", f"imag({probes[probe]})"))
        return text

    probes["x"] = "v(xdut.rfin_c)"
    lines += analysis("src_f0", F0, list(probes))
    lines.append("alter @vs[acmag] = 0\n")
    for name in INJECTED:
        lines.append(f"alter @i{name}[acmag] = 1\n")
        for tag, freq in FREQS.items():
            wanted = list(INPUTS) + (["out"] if tag == "f0" else [])
            lines += analysis(f"{name}_{tag}", freq, wanted)
        lines.append(f"alter @i{name}[acmag] = 0\n")
    lines.append(".endc\n.end\n")
    return "".join(lines)


def macro_figures() -> list[str]:
    """Every name that macro_deck's log prints: the operating point, then each transfer's parts."""
    names = [f"op_{name}" for name in NODES]
    names += [f"src_f0_{probe}_{part}" for probe in list(INPUTS) + ["out", "x"] for part in ("re", "im")]
    names += [f"{r}_{tag}_{probe}_{part}" for r in INJECTED for tag in FREQS
              for probe in list(INPUTS) + (["out"] if tag == "f0" else []) for part in ("re", "im")]
    return names


def _complex(found: dict, name: str) -> complex:
    return complex(found[f"{name}_re"], found[f"{name}_im"])


def block_deck(setup: Setup, stage: str, op: dict) -> tuple[str, float]:
    """A DC sweep of one stage's devices at the macro's operating point; returns the deck and its bias."""
    root = setup.root
    head = setup.head(f"blunc linearity: DC sweep of stage {stage}", macro=False)
    if stage == "cg":
        bias = op["g1"]
        body = (f"* M1 of blocks/blunc_cg.spice: drain, source and body held, gate swept.\n"
                f"XM1 d g s 0 {device(root, 'blunc_cg', 'XM1')}\n"
                f"Vd d 0 {op['d1']:.9g}\nVs s 0 {op['x']:.9g}\nVg g 0 {bias:.9g}\n")
        current = "-i(Vd)"
    elif stage == "bst":
        bias = op["g2"]
        body = (f"* M2 of blocks/blunc_boost.spice: drain held, gate swept.\n"
                f"XM2 d g 0 0 {device(root, 'blunc_boost', 'XM2')}\n"
                f"Vd d 0 {op['d2']:.9g}\nVg g 0 {bias:.9g}\n")
        current = "-i(Vd)"
    elif stage == "cs":
        bias = op["g3"]
        m3, m3c = device(root, "blunc_cs", "XM3"), device(root, "blunc_cs", "XM3c")
        body = (f"* M3 and its cascode of blocks/blunc_cs.spice: d3, vb_cas and M3's source return held,\n"
                f"* M3's gate swept. The bleed into s3 is the current that holds s3 at the macro's level\n"
                f"* in a copy at the bias (XM3a, XM3ca, s3a held by Vs3a); Fb feeds it, constant, into s3.\n"
                f"XM3 s3 g ret 0 {m3}\nXM3c d vbc s3 0 {m3c}\n"
                f"XM3a s3a ga ret 0 {m3}\nXM3ca da vbc s3a 0 {m3c}\n"
                f"Vd d 0 {op['d3']:.9g}\nVda da 0 {op['d3']:.9g}\nVbc vbc 0 {op['vb_cas']:.9g}\n"
                f"Vret ret 0 {op['gnd_cs']:.9g}\nVs3a s3a 0 {op['s3']:.9g}\nVga ga 0 {bias:.9g}\n"
                f"Vg g 0 {bias:.9g}\nFb 0 s3 Vs3a -1\n")
        current = "-i(Vd)"
    elif stage in ("sfp", "sfn"):
        side = stage[-1]
        out, gate, sink = f"out{side}", f"g{side}", f"sb{side}"
        bias = op[gate]
        body = (f"* Follower and sink of blocks/blunc_sf.spice: drain on vdd_sf, sink gate held, the\n"
                f"* 50 ohm port to the output's DC level, gate swept.\n"
                f"XMF vdd g o 0 {device(root, 'blunc_sf', 'XMF' + side.upper())}\n"
                f"XMS o sb 0 0 {device(root, 'blunc_sf', 'XMS' + side.upper())}\n"
                f"Vdd vdd 0 {op['vdd_sf']:.9g}\nVsb sb 0 {op[sink]:.9g}\n"
                f"RL o ol {RL:g}\nVol ol 0 {op[out]:.9g}\nVg g 0 {bias:.9g}\n")
        current = "i(Vol)"
        supply = "-i(Vdd)"
    else:
        raise ValueError(f"no stage {stage}")
    if stage not in ("sfp", "sfn"):
        supply = current
    span = SPANS[stage]
    step = 2 * span / (SWEEP_POINTS - 1)
    control = (f"* A sweep's third derivative wants the Newton iteration tighter than the benches' reltol:\n"
               f"* at 1e-4 a step of M3's current jumped by 0.7 uA, a3 by a factor of 4.\n"
               f".option reltol=1e-6\n"
               f".control\nop\n" + _echo("i_bias_ma", f"1000 * ({supply})")
               + (_echo("bleed_ma", "-1000 * i(Vs3a)") if stage == "cs" else "")
               + f"dc Vg {bias - span:.9g} {bias + span + step / 2:.9g} {step:.9g}\n"
               f"let i_stage = {current}\n"
               f"write lin_{stage}.raw i_stage\n"
               f"let n_ = length(i_stage)\necho \"points = $&n_\"\n.endc\n.end\n")
    return head + body + control, bias


def _sweep(folder: Path, stage: str, bias: float) -> tuple[np.ndarray, np.ndarray]:
    plot = raw.read_plot(Path(folder) / f"lin_{stage}.raw", "i(i_stage)")
    v = np.asarray(plot.scale, dtype=float) - bias
    i = np.asarray(plot["i(i_stage)"], dtype=float)
    if v.size != SWEEP_POINTS:
        raise SimulationError(f"{folder}/lin_{stage}.raw holds {v.size} points of the {SWEEP_POINTS} swept")
    return v, i


def measure(setup: Setup) -> dict[str, float]:
    """The model's IIP3 at 6 GHz on the netlist that signoff simulates (see the module's docstring).

    Runs, in setup.folder: the macro's operating point and .ac transfers (lin_macro.sp), then one
    DC sweep a stage (lin_cg.sp ...). Returns iip3_dbm, iip3_own_dbm (each stage's own a3 alone,
    without the second-order products), gain_6g_db (transducer gain into the 100 ohm port pair),
    each stage's a1_*, a2_*, a3_* (A/V^n), i0_*_ma (its current at the bias) and im3_share_*,
    and im3_coherence. Raises SimulationError or ValueError when anything fails.
    """
    found = _values(run(setup, "lin_macro", macro_deck(setup), wanted=macro_figures()))
    op = {name: found[f"op_{name}"] for name in NODES}
    gain = _complex(found, "src_f0_out")
    figures: dict[str, float] = {}
    stages = []
    for name in STAGES:
        deck, bias = block_deck(setup, name, op)
        (Path(setup.folder) / f"lin_{name}.raw").unlink(missing_ok=True)
        log = _values(run(setup, f"lin_{name}", deck, wanted=["points", "i_bias_ma"]))
        v, i = _sweep(setup.folder, name, bias)
        fit = fit_cubic(v, i)
        if name in INJECTED:
            t = _complex(found, f"{name}_f0_out")
        else:
            t = complex(RL if name == "sfp" else -RL)
        stages.append(Stage(name, fit.a1, fit.a2, fit.a3, _complex(found, f"src_f0_{name}"), t))
        figures[f"a1_{name}"] = fit.a1
        figures[f"a2_{name}"] = fit.a2
        figures[f"a3_{name}"] = fit.a3
        figures[f"i0_{name}_ma"] = log["i_bias_ma"]
    z = {(s, r): (_complex(found, f"{r}_df_{s}"), _complex(found, f"{r}_f2_{s}"))
         for r in INJECTED for s in INPUTS}
    both = two_tone(gain, stages, z)
    own = two_tone(gain, stages)
    if not (math.isfinite(both.iip3_dbm) and math.isfinite(own.iip3_dbm)):
        raise ValueError("the stages' third-order terms cancel exactly: no intercept to report")
    result = {"iip3_dbm": both.iip3_dbm, "iip3_own_dbm": own.iip3_dbm,
              "gain_6g_db": 10 * math.log10(2 * abs(gain) ** 2 * RS / RL),
              "vx_per_emf": abs(_complex(found, "src_f0_x"))}
    result.update(figures)
    result.update({f"im3_share_{name}": share for name, share in both.shares.items()})
    result["im3_coherence"] = both.coherence
    bad = [name for name, value in result.items() if not math.isfinite(value)]
    if bad:
        raise ValueError(f"not finite: {', '.join(bad)}")
    return result


# The transistor-level check: benches/twotone.sp.

def twotone_figures(folder, f1: float = F0, df: float = DF, pin_dbm: float = -30.0,
                    settle: float = 20e-9, r_diff: float = dft.R_DIFF) -> list[tuple[str, float]]:
    """Tones, IM3 and the extrapolated IIP3 from twotone.raw (time, v(po), v(pn)).

    Each tone's phasor is the DFT of v(po) - v(pn) over whole periods from settle to the run's end
    (blunc.dft.tone); the run's length after settle is a whole number of beat periods 1/df, so
    that f1, f2, 2*f1 - f2 and 2*f2 - f1 each fall on a bin. Powers into r_diff, dBm. On each side
    IIP3 = P_in + (P_fund - P_im3)/2 (P_in the available power of a tone); iip3_tran_dbm is the
    lower side.
    """
    folder = Path(folder)
    oplog.check_file(folder / "run.log")
    plot = raw.read_plot(folder / "twotone.raw", "time", "v(po)", "v(pn)")
    t = np.asarray(plot["time"], dtype=float)
    vd = np.asarray(plot["v(po)"], dtype=float) - np.asarray(plot["v(pn)"], dtype=float)
    beats = (t[-1] - settle) * df
    if round(beats) < 1 or abs(beats - round(beats)) > 1e-6:
        raise ValueError(f"the run after {settle:g} s holds {beats:.6g} beat periods of {df:g} Hz: "
                         "not a whole number, so the tones would not fall on DFT bins")
    f2 = f1 + df
    tones = {"f1": f1, "f2": f2, "im3_low": 2 * f1 - f2, "im3_high": 2 * f2 - f1}
    power = {}
    for name, f in tones.items():
        v = abs(dft.tone(t, vd, f, settle))
        if not v > 0:
            raise ValueError(f"no output at {f:g} Hz")
        power[name] = 10 * math.log10(v ** 2 / (2 * r_diff) / 1e-3)
    low = pin_dbm + (power["f1"] - power["im3_low"]) / 2
    high = pin_dbm + (power["f2"] - power["im3_high"]) / 2
    return [("p_f1_dbm", power["f1"]), ("p_f2_dbm", power["f2"]),
            ("p_im3_low_dbm", power["im3_low"]), ("p_im3_high_dbm", power["im3_high"]),
            ("gain_tran_db", power["f1"] - pin_dbm),
            ("iip3_tran_low_dbm", low), ("iip3_tran_high_dbm", high),
            ("iip3_tran_dbm", min(low, high))]


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m blunc.linearity",
        description="Without a command: the model's IIP3 under a signoff command bench (measure()). "
                    "twotone: the figures of benches/twotone.sp's run.")
    sub = parser.add_subparsers(dest="what")
    two = sub.add_parser("twotone", help="tones, IM3 and IIP3 from twotone.raw")
    two.add_argument("--dir", default=None, help="the run's folder (default: $SIGNOFF_DIR)")
    two.add_argument("--pin-dbm", type=float, default=-30.0, help="available power of each tone, dBm (-30)")
    two.add_argument("--settle", type=float, default=20e-9, help="start of the DFT, s (20e-9)")
    args = parser.parse_args(argv)
    try:
        if args.what == "twotone":
            folder = args.dir or os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise ValueError("no folder: set SIGNOFF_DIR or give --dir")
            found = twotone_figures(folder, pin_dbm=args.pin_dbm, settle=args.settle)
        else:
            found = list(measure(setup_from_env()).items())
    except (SimulationError, ValueError, OSError) as error:
        print(f"blunc.linearity: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        if not math.isfinite(value):
            print(f"blunc.linearity: {name} is {value}", file=sys.stderr)
            return 1
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
