"""Gain at one tone from a transient, and its distance from small-signal Sds21.

The differential output vd = v(outp) - v(outn) is resampled uniformly (linear
interpolation between ngspice's time points) over the whole number of periods
of the tone f0 that fit between the settling time and the end of the run, and
its DFT at f0 gives the output's peak phasor:

    V = 2/(N*M) * sum_n vd(t_n) * exp(-j*2*pi*n/M),  t_n = t_settle + n/(M*f0),

N periods of M samples each. Then

    P_out  = |V|^2 / (2 * R_diff),         R_diff = 100 ohm (two 50 ohm ports)
    P_av   = 10^((P_av_dBm - 30) / 10) W,  the source's available power
    gain   = 10 log10(P_out / P_av) dB
    gain_error_db = |gain - Sds21 in dB|

Linear interpolation lowers a tone's amplitude by about (w*h)^2/12 for a time
step h: the deck keeps its maximum step at or below one hundredth of a period
(0.003 dB).
"""

from __future__ import annotations

import numpy as np

__all__ = ["DftError", "R_DIFF", "tone", "gain_db", "gain_error_db"]

R_DIFF = 100.0  # ohm, the differential load of two 50 ohm ports
SAMPLES_PER_PERIOD = 256


class DftError(ValueError):
    """A transient too short, unordered or not finite for the DFT asked for."""


def _clean(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1 or t.size < 2:
        raise DftError(f"time and signal differ in shape or are too short: {t.shape}, {v.shape}")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise DftError("the transient holds a value that is not finite")
    step = np.diff(t)
    if np.any(step < 0):
        raise DftError("the transient's time runs backwards")
    keep = np.concatenate(([True], step > 0))  # a repeated time point: keep the first
    return t[keep], v[keep]


def tone(t, v, f0: float, t_settle: float, samples_per_period: int = SAMPLES_PER_PERIOD) -> complex:
    """The peak phasor of v at f0, over whole periods from t_settle to the run's end."""
    t, v = _clean(t, v)
    if f0 <= 0:
        raise DftError(f"tone frequency {f0} Hz is not positive")
    if t_settle < t[0]:
        raise DftError(f"settling time {t_settle:g} s is before the run starts ({t[0]:g} s)")
    periods = int(np.floor((t[-1] - t_settle) * f0 * (1 + 1e-9) + 1e-9))
    if periods < 1:
        raise DftError(f"the run ends at {t[-1]:g} s: less than one period of {f0:g} Hz after {t_settle:g} s")
    m = samples_per_period
    n = np.arange(periods * m)
    samples = np.interp(t_settle + n / (m * f0), t, v)
    return complex(2.0 / (periods * m) * np.sum(samples * np.exp(-2j * np.pi * n / m)))


def gain_db(t, vd, f0: float, pav_dbm: float, t_settle: float, r_diff: float = R_DIFF) -> float:
    """Transient gain: output power at f0 into r_diff over the source's available power, dB."""
    v = tone(t, vd, f0, t_settle)
    p_out = abs(v) ** 2 / (2.0 * r_diff)
    if p_out <= 0:
        raise DftError(f"no output at {f0:g} Hz")
    p_av = 10.0 ** ((pav_dbm - 30.0) / 10.0)
    return float(10.0 * np.log10(p_out / p_av))


def gain_error_db(gain_tran_db: float, sds21_db: float) -> float:
    """|transient gain - small-signal Sds21|, dB."""
    return abs(gain_tran_db - sds21_db)
