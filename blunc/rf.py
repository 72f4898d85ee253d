"""S-parameters from an ngspice .sp plot, the single-ended-to-differential
mixed-mode two-port, Rollett's mu, and the output's gain and phase imbalance.

Ports as the specification defines them: port 1 is the 50 ohm input, ports 2
and 3 are outp and outn (50 ohm each, so the differential reference is 100 ohm).
The mixed-mode two-port has the single-ended input as its port 1 and the
differential output as its port 2:

    Sss11 = S11
    Sds21 = (S21 - S31) / sqrt(2)
    Sdd22 = (S22 - S23 - S32 + S33) / 2
    Ssd12 = (S12 - S13) / sqrt(2)

scikit-rf's Network.se2gmm gives these four terms for a 3-port whose pair is
ports 1 and 2 and whose single-ended port is port 3, with 2*z0 as the
differential reference; mixed_mode renumbers the ports to that order and takes
them from it (tests/test_rf.py checks it against the four equations above).

mu (Edwards and Sinsky's geometric test; above 1 is unconditionally stable):

    mu = (1 - |S11|^2) / (|S22 - D * conj(S11)| + |S12 * S21|),  D = S11*S22 - S12*S21

applied to the mixed-mode two-port (S11 = Sss11, S12 = Ssd12, S21 = Sds21,
S22 = Sdd22).

Gain imbalance = 20 log10(|S21| / |S31|); phase imbalance = phase(S21) - phase(S31)
- 180 degrees, wrapped to (-180, 180]: an outp that leads the inverted outn
reads positive.
"""

from __future__ import annotations

import re
import warnings
from dataclasses import dataclass

import numpy as np
import skrf

from .raw import Plot

__all__ = ["RfError", "Z0", "sparams", "MixedMode", "mixed_mode", "mu", "db",
           "gain_imbalance_db", "phase_imbalance_deg", "wrap_deg"]

Z0 = 50.0  # each single-ended port's reference, ohm


class RfError(ValueError):
    """S-parameters that are missing, of the wrong size, or not finite."""


def sparams(plot: Plot, ports: int | None = None) -> tuple[np.ndarray, np.ndarray]:
    """(f in Hz, S[k, i, j]) from a .sp plot holding frequency and s_1_1 ... s_n_n.

    S[k, i-1, j-1] is ngspice's s_i_j at f[k]. With ports given, the plot must
    have exactly that many ports.
    """
    indices = [tuple(map(int, match.groups())) for name in plot.variables
               if (match := re.fullmatch(r"s_(\d+)_(\d+)", name))]
    if not indices:
        raise RfError(f"{plot.source}: plot '{plot.name}' holds no S-parameters (s_1_1 ...)")
    n = max(max(pair) for pair in indices)
    if ports is not None and n != ports:
        raise RfError(f"{plot.source}: plot '{plot.name}' has {n} ports, expected {ports}")
    f = plot["frequency"]
    if np.iscomplexobj(f):
        if np.any(f.imag != 0):
            raise RfError(f"{plot.source}: frequency has an imaginary part")
        f = f.real
    f = np.asarray(f, dtype=float)
    s = np.empty((len(f), n, n), dtype=complex)
    for i in range(1, n + 1):
        for j in range(1, n + 1):
            s[:, i - 1, j - 1] = plot[f"s_{i}_{j}"]  # RawFileError names a missing one
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(s))):
        raise RfError(f"{plot.source}: plot '{plot.name}' holds a value that is not finite")
    if np.any(f <= 0):
        raise RfError(f"{plot.source}: plot '{plot.name}' has a frequency at or below 0")
    return f, s


@dataclass(frozen=True)
class MixedMode:
    """The single-ended-to-differential two-port, one array per term."""

    sss11: np.ndarray
    ssd12: np.ndarray
    sds21: np.ndarray
    sdd22: np.ndarray


def mixed_mode(f: np.ndarray, s: np.ndarray, z0: float = Z0) -> MixedMode:
    """The mixed-mode two-port of a 3-port: port 1 single-ended, ports 2 and 3 a pair."""
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (3, 3):
        raise RfError(f"mixed_mode needs a 3-port, S of shape (points, 3, 3), not {s.shape}")
    with warnings.catch_warnings():
        # The conversion is point by point: the order of the frequencies does not matter.
        warnings.simplefilter("ignore", skrf.frequency.InvalidFrequencyWarning)
        network = skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(f, dtype=float), unit="Hz"),
                               s=s.copy(), z0=z0)
        network.renumber([0, 1, 2], [2, 0, 1])  # input -> 3, outp -> 1, outn -> 2
        network.se2gmm(p=1)  # ports now: differential, common, single-ended input
    m = network.s
    return MixedMode(sss11=m[:, 2, 2], ssd12=m[:, 2, 0], sds21=m[:, 0, 2], sdd22=m[:, 0, 0])


def mu(s11, s12, s21, s22) -> np.ndarray:
    """Rollett-Edwards-Sinsky mu of a two-port; above 1 is unconditionally stable."""
    s11, s12, s21, s22 = (np.asarray(x, dtype=complex) for x in (s11, s12, s21, s22))
    d = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - d * np.conj(s11)) + np.abs(s12 * s21))


def mu_mixed(m: MixedMode) -> np.ndarray:
    """mu of the mixed-mode two-port."""
    return mu(m.sss11, m.ssd12, m.sds21, m.sdd22)


def db(x) -> np.ndarray:
    """20 log10 |x|."""
    return 20 * np.log10(np.abs(x))


def wrap_deg(angle) -> np.ndarray:
    """An angle in degrees, wrapped to (-180, 180]."""
    wrapped = np.mod(np.asarray(angle, dtype=float) + 180.0, 360.0) - 180.0
    return np.where(wrapped == -180.0, 180.0, wrapped)


def gain_imbalance_db(s: np.ndarray) -> np.ndarray:
    """20 log10(|S21| / |S31|) of a 3-port."""
    return db(s[:, 1, 0]) - db(s[:, 2, 0])


def phase_imbalance_deg(s: np.ndarray) -> np.ndarray:
    """phase(S21) - phase(S31) - 180 degrees, wrapped to (-180, 180]."""
    return wrap_deg(np.degrees(np.angle(s[:, 1, 0]) - np.angle(s[:, 2, 0])) - 180.0)
