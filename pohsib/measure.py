import math
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def _number(value, what):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise MeasureError(f"{what} is not finite: {value!r}")
    return number


def _array(values, what):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasureError(f"{what} is not numeric") from None
    if array.ndim != 1:
        raise MeasureError(f"{what} is not a 1-D array")
    if not np.all(np.isfinite(array)):
        raise MeasureError(f"{what} holds nan or inf")
    return array


def _trace(t, y):
    t = _array(t, "time")
    y = _array(y, "waveform")
    if t.size != y.size:
        raise MeasureError(f"time has {t.size} points but the waveform has {y.size}")
    if t.size < 2:
        raise MeasureError("a waveform needs at least 2 points")
    if not np.all(np.diff(t) > 0):
        raise MeasureError("time is not strictly increasing")
    return t, y


def _window(t, y, begin, end):
    """Samples strictly inside (begin, end) with both edges interpolated."""
    inside = (t > begin) & (t < end)
    edges = np.interp([begin, end], t, y)
    times = np.concatenate(([begin], t[inside], [end]))
    values = np.concatenate(([edges[0]], y[inside], [edges[1]]))
    return times, values


def _start(t, start):
    start = _number(start, "start")
    if not t[0] <= start < t[-1]:
        raise MeasureError(f"start {start:g} is outside the trace [{t[0]:g}, {t[-1]:g})")
    return start


def _time_average(times, values):
    return float(np.trapezoid(values, times) / (times[-1] - times[0]))


def read_numbers(path, width):
    """Rows of `width` numbers from a whitespace-separated file, blank lines skipped."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error.strerror}") from None

    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        rows.append([_number(field, f"{path}:{number}: value") for field in fields])

    if not rows:
        raise MeasureError(f"{path} holds no data")
    return np.array(rows)


def read_table(path, names):
    """Read a wrdata file holding one (scale, value) column pair per name."""
    if isinstance(names, str):
        raise MeasureError(f"vector names must be a list, got the string {names!r}")
    names = list(names)
    if not names:
        raise MeasureError("no vector names given")
    if len(set(names)) != len(names):
        raise MeasureError(f"vector names repeat: {names}")
    width = 2 * len(names)

    table = read_numbers(path, width)

    if len(table) < 3:
        raise MeasureError(f"{path}: {len(table)} data rows, at least 3 are needed")

    t = table[:, 0]
    for pair, name in enumerate(names):
        if not np.array_equal(table[:, 2 * pair], t):
            raise MeasureError(f"{path}: scale of {name} differs from the first scale")
    if not np.all(np.diff(t) > 0):
        row = int(np.argmin(np.diff(t) > 0)) + 2
        raise MeasureError(f"{path}: scale is not strictly increasing at data row {row}")

    columns = {name: table[:, 2 * pair + 1] for pair, name in enumerate(names)}
    return t, columns


def crossing(t, y, level, rising=True, after=None):
    """First time at or after `after` that y passes through `level` in the given direction."""
    t, y = _trace(t, y)
    level = _number(level, "level")
    after = t[0] if after is None else _number(after, "after")

    # a sample exactly on the level counts as the far side
    if rising:
        edges = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    else:
        edges = np.flatnonzero((y[:-1] > level) & (y[1:] <= level))
    times = t[edges] + (level - y[edges]) * (t[edges + 1] - t[edges]) / (y[edges + 1] - y[edges])

    times = times[times >= after]
    if times.size == 0:
        direction = "rising" if rising else "falling"
        raise MeasureError(f"no {direction} crossing of {level:g} at or after {after:g}")
    return float(times[0])


def final_value(t, y, start):
    """Time-average of y over the last tenth of [start, t[-1]]."""
    t, y = _trace(t, y)
    start = _start(t, start)

    begin = t[-1] - (t[-1] - start) / 10
    return _time_average(*_window(t, y, begin, t[-1]))


def window_mean(t, y, start, stop):
    """Time-average of y over [start, stop], which must lie inside the trace."""
    t, y = _trace(t, y)
    start, stop = _number(start, "start"), _number(stop, "stop")
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"window [{start:g}, {stop:g}] is not inside the trace [{t[0]:g}, {t[-1]:g}]")
    return _time_average(*_window(t, y, start, stop))


def settle_time(t, y, start, nominal, band=0.01):
    """Time from start until y stays within band*|F| of its final value F.

    An output whose |F| is below nominal/2 never started, and an output still
    outside the band at the last sample has not settled. Both return the whole
    window, t[-1] - start.
    """
    t, y = _trace(t, y)
    nominal = _number(nominal, "nominal")
    band = _number(band, "band")
    if nominal <= 0:
        raise MeasureError(f"nominal must be positive, got {nominal:g}")
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band:g}")

    final = final_value(t, y, start)
    times, values = _window(t, y, _start(t, start), t[-1])
    window = times[-1] - times[0]
    if abs(final) < nominal / 2:
        return float(window)

    # last sample outside the band
    limit = band * abs(final)
    outside = np.abs(values - final) > limit
    if not np.any(outside):
        return 0.0
    last = len(outside) - 1 - int(np.argmax(outside[::-1]))
    if last == len(values) - 1:
        return float(window)

    # re-entry through the band edge on the side it left
    edge = final + limit if values[last] > final else final - limit
    fraction = (edge - values[last]) / (values[last + 1] - values[last])
    entry = times[last] + fraction * (times[last + 1] - times[last])
    return float(entry - times[0])


def excess_charge(t, y, start, nominal, band=0.01):
    """Charge of y above its final value F from start until it settles as settle_time has it.

    The current is taken in the direction of F, so for a sink and a source alike a
    current larger in magnitude than |F| counts positive and a dip counts negative.
    """
    t, y = _trace(t, y)
    final = final_value(t, y, start)
    if final == 0:
        raise MeasureError("the final value is zero, so the current has no direction")
    settle = settle_time(t, y, start, nominal, band)
    if settle == 0:
        return 0.0
    begin = _start(t, start)
    times, values = _window(t, y, begin, begin + settle)
    return float(np.trapezoid(np.sign(final) * values - abs(final), times))


def on_time_ends(t, enable, y, level, width):
    """Time-average of y over the `width` that ends at each fall of enable through `level`.

    Every on-time must begin with a rise after the trace starts and end with a fall
    before it stops, and must be longer than `width`.
    """
    t, enable = _trace(t, enable)
    t, y = _trace(t, y)
    level = _number(level, "level")
    width = _number(width, "width")
    if width <= 0:
        raise MeasureError(f"width must be positive, got {width:g}")

    above = enable >= level
    if above[0]:
        raise MeasureError("enable is already high where the trace starts")
    edges = np.flatnonzero(np.diff(above.astype(int)))
    if edges.size == 0:
        raise MeasureError(f"enable never crosses {level:g}")

    # pairs of rise and fall, an unfinished last on-time included so that it fails
    ends = []
    for rise in edges[0::2]:
        begin = crossing(t, enable, level, rising=True, after=t[rise])
        try:
            end = crossing(t, enable, level, rising=False, after=begin)
        except MeasureError:
            raise MeasureError(f"the on-time from {begin:g} has no fall") from None
        if end - begin <= width:
            raise MeasureError(f"the on-time from {begin:g} lasts {end - begin:g}, not more than the width {width:g}")
        ends.append(window_mean(t, y, end - width, end))
    return ends


def line_sensitivity(vdd, current, v_ref=3.3):
    """Current spread over the supply sweep, in %/V of the current at v_ref."""
    vdd = _array(vdd, "supply sweep")
    current = _array(current, "current")
    v_ref = _number(v_ref, "v_ref")
    if vdd.size != current.size:
        raise MeasureError(f"sweep has {vdd.size} points but the current has {current.size}")
    if vdd.size < 3:
        raise MeasureError(f"sweep has {vdd.size} points, at least 3 are needed")

    # sweeps may run downwards
    if np.all(np.diff(vdd) < 0):
        vdd, current = vdd[::-1], current[::-1]
    elif not np.all(np.diff(vdd) > 0):
        raise MeasureError("supply sweep is not monotonic")
    if not vdd[0] <= v_ref <= vdd[-1]:
        raise MeasureError(f"v_ref {v_ref:g} V is outside the sweep [{vdd[0]:g}, {vdd[-1]:g}] V")

    reference = float(np.interp(v_ref, vdd, current))
    if reference == 0:
        raise MeasureError(f"current at {v_ref:g} V is zero")

    spread = current.max() - current.min()
    return float(spread / abs(reference) / (vdd[-1] - vdd[0]) * 100)


def peak_pct(t, y, start, reference=None):
    """Largest value of y from start on, in % of reference (default: its final value)."""
    t, y = _trace(t, y)
    reference = final_value(t, y, start) if reference is None else _number(reference, "reference")
    if reference == 0:
        raise MeasureError("the reference value is zero")
    times, values = _window(t, y, _start(t, start), t[-1])
    return float(values.max() / reference * 100)


def ripple(t, y, start, frequency, periods, density=20):
    """Peak-to-peak, time-average and drift of y over `periods` whole ripple periods from start.

    The drift is the average over the second half of the window less that over the first.
    An even count of periods puts whole periods in each half, so a settled output has
    none. A window that leaves the trace, or holds fewer than `density` samples a
    period, fails.
    """
    t, y = _trace(t, y)
    start = _number(start, "start")
    frequency = _number(frequency, "frequency")
    if frequency <= 0:
        raise MeasureError(f"frequency must be positive, got {frequency:g}")
    if not isinstance(periods, int) or periods < 2 or periods % 2:
        raise MeasureError(f"the window needs an even count of periods, got {periods!r}")

    # a window may end on the last sample, which the simulator prints a few digits short
    stop = start + periods / frequency
    if t[-1] < stop <= t[-1] * (1 + 1e-9):
        stop = float(t[-1])
    if not t[0] <= start < stop <= t[-1]:
        raise MeasureError(f"the window [{start:g}, {stop:g}] is not inside the trace [{t[0]:g}, {t[-1]:g}]")
    inside = int(np.count_nonzero((t > start) & (t < stop)))
    if inside < density * periods:
        raise MeasureError(f"the window [{start:g}, {stop:g}] holds {inside} samples, "
                           f"fewer than {density} a period")

    times, values = _window(t, y, start, stop)
    middle = (start + stop) / 2
    drift = _time_average(*_window(t, y, middle, stop)) - _time_average(*_window(t, y, start, middle))
    return float(values.max() - values.min()), _time_average(times, values), float(drift)


def pair_pct(a, b):
    """Mismatch of a against b, in % of their mean."""
    a = _number(a, "a")
    b = _number(b, "b")
    mean = (a + b) / 2
    if mean == 0:
        raise MeasureError("pair mean is zero")
    return 100 * (a - b) / mean


def band_ends(x, y, x_ref, band=0.01, to_edge=False):
    """Lowest and highest x around x_ref between which y stays within band of y(x_ref).

    x must be monotonic, in either direction. A side on which y never leaves the band
    within the sweep gives the sweep's end where to_edge is set, and raises MeasureError
    otherwise; a curve with no sample inside the band always raises it.
    """
    x = _array(x, "sweep")
    y = _array(y, "curve")
    x_ref = _number(x_ref, "reference")
    band = _number(band, "band")
    if band <= 0:
        raise MeasureError(f"band must be positive, got {band:g}")
    if x.size != y.size:
        raise MeasureError(f"sweep has {x.size} points but the curve has {y.size}")
    if x.size < 3:
        raise MeasureError(f"sweep has {x.size} points, at least 3 are needed")
    if np.all(np.diff(x) < 0):
        x, y = x[::-1], y[::-1]
    elif not np.all(np.diff(x) > 0):
        raise MeasureError("sweep is not monotonic")
    if not x[0] < x_ref < x[-1]:
        raise MeasureError(f"reference {x_ref:g} is not inside the sweep ({x[0]:g}, {x[-1]:g})")

    reference = float(np.interp(x_ref, x, y))
    if reference == 0:
        raise MeasureError(f"the curve is zero at the reference {x_ref:g}")
    deviation = y / reference - 1
    if not np.any(np.abs(deviation) <= band):
        raise MeasureError(f"no sample lies within {band * 100:g} % of the value at the reference {x_ref:g}")

    # walk out from the reference to the first sample outside the band on each side
    ends = []
    for side, order in (("low", np.flatnonzero(x < x_ref)[::-1]), ("high", np.flatnonzero(x > x_ref))):
        previous_x, previous = x_ref, 0.0
        for index in order:
            if abs(deviation[index]) > band:
                edge = math.copysign(band, deviation[index])
                fraction = (edge - previous) / (deviation[index] - previous)
                ends.append(float(previous_x + fraction * (x[index] - previous_x)))
                break
            previous_x, previous = x[index], deviation[index]
        else:
            end = x[0] if side == "low" else x[-1]
            if not to_edge:
                raise MeasureError(f"the curve stays within {band * 100:g} % on the {side} side to the sweep's end at {end:g}")
            ends.append(float(end))
    return ends[0], ends[1]


def narrowest(ends):
    """The highest low end and the lowest high end of (low, high) pairs."""
    ends = list(ends)
    if not ends:
        raise MeasureError("no ends given")
    lows = [_number(low, "low end") for low, _ in ends]
    highs = [_number(high, "high end") for _, high in ends]
    return max(lows), min(highs)
