# ==============================================================================
# wrdata.py  -  reader for ngspice wrdata files
# ==============================================================================
"""Read the columns that ngspice's wrdata writes, refusing anything short or garbled."""

import math
import os


class DataError(Exception):
    pass


def resolve(path):
    # post scripts start in the project root; the bench wrote into its run folder
    if os.path.isabs(path) or os.path.exists(path):
        return path
    run = os.environ.get("SIGNOFF_DIR", "")
    return os.path.join(run, path) if run else path


def read_columns(path, columns, min_rows=2):
    """Rows of the first `columns` numbers of each line; every line must hold a multiple of them."""
    path = resolve(path)
    if not os.path.isfile(path):
        raise DataError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) % columns:
                raise DataError(f"{path}:{number}: {len(fields)} fields, expected a multiple of {columns}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise DataError(f"{path}:{number}: not a number: {line.strip()[:60]}")
            if not all(math.isfinite(value) for value in values):
                raise DataError(f"{path}:{number}: value not finite")
            rows.append(values)
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} rows, expected at least {min_rows}")
    return rows
