"""Strict readers for the tables that the benches write with ngspice's wrdata."""

import math
import sys
from pathlib import Path


class RecordError(ValueError):
    """A record that is missing, short or garbled. Never read as a result."""


def read_table(path, columns):
    """Read a wrdata table written with wr_vecnames and wr_singlescale.

    Returns a dict of column name to list of floats, in file order. Every
    name in `columns` must be in the header, and every row must be complete.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such record")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise RecordError(f"{path}: no data rows")

    header = [name.lower() for name in lines[0]]
    missing = [name for name in columns if name.lower() not in header]
    if missing:
        raise RecordError(f"{path}: columns {missing} not in header {header}")

    table = {name: [] for name in header}
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(header):
            raise RecordError(f"{path}:{number}: {len(row)} fields, header has {len(header)}")
        for name, field in zip(header, row):
            try:
                value = float(field)
            except ValueError:
                raise RecordError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise RecordError(f"{path}:{number}: {field} in column {name}")
            table[name].append(value)

    return {name: table[name.lower()] for name in columns}


def show(name, value):
    """Print a figure as signoff reads it."""
    print(f"{name} = {value:.6g}")


def command(work, *arguments):
    """Run a bench's work; a refused record prints why on stderr and gives exit status 1."""
    try:
        work(*arguments)
    except RecordError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0
