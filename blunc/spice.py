"""Run the model's own ngspice decks on the netlist that signoff simulates.

A command bench (signoff's `command = ...` with `cell = "blunc_core"`) is given, in its
environment, SIGNOFF_HEADER (models, corner, temperature, .param vdd), SIGNOFF_NETLIST (the
extracted blunc_core, or its schematic under --schematic) and SIGNOFF_DIR (its own folder).
Each deck written here starts with those two files and then the parts of blunc that stay
outside the drawn core (the inductors, the route resistances, the macro), so that the model's
block simulations see the same circuit as the sign-off benches.

run() writes DECK.sp into the folder, runs ngspice there in batch mode and returns its output.
It raises SimulationError when ngspice exits non-zero, prints an error, reaches its operating
point other than on its own (blunc.oplog), or leaves out a value that the deck was asked to
print: a simulation that fails never yields a figure.
"""

from __future__ import annotations

import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from blunc import oplog

__all__ = ["SimulationError", "Setup", "setup_from_env", "run", "values"]

# Lines of an ngspice log that make its results worthless.
_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error"
    r"|Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter"
    r"|Unable to open input file|^Too (few|many) parameters for subcircuit",
    re.M | re.I,
)
_VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$", re.M)


class SimulationError(RuntimeError):
    """An ngspice run of the model failed; its figures must not be used."""


@dataclass(frozen=True)
class Setup:
    """Where a command bench's decks run and what they include."""

    folder: Path
    header: Path
    netlist: Path
    root: Path

    def head(self, title: str, macro: bool = True) -> str:
        """A deck's title and includes: the corner, the core, and (macro=True) what sits around it."""
        lines = [title, f".include {self.header}", f".include {self.netlist}"]
        if macro:
            lines += [f".include {self.root / 'blocks' / name}"
                      for name in ("blunc_ind.spice", "blunc_routes.spice", "blunc.spice")]
        return "\n".join(lines) + "\n"


def setup_from_env(environ=os.environ) -> Setup:
    """The Setup that signoff gives a command bench; a missing variable is an error."""
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not environ.get(name)]
    if missing:
        raise SimulationError(f"not run by signoff: {', '.join(missing)} not set")
    return Setup(Path(environ["SIGNOFF_DIR"]), Path(environ["SIGNOFF_HEADER"]),
                 Path(environ["SIGNOFF_NETLIST"]), Path.cwd())


def values(text: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log (echo and print of real scalars)."""
    return {name.lower(): float(number) for name, number in _VALUE.findall(text)}


def run(setup: Setup, name: str, deck: str, wanted=(), minutes: float = 20) -> str:
    """Write setup.folder/NAME.sp, run ngspice -b on it, and return its log.

    wanted: names that the log must print as 'name = number'. A missing one, an error line or a
    non-zero exit raises SimulationError naming the deck and its log.
    """
    folder = Path(setup.folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{path} ran past {minutes} minutes") from error
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not on PATH") from error
    text = done.stdout + done.stderr
    log.write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice stopped with code {done.returncode} on {path}; see {log}")
    try:
        oplog.check(text, str(log))
    except oplog.OpLogError as error:
        raise SimulationError(f"{path}: the operating point did not converge on its own: {error}") from None
    bad = _ERROR.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:].split("\n", 1)[0].strip()
        raise SimulationError(f"{path}: {line}; see {log}")
    found = values(text)
    lost = [want for want in wanted if want.lower() not in found]
    if lost:
        raise SimulationError(f"{path} printed no {', '.join(lost)}; see {log}")
    return text
