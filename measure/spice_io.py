"""Readers for ngspice wrdata tables and 'name = value' result lines."""

import os
import re

import numpy as np

from measure.common import MeasureError

VALUE_LINE = re.compile(r"^\s*([A-Za-z_][\w.()\[\]]*)\s*=\s*(\S+)")


def source_text(source):
    """Text of a path, or the source itself when it is a string holding a newline."""
    if isinstance(source, str) and "\n" in source:
        return source, "text"
    if isinstance(source, (str, os.PathLike)):
        path = os.fspath(source)
        if not os.path.isfile(path):
            raise MeasureError(f"{path}: no such file")
        with open(path, encoding="utf-8", errors="replace") as handle:
            return handle.read(), path
    raise MeasureError(f"expected a path or text, got {type(source).__name__}")


def _numbers(tokens):
    try:
        return [float(token) for token in tokens]
    except ValueError:
        return None


def read_print_table(source):
    """Numeric columns of a wrdata file as [rows, columns]; a wr_vecnames header is skipped."""
    text, name = source_text(source)
    rows = []
    width = None
    header = False
    for number, line in enumerate(text.splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        values = _numbers(tokens)
        if values is None:
            if not rows and not header:
                header = True
                continue
            raise MeasureError(f"{name}:{number}: not numeric: {line.strip()[:60]!r}")
        if width is None:
            width = len(values)
        if len(values) != width:
            raise MeasureError(f"{name}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)

    if not rows:
        raise MeasureError(f"{name}: no data rows")
    if width < 2:
        raise MeasureError(f"{name}: a single column, expected a scale and at least one vector")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        row = int(np.argwhere(~np.isfinite(table))[0][0])
        raise MeasureError(f"{name}: non-finite value in data row {row + 1}")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{name}: first column (time or frequency) decreases")
    return table


def read_values(source, names=None):
    """Numbers from 'name = value' lines (names in lower case, as ngspice prints them).

    With names given, each must appear with a finite value; other lines are ignored.
    """
    text, origin = source_text(source)
    found = {}
    for line in text.splitlines():
        match = VALUE_LINE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))

    wanted = sorted(found) if names is None else [name.lower() for name in names]
    if not wanted:
        raise MeasureError(f"{origin}: no 'name = value' line")
    values = {}
    for name in wanted:
        if name not in found:
            raise MeasureError(f"{origin}: no value for {name}")
        numbers = _numbers(found[name])
        if numbers is None:
            if names is None:
                continue
            raise MeasureError(f"{origin}: value of {name} is not a number: {found[name][0]!r}")
        if not np.all(np.isfinite(numbers)):
            raise MeasureError(f"{origin}: value of {name} is not finite")
        if len(set(numbers)) > 1:
            raise MeasureError(f"{origin}: {name} appears with different values {numbers}")
        values[name] = numbers[0]
    if not values:
        raise MeasureError(f"{origin}: no numeric 'name = value' line")
    return values


def load_table(path):
    """(path, [rows, columns]) of a numeric wrdata file that a run must have written."""
    path = os.fspath(path)
    if not os.path.isfile(path):
        raise MeasureError(f"{path} was not written")
    try:
        return path, np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from error


def read_pairs(path, vectors):
    """A wrdata file of the given number of real vectors, each a (time, value) column pair, as [rows, 2 x vectors].

    Unlike read_print_table, time may start again, as where several runs were appended to one file.
    """
    path, table = load_table(path)
    if table.shape[1] != 2 * vectors:
        raise MeasureError(f"{path}: expected {vectors} time-value pairs a row, got {table.shape[1]} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return table
