"""Reading of ngspice wrdata files."""

from pathlib import Path
from typing import NamedTuple

import numpy as np


class MeasureError(Exception):
    """A waveform or bit stream that cannot be measured."""


class Waves(NamedTuple):
    """Time (s) and the vectors of one wrdata file, keyed by lower-case name."""

    time: np.ndarray
    vectors: dict

    def vector(self, name):
        """The named vector; its unit is the simulator's (V or A)."""
        key = name.lower()
        if key not in self.vectors:
            raise MeasureError(f"vector {name!r} is absent (have {', '.join(self.vectors)})")
        return self.vectors[key]


def finite_values(values, what, least=1):
    """values as a 1-D float array of at least `least` finite numbers; what names them in errors."""
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size < least:
        raise MeasureError(f"{what} needs at least {least} values")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds NaN or infinity")
    return array


def checked_trace(t, *vectors):
    """Time and vectors as float arrays, checked for length, finiteness and order."""
    time = np.asarray(t, dtype=float)
    if time.ndim != 1 or time.size < 2:
        raise MeasureError("a trace needs at least two time points")
    if not np.all(np.isfinite(time)):
        raise MeasureError("time holds NaN or infinity")
    step = np.diff(time)
    if np.any(step <= 0):
        index = int(np.argmax(step <= 0)) + 1
        raise MeasureError(f"time is not increasing at point {index} ({time[index]:.6g} s)")

    arrays = []
    for number, vector in enumerate(vectors):
        values = np.asarray(vector, dtype=float)
        if values.shape != time.shape:
            raise MeasureError(f"vector {number} has {values.size} points against {time.size} of time")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"vector {number} holds NaN or infinity")
        arrays.append(values)
    return (time, *arrays)


def _is_number(token):
    try:
        float(token)
    except ValueError:
        return False
    return True


def _parse_rows(lines, first_line):
    rows = [line.split() for line in lines]
    width = len(rows[0])
    for offset, row in enumerate(rows):
        if len(row) != width:
            raise MeasureError(
                f"line {first_line + offset} has {len(row)} columns, expected {width}")

    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        for offset, row in enumerate(rows):
            for token in row:
                if not _is_number(token):
                    raise MeasureError(
                        f"line {first_line + offset}: non-numeric token {token!r}") from None
        raise
    if not np.all(np.isfinite(table)):
        offset = int(np.argmax(~np.all(np.isfinite(table), axis=1)))
        raise MeasureError(f"line {first_line + offset} holds NaN or infinity")
    return table


def _layout_from_header(header):
    """Vector names and whether time repeats before every vector."""
    scale = header[0]
    paired = (len(header) % 2 == 0
              and all(token == scale for token in header[0::2]))
    names = header[1::2] if paired else header[1:]
    return list(names), paired


def _layout_from_names(names, columns):
    if columns == 2 * len(names):
        return True
    if columns == len(names) + 1:
        return False
    raise MeasureError(
        f"{columns} columns fit neither {len(names)} time/value pairs nor one time column "
        f"and {len(names)} vectors")


def read_wrdata(path, names=None):
    """Read a wrdata file written by ngspice into Waves.

    Both layouts are accepted: a time column before every vector (the default) and one
    time column followed by every vector (wr_singlescale). With wr_vecnames the names
    come from the header and `names`, if given, lists vectors that must be present.
    Without a header `names` gives the vectors in the order they were written.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"{path}: {error}") from None

    numbered = [(number, line) for number, line in enumerate(text.splitlines(), start=1)
                if line.strip()]
    if not numbered:
        raise MeasureError(f"{path}: empty file")

    # header row
    first_tokens = numbered[0][1].split()
    header = None
    if not any(_is_number(token) for token in first_tokens):
        header = [token.lower() for token in first_tokens]
        numbered = numbered[1:]
        if not numbered:
            raise MeasureError(f"{path}: header but no data")
    elif not all(_is_number(token) for token in first_tokens):
        bad = next(token for token in first_tokens if not _is_number(token))
        raise MeasureError(f"{path}: line {numbered[0][0]}: non-numeric token {bad!r}")

    # data rows
    line_numbers = [number for number, _ in numbered]
    if line_numbers != list(range(line_numbers[0], line_numbers[0] + len(line_numbers))):
        raise MeasureError(f"{path}: blank line inside the data")
    try:
        table = _parse_rows([line for _, line in numbered], line_numbers[0])
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
    columns = table.shape[1]

    # column layout
    if header is not None:
        if len(header) != columns:
            raise MeasureError(f"{path}: header has {len(header)} names for {columns} columns")
        vector_names, paired = _layout_from_header(header)
    else:
        if not names:
            raise MeasureError(f"{path}: no header, so the vector names must be given")
        vector_names = [name.lower() for name in names]
        paired = _layout_from_names(vector_names, columns)
    if len(set(vector_names)) != len(vector_names):
        raise MeasureError(f"{path}: repeated vector name in {vector_names}")
    if not vector_names:
        raise MeasureError(f"{path}: no vectors")

    time = table[:, 0]
    if paired:
        for number in range(1, len(vector_names)):
            if not np.array_equal(table[:, 2 * number], time):
                raise MeasureError(f"{path}: time column of {vector_names[number]!r} differs")
        data = table[:, 1::2]
    else:
        data = table[:, 1:]

    try:
        checked_trace(time)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None

    waves = Waves(time, {name: data[:, k].copy() for k, name in enumerate(vector_names)})
    if header is not None and names:
        for name in names:
            waves.vector(name)
    return waves
