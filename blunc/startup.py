"""The startup bench's figures: start-up from a supply ramp, and the bias lines' step response.

The deck (benches/startup.sp) ramps every supply pin and the reference current together from 0
to their final values, then steps the reference up by 10 %, and writes startup.raw: a transient
with time, the currents i(vcg), i(vbst), i(vcs), i(vsf) (each supply pin's 0 V source, written
'Vxx vdd pin 0' so that current into the macro reads positive), i(vref) (the reference) and the
gate lines vb_cg, vb_bst, vb_cs, vb_cas, vb_sf.

    <stage>_ratio_err_pct   100 * (i_stage / (ratio * i_ref) - 1), each averaged over the
                            --window ending --settle-at after --ramp-start
    ratio_err_max_pct       the largest |<stage>_ratio_err_pct|
    <line>_step_mv          the line's new final value (its average over the last --final of
                            the run) minus its value before the step (its average over the
                            --window ending at --step-at)
    <line>_overshoot_pct    100 * the line's largest excursion past its new final value, in the
                            step's direction, from --step-at to the end, over |step|
    bias_overshoot_pct      the largest <line>_overshoot_pct

Anything missing or out of place fails with StartupError (a ValueError): a vector, a window
outside the run or overlapping the step, a line that does not move with the reference.
"""

from __future__ import annotations

import argparse
from pathlib import Path

import numpy as np

from . import ratios, raw

# figure name: the 0 V source whose current it is
STAGES = {"cg": "vcg", "boost": "vbst", "cs": "vcs", "sf": "vsf"}
LINES = ("vb_cg", "vb_bst", "vb_cs", "vb_cas", "vb_sf")
LEAST_STEP_V = 1e-4  # a line that moves less than this with a 10 % step is not following the reference

_trapezoid = getattr(np, "trapezoid", None) or np.trapz  # numpy 2 renamed it


class StartupError(ValueError):
    """A startup run whose raw file does not give its figures."""


def _ratios_arg(text: str) -> dict[str, float]:
    try:
        return ratios.parse(text, list(STAGES), every=True)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def add_arguments(parser: argparse.ArgumentParser) -> None:
    parser.add_argument("--ratios", type=_ratios_arg, default=None,
                        help="stage currents over i_ref, every stage: cg=R,boost=R,cs=R,sf=R")
    parser.add_argument("--ramp-start", type=float, default=0.0, help="start of the supply ramp, s (0)")
    parser.add_argument("--settle-at", type=float, default=20e-6,
                        help="end of the current window, after the ramp starts, s (20e-6)")
    parser.add_argument("--window", type=float, default=0.2e-6, help="averaging window, s (0.2e-6)")
    parser.add_argument("--step-at", type=float, default=20e-6, help="time of the reference step, s (20e-6)")
    parser.add_argument("--final", type=float, default=1e-6,
                        help="the end of the run that gives each line's new final value, s (1e-6)")


def average(t: np.ndarray, y: np.ndarray, start: float, end: float) -> float:
    """Time average of y from start to end, both inside the run, on trapezoids."""
    if not (t[0] <= start < end <= t[-1]):
        raise StartupError(f"window {start:g} s to {end:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    grid = np.concatenate(([start], t[(t > start) & (t < end)], [end]))
    return float(_trapezoid(np.interp(grid, t, y), grid) / (end - start))


def overshoot(t: np.ndarray, y: np.ndarray, step_at: float, before: float, final: float) -> tuple[float, float]:
    """(step in V, overshoot in % of it): the new final value is y's average over the last
    `final` seconds, the old one its average over the `before` seconds ending at step_at."""
    if t[-1] - final <= step_at:
        raise StartupError(f"the final window ({final:g} s at the end) starts before the step at {step_at:g} s")
    old = average(t, y, step_at - before, step_at)
    new = average(t, y, t[-1] - final, t[-1])
    step = new - old
    if abs(step) < LEAST_STEP_V:
        raise StartupError(f"the line moved {step * 1e3:.4g} mV with the step: no step to measure")
    after = t >= step_at
    excursion = float(np.max(np.sign(step) * (y[after] - new)))
    return step, 100.0 * max(excursion, 0.0) / abs(step)


def _vector(plot: raw.Plot, name: str) -> np.ndarray:
    y = np.asarray(plot[name])
    if np.iscomplexobj(y) or not np.all(np.isfinite(y)):
        raise StartupError(f"{plot.source}: {name} is complex or not finite")
    return y.astype(float)


def bench(folder: Path, args) -> list[tuple[str, float]]:
    names = [f"i({source})" for source in STAGES.values()] + ["i(vref)", *LINES]
    plot = raw.read_plot(Path(folder) / "startup.raw", "time", *names)
    t = _vector(plot, "time")
    if t.size < 2 or np.any(np.diff(t) <= 0):
        raise StartupError(f"{plot.source}: time is not an increasing run of points")
    if not args.window > 0 or not args.final > 0:
        raise StartupError("--window and --final must be positive")
    if args.ratios is None:
        raise StartupError("--ratios is needed: the stage currents over i_ref, as the power bench's")
    end = args.ramp_start + args.settle_at
    if end > args.step_at:
        raise StartupError(f"the current window ends at {end:g} s, after the step at {args.step_at:g} s")
    iref = average(t, _vector(plot, "i(vref)"), end - args.window, end)
    if not iref > 0:
        raise StartupError(f"i(vref) averages {iref:g} A: no reference current")
    errors = {stage: 100.0 * (average(t, _vector(plot, f"i({source})"), end - args.window, end)
                              / (args.ratios[stage] * iref) - 1.0)
              for stage, source in STAGES.items()}
    lines = {line: overshoot(t, _vector(plot, line), args.step_at, args.window, args.final) for line in LINES}
    figures = [("ratio_err_max_pct", max(abs(e) for e in errors.values())),
               ("bias_overshoot_pct", max(pct for _, pct in lines.values()))]
    figures += [(f"{stage}_ratio_err_pct", errors[stage]) for stage in STAGES]
    for line, (step, pct) in lines.items():
        figures += [(f"{line}_step_mv", step * 1e3), (f"{line}_overshoot_pct", pct)]
    return figures
