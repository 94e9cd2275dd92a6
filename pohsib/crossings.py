import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$")
NUMBER = re.compile(r"^[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
ERROR = re.compile(r"^\s*(error|traceback|fatal)\b", re.I)
VERDICT = re.compile(r"^row (\w+), (met|missed|not measured)\b")
NETLIST = re.compile(r"^Not a sign-off\. (.*?); runs in ")


class CrossingError(Exception):
    pass


# configuration

def load_config(path, root):
    try:
        data = tomllib.loads((root / path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None
    corners, rows = [], []
    included = data.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        parent = load_config(name, root)
        corners += parent["corners"]
        rows += parent["rows"]
    corners += data.get("corner", [])
    rows += data.get("spec", [])
    return {"corners": corners, "rows": rows}


def crossing_rows(rows, benches):
    """Rows judged once per corner on the given benches: no stretch goals, no mismatch samples."""
    chosen = []
    for row in rows:
        bench = row["figure"].split(".", 1)[0]
        if bench not in benches or row.get("stretch") or "samples" in row:
            continue
        if "min" not in row and "max" not in row:
            continue
        chosen.append(row)
    return chosen


def held(row, corner, corners):
    """A row limited to named corners is held where a crossing has one's supply and temperature."""
    if "corners" not in row:
        return True
    for name in row["corners"]:
        named = corners[name]
        if named["vdd"] == corner["vdd"] and named["temp"] == corner["temp"]:
            return True
    return False


# printed figures

def read_figures(path):
    figures = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if ERROR.match(line):
            raise CrossingError(f"{path}:{number}: {line.strip()}")
        match = FIGURE.match(line)
        if match is None:
            continue
        name, value = match.groups()
        if not NUMBER.match(value) or not math.isfinite(float(value)):
            raise CrossingError(f"{path}:{number}: {name} is not a number: {value!r}")
        figures.setdefault(name, []).append(float(value))
    return figures


def read_run(runs, corner, bench):
    """Figures that one run printed with signoff's verdict on each row, or CrossingError when the run failed or printed none."""
    base = runs / corner / bench
    try:
        status = base.with_suffix(".rc").read_text().strip()
        log = base.with_suffix(".log").read_text().splitlines()
    except OSError as error:
        raise CrossingError(f"{bench} at {corner}: {error}") from None
    if not re.fullmatch(r"\d+", status):
        raise CrossingError(f"{bench} at {corner}: exit status {status!r} is not a number")
    if not any(line.startswith(f"{bench} {corner}:") for line in log):
        raise CrossingError(f"{bench} at {corner}: the log has no line of figures")

    verdicts = {}
    for line in log:
        match = VERDICT.match(line)
        if match:
            verdicts[match.group(1)] = match.group(2)

    # signoff sim exits 1 when it misses a row, here also rows that are not held at a crossing
    if status != "0" and not (status == "1" and set(verdicts.values()) - {"met"}):
        raise CrossingError(f"{bench} at {corner}: signoff sim exited {status}")

    folder = base / "spec" / bench / corner
    printed = [folder / name for name in ("post.log", "command.log") if (folder / name).exists()]
    if not printed:
        raise CrossingError(f"{bench} at {corner}: no post.log or command.log in {folder}")
    figures = {}
    for path in printed:
        for name, values in read_figures(path).items():
            figures.setdefault(name, []).extend(values)
    if not figures:
        raise CrossingError(f"{bench} at {corner}: no figure printed")
    return figures, verdicts


def netlists(runs, corner_names, benches):
    found = set()
    for corner in corner_names:
        for bench in benches:
            path = runs / corner / f"{bench}.log"
            if not path.exists():
                continue
            for match in map(NETLIST.match, path.read_text().splitlines()):
                if match is None:
                    continue

                # each bench lists its cells in an order of its own
                parts = []
                for part in match.group(1).split("; "):
                    kind, _, cells = part.partition(" of ")
                    parts.append(f"{kind} of {', '.join(sorted(cells.split(', ')))}" if cells else part)
                found.add("; ".join(parts))
    return sorted(found)


# judgement

def worst(values, row):
    low, high = row.get("min"), row.get("max")
    if not values:
        raise CrossingError(f"{row['name']}: no values")
    if low is not None and high is not None:
        return min(values, key=lambda value: min(value - low, high - value))
    if high is not None:
        return max(values, key=abs)
    return min(values)


def met(value, row):
    low, high = row.get("min"), row.get("max")
    if low is not None and value < low:
        return False
    if high is not None:
        # a lone max is not met by a negative value of larger magnitude
        if value > high or (low is None and abs(value) > high):
            return False
    return True


def limit_text(row):
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    return f"at least {low:g}"


def judge(config, runs, corner_names, benches):
    corners = {corner["name"]: corner for corner in config["corners"]}
    missing = [name for name in corner_names if name not in corners]
    if missing:
        raise CrossingError(f"corners not in the configuration: {', '.join(missing)}")
    rows = crossing_rows(config["rows"], benches)
    if not rows:
        raise CrossingError("no row is judged on these benches")

    lines, failures = [], []
    for name in corner_names:
        printed, verdicts = {}, {}
        for bench in benches:
            try:
                printed[bench], verdicts[bench] = read_run(runs, name, bench)
            except CrossingError as error:
                failures.append(str(error))
        for row in rows:
            bench, figure = row["figure"].split(".", 1)
            values = printed.get(bench, {}).get(figure, [])
            verdict = verdicts.get(bench, {}).get(row["name"])
            line = {"corner": name, "row": row["name"], "limit": limit_text(row), "unit": row.get("unit", ""),
                    "values": len(values), "worst": None}
            if values:
                line["worst"] = worst(values, row)
            if not held(row, corners[name], corners):
                line["status"] = f"not held (only at {', '.join(row['corners'])})"
            elif not values:
                line["status"] = "missed (bench failed)" if bench not in printed else "missed (no figure)"
            elif not met(line["worst"], row):
                line["status"] = "missed"

            # signoff's own verdict on the same figures must agree
            elif verdict == "not measured":
                line["status"] = "missed (not measured by signoff)"
            elif verdict == "missed":
                line["status"] = "missed (by signoff)"
            else:
                line["status"] = "met"
            lines.append(line)
    return lines, failures


# table

def rst_table(header, body):
    widths = [max(len(cell) for cell in column) for column in zip(header, *body)]
    rule = "  ".join("=" * width for width in widths)
    text = [rule, "  ".join(cell.ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    text += ["  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip() for line in body]
    text.append(rule)
    return "\n".join(text)


def corner_table(config, corner_names):
    corners = {corner["name"]: corner for corner in config["corners"]}
    body = []
    for name in corner_names:
        corner = corners[name]
        passives = "/".join(corner.get(key, "typ") for key in ("res", "cap", "hbt"))
        body.append([name, corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}", passives])
    return rst_table(["Corner", "Process", "VDD (V)", "Temp (C)", "res/cap/hbt"], body)


def result_table(lines, rows, corner_names):
    found = {(line["corner"], line["row"]): line for line in lines}
    body = []
    for row in rows:
        cells = [row["name"], row["figure"], limit_text(row), row.get("unit", "")]
        for name in corner_names:
            line = found[(name, row["name"])]
            value = "none" if line["worst"] is None else f"{line['worst']:.4g}"
            status = "not held" if line["status"].startswith("not held") else line["status"]
            cells.append(f"{value} {status}")
        body.append(cells)
    return rst_table(["Row", "Figure", "Limit", "Unit"] + list(corner_names), body)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pohsib.crossings")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, type=Path)
    parser.add_argument("--corners", required=True, nargs="+")
    parser.add_argument("--benches", required=True, nargs="+")
    parser.add_argument("--output", type=Path)
    parser.add_argument("--root", type=Path, default=Path("."))
    arguments = parser.parse_args(argv)

    try:
        config = load_config(arguments.config, arguments.root)
        revision = (arguments.runs / "revision.txt").read_text().strip()
        if not revision:
            raise CrossingError(f"{arguments.runs / 'revision.txt'} is empty")
        lines, failures = judge(config, arguments.runs, arguments.corners, arguments.benches)
    except (CrossingError, OSError, KeyError) as error:
        print(f"error: crossings: {error}", file=sys.stderr)
        return 1

    rows = crossing_rows(config["rows"], arguments.benches)
    notes = [f"{row['name']} is held only at {', '.join(row['corners'])}." for row in rows if "corners" in row]
    simulated = netlists(arguments.runs, arguments.corners, arguments.benches)
    text = [f"Whole circuit at the crossing corners, ``make crossings`` at {revision}", "",
            corner_table(config, arguments.corners), "", result_table(lines, rows, arguments.corners), ""] + notes
    text += [f"Netlists: {description}." for description in simulated]
    if failures:
        text += ["", "Runs that failed:", ""] + [f"- {failure}" for failure in failures]
    text = "\n".join(text) + "\n"
    print(text, end="")
    if arguments.output:
        arguments.output.write_text(text)

    missed = [line for line in lines if line["status"].startswith("missed")]
    if missed or failures:
        print(f"error: crossings: {len(missed)} rows missed, {len(failures)} runs failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
