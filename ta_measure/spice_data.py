# ==============================================================================
# spice_data.py  Reader for ngspice wrdata files
# ==============================================================================
import os
import re

import numpy as np

NUMBER = re.compile(r"[+-]?(\d+\.?\d*|\.\d+)([eE][+-]?\d+)?")


class DataError(Exception):
    """Simulator output that cannot be measured."""


def read_wrdata(path, min_rows=2, scale_name=None):
    """Return (scale, {name: array}) from a wrdata file with vector names."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if not text.strip():
        raise DataError(f"{path}: empty file")

    # A row cut inside its last number still has the full column count, so
    # a file that does not end on a newline is taken as truncated.
    if not text.endswith("\n"):
        raise DataError(f"{path}: last line has no newline (truncated file)")

    lines = [(number, line.split()) for number, line in enumerate(text.splitlines(), 1)
             if line.strip()]
    header = lines[0][1]
    if all(NUMBER.fullmatch(token) for token in header):
        raise DataError(f"{path}: no header line of vector names")
    if scale_name is not None and header[0] != scale_name:
        raise DataError(f"{path}: scale is '{header[0]}', expected '{scale_name}'")

    # group columns
    columns = {}
    index = 1
    while index < len(header):
        name = header[index]
        if name in columns or name == header[0]:
            raise DataError(f"{path}: vector '{name}' appears twice apart")
        doubled = index + 1 < len(header) and header[index + 1] == name
        columns[name] = (index, doubled)
        index += 2 if doubled else 1
    if not columns:
        raise DataError(f"{path}: header names no vectors")

    # parse rows
    rows = []
    for number, tokens in lines[1:]:
        if len(tokens) != len(header):
            raise DataError(f"{path}:{number}: {len(tokens)} columns, "
                            f"header has {len(header)} (truncated file)")
        for token in tokens:
            if token.lstrip("+-").lower() in ("nan", "inf", "infinity"):
                raise DataError(f"{path}:{number}: value is {token}")
            if not NUMBER.fullmatch(token):
                raise DataError(f"{path}:{number}: '{token}' is not a number")
        rows.append([float(token) for token in tokens])
    if len(rows) < min_rows:
        raise DataError(f"{path}: {len(rows)} data rows, at least {min_rows} needed")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise DataError(f"{path}: value out of floating-point range")

    scale = table[:, 0]
    stalls = np.flatnonzero(np.diff(scale) <= 0)
    if stalls.size:
        raise DataError(f"{path}: {header[0]} not strictly increasing "
                        f"after data row {stalls[0] + 1}")

    vectors = {}
    for name, (index, doubled) in columns.items():
        if doubled:
            vectors[name] = table[:, index] + 1j * table[:, index + 1]
        else:
            vectors[name] = table[:, index]
    return scale, vectors


def require(vectors, *names):
    """Return the named vectors, failing on any that is missing."""
    missing = [name for name in names if name not in vectors]
    if missing:
        raise DataError(f"missing vectors: {', '.join(missing)}")
    return [vectors[name] for name in names]


def signoff_file(name):
    """Path of a result file in $SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    return os.path.join(folder, name)
