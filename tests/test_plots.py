"""blunc.plots: the datasheet's four PNGs from a small run folder that each test writes.

The run folder is as signoff leaves one: spec/sp/CORNER/sp.raw (the 3-port) and
spec/noise/CORNER/noise.raw (ngspice's noise1 plot), in ngspice's binary raw format. The
PNGs go to tmp_path, never to doc/.
"""

import numpy as np
import pytest
from PIL import Image

from blunc import plots
from test_touchstone import RUN_LOG, ideal_balun, write_raw, write_sp_raw

CORNERS = ("tt", "ss_hot")
PNGS = ("s11.png", "sds21.png", "nf.png", "balance.png")
LABEL = "signoff sim signoff/blunc.toml sp noise, test run folder"


def write_noise_raw(path, f, inoise):
    names = [("frequency", "frequency"), ("inoise_spectrum", "voltage"), ("onoise_spectrum", "voltage")]
    return write_raw(path, "Noise Spectral Density Curves", names, [f, inoise, 3.0 * inoise], complex_=False)


def write_run(run, corners=CORNERS, sp=True, noise=True):
    """A run folder of the sp and noise benches at the corners: 0.1 to 20 GHz, 3.1 to 7 GHz."""
    f_sp = np.linspace(0.1e9, 20e9, 41)
    f_nf = np.linspace(3.1e9, 7e9, 14)
    _, balun = ideal_balun(len(f_sp))
    for n, corner in enumerate(corners):
        gain = 2.0 + 0.2 * n
        s = balun * gain
        s[:, 0, 0] = 0.2 + 0.02 * n * np.exp(1j * f_sp / 3e9)  # S11 a little off match
        s[:, 2, 0] *= 1.1 * np.exp(0.2j)  # outn a little larger and late: imbalance
        if sp:
            write_sp_raw(run / "spec" / "sp" / corner / "sp.raw", f_sp, s)
            (run / "spec" / "sp" / corner / "run.log").write_text(RUN_LOG)
        if noise:
            write_noise_raw(run / "spec" / "noise" / corner / "noise.raw", f_nf,
                            np.full(f_nf.size, 0.9e-9 * (1 + 0.1 * n)) * (f_nf / 5e9))
            (run / "spec" / "noise" / corner / "run.log").write_text(RUN_LOG.replace("sp.raw", "noise.raw"))
    return run


def main(*args):
    return plots.main([str(arg) for arg in args])


def test_the_four_pngs_are_written_640_px_wide_and_small(tmp_path):
    run = write_run(tmp_path / "run")
    assert main(run, "--label", LABEL, "--corners", ",".join(CORNERS), "-o", tmp_path / "out") == 0
    for name in PNGS:
        path = tmp_path / "out" / name
        assert path.is_file(), name
        assert 0 < path.stat().st_size < 100_000, name
        with Image.open(path) as image:
            assert image.format == "PNG"
            assert image.size[0] == 640
            assert image.getextrema() != ((255, 255),) * 3  # not a blank page


def test_the_sp_and_noise_benches_may_come_from_two_run_folders(tmp_path):
    write_run(tmp_path / "blunc.sim.sp", noise=False)
    write_run(tmp_path / "blunc.sim.noise", sp=False)
    assert main(tmp_path / "blunc.sim.sp", tmp_path / "blunc.sim.noise", "--label", LABEL,
                "--corners", ",".join(CORNERS), "-o", tmp_path / "out") == 0
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == sorted(PNGS)


def test_a_corner_missing_its_noise_raw_file_is_refused_and_nothing_written(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "spec" / "noise" / "ss_hot" / "noise.raw").unlink()
    assert main(run, "--label", LABEL, "--corners", ",".join(CORNERS), "-o", tmp_path / "out") == 1
    err = capsys.readouterr().err
    assert "noise.raw" in err and "missing" in err and "ss_hot" in err
    assert not (tmp_path / "out").exists()


def test_a_corner_whose_ngspice_log_shows_an_error_is_refused(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    (run / "spec" / "sp" / "tt" / "run.log").write_text(RUN_LOG + "Error: no such vector\n")
    assert main(run, "--label", LABEL, "--corners", ",".join(CORNERS), "-o", tmp_path / "out") == 1
    assert "run.log" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_the_five_corners_are_wanted_unless_told_otherwise(tmp_path, capsys):
    run = write_run(tmp_path / "run")  # tt and ss_hot only
    assert main(run, "--label", LABEL, "-o", tmp_path / "out") == 1
    err = capsys.readouterr().err
    assert "ff_hot" in err and "sp.raw" in err and "missing" in err
    assert not (tmp_path / "out").exists()


def test_a_run_without_the_noise_bench_is_refused(tmp_path, capsys):
    run = write_run(tmp_path / "run", noise=False)
    assert main(run, "--label", LABEL, "--corners", ",".join(CORNERS), "-o", tmp_path / "out") == 1
    assert "spec/noise" in capsys.readouterr().err


def test_an_sp_sweep_short_of_12_ghz_is_refused(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    f = np.linspace(0.1e9, 10e9, 5)
    write_sp_raw(run / "spec" / "sp" / "tt" / "sp.raw", f, ideal_balun(5)[1])
    assert main(run, "--label", LABEL, "--corners", ",".join(CORNERS), "-o", tmp_path / "out") == 1
    assert "12 GHz" in capsys.readouterr().err


def test_an_empty_label_is_refused(tmp_path, capsys):
    run = write_run(tmp_path / "run")
    assert main(run, "--label", "  ", "--corners", ",".join(CORNERS), "-o", tmp_path / "out") == 1
    assert "label" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_the_label_is_required(tmp_path):
    run = write_run(tmp_path / "run")
    with pytest.raises(SystemExit) as exit_:
        main(run, "-o", tmp_path / "out")
    assert exit_.value.code == 2
