# ==============================================================================
# corners.py  Worst value of a spec row over corners
# ==============================================================================
import csv
import math

from .spice_data import NUMBER, DataError

HEADER = ["row", "where", "value", "unit", "netlist"]


def worst(pairs, limit):
    """Worst (where, value) for a 'min' or 'max' limit; ties keep the first."""
    if limit not in ("min", "max"):
        raise DataError(f"limit must be 'min' or 'max', got '{limit}'")
    pairs = list(pairs)
    if not pairs:
        raise DataError("no values to pick the worst from")
    chosen = pairs[0]
    for pair in pairs[1:]:
        if (pair[1] < chosen[1]) if limit == "min" else (pair[1] > chosen[1]):
            chosen = pair
    return chosen


def read_values(path, limits):
    """Worst (where, value) per row of a values.csv, given {row: 'min' or 'max'}."""
    try:
        with open(path, newline="") as handle:
            records = list(csv.reader(handle))
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if not records or records[0] != HEADER:
        raise DataError(f"{path}: header must be {','.join(HEADER)}")

    # collect pairs
    pairs = {}
    for number, record in enumerate(records[1:], 2):
        if not record:
            continue
        if len(record) != len(HEADER):
            raise DataError(f"{path}:{number}: {len(record)} fields, expected {len(HEADER)}")
        row, where, text = record[0], record[1], record[2]
        if row not in limits:
            raise DataError(f"{path}:{number}: row '{row}' has no limit direction")
        if not NUMBER.fullmatch(text.strip()):
            raise DataError(f"{path}:{number}: value '{text}' is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise DataError(f"{path}:{number}: value {text} is out of range")
        pairs.setdefault(row, []).append((where, value))

    missing = [row for row in limits if row not in pairs]
    if missing:
        raise DataError(f"{path}: no values for rows {', '.join(missing)}")
    return {row: worst(pairs[row], limits[row]) for row in limits}
