"""blunc.touchstone: .s3p files that scikit-rf reads back as the 3-port that was written.

Each test writes its own run folder as signoff leaves one (spec/sp/CORNER/ with sp.raw in
ngspice's binary raw format, cells.spice and run.sp); no ngspice is run.
"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from blunc import rf, touchstone
from conftest import ROOT

PORTS = 3
EXTRACTED = "* The cells of bench sp\n* blunc_core, extracted by Magic\n.subckt blunc_core a b\n.ends\n"
SCHEMATIC = "* The cells of bench sp\n* blunc_core\n.subckt blunc_core a b\n.ends\n"
RUN_LOG = "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\nNo. of Data Rows : 7\nbinary raw file \"sp.raw\"\n"


def write_raw(path: Path, plotname: str, variables, columns, complex_: bool) -> Path:
    """An ngspice binary raw file of one plot: (name, type) variables, one array a column."""
    points = len(columns[0])
    header = [
        "Title: * blunc test",
        "Date: Wed Dec 23 08:50:44  2026",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_ else 'real'}",
        f"No. Variables: {len(variables)}",
        f"No. Points: {points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind) in enumerate(variables)]
    header.append("Binary:")
    table = np.column_stack([np.asarray(column, dtype=complex if complex_ else float) for column in columns])
    data = np.stack([table.real, table.imag], axis=-1) if complex_ else table  # (re, im) a value
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_bytes(("\n".join(header) + "\n").encode() + np.ascontiguousarray(data, dtype="<f8").tobytes())
    return path


def write_sp_raw(path: Path, f, s) -> Path:
    """sp.raw as the sp bench writes it: frequency, then s_1_1 ... s_3_3 in row order."""
    names = [("frequency", "frequency")] + [(f"s_{i}_{j}", "s-param") for i in range(1, 4) for j in range(1, 4)]
    columns = [np.asarray(f, dtype=complex)] + [s[:, i, j] for i in range(3) for j in range(3)]
    return write_raw(path, "SP Analysis", names, columns, complex_=True)


def write_corner(run: Path, corner: str, f, s, cells: str = EXTRACTED) -> Path:
    """RUN/spec/sp/CORNER as signoff leaves it."""
    folder = run / "spec" / "sp" / corner
    write_sp_raw(folder / "sp.raw", f, s)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(f"* run at {corner}, 1.2 V, 27 C\n.end\n")
    (folder / "run.log").write_text(RUN_LOG)
    return folder


def known_three_port(points: int = 7):
    """f over 0.1 to 20 GHz and a 3-port whose every entry differs, so that an order mixed up shows."""
    f = np.linspace(0.1e9, 20e9, points)
    k = np.arange(points)[:, None, None]
    i = np.arange(PORTS)[None, :, None]
    j = np.arange(PORTS)[None, None, :]
    s = (0.1 * (i + 1) + 0.01 * (j + 1) + 0.001 * k) * np.exp(1j * (0.3 * i - 0.7 * j + 0.05 * k + 0.1))
    return f, s.astype(complex)


def ideal_balun(points: int = 5):
    """A matched lossless balun: input to outp at +1/sqrt(2), to outn at -1/sqrt(2); Sds21 = 1."""
    f = np.linspace(1e9, 9e9, points)
    a = 1 / math.sqrt(2)
    one = np.array([[0, a, -a], [a, 0.5, 0.5], [-a, 0.5, 0.5]], dtype=complex)
    return f, np.repeat(one[None], points, axis=0)


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "blunc.touchstone", *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True, timeout=120)


def test_a_written_file_reads_back_in_scikit_rf_as_the_3_port_written(tmp_path):
    f, s = known_three_port()
    write_corner(tmp_path / "run", "tt", f, s)
    assert touchstone.main([str(tmp_path / "run"), "-o", str(tmp_path / "out")]) == 0
    network = skrf.Network(str(tmp_path / "out" / "blunc_tt.s3p"))
    assert network.nports == 3
    assert network.s.shape == (len(f), 3, 3)
    np.testing.assert_array_equal(network.f, f)  # 17 digits: the doubles themselves
    for i in range(3):
        for j in range(3):
            np.testing.assert_array_equal(network.s[:, i, j], s[:, i, j], err_msg=f"S{i + 1}{j + 1}")
    assert np.all(network.z0 == 50)


def test_an_ideal_balun_keeps_its_mixed_mode_gain_through_the_file(tmp_path):
    f, s = ideal_balun()
    write_corner(tmp_path / "run", "tt", f, s)
    assert touchstone.main([str(tmp_path / "run"), "-o", str(tmp_path / "out")]) == 0
    network = skrf.Network(str(tmp_path / "out" / "blunc_tt.s3p"))
    m = rf.mixed_mode(network.f, network.s)
    assert np.allclose(m.sds21, 1.0, atol=1e-15, rtol=0)
    assert np.allclose(m.sss11, 0.0, atol=1e-15, rtol=0)
    assert np.allclose(rf.gain_imbalance_db(network.s), 0.0, atol=1e-12)
    assert np.allclose(rf.phase_imbalance_deg(network.s), 0.0, atol=1e-9)


def test_each_block_is_the_matrix_row_by_row_after_the_option_line(tmp_path):
    f, s = known_three_port(points=3)
    path = touchstone.write(tmp_path / "x.s3p", f, s, corner="tt", netlist="schematic (blunc_core)",
                            source="somewhere")
    lines = path.read_text().splitlines()
    options = [n for n, line in enumerate(lines) if not line.startswith("!")][0]
    assert lines[options] == "# Hz S RI R 50"
    assert all(line.startswith("!") for line in lines[:options])
    data = lines[options + 1:]
    assert len(data) == 3 * len(f)
    for k in range(len(f)):
        block = [list(map(float, line.split())) for line in data[3 * k:3 * k + 3]]
        assert block[0][0] == f[k]
        rows = [block[0][1:], block[1], block[2]]
        for i, row in enumerate(rows):
            assert len(row) == 6
            assert [complex(row[2 * j], row[2 * j + 1]) for j in range(3)] == list(s[k, i])


def test_the_comment_block_says_what_the_file_is_and_where_it_came_from(tmp_path):
    f, s = known_three_port()
    write_corner(tmp_path / "run", "ss_hot", f, s)
    assert touchstone.main([str(tmp_path / "run"), "-o", str(tmp_path / "out")]) == 0
    text = (tmp_path / "out" / "blunc_ss_hot.s3p").read_text()
    head = "\n".join(line for line in text.splitlines() if line.startswith("!"))
    assert "blunc" in head and "blunc.touchstone" in head and "do not edit" in head
    assert "Corner: ss_hot (run at ss_hot, 1.2 V, 27 C)" in head
    assert "Netlist: extracted core (blunc_core, extracted by Magic)" in head
    assert str((tmp_path / "run" / "spec" / "sp" / "ss_hot").resolve()) in head
    assert "Port 1: rfin" in head and "Port 2: outp" in head and "Port 3: outn" in head


def test_a_schematic_run_is_named_as_such(tmp_path):
    f, s = known_three_port()
    write_corner(tmp_path / "run", "tt", f, s, cells=SCHEMATIC)
    assert touchstone.main([str(tmp_path / "run"), "-o", str(tmp_path / "out")]) == 0
    assert "! Netlist: schematic (blunc_core)" in (tmp_path / "out" / "blunc_tt.s3p").read_text()


def test_every_corner_gives_a_file_and_mismatch_samples_none(tmp_path):
    f, s = known_three_port()
    for corner in ("tt", "ss_hot", "ff_cold", "tt_sample_1", "ss_hot_sample_12"):
        write_corner(tmp_path / "run", corner, f, s * (1 + 0.01 * len(corner)))
    done = run_cli(tmp_path / "run", "-o", tmp_path / "out")
    assert done.returncode == 0, done.stderr
    assert sorted(p.name for p in (tmp_path / "out").iterdir()) == \
        ["blunc_ff_cold.s3p", "blunc_ss_hot.s3p", "blunc_tt.s3p"]
    network = skrf.Network(str(tmp_path / "out" / "blunc_ss_hot.s3p"))
    np.testing.assert_array_equal(network.s, s * (1 + 0.01 * len("ss_hot")))


def test_the_spec_folder_itself_is_taken_as_the_run(tmp_path):
    f, s = known_three_port()
    write_corner(tmp_path / "run", "tt", f, s)
    assert touchstone.main([str(tmp_path / "run" / "spec"), "-o", str(tmp_path / "out")]) == 0
    assert (tmp_path / "out" / "blunc_tt.s3p").is_file()


def test_a_corner_without_its_raw_file_is_refused_and_nothing_written(tmp_path):
    f, s = known_three_port()
    write_corner(tmp_path / "run", "tt", f, s)
    empty = tmp_path / "run" / "spec" / "sp" / "ss_hot"
    empty.mkdir()
    done = run_cli(tmp_path / "run", "-o", tmp_path / "out")
    assert done.returncode == 1
    assert "sp.raw" in done.stderr and "missing" in done.stderr and "ss_hot" in done.stderr
    assert not (tmp_path / "out").exists()


def test_an_unreadable_raw_file_is_refused(tmp_path):
    f, s = known_three_port()
    folder = write_corner(tmp_path / "run", "tt", f, s)
    whole = (folder / "sp.raw").read_bytes()
    (folder / "sp.raw").write_bytes(whole[:-8])
    done = run_cli(tmp_path / "run", "-o", tmp_path / "out")
    assert done.returncode == 1
    assert "truncated" in done.stderr and "tt" in done.stderr
    assert not (tmp_path / "out").exists()


def test_a_run_whose_ngspice_log_shows_an_error_is_refused(tmp_path):
    f, s = known_three_port()
    folder = write_corner(tmp_path / "run", "tt", f, s)
    (folder / "run.log").write_text(RUN_LOG + "Error: unknown parameter (0)\nSimulation interrupted due to error!\n")
    done = run_cli(tmp_path / "run", "-o", tmp_path / "out")
    assert done.returncode == 1
    assert "run.log" in done.stderr and "unknown parameter" in done.stderr
    assert not (tmp_path / "out").exists()


def test_a_run_without_its_ngspice_log_is_refused(tmp_path, capsys):
    f, s = known_three_port()
    folder = write_corner(tmp_path / "run", "tt", f, s)
    (folder / "run.log").unlink()
    assert touchstone.main([str(tmp_path / "run"), "-o", str(tmp_path / "out")]) == 1
    assert "run.log" in capsys.readouterr().err


def test_a_two_port_raw_file_is_refused(tmp_path):
    folder = tmp_path / "run" / "spec" / "sp" / "tt"
    f = np.array([1e9, 2e9])
    names = [("frequency", "frequency")] + [(f"s_{i}_{j}", "s-param") for i in (1, 2) for j in (1, 2)]
    write_raw(folder / "sp.raw", "SP Analysis", names, [f.astype(complex)] + [np.full(2, 0.1 + 0j)] * 4, True)
    (folder / "cells.spice").write_text(EXTRACTED)
    (folder / "run.log").write_text(RUN_LOG)
    assert touchstone.main([str(tmp_path / "run"), "-o", str(tmp_path / "out")]) == 1


def test_an_empty_run_folder_is_refused(tmp_path, capsys):
    (tmp_path / "run").mkdir()
    assert touchstone.main([str(tmp_path / "run"), "-o", str(tmp_path / "out")]) == 1
    assert "spec/sp" in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def test_a_run_of_mismatch_samples_alone_has_no_corner_and_is_refused(tmp_path):
    f, s = known_three_port()
    write_corner(tmp_path / "run", "tt_sample_1", f, s)
    done = run_cli(tmp_path / "run", "-o", tmp_path / "out")
    assert done.returncode == 1
    assert "no corner" in done.stderr
    assert not (tmp_path / "out").exists()


def test_a_run_that_does_not_say_its_netlist_is_refused(tmp_path):
    f, s = known_three_port()
    folder = write_corner(tmp_path / "run", "tt", f, s)
    (folder / "cells.spice").unlink()
    done = run_cli(tmp_path / "run", "-o", tmp_path / "out")
    assert done.returncode == 1
    assert "cells.spice" in done.stderr


@pytest.mark.parametrize("f", [[2e9, 1e9, 3e9], [1e9, 1e9, 3e9], [0.0, 1e9, 3e9]])
def test_frequencies_not_rising_from_above_zero_are_refused(tmp_path, f):
    s = np.zeros((3, 3, 3), dtype=complex)
    with pytest.raises(touchstone.TouchstoneError, match="increasing"):
        touchstone.write(tmp_path / "x.s3p", f, s, corner="tt", netlist="n", source="s")
