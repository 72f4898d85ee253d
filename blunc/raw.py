"""Read ngspice raw files into numpy arrays.

An ngspice raw file holds one or more plots, one after another (``write f.raw
noise1.all noise2.all`` writes two). Each plot is a text header and its data::

    Title: * the deck's title line
    Date: Wed Dec 23 03:16:53  2026
    Plotname: SP Analysis
    Flags: complex                  real or complex; 'padded' or 'unpadded' may follow
    No. Variables: 21
    No. Points: 5
    Command: ngspice-45, ...        any number of Command: and Option: lines
    Variables:
    <tab>0<tab>frequency<tab>frequency
    <tab>1<tab>s_1_1<tab>s-param
    ...
    Binary:                         or Values: for the ASCII form

Binary data is No. Points rows of No. Variables little-endian doubles, two
(real, imaginary) per value in a complex plot: points x variables x 8 bytes, or
x 16. ASCII data is, per point, its index and then one value a line, 're,im'
in a complex plot. The first variable is the plot's scale (time, frequency).

A file is read whole or refused with RawFileError (a ValueError): a header
that is not ngspice's, fewer data bytes or values than the header promises, a
vector asked for that the plot does not hold. No partial data is returned.
Variable names are lower-cased. A node voltage can be asked for as 'v(x)' or
'x', a branch current as 'i(v1)' or 'v1#branch', whichever the file holds.
"""

from __future__ import annotations

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

__all__ = ["RawFileError", "Plot", "read", "find", "read_plot"]


class RawFileError(ValueError):
    """A raw file that can't be read whole, or a vector it does not hold."""


@dataclass(frozen=True, eq=False)
class Plot:
    """One plot of a raw file: its header and one read-only array per variable."""

    source: str
    title: str
    date: str
    name: str  # the Plotname line, e.g. 'SP Analysis', 'Noise Spectral Density Curves'
    is_complex: bool
    variables: tuple[str, ...]  # lower-cased, in file order; the first is the scale
    types: tuple[str, ...]  # 'frequency', 'voltage', 's-param', ...
    arrays: dict[str, np.ndarray] = field(repr=False)

    @property
    def points(self) -> int:
        return len(self.arrays[self.variables[0]])

    @property
    def scale(self) -> np.ndarray:
        return self.arrays[self.variables[0]]

    def _resolve(self, name: str) -> str | None:
        for alias in _aliases(name):
            if alias in self.arrays:
                return alias
        return None

    def __contains__(self, name: str) -> bool:
        return self._resolve(name) is not None

    def __getitem__(self, name: str) -> np.ndarray:
        key = self._resolve(name)
        if key is None:
            raise RawFileError(
                f"{self.source}: plot '{self.name}' has no vector '{name}' "
                f"(it has {', '.join(self.variables)})"
            )
        return self.arrays[key]


def _aliases(name: str):
    """The names under which ngspice may have written one vector."""
    yield name.lower()
    key = re.sub(r"\s+", "", name.lower())
    yield key
    voltage = re.fullmatch(r"v\(([^,()]+)\)", key)
    current = re.fullmatch(r"i\(([^,()]+)\)", key)
    if voltage:
        yield voltage[1]
    elif current:
        yield current[1] + "#branch"
    elif key.endswith("#branch"):
        yield f"i({key[:-len('#branch')]})"
    elif "(" not in key:
        yield f"v({key})"


def read(path, duplicates: str = "refuse") -> list[Plot]:
    """Every plot of the raw file at path, in file order.

    A plot that names a variable twice is refused, unless duplicates is "number":
    then the second copy is read as 'name#2', the third as 'name#3' (ngspice's
    per-device noise vectors of the PSP model name their flicker term twice)."""
    if duplicates not in ("refuse", "number"):
        raise ValueError(f"duplicates must be 'refuse' or 'number', not {duplicates!r}")
    path = Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise RawFileError(f"{path}: can't read: {error.strerror}") from None
    plots, position = [], 0
    while data[position:].strip():
        plot, position = _read_plot(data, position, str(path), duplicates)
        plots.append(plot)
    if not plots:
        raise RawFileError(f"{path}: empty file, no plot")
    return plots


def find(plots: list[Plot], *names: str) -> Plot:
    """The one plot that holds every vector named."""
    holding = [plot for plot in plots if all(name in plot for name in names)]
    source = plots[0].source if plots else "raw file"
    if not holding:
        raise RawFileError(
            f"{source}: no plot holds {', '.join(names)} "
            f"(plots: {'; '.join(plot.name + ': ' + ', '.join(plot.variables) for plot in plots)})"
        )
    if len(holding) > 1:
        raise RawFileError(f"{source}: {len(holding)} plots hold {', '.join(names)}; expected one")
    return holding[0]


def read_plot(path, *names: str) -> Plot:
    """The one plot of the file at path that holds every vector named."""
    return find(read(path), *names)


_KEYS = ("title", "date", "plotname", "flags", "no. variables", "no. points",
         "dimensions", "command", "option", "variables", "binary", "values")


def _line(data: bytes, position: int, source: str) -> tuple[str, int]:
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"{source}: header cut short at byte {position}")
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _count(text: str, what: str, source: str) -> int:
    if not re.fullmatch(r"\s*\d+\s*", text):
        raise RawFileError(f"{source}: malformed header: '{what}: {text.strip()}'")
    return int(text)


def _read_plot(data: bytes, position: int, source: str, duplicates: str = "refuse") -> tuple[Plot, int]:
    start = position
    header: dict[str, str] = {}
    names: list[str] = []
    types: list[str] = []
    while True:
        line, position = _line(data, position, source)
        if not header and not line.strip():
            continue  # blank lines between plots of an ASCII file
        key, colon, value = line.partition(":")
        key = key.strip().lower()
        if not colon or key not in _KEYS:
            raise RawFileError(f"{source}: malformed header at byte {start}: '{line[:60]}'")
        if not header and key != "title":
            raise RawFileError(f"{source}: malformed header at byte {start}: a plot starts with 'Title:', not '{line[:60]}'")
        if key == "dimensions":
            raise RawFileError(f"{source}: multi-dimensional plots (Dimensions: {value.strip()}) are not read")
        if key in ("command", "option"):
            continue
        if key in header:
            raise RawFileError(f"{source}: malformed header: '{key}' given twice in one plot")
        header[key] = value.strip()
        if key == "variables":
            if "no. variables" not in header or "no. points" not in header:
                raise RawFileError(f"{source}: malformed header: 'Variables:' before 'No. Variables:' and 'No. Points:'")
            count = _count(header["no. variables"], "No. Variables", source)
            if count < 1:
                raise RawFileError(f"{source}: malformed header: no variables")
            for index in range(count):
                line, position = _line(data, position, source)
                # ngspice writes '<tab>index<tab>name<tab>type[<tab>...]'; a name may hold
                # spaces (noise vectors such as 'onoise_r1_body thermal noise').
                words = [word.strip() for word in line.split("\t") if word.strip()] if "\t" in line else line.split()
                if len(words) < 3 or words[0] != str(index):
                    raise RawFileError(f"{source}: malformed variable line {index}: '{line[:60]}'")
                if any(word.lower().startswith("dims=") for word in words[3:]):
                    raise RawFileError(f"{source}: variable '{words[1]}' has its own dimensions; not read")
                name = words[1].lower()
                if name in names:
                    if duplicates == "refuse":
                        raise RawFileError(f"{source}: a variable is named twice in plot '{header.get('plotname')}': '{name}'")
                    copy = 2
                    while f"{name}#{copy}" in names:
                        copy += 1
                    name = f"{name}#{copy}"
                names.append(name)
                types.append(words[2].lower())
        if key in ("binary", "values"):
            break
    for needed in ("plotname", "flags", "no. variables", "no. points", "variables"):
        if needed not in header:
            raise RawFileError(f"{source}: malformed header: no '{needed}' line in the plot at byte {start}")
    flags = header["flags"].lower().split()
    if flags.count("real") + flags.count("complex") != 1 or set(flags) - {"real", "complex", "padded", "unpadded"}:
        raise RawFileError(f"{source}: malformed header: 'Flags: {header['flags']}'")
    is_complex = "complex" in flags
    points = _count(header["no. points"], "No. Points", source)
    if points < 1:
        raise RawFileError(f"{source}: plot '{header['plotname']}' has no points")
    nvars = len(names)
    if "binary" in header:
        values, position = _binary(data, position, points, nvars, is_complex, source, header["plotname"])
    else:
        values, position = _ascii(data, position, points, nvars, is_complex, source, header["plotname"])
    arrays = {}
    for column, name in enumerate(names):
        array = np.ascontiguousarray(values[:, column])
        array.setflags(write=False)
        arrays[name] = array
    plot = Plot(source, header["title"], header.get("date", ""), header["plotname"], is_complex,
                tuple(names), tuple(types), arrays)
    return plot, position


def _binary(data, position, points, nvars, is_complex, source, plotname):
    width = 16 if is_complex else 8
    size = points * nvars * width
    if len(data) - position < size:
        raise RawFileError(
            f"{source}: truncated: plot '{plotname}' needs {size} data bytes "
            f"({points} points x {nvars} variables x {width}), the file has {len(data) - position}"
        )
    flat = np.frombuffer(data, dtype="<f8", count=size // 8, offset=position)
    if is_complex:
        values = (flat[0::2] + 1j * flat[1::2]).reshape(points, nvars)
    else:
        values = flat.reshape(points, nvars).astype(float)
    return values, position + size


def _ascii(data, position, points, nvars, is_complex, source, plotname):
    values = np.empty((points, nvars), dtype=complex if is_complex else float)
    needed = points * (nvars + 1)
    tokens: list[str] = []
    while len(tokens) < needed:
        if position >= len(data):
            raise RawFileError(
                f"{source}: truncated: plot '{plotname}' needs {points} points of {nvars} values, "
                f"the file ends after {len(tokens) // (nvars + 1)}"
            )
        if data.find(b"\n", position) < 0:  # a value cut short may still parse: refuse it
            raise RawFileError(f"{source}: truncated: plot '{plotname}' ends inside a line")
        line, position = _line(data, position, source)
        tokens.extend(line.split())
    if len(tokens) != needed:
        raise RawFileError(f"{source}: malformed values in plot '{plotname}': a point has more values than variables")
    for point in range(points):
        row = tokens[point * (nvars + 1):(point + 1) * (nvars + 1)]
        if row[0] != str(point):
            raise RawFileError(f"{source}: malformed values in plot '{plotname}': point {point} is numbered '{row[0]}'")
        try:
            for column, word in enumerate(row[1:]):
                if is_complex:
                    real, comma, imag = word.partition(",")
                    if not comma:
                        raise ValueError(word)
                    values[point, column] = complex(float(real), float(imag))
                else:
                    values[point, column] = float(word)
        except ValueError:
            raise RawFileError(f"{source}: malformed value '{word}' at point {point} of plot '{plotname}'") from None
    return values, position
