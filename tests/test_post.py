"""python3 -m blunc.post BENCH: each bench's figures from raw files made by tests/cases/."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import ROOT


def post(*args, folder=None, env_dir=True):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if folder is not None and env_dir:
        env["SIGNOFF_DIR"] = str(folder)
    done = subprocess.run([sys.executable, "-m", "blunc.post", *args], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    return done


def figures(done):
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not 'name = value': {line!r}"
        values[name] = float(value)
    return values


def _bench_sp_by_hand(f):
    """bench_sp.sp's 3-port from its admittance matrix, written out from the netlist.

    Port currents into in, outp, outn with ep = 2 v(in), en = -1.5 v(in):
    I1 = v1 (1/75 + jwCin) + (v1 - v2)/Rfb
    I2 = (v2 - 2 v1)/75 + (v2 - v1)/Rfb + jwCp v2
    I3 = (v3 + 1.5 v1)/75
    """
    w, g, gf = 2 * np.pi * f, 1 / 75, 1 / 1e3
    s = np.empty((len(f), 3, 3), dtype=complex)
    for k, wk in enumerate(w):
        y = np.array([[g + 1j * wk * 0.3e-12 + gf, -gf, 0],
                      [-2 * g - gf, g + gf + 1j * wk * 0.1e-12, 0],
                      [1.5 * g, 0, g]])
        s[k] = (np.eye(3) - 50 * y) @ np.linalg.inv(np.eye(3) + 50 * y)
    return s


def test_sp_prints_the_benchs_figures(run_deck):
    folder = run_deck("bench_sp.sp")
    got = figures(post("sp", folder=folder))
    assert list(got) == ["s11_max_db", "s11_max_db_10g6", "s11_3g1_db", "s11_7g_db", "sds21_min_db",
                         "sds21_5g_db", "mu_min", "gain_imbalance_db", "phase_imbalance_deg",
                         "phase_imbalance_max_deg", "gain_imbalance_max_db"]
    f = np.linspace(0.1e9, 20e9, 200)
    s = _bench_sp_by_hand(f)
    S = lambda i, j: s[:, i - 1, j - 1]  # noqa: E731
    sss11, sds21 = S(1, 1), (S(2, 1) - S(3, 1)) / math.sqrt(2)
    sdd22, ssd12 = (S(2, 2) - S(2, 3) - S(3, 2) + S(3, 3)) / 2, (S(1, 2) - S(1, 3)) / math.sqrt(2)
    d = sss11 * sdd22 - ssd12 * sds21
    mu = (1 - abs(sss11) ** 2) / (abs(sdd22 - d * np.conj(sss11)) + abs(ssd12 * sds21))
    band = (f > 3.05e9) & (f < 7.05e9)
    wide = (f > 3.05e9) & (f < 10.65e9)
    at5 = np.argmin(abs(f - 5e9))
    db = lambda x: 20 * np.log10(abs(x))  # noqa: E731
    expected = {
        "s11_max_db": db(sss11[band]).max(),
        "s11_max_db_10g6": db(sss11[wide]).max(),
        "s11_3g1_db": db(sss11[np.argmin(abs(f - 3.1e9))]),
        "s11_7g_db": db(sss11[np.argmin(abs(f - 7e9))]),
        "sds21_min_db": db(sds21[band]).min(),
        "sds21_5g_db": db(sds21[at5]),
        "mu_min": mu.min(),
        "gain_imbalance_db": db(S(2, 1)[at5]) - db(S(3, 1)[at5]),
        "phase_imbalance_deg": np.degrees(np.angle(S(2, 1)[at5] / -S(3, 1)[at5])),
        "phase_imbalance_max_deg": np.abs(np.degrees(np.angle(S(2, 1)[band] / -S(3, 1)[band]))).max(),
        "gain_imbalance_max_db": np.abs(db(S(2, 1)[band]) - db(S(3, 1)[band])).max(),
    }
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-5), name
    assert got["phase_imbalance_deg"] < 0  # outp, loaded by 0.1 pF, lags
    assert got["s11_max_db_10g6"] > got["s11_max_db"]


def test_noise_prints_nf_of_a_3_db_pad(run_deck):
    folder = run_deck("pad_pi_loss2.sp")
    got = figures(post("noise", "--dir", str(folder), folder=None))
    assert list(got) == ["nf_max_db", "nf_5g_db", "nf_3g1_db", "nf_7g_db"]
    for value in got.values():
        assert value == pytest.approx(10 * math.log10(2), abs=1e-4)


def test_p1db_transient_gain_of_a_linear_balun_matches_its_sds21(run_deck):
    folder = run_deck("bench_p1db.sp")
    got = figures(post("p1db", folder=folder))
    assert list(got) == ["gain_tran_db", "sds21_5g_db", "gain_error_db"]
    assert got["sds21_5g_db"] == pytest.approx(20 * math.log10(1.68 / math.sqrt(2)), abs=1e-6)
    assert got["gain_error_db"] < 0.002
    assert got["gain_error_db"] == pytest.approx(abs(got["gain_tran_db"] - got["sds21_5g_db"]), abs=1e-7)
    # a source 1 dB weaker than the bench assumes reads 1 dB more gain
    weaker = figures(post("p1db", "--pav-dbm", "-25", folder=folder))
    assert weaker["gain_tran_db"] == pytest.approx(got["gain_tran_db"] + 1, abs=1e-6)


def test_power_averages_each_current_after_settling(run_deck):
    folder = run_deck("bench_power.sp")
    got = figures(post("power", "--ratios", "cg=6.6,boost=12,cs=60,sf=50", folder=folder))
    assert list(got) == ["power_mw", "i_cg_ua", "i_boost_ua", "i_cs_ua", "i_sf_ua", "i_bias_ua", "i_ref_ua",
                         "cg_ratio_err_pct", "boost_ratio_err_pct", "cs_ratio_err_pct", "sf_ratio_err_pct"]
    expected = {"power_mw": 1.2 * 13.2, "i_cg_ua": 600, "i_boost_ua": 1200, "i_cs_ua": 6000, "i_sf_ua": 5000,
                "i_bias_ua": 300, "i_ref_ua": 100, "cg_ratio_err_pct": 100 * (600 / 660 - 1),
                "boost_ratio_err_pct": 0, "cs_ratio_err_pct": 0, "sf_ratio_err_pct": 0}
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name
    # from 0 s the average takes in the extra 1 mA pulse of 0.31 ns
    whole = figures(post("power", "--settle", "0", folder=folder))
    assert whole["i_cg_ua"] == pytest.approx(600 + 1000 * 0.31 / 2, abs=0.5)
    assert "cg_ratio_err_pct" not in whole


def test_kick_reads_a_ringing_tank_and_two_damped_ones(run_deck):
    folder = run_deck("bench_kick.sp")
    got = figures(post("kick", folder=folder))
    assert list(got) == ["ring_ratio_max", "ring_ratio_50", "ring_ratio_open", "ring_ratio_short"]
    assert got["ring_ratio_50"] < 1e-3 and got["ring_ratio_short"] < 1e-3
    assert got["ring_ratio_open"] > 0.5
    assert got["ring_ratio_max"] == got["ring_ratio_open"]


def test_a_run_whose_operating_point_fell_back_prints_nothing_and_fails(run_deck):
    folder = run_deck("op_fallback.sp")
    done = post("sp", folder=folder)
    assert done.returncode != 0 and done.stdout == ""
    assert "Transient op" in done.stderr


def test_a_truncated_raw_file_prints_nothing_and_fails(run_deck):
    folder = run_deck("bench_sp.sp")
    raw_file = folder / "sp.raw"
    raw_file.write_bytes(raw_file.read_bytes()[:-100])
    done = post("sp", folder=folder)
    assert done.returncode != 0 and done.stdout == ""
    assert "truncated" in done.stderr


def test_missing_files_log_or_frequency_points_fail(run_deck, tmp_path):
    folder = run_deck("bench_sp.sp")
    done = post("noise", folder=folder)  # no noise.raw
    assert done.returncode != 0 and done.stdout == "" and "noise.raw" in done.stderr
    done = post("sp", folder=folder, env_dir=False)  # neither SIGNOFF_DIR nor --dir
    assert done.returncode != 0 and "SIGNOFF_DIR" in done.stderr
    (folder / "run.log").unlink()
    done = post("sp", folder=folder)
    assert done.returncode != 0 and done.stdout == "" and "run.log" in done.stderr
    balun = run_deck("balun.sp")  # 1 to 10 GHz: no 0.1 GHz point for mu
    done = post("sp", folder=balun)
    assert done.returncode != 0 and done.stdout == "" and "band edge" in done.stderr


def test_a_bad_option_fails_before_anything_is_read():
    done = post("power", "--ratios", "cg=twelve", folder=ROOT)
    assert done.returncode == 2 and "--ratios" in done.stderr and done.stdout == ""
    done = post("power", "--ratios", "ref=1", folder=ROOT)
    assert done.returncode == 2 and "--ratios" in done.stderr
    assert post("nosuchbench", folder=ROOT).returncode == 2


def test_the_log_bench_fails_a_fallen_back_operating_point_and_passes_a_clean_one(run_deck):
    done = post("log", folder=run_deck("op_fallback.sp"))
    assert done.returncode != 0 and done.stdout == ""
    assert "Transient op" in done.stderr
    clean = post("log", folder=run_deck("pad_pi_loss2.sp"))
    assert clean.returncode == 0 and clean.stdout == ""


def test_noise_terms_need_per_device_densities(run_deck):
    folder = run_deck("pad_pi_loss2.sp")  # written without per-device densities
    done = post("noise", "--terms", folder=folder)
    assert done.returncode != 0 and done.stdout == "" and "per-device" in done.stderr
