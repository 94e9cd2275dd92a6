import os
import re
import sys
from pathlib import Path

import numpy as np

from pohsib import loopgain, measure
from pohsib.deck import DeckError, environment, read_printed, run_folder
from pohsib.measure import MeasureError
from pohsib.model import CODES, DESIGN_TRIM, OUTPUTS, T_REF, V_HIGH, V_LOW, V_REF, ModelError, bits, fit_trim
from pohsib.modelbench import CURRENTS, TRAN, BenchError, Setup, agree, nominal, settled

TARGET = 5.0e-6
BIT_CODES = [1 << bit for bit in range(6)] + [-64]
CARRIES = [(16 * k - 1, 16 * k) for k in range(-3, 4)]
SUPPLY_SWEEP = f"vbat {V_LOW} {V_HIGH} 0.05"
MISMATCH = re.compile(r"(?im)^\s*\.lib\s+\S+\s+mos_\w+_mismatch\s*$")


def emit(name, value):
    print(f"{name} = {value:.6g}")


def levels(code):
    return [f"alterparam trim{bit}_level={level}" for bit, level in enumerate(bits(code))]


def mean(currents):
    return float(np.mean([currents[k] for k in OUTPUTS]))


# runs

def running(setup, name, code, temp, vbat):
    """Output currents at a code, settled in a transient from an enable step."""
    lines = [f"save {' '.join(CURRENTS)}", *levels(code), "reset", f"tran {TRAN}",
             f"wrdata {name}.txt {' '.join(CURRENTS)}"]
    setup.deck(name, "model_circuit.sp", temp, "\n".join(lines), {"range_level": 1, "vbat_level": vbat})
    t, columns = setup.table(f"{name}.txt", CURRENTS)
    currents = {k: settled(t, columns[f"i(v{k})"]) for k in OUTPUTS}
    for k in OUTPUTS:
        nominal(currents[k], "fast", f"{name}, {k}")
    return currents


def operating_points(setup, name, codes):
    """Output currents at each code from an operating point at 27 C and 3.3 V.

    The deck's node set starts each point at the running state, and the first code's point is
    held against a transient, since a point in the zero-current state measures nothing.
    """
    lines = [f"save {' '.join(CURRENTS)}", *levels(codes[0]), "reset", f"tran {TRAN}",
             f"wrdata {name}_tran.txt {' '.join(CURRENTS)}"]
    for number, code in enumerate(codes):
        lines += [*levels(code), "reset", "op", f"print {' '.join(CURRENTS)} > {name}_{number}.txt"]
    setup.deck(name, "model_circuit.sp", T_REF, "\n".join(lines), {"range_level": 1, "vbat_level": V_REF})

    found = {}
    for number, code in enumerate(codes):
        found[code] = {k: read_printed(setup.folder / f"{name}_{number}.txt", f"i(v{k})") for k in OUTPUTS}
    t, columns = setup.table(f"{name}_tran.txt", CURRENTS)
    first = {k: settled(t, columns[f"i(v{k})"]) for k in OUTPUTS}
    for k in OUTPUTS:
        nominal(first[k], "fast", f"{name} at code {codes[0]}, {k}")
        agree(found[codes[0]][k], first[k], f"{name} at code {codes[0]}, {k}")
    return found, first


def end_code_lines(setup, corner_temp, vdd_run):
    """Worst line sensitivity of the six outputs at codes -64 and 63, 2.7 to 3.6 V, corner temperature."""
    worst = 0.0
    for code in (CODES.start, CODES.stop - 1):
        name = f"line_{'low' if code < 0 else 'high'}"
        lines = [f"save {' '.join(CURRENTS)}", *levels(code), "reset", f"tran {TRAN}",
                 f"wrdata {name}_tran.txt {' '.join(CURRENTS)}", f"dc {SUPPLY_SWEEP}",
                 f"wrdata {name}_dc.txt {' '.join(CURRENTS)}"]
        setup.deck(name, "model_circuit.sp", corner_temp, "\n".join(lines), {"range_level": 1, "vbat_level": vdd_run})
        t, ended = setup.table(f"{name}_tran.txt", CURRENTS)
        vdd, swept = setup.table(f"{name}_dc.txt", CURRENTS)
        for k in OUTPUTS:
            current = f"i(v{k})"
            agree(np.interp(vdd_run, vdd, swept[current]), settled(t, ended[current]), f"{name} sweep, {k}")
            worst = max(worst, measure.line_sensitivity(vdd, swept[current], V_REF))
    return worst


# production procedure: measure at the default code, compute the code, write it, measure again

def trimmed(setup, trim, untrimmed):
    code = trim.code_for(TARGET / mean(untrimmed))
    currents = running(setup, "trimmed", code, T_REF, V_REF)
    emit("code", code)
    emit("code_margin", min(code - CODES.start, CODES.stop - 1 - code))
    emit("mean_error_pct", abs(mean(currents) / TARGET - 1) * 100)
    emit("output_error_pct", max(abs(currents[k] / TARGET - 1) for k in OUTPUTS) * 100)
    return code


def sample(setup):
    """A mismatch sample: the production procedure with the design form of g(code)."""
    untrimmed = running(setup, "untrimmed", 0, T_REF, V_REF)
    emit("untrimmed_ua", mean(untrimmed) * 1e6)
    trimmed(setup, DESIGN_TRIM, untrimmed)


def corner(setup, corner_temp, vdd_run):
    codes = [0] + BIT_CODES + sorted({code for pair in CARRIES for code in pair} - {0, 16, 32})
    found, untrimmed = operating_points(setup, "codes", codes)
    default = mean(found[0])
    factor = {code: mean(found[code]) / default for code in codes}

    trim = fit_trim({bit: factor[code] for bit, code in enumerate(BIT_CODES)})
    emit("sense_ratio", trim.sense)
    emit("curve", trim.curve)
    for bit in range(4):
        emit("narrow_weight", trim.weights[bit])
    emit("range_low", trim.factor(CODES.stop - 1))
    emit("range_high", trim.factor(CODES.start))
    emit("carry_error_pct", max(abs(trim.factor(code) / factor[code] - 1) for pair in CARRIES for code in pair) * 100)
    emit("design_error_pct", max(abs(DESIGN_TRIM.factor(code) / trim.factor(code) - 1) for code in CODES) * 100)

    # the model's steps over every code, and the transistors' own at each carry
    steps = trim.steps_pct() + [(factor[low] / factor[high] - 1) * 100 for low, high in CARRIES]
    emit("step_max_pct", max(steps))
    emit("step_min_pct", min(steps))

    emit("untrimmed_ua", mean(untrimmed) * 1e6)
    code = trimmed(setup, trim, untrimmed)
    emit("line_end_pct_per_v", end_code_lines(setup, corner_temp, vdd_run))

    # the record is left only by a bench that ran to its end
    trim.save(setup.folder / "trim.json", corner=os.environ.get("SIGNOFF_CORNER", ""), code=code,
              untrimmed_ua=mean(untrimmed) * 1e6, netlist="extracted" if setup.extracted else "schematic")


def main():
    try:
        environ = environment(("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER", "SIGNOFF_TEMP", "SIGNOFF_VDD"))
    except DeckError as error:
        print(f"trim {error}", file=sys.stderr)
        return 2

    root = Path.cwd().resolve()
    folder = run_folder(environ)
    try:
        header = Path(environ["SIGNOFF_HEADER"]).read_text()
        netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
        setup = Setup(root, folder, header, netlist, loopgain.places(netlist) is loopgain.EXTRACTED)
        if MISMATCH.search(header):
            sample(setup)
        else:
            corner(setup, float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"]))
    except (BenchError, ModelError, DeckError, MeasureError, OSError, ValueError) as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
