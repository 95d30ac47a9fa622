"""ngspice wrdata files"""

import numpy as np

from measure import MeasureError


def read_wrdata(path, min_rows=2):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line for line in handle.read().splitlines() if line.strip()]
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from error
    if len(lines) < 1 + min_rows:
        raise MeasureError(f"{path}: fewer than {min_rows} data rows")
    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    columns = {}
    for index, name in enumerate(names):
        columns.setdefault(name, data[:, index])
    return names, columns


def column(columns, name, path="data"):
    """One named column, or a clear error."""
    if name not in columns:
        raise MeasureError(f"{path}: no column {name!r} (have {', '.join(columns)})")
    return columns[name]
