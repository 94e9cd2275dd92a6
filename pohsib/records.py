import argparse
import sys
from pathlib import Path

import numpy as np

from pohsib import measure
from pohsib.measure import MeasureError
from pohsib.model import CODES, OUTPUTS, SINKS, SOURCES, UNITS, Model, ModelError, Trim

CORNERS = ["tt", "ss_cold", "ff_hot"]
NOMINAL = {"fast": 5.0e-6, "sleep": 0.5e-6}
SUPPLIES = [2.7, 3.0, 3.3, 3.6]
TEMPERATURES = [-40.0, -15.0, 0.0, 27.0, 55.0, 85.0]
PERIODS = [10e-6, 20e-6, 50e-6, 100e-6, 1e-3, 10e-3]
DUTIES = [0.1, 0.25, 0.5, 0.9]
CURRENTS = [f"i(v{k})" for k in OUTPUTS]

# the sources follow PG as the core starts, the sinks wait for NGD as well, so each
# polarity keeps its own lost charge
GROUPS = {"sinks": SINKS, "sources": SOURCES}

# the enable bench holds EN low for 2 us on a clamped core before its step
OFF_MIN = 2e-6

# on-times of the lost-time plot, past the settling of every output
SPAN = 6e-6


class RecordError(Exception):
    pass


def current_error(model, vdd, temp, range_name, outputs=OUTPUTS, factor=1.0):
    """(output, error in % of nominal) of the output farthest from its nominal current, scaled by a trim factor."""
    errors = {k: (factor * float(model.current(k, vdd, temp, range_name)) / NOMINAL[range_name] - 1) * 100
              for k in outputs}
    worst = max(errors, key=lambda k: abs(errors[k]))
    return worst, errors[worst]


def delivered_charge(t, current, start, on_time):
    """Charge delivered from the EN edge at start over on_time, the run's final current carried past its end."""
    t = np.asarray(t, dtype=float)
    current = np.asarray(current, dtype=float)
    if on_time <= 0:
        raise RecordError("the on-time must be positive")
    final = measure.final_value(t, current, start)
    inside = t >= start
    times, values = np.concatenate([[start], t[inside]]), np.concatenate([[np.interp(start, t, current)], current[inside]])
    stop = start + on_time
    if stop <= times[-1]:
        keep = times < stop
        times = np.concatenate([times[keep], [stop]])
        values = np.concatenate([values[keep], [np.interp(stop, t, current)]])
        return float(np.trapezoid(values, times)), final
    return float(np.trapezoid(values, times) + final * (stop - times[-1])), final


def charge_error_pct(t, current, start, on_time):
    """Charge over one on-time against the settled current for the same time, %."""
    charge, final = delivered_charge(t, current, start, on_time)
    if final == 0:
        raise RecordError("the settled current is zero")
    return (charge / (final * on_time) - 1) * 100


def worst_charge_error(t, columns, start, on_time, outputs=OUTPUTS):
    errors = [charge_error_pct(t, columns[f"i(v{k})"], start, on_time) for k in outputs]
    return max(errors, key=abs)


def load_models(records):
    models = {}
    for corner in CORNERS:
        path = records / corner / "spec" / "model" / corner / "model.json"
        models[corner], context = Model.load(path)
        if context.get("corner") != corner:
            raise RecordError(f"{path} holds the corner {context.get('corner')!r}, not {corner}")
        if context.get("netlist") != "extracted":
            raise RecordError(f"{path} was fitted on the {context.get('netlist')} netlist, not the extracted macro")
    return models


def current_table(models):
    lines = []
    for corner in CORNERS:
        lines += ["", f"Current error, fitted at {corner}, % of nominal (5.0 uA fast, 0.5 uA sleep)", "",
                  "| T (C) | " + " | ".join(f"{vdd:g} V" for vdd in SUPPLIES) + " |",
                  "|---" * (len(SUPPLIES) + 1) + "|"]
        for temp in TEMPERATURES:
            cells = []
            for vdd in SUPPLIES:
                errors = {f"{current_error(models[corner], vdd, temp, range_name)[1]:+.2f}" for range_name in UNITS}
                if len(errors) != 1:
                    raise RecordError(f"the two ranges differ at {corner}, {vdd:g} V, {temp:g} C: {sorted(errors)}")
                cells.append(errors.pop())
            lines.append(f"| {temp:g} | " + " | ".join(cells) + " |")
    return lines


# trimmed current

# supplies and temperatures of the trimmed-current plot
PLOT_SUPPLIES = [2.7, 3.3, 3.6]
PLOT_TEMPERATURES = np.linspace(-40, 85, 126)
SUPPLY_COLORS = dict(zip(PLOT_SUPPLIES, ["tab:orange", "tab:blue", "tab:purple"]))


def load_trim(path, corner):
    """(trim, code) of one trim record, the code being the one that the bench wrote at 27 C and 3.3 V."""
    trim, context = Trim.load(path)
    if context.get("corner") != corner:
        raise RecordError(f"{path} holds the corner {context.get('corner')!r}, not {corner}")
    if context.get("netlist") != "extracted":
        raise RecordError(f"{path} was fitted on the {context.get('netlist')} netlist, not the extracted one")
    code = context.get("code")
    if type(code) is not int or code not in CODES:
        raise RecordError(f"{path} holds the code {code!r}, not a whole number from {CODES.start} to {CODES.stop - 1}")
    return trim, code


def load_trims(records):
    return {corner: load_trim(records / "trim" / corner / "spec" / "trim" / corner / "trim.json", corner)
            for corner in CORNERS}


def trimmed_error(model, factor, vdd, temp, outputs=OUTPUTS):
    """(output, error in % of nominal) of the trimmed output farthest from nominal, the same in both ranges."""
    found = [current_error(model, vdd, temp, range_name, outputs, factor) for range_name in UNITS]
    if any(abs(error - found[0][1]) > 1e-6 for _, error in found):
        raise RecordError(f"the two ranges differ at {vdd:g} V, {temp:g} C: {found}")
    return found[0]


def worst_trimmed(model, factor, outputs=OUTPUTS):
    """(error %, output, VDD, T) of the trimmed current farthest from nominal over the records' grid."""
    points = [(trimmed_error(model, factor, vdd, temp, outputs), vdd, temp)
              for vdd in SUPPLIES for temp in TEMPERATURES]
    (output, error), vdd, temp = max(points, key=lambda point: abs(point[0][1]))
    return error, output, vdd, temp


def worst_text(worst):
    error, output, vdd, temp = worst
    return f"{error:+.2f} at {vdd:g} V, {temp:g} C ({output.upper()})"


def trimmed_tables(models, trims):
    lines = ["", "| Corner | Code | g(code) | Worst sink (%) | Worst source (%) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        trim, code = trims[corner]
        factor = trim.factor(code)
        cells = [worst_text(worst_trimmed(models[corner], factor, outputs)) for outputs in GROUPS.values()]
        lines.append(f"| {corner} | {code} | {factor:.5f} | " + " | ".join(cells) + " |")
    for corner in CORNERS:
        trim, code = trims[corner]
        factor = trim.factor(code)
        lines += ["", f"Trimmed current error at {corner}, code {code}, % of nominal, sinks / sources", "",
                  "| T (C) | " + " | ".join(f"{vdd:g} V" for vdd in SUPPLIES) + " |",
                  "|---" * (len(SUPPLIES) + 1) + "|"]
        for temp in TEMPERATURES:
            cells = [" / ".join(f"{trimmed_error(models[corner], factor, vdd, temp, outputs)[1]:+.2f}"
                                for outputs in GROUPS.values())
                     for vdd in SUPPLIES]
            lines.append(f"| {temp:g} | " + " | ".join(cells) + " |")
    return lines


def group_curves(model, temps, supplies=PLOT_SUPPLIES):
    """{(VDD, group): mean fast-range current of the group over the temperatures}, untrimmed."""
    return {(vdd, group): np.mean([model.current(k, vdd, temps, "fast") for k in outputs], axis=0)
            for vdd in supplies for group, outputs in GROUPS.items()}


def curve_spread_pct(model, temps):
    """Largest spread of the plotted curves at one temperature, % of their mean; the trim factor cancels."""
    curves = np.array(list(group_curves(model, temps).values()))
    return float(np.max((curves.max(axis=0) - curves.min(axis=0)) / curves.mean(axis=0)) * 100)


def plot_trim(models, trims, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, panels = plt.subplots(1, len(CORNERS), figsize=(6.4, 4.0), dpi=100, sharey=True, squeeze=False)
    for axes, corner in zip(panels[0], CORNERS):
        trim, code = trims[corner]
        factor = trim.factor(code)
        for (vdd, group), current in group_curves(models[corner], PLOT_TEMPERATURES).items():
            axes.plot(PLOT_TEMPERATURES, factor * current * 1e6, "-" if group == "sinks" else "--",
                      color=SUPPLY_COLORS[vdd], linewidth=1.0, label=f"{vdd:g} V, {group}")
        axes.set_title(f"{corner}, code {code}", fontsize=9)
        axes.set_xlabel("temperature (C)")
        axes.grid(True, alpha=0.3)
    panels[0][0].set_ylabel("trimmed fast-range current (uA)")
    panels[0][0].legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lost_time(t, current, start):
    """The time at the settled current whose charge an on-time loses while the output starts, s."""
    charge, final = delivered_charge(t, current, start, t[-1] - start)
    if final == 0:
        raise RecordError("the settled current is zero")
    return (t[-1] - start) - charge / final


def group_lost_time(t, columns, start, outputs):
    """The largest lost time of the outputs, s."""
    if not outputs:
        raise RecordError("no outputs in the group")
    return max(lost_time(t, columns[f"i(v{k})"], start) for k in outputs)


def lost_curve(t, current, start, spans):
    """Lost time of on-times of each span after the edge, s: the span less its charge over the settled current."""
    spans = np.asarray(spans, dtype=float)
    final = measure.final_value(t, current, start)
    if final == 0:
        raise RecordError("the settled current is zero")
    return np.array([span - delivered_charge(t, current, start, span)[0] / final for span in spans])


def period_text(period):
    return f"{period * 1e6:g} us" if period < 1e-3 else f"{period * 1e3:g} ms"


def lost_table(enable):
    lines = ["", "| Corner | Range | Sinks, lost time (us) | Sources, lost time (us) |", "|---|---|---|---|"]
    for corner, runs in enable.items():
        for range_name, (t, columns, start) in runs.items():
            lost = [group_lost_time(t, columns, start, outputs) * 1e6 for outputs in GROUPS.values()]
            lines.append(f"| {corner} | {range_name} | " + " | ".join(f"{value:.3f}" for value in lost) + " |")
    return lines


def error_tables(enable):
    lines = []
    for corner, runs in enable.items():
        for range_name, (t, columns, start) in runs.items():
            lines += ["", f"Charge error per on-time, {range_name} range, {corner}, % of the settled current", "",
                      "| Period | Outputs | " + " | ".join(f"{duty * 100:g} % duty" for duty in DUTIES) + " |",
                      "|---" * (len(DUTIES) + 2) + "|"]
            for period in PERIODS:
                for group, outputs in GROUPS.items():
                    cells = []
                    for duty in DUTIES:
                        if (1 - duty) * period < OFF_MIN:
                            cells.append("not modelled")
                        else:
                            cells.append(f"{worst_charge_error(t, columns, start, duty * period, outputs):+.2f}")
                    lines.append(f"| {period_text(period)} | {group} | " + " | ".join(cells) + " |")
    return lines


def load_enable(records):
    enable = {}
    for corner in CORNERS:
        enable[corner] = {}
        for range_name in UNITS:
            path = records / "enable" / corner / "spec" / "enable" / corner / f"enable_{range_name}.txt"
            t, columns = measure.read_table(path, ["v(en)"] + CURRENTS)
            vdd = float(np.max(columns["v(en)"]))
            start = measure.crossing(t, columns["v(en)"], vdd / 2)
            enable[corner][range_name] = (t, columns, start)
    return enable


def plot(models, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    temps = np.linspace(-40, 85, 126)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for corner, color in zip(CORNERS, ["tab:green", "tab:blue", "tab:red"]):
        for output, style, group in (("snk0", "-", "sinks"), ("src0", "--", "sources")):
            for vdd in (2.7, 3.6):
                errors = (models[corner].current(output, vdd, temps, "fast") / NOMINAL["fast"] - 1) * 100
                axes.plot(temps, errors, style, color=color, linewidth=1.0,
                          label=f"{corner} fit, {group}" if vdd == 2.7 else None)
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("current error at 2.7 and 3.6 V (%)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def plot_charge(enable, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    spans = np.linspace(0.05e-6, SPAN, 200)
    figure, panels = plt.subplots(1, len(UNITS), figsize=(6.4, 4.0), dpi=100, squeeze=False)
    for axes, range_name in zip(panels[0], UNITS):
        for corner, color in zip(CORNERS, ["tab:green", "tab:blue", "tab:red"]):
            t, columns, start = enable[corner][range_name]
            for (group, outputs), style in zip(GROUPS.items(), ["-", "--"]):
                lost = np.max([lost_curve(t, columns[f"i(v{k})"], start, spans) for k in outputs], axis=0)
                axes.plot(spans * 1e6, lost * 1e6, style, color=color, linewidth=1.0, label=f"{corner}, {group}")
        axes.set_xlabel("on-time (us)")
        axes.set_ylabel(f"lost time, {range_name} range (us)")
        axes.grid(True, alpha=0.3)
    panels[0][0].legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = argparse.ArgumentParser(prog="python3 -m pohsib.records")
    parser.add_argument("--records", type=Path, required=True)
    parser.add_argument("--output", type=Path, required=True)
    args = parser.parse_args(argv[1:])
    try:
        revision = (args.records / "revision.txt").read_text().strip()
        if not revision:
            raise RecordError(f"{args.records / 'revision.txt'} is empty")
        models = load_models(args.records)
        trims = load_trims(args.records)
        enable = load_enable(args.records)
        lines = [f"Written by `make records` (pohsib/records.py) from the model, trim and enable runs under "
                 f"build/records at revision {revision}.", "", "# Long records from the model", "",
                 "The current error is the model's, fitted on the extracted macro at each corner's process and "
                 "passives and run over the whole operating area. Its temperature term was fitted at -40, 27 and "
                 "85 C, so the table interpolates between those. Each cell gives the output farthest from its "
                 "nominal current. The model counts exactly 10 units in the fast range and 1 in the sleep range, "
                 "so both ranges have the same relative error, and the ratio of the ranges is held by its own row. "
                 "Figures at 3.6 V rest on sg13_hv models that state 3.3 V as their highest drain-source voltage. "
                 "These figures are untrimmed, with every TRIM pin low."]
        lines += current_table(models)
        lines += ["", "![Current error against temperature, from the model](records_current.png)"]
        lines += ["", "The trimmed current is the model's current at each point times the trim factor g of the code "
                  "that the trim bench wrote at the same corner. The bench runs the whole circuit on the extracted "
                  "netlist at 27 C and 3.3 V with the corner's process and passives, fits g(code) there from each "
                  "trim bit alone, and writes the code whose g lies nearest 5.0 uA over the untrimmed mean of the six "
                  "outputs. In the model, g is one factor for every output and both ranges and has no temperature "
                  "or supply term, so the figures below take the trim as independent of temperature and supply. "
                  "The model is fitted from the core alone at the default code, and its temperature and supply "
                  "terms are those of the untrimmed diode. The line sensitivity at the end codes is measured by the "
                  "trim bench itself (line_end_pct_per_v), and it is not carried here. At 27 C and 3.3 V the "
                  "trimmed figure differs from the bench's own trimmed mean by the model's error against the whole "
                  "circuit and by the place of the code within its step. The first table gives the output of each "
                  "group farthest from its nominal current over the whole grid, and the tables that follow give it "
                  "at each point. Both ranges have the same relative error, because g scales them alike."]
        lines += trimmed_tables(models, trims)
        lines += ["", "![Trimmed fast-range current against temperature, from the model and the trim runs]"
                  "(records_trim.png)", "",
                  "The plot gives the mean of the sinks and the mean of the sources at each supply. At any one "
                  "temperature these six curves lie within "
                  f"{max(curve_spread_pct(model, PLOT_TEMPERATURES) for model in models.values()):.2f} % of each "
                  "other at every corner, so they overlap. The trim scales the current alike at every "
                  "temperature, so the temperature term of the model is left as it is."]
        lines += ["", "The charge error of a duty-cycled output is taken from the enable bench's settling on the "
                  "extracted macro. Each on-time is taken to start from the clamped core that the bench starts "
                  "from, held for 2 us, so an off-time shorter than 2 us is not modelled. The charge after EN falls "
                  "is left out. An on-time loses the charge that the settled current delivers in the lost time "
                  "below, so its error falls as one over the on-time. The sinks and the sources are given apart, "
                  "because the sources follow PG as soon as the core starts while the sinks also wait for NGD to "
                  "charge, and each figure is the largest of its group. The plot shows how the lost time builds "
                  "up over an on-time."]
        lines += lost_table(enable)
        lines += ["", "![Lost time against on-time, from the enable runs](records_charge.png)", "",
                  "Each cell of the tables below gives the output of its group with the largest error."]
        lines += error_tables(enable)
        args.output.mkdir(parents=True, exist_ok=True)
        (args.output / "records.md").write_text("\n".join(lines) + "\n")
        plot(models, args.output / "records_current.png")
        plot_charge(enable, args.output / "records_charge.png")
        plot_trim(models, trims, args.output / "records_trim.png")
    except (RecordError, ModelError, MeasureError, OSError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
