import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid

from pohsib import loopgain, measure
from pohsib.deck import (DeckError, compose, environment, extracted_names, header_at, level_includes,
                         read_printed, run_folder, run_ngspice, set_params, template)
from pohsib.loopgain import LoopgainError
from pohsib.measure import MeasureError
from pohsib.model import (OUTPUTS, SINKS, T_REF, UNITS, V_HIGH, V_LOW, V_REF, ModelError, error_pct, fit,
                          line_slope)

CURRENTS = [f"i(v{k})" for k in OUTPUTS]
CORE_TEMPS = (-40.0, T_REF, 85.0)
T_MIN, T_MAX = -40.0, 85.0
CHECK_STEP = 30.0

TRAN = "20n 16u"
SUPPLY_SWEEP = f"vbat {V_LOW} {V_HIGH} 0.05"
NOISE_SWEEP = "dec 20 0.1 100k"
NOISE_BAND = (0.1, 100e3)
AGREE = 0.01


class BenchError(Exception):
    pass


def check_temperature(corner_temp):
    """An unfitted temperature 30 C above the corner's, or below it where that leaves the range."""
    temp = corner_temp + CHECK_STEP if corner_temp + CHECK_STEP <= T_MAX else corner_temp - CHECK_STEP
    if temp < T_MIN:
        raise BenchError(f"no check temperature within {T_MIN:g} to {T_MAX:g} C for a corner at {corner_temp:g} C")
    return temp


def core_temperatures(corner_temp):
    return sorted(set(CORE_TEMPS) | {corner_temp})


@dataclass
class Setup:
    root: Path
    folder: Path
    header: str
    netlist: str
    extracted: bool

    def deck(self, name, template_name, temp, control, params=None, extra=""):
        title, body = template(self.root / "bench" / template_name, self.root)
        if params:
            body = set_params(body, params)
        if self.extracted:
            body = extracted_names(body)
        header = self.folder / f"header_{name}.spice"
        header.write_text(header_at(self.header, temp))
        text = compose(title, header, [extra, self.netlist, level_includes(self.root, self.netlist), body], control)
        return run_ngspice(self.folder, name, text)

    def table(self, name, names):
        return measure.read_table(self.folder / name, names)


def settled(t, column):
    return measure.final_value(t, column, t[0])


def agree(static, running, what):
    """A sweep that found another operating point measures nothing of this circuit."""
    if abs(static - running) > AGREE * abs(running):
        raise BenchError(f"{what}: the sweep gives {static:.5g} A, the running transient {running:.5g} A")


def nominal(current, range_name, what):
    expected = UNITS[range_name] * 0.5e-6
    if not 0.5 * expected < current < 1.5 * expected:
        raise BenchError(f"{what}: {current * 1e6:.4g} uA is far from the {range_name} range's "
                         f"{expected * 1e6:g} uA, so the run is not in that range or has not started")


# block runs

def core_runs(setup, corner_temp):
    """Core currents at 3.3 V over temperature and over the supply sweep, and one unit of each output."""
    save = f"save {' '.join(CURRENTS)}"
    currents = {}
    for temp in core_temperatures(corner_temp):
        name = f"core_{temp:g}"
        lines = [save, f"tran {TRAN}", f"wrdata {name}.txt {' '.join(CURRENTS)}"]
        if temp == corner_temp:
            lines += [f"dc {SUPPLY_SWEEP}", f"wrdata core_supply.txt {' '.join(CURRENTS)}",
                      "alterparam range_level=0", "alterparam held=0", "reset",
                      f"tran {TRAN}", f"wrdata unit_tran.txt {' '.join(CURRENTS)}",
                      f"dc {SUPPLY_SWEEP}", f"wrdata unit_supply.txt {' '.join(CURRENTS)}"]
        setup.deck(name, "model_core.sp", temp, "\n".join(lines), {"range_level": 1, "held": 1})
        t, columns = setup.table(f"{name}.txt", CURRENTS)
        currents[temp] = {k: settled(t, columns[f"i(v{k})"]) for k in OUTPUTS}
        for k in OUTPUTS:
            nominal(currents[temp][k], "fast", f"core at {temp:g} C, {k}")

    swept = {}
    for run, range_name in (("core", "fast"), ("unit", "sleep")):
        vdd, columns = setup.table(f"{run}_supply.txt", CURRENTS)
        if run == "core":
            running = currents[corner_temp]
        else:
            t, ended = setup.table("unit_tran.txt", CURRENTS)
            running = {k: settled(t, ended[f"i(v{k})"]) for k in OUTPUTS}
        for k in OUTPUTS:
            nominal(running[k], range_name, f"{run} run, {k}")
            agree(np.interp(V_REF, vdd, columns[f"i(v{k})"]), running[k], f"{run} supply sweep, {k}")
        swept[run] = (vdd, {k: columns[f"i(v{k})"] for k in OUTPUTS})

    return dict(core_temps=sorted(currents), core_currents=currents, core_vdd=swept["core"][0],
                core_swept=swept["core"][1], unit_vdd=swept["unit"][0], unit_swept=swept["unit"][1])


# whole circuit

def circuit_sweeps(setup, corner_temp):
    """{range: (vdd, {output: current})} of the loaded circuit swept over the supply."""
    save = f"save {' '.join(CURRENTS)}"
    lines = [save]
    for range_name in UNITS:
        if range_name == "sleep":
            lines += ["alterparam range_level=0", "reset"]
        lines += [f"tran {TRAN}", f"wrdata circuit_{range_name}_tran.txt {' '.join(CURRENTS)}",
                  f"dc {SUPPLY_SWEEP}", f"wrdata circuit_{range_name}_dc.txt {' '.join(CURRENTS)}"]
    setup.deck("circuit", "model_circuit.sp", corner_temp, "\n".join(lines), {"range_level": 1})

    sweeps = {}
    vdd_run = float(os.environ["SIGNOFF_VDD"])
    for range_name in UNITS:
        t, running = setup.table(f"circuit_{range_name}_tran.txt", CURRENTS)
        vdd, swept = setup.table(f"circuit_{range_name}_dc.txt", CURRENTS)
        for k in OUTPUTS:
            current = settled(t, running[f"i(v{k})"])
            nominal(current, range_name, f"circuit, {range_name}, {k}")
            agree(np.interp(vdd_run, vdd, swept[f"i(v{k})"]), current, f"circuit supply sweep, {range_name}, {k}")
        sweeps[range_name] = (vdd, {k: swept[f"i(v{k})"] for k in OUTPUTS})
    return sweeps


def circuit_at(setup, temp):
    """{range: {output: current}} of the loaded circuit at 3.3 V and temp, from transients."""
    lines = [f"save {' '.join(CURRENTS)}"]
    for range_name in UNITS:
        if range_name == "sleep":
            lines += ["alterparam range_level=0", "reset"]
        lines += [f"tran {TRAN}", f"wrdata check_{range_name}.txt {' '.join(CURRENTS)}"]
    setup.deck("check", "model_circuit.sp", temp, "\n".join(lines), {"range_level": 1, "vbat_level": V_REF})

    found = {}
    for range_name in UNITS:
        t, columns = setup.table(f"check_{range_name}.txt", CURRENTS)
        found[range_name] = {k: settled(t, columns[f"i(v{k})"]) for k in OUTPUTS}
        for k in OUTPUTS:
            nominal(found[range_name][k], range_name, f"check at {temp:g} C, {range_name}, {k}")
    return found


# noise

def noise_lines(range_name):
    """Control lines for one op and a .noise run per output, with the spectra written out.

    Each .noise run adds two plots, its spectra and their integrals, so the k-th run's
    spectra are in plot noise(2k - 1).
    """
    lines = ["op", f"print {' '.join(CURRENTS)} > noise_{range_name}_op.txt"]
    for number, k in enumerate(OUTPUTS, start=1):
        lines += [f"noise v(noise_{k}) vnoise_in {NOISE_SWEEP}", f"setplot noise{2 * number - 1}",
                  f"wrdata noise_{range_name}_{k}.txt onoise_spectrum"]
    return lines


def integrated_rms(freq, density, band=NOISE_BAND):
    """sqrt of the integral of density^2 over the band, density per sqrt(Hz), on a log grid."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or freq.size < 2:
        raise BenchError("the noise spectrum must be two equal-length 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise BenchError("the noise spectrum holds nan or inf")
    if np.any(density < 0) or freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise BenchError("the noise spectrum must be non-negative on positive, rising frequencies")
    low, high = band
    if freq[0] > low * (1 + 1e-6) or freq[-1] < high * (1 - 1e-6):
        raise BenchError(f"the spectrum spans {freq[0]:g} to {freq[-1]:g} Hz, short of {low:g} to {high:g} Hz")
    inside = (freq >= low * (1 - 1e-6)) & (freq <= high * (1 + 1e-6))
    f, power = freq[inside], density[inside] ** 2
    return float(np.sqrt(trapezoid(power * f, np.log(f))))


def noise_runs(setup, corner_temp, sweeps):
    """{range: {output: rms current noise over the band, A}} from .noise on the loaded circuit, KLU off."""
    vdd_run = float(os.environ["SIGNOFF_VDD"])
    # noiseless meters that turn each output current into a voltage, and an input that
    # .noise needs but nothing else uses
    meters = "\n".join([f"Hnoise_{k} noise_{k} 0 v{k} 1" for k in OUTPUTS] + ["Vnoise_in noise_in 0 dc 0 ac 1"])
    found = {}
    for range_name in UNITS:
        name = f"noise_{range_name}"
        control = "\n".join(noise_lines(range_name))
        log = setup.deck(name, "model_circuit.sp", corner_temp, control,
                         {"range_level": 1 if range_name == "fast" else 0}, extra=f".options sparse\n{meters}")
        if "using sparse" not in log.lower():
            raise BenchError(f"{name}: ngspice did not report the SPARSE solver, and KLU breaks .noise")

        vdd, swept = sweeps[range_name]
        for k in OUTPUTS:
            current = read_printed(setup.folder / f"{name}_op.txt", f"i(v{k})")
            agree(current, np.interp(vdd_run, vdd, swept[k]), f"noise operating point, {range_name}, {k}")
        found[range_name] = {}
        for k in OUTPUTS:
            table = measure.read_numbers(setup.folder / f"{name}_{k}.txt", 2)
            found[range_name][k] = integrated_rms(table[:, 0], table[:, 1])
    return found


# figures

def emit(name, value):
    print(f"{name} = {value:.6g}")


def report(model, sweeps, check, check_temp, corner_temp):
    for range_name, (vdd, currents) in sweeps.items():
        for k in OUTPUTS:
            emit("error_pct", error_pct(model.current(k, vdd, corner_temp, range_name), currents[k]))
    for range_name, (vdd, currents) in sweeps.items():
        for k in OUTPUTS:
            predicted = model.current(k, vdd, corner_temp, range_name)
            emit("sens_error_pct_per_v", abs(line_slope(vdd, predicted) - line_slope(vdd, currents[k])) * 100)
    for range_name, (vdd, currents) in sweeps.items():
        for k in OUTPUTS:
            emit("sens_pct_per_v", abs(line_slope(vdd, model.current(k, vdd, corner_temp, range_name))) * 100)
    print(f"temperature check at {check_temp:g} C, 3.3 V, a temperature that the fit did not use")
    for range_name, currents in check.items():
        for k in OUTPUTS:
            emit("temp_error_pct", error_pct(model.current(k, V_REF, check_temp, range_name), currents[k]))


def parameters(model):
    for k in OUTPUTS:
        emit("i_u_ua", model.i_u[k] * 1e6)
    emit("tc1_ppm_per_k", model.tc1 * 1e6)
    emit("tc2_ppm_per_k2", model.tc2 * 1e6)
    emit("s_core_pct_per_v", model.s_core * 100)
    emit("s_mp3_pct_per_v", model.s_mp3 * 100)
    for k in OUTPUTS:
        emit("s_k_pct_per_v", model.s_k(k) * 100)


def main():
    try:
        environ = environment(("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_TEMP", "SIGNOFF_VDD",
                               "SIGNOFF_CORNER"))
    except DeckError as error:
        print(f"model {error}", file=sys.stderr)
        return 2

    root = Path.cwd().resolve()
    folder = run_folder(environ)
    try:
        corner_temp = float(environ["SIGNOFF_TEMP"])
        float(environ["SIGNOFF_VDD"])
        netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
        setup = Setup(root, folder, Path(environ["SIGNOFF_HEADER"]).read_text(), netlist,
                      loopgain.places(netlist) is loopgain.EXTRACTED)
        check_temp = check_temperature(corner_temp)

        blocks = core_runs(setup, corner_temp)
        model = fit(**blocks)
        parameters(model)

        sweeps = circuit_sweeps(setup, corner_temp)
        check = circuit_at(setup, check_temp)
        report(model, sweeps, check, check_temp, corner_temp)

        print("noise, an estimate from .noise, 0.1 Hz to 100 kHz, since ngspice's devices are silent in transient")
        for range_name, table in noise_runs(setup, corner_temp, sweeps).items():
            for k in OUTPUTS:
                emit("noise_na_rms", table[k] * 1e9)

        # the record is left only by a bench that ran to its end, since the long records use it
        model.save(folder / "model.json", corner=environ["SIGNOFF_CORNER"], temp=corner_temp,
                   netlist="extracted" if setup.extracted else "schematic")
    except (BenchError, ModelError, LoopgainError, DeckError, MeasureError, OSError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
