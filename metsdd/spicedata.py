"""Reading of the column files that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np


class DataError(ValueError):
    """A simulation output file is missing, empty or garbled."""


def read_columns(path, names):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict from each requested column name to a numpy array; the first column (the scale) is
    returned under the key "scale". Every requested name must be present.
    """
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")
    header = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields where the header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: a value is not finite")
    columns = {"scale": data[:, 0]}
    lowered = [name.lower() for name in header]
    for name in names:
        key = name.lower()
        if key not in lowered:
            raise DataError(f"{path}: no column {name} (has {', '.join(header)})")
        columns[name] = data[:, lowered.index(key)]
    return columns


def read_complex(path, names):
    """Read complex vectors written as real(...) and imag(...) column pairs."""
    parts = []
    for name in names:
        parts += [f"real({name})", f"imag({name})"]
    columns = read_columns(path, parts)
    result = {"scale": columns["scale"]}
    for name in names:
        result[name] = columns[f"real({name})"] + 1j * columns[f"imag({name})"]
    return result


def read_figures(path):
    """Read 'name = value' lines that a deck printed with echo or print."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        if "=" not in line:
            continue
        name, _, value = line.partition("=")
        name = name.strip()
        if not name or " " in name:
            continue
        try:
            figures[name] = float(value.split()[0])
        except (ValueError, IndexError):
            raise DataError(f"{path}: '{line.strip()}' has no number") from None
    return figures
