"""Noise figure from an ngspice .noise analysis.

The deck drives the circuit from a voltage source in series with a noiseless
50 ohm resistor (``R... noisy=0``) into noiseless loads, and asks for the noise
of the output against that source (``noise v(outp,outn) Vsrc ...``). ngspice
then gives, in its plot noise1 (written as 'Noise Spectral Density Curves'):

    onoise_spectrum   output noise density, V/sqrt(Hz): the circuit's own devices only
    inoise_spectrum   onoise_spectrum / |H|, H the gain from the source's open voltage

so inoise^2 = N_added / |H|^2 of the specification, and

    F  = 1 + inoise^2 / (4 k T0 Rs),  T0 = 290 K, Rs = 50 ohm
    NF = 10 log10(F)

k is Boltzmann's constant (scipy.constants.k).
"""

from __future__ import annotations

import numpy as np
from scipy.constants import k as BOLTZMANN

from .raw import Plot

__all__ = ["NoiseError", "T0", "RS", "noise_factor", "nf_db", "nf_from_plot"]

T0 = 290.0  # K, the standard noise temperature
RS = 50.0  # ohm, the source resistance


class NoiseError(ValueError):
    """Noise densities that are missing, negative or not finite."""


def noise_factor(inoise, rs: float = RS, t0: float = T0) -> np.ndarray:
    """F = 1 + inoise^2 / (4 k T0 Rs), inoise in V/sqrt(Hz) at the source's open voltage."""
    inoise = np.asarray(inoise, dtype=float)
    return 1.0 + inoise ** 2 / (4.0 * BOLTZMANN * t0 * rs)


def nf_db(inoise, rs: float = RS, t0: float = T0) -> np.ndarray:
    """NF = 10 log10(F), dB."""
    return 10.0 * np.log10(noise_factor(inoise, rs, t0))


def nf_from_plot(plot: Plot, rs: float = RS, t0: float = T0) -> tuple[np.ndarray, np.ndarray]:
    """(f in Hz, NF in dB) from ngspice's noise1 plot."""
    f = np.asarray(np.real(plot["frequency"]), dtype=float)
    inoise = plot["inoise_spectrum"]
    if np.iscomplexobj(inoise):
        raise NoiseError(f"{plot.source}: inoise_spectrum is complex; expected ngspice's real density")
    if not (np.all(np.isfinite(inoise)) and np.all(np.isfinite(f))):
        raise NoiseError(f"{plot.source}: inoise_spectrum holds a value that is not finite")
    if np.any(inoise < 0):
        raise NoiseError(f"{plot.source}: inoise_spectrum is negative somewhere (a device with negative noise)")
    return f, nf_db(inoise, rs, t0)
