"""Read ngspice wrdata tables (wr_singlescale, wr_vecnames)."""

from pathlib import Path

import numpy as np


class WaveformError(RuntimeError):
    pass


def read_table(path, columns, min_rows=2):
    """Return {name: array} for the named columns of a wrdata file.

    The file must exist, have a header naming every wanted column, and hold
    only numbers below it.
    """
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"{path}: no such file")
    lines = path.read_text().split("\n")
    lines = [line for line in lines if line.strip()]
    if len(lines) < 1 + min_rows:
        raise WaveformError(f"{path}: fewer than {min_rows} data rows")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        raise WaveformError(f"{path}: no column {', '.join(missing)} in {header}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise WaveformError(f"{path}:{number}: {len(fields)} fields, expected {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: non-finite value")
    return {name: data[:, header.index(name)] for name in columns}
