import json
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

V_REF = 3.3
T_REF = 27.0
UNITS = {"fast": 10, "sleep": 1}
SINKS = ["snk0", "snk1", "snk2", "snk3"]
SOURCES = ["src0", "src1"]
OUTPUTS = SINKS + SOURCES

# supply range of the line figures
V_LOW, V_HIGH = 2.7, 3.6


class ModelError(Exception):
    pass


def _finite(values, what):
    array = np.asarray(values, dtype=float)
    if array.ndim != 1 or array.size == 0:
        raise ModelError(f"{what} must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(array)):
        raise ModelError(f"{what} holds nan or inf")
    return array


def _ascending(x, y, what):
    x = _finite(x, f"{what} sweep")
    y = _finite(y, what)
    if x.size != y.size:
        raise ModelError(f"{what}: the sweep has {x.size} points and the current {y.size}")
    if x.size < 3:
        raise ModelError(f"{what}: the sweep has {x.size} points, at least 3 are needed")
    if np.all(np.diff(x) < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(np.diff(x) > 0):
        raise ModelError(f"{what}: the sweep is not monotonic")
    return x, y


def slope(x, y, low, high, reference, what="current"):
    """Relative end-to-end slope (y(high) - y(low)) / ((high - low) y(reference)), per unit of x."""
    x, y = _ascending(x, y, what)
    for point in (low, high, reference):
        if not x[0] - 1e-9 <= point <= x[-1] + 1e-9:
            raise ModelError(f"{what}: {point:g} lies outside the sweep [{x[0]:g}, {x[-1]:g}]")
    at = np.interp([low, high, reference], x, y)
    if at[2] == 0:
        raise ModelError(f"{what} is zero at {reference:g}")
    return float((at[1] - at[0]) / ((high - low) * at[2]))


def line_slope(vdd, current, what="current"):
    """Relative supply slope over 2.7 to 3.6 V, 1/V, signed."""
    return slope(vdd, current, V_LOW, V_HIGH, V_REF, what)


def temperature_terms(temps, relative):
    """(tc1, tc2) of 1 + tc1 (T - T_REF) + tc2 (T - T_REF)^2 through the relative unit current, least squares."""
    temps = _finite(temps, "temperatures")
    relative = _finite(relative, "relative currents")
    if temps.size != relative.size:
        raise ModelError(f"{temps.size} temperatures but {relative.size} currents")
    if np.unique(temps).size < 3:
        raise ModelError("the temperature term needs 3 or more distinct temperatures")
    dt = temps - T_REF
    terms, *_ = np.linalg.lstsq(np.column_stack([dt, dt ** 2]), relative - 1, rcond=None)
    return float(terms[0]), float(terms[1])


@dataclass(frozen=True)
class Model:
    """I_k = n(range) I_u,k(T) (1 + s_core dV) (1 + s_k dV), dV = VDD - 3.3 V."""

    i_u: dict
    tc1: float
    tc2: float
    s_core: float
    s_mp3: float
    s_drain: dict

    def __post_init__(self):
        for name in ("i_u", "s_drain"):
            table = getattr(self, name)
            if set(table) != set(OUTPUTS):
                raise ModelError(f"{name} must give every output {OUTPUTS}, it gives {sorted(table)}")
            if not all(math.isfinite(value) for value in table.values()):
                raise ModelError(f"{name} holds nan or inf")
        if not all(value > 0 for value in self.i_u.values()):
            raise ModelError("every unit current must be positive")
        if not all(math.isfinite(value) for value in (self.tc1, self.tc2, self.s_core, self.s_mp3)):
            raise ModelError("a slope or temperature term is nan or inf")

    def s_k(self, output):
        """The output's own slope: its unit's drain slope, and MP3's for a sink."""
        return self.s_drain[output] + (self.s_mp3 if output in SINKS else 0.0)

    def unit_current(self, output, temp):
        dt = np.asarray(temp, dtype=float) - T_REF
        return self.i_u[output] * (1 + self.tc1 * dt + self.tc2 * dt ** 2)

    def current(self, output, vdd, temp, range_name):
        if range_name not in UNITS:
            raise ModelError(f"unknown range {range_name!r}")
        if output not in OUTPUTS:
            raise ModelError(f"unknown output {output!r}")
        dv = np.asarray(vdd, dtype=float) - V_REF
        return (UNITS[range_name] * self.unit_current(output, temp)
                * (1 + self.s_core * dv) * (1 + self.s_k(output) * dv))

    def line_slope(self, output):
        """The model's relative slope over 2.7 to 3.6 V, 1/V."""
        vdd = np.array([V_LOW, V_REF, V_HIGH])
        current = self.current(output, vdd, T_REF, "fast")
        return float((current[2] - current[0]) / ((V_HIGH - V_LOW) * current[1]))

    def save(self, path, **context):
        Path(path).write_text(json.dumps({**context, "model": asdict(self)}, indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            record = json.loads(Path(path).read_text())
            return cls(**record["model"]), {key: value for key, value in record.items() if key != "model"}
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error.strerror}") from None
        except (ValueError, KeyError, TypeError) as error:
            raise ModelError(f"{path} is not a model record: {error}") from None


def fit(core_temps, core_currents, core_vdd, core_swept, unit_vdd, unit_swept):
    """The model from the block runs alone.

    core_currents[T][k]: fast-range current of output k with its drain held 2.3 V from its
    own rail, at 3.3 V and temperature T; core_swept[k]: the same over the supply sweep
    core_vdd at the corner's temperature; unit_swept[k]: the sleep-range current of one
    unit over the supply sweep unit_vdd, with its load held 1.0 V from the other rail, so
    that its drain-source voltage follows the supply as it does in use.
    """
    if T_REF not in core_temps:
        raise ModelError(f"the core runs must include {T_REF:g} C, where the unit current is taken")
    missing = [k for k in OUTPUTS if k not in core_swept or k not in unit_swept]
    missing += [k for temp in core_temps for k in OUTPUTS if k not in core_currents.get(temp, {})]
    if missing:
        raise ModelError(f"the block runs give no current for {sorted(set(missing))}")

    i_u = {k: core_currents[T_REF][k] / UNITS["fast"] for k in OUTPUTS}
    relative = [np.mean([core_currents[temp][k] / core_currents[T_REF][k] for k in OUTPUTS]) for temp in core_temps]
    tc1, tc2 = temperature_terms(core_temps, relative)

    core_slope = {k: line_slope(core_vdd, core_swept[k], f"core {k}") for k in OUTPUTS}
    unit_slope = {k: line_slope(unit_vdd, unit_swept[k], f"unit {k}") for k in OUTPUTS}
    s_core = float(np.mean([core_slope[k] for k in SOURCES]))
    s_mp3 = float(np.mean([core_slope[k] for k in SINKS])) - s_core
    s_drain = {k: unit_slope[k] - core_slope[k] for k in OUTPUTS}
    return Model(i_u, tc1, tc2, s_core, s_mp3, s_drain)


def error_pct(predicted, simulated):
    """Worst relative error of the prediction, %."""
    predicted = _finite(np.atleast_1d(predicted), "prediction")
    simulated = _finite(np.atleast_1d(simulated), "simulated current")
    if predicted.shape != simulated.shape:
        raise ModelError("prediction and simulation differ in length")
    if np.any(simulated == 0):
        raise ModelError("a simulated current is zero")
    return float(np.max(np.abs(predicted / simulated - 1)) * 100)


# trim

CODES = range(-64, 64)
DIODE_UNITS = 10.0
SIGN_BIT = 6

# design weights of the seven segments in 1/10 units of the diode: the whole units of
# TRIM4 to TRIM6 as drawn, and the 0.46 um cells of TRIM0 to TRIM3 with the excess that the
# kit gives a narrow device at tt, 0.47 um drawn and about 0.517 um in effect
DESIGN_WEIGHTS = (0.0646, 0.1293, 0.2585, 0.517, 1.0, 2.0, 4.0)
DESIGN_SENSE = 0.333
DESIGN_CURVE = 0.0688


def bits(code):
    """TRIM0 to TRIM6 of a two's-complement code, 0 or 1 each."""
    if code not in CODES:
        raise ModelError(f"code {code} lies outside {CODES.start} to {CODES.stop - 1}")
    return [(code >> k) & 1 for k in range(7)]


def segments_on(code):
    """Which segments conduct: TRIM6's while its pin is low, the others while theirs is high."""
    levels = bits(code)
    return [1 - level if k == SIGN_BIT else level for k, level in enumerate(levels)]


def diode_units(code, weights):
    """Diode size in 1/10 units at a code, ten at the default code 0."""
    default = segments_on(0)
    return DIODE_UNITS + sum(w * (on - on0) for w, on, on0 in zip(weights, segments_on(code), default))


def trim_factor(diode, sense, curve):
    """g of g (D/10 + K) = 1 + K + mu ln g: the loop's current at diode size D over its default.

    R carries the diode current and the sense current, which also scales with g, against
    MN1's VGS, which moves as mu ln g.
    """
    d = diode / DIODE_UNITS
    g = 1.0 / d
    for _ in range(60):
        f = g * (d + sense) - (1 + sense) - curve * math.log(g)
        slope_ = (d + sense) - curve / g
        if slope_ <= 0:
            raise ModelError(f"the trim curve has no root at {diode:g} units")
        step = f / slope_
        g -= step
        if g <= 0:
            raise ModelError(f"the trim factor went negative at {diode:g} units")
        if abs(step) < 1e-13:
            return g
    raise ModelError(f"the trim factor did not converge at {diode:g} units")


@dataclass(frozen=True)
class Trim:
    """g(code): I_k(code) = I_k(default) g(code), one factor for every output."""

    weights: tuple
    sense: float
    curve: float

    def __post_init__(self):
        if len(self.weights) != 7 or not all(math.isfinite(w) and w > 0 for w in self.weights):
            raise ModelError("the trim needs seven positive finite segment weights")
        if not (math.isfinite(self.sense) and math.isfinite(self.curve)):
            raise ModelError("the trim curve's terms are nan or inf")

    def factor(self, code):
        return trim_factor(diode_units(code, self.weights), self.sense, self.curve)

    def table(self):
        return {code: self.factor(code) for code in CODES}

    def code_for(self, target):
        """The code whose factor lies nearest the target factor."""
        table = self.table()
        return min(table, key=lambda code: abs(table[code] - target))

    def save(self, path, **context):
        Path(path).write_text(json.dumps({**context, "trim": asdict(self)}, indent=2) + "\n")

    @classmethod
    def load(cls, path):
        try:
            record = json.loads(Path(path).read_text())
            fields = record["trim"]
            return cls(tuple(fields["weights"]), fields["sense"], fields["curve"]), \
                {key: value for key, value in record.items() if key != "trim"}
        except OSError as error:
            raise ModelError(f"cannot read {path}: {error.strerror}") from None
        except (ValueError, KeyError, TypeError) as error:
            raise ModelError(f"{path} is not a trim record: {error}") from None

    def steps_pct(self):
        """Relative steps g(c) / g(c + 1) - 1 between adjacent codes, %, in code order."""
        table = self.table()
        return [(table[code] / table[code + 1] - 1) * 100 for code in list(CODES)[:-1]]


DESIGN_TRIM = Trim(DESIGN_WEIGHTS, DESIGN_SENSE, DESIGN_CURVE)


def fit_trim(factors):
    """The trim term from g of each bit alone, {bit: g}.

    The whole units of TRIM4 to TRIM6 are drawn alike, so their three points set K and mu
    of the curve, which is linear in both; each narrow cell's weight then follows from its
    own point.
    """
    if set(factors) != set(range(7)):
        raise ModelError(f"the trim fit needs g of each of the seven bits, it has {sorted(factors)}")
    if not all(math.isfinite(g) and g > 0 for g in factors.values()):
        raise ModelError("a bit's factor is not a positive number")
    whole = [4, 5, SIGN_BIT]
    rows, rhs = [], []
    for bit in whole:
        g = factors[bit]
        d = diode_units(1 << bit if bit < SIGN_BIT else -64, DESIGN_WEIGHTS) / DIODE_UNITS
        rows.append([g - 1, -math.log(g)])
        rhs.append(1 - g * d)
    (sense, curve), *_ = np.linalg.lstsq(np.array(rows), np.array(rhs), rcond=None)
    weights = list(DESIGN_WEIGHTS)
    for bit in range(4):
        g = factors[bit]
        weights[bit] = DIODE_UNITS * ((1 + sense + curve * math.log(g)) / g - sense) - DIODE_UNITS
    return Trim(tuple(float(w) for w in weights), float(sense), float(curve))
