"""A figure at one frequency, and its worst over a band.

Frequencies match within a relative tolerance (REL = 1e-6), so a sweep point
written as 4.999999999e9 is the 5 GHz point. A band [f_lo, f_hi] holds every
point within that tolerance of it, and both of its edges must be points of the
sweep: a band whose edge was not simulated is refused, not silently narrowed.
The worst is the plain max or min of the values in the band, so it does not
depend on the order of the points; a value that is not finite is refused.
"""

from __future__ import annotations

import numpy as np

__all__ = ["BandError", "REL", "at", "band_mask", "worst"]

REL = 1e-6


class BandError(ValueError):
    """A frequency that the sweep does not hold, or a band with nothing to judge."""


def _arrays(f, y):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y)
    if f.shape != y.shape or f.ndim != 1:
        raise BandError(f"frequency and values differ in shape: {f.shape} and {y.shape}")
    return f, y


def _hz(f0: float) -> str:
    return f"{f0 / 1e9:g} GHz"


def at(f, y, f0: float, rel: float = REL):
    """The value at the sweep point f0 (within rel); refused when there is none."""
    f, y = _arrays(f, y)
    hits = np.flatnonzero(np.abs(f - f0) <= rel * abs(f0))
    if hits.size == 0:
        raise BandError(f"the sweep has no point at {_hz(f0)} (it runs {_hz(f.min())} to {_hz(f.max())})"
                        if f.size else "the sweep is empty")
    values = y[hits]
    if not np.all(values == values[0]):
        raise BandError(f"the sweep has {hits.size} points at {_hz(f0)} with different values")
    if not np.all(np.isfinite(values[0])):
        raise BandError(f"the value at {_hz(f0)} is not finite")
    return values[0]


def band_mask(f, f_lo: float, f_hi: float, rel: float = REL) -> np.ndarray:
    """The points of the band [f_lo, f_hi], whose edges must be points of the sweep."""
    f = np.asarray(f, dtype=float)
    if not f_lo <= f_hi:
        raise BandError(f"band {_hz(f_lo)} to {_hz(f_hi)} is empty")
    for edge in (f_lo, f_hi):
        if not np.any(np.abs(f - edge) <= rel * abs(edge)):
            raise BandError(f"the sweep has no point at the band edge {_hz(edge)}"
                            + (f" (it runs {_hz(f.min())} to {_hz(f.max())})" if f.size else ""))
    return (f >= f_lo * (1 - rel)) & (f <= f_hi * (1 + rel))


def worst(f, y, f_lo: float, f_hi: float, kind: str, rel: float = REL) -> float:
    """The max (kind='max') or min (kind='min') of y over the band [f_lo, f_hi]."""
    f, y = _arrays(f, y)
    if kind not in ("max", "min"):
        raise ValueError(f"kind is 'max' or 'min', not {kind!r}")
    values = np.asarray(y[band_mask(f, f_lo, f_hi, rel)], dtype=float)
    if not np.all(np.isfinite(values)):
        raise BandError(f"a value between {_hz(f_lo)} and {_hz(f_hi)} is not finite")
    return float(values.max() if kind == "max" else values.min())
