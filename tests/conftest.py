"""Shared fixtures: run one of the decks in tests/cases/ with ngspice in a fresh folder.

A test that needs ngspice fails, never skips, when ngspice is not on PATH.
"""

import shutil
import subprocess
from pathlib import Path

import pytest

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="session")
def ngspice() -> str:
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH; these tests run it")
    return path


@pytest.fixture
def run_deck(ngspice, tmp_path):
    """run_deck('name.sp') runs tests/cases/name.sp in tmp_path/name and returns that folder.

    The deck writes its raw files there; ngspice's stdout and stderr together
    are saved there as run.log, as signoff saves them.
    """

    def run(deck: str, expect_ok: bool = True) -> Path:
        folder = tmp_path / Path(deck).stem
        folder.mkdir()
        done = subprocess.run([ngspice, "-b", str(CASES / deck)], cwd=folder, stdin=subprocess.DEVNULL,
                              stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, timeout=300)
        (folder / "run.log").write_text(done.stdout)
        if expect_ok:
            assert done.returncode == 0, f"ngspice failed on {deck}:\n{done.stdout}"
        return folder

    return run
