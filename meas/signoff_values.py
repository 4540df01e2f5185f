"""Reader of the values.csv that `signoff sim` and `signoff run` leave in
spec/: one line a figure, with the columns row, where, value, unit, netlist."""

import csv
from pathlib import Path


class SignoffTableError(RuntimeError):
    """A signoff table that is missing or can't be read."""


def read_values(path, columns):
    """The lines of a values.csv as dicts; fails unless it has the columns."""
    path = Path(path)
    if not path.is_file():
        raise SignoffTableError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(columns) - set(reader.fieldnames or [])
        if missing:
            raise SignoffTableError(f"{path}: not a values table, no {', '.join(sorted(missing))} column")
        return list(reader)
