"""blunc.oplog: an operating point that did not converge on its own fails the run."""

import pytest

from blunc import oplog


def test_a_log_with_the_transient_fallback_fails(run_deck):
    folder = run_deck("op_fallback.sp")
    log = (folder / "run.log").read_text()
    assert "Transient op finished successfully" in log  # ngspice went on as if nothing happened
    with pytest.raises(oplog.OpLogError, match="Transient op started.*fell back to a transient"):
        oplog.check_file(folder / "run.log")


def test_a_clean_log_passes(run_deck):
    folder = run_deck("bench_sp.sp")
    oplog.check_file(folder / "run.log")
    oplog.check_file(folder / "run.log", strict=True)


def test_a_circuit_without_an_operating_point_fails(run_deck):
    folder = run_deck("op_no_solution.sp", expect_ok=False)
    reasons = {why for _, why in oplog.problems((folder / "run.log").read_text())}
    assert "singular matrix: a node without a DC path" in reasons
    assert "gmin stepping failed" in reasons and "source stepping failed" in reasons
    assert "an analysis was aborted" in reasons
    with pytest.raises(oplog.OpLogError):
        oplog.check_file(folder / "run.log")


def test_gmin_stepping_that_completes_passes_unless_strict(run_deck):
    folder = run_deck("op_gmin_stepping.sp")
    assert "Dynamic gmin stepping completed" in (folder / "run.log").read_text()
    oplog.check_file(folder / "run.log")
    with pytest.raises(oplog.OpLogError, match="gmin or source stepping"):
        oplog.check_file(folder / "run.log", strict=True)


@pytest.mark.parametrize("line", [
    "doAnalyses: TRAN:  Timestep too small; trouble with node 'x'",
    "Error: Transient op failed, timestep too small",
    "Trying gmin =   1.0000E-03 Warning: Further gmin increment",  # not failing alone ...
    "Warning: non-convergence, node x is nan",
    "ERROR: fatal error in ngspice, exit(1)",
    "Error on line 3 : r1 a b  : unknown model",
    "Warning (Factor): KLU Matrix is SINGULAR",
])
def test_each_failure_message_is_caught(line):
    found = oplog.problems(line)
    if "Further gmin increment" in line:
        assert found == []  # ... a step of dynamic gmin stepping that it retries
    else:
        assert found and found[0][0] == line


def test_the_decks_title_and_figure_names_are_not_read_as_failures():
    text = ("Circuit: * singular error test\n"
            "gain_error_db = 0.1\n"
            "Note: Simulation executed from .control section\n")
    assert oplog.problems(text) == []


def test_an_empty_or_missing_log_fails(tmp_path):
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(oplog.OpLogError, match="empty"):
        oplog.check_file(tmp_path / "run.log")
    with pytest.raises(oplog.OpLogError, match="can't read"):
        oplog.check_file(tmp_path / "absent.log")


# A singular first Newton step that dynamic gmin stepping recovers from (as ngspice 45
# printed it for the whole macro at ss_hot), and the same warning with no recovery.
RECOVERED = """Using SPARSE 1.3 as Direct Linear Solver
Warning: singular matrix:  check node xdut.xcore.xboost.g2

Note: Starting dynamic gmin stepping
Note: Dynamic gmin stepping completed

No. of Data Rows : 40
"""
NOT_RECOVERED = """Using SPARSE 1.3 as Direct Linear Solver
Warning: singular matrix:  check node xdut.xcore.xboost.g2

No. of Data Rows : 40
"""


def test_a_singular_step_that_gmin_stepping_recovers_passes_unless_strict():
    oplog.check(RECOVERED)
    with pytest.raises(oplog.OpLogError, match="singular"):
        oplog.check(RECOVERED, strict=True)


def test_a_singular_matrix_that_nothing_recovers_fails():
    with pytest.raises(oplog.OpLogError, match="singular"):
        oplog.check(NOT_RECOVERED)
    failed = NOT_RECOVERED.replace("\nNo. of", "\nNote: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNo. of")
    with pytest.raises(oplog.OpLogError):
        oplog.check(failed)
