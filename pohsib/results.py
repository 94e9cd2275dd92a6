import csv
import re
import sys
from pathlib import Path

from pohsib.crossings import CrossingError, load_config, worst

CORNERS = ["tt", "ss_cold", "ff_hot"]


def read_values(path):
    """{(row, corner): [values]} from a values.csv that signoff wrote."""
    try:
        with open(path, newline="") as stream:
            records = list(csv.DictReader(stream))
    except OSError as error:
        raise CrossingError(f"cannot read {path}: {error.strerror}") from None
    found = {}
    for number, record in enumerate(records, start=2):
        try:
            value = float(record["value"])
            corner = re.split(r"[,\s]", record["where"])[0]
        except (KeyError, ValueError, IndexError, AttributeError):
            raise CrossingError(f"{path}:{number}: cannot read {record}") from None
        found.setdefault((record["row"], corner), []).append(value)
    if not found:
        raise CrossingError(f"{path} holds no values")
    return found


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    unit = f" {row['unit']}" if row.get("unit") else ""
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    return "none"


def cell(values, row):
    if not values:
        return ""
    # a row with both limits, or with none, shows its whole range
    both = row.get("min") is not None and row.get("max") is not None
    neither = row.get("min") is None and row.get("max") is None
    if (both or neither) and len(values) > 1:
        return f"{min(values):.4g} to {max(values):.4g}"
    return f"{worst(values, row):.4g}"


def table(rows, schematic, extracted):
    header = ["Row", "Limit"] + [f"{corner} {kind}" for corner in CORNERS for kind in ("schematic", "extracted")]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for row in rows:
        cells = [cell(found.get((row["name"], corner), []), row) for corner in CORNERS for found in (schematic, extracted)]
        if not any(cells):
            continue
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append("| " + " | ".join([name, limit_text(row)] + cells) + " |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 4:
        print("usage: python3 -m pohsib.results CONFIG SCHEMATIC_VALUES EXTRACTED_VALUES", file=sys.stderr)
        return 2
    try:
        rows = load_config(argv[1], Path.cwd())["rows"]
        print(table(rows, read_values(argv[2]), read_values(argv[3])))
    except CrossingError as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
