"""blunc.raw: ngspice raw files read whole or refused."""

import numpy as np
import pytest

from blunc import raw


def test_binary_and_ascii_files_of_one_run_read_the_same(run_deck):
    folder = run_deck("rc_load.sp")
    binary = raw.read(folder / "sp.raw")
    ascii_ = raw.read(folder / "sp_ascii.raw")
    assert len(binary) == len(ascii_) == 1
    b, a = binary[0], ascii_[0]
    assert b.name == a.name == "SP Analysis"
    assert b.is_complex and a.is_complex
    assert b.variables == a.variables
    assert b.variables[0] == "frequency" and "s_1_1" in b.variables
    for name in b.variables:
        assert np.allclose(a[name], b[name], rtol=1e-14, atol=0)
    assert b.points == 10
    assert np.iscomplexobj(b["s_2_1"])


def test_a_file_of_two_plots_gives_both_in_order(run_deck):
    folder = run_deck("pad_pi_loss2.sp")
    plots = raw.read(folder / "noise.raw")
    assert [plot.name for plot in plots] == ["Noise Spectral Density Curves", "Integrated Noise"]
    assert plots[0].variables == ("frequency", "inoise_spectrum", "onoise_spectrum")
    assert not plots[0].is_complex and plots[0].points == 40
    assert plots[1].points == 1
    assert raw.find(plots, "inoise_spectrum") is plots[0]
    assert raw.find(plots, "v(inoise_total)") is plots[1]


def test_a_file_cut_inside_its_second_plot_gives_nothing(run_deck, tmp_path):
    folder = run_deck("pad_pi_loss2.sp")
    whole = (folder / "noise.raw").read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(whole[:-4])
    with pytest.raises(raw.RawFileError, match="truncated"):
        raw.read(short)


def test_a_file_cut_inside_its_header_fails(run_deck, tmp_path):
    whole = (run_deck("pad_pi_loss2.sp") / "sp.raw").read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(whole[:whole.index(b"Variables:") + 30])
    with pytest.raises(raw.RawFileError, match="cut short"):
        raw.read(short)


def test_an_ascii_file_cut_short_fails(run_deck, tmp_path):
    whole = (run_deck("rc_load.sp") / "sp_ascii.raw").read_bytes().rstrip()
    for cut in (3, 200):  # inside the last number, and whole points short
        short = tmp_path / f"short{cut}.raw"
        short.write_bytes(whole[:-cut])
        with pytest.raises(raw.RawFileError, match="truncated"):
            raw.read(short)


@pytest.mark.parametrize("old, new", [
    (b"No. Points: 40", b"No. Points: forty"),
    (b"Flags: complex", b"Flags: complex real"),
    (b"Title:", b"Titel:"),
    (b"\t1\ts_1_1\ts-param", b"\t7\ts_1_1\ts-param"),
    (b"No. Variables:", b"No. Vars:"),
])
def test_a_malformed_header_fails(run_deck, tmp_path, old, new):
    whole = (run_deck("pad_pi_loss2.sp") / "sp.raw").read_bytes()
    assert old in whole
    bad = tmp_path / "bad.raw"
    bad.write_bytes(whole.replace(old, new, 1))
    with pytest.raises(raw.RawFileError, match="malformed"):
        raw.read(bad)


def test_bytes_after_the_last_plot_fail(run_deck, tmp_path):
    whole = (run_deck("pad_pi_loss2.sp") / "sp.raw").read_bytes()
    bad = tmp_path / "bad.raw"
    bad.write_bytes(whole + b"\x00\x01 stray bytes\n")
    with pytest.raises(raw.RawFileError, match="malformed"):
        raw.read(bad)


def test_an_empty_or_missing_file_fails(tmp_path):
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(raw.RawFileError, match="empty"):
        raw.read(tmp_path / "empty.raw")
    with pytest.raises(raw.RawFileError, match="can't read"):
        raw.read(tmp_path / "absent.raw")


def test_a_missing_vector_fails_and_names_what_is_there(run_deck):
    plot = raw.read_plot(run_deck("rc_load.sp") / "sp.raw", "s_1_1")
    with pytest.raises(raw.RawFileError, match="no vector 's_3_1'.*s_2_2"):
        plot["s_3_1"]
    with pytest.raises(raw.RawFileError, match="no plot holds"):
        raw.read_plot(plot.source, "s_1_1", "inoise_spectrum")


def test_voltages_and_currents_answer_to_both_spellings(run_deck):
    folder = run_deck("bench_power.sp")
    plot = raw.read_plot(folder / "power.raw", "time")
    assert "i(vcg)" in plot.variables and "v(vdd)" in plot.variables
    assert np.array_equal(plot["vcg#branch"], plot["I(Vcg)"])
    assert np.array_equal(plot["vdd"], plot["v(vdd)"])
    assert plot.scale is plot["time"]


def test_arrays_are_read_only(run_deck):
    plot = raw.read_plot(run_deck("rc_load.sp") / "sp.raw", "s_1_1")
    with pytest.raises(ValueError):
        plot["s_1_1"][0] = 0


def _ascii_plot(names):
    """A one-point ASCII plot whose variables carry the names given (the scale first)."""
    lines = ["Title: names", "Date: today", "Plotname: Noise Spectral Density Curves",
             "Flags: real", f"No. Variables: {len(names)}", "No. Points: 1", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    lines += ["Values:", " 0\t" + "\n\t".join(str(float(index + 1)) for index in range(len(names)))]
    return ("\n".join(lines) + "\n").encode()


def test_a_name_with_spaces_is_read_whole(tmp_path):
    path = tmp_path / "spaces.raw"
    path.write_bytes(_ascii_plot(["frequency", "onoise_r1_body thermal noise", "onoise_r1_body 1/f noise"]))
    plot = raw.read(path)[0]
    assert plot.variables == ("frequency", "onoise_r1_body thermal noise", "onoise_r1_body 1/f noise")
    assert plot["onoise_r1_body 1/f noise"][0] == 3.0


def test_a_name_given_twice_is_refused_unless_numbered(tmp_path):
    path = tmp_path / "twice.raw"
    path.write_bytes(_ascii_plot(["frequency", "onoise_m1_flicker", "onoise_m1_flicker"]))
    with pytest.raises(raw.RawFileError, match="named twice"):
        raw.read(path)
    plot = raw.read(path, duplicates="number")[0]
    assert plot.variables == ("frequency", "onoise_m1_flicker", "onoise_m1_flicker#2")
    assert plot["onoise_m1_flicker#2"][0] == 3.0
