# ----------------------------------------------------------------------------
# table.py : reading and checking sweep tables
# ----------------------------------------------------------------------------
import csv
import math

import numpy as np

REQUIRED = ["corner", "w_um", "l_um", "vds", "vsb", "vgs", "id", "gm", "gds", "cgg", "gmb",
            "cgs", "cdg", "cov", "cj", "vdsat", "sth", "sfl"]


class TableError(ValueError):
    """A sweep table that cannot be fitted."""


def load(path):
    """Numeric columns of a sweep table; any defect raises TableError."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise TableError(f"{path}: cannot open ({error.strerror})") from error
    with handle:
        reader = csv.reader(handle)
        try:
            header = next(reader)
        except StopIteration:
            raise TableError(f"{path}: empty table") from None
        missing = [name for name in REQUIRED if name not in header]
        if missing:
            raise TableError(f"{path}: missing column(s) {', '.join(missing)}")
        index = {name: header.index(name) for name in REQUIRED}

        columns = {name: [] for name in REQUIRED}
        for line, row in enumerate(reader, start=2):
            if len(row) != len(header):
                raise TableError(f"{path}: line {line} has {len(row)} cells, header has {len(header)}")
            for name, position in index.items():
                text = row[position]
                try:
                    value = float(text)
                except ValueError:
                    raise TableError(f"{path}: line {line}, column {name}: '{text}' is not a number") from None
                if not math.isfinite(value):
                    raise TableError(f"{path}: line {line}, column {name}: {text} is not finite")
                columns[name].append(value)

    if not columns["id"]:
        raise TableError(f"{path}: no data rows")
    return {name: np.array(values) for name, values in columns.items()}
