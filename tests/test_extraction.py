"""The five tests that the specification names for the code that extracts NF
and mixed-mode S-parameters, each on inputs that tests/cases/ makes."""

import math

import numpy as np
import pytest

from blunc import band, noise, raw, rf


@pytest.mark.parametrize("deck, loss_db", [
    ("pad_pi_loss2.sp", 10 * math.log10(2)),  # 3.0103 dB
    ("pad_t_loss4.sp", 10 * math.log10(4)),  # 6.0206 dB
])
def test_matched_pads_read_their_own_nf_and_loss(run_deck, deck, loss_db):
    folder = run_deck(deck)
    f, nf = noise.nf_from_plot(raw.read_plot(folder / "noise.raw", "inoise_spectrum"))
    assert len(f) == 40
    assert nf == pytest.approx(np.full_like(nf, loss_db), abs=0.05)
    assert band.worst(f, nf, 3.1e9, 7e9, "max") == pytest.approx(loss_db, abs=0.05)
    f, s = rf.sparams(raw.read_plot(folder / "sp.raw", "s_2_1"), ports=2)
    assert -rf.db(s[:, 1, 0]) == pytest.approx(np.full(len(f), loss_db), abs=0.05)
    assert np.all(np.abs(s[:, 0, 0]) < 1e-6)  # matched


def test_rc_load_reads_its_computed_s11(run_deck):
    folder = run_deck("rc_load.sp")
    f, s = rf.sparams(raw.read_plot(folder / "sp.raw", "s_1_1"), ports=2)
    z = 20 + 1 / (2j * np.pi * f * 1e-12)  # R1 = 20 ohm in series with C1 = 1 pF
    expected = (z - 50) / (z + 50)
    assert np.allclose(f, np.linspace(1e9, 10e9, 10))
    assert np.max(np.abs(s[:, 0, 0] - expected)) < 1e-9


def test_ideal_balun_reads_its_sds21_and_swapping_its_outputs_flips_the_sign(run_deck):
    # balun.lib: S21 = 0.96, S31 = -0.72, so Sds21 = (0.96 + 0.72)/sqrt(2) = 1.18794
    by_hand = (0.96 + 0.72) / math.sqrt(2)
    f, s = rf.sparams(raw.read_plot(run_deck("balun.sp") / "sp.raw", "s_1_1"), ports=3)
    m = rf.mixed_mode(f, s)
    assert np.max(np.abs(m.sds21 - by_hand)) < 1e-9
    assert np.max(np.abs(m.sss11 - 0.2)) < 1e-9
    assert np.max(np.abs(m.sdd22 - 0.2)) < 1e-9
    assert np.max(np.abs(m.ssd12)) < 1e-9
    f, s = rf.sparams(raw.read_plot(run_deck("balun_swapped.sp") / "sp.raw", "s_1_1"), ports=3)
    swapped = rf.mixed_mode(f, s)
    assert np.max(np.abs(swapped.sds21 + by_hand)) < 1e-9


@pytest.mark.parametrize("kind", ["max", "min"])
def test_band_with_its_worst_point_first_then_last_reports_the_same_worst(kind):
    f = np.linspace(3.1e9, 7e9, 40)
    y = np.linspace(-12.0, -9.0, 40) + 0.1 * np.sin(np.arange(40))
    worst_index = 17
    y[worst_index] = 5.0 if kind == "max" else -50.0
    order = np.argsort(np.arange(40) != worst_index, kind="stable")  # the worst point first
    first = band.worst(f[order], y[order], 3.1e9, 7e9, kind)
    last = band.worst(f[order[::-1]], y[order[::-1]], 3.1e9, 7e9, kind)
    assert order[0] == worst_index and order[::-1][-1] == worst_index
    assert first == last == y[worst_index]
    assert band.worst(f, y, 3.1e9, 7e9, kind) == y[worst_index]


def test_truncated_raw_file_fails(run_deck, tmp_path):
    folder = run_deck("pad_pi_loss2.sp")
    whole = (folder / "sp.raw").read_bytes()
    assert raw.read(folder / "sp.raw")  # the whole file reads
    for cut in (8, 1, len(whole) // 2):
        short = tmp_path / f"cut{cut}.raw"
        short.write_bytes(whole[:-cut])
        with pytest.raises(raw.RawFileError, match="truncated|cut short"):
            raw.read(short)
