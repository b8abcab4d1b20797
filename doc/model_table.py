# ==============================================================================
# model_table.py  Model and error budget tables of a sign-off run
# ==============================================================================
import csv
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ta_measure import DataError  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
COMPRESSION_CORNERS = ("tt", "ss_cold", "ff_hot")
FREQUENCIES = ("2g", "6g", "10g")
LINE = re.compile(r"^([a-z0-9_]+) = (\S+)$")

# parameter, heading, scale
PARAMETERS = (("gm", "gm (mS)", 1e3), ("itail", "Tail (mA)", 1e3), ("cgs", "Cgs (fF)", 1e15),
              ("cgd", "Cgd (fF)", 1e15), ("cn", "Cn (fF)", 1e15), ("cdb", "Cdb (fF)", 1e15),
              ("gds", "gds (mS)", 1e3), ("rg", "rg (ohm)", 1.0))
LARGE_SIGNAL = (("isteer", "isteer (mA)", 1e3), ("vfloor", "vfloor (V)", 1.0),
                ("vknee", "vknee (V)", 1.0), ("vdrain", "vdrain (V)", 1.0))
STEPS = ("ideal", "expression", "resistors", "lines", "devices", "cgd", "residual", "extraction",
         "extracted")


def figures(path):
    """name = value lines that a command bench printed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    found = {}
    for line in lines:
        match = LINE.match(line.strip())
        if match:
            found[match[1]] = float(match[2])
    if not found:
        raise DataError(f"{path}: no figures")
    return found


def parameters(path):
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if [record.get("stage") for record in records] != ["1", "2", "3"]:
        raise DataError(f"{path}: stages 1 to 3 expected")
    return records


def stage_table(run, corners, columns):
    """Per-stage table of the fitted parameters named in columns, a row a stage."""
    rows = ["| Corner | Stage | " + " | ".join(heading for _, heading, _ in columns) + " |",
            "|---|---|" + "---|" * len(columns)]
    for corner in corners:
        for record in parameters(Path(run) / "spec" / "model" / corner / "parameters.csv"):
            rows.append(f"| {corner} | {record['stage']} | " + " | ".join(
                f"{float(record[name]) * scale:.4g}" for name, _, scale in columns) + " |")
    return "\n".join(rows)


def model_tables(run):
    compare = ["| Corner | " + " | ".join(f"Transistor {f[:-1]} GHz | Model {f[:-1]} GHz" for f in FREQUENCIES)
               + " | Error (dB) | Input P1dB (dBm) |", "|---|" + "---|" * (2 * len(FREQUENCIES) + 2)]
    for corner in CORNERS:
        values = figures(Path(run) / "spec" / "model" / corner / "command.log")
        cells = [f"{values[f's21_transistor_{f}_db']:.2f} | {values[f's21_model_{f}_db']:.2f}" for f in FREQUENCIES]
        compare.append(f"| {corner} | " + " | ".join(cells)
                       + f" | {values['s21_error_db']:.2f} | {values['ip1db_dbm']:.1f} |")
    return stage_table(run, CORNERS, PARAMETERS), "\n".join(compare)


def compression_tables(run):
    """Large-signal parameters, and the model's and transistors' 1 dB points."""
    points = ["| Corner | Model (dBm) | Transistors (dBm) | Error (dB) |", "|---|---|---|---|"]
    for corner in COMPRESSION_CORNERS:
        values = figures(Path(run) / "spec" / "model" / corner / "command.log")
        points.append(f"| {corner} | {values['ip1db_model_dbm']:.2f} | {values['ip1db_transistor_dbm']:.2f}"
                      f" | {values['ip1db_error_db']:.2f} |")
    return stage_table(run, COMPRESSION_CORNERS, LARGE_SIGNAL), "\n".join(points)


def budget_table(run):
    rows = ["| Corner | Frequency | " + " | ".join(STEPS) + " |", "|---|---|" + "---|" * len(STEPS)]
    for corner in CORNERS:
        values = figures(Path(run) / "spec" / "budget" / corner / "command.log")
        for frequency in FREQUENCIES:
            rows.append(f"| {corner} | {frequency[:-1]} GHz | " + " | ".join(
                f"{values[f'budget_{step}_{frequency}_db']:.2f}" for step in STEPS) + " |")
    return "\n".join(rows)


def main(run, compression=False):
    if compression:
        print(*compression_tables(run), sep="\n\n")
        return
    parameter_rows, compare_rows = model_tables(run)
    print(parameter_rows, compare_rows, budget_table(run), sep="\n\n")


if __name__ == "__main__":
    arguments = sys.argv[1:]
    compression = arguments[:1] == ["--compression"]
    if compression:
        arguments = arguments[1:]
    if len(arguments) != 1:
        sys.exit("usage: model_table.py [--compression] RUN_FOLDER")
    try:
        main(arguments[0], compression)
    except (DataError, KeyError, ValueError) as error:
        sys.exit(f"model_table: {error}")
