import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pohsib import measure
from pohsib.deck import (DeckError, compose, defined, environment, level_includes, read_printed, run_folder,
                         run_ngspice, set_params, split_template)
from pohsib.measure import MeasureError

MODES = {
    "fast": {"range_level": 1, "oe_level": 1},
    "sleep": {"range_level": 0, "oe_level": 1},
    "off": {"range_level": 1, "oe_level": 0},
}



@dataclass(frozen=True)
class Places:
    """Where the probes go in one kind of netlist: the block that holds MN2, its nets, and their paths."""

    block: str
    pg: str
    ng: str
    x: str
    prefix: str
    nets: dict

    @property
    def core(self):
        return f"i(v.{self.prefix}vcore)"

    @property
    def probe_source(self):
        return f"v.{self.prefix}vprobe"

    @property
    def injection(self):
        return f"i.{self.prefix}iprobe"

    @property
    def probe_voltage(self):
        return f"v({self.nets['x']})"

    @property
    def probe_current(self):
        return f"i({self.probe_source})"

    @property
    def returned(self):
        return f"v({self.nets['pg']})"


# the schematic keeps the hierarchy, and extraction flattens the macro with joined names
SCHEMATIC = Places("bias_loop", "pg", "ng", "x", "xdut.xcore.xloop.",
                   {"pg": "xdut.xcore.pg", "ng": "xdut.xcore.ng", "x": "xdut.xcore.xloop.x", "ngd": "xdut.xcore.xarray.ngd"})
EXTRACTED = Places("pohsib", "xcore_pg", "xcore_ng", "xcore_xloop_x", "xdut.",
                   {"pg": "xdut.xcore_pg", "ng": "xdut.xcore_ng", "x": "xdut.xcore_xloop_x", "ngd": "xdut.xcore_xarray_ngd"})

CORE = SCHEMATIC.core
PROBE_VOLTAGE = SCHEMATIC.probe_voltage
PROBE_CURRENT = SCHEMATIC.probe_current

NOMINAL_CURRENT = 5.0e-6
TOLERANCE = 0.2
SETTLED = 0.01
SWEEP = "dec 20 1 10g"

class LoopgainError(Exception):
    pass


# loop gain from the probe

def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain T at the probe from its voltage-injection and current-injection runs.

    This is the double injection of Tian et al. ("Striving for
    Small-Signal Stability"). The probe source runs from X (+) to MN2's gate
    and the injected current enters X. Each run gives V(X) and the current I
    through the probe source from X to the gate, for 1 V or 1 A injected.
    With v1, i1 from the voltage run and v2, i2 from the current run,
    D = 2 (i1 v2 - v1 i2) + v1 + i2 and T = D / (1 - D). In terms of the
    admittance matrix Y that the circuit presents at X and the gate,
    T = (y12 + y21) / (y11 + y22), so the closed loop has 1 + T times the
    node admittance of the two sides of the break.
    """
    arrays = [np.asarray(values, dtype=complex) for values in (v_voltage, i_voltage, v_current, i_current)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1 or arrays[0].size == 0:
        raise LoopgainError("the four probe results must be equal-length, non-empty 1-D arrays")
    v_voltage, i_voltage, v_current, i_current = arrays

    d = 2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current
    with np.errstate(divide="ignore", invalid="ignore"):
        loop = d / (1 - d)
    if not np.all(np.isfinite(loop)):
        raise LoopgainError("the probe results give an infinite loop gain")
    return loop


def unity_crossings(freq, loop):
    """(frequency, phase margin in degrees) at each crossing of |T| = 1."""
    freq = np.asarray(freq, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if freq.ndim != 1 or freq.shape != loop.shape or freq.size < 2:
        raise LoopgainError("frequency and loop gain must be equal-length 1-D arrays of 2 or more points")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(loop))):
        raise LoopgainError("frequency or loop gain holds nan or inf")
    if freq[0] <= 0 or not np.all(np.diff(freq) > 0):
        raise LoopgainError("frequency must be positive and strictly increasing")
    if np.any(loop == 0):
        raise LoopgainError("the loop gain is zero at some frequency")

    # phase is unwrapped from the lowest frequency, which must see negative feedback
    phase = np.degrees(np.unwrap(np.angle(loop)))
    if abs(phase[0]) >= 90:
        raise LoopgainError(f"the loop gain at {freq[0]:g} Hz has phase {phase[0]:.1f} deg, so the loop is not negative feedback there")
    if abs(loop[-1]) > 1:
        raise LoopgainError(f"|T| is still {abs(loop[-1]):.3g} at the top of the sweep, {freq[-1]:g} Hz")

    level = np.log(np.abs(loop))
    logf = np.log(freq)
    crossings = []
    for k in np.flatnonzero((level[:-1] > 0) != (level[1:] > 0)):
        fraction = level[k] / (level[k] - level[k + 1])
        crossing = np.exp(logf[k] + fraction * (logf[k + 1] - logf[k]))
        margin = 180 + phase[k] + fraction * (phase[k + 1] - phase[k])
        crossings.append((float(crossing), float(margin)))
    return crossings


def phase_margin(freq, loop):
    """(unity-gain frequency, phase margin) at the crossing with the least margin."""
    crossings = unity_crossings(freq, loop)
    if not crossings:
        raise LoopgainError(f"|T| never crosses 1 between {freq[0]:g} and {freq[-1]:g} Hz")
    return min(crossings, key=lambda crossing: crossing[1])


def mirror_gain(returned, injected=1.0):
    """Returned change of V(PG) over the change injected at MP2's gates."""
    ratio = complex(returned) / complex(injected)
    if not np.isfinite(ratio):
        raise LoopgainError(f"the mirror gain is not finite: {ratio}")
    if abs(ratio.imag) > 0.01 * abs(ratio.real):
        raise LoopgainError(f"the returned signal is not in phase with the injected one: {ratio:.4g}")
    return ratio.real


# operating point checks

def farthest(values, reference):
    values = list(values)
    if not values:
        raise LoopgainError("no operating point to compare")
    return max(values, key=lambda value: abs(value - reference))


def within(value, reference, share=TOLERANCE):
    return abs(value - reference) <= share * abs(reference)


def refusal(tran_current, op_currents, nominal=NOMINAL_CURRENT, share=TOLERANCE):
    """Why the linearised point is not the running one, or None when it is."""
    if not tran_current >= nominal / 2:
        return f"the running core current {tran_current * 1e6:.4g} uA is below half its nominal {nominal * 1e6:g} uA, so the core has not started"
    worst = farthest(op_currents, tran_current)
    if not within(worst, tran_current, share):
        return (f"the linearised core current {worst * 1e6:.4g} uA is more than {share * 100:g} % from "
                f"the running {tran_current * 1e6:.4g} uA")
    return None


def spread(t, y):
    """Peak-to-peak of y over the last tenth of the run, over its mean there."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    final = measure.final_value(t, y, t[0])
    if final == 0:
        return math.inf
    tail = y[t >= t[-1] - (t[-1] - t[0]) / 10]
    return float((tail.max() - tail.min()) / abs(final))


# netlist surgery

def _logical(lines):
    joined = []
    for line in lines:
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line)
    return joined


def places(netlist):
    """The probe places for a schematic (bias_loop present) or an extracted macro (pohsib flat)."""
    if defined(netlist, "bias_loop"):
        return SCHEMATIC
    if defined(netlist, "pohsib") and not defined(netlist, "pohsib_core"):
        return EXTRACTED
    raise LoopgainError("the netlist defines neither bias_loop nor a flat pohsib")


def _split_block(netlist, name):
    lines = netlist.split("\n")
    starts = [n for n, line in enumerate(lines) if re.match(rf"\s*\.subckt\s+{name}(\s|$)", line, re.I)]
    if len(starts) != 1:
        raise LoopgainError(f"the netlist defines {name} {len(starts)} times, expected exactly once")
    start = starts[0]
    ends = [n for n in range(start + 1, len(lines)) if re.match(r"\s*\.ends\b", lines[n], re.I)]
    if not ends:
        raise LoopgainError(f"{name} has no .ends")
    block = _logical(lines[start:ends[0]])
    return lines[:start], block[0], block[1:], lines[ends[0]:]


def _mos(line, model):
    """(drain, gate, source) of a MOS instance of the model, or None."""
    words = line.split()
    if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != model:
        return None
    return tuple(word.lower() for word in words[1:4])


def _find_devices(body, where):
    """Lines of MN2 (gate X between PG and NG) and of the MP2 units (gate PG, drain X)."""
    mn2, mp2 = [], []
    for n, line in enumerate(body):
        nmos, pmos = _mos(line, "sg13_hv_nmos"), _mos(line, "sg13_hv_pmos")
        if nmos and nmos[1] == where.x and {nmos[0], nmos[2]} == {where.pg, where.ng}:
            mn2.append(n)
        if pmos and pmos[1] == where.pg and where.x in (pmos[0], pmos[2]):
            mp2.append(n)
    if not mn2:
        raise LoopgainError(f"{where.block} holds no NMOS with its gate on {where.x} between {where.pg} and {where.ng} (MN2)")
    if not mp2:
        raise LoopgainError(f"{where.block} holds no PMOS with its gate on {where.pg} and a drain on {where.x} (MP2)")
    return mn2, mp2


def _reconnect(line, net, node):
    """The line with the terminal on net moved to node; extraction may list drain and source either way."""
    words = line.split()
    terminals = [k for k in (1, 3) if words[k].lower() == net]
    if len(terminals) != 1:
        raise LoopgainError(f"the line {line.strip()!r} has {len(terminals)} drain or source terminals on {net}")
    words[terminals[0]] = node
    return " ".join(words)


def _regate(line, node):
    words = line.split()
    words[2] = node
    return " ".join(words)


def probe_lines(node, gate):
    """Tian probe between a driving node and the gate that it drives, set for the voltage run."""
    return [f"Vprobe {node} {gate} dc 0 ac 1", f"Iprobe 0 {node} dc 0 ac 0"]


def probe_loop(netlist, kind):
    """The netlist with the core loop opened for one run.

    Every kind puts the ammeter Vcore in series with MN2's drain. "tian" moves
    MN2's gate to mn2_gate and joins it to X through the probe, and "mirror"
    moves the gates of the MP2 units to mp2_gate, driven from the parameter
    mirror_volts. MN2 and MP2 are found by their nets, since extraction
    renumbers the devices and may split MN2 into its fingers.
    """
    if kind not in ("running", "tian", "mirror"):
        raise LoopgainError(f"unknown probe kind {kind!r}")
    where = places(netlist)
    before, header, body, after = _split_block(netlist, where.block)
    mn2, mp2 = _find_devices(body, where)

    words = {word.lower() for line in body for word in re.split(r"[\s=]+", line)}
    for name in ("mn2_drain", "mn2_gate", "mp2_gate", "vcore", "vprobe", "iprobe", "vmirror"):
        if name in words:
            raise LoopgainError(f"{where.block} already uses the name {name}")

    body = list(body)
    for n in mn2:
        body[n] = _reconnect(body[n], where.pg, "mn2_drain")
    added = [f"Vcore {where.pg} mn2_drain 0"]
    if kind == "tian":
        for n in mn2:
            body[n] = _regate(body[n], "mn2_gate")
        added += probe_lines(where.x, "mn2_gate")
    elif kind == "mirror":
        for n in mp2:
            body[n] = _regate(body[n], "mp2_gate")
        added += ["Vmirror mp2_gate 0 dc {mirror_volts} ac 1"]
    return "\n".join([*before, header, *body, *added, *after])


# decks

@dataclass
class Setup:
    root: Path
    folder: Path
    header: Path
    title: str
    body: str
    tran: str
    netlists: dict
    where: Places = SCHEMATIC


def deck(setup, kind, body, control, nodeset=""):
    netlist = setup.netlists[kind]
    return compose(setup.title, setup.header, [netlist, level_includes(setup.root, netlist), body, nodeset], control)


def nodeset_card(point, where=SCHEMATIC):
    return ".nodeset " + " ".join(f"v({net})={point[name]:.9g}" for name, net in where.nets.items())


def read_ac(path, names):
    """Frequency and complex columns of a wrdata file holding (frequency, real, imaginary) per name."""
    names = list(names)
    width = 3 * len(names)
    try:
        table = measure.read_numbers(path, width)
    except MeasureError as error:
        raise LoopgainError(str(error)) from None

    freq = table[:, 0]
    for column, name in enumerate(names):
        if not np.array_equal(table[:, 3 * column], freq):
            raise LoopgainError(f"{path}: the frequencies of {name} differ from the first")
    return freq, {name: table[:, 3 * column + 1] + 1j * table[:, 3 * column + 2] for column, name in enumerate(names)}


# one mode

def running_point(setup, mode, body):
    where = setup.where
    vectors = [where.core] + [f"v({net})" for net in where.nets.values()]
    control = "\n".join([
        f"save {' '.join(vectors)}",
        f"tran {setup.tran}",
        f"wrdata {mode}_running.txt {' '.join(vectors)}",
    ])
    run_ngspice(setup.folder, f"{mode}_running", deck(setup, "running", body, control))

    t, columns = measure.read_table(setup.folder / f"{mode}_running.txt", vectors)
    point = {name: measure.final_value(t, columns[f"v({net})"], t[0]) for name, net in where.nets.items()}
    point["core"] = measure.final_value(t, columns[where.core], t[0])
    point["spread"] = spread(t, columns[where.core])
    return point


def tian_control(mode, where=SCHEMATIC):
    voltage, current = where.probe_voltage, where.probe_current
    return "\n".join([
        f"save {where.core} {voltage} {current}",
        "op",
        f"print {where.core} > {mode}_tian_op.txt",
        f"ac {SWEEP}",
        f"wrdata {mode}_tian_voltage.txt {voltage} {current}",
        f"alter @{where.probe_source}[acmag]=0",
        f"alter @{where.injection}[acmag]=1",
        f"ac {SWEEP}",
        f"wrdata {mode}_tian_current.txt {voltage} {current}",
    ])


def tian_result(folder, mode, where=SCHEMATIC):
    """(core current at the operating point, frequency, loop gain) from the files of tian_control."""
    voltage, current = where.probe_voltage, where.probe_current
    core = read_printed(folder / f"{mode}_tian_op.txt", where.core)
    freq, voltage_run = read_ac(folder / f"{mode}_tian_voltage.txt", [voltage, current])
    freq_current, current_run = read_ac(folder / f"{mode}_tian_current.txt", [voltage, current])
    if not np.array_equal(freq, freq_current):
        raise LoopgainError(f"{mode}: the two probe runs have different frequencies")
    loop = tian_loop_gain(voltage_run[voltage], voltage_run[current], current_run[voltage], current_run[current])
    return core, freq, loop


def tian_run(setup, mode, body, point):
    where = setup.where
    text = deck(setup, "tian", body, tian_control(mode, where), nodeset_card(point, where))
    log = run_ngspice(setup.folder, f"{mode}_tian", text)
    return (*tian_result(setup.folder, mode, where), "transient op" in log.lower())


def mirror_run(setup, mode, body, point):
    where = setup.where
    control = "\n".join([
        f"save {where.core} {where.returned}",
        "op",
        f"print {where.core} > {mode}_mirror_op.txt",
        "ac lin 1 1 1",
        f"wrdata {mode}_mirror_ac.txt {where.returned}",
    ])
    body = f"{body}\n.param mirror_volts={point['pg']:.9g}"
    log = run_ngspice(setup.folder, f"{mode}_mirror", deck(setup, "mirror", body, control, nodeset_card(point, where)))

    current = read_printed(setup.folder / f"{mode}_mirror_op.txt", where.core)
    freq, returned = read_ac(setup.folder / f"{mode}_mirror_ac.txt", [where.returned])
    if freq.size != 1:
        raise LoopgainError(f"{mode}: the mirror run has {freq.size} frequencies, expected one")
    return current, returned[where.returned][0], "transient op" in log.lower()


def emit(name, value):
    print(f"{name} = {value:.6g}")


def bench_mode(setup, mode):
    """Print one mode's figures. Returns False when they are withheld."""
    body = set_params(setup.body, MODES[mode])
    point = running_point(setup, mode, body)
    tian_current, freq, loop, tian_fallback = tian_run(setup, mode, body, point)
    mirror_current, returned, mirror_fallback = mirror_run(setup, mode, body, point)

    levels = MODES[mode]
    print(f"{mode}: RANGE {'high' if levels['range_level'] else 'low'}, "
          f"output enables {'high' if levels['oe_level'] else 'low'}")
    emit("core_current_ua", farthest([tian_current, mirror_current], point["core"]) * 1e6)
    emit("core_current_tran_ua", point["core"] * 1e6)
    if tian_fallback or mirror_fallback:
        print(f"{mode}: an operating point converged only through ngspice's transient fallback")

    why = refusal(point["core"], [tian_current, mirror_current])
    if why is None and point["spread"] > SETTLED:
        why = f"the running core current still moves by {point['spread'] * 100:.3g} % over the end of the transient"
    if why:
        print(f"{mode}: no gain or phase margin, {why}")
        return False

    gain = mirror_gain(returned)
    unity, margin = phase_margin(freq, loop)
    emit("gain", gain)
    emit("phase_margin_deg", margin)
    emit("unity_gain_mhz", unity / 1e6)
    return True


def main():
    try:
        environ = environment(("SIGNOFF_DIR", "SIGNOFF_NETLIST", "SIGNOFF_HEADER"))
    except DeckError as error:
        print(f"loopgain {error}", file=sys.stderr)
        return 2

    root = Path.cwd().resolve()
    folder = run_folder(environ)
    template_path = root / "bench" / "loopgain.sp"
    try:
        netlist = Path(environ["SIGNOFF_NETLIST"]).read_text()
        title, body, tran = split_template(template_path.read_text(), template_path, root)
        netlists = {kind: probe_loop(netlist, kind) for kind in ("running", "tian", "mirror")}
        setup = Setup(root, folder, Path(environ["SIGNOFF_HEADER"]).resolve(), title, body, tran, netlists, places(netlist))
    except (LoopgainError, DeckError, OSError) as error:
        print(f"loopgain: {error}", file=sys.stderr)
        return 1

    passed = True
    for mode in MODES:
        try:
            passed &= bench_mode(setup, mode)
        except (LoopgainError, DeckError, MeasureError) as error:
            print(f"{mode}: {error}")
            passed = False
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
