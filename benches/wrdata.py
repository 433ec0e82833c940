import os

import numpy as np


class WrdataError(Exception):
    pass


def read(path, columns):
    """The rows of an ngspice wrdata file, each of this many numbers, two or more rows, all finite."""
    if not os.path.isfile(path):
        raise WrdataError(f"{path}: no such file")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != columns:
                raise WrdataError(f"{path}:{number}: expected {columns} columns, got {len(fields)}")
            try:
                rows.append([float(field) for field in fields])
            except ValueError:
                raise WrdataError(f"{path}:{number}: not a number: {line.strip()[:60]}") from None
    if len(rows) < 2:
        raise WrdataError(f"{path}: {len(rows)} points, needs two or more")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise WrdataError(f"{path}: NaN or infinite values")
    return data


def sweep(path, vectors, complex_values=False):
    """Rising scale and vectors of a wrdata file. wrdata repeats the scale before each vector, and
    writes a complex vector as its real and imaginary parts."""
    width = 3 if complex_values else 2
    data = read(path, width * vectors)
    scale = data[:, 0]
    for index in range(1, vectors):
        if not np.array_equal(data[:, width * index], scale):
            raise WrdataError(f"{path}: the scale of vector {index + 1} differs from the first")
    if np.any(np.diff(scale) <= 0):
        raise WrdataError(f"{path}: the frequency does not rise from line to line")
    if complex_values:
        return scale, [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(vectors)]
    return scale, [data[:, 2 * k + 1] for k in range(vectors)]
