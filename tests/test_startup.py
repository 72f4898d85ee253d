"""python3 -m blunc.post startup: start-up ratios and gate-line overshoot from tests/cases/startup_contract.sp."""

import math
import os
import shutil
import subprocess
import sys

import pytest

from conftest import ROOT

L, C = 6.3326e-6, 1e-9  # the contract deck's series RLC filters


RATIOS = "cg=10,boost=24,cs=132,sf=100"  # the contract deck's, whatever the default


def post(*args, folder, ratios=RATIOS):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "blunc.post", "startup", "--ratios", ratios, *args], cwd=ROOT,
                          env=env, capture_output=True, text=True, timeout=120)


def figures(done):
    assert done.returncode == 0, done.stderr
    assert done.stderr == ""
    values = {}
    for line in done.stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not 'name = value': {line!r}"
        values[name] = float(value)
    return values


def failed(done, words):
    assert done.returncode != 0 and done.stdout == ""
    assert words in done.stderr, done.stderr


def overshoot_pct(r):
    """Step overshoot of a series RLC low-pass: exp(-pi*z/sqrt(1 - z^2)), z = R/2*sqrt(C/L)."""
    z = r / 2 * math.sqrt(C / L)
    return 100 * math.exp(-math.pi * z / math.sqrt(1 - z * z))


def test_a_known_ramp_reads_each_stage_against_its_ratio_in_its_window(run_deck):
    folder = run_deck("startup_contract.sp")
    got = figures(post(folder=folder))
    assert list(got)[:6] == ["ratio_err_max_pct", "bias_overshoot_pct", "cg_ratio_err_pct", "boost_ratio_err_pct",
                             "cs_ratio_err_pct", "sf_ratio_err_pct"]
    expected = {"cg_ratio_err_pct": 3, "boost_ratio_err_pct": -5, "cs_ratio_err_pct": 0, "sf_ratio_err_pct": 2,
                "ratio_err_max_pct": 5}
    for name, value in expected.items():
        assert got[name] == pytest.approx(value, abs=1e-6), name
    # the cs current rises 5 % a microsecond: a window 10 us earlier reads 50 % low
    early = figures(post("--settle-at", "10e-6", folder=folder))
    assert early["cs_ratio_err_pct"] == pytest.approx(-50, abs=1e-6)
    assert early["cg_ratio_err_pct"] == pytest.approx(3, abs=1e-6)
    # and the ratios are the option's: sf against 102 reads 0
    other = figures(post(folder=folder, ratios="cg=10,boost=24,cs=132,sf=102"))
    assert other["sf_ratio_err_pct"] == pytest.approx(0, abs=1e-6)


def test_a_known_overshoot_reads_right_up_and_down(run_deck):
    folder = run_deck("startup_contract.sp")
    got = figures(post(folder=folder))
    assert got["vb_cg_overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert got["vb_sf_overshoot_pct"] == pytest.approx(0, abs=1e-6)
    assert got["vb_bst_overshoot_pct"] == pytest.approx(overshoot_pct(79.577), abs=0.01)
    assert got["vb_cs_overshoot_pct"] == pytest.approx(overshoot_pct(47.746), abs=0.01)
    assert got["vb_cas_overshoot_pct"] == pytest.approx(overshoot_pct(111.41), abs=0.01)
    assert got["bias_overshoot_pct"] == got["vb_cs_overshoot_pct"]
    steps = {line: got[f"{line}_step_mv"] for line in ("vb_cg", "vb_bst", "vb_cs", "vb_cas", "vb_sf")}
    assert steps == pytest.approx({"vb_cg": 60, "vb_bst": 60, "vb_cs": 60, "vb_cas": -50, "vb_sf": 70}, abs=1e-3)


def test_a_truncated_raw_file_fails(run_deck):
    folder = run_deck("startup_contract.sp")
    raw_file = folder / "startup.raw"
    raw_file.write_bytes(raw_file.read_bytes()[:-100])
    failed(post(folder=folder), "truncated")


def test_a_missing_vector_or_a_window_outside_the_run_fails(run_deck):
    folder = run_deck("startup_contract.sp")
    failed(post("--step-at", "40e-6", "--settle-at", "35e-6", folder=folder), "outside the run")
    failed(post("--settle-at", "21e-6", folder=folder), "after the step")
    failed(post("--final", "15e-6", folder=folder), "before the step")
    failed(post("--step-at", "25e-6", "--settle-at", "25e-6", folder=folder), "no step to measure")
    shutil.copy(folder / "startup_no_vb_sf.raw", folder / "startup.raw")
    failed(post(folder=folder), "vb_sf")
    (folder / "startup.raw").unlink()
    failed(post(folder=folder), "startup.raw")


def test_a_bad_ratio_fails_before_anything_is_read():
    done = subprocess.run([sys.executable, "-m", "blunc.post", "startup", "--dir", str(ROOT), "--ratios", "cg=10"],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert done.returncode == 2 and "--ratios" in done.stderr and done.stdout == ""
