"""Sign-off figures from the raw files that a bench's deck wrote.

    python3 -m blunc.post BENCH [--dir DIR] [--log FILE] [--strict-op] [bench options]

DIR is $SIGNOFF_DIR unless given. The log check (blunc.oplog) comes first; then each bench's
figures are printed as 'name = value'. Anything missing or wrong prints a reason on stderr, no
figure, and exits 1 (2 for a bad command line). Each bench function says what its deck writes.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import band, dft, noise, oplog, ratios, raw, review, rf, startup

GHZ = 1e9
FLOOR_V = 1e-9  # a kick response under this is no response: the ring ratio's floor


class PostError(ValueError):
    """A bench whose files don't give its figures."""


# Benches.

def _sp3(path: Path):
    f, s = rf.sparams(raw.read_plot(path, "frequency", "s_1_1"), ports=3)
    return f, s, rf.mixed_mode(f, s)


def bench_sp(folder: Path, args) -> list[tuple[str, float]]:
    """sp.raw: a 3-port .sp (1 the input, 2 outp, 3 outn, 50 ohm each), 0.1 to 20 GHz with
    3.1, 5, 7 and 10.6 GHz among its points. S11 and Sds21 worst in band, at 5 GHz and (S11) at
    the band edges, mu's least over 0.1 to 20 GHz, the outputs' imbalance at 5 GHz and worst."""
    f, s, m = _sp3(folder / "sp.raw")
    s11_db, sds21_db = rf.db(m.sss11), rf.db(m.sds21)
    return [
        ("s11_max_db", band.worst(f, s11_db, 3.1 * GHZ, 7 * GHZ, "max")),
        ("s11_max_db_10g6", band.worst(f, s11_db, 3.1 * GHZ, 10.6 * GHZ, "max")),
        ("s11_3g1_db", band.at(f, s11_db, 3.1 * GHZ)),
        ("s11_7g_db", band.at(f, s11_db, 7 * GHZ)),
        ("sds21_min_db", band.worst(f, sds21_db, 3.1 * GHZ, 7 * GHZ, "min")),
        ("sds21_5g_db", band.at(f, sds21_db, 5 * GHZ)),
        ("mu_min", band.worst(f, rf.mu_mixed(m), 0.1 * GHZ, 20 * GHZ, "min")),
        ("gain_imbalance_db", band.at(f, rf.gain_imbalance_db(s), 5 * GHZ)),
        ("phase_imbalance_deg", band.at(f, rf.phase_imbalance_deg(s), 5 * GHZ)),
        ("phase_imbalance_max_deg", band.worst(f, np.abs(rf.phase_imbalance_deg(s)), 3.1 * GHZ, 7 * GHZ, "max")),
        ("gain_imbalance_max_db", band.worst(f, np.abs(rf.gain_imbalance_db(s)), 3.1 * GHZ, 7 * GHZ, "max")),
    ]


def bench_noise(folder: Path, args) -> list[tuple[str, float]]:
    """noise.raw: ngspice's noise1 plot of v(outp,outn) against the source, 3.1 to 7 GHz, the
    source resistor and the loads noiseless. NF worst in band and at 3.1, 5 and 7 GHz; with
    --terms (a plot with every device's density) each device group's share (blunc.review)."""
    # duplicates="number": a plot with per-device densities names the PSP flicker term twice
    plots = raw.read(folder / "noise.raw", duplicates="number")
    plot = raw.find(plots, "frequency", "inoise_spectrum", "onoise_spectrum")
    f, nf = noise.nf_from_plot(plot)
    found = [
        ("nf_max_db", band.worst(f, nf, 3.1 * GHZ, 7 * GHZ, "max")),
        ("nf_5g_db", band.at(f, nf, 5 * GHZ)),
        ("nf_3g1_db", band.at(f, nf, 3.1 * GHZ)),
        ("nf_7g_db", band.at(f, nf, 7 * GHZ)),
    ]
    if args.terms:
        cells = folder / "cells.spice"  # the cells the bench simulated (signoff writes it)
        found += review.figures_noise(plot, cells.read_text() if cells.is_file() else None)
    return found


def bench_p1db(folder: Path, args) -> list[tuple[str, float]]:
    """p1db_sp.raw as for sp at f0; p1db_tran.raw: v(outp), v(outn) with a tone of available
    power P_av, whole periods past --settle. Gain from a DFT against Sds21 at f0."""
    f, s, m = _sp3(folder / "p1db_sp.raw")
    sds21_db = float(band.at(f, rf.db(m.sds21), args.f0))
    tran = raw.read_plot(folder / "p1db_tran.raw", "time", "v(outp)", "v(outn)")
    vd = tran["v(outp)"] - tran["v(outn)"]
    gain = dft.gain_db(tran["time"], vd, args.f0, args.pav_dbm, args.settle)
    return [
        ("gain_tran_db", gain),
        ("sds21_5g_db", sds21_db),
        ("gain_error_db", dft.gain_error_db(gain, sds21_db)),
    ]


# figure name: the 0 V source whose current it is
SUPPLIES = {"cg": "vcg", "boost": "vbst", "cs": "vcs", "sf": "vsf", "bias": "vbias", "ref": "vref"}


def _average(t: np.ndarray, y: np.ndarray, start: float, end: float | None = None) -> float:
    """Time average of y from start to end (the run's end by default), as startup.average."""
    return startup.average(t, y, start, t[-1] if end is None else end)


def _transient(plot: raw.Plot) -> np.ndarray:
    t = np.asarray(plot["time"], dtype=float)
    if t.size < 2 or np.any(np.diff(t) < 0) or not np.all(np.isfinite(t)):
        raise PostError(f"{plot.source}: time is not an increasing run of points")
    return t


def _finite(plot: raw.Plot, name: str) -> np.ndarray:
    y = np.asarray(plot[name])
    if np.iscomplexobj(y) or not np.all(np.isfinite(y)):
        raise PostError(f"{plot.source}: {name} is complex or not finite")
    return y.astype(float)


def _ratios(text: str | None) -> dict[str, float]:
    try:
        return ratios.parse(text, [stage for stage in SUPPLIES if stage != "ref"])
    except ValueError as error:
        raise PostError(str(error)) from None


def _ratios_arg(text: str) -> dict[str, float]:
    try:
        return _ratios(text)
    except PostError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def bench_power(folder: Path, args) -> list[tuple[str, float]]:
    """power.raw: a transient with v(vdd) and the currents of the 0 V sources in series with
    each supply pin and the reference ('Vxx vdd pin 0'), averaged from --settle (half the run)
    to its end. Power, each current, and each stage's departure from its ratio of iref."""
    stage_ratios = args.ratios if isinstance(args.ratios, dict) else _ratios(args.ratios)
    names = ["v(vdd)"] + [f"i({source})" for source in SUPPLIES.values()]
    plot = raw.read_plot(folder / "power.raw", "time", *names)
    t = _transient(plot)
    start = t[0] + (t[-1] - t[0]) / 2 if args.settle is None else args.settle
    if not t[0] <= start < t[-1]:
        raise PostError(f"--settle {start:g} s is outside the run ({t[0]:g} to {t[-1]:g} s)")
    currents = {stage: _finite(plot, f"i({source})") for stage, source in SUPPLIES.items()}
    mean = {stage: _average(t, i, start) for stage, i in currents.items()}
    for stage, value in mean.items():
        if value < 0:
            raise PostError(f"i({SUPPLIES[stage]}) averages {value:g} A: negative; "
                            f"write the source as 'V{SUPPLIES[stage][1:]} vdd PIN 0'")
    power = _average(t, _finite(plot, "v(vdd)") * sum(currents.values()), start)
    figures = [("power_mw", power * 1e3)] + [(f"i_{stage}_ua", mean[stage] * 1e6) for stage in SUPPLIES]
    if stage_ratios and mean["ref"] <= 0:
        raise PostError("i(vref) is zero: no ratio to the reference current")
    figures += [(f"{stage}_ratio_err_pct", 100.0 * (mean[stage] / (ratio * mean["ref"]) - 1.0))
                for stage, ratio in stage_ratios.items()]
    return figures


KICK_CASES = ("50", "open", "short")
KICK_WINDOW = 2e-9  # s: the ringing after the kick, and at the end of the run
KICK_FINAL = 0.5e-9  # s: the end of the run that gives the final value


def ring_ratio(t: np.ndarray, s: np.ndarray, t_kick: float) -> float:
    """max|s - final| over the last 2 ns / max|s - final| over the 2 ns after the kick."""
    end = t[-1]
    if end - t_kick < 2 * KICK_WINDOW - 1e-15:
        raise PostError(f"the run ends {end - t_kick:g} s after the kick; it needs {2 * KICK_WINDOW:g} s")
    final = _average(t, s, end - KICK_FINAL)
    d = np.abs(s - final)
    late = d[t >= end - KICK_WINDOW].max()
    early_mask = (t >= t_kick) & (t <= t_kick + KICK_WINDOW)
    if not np.any(early_mask):
        raise PostError(f"no time point in the 2 ns after the kick at {t_kick:g} s")
    early = d[early_mask].max()
    return float(late / max(early, FLOOR_V))


def bench_kick(folder: Path, args) -> list[tuple[str, float]]:
    """kick_50.raw, kick_open.raw, kick_short.raw: transients with v(x), v(y), v(outp), v(outn)
    after a kick at --kick-time. For x, y, the outputs' difference and their mean, the largest
    deviation from the final value (the last 0.5 ns) in the last 2 ns over that in the 2 ns after
    the kick; the worst of each case and of all."""
    worst = {}
    for case in KICK_CASES:
        plot = raw.read_plot(folder / f"kick_{case}.raw", "time", "v(x)", "v(y)", "v(outp)", "v(outn)")
        t = _transient(plot)
        if not t[0] <= args.kick_time < t[-1]:
            raise PostError(f"{plot.source}: --kick-time {args.kick_time:g} s is outside the run")
        x, y, p, n = (_finite(plot, name) for name in ("v(x)", "v(y)", "v(outp)", "v(outn)"))
        signals = (x, y, p - n, (p + n) / 2)
        worst[case] = max(ring_ratio(t, s, args.kick_time) for s in signals)
    return [("ring_ratio_max", max(worst.values()))] + [(f"ring_ratio_{case}", worst[case]) for case in KICK_CASES]


BENCHES = {"sp": bench_sp, "noise": bench_noise, "p1db": bench_p1db, "power": bench_power, "kick": bench_kick,
           "startup": startup.bench, "log": lambda folder, args: []}


# Command line.

def _common(parser: argparse.ArgumentParser) -> argparse.ArgumentParser:
    """The options every bench takes, before or after its name."""
    parser.add_argument("--dir", default=argparse.SUPPRESS,
                        help="folder of the raw files and run.log (default: $SIGNOFF_DIR)")
    parser.add_argument("--log", default=argparse.SUPPRESS, help="ngspice's log (default: DIR/run.log)")
    parser.add_argument("--strict-op", action="store_true", default=argparse.SUPPRESS,
                        help="also fail an operating point that needed gmin or source stepping")
    return parser


def _parser() -> argparse.ArgumentParser:
    parser = _common(argparse.ArgumentParser(
        prog="python3 -m blunc.post",
        description="Print a bench's sign-off figures from the raw files its deck wrote."))
    common = _common(argparse.ArgumentParser(add_help=False))
    sub = parser.add_subparsers(dest="bench", required=True, metavar="BENCH")
    sub.add_parser("sp", parents=[common], help="S11, Sds21, mu, imbalance from sp.raw")
    noise_ = sub.add_parser("noise", parents=[common], help="NF from noise.raw")
    noise_.add_argument("--terms", action="store_true",
                        help="also each device group's noise-factor term (blunc.review); needs per-device densities")
    sub.add_parser("log", parents=[common], help="only the log check, for a deck that prints its own figures")
    p1db = sub.add_parser("p1db", parents=[common], help="transient gain against Sds21")
    p1db.add_argument("--f0", type=float, default=5e9, help="tone, Hz (5e9)")
    p1db.add_argument("--pav-dbm", type=float, default=-24.0, help="available source power, dBm (-24)")
    p1db.add_argument("--settle", type=float, default=4e-9, help="start of the DFT, s (4e-9)")
    power = sub.add_parser("power", parents=[common], help="supply power and branch currents")
    power.add_argument("--settle", type=float, default=None, help="start of the averages, s (half the run)")
    power.add_argument("--ratios", type=_ratios_arg, default={},
                       help='stage currents over i_ref, e.g. "cg=12,boost=24,cs=120,sf=100"')
    kick = sub.add_parser("kick", parents=[common], help="ringing after current kicks")
    kick.add_argument("--kick-time", type=float, default=1e-9, help="time of the kick, s (1e-9)")
    startup.add_arguments(sub.add_parser("startup", parents=[common],
                                         help="stage currents after a supply ramp; gate lines' overshoot after a reference step"))
    return parser


def figures(bench: str, folder, log=None, strict_op: bool = False, **options) -> list[tuple[str, float]]:
    """The bench's figures, after the log check; raises ValueError (or OSError) on anything wrong."""
    if bench not in BENCHES:
        raise PostError(f"no bench '{bench}'; benches: {', '.join(BENCHES)}")
    folder = Path(folder)
    oplog.check_file(Path(log) if log else folder / "run.log", strict=strict_op)
    args = _parser().parse_args([bench])
    for key, value in options.items():
        setattr(args, key, value)
    found = BENCHES[bench](folder, args)
    for name, value in found:
        if not math.isfinite(float(np.real(value))) or np.iscomplexobj(value):
            raise PostError(f"{name} is {value}: not a finite real number")
    return [(name, float(np.real(value))) for name, value in found]


def main(argv: list[str] | None = None) -> int:
    args = _parser().parse_args(argv)
    folder = getattr(args, "dir", None) or os.environ.get("SIGNOFF_DIR")
    prefix = f"blunc.post {args.bench}"
    if not folder:
        print(f"{prefix}: no folder: set SIGNOFF_DIR or give --dir", file=sys.stderr)
        return 1
    options = {key: value for key, value in vars(args).items() if key not in ("bench", "dir", "log", "strict_op")}
    try:
        found = figures(args.bench, folder, getattr(args, "log", None), getattr(args, "strict_op", False), **options)
    except (ValueError, OSError) as error:
        print(f"{prefix}: {error}", file=sys.stderr)
        return 1
    for name, value in found:
        print(f"{name} = {value:.8g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
