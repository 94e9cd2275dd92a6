import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure

from pohsib import measure
from pohsib.crossings import CrossingError, load_config, worst
from pohsib.measure import MeasureError, narrowest
from pohsib.model import (CODES, DESIGN_CURVE, DESIGN_SENSE, DESIGN_WEIGHTS, OUTPUTS, SINKS, SOURCES, UNITS, V_REF,
                          Model, ModelError, bits, diode_units)
from pohsib.records import (GROUPS, SUPPLIES, SUPPLY_COLORS, TEMPERATURES, RecordError, curve_spread_pct, group_curves,
                            group_lost_time, load_trim, worst_text, worst_trimmed)
from pohsib.results import limit_text, read_values

CURRENTS = [f"i(v{k})" for k in OUTPUTS]
RANGES = list(UNITS)
NOMINAL_UA = {"fast": 5.0, "sleep": 0.5}

# the highest drain-source voltage of sg13_hv in the kit's model file
KIT_VDS_MAX = 3.3

# `make results` runs the compliance bench, which holds no row, at the two extremes
COMPLIANCE_CORNERS = ["ss_cold", "ff_hot"]

# switch bench events, as bench/switch.sp drives them
SWITCH_EVENTS = [(10e-6, "RANGE low"), (20e-6, "RANGE high"), (30e-6, "OESNK0 low"), (40e-6, "OESNK0 high"),
                 (50e-6, "OESRC1 low"), (60e-6, "OESRC1 high")]

# codes of the trim table, both ends and either side of the default
TABLE_CODES = [CODES.start, -1, 0, 1, CODES.stop - 1]

# figures that the trim bench prints once at each corner, and once in each mismatch sample
TRIM_FIGURES = ["untrimmed_ua", "code", "code_margin", "mean_error_pct", "output_error_pct", "step_max_pct",
                "step_min_pct", "range_low", "range_high", "carry_error_pct", "design_error_pct", "line_end_pct_per_v"]
SAMPLE_FIGURES = ["code", "mean_error_pct"]

# the ripple bench's fast-range figures, each printed for the six outputs
RIPPLE_FREQUENCIES = [(10e3, "10 kHz", "ripple_10k_pct"), (100e3, "100 kHz", "ripple_pct"),
                      (1e6, "1 MHz", "ripple_1m_pct"), (3e6, "3 MHz", "ripple_3m_pct")]
NETLISTS = ["extracted", "schematic"]

# the enabled outputs of the ripple bench's runs at 1 MHz, in nA: every output in the sleep range,
# and in the fast range all but SNK0 and SRC0
RIPPLE_IDLE = {"sleep": ("ripple_sleep_na", {"sinks": SINKS, "sources": SOURCES}),
               "off": ("ripple_off_na", {"sinks": SINKS[1:], "sources": SOURCES[1:]})}

# enable plots span this long after the EN edge, twice the fast-range settling limit
ENABLE_SPAN = 10e-6

# the switch plot is cut here, because the peaks after the sleep-to-fast step reach many times the current
SWITCH_LIMIT_UA = 1.6 * NOMINAL_UA["fast"]

FIGURE_SIZE = (6.4, 4.0)
DPI = 100
COLORS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
ERROR_LINE = re.compile(r"^\s*(error|traceback|fatal)\b", re.I)
EXTRACTED_CELLS = re.compile(r"^\*\s*pohsib, extracted\b", re.M)
SCHEMATIC_CELLS = re.compile(r"^\*\s*pohsib\s*$", re.M)
CHECK_TEMPERATURE = re.compile(r"^temperature check at ([-+]?\d+(?:\.\d*)?) C\b", re.M)


class DatasheetError(Exception):
    pass


def number(value):
    return f"{value:.4g}"


def span(values):
    low, high = min(values), max(values)
    return number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"


def shown(path):
    path = Path(path)
    try:
        return str(path.resolve().relative_to(Path.cwd().resolve()))
    except ValueError:
        return str(path)


# printed figures

def read_figures(path, text):
    """{name: [values]} from the "name = number" lines of a bench log; other lines without "=" are text."""
    figures = {}
    for index, line in enumerate(text.splitlines(), start=1):
        if ERROR_LINE.match(line):
            raise DatasheetError(f"{shown(path)}:{index}: {line.strip()}")
        if "=" not in line:
            continue
        match = FIGURE_LINE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{shown(path)}:{index}: cannot read {line.strip()!r}")
        figures.setdefault(match.group(1), []).append(value)
    return figures


class Inputs:
    """The files of one results run and of the model records, each read once and remembered."""

    def __init__(self, results, records, root):
        self.results = Path(results)
        self.records = Path(records)
        self.root = Path(root)
        self.spec = self.results / "extracted" / "spec"
        self.schematic = self.results / "schematic" / "spec"
        self.read = []
        self.cache = {}

    def text(self, path):
        if path not in self.cache:
            try:
                self.cache[path] = path.read_text()
            except OSError as error:
                raise DatasheetError(f"cannot read {shown(path)}: {error.strerror}") from None
            self.read.append(path)
        return self.cache[path]

    def revision(self, folder):
        path = folder / "revision.txt"
        revision = self.text(path).strip()
        if not revision or len(revision.split()) != 1:
            raise DatasheetError(f"{shown(path)} does not hold one revision")
        return revision

    def run(self, bench, corner, netlist="extracted"):
        """The folder of one bench run, refused unless it simulated the extracted macro, or the schematic."""
        if netlist == "schematic":
            folder = self.schematic / bench / corner
            cells = self.text(folder / "cells.spice")
            if EXTRACTED_CELLS.search(cells) or not SCHEMATIC_CELLS.search(cells):
                raise DatasheetError(f"{shown(folder)} did not simulate the schematic of pohsib")
            return folder
        folder = self.spec / bench / corner
        if not EXTRACTED_CELLS.search(self.text(folder / "cells.spice")):
            raise DatasheetError(f"{shown(folder)} did not simulate the extracted macro pohsib")
        return folder

    def log(self, bench, corner, netlist="extracted"):
        folder = self.run(bench, corner, netlist)
        logs = [folder / name for name in ("post.log", "command.log") if (folder / name).exists()]
        if not logs:
            raise DatasheetError(f"{shown(folder)} holds no post.log or command.log")
        return logs

    def figures(self, bench, corner, netlist="extracted"):
        found = {}
        for path in self.log(bench, corner, netlist):
            for name, values in read_figures(path, self.text(path)).items():
                found.setdefault(name, []).extend(values)
        return found

    def figure(self, bench, corner, name, count, netlist="extracted"):
        """The values of one figure, refused unless the run printed exactly count of them."""
        values = self.figures(bench, corner, netlist).get(name, [])
        if len(values) != count:
            where = f"{corner}, {netlist}," if netlist == "schematic" else corner
            raise DatasheetError(f"{bench} at {where} printed {len(values)} values of {name}, {count} expected")
        return values

    def values(self):
        path = self.spec / "values.csv"
        self.text(path)
        try:
            return read_values(path)
        except CrossingError as error:
            raise DatasheetError(str(error)) from None

    def table(self, bench, corner, name, names):
        path = self.run(bench, corner) / name
        self.text(path)
        try:
            return measure.read_table(path, names)
        except MeasureError as error:
            raise DatasheetError(str(error)) from None

    def model(self, corner):
        """(path, model, context) of a corner's model record, the records' own before the results run's."""
        for path in (self.records / corner / "spec" / "model" / corner / "model.json",
                     self.spec / "model" / corner / "model.json"):
            if path.exists():
                self.text(path)
                try:
                    model, context = Model.load(path)
                except ModelError as error:
                    raise DatasheetError(str(error)) from None
                if context.get("corner") != corner:
                    raise DatasheetError(f"{shown(path)} is the record of {context.get('corner')!r}, not {corner}")
                if context.get("netlist") not in ("extracted", "schematic"):
                    raise DatasheetError(f"{shown(path)} does not say which netlist it was fitted on")
                return path, model, context
        raise DatasheetError(f"no model.json for {corner} under {shown(self.records)} or {shown(self.spec / 'model')}")

    def trim(self, corner):
        """(path, trim, code) of a corner's trim record, the records' own before the results run's."""
        folder = self.spec / "trim" / corner
        for path in (self.records / "trim" / corner / "spec" / "trim" / corner / "trim.json", folder / "trim.json"):
            if path.exists():
                if path.is_relative_to(self.spec):
                    self.run("trim", corner)
                self.text(path)
                return (path, *load_trim(path, corner))
        raise DatasheetError(f"no trim.json for {corner} under {shown(self.records / 'trim')} or {shown(folder)}")

    def sources(self, config):
        """One line naming what was read, grouped by folder."""
        benches, schematic, records = set(), set(), {}
        for path in self.read:
            if path.is_relative_to(self.records) and path.name in ("model.json", "trim.json"):
                parts = path.relative_to(self.records).parts
                records.setdefault(path.stem, set()).add(parts[1] if path.name == "trim.json" else parts[0])
            elif path.is_relative_to(self.spec) and path.name != "values.csv":
                benches.add(path.parts[len(self.spec.parts)])
            elif path.is_relative_to(self.schematic):
                schematic.add(path.parts[len(self.schematic.parts)])
        parts = [f"{shown(self.spec / 'values.csv')} and the {words(sorted(benches))} runs beside it"]
        if schematic:
            parts.append(f"the {words(sorted(schematic))} runs of the schematic in {shown(self.schematic)}")
        kinds = {}
        for kind, corners in sorted(records.items()):
            kinds.setdefault(tuple(sorted(corners)), []).append(kind)
        for corners, names in kinds.items():
            parts.append(f"the {words(names)} records of {words(corners)} in {shown(self.records)}")
        parts.append(f"{config} with its limits and the pin and pin placement tables of README.md")
        return ", ".join(parts)


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


# corners and rows

def typical(corners):
    names = [corner["name"] for corner in corners if corner.get("process") == "tt"]
    if len(names) != 1:
        raise DatasheetError(f"the configuration needs one typical corner, it has {len(names)}")
    return names[0]


def held_corners(row, corners):
    """Where a row must hold: its own corners, the typical corner for mismatch samples, else every corner."""
    names = [corner["name"] for corner in corners]
    if "corners" in row:
        unknown = [name for name in row["corners"] if name not in names]
        if unknown:
            raise DatasheetError(f"row {row['name']} names corners that the configuration lacks: {words(unknown)}")
        return list(row["corners"])
    if "samples" in row:
        return [typical(corners)]
    return names


def bench_corners(bench, rows, corners):
    """The corners at which signoff runs a bench: those of its rows, or the typical corner for a bench with none."""
    held = set()
    for row in rows:
        if row["figure"].split(".", 1)[0] == bench:
            held.update(held_corners(row, corners))
    return [corner["name"] for corner in corners if corner["name"] in held] or [typical(corners)]


def high_corners(corners):
    return [corner for corner in corners if corner["vdd"] > KIT_VDS_MAX]


def high_note(corners):
    high = high_corners(corners)
    if not high:
        return ""
    where = words(f"{corner['name']} ({corner['vdd']:g} V)" for corner in high)
    return (f"\\* At {where} the devices see more than {KIT_VDS_MAX:g} V, the highest drain-source voltage of "
            f"sg13_hv that the kit's model file states.")


def corner_header(corner):
    return f"{corner['name']} ({corner['vdd']:g} V) \\*" if corner["vdd"] > KIT_VDS_MAX else corner["name"]


def row_limit(row):
    text = limit_text(row)
    if "samples" in row:
        text = f"{row.get('statistic', 'every sample')} {text}"
    return text


def row_cell(values, row):
    """A two-sided or unlimited row shows its least and greatest figure, any other its worst."""
    two_sided = row.get("min") is not None and row.get("max") is not None
    unlimited = row.get("min") is None and row.get("max") is None
    if two_sided or unlimited:
        return span(values)
    return number(worst(values, row))


def row_source(row):
    return "model" if row["figure"].startswith("model.") else "extracted"


def spec_table(rows, corners, found, path="values.csv"):
    header = ["Row", "Parameter", "Limit"] + [corner_header(corner) for corner in corners] + ["Source"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for row in rows:
        held = held_corners(row, corners)
        cells = []
        for corner in corners:
            if corner["name"] not in held:
                cells.append("not held")
                continue
            values = found.get((row["name"], corner["name"]))
            if not values:
                raise DatasheetError(f"row {row['name']} has no figure at {corner['name']} in {shown(path)}")
            cells.append(row_cell(values, row))
        name = row["name"] + (" (stretch)" if row.get("stretch") else "")
        lines.append("| " + " | ".join([name, row.get("about", ""), row_limit(row)] + cells + [row_source(row)]) + " |")
    return "\n".join(lines)


def samples(rows, bench):
    counts = {row["samples"] for row in rows if "samples" in row and row["figure"].startswith(f"{bench}.")}
    if len(counts) != 1:
        raise DatasheetError(f"the {bench} rows give {len(counts)} sample counts, one expected")
    return counts.pop()


# collection

def collect(inputs, config_path):
    config = load_config(config_path, inputs.root)
    corners, rows = config["corners"], config["rows"]
    if not corners or not rows:
        raise DatasheetError(f"{config_path} gives no corners or no rows")
    names = [corner["name"] for corner in corners]
    top = typical(corners)
    data = {"corners": corners, "rows": rows, "revision": inputs.revision(inputs.results)}
    data["spec"] = spec_table(rows, corners, inputs.values(), inputs.spec / "values.csv")
    for row in rows:
        for corner in held_corners(row, corners):
            inputs.run(row["figure"].split(".", 1)[0], corner)
    data["pins"] = readme_table(inputs, "Pins", "pin")
    data["placement"] = readme_table(inputs, "Layout", "pin placement", PLACEMENT_HEADER)

    outputs = len(OUTPUTS)
    data["enable"] = {corner: {mode: max(inputs.figure("enable", corner, f"peak_{mode}_pct", outputs))
                               for mode in RANGES}
                      for corner in names}
    data["ripple"] = {netlist: {corner: ripple_groups(inputs, corner, netlist) for corner in names}
                      for netlist in NETLISTS}
    data["ripple_idle"] = {corner: ripple_idle(inputs, corner) for corner in names}
    data["leakage"] = {corner: max(inputs.figure("supply", corner, "iout_off_na", outputs), key=abs)
                       for corner in bench_corners("supply", rows, corners)}
    data["compliance"] = {corner: compliance_ends(inputs, corner) for corner in COMPLIANCE_CORNERS}

    # the switch bench prints the step to sleep before the step to fast, and the other five
    # outputs at each of its four output-enable steps
    settle = inputs.figure("switch", top, "range_settle_us", 2 * outputs)
    steps = 4 * (outputs - 1)
    data["switch"] = {"to_sleep_us": max(settle[:outputs]), "to_fast_us": max(settle[outputs:]),
                      "peak_pct": inputs.figure("switch", top, "range_peak_pct", outputs),
                      "charge_fc": inputs.figure("switch", top, "range_charge_fc", outputs),
                      "dip_pct": max(inputs.figure("switch", top, "oe_dip_pct", steps)),
                      "recovery_us": max(inputs.figure("switch", top, "oe_recovery_us", steps))}

    count = samples(rows, "match")
    currents = [value for sample in range(1, count + 1)
                for value in inputs.figure("match", f"{top}_sample_{sample}", "iout_fast_ua", outputs)]
    data["spread"] = {"samples": count, "mean_ua": float(np.mean(currents)), "sigma_ua": float(np.std(currents, ddof=1))}

    # the model bench prints each figure for every output in the fast range, then in the sleep range
    data["model"], data["checks"], data["records"], data["fits"] = {}, {}, {}, {}
    for corner in names:
        figures = {name: inputs.figure("model", corner, name, len(RANGES) * outputs)
                   for name in ("error_pct", "sens_error_pct_per_v", "temp_error_pct", "noise_na_rms")}
        data["model"][corner] = {name: {mode: max(values[index * outputs:(index + 1) * outputs])
                                        for index, mode in enumerate(RANGES)}
                                 for name, values in figures.items()}
        data["checks"][corner] = check_temperature(inputs, corner)
        data["records"][corner] = inputs.model(corner)
        data["fits"][corner] = run_of(inputs, data, data["records"][corner][0])

    collect_trim(inputs, data, bench_corners("trim", rows, corners), top, samples(rows, "trim"))
    records = [path for path, _, _ in list(data["records"].values()) + list(data["trim_records"].values())]
    if any(path.is_relative_to(inputs.records) for path in records):
        data["records_revision"] = inputs.revision(inputs.records)

    data["waveforms"] = waveforms(inputs, names, top, next(c["vdd"] for c in corners if c["name"] == top))
    data["lost"] = {corner["name"]: lost_times(inputs, corner) for corner in corners}
    data["sources"] = inputs.sources(config_path)
    return data


def compliance_ends(inputs, corner):
    """{(group, range): (low, high)}, the narrowest band of each group, in V from its load's rail.

    The compliance bench prints each end for every output in the fast range, then in the sleep range.
    """
    outputs = len(OUTPUTS)
    ends = [inputs.figure("compliance", corner, name, len(RANGES) * outputs)
            for name in ("compliance_low_v", "compliance_high_v")]
    found = {}
    for index, mode in enumerate(RANGES):
        for group, members in GROUPS.items():
            pairs = [(ends[0][index * outputs + OUTPUTS.index(k)], ends[1][index * outputs + OUTPUTS.index(k)])
                     for k in members]
            found[group, mode] = narrowest(pairs)
    return found


def check_temperature(inputs, corner):
    for path in inputs.log("model", corner):
        match = CHECK_TEMPERATURE.search(inputs.text(path))
        if match:
            return float(match.group(1))
    raise DatasheetError(f"the model bench at {corner} names no temperature for its check")


PLACEMENT_HEADER = "| Pin | Side | Layer | y, um | Width, um |"


def readme_table(inputs, section, what, header=None):
    """A table of a README section, the first there or the first with the given header line.

    The README is the one place where the pins and their placement are listed.
    """
    path = inputs.root / "README.md"
    lines = inputs.text(path).splitlines()
    try:
        start = lines.index(f"## {section}")
    except ValueError:
        raise DatasheetError(f"{shown(path)} has no {section} section") from None
    tables, table = [], []
    for line in lines[start + 1:] + [""]:
        if line.startswith("#"):
            break
        if line.startswith("|"):
            table.append(line)
        elif table:
            tables.append(table)
            table = []
    tables.append(table)
    for table in tables:
        if len(table) >= 3 and (header is None or table[0].strip() == header):
            return "\n".join(table)
    raise DatasheetError(f"{shown(path)} has no {what} table under {section}")


def collect_trim(inputs, data, corners, top, count):
    """The trim bench's figures at its corners and in its samples, and the trimmed current from the records."""
    data["trim"] = {corner: {name: inputs.figure("trim", corner, name, 1)[0] for name in TRIM_FIGURES}
                    for corner in corners}
    sampled = [{name: inputs.figure("trim", f"{top}_sample_{sample}", name, 1)[0] for name in SAMPLE_FIGURES}
               for sample in range(1, count + 1)]
    data["trim_spread"] = {"samples": count, "error_pct": max(sample["mean_error_pct"] for sample in sampled),
                           "codes": sorted({int(sample["code"]) for sample in sampled})}

    data["trim_records"], data["trim_fits"], data["trimmed"], data["trimmed_runs"] = {}, {}, {}, {}
    for corner, (_, model, _) in data["records"].items():
        path, trim, code = inputs.trim(corner)
        data["trim_records"][corner] = (path, trim, code)
        data["trim_fits"][corner] = run_of(inputs, data, path)
        data["trimmed"][corner] = {group: worst_trimmed(model, trim.factor(code), outputs)
                                   for group, outputs in GROUPS.items()}
        data["trimmed_runs"][corner] = " and ".join(dict.fromkeys([data["fits"][corner], data["trim_fits"][corner]]))


def ripple_groups(inputs, corner, netlist):
    """{group: {frequency: %}}, the greatest fast-range ripple of the sinks and of the sources."""
    found = {"sinks": {}, "sources": {}}
    for frequency, _, name in RIPPLE_FREQUENCIES:
        values = inputs.figure("ripple", corner, name, len(OUTPUTS), netlist)
        for group, members in (("sinks", SINKS), ("sources", SOURCES)):
            found[group][frequency] = max(values[OUTPUTS.index(k)] for k in members)
    return found


def ripple_idle(inputs, corner):
    """{mode: {group: nA}}, the greatest ripple of the enabled sinks and sources in the sleep and partly-off runs."""
    found = {}
    for mode, (name, groups) in RIPPLE_IDLE.items():
        enabled = [k for k in OUTPUTS if any(k in members for members in groups.values())]
        values = dict(zip(enabled, inputs.figure("ripple", corner, name, len(enabled))))
        found[mode] = {group: max(values[k] for k in members) for group, members in groups.items()}
    return found


def run_of(inputs, data, path):
    if path.is_relative_to(inputs.records):
        return f"`make records` at {inputs.revision(inputs.records)}"
    return f"`make results` at {data['revision']}"


def waveforms(inputs, names, top, vdd):
    found = {"line": {corner: inputs.table("line", corner, "line_dc.txt", CURRENTS) for corner in names}}
    found["enable"] = {}
    for mode in RANGES:
        t, columns = inputs.table("enable", top, f"enable_{mode}.txt", ["v(en)"] + CURRENTS)
        try:
            start = measure.crossing(t, columns["v(en)"], vdd / 2)
        except MeasureError as error:
            raise DatasheetError(f"enable_{mode}.txt at {top}: {error}") from None
        found["enable"][mode] = (t, columns, start)
    found["switch"] = inputs.table("switch", top, "switch.txt", CURRENTS)
    return found


def lost_times(inputs, corner):
    """{range: {group: us}}, the settled charge that an on-time loses as the outputs start, from the enable run."""
    found = {}
    for mode in RANGES:
        name = f"enable_{mode}.txt"
        t, columns = inputs.table("enable", corner["name"], name, ["v(en)"] + CURRENTS)
        try:
            start = measure.crossing(t, columns["v(en)"], corner["vdd"] / 2)
        except MeasureError as error:
            raise DatasheetError(f"{name} at {corner['name']}: {error}") from None
        found[mode] = {group: group_lost_time(t, columns, start, outputs) * 1e6 for group, outputs in GROUPS.items()}
    return found


# plots

def canvas(columns=1):
    plot = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(plot)
    return plot, list(plot.subplots(1, columns, squeeze=False)[0])


def save(plot, path, note):
    plot.tight_layout()
    plot.savefig(path, dpi=DPI, metadata={"Software": "pohsib/datasheet.py", "Description": note})


def group_mean(columns, outputs):
    return np.mean([columns[f"i(v{k})"] for k in outputs], axis=0)


def plot_supply(data, path, note):
    plot, (axes,) = canvas()
    for corner in data["corners"]:
        vdd, columns = data["waveforms"]["line"][corner["name"]]
        for outputs, style, label in ((SINKS, "-", "sinks"), (SOURCES, "--", "sources")):
            current = group_mean(columns, outputs)
            reference = np.interp(V_REF, vdd, current)
            axes.plot(vdd, 100 * (current / reference - 1), style, color=COLORS.get(corner["name"]),
                      label=f"{corner['name']}, {label}, {reference * 1e6:.3f} uA at {V_REF:g} V")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel(f"change from {V_REF:g} V (%)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    save(plot, path, note)


def plot_temperature(data, path, note):
    temps = np.linspace(min(c["temp"] for c in data["corners"]), max(c["temp"] for c in data["corners"]), 126)
    plot, panels = canvas(2)
    for axes, mode in zip(panels, RANGES):
        for corner, (_, model, _) in data["records"].items():
            for outputs, style, label in ((SINKS, "-", "sinks"), (SOURCES, "--", "sources")):
                current = np.mean([model.current(k, V_REF, temps, mode) for k in outputs], axis=0)
                axes.plot(temps, current * 1e6, style, color=COLORS.get(corner), label=f"{corner} fit, {label}")
        axes.set_xlabel("temperature (C)")
        axes.set_ylabel(f"{mode}-range current (uA)")
        axes.grid(alpha=0.3)
    panels[0].legend(fontsize=7)
    save(plot, path, note)


def plot_enable(data, path, note):
    plot, panels = canvas(2)
    for axes, mode in zip(panels, RANGES):
        t, columns, start = data["waveforms"]["enable"][mode]
        inside = (t >= start - 1e-6) & (t <= start + ENABLE_SPAN)
        for outputs, style, label in ((SINKS, "-", "SNK0 to SNK3"), (SOURCES, "--", "SRC0, SRC1")):
            axes.plot((t[inside] - start) * 1e6, group_mean(columns, outputs)[inside] * 1e6, style, label=label)
        axes.set_xlabel("time after EN (us)")
        axes.set_ylabel(f"{mode}-range current (uA)")
        axes.grid(alpha=0.3)
    panels[0].legend(fontsize=7)
    save(plot, path, note)


def plot_switch(data, path, note, limit_ua):
    t, columns = data["waveforms"]["switch"]
    plot, (axes,) = canvas()
    for outputs, style in ((SINKS, "-"), (SOURCES, "--")):
        for k in outputs:
            axes.plot(t * 1e6, columns[f"i(v{k})"] * 1e6, style, linewidth=1.0, label=k.upper())
    for event, label in SWITCH_EVENTS:
        axes.axvline(event * 1e6, color="grey", linestyle=":", linewidth=0.8)
        axes.text(event * 1e6 + 0.5, limit_ua * 0.95, label, fontsize=7, va="top")
    axes.set_ylim(-0.05 * limit_ua, limit_ua)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("output current (uA)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left", bbox_to_anchor=(0.3, 0.2))
    save(plot, path, note)


def plot_ripple(data, path, note):
    plot = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(plot)
    panels = list(plot.subplots(1, 2, sharey=True, squeeze=False)[0])
    for axes, group in zip(panels, ("sinks", "sources")):
        for netlist, style in (("extracted", "o-"), ("schematic", "s--")):
            for corner, figures in data["ripple"][netlist].items():
                frequencies = sorted(figures[group])
                axes.plot(frequencies, [figures[group][frequency] for frequency in frequencies], style,
                          color=COLORS.get(corner), markersize=4, linewidth=1.0, label=f"{corner}, {netlist}")
        axes.set_title(group, fontsize=9)
        axes.set_xscale("log")
        axes.set_yscale("log")
        axes.set_xlabel("ripple frequency (Hz)")
        axes.grid(alpha=0.3, which="both")
    panels[0].set_ylabel("output ripple, peak to peak (%)")
    panels[0].legend(fontsize=7)
    save(plot, path, note)


def trim_temperatures(data):
    return np.linspace(min(c["temp"] for c in data["corners"]), max(c["temp"] for c in data["corners"]), 126)


def plot_trim(data, path, note):
    temps = trim_temperatures(data)
    plot = Figure(figsize=FIGURE_SIZE, dpi=DPI)
    FigureCanvasAgg(plot)
    panels = list(plot.subplots(1, len(data["trimmed"]), sharey=True, squeeze=False)[0])
    for axes, corner in zip(panels, data["trimmed"]):
        _, trim, code = data["trim_records"][corner]
        factor = trim.factor(code)
        for (vdd, group), current in group_curves(data["records"][corner][1], temps).items():
            axes.plot(temps, factor * current * 1e6, "-" if group == "sinks" else "--", color=SUPPLY_COLORS[vdd],
                      linewidth=1.0, label=f"{vdd:g} V, {group}")
        axes.set_title(f"{corner}, code {code}", fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(alpha=0.3)
    panels[0].set_ylabel("trimmed fast-range current (uA)")
    panels[0].legend(fontsize=7, loc="lower left")
    save(plot, path, note)


# document

def corner_table(data, cells):
    """A table with one line for each (label, {corner: text}, bench) of cells."""
    header = ["Figure"] + [corner_header(corner) for corner in data["corners"]] + ["Bench, figure"]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for name, by_corner, bench in cells:
        row = [by_corner.get(corner["name"], "not run") for corner in data["corners"]]
        lines.append("| " + " | ".join([name] + row + [bench]) + " |")
    return "\n".join(lines)


def parameter_table(data):
    corners = data["corners"]
    models = {name: data["records"][name][1] for name in (corner["name"] for corner in corners)}

    def grouped(values, scale):
        return span([value * scale for value in values])

    body = [
        ("I_u,k, sinks", "uA", lambda m: grouped([m.i_u[k] for k in SINKS], 1e6)),
        ("I_u,k, sources", "uA", lambda m: grouped([m.i_u[k] for k in SOURCES], 1e6)),
        ("tc1", "ppm/K", lambda m: number(m.tc1 * 1e6)),
        ("tc2", "ppm/K2", lambda m: number(m.tc2 * 1e6)),
        ("s_core", "%/V", lambda m: number(m.s_core * 100)),
        ("s_mp3", "%/V", lambda m: number(m.s_mp3 * 100)),
        ("s_drain,k, sinks", "%/V", lambda m: grouped([m.s_drain[k] for k in SINKS], 100)),
        ("s_drain,k, sources", "%/V", lambda m: grouped([m.s_drain[k] for k in SOURCES], 100)),
        ("s_k, sinks", "%/V", lambda m: grouped([m.s_k(k) for k in SINKS], 100)),
        ("s_k, sources", "%/V", lambda m: grouped([m.s_k(k) for k in SOURCES], 100)),
    ]
    header = ["Parameter", "Unit"] + [corner_header(corner) for corner in corners]
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    for name, unit, value in body:
        lines.append("| " + " | ".join([name, unit] + [value(models[c["name"]]) for c in corners]) + " |")
    fitted = [data["records"][c["name"]][2]["netlist"] for c in corners]
    lines.append("| " + " | ".join(["fitted on", ""] + fitted) + " |")
    lines.append("| " + " | ".join(["run", ""] + [data["fits"][c["name"]] for c in corners]) + " |")
    return "\n".join(lines)


def results_run(data):
    return f"`make results` at {data['revision']}"


def records_run(data):
    fits = set(data["fits"].values())
    return fits.pop() if len(fits) == 1 else "the runs that the parameter table names"


def high_lines(data):
    """The note on the corners above the kit's drain-source voltage, as it follows a table."""
    high = high_note(data["corners"])
    return [high, ""] if high else []


def introduction(data):
    corners = data["corners"]
    vdds = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    return [
        "POHSIB is a duty-cycled bias generator for a battery-charger and buck PMIC on IHP SG13G2. It delivers "
        "four sink currents (SNK0 to SNK3) and two source currents (SRC0, SRC1) of 5.0 uA in the fast range or "
        f"0.5 uA in the sleep range, from a {min(vdds):g} to {max(vdds):g} V battery rail over {min(temps):g} to "
        f"{max(temps):g} C. It uses sg13_hv MOS, rppd and cap_cmim devices only.",
        "",
        "The core is a VGS-over-rppd self-biased loop with a simple PMOS mirror. A sense PMOS tied to the supply "
        "injects a current into the top of the resistor, and its supply slope cancels the mean channel-length "
        "slope of the output mirrors, so the delivered current stays flat while the battery rail moves. A start-up "
        "injector turns itself off once the loop runs, and power-down uses gate clamps. Every output is built "
        "from 0.5 uA units in a common-centroid array, and range and output enables act through series switches "
        "in the unit drains while the core stays at its fast-range current. The compensation follows Zawawi, Choi "
        "and Kim, \"High PSRR Wide Supply Range Dual-Voltage Reference Circuit for Bio-Implantable Applications\" "
        "(Section 2 and Appendix A).",
        "",
        "Figures are untrimmed, taken at the default code with every TRIM pin low, except those of the trim bench "
        "(the trim rows of the specification and the Trim section). Each is marked extracted, schematic or model "
        "with the run that made it. Extracted figures simulate the whole macro pohsib from its drawn layout with its "
        "capacitance extracted. Model figures come from the Python model described under Model. Figures that name "
        f"no other run come from {results_run(data)}.",
        "",
    ]


def pins_section(data):
    return ["## Pins", "", data["pins"], ""]


def conditions_section(data):
    corners = data["corners"]
    vdds = [corner["vdd"] for corner in corners]
    temps = [corner["temp"] for corner in corners]
    text = [
        "## Operating conditions", "",
        "| Condition | Range |", "|---|---|",
        f"| Supply VDD | {min(vdds):g} to {max(vdds):g} V |",
        f"| Temperature | {min(temps):g} to {max(temps):g} C |",
        "| Load of each output | a diode-connected sg13_hv device of about 1.0 V, a PMOS from VDD for a sink "
        "and an NMOS to VSS for a source |",
        "",
        "The figures are simulated at the corners below. rppd and the MIM capacitor take the named ends of their "
        "spread, or their typical values where none is named.",
        "",
        "| Corner | Process | VDD | Temperature | rppd and MIM |", "|---|---|---|---|---|",
    ]
    for corner in corners:
        passives = " and ".join(dict.fromkeys(corner.get(key, "typical") for key in ("res", "cap")))
        text.append(f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} V | {corner['temp']:g} C "
                    f"| {passives} |")
    return text + [""] + high_lines(data)


def control_section(data):
    return [
        "## Control inputs", "",
        "Every control pin (EN, RANGE, OESNK0 to OESNK3, OESRC0 and OESRC1) must be driven all the way to its rail, "
        "VSS or VDD. EN drives the gate of the power-down clamp on PG directly, and that clamp is a PMOS with its "
        "source on VDD. An EN high level that stays a PMOS threshold or more below VDD therefore turns the clamp on "
        "while the generator runs, so it pulls PG toward VDD and every output loses current. RANGE and the output "
        "enables drive the drain switches and the inverters that make their complements, which are fully on or "
        "off only at the rails. The output-enable figures hold for control edges of 10 ns through 1 kOhm. An "
        "output enable driven with edges of a few ns, as a CMOS gate drives it directly, kicks the other outputs "
        "past the design's 10 % budget for a few ns.",
        "",
    ]


def specification_section(data):
    sampled = [row for row in data["rows"] if "samples" in row]
    run = results_run(data)
    return [
        "## Specification", "",
        "The table gives every row of the specification and of the project's own configuration, with its limit and "
        "its figure at each corner. A row with a two-sided limit, or with none, shows its least and greatest figure "
        "over the outputs and modes, and any other row its worst. A stretch row is printed and gates nothing. "
        f"Mismatch rows are statistics over {samples(sampled, 'match')} fixed-seed samples at "
        f"{typical(data['corners'])}. Rows marked extracted simulate the extracted macro. Rows "
        "marked model come from the model bench, which compares the Python model with those transistors and "
        f"estimates their noise from .noise. Every figure is from {run}.",
        "",
        data["spec"], "",
    ] + high_lines(data)


def supply_section(data):
    run = results_run(data)
    return [
        "## Characteristics", "",
        "The figures in this section are printed by the benches but held by no row. Each is the greatest over the "
        f"six outputs, extracted, from {run}, unless it says otherwise.",
        "",
        "### Supply", "",
        "![Output current against supply](datasheet_supply.png)", "",
        "The fast-range output current over the supply sweep of the line bench, as its change from the value at "
        f"{V_REF:g} V, with the sinks and the sources each averaged. Extracted, {run}. The sweep above "
        f"{KIT_VDS_MAX:g} V runs beyond the highest drain-source voltage of sg13_hv that the kit's model file states.",
        "",
    ]


def temperature_section(data):
    temps = [corner["temp"] for corner in data["corners"]]
    return [
        "### Temperature", "",
        "![Output current against temperature](datasheet_temperature.png)", "",
        f"Output current at {V_REF:g} V over {min(temps):g} to {max(temps):g} C in both ranges, from the model fitted "
        f"at each corner, which keeps that corner's process and passives. Model, from {records_run(data)}.",
        "",
    ]


def enable_section(data):
    return [
        "### Enable", "",
        "![Output currents after an EN step](datasheet_enable.png)", "",
        f"Output currents after an EN step at {typical(data['corners'])}, fast range on the left and sleep range on "
        f"the right, with the sinks and the sources each averaged. Extracted, enable bench, {results_run(data)}.",
        "",
        corner_table(data, [
            ("Peak after an enable step, fast range (%)",
             {c: number(v["fast"]) for c, v in data["enable"].items()}, "enable, peak_fast_pct"),
            ("Peak after an enable step, sleep range (%)",
             {c: number(v["sleep"]) for c, v in data["enable"].items()}, "enable, peak_sleep_pct"),
        ] + [
            (f"Lost time of an on-time, {group}, {mode} range (us)",
             {c: f"{v[mode][group]:.3f}" for c, v in data["lost"].items()}, "enable, from the waveforms")
            for group in GROUPS for mode in RANGES
        ]),
        "",
        "A peak is the largest current after the step over the final value. The lost time is the charge that an "
        "output misses while it starts, expressed as the time that its settled current takes to deliver it, the "
        "largest of its group. A duty-cycled output misses this charge at every on-time. The sources follow PG as "
        "soon as the core starts, while the sinks also wait for NGD to charge, so the two groups are given apart. "
        "The charge error against the EN period and duty is in the records (see Records).",
        "",
    ] + high_lines(data)


def switch_section(data):
    switch = data["switch"]
    return [
        "### Range and output-enable steps", "",
        "![Output currents through range and output-enable steps](datasheet_switch.png)", "",
        f"Output currents at {typical(data['corners'])} after EN rises at 1 us, as RANGE falls at 10 us and rises "
        "at 20 us, OESNK0 falls at 30 us and rises at 40 us, and OESRC1 falls at 50 us and rises at 60 us. The axis "
        f"is cut at {SWITCH_LIMIT_UA:g} uA, so the short peaks after the sleep-to-fast step run off the top. "
        f"Extracted, switch bench, {results_run(data)}.",
        "",
        "| Figure | Value | Bench, figure |", "|---|---|---|",
        f"| Settling to 1 % after a fast-to-sleep range step | {number(switch['to_sleep_us'])} us "
        "| switch, range_settle_us |",
        f"| Settling to 1 % after a sleep-to-fast range step | {number(switch['to_fast_us'])} us "
        "| switch, range_settle_us |",
        f"| Peak after a sleep-to-fast range step, each output | {span(switch['peak_pct'])} % "
        "| switch, range_peak_pct |",
        f"| Excess charge of a sleep-to-fast range step, each output | {span(switch['charge_fc'])} fC "
        "| switch, range_charge_fc |",
        "| Largest shift of the other outputs when an output enable steps, control edges of 10 ns through 1 kOhm "
        f"| {number(switch['dip_pct'])} % "
        "| switch, oe_dip_pct |",
        f"| Return of the other outputs to within 1 % | {number(switch['recovery_us'])} us "
        "| switch, oe_recovery_us |",
        "",
        "The excess charge is the integral of the pin current less its final fast-range value, from the step "
        "until the output stays within 1 % of that value. Sinks and sources alike are taken in the direction of "
        "their settled current, so a current above its final value counts positive and a dip negative.",
        "",
    ]


def ripple_section(data):
    extracted = data["ripple"]["extracted"]
    idle = data["ripple_idle"]
    cells = [(f"Ripple at {label}, {group} (%)", {c: number(v[group][frequency]) for c, v in extracted.items()},
              f"ripple, {name}")
             for frequency, label, name in RIPPLE_FREQUENCIES for group in ("sinks", "sources")]
    cells += [
        ("Ripple at 1 MHz, sleep range, sinks (nA)", {c: number(v["sleep"]["sinks"]) for c, v in idle.items()},
         "ripple, ripple_sleep_na"),
        ("Ripple at 1 MHz, sleep range, sources (nA)", {c: number(v["sleep"]["sources"]) for c, v in idle.items()},
         "ripple, ripple_sleep_na"),
        ("Ripple at 1 MHz, SNK0 and SRC0 off, SNK1 to SNK3 (nA)",
         {c: number(v["off"]["sinks"]) for c, v in idle.items()}, "ripple, ripple_off_na"),
        ("Ripple at 1 MHz, SNK0 and SRC0 off, SRC1 (nA)", {c: number(v["off"]["sources"]) for c, v in idle.items()},
         "ripple, ripple_off_na"),
    ]
    return [
        "### Supply ripple", "",
        "![Output ripple against ripple frequency](datasheet_ripple.png)", "",
        "Output ripple, peak to peak, for 100 mV peak to peak on the supply in the fast range with every output "
        "enabled, the greatest of the sinks on the left and of the sources on the right, at each corner. Extracted "
        f"(solid) and schematic (dashed), ripple bench, {results_run(data)}.",
        "",
        "The table gives the extracted figures. The ripple bench also runs at 1 MHz in the sleep range with every "
        "output enabled, and in the fast range with OESNK0 and OESRC0 low, and there it gives the peak to peak of "
        "each enabled output in nA. Each figure is read over whole periods of the ripple, a few microseconds after "
        "the last range or output-enable step.",
        "",
        corner_table(data, cells),
        "",
    ] + high_lines(data)


def compliance_section(data):
    lines = [
        "### Output compliance", "",
        "Each output holds its current within 1 % of its value with the standard diode load over the range of pin "
        "voltage below, given from the rail of its load, VDD for a sink (negative below it) and VSS for a source. "
        "The compliance bench moves each pin between the rails by a source between the pin and its load, and each "
        "end is the one nearest the nominal load over the group's outputs. An end at 0 V means that the output "
        f"holds its current up to its load's rail. Extracted, compliance bench, {results_run(data)}.",
        "",
        "| Outputs | Range | Corner | Low end (V) | High end (V) |", "|---|---|---|---|---|",
    ]
    for corner, ends in data["compliance"].items():
        for group in GROUPS:
            for mode in RANGES:
                low, high = ends[group, mode]
                lines.append(f"| {group} | {mode} | {corner} | {low:+.2f} | {high:+.2f} |")
    return lines + [
        "",
        "A sink's low end lies a few tenths of a volt above VSS, where its NMOS units leave saturation, and a "
        "source's high end a few tenths of a volt below VDD, where its PMOS units do. Toward its load's rail an "
        "output loses nothing: a sink's drain switches have only about 1 V of gate drive with the diode load, "
        "because the pin sits about 1 V below VDD, but as the pin rises toward VDD the switches saturate and act "
        "as cascodes, so a load that needs less headroom does not set an upper end below VDD.",
        "",
    ]


def mismatch_section(data):
    spread = data["spread"]
    text = [
        "### Mismatch and leakage", "",
        f"Over {spread['samples']} fixed-seed mismatch samples at {typical(data['corners'])}, the fast-range current "
        f"of an output has a mean of {number(spread['mean_ua'])} uA and a sigma of {number(spread['sigma_ua'])} uA "
        f"({number(100 * spread['sigma_ua'] / spread['mean_ua'])} %), taken over the six outputs of every sample "
        f"(match bench, iout_fast_ua). Extracted, {results_run(data)}.",
        "",
        "With EN low, each output still passes the leakage below (supply bench, iout_off_na, read in its EN-low "
        "window). The supply bench runs only at the corners of its rows.",
        "",
        corner_table(data, [("Powered-down output current (nA)", {c: number(v) for c, v in data["leakage"].items()},
                             "supply, iout_off_na")]),
        "",
    ]
    if any(name in data["leakage"] for name in (c["name"] for c in high_corners(data["corners"]))):
        text += high_lines(data)
    return text


def trim_section(data):
    trim = data["trim"]
    top = typical(data["corners"])
    _, fitted, _ = data["trim_records"][top]
    sampled = data["trim_spread"]
    codes = sampled["codes"]
    code_text = f"the code {codes[0]} in each" if len(codes) == 1 else f"codes from {codes[0]} to {codes[-1]}"
    runs = set(data["trimmed_runs"].values())
    overlap = max(curve_spread_pct(model, trim_temperatures(data)) for _, model, _ in data["records"].values())

    lines = [
        "## Trim", "",
        "TRIM0 to TRIM6 set a static code in two's complement, with TRIM6 the sign, that scales every output in "
        "both ranges by one factor g(code). With every pin low the code is 0, the default, and the outputs carry "
        "their untrimmed current. A higher code gives a lower current. Like the other control pins, the trim pins "
        "must be driven to VSS or VDD. Each pin switches a PMOS segment beside the diode MP1 at its drain, so the "
        "mirror ratio of MP3, both sources and the sense device changes while nothing is added in series with R.",
        "",
        "| Code | TRIM6 to TRIM0 | Diode (units) | g |", "|---|---|---|---|",
    ]
    for code in TABLE_CODES:
        pins = "".join(str(level) for level in reversed(bits(code)))
        name = f"{code} (default)" if code == 0 else f"{code}"
        diode = number(diode_units(code, fitted.weights))
        lines.append(f"| {name} | {pins} | {diode} | {number(fitted.factor(code))} |")
    lines += [
        "",
        f"The diode size and g are those fitted at {top} on the extracted macro, from {data['trim_fits'][top]}. "
        "The current follows the loop's own equation",
        "",
        "    g (D/10 + K) = 1 + K + mu ln g",
        "",
        "where D is the diode in units (10 at the default code), K the sense current over the loop current and mu "
        "the relative slope of MN1's gate voltage. Its design form takes K = "
        f"{DESIGN_SENSE:g}, mu = {DESIGN_CURVE:g} and the segment weights "
        f"{', '.join(f'{weight:g}' for weight in DESIGN_WEIGHTS)} units for TRIM0 to TRIM6.",
        "",
        "### Production trim", "",
        "The code is set once in production. With every TRIM pin low, the generator runs in the fast range at 27 C "
        "and 3.3 V and the mean of the six output currents is measured. The target factor is 5.0 uA over that mean, "
        "and the code whose g in the design form lies nearest the target is written to TRIM0 to TRIM6.",
        "",
        "The trim bench follows the same procedure at each corner on the whole circuit, with g fitted at that "
        "corner from each bit alone and checked against the transistors at both codes of each carry into TRIM4 to "
        "TRIM6. A step is the change of current from one code to the next, g(c) / g(c + 1) - 1, over every code of "
        "the fitted form and at each of those carries. The line sensitivity is that of the worst output at either "
        f"end code from 2.7 to 3.6 V at the corner's temperature. Extracted, trim bench, {results_run(data)}.",
        "",
        corner_table(data, [
            ("Untrimmed mean at 27 C and 3.3 V (uA)", {c: number(v["untrimmed_ua"]) for c, v in trim.items()},
             "trim, untrimmed_ua"),
            ("Code written", {c: f"{v['code']:g}" for c, v in trim.items()}, "trim, code"),
            ("Codes to the nearer end", {c: f"{v['code_margin']:g}" for c, v in trim.items()}, "trim, code_margin"),
            ("Trimmed mean from 5.0 uA (%)", {c: number(v["mean_error_pct"]) for c, v in trim.items()},
             "trim, mean_error_pct"),
            ("Worst output from 5.0 uA (%)", {c: number(v["output_error_pct"]) for c, v in trim.items()},
             "trim, output_error_pct"),
            ("Largest step (%)", {c: number(v["step_max_pct"]) for c, v in trim.items()}, "trim, step_max_pct"),
            ("Smallest step (%)", {c: number(v["step_min_pct"]) for c, v in trim.items()}, "trim, step_min_pct"),
            (f"g at code {CODES.stop - 1}", {c: number(v["range_low"]) for c, v in trim.items()}, "trim, range_low"),
            (f"g at code {CODES.start}", {c: number(v["range_high"]) for c, v in trim.items()}, "trim, range_high"),
            ("Fit against the transistors at the carries (%)",
             {c: number(v["carry_error_pct"]) for c, v in trim.items()}, "trim, carry_error_pct"),
            ("Design form against the fit, worst code (%)",
             {c: number(v["design_error_pct"]) for c, v in trim.items()}, "trim, design_error_pct"),
            ("Line sensitivity at the end codes (%/V)", {c: number(v["line_end_pct_per_v"]) for c, v in trim.items()},
             "trim, line_end_pct_per_v"),
        ]),
        "",
    ] + high_lines(data)
    lines += [
        f"In each of {sampled['samples']} fixed-seed mismatch samples at {top} the bench trims with the design form. "
        f"The trimmed mean lies within {number(sampled['error_pct'])} % of 5.0 uA there, with {code_text} "
        f"(trim, mean_error_pct and code). Extracted, {results_run(data)}.",
        "",
        "### Trimmed current over temperature and supply", "",
        "![Trimmed output current against temperature](datasheet_trim.png)", "",
        "The trimmed current is the model's current times g of the code that the trim bench wrote at the same "
        "corner, shown in the fast range at 2.7, 3.3 and 3.6 V, with the sinks and the sources each averaged. At any "
        f"one temperature these curves lie within {number(overlap)} % of each other, so they overlap. The model is "
        "fitted from the core alone at the default code. In the model g is one factor for every output and "
        "both ranges, fitted at 27 C and 3.3 V, with no temperature or supply term of its own, so these figures take "
        "the trim as independent of temperature and supply. The table gives the output farthest from its nominal "
        f"current at {words(f'{temp:g}' for temp in TEMPERATURES)} C and {words(f'{vdd:g}' for vdd in SUPPLIES)} V, "
        "the same in both ranges. The records give the error at each of these points (see Records).",
        "",
    ]
    cells = [("Code", {c: f"{v[2]}" for c, v in data["trim_records"].items()}, "trim record, code")]
    cells += [(f"Worst of the {group} from nominal (%)", {c: worst_text(v[group]) for c, v in data["trimmed"].items()},
               "model and trim records")
              for group in GROUPS]
    if len(runs) == 1:
        lines += [corner_table(data, cells), "", f"Model and trim records, from {runs.pop()}.", ""]
    else:
        cells.append(("Run", data["trimmed_runs"], ""))
        lines += [corner_table(data, cells), "", "Model and trim records, from the runs that the table names.", ""]
    return lines + high_lines(data)


def model_section(data):
    model = data["model"]
    names = [corner["name"] for corner in data["corners"]]
    text = [
        "## Model", "",
        "The Python model predicts the output current over the whole operating area, and records too long for CI "
        "use it. Each output k delivers",
        "",
        "    I_k = n(range) I_u,k(T) (1 + s_core (VDD - 3.3 V)) (1 + s_k (VDD - 3.3 V))",
        "    I_u,k(T) = I_u,k (1 + tc1 (T - 27 C) + tc2 (T - 27 C)^2)",
        "",
        "where n is 10 in the fast range and 1 in the sleep range, and I_u,k is the unit current of output k at "
        "3.3 V and 27 C. s_core is the supply slope of the core current, which the sense branch sets. s_k is the "
        "output's own slope, the drain slope of its unit (s_k = s_drain,k) for a source, with the slope of MP3 "
        "added (s_k = s_drain,k + s_mp3) for a sink.",
        "",
        "The model bench fits the parameters at each corner from runs of the core alone, swept over the supply and "
        "stepped in temperature, and from one unit of each output, its pin held 1.0 V from the other rail as a "
        "diode load holds it, swept over the supply so that its drain voltage follows the supply. Each column keeps "
        f"its corner's process and passives. Model, from {records_run(data)}.",
        "",
        parameter_table(data), "",
    ] + high_lines(data)
    text += [
        "The model bench then compares the model with the whole circuit at the same corner, swept over the supply "
        "in both ranges. The temperature error is taken at a temperature that the fit did not use. The noise is an "
        "estimate from .noise, integrated from 0.1 Hz to 100 kHz, because the devices of ngspice are silent in "
        f"transient. Each figure is the worst over the six outputs, from {results_run(data)}.",
        "",
        corner_table(data, [
            ("Current error, fast range (%)", {c: number(v["error_pct"]["fast"]) for c, v in model.items()},
             "model, error_pct"),
            ("Current error, sleep range (%)", {c: number(v["error_pct"]["sleep"]) for c, v in model.items()},
             "model, error_pct"),
            ("Line sensitivity error, fast range (%/V)",
             {c: number(v["sens_error_pct_per_v"]["fast"]) for c, v in model.items()}, "model, sens_error_pct_per_v"),
            ("Line sensitivity error, sleep range (%/V)",
             {c: number(v["sens_error_pct_per_v"]["sleep"]) for c, v in model.items()},
             "model, sens_error_pct_per_v"),
            ("Temperature of the check (C)", {c: f"{data['checks'][c]:g}" for c in names}, "model"),
            ("Current error at the check temperature, both ranges (%)",
             {c: number(max(v["temp_error_pct"].values())) for c, v in model.items()}, "model, temp_error_pct"),
            ("Noise estimate, fast range (nA rms)", {c: number(v["noise_na_rms"]["fast"]) for c, v in model.items()},
             "model, noise_na_rms"),
            ("Noise estimate, sleep range (nA rms)", {c: number(v["noise_na_rms"]["sleep"]) for c, v in model.items()},
             "model, noise_na_rms"),
        ]),
        "",
    ]
    return text + high_lines(data)


def layout_section(data):
    return [
        "## Layout", "",
        f"![pohsib layout]({LAYOUT_PICTURE})", "",
        "The macro pohsib holds the core pohsib_core as drawn, with bias_enable drawn in the corner right of the "
        "trim block. VDD and VSS run as Metal5 straps along the two long sides, the outputs leave on the left edge "
        "and the inputs on the right.",
        "",
        "Pins are placed as below, with y from the macro's lower-left corner, as the Layout section of the README "
        "gives them from `make layout`.",
        "",
        data["placement"], "",
    ]


def records_section(data):
    return [
        "## Records", "",
        "Records too long for CI are made with the model and are kept in "
        "[Long records from the model](records.md). They include the untrimmed and the trimmed current error over "
        "temperature and supply at each corner, and the charge error of a duty-cycled output against the EN period "
        "and duty, for the sinks and the sources apart, from the lost time of the enable runs.",
        "",
    ]


SECTIONS = [introduction, pins_section, conditions_section, control_section, specification_section,
            supply_section, temperature_section, enable_section, switch_section, ripple_section, compliance_section,
            mismatch_section, trim_section, model_section, layout_section, records_section]


def document(data, note):
    text = [note, "", "# POHSIB datasheet", ""]
    for section in SECTIONS:
        text += section(data)
    return "\n".join(text)

PLOTS = ["datasheet_supply.png", "datasheet_temperature.png", "datasheet_enable.png", "datasheet_switch.png",
         "datasheet_ripple.png", "datasheet_trim.png"]
LAYOUT_PICTURE = "pohsib_layout.png"


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pohsib.datasheet")
    parser.add_argument("--results", required=True, type=Path)
    parser.add_argument("--records", required=True, type=Path)
    parser.add_argument("--output", required=True, type=Path)
    parser.add_argument("--config", default="signoff/pohsib.toml")
    parser.add_argument("--root", type=Path, default=Path("."))
    arguments = parser.parse_args(argv)

    try:
        inputs = Inputs(arguments.results, arguments.records, arguments.root)
        data = collect(inputs, arguments.config)
        if not (arguments.output / LAYOUT_PICTURE).exists():
            raise DatasheetError(f"{shown(arguments.output / LAYOUT_PICTURE)} is missing, and the datasheet shows it")
        note = (f"`make datasheet` wrote this file with pohsib/datasheet.py from {data['sources']}, "
                f"revision {data['revision']}.")
        if "records_revision" in data:
            note = note[:-1] + f" (records {data['records_revision']})."
        text = document(data, note)

        picture = note.replace("this file", "this picture")
        plot_supply(data, arguments.output / PLOTS[0], picture)
        plot_temperature(data, arguments.output / PLOTS[1], picture)
        plot_enable(data, arguments.output / PLOTS[2], picture)
        plot_switch(data, arguments.output / PLOTS[3], picture, SWITCH_LIMIT_UA)
        plot_ripple(data, arguments.output / PLOTS[4], picture)
        plot_trim(data, arguments.output / PLOTS[5], picture)
        (arguments.output / "datasheet.md").write_text(text)
    except (DatasheetError, CrossingError, ModelError, MeasureError, RecordError) as error:
        print(f"error: datasheet: {error}", file=sys.stderr)
        return 1
    except KeyError as error:
        print(f"error: datasheet: a corner or row of {arguments.config} lacks the key {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"error: datasheet: cannot write {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
