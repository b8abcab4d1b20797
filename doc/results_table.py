# ==============================================================================
# results_table.py  Results table of a sign-off run, for the README
# ==============================================================================
import csv
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ta_measure import DataError  # noqa: E402
from ta_measure.corners import read_values  # noqa: E402


def rows(config):
    text = tomllib.loads(Path(config).read_text())
    found = tomllib.loads(Path(text["include"]).read_text()).get("spec", []) if "include" in text else []
    return found + text.get("spec", [])


# datasheet rounding by unit
DECIMALS = {"dB": 2, "mV": 0, "%": 2, "ns": 0, "mW": 1, "GHz": 1, "uA": 1, "mS": 1, "": 3}


def shown(value, unit):
    decimals = DECIMALS.get(unit, 3)
    if unit == "%" and abs(value) < 0.01:
        return "< 0.01"
    return f"{value:.{decimals}f}"


def main(config="signoff/taper_amp.toml", values=None):
    values = values or f"build/signoff/{Path(config).stem}/spec/values.csv"
    specs = rows(config)
    with open(values, newline="") as stream:
        measured = {record["row"] for record in csv.DictReader(stream)}
        stream.seek(0)
        typical = {record["row"]: float(record["value"]) for record in csv.DictReader(stream) if record["where"] == "tt"}

    limits = {spec["name"]: "min" if "min" in spec else "max" for spec in specs if spec["name"] in measured}
    worst = read_values(values, limits)

    lines = ["| Row | Limit | Typical | Worst | Where | Unit | Status |", "|---|---|---|---|---|---|---|"]
    for spec in specs:
        bounds = " and ".join(f"{word} {spec[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in spec)
        bounds += " (stretch)" * spec.get("stretch", False)
        if spec["name"] not in measured:
            lines.append(f"| {spec.get('about', spec['name'])} | {bounds} | | | | {spec.get('unit', '')} | not measured |")
            continue
        where, value = worst[spec["name"]]
        unit = spec.get("unit", "")
        usual = shown(typical[spec["name"]], unit) if spec["name"] in typical else ""
        held = spec.get("min", value) <= value <= spec.get("max", value)
        lines.append(f"| {spec.get('about', spec['name'])} | {bounds} | {usual} | {shown(value, unit)} | {where} | {unit} | {'met' if held else 'missed'} |")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        main(*sys.argv[1:])
    except (DataError, OSError, KeyError) as error:
        sys.exit(f"results_table: {error}")
