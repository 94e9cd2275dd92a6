import os
import sys
from pathlib import Path

import numpy as np

from pohsib import measure
from pohsib.measure import MeasureError

OUTPUTS = ["snk0", "snk1", "snk2", "snk3", "src0", "src1"]
CURRENTS = [f"i(v{name})" for name in OUTPUTS]
NOMINAL = {"fast": 5.0e-6, "sleep": 0.5e-6}
INJECTOR = "@n.xdut.xcore.xstartup.xminj.nsg13_hv_nmos[ids]"

# ripple windows as bench/ripple.sp runs them: figure, label, file, mode, start, frequency and
# whole periods, an even count so that the halves of a window can be compared
RIPPLE = [
    ("ripple_pct", "100k", "ripple.txt", "fast", 22e-6, 100e3, 2),
    ("ripple_10k_pct", "10k", "ripple_10k.txt", "fast", 22e-6, 10e3, 2),
    ("ripple_1m_pct", "1m", "ripple_modes.txt", "fast", 10e-6, 1e6, 4),
    ("ripple_sleep_na", "sleep", "ripple_modes.txt", "sleep", 20e-6, 1e6, 4),
    ("ripple_off_na", "off", "ripple_modes.txt", "off", 30e-6, 1e6, 4),
    ("ripple_3m_pct", "3m", "ripple_modes.txt", "fast", 40e-6, 3e6, 12),
]
RIPPLE_FILES = {"ripple.txt": [], "ripple_10k.txt": [], "ripple_modes.txt": ["v(range)", "v(oesnk0)", "v(oesrc0)"]}
RIPPLE_MODES = {
    "fast": {"range": "fast", "pins": {"v(range)": True, "v(oesnk0)": True, "v(oesrc0)": True}, "off": []},
    "sleep": {"range": "sleep", "pins": {"v(range)": False, "v(oesnk0)": True, "v(oesrc0)": True}, "off": []},
    "off": {"range": "fast", "pins": {"v(range)": True, "v(oesnk0)": False, "v(oesrc0)": False},
            "off": ["i(vsnk0)", "i(vsrc0)"]},
}

# largest move of an output's average across its window, as a share of its peak to peak
RIPPLE_DRIFT = 0.05

# settling windows, four times the enable limits of 5 us and 50 us
WINDOW = {"fast": 20e-6, "sleep": 200e-6}


def emit(name, value):
    print(f"{name} = {value:.6g}")


def settling(t, columns, start, mode):
    if t[-1] - start < WINDOW[mode] * 0.999:
        raise MeasureError(f"the {mode} window is {(t[-1] - start) * 1e6:.1f} us, shorter than {WINDOW[mode] * 1e6:g} us")
    for current in CURRENTS:
        emit(f"settle_{mode}_us", measure.settle_time(t, columns[current], start, NOMINAL[mode]) * 1e6)
    for current in CURRENTS:
        final = measure.final_value(t, columns[current], start)
        emit("iout_min_pct", 100 * final / NOMINAL[mode])

    # an output that never started is measured against its nominal current
    for current in CURRENTS:
        final = measure.final_value(t, columns[current], start)
        reference = final if abs(final) >= NOMINAL[mode] / 2 else NOMINAL[mode]
        emit(f"peak_{mode}_pct", measure.peak_pct(t, columns[current], start, reference))


def enable(folder, vdd):
    settled = {}
    for mode in ("fast", "sleep"):
        t, columns = measure.read_table(folder / f"enable_{mode}.txt", ["v(en)"] + CURRENTS)
        start = measure.crossing(t, columns["v(en)"], vdd / 2)
        settling(t, columns, start, mode)
        settled[mode] = {current: measure.final_value(t, columns[current], start) for current in CURRENTS}

    # five EN pulses in the fast range, each on-time read over its last 0.1 us against the
    # settled current of the step
    pulses = 5
    t, columns = measure.read_table(folder / "enable_duty.txt", ["v(en)"] + CURRENTS)
    ends = {current: measure.on_time_ends(t, columns["v(en)"], columns[current], vdd / 2, 0.1e-6) for current in CURRENTS}
    found = len(ends[CURRENTS[0]])
    if found != pulses:
        raise MeasureError(f"enable_duty.txt holds {found} on-times, not {pulses}")
    for pulse in range(pulses):
        shares = []
        for current in CURRENTS:
            final = settled["fast"][current]
            reference = final if abs(final) >= NOMINAL["fast"] / 2 else NOMINAL["fast"]
            shares.append(100 * ends[current][pulse] / reference)
        emit("duty_end_pct", min(shares))


def ramp(folder, vdd):
    for mode in ("fast", "sleep"):
        t, columns = measure.read_table(folder / f"ramp_{mode}.txt", ["v(vbat)"] + CURRENTS)
        start = measure.crossing(t, columns["v(vbat)"], vdd * 0.9999)
        settling(t, columns, start, mode)


def line(folder, vdd):
    t, running = measure.read_table(folder / "line_tran.txt", CURRENTS)
    sweep, swept = measure.read_table(folder / "line_dc.txt", CURRENTS)
    for current in CURRENTS:
        settled = measure.final_value(t, running[current], t[0])
        static = np.interp(vdd, sweep, swept[current])
        emit("dc_against_tran_pct", 100 * (static - settled) / settled)

        # a sweep that found another operating point measures nothing of this circuit
        if abs(static - settled) > 0.01 * abs(settled):
            raise MeasureError(f"{current}: the sweep gives {static:.4g} A at {vdd} V, the transient {settled:.4g} A")
    for current in CURRENTS:
        emit("iout_3v3_ua", np.interp(3.3, sweep, swept[current]) * 1e6)
    for current in CURRENTS:
        emit("sens_pct_per_v", measure.line_sensitivity(sweep, swept[current], 3.3))


def ripple_window(t, columns, pins, window, vdd):
    """Print the ripple of each enabled output over one window, refused unless the window is in its mode and settled.

    Returns the largest drift of an output's average over the window, in % of its peak to peak.
    """
    figure, _, _, mode, start, frequency, periods = window
    levels = RIPPLE_MODES[mode]
    inside = (t >= start) & (t <= start + periods / frequency)
    for pin in pins:
        high = levels["pins"][pin]
        voltage = columns[pin][inside]
        if voltage.size == 0 or (voltage.min() < vdd / 2 if high else voltage.max() > vdd / 2):
            raise MeasureError(f"{pin[2:-1].upper()} is not {'high' if high else 'low'} all through the {figure} window")

    nominal = NOMINAL[levels["range"]]
    drifts = []
    for current in CURRENTS:
        peak_to_peak, mean, drift = measure.ripple(t, columns[current], start, frequency, periods)
        if current in levels["off"]:
            if abs(mean) > nominal / 2:
                raise MeasureError(f"{current} carries {mean * 1e6:.3g} uA in the {figure} window, where it is off")
            continue
        if abs(mean) < nominal / 2:
            raise MeasureError(f"{current} carries {mean * 1e6:.3g} uA in the {figure} window, "
                               "below half its nominal current")

        # a flat output means that the supply did not move
        if peak_to_peak == 0:
            raise MeasureError(f"{current} does not move at all in the {figure} window")

        # an output still settling moves its own average by more than a small share of its ripple
        if abs(drift) > RIPPLE_DRIFT * peak_to_peak:
            raise MeasureError(f"{current} has not settled in the {figure} window: its average moves by "
                               f"{drift * 1e9:.3g} nA against {peak_to_peak * 1e9:.3g} nA peak to peak")
        drifts.append(abs(drift) / peak_to_peak * 100)
        emit(figure, peak_to_peak * 1e9 if figure.endswith("_na") else peak_to_peak / abs(mean) * 100)
    return max(drifts)


def ripple(folder, vdd):
    tables = {name: measure.read_table(folder / name, pins + CURRENTS) for name, pins in RIPPLE_FILES.items()}
    drifts = {}
    for window in RIPPLE:
        name = window[2]
        drifts[window[1]] = ripple_window(*tables[name], RIPPLE_FILES[name], window, vdd)
    for label, drift in drifts.items():
        emit(f"drift_{label}_pct", drift)


def supply(folder, vdd):
    t, columns = measure.read_table(folder / "supply.txt", ["i(vipin)"] + CURRENTS)
    emit("idd_off_na", measure.window_mean(t, columns["i(vipin)"], 2e-6, 6e-6) * 1e9)
    for current in CURRENTS:
        emit("iout_off_na", measure.window_mean(t, columns[current], 2e-6, 6e-6) * 1e9)

    running = [measure.window_mean(t, columns[current], 24e-6, 26e-6) for current in CURRENTS]
    for current, value in zip(CURRENTS, running):
        emit("iout_running_ua", value * 1e6)

    # overhead only from a circuit whose every output runs
    if min(running) < NOMINAL["fast"] / 2:
        raise MeasureError(f"an output delivers {min(running) * 1e6:.3g} uA, below half its nominal current, so the overhead is not measured")
    delivered = columns["i(vsrc0)"] + columns["i(vsrc1)"]
    emit("overhead_ua", measure.window_mean(t, columns["i(vipin)"] - delivered, 24e-6, 26e-6) * 1e6)


def residual(folder, vdd):
    t, columns = measure.read_table(folder / "residual.txt", [INJECTOR])
    emit("startup_residual_na", measure.window_mean(t, columns[INJECTOR], 24e-6, 26e-6) * 1e9)


def match(folder, vdd):
    t, columns = measure.read_table(folder / "match.txt", CURRENTS)
    phase, fast, sleep = 3e-6, 10e-6, 37e-6

    # each level is read over the microsecond that ends 0.1 us before the next edge
    def level(current, edge):
        return measure.window_mean(t, columns[current], edge - 1.1e-6, edge - 0.1e-6)

    on = {mode: {current: level(current, begin) for current in CURRENTS} for mode, begin in (("fast", fast), ("sleep", sleep))}
    for current in CURRENTS:
        emit("iout_fast_ua", on["fast"][current] * 1e6)
    for current in CURRENTS:
        emit("iout_sleep_ua", on["sleep"][current] * 1e6)
    for current in CURRENTS:
        emit("ratio", on["fast"][current] / on["sleep"][current])
    emit("ratio_sink", on["fast"]["i(vsnk0)"] / on["sleep"]["i(vsnk0)"])
    emit("ratio_source", on["fast"]["i(vsrc0)"] / on["sleep"]["i(vsrc0)"])
    for mode in ("fast", "sleep"):
        emit(f"pair_{mode}_sink_pct", measure.pair_pct(on[mode]["i(vsnk0)"], on[mode]["i(vsnk1)"]))
        emit(f"pair_{mode}_source_pct", measure.pair_pct(on[mode]["i(vsrc0)"], on[mode]["i(vsrc1)"]))

    # each output enable low in turn, the other five must keep their current
    for mode, begin in (("fast", fast), ("sleep", sleep)):
        for index, disabled in enumerate(CURRENTS):
            edge = begin + (index + 1) * phase
            emit("iout_disabled_na", abs(level(disabled, edge)) * 1e9)
            shifts = [abs(level(current, edge) / on[mode][current] - 1) * 100 for current in CURRENTS if current != disabled]
            emit("enabled_shift_pct", max(shifts))


def switch(folder, vdd):
    t, columns = measure.read_table(folder / "switch.txt", CURRENTS)
    for event, mode in ((10e-6, "sleep"), (20e-6, "fast")):
        before = t <= event + 10e-6
        for current in CURRENTS:
            emit("range_settle_us", measure.settle_time(t[before], columns[current][before], event, NOMINAL[mode]) * 1e6)

    # overshoot of the sleep-to-fast step, as the fast group's drain buses join the pins
    before = t <= 30e-6
    for current in CURRENTS:
        final = measure.final_value(t[before], columns[current][before], 20e-6)
        reference = final if abs(final) >= NOMINAL["fast"] / 2 else NOMINAL["fast"]
        emit("range_peak_pct", measure.peak_pct(t[before], columns[current][before], 20e-6, reference))

    # charge of that step above the fast current, until settled as range_settle_us has it
    for current in CURRENTS:
        emit("range_charge_fc", measure.excess_charge(t[before], columns[current][before], 20e-6, NOMINAL["fast"]) * 1e15)

    for event, switched in ((30e-6, "i(vsnk0)"), (40e-6, "i(vsnk0)"), (50e-6, "i(vsrc1)"), (60e-6, "i(vsrc1)")):
        inside = (t >= event) & (t <= event + 10e-6)
        for current in CURRENTS:
            if current == switched:
                continue
            before = measure.window_mean(t, columns[current], event - 1e-6, event)
            emit("oe_dip_pct", 100 * np.max(np.abs(columns[current][inside] / before - 1)))
            emit("oe_recovery_us", measure.settle_time(t[inside], columns[current][inside], event, NOMINAL["fast"]) * 1e6)


def compliance(folder, vdd):
    """Pin voltage from the load's rail at each end of the 1 % band, each output and range."""
    ends, nominal, checks = {}, {}, []
    for mode in ("fast", "sleep"):
        t, running = measure.read_table(folder / f"compliance_{mode}_tran.txt", CURRENTS)
        for output, current in zip(OUTPUTS, CURRENTS):
            pin = f"v({output})"
            sweep, columns = measure.read_table(folder / f"compliance_{mode}_{output}.txt", [pin, "v(vdd)", current])
            supply = float(np.median(columns["v(vdd)"]))
            rail = supply if output.startswith("snk") else 0.0
            from_rail = columns[pin] - rail

            # the nominal load point, checked against the transient as the line bench does
            settled = measure.final_value(t, running[current], t[0])
            static = float(np.interp(0.0, sweep, columns[current]))
            checks.append(100 * (static - settled) / settled)
            if abs(static - settled) > 0.01 * abs(settled):
                raise MeasureError(f"{output}, {mode}: the sweep gives {static:.4g} A at 0 V, the transient {settled:.4g} A")
            if static < NOMINAL[mode] / 2:
                raise MeasureError(f"{output}, {mode}: {static * 1e6:.3g} uA at the nominal load, below half its nominal current")
            nominal[mode, output] = (static, float(np.interp(0.0, sweep, from_rail)))

            # the band is walked along the sweep, between the rails only, because a pin that its
            # output no longer drives stops at a junction beside the rail while the source moves
            # on; a side that holds to the rail ends there
            inside = (columns[pin] >= -1e-9) & (columns[pin] <= supply + 1e-9)
            if not np.all(np.diff(np.flatnonzero(inside)) == 1):
                raise MeasureError(f"{output}, {mode}: the pin leaves the rails and comes back")
            window = sweep[inside]
            try:
                low, high = measure.band_ends(window, columns[current][inside], 0.0, to_edge=True)
            except MeasureError as error:
                raise MeasureError(f"{output}, {mode}: {error}") from None
            found = []
            for end in (low, high):
                at = float(np.interp(end, sweep, from_rail))
                if end in (window[0], window[-1]):
                    at = min((-rail, supply - rail), key=lambda edge: abs(edge - at)) + 0.0
                found.append(at)
            ends[mode, output] = tuple(found)
            if not ends[mode, output][0] < nominal[mode, output][1] < ends[mode, output][1]:
                raise MeasureError(f"{output}, {mode}: the pin does not rise with the series source")

    # each figure for every output in the fast range, then in the sleep range
    modes = ("fast", "sleep")
    for check in checks:
        emit("dc_against_tran_pct", check)
    for mode in modes:
        for output in OUTPUTS:
            emit("iout_nominal_ua", nominal[mode, output][0] * 1e6)
    for mode in modes:
        for output in OUTPUTS:
            emit("pin_nominal_v", nominal[mode, output][1])
    for side, name in ((0, "compliance_low_v"), (1, "compliance_high_v")):
        for mode in modes:
            for output in OUTPUTS:
                emit(name, ends[mode, output][side])


BENCHES = {"enable": enable, "ramp": ramp, "line": line, "ripple": ripple, "supply": supply, "residual": residual,
           "match": match, "switch": switch, "compliance": compliance}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m pohsib.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        BENCHES[argv[1]](folder, float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, ValueError) as error:
        print(f"error: {argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
