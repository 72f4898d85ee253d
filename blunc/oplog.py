"""Did the operating point converge on its own? Read from ngspice's log.

The log is ngspice's stdout and stderr together (signoff saves them, in that
order of arrival, as run.log in $SIGNOFF_DIR). When the Newton iteration of an
operating point fails, ngspice 45 tries in turn dynamic gmin stepping, true
gmin stepping, source stepping and last a transient from the sources' initial
values, 'optran'. That last one is silent in the raw file: the analysis runs on
from whatever state the transient reached, which need not be a DC solution.
Each step is told in the log (strings as ngspice 45 prints them, seen in runs of
small failing decks and in its source, src/spicelib/analysis/cktop.c and
optran.c):

    Warning: singular matrix:  check node a
    Note: Starting dynamic gmin stepping
    Warning: Dynamic gmin stepping failed
    Note: Starting true gmin stepping
    Warning: True gmin stepping failed
    Note: Starting source stepping
    Warning: source stepping failed
    Note: Transient op started
    Note: Transient op finished successfully            (or:)
    Error: Transient op failed, timestep too small
    Error: The operating point could not be simulated successfully.
    doAnalyses: OP:  Timestep too small; cause unrecorded.
    op simulation(s) aborted

What counts as 'did not converge on its own' (any one fails the run):

- the transient fallback, whether it finished or not ('Transient op started',
  'Transient op finished successfully', 'Transient op failed', 'Transient
  operation point converge'): its result is not a checked DC solution;
- any failed continuation step ('gmin stepping failed' in its dynamic, true and
  spice3 forms, 'Last gmin step failed', 'source stepping failed');
- a singular matrix ('singular matrix: check node ...', 'LU Decomposition
  Failed - SINGULAR', 'KLU Matrix is SINGULAR'): a node without a DC path, or
  a Newton step that could not be solved; except the warning 'singular matrix:
  check node ...' when ngspice's gmin or source stepping that it starts next
  completes (the kit's rppd model gives a node no conductance at the first
  iteration of some corners; the stepping then reaches a converged DC solution);
- non-convergence ('DC solution failed', 'iteration limit', 'Too many
  iterations without convergence', 'non-convergence', 'no convergence');
- 'Timestep too small' (an operating point or a transient that gave up);
- an aborted analysis ('simulation(s) aborted', 'could not be simulated');
- any line holding the word 'error' ('Error: ...', 'ERROR: fatal error ...'),
  since ngspice goes on after many of its errors.

What is accepted: gmin or source stepping that completes at its first try
('Starting dynamic gmin stepping' then 'Dynamic gmin stepping completed',
'Source stepping completed', 'spice3 gmin stepping completed'). That is a
converged DC solution of the circuit itself, only reached along a homotopy;
check(strict=True) refuses it too. The deck's own title, echoed as
'Circuit: ...', is not read. An empty log is refused: nothing shows that the
deck ran.
"""

from __future__ import annotations

import re
from pathlib import Path

__all__ = ["OpLogError", "FAILURES", "STEPPING", "problems", "check", "check_file"]


class OpLogError(ValueError):
    """The log shows an operating point that did not converge on its own, or an error."""


# (pattern, why); matched case-insensitively anywhere in a line.
FAILURES = (
    (r"transient op(eration point)?\b", "the operating point fell back to a transient (optran)"),
    (r"gmin step(ping)? failed", "gmin stepping failed"),
    (r"source stepping failed", "source stepping failed"),
    (r"singular", "singular matrix: a node without a DC path"),
    (r"dc solution failed", "the DC solution failed"),
    (r"iteration limit|without convergence|non-convergence|no convergence", "no convergence"),
    (r"timestep too small", "timestep too small"),
    (r"simulation\(s\) aborted|could not be simulated", "an analysis was aborted"),
    (r"\berror\b", "ngspice reported an error"),
)

# Continuation that completed: refused only with strict=True.
STEPPING = ((r"starting (dynamic |true |spice3 )?(gmin|source) stepping",
             "the operating point needed gmin or source stepping"),)


# The warning a completed stepping recovers from, and the lines that tell the stepping's end.
RECOVERABLE = r"warning: singular matrix:\s+check node"
COMPLETED = r"(gmin|source) stepping completed"
ENDED = r"stepping failed|transient op|no\. of data rows|doing analysis"


def _recovered(lines: list[str], index: int) -> bool:
    """Whether the singular-matrix warning at lines[index] is followed by a completed
    gmin or source stepping before the stepping fails or the analysis ends."""
    for line in lines[index + 1:]:
        if re.search(COMPLETED, line, re.IGNORECASE):
            return True
        if re.search(ENDED, line, re.IGNORECASE):
            return False
    return False


def problems(text: str, strict: bool = False) -> list[tuple[str, str]]:
    """(line, why) for each line of the log that fails the run."""
    rules = FAILURES + (STEPPING if strict else ())
    found = []
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if line.lstrip().lower().startswith("circuit:"):
            continue
        if not strict and re.search(RECOVERABLE, line, re.IGNORECASE) and _recovered(lines, index):
            continue
        for pattern, why in rules:
            if re.search(pattern, line, re.IGNORECASE):
                found.append((line.strip(), why))
                break
    return found


def check(text: str, source: str = "log", strict: bool = False) -> None:
    """Raise OpLogError when the log shows an operating point that did not converge on its own."""
    if not text.strip():
        raise OpLogError(f"{source}: empty: nothing shows that the deck ran")
    found = problems(text, strict)
    if found:
        shown = "; ".join(f"'{line}' ({why})" for line, why in found[:4])
        more = f"; and {len(found) - 4} more" if len(found) > 4 else ""
        raise OpLogError(f"{source}: {shown}{more}")


def check_file(path, strict: bool = False) -> None:
    """check() on the log file at path; a missing log is refused."""
    path = Path(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise OpLogError(f"{path}: can't read the ngspice log: {error.strerror}") from None
    check(text, str(path), strict)
