import math
from pathlib import Path

import numpy as np
import pytest

from pohsib.measure import (
    MeasureError,
    band_ends,
    crossing,
    excess_charge,
    final_value,
    line_sensitivity,
    narrowest,
    on_time_ends,
    pair_pct,
    peak_pct,
    read_table,
    ripple,
    settle_time,
)

CASES = Path(__file__).parent / "cases" / "measure"
NAMES = ["v(en)", "i(vsnk0)"]


# waveforms

def exponential_step(sign=1.0, size=5e-6, tau=1e-6, start=1e-6, stop=21e-6):
    # uneven steps, dense after the edge like a simulator's
    t = np.unique(np.concatenate((
        np.linspace(0, start, 11),
        start + tau * np.geomspace(1e-4, (stop - start) / tau, 400),
    )))
    y = np.where(t > start, size * (1 - np.exp(-(t - start) / tau)), 0.0)
    return t, sign * y


def ringing(excursions, base=1.0, stop=10.0):
    # triangles 0.1 wide each side, so interpolation at the band edge is exact
    points = {0.0: base, stop: base}
    for centre, height in excursions:
        points[centre - 0.1] = base
        points[centre] = base * (1 + height)
        points[centre + 0.1] = base
    t = np.array(sorted(points))
    return t, np.array([points[time] for time in t])


def pulses(edges):
    t, y = [0.0], [0.0]
    for rise, fall in edges:
        t += [rise, rise + 0.1, fall, fall + 0.2]
        y += [0.0, 1.0, 1.0, 0.0]
    t.append(t[-1] + 1)
    y.append(0.0)
    return np.array(t), np.array(y)


# read_table

def test_read_table_good():
    t, columns = read_table(CASES / "good.txt", NAMES)
    assert t == pytest.approx([0, 1e-6, 2e-6, 3e-6], abs=1e-15)
    assert list(columns) == NAMES
    assert columns["v(en)"] == pytest.approx([0, 1.65, 3.3, 3.3])
    assert columns["i(vsnk0)"] == pytest.approx([-1e-9, -2.5e-6, -5e-6, -5e-6])


def test_read_table_accepts_str_path():
    t, columns = read_table(str(CASES / "good.txt"), NAMES)
    assert len(t) == 4


@pytest.mark.parametrize("name", [
    "missing_column.txt",
    "not_number.txt",
    "nan_value.txt",
    "time_not_increasing.txt",
    "scale_mismatch.txt",
    "two_rows.txt",
    "empty.txt",
    "no_such_file.txt",
])
def test_read_table_rejects(name):
    with pytest.raises(MeasureError):
        read_table(CASES / name, NAMES)


@pytest.mark.parametrize("names", [
    ["v(en)"],
    ["v(en)", "i(vsnk0)", "i(vsnk1)"],
    [],
    ["a", "a"],
    "ab",
])
def test_read_table_rejects_wrong_names(names):
    with pytest.raises(MeasureError):
        read_table(CASES / "good.txt", names)


# crossing

def test_crossing_edges_of_a_pulse():
    t, y = pulses([(1.0, 3.0)])
    assert crossing(t, y, 0.5) == pytest.approx(1.05)
    assert crossing(t, y, 0.5, rising=False) == pytest.approx(3.1)


def test_crossing_after():
    t, y = pulses([(1.0, 3.0), (5.0, 7.0)])
    assert crossing(t, y, 0.5, after=2.0) == pytest.approx(5.05)
    assert crossing(t, y, 0.5, rising=False, after=4.0) == pytest.approx(7.1)
    assert crossing(t, y, 0.5, after=1.02) == pytest.approx(1.05)


def test_crossing_negative_pulse():
    t, y = pulses([(1.0, 3.0)])
    assert crossing(t, -y, -0.5, rising=False) == pytest.approx(1.05)
    assert crossing(t, -y, -0.5) == pytest.approx(3.1)


@pytest.mark.parametrize("level, after", [(1.5, None), (0.5, 3.5), (0.5, 100.0)])
def test_crossing_missing(level, after):
    t, y = pulses([(1.0, 3.0)])
    with pytest.raises(MeasureError):
        crossing(t, y, level, after=after)


def test_crossing_rejects_garbled_trace():
    with pytest.raises(MeasureError):
        crossing([0, 1, 2], [0, 1], 0.5)
    with pytest.raises(MeasureError):
        crossing([0, 2, 1], [0, 1, 0], 0.5)
    with pytest.raises(MeasureError):
        crossing([0, 1, 2], [0, math.nan, 1], 0.5)


# on_time_ends

def test_on_time_ends_reads_before_each_fall():
    t, enable = pulses([(1.0, 3.0), (5.0, 7.0)])
    t, enable = np.concatenate((t, [9.0])), np.concatenate((enable, [0.0]))
    ramp = t.copy()
    # falls through 0.5 at 3.1 and 7.1, so the windows are [2.6, 3.1] and [6.6, 7.1]
    assert on_time_ends(t, enable, ramp, 0.5, 0.5) == pytest.approx([2.85, 6.85])
    assert on_time_ends(t, enable, -ramp, 0.5, 0.5) == pytest.approx([-2.85, -6.85])


def test_on_time_ends_unequal_pulses_in_both_orders():
    t, enable = pulses([(1.0, 3.0), (5.0, 7.0)])
    for low, high in ((0.2, 0.9), (0.9, 0.2)):
        y = np.where(t < 4.0, low, high)
        assert on_time_ends(t, enable, y, 0.5, 0.5) == pytest.approx([low, high])


@pytest.mark.parametrize("edges, width, message", [
    ([(1.0, 3.0)], 2.5, "not more than the width"),
    ([(1.0, 3.0)], 0.0, "positive"),
])
def test_on_time_ends_rejects_widths(edges, width, message):
    t, enable = pulses(edges)
    with pytest.raises(MeasureError, match=message):
        on_time_ends(t, enable, np.ones_like(t), 0.5, width)


def test_on_time_ends_rejects_bad_enables():
    t, enable = pulses([(1.0, 3.0)])
    ones = np.ones_like(t)
    with pytest.raises(MeasureError, match="never crosses"):
        on_time_ends(t, enable, ones, 1.5, 0.5)
    with pytest.raises(MeasureError, match="already high"):
        on_time_ends(t, 1 - enable, ones, 0.5, 0.5)

    # the trace stops during an on-time
    unfinished = t <= 2.0
    with pytest.raises(MeasureError, match="has no fall"):
        on_time_ends(t[unfinished], enable[unfinished], ones[unfinished], 0.5, 0.5)

    with pytest.raises(MeasureError):
        on_time_ends(t, enable, ones[:-1], 0.5, 0.5)
    garbled = ones.copy()
    garbled[3] = math.nan
    with pytest.raises(MeasureError):
        on_time_ends(t, enable, garbled, 0.5, 0.5)


# final_value

def test_final_value_is_time_weighted():
    # flat at 1 on [9, 9.1] with many samples, then one ramp to 3 at 10
    t = np.concatenate((np.linspace(0, 9, 10), np.linspace(9.001, 9.1, 100), [10.0]))
    y = np.where(t < 9, 100.0, 1.0)
    y[-1] = 3.0
    assert final_value(t, y, 0.0) == pytest.approx(1.9)
    assert final_value(t, y, 5.0) == pytest.approx(1 + 2 * 0.65 / 0.9)


@pytest.mark.parametrize("start", [-1.0, 10.0, 11.0, math.nan])
def test_final_value_rejects_start(start):
    t = np.linspace(0, 10, 11)
    with pytest.raises(MeasureError):
        final_value(t, t, start)


# settle_time

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_exponential(sign):
    t, y = exponential_step(sign)
    assert settle_time(t, y, 1e-6, 5e-6) == pytest.approx(math.log(100) * 1e-6, rel=0.02)
    assert settle_time(t, y, 1e-6, 5e-6, band=0.1) == pytest.approx(math.log(10) * 1e-6, rel=0.02)


def test_settle_just_above_half_nominal():
    t, y = exponential_step(size=3e-6)
    assert settle_time(t, y, 1e-6, 5e-6) == pytest.approx(math.log(100) * 1e-6, rel=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_below_half_nominal(sign):
    t, y = exponential_step(sign, size=2e-6)
    assert settle_time(t, y, 1e-6, 5e-6) == pytest.approx(20e-6)


def test_settle_stuck_at_zero():
    t = np.linspace(0, 21e-6, 50)
    assert settle_time(t, np.zeros_like(t), 1e-6, 5e-6) == pytest.approx(20e-6)


def test_settle_still_moving():
    t = np.linspace(0, 10, 101)
    assert settle_time(t, t, 0.0, 5.0) == pytest.approx(10.0)


def test_settle_flat():
    t = np.linspace(0, 10, 101)
    assert settle_time(t, np.full_like(t, 5.0), 2.0, 5.0) == 0.0


@pytest.mark.parametrize("excursions, expected", [
    ([(1, 0.05), (2, -0.03), (3, 0.02), (4, 0.005)], 3.05),
    ([(1, 0.02), (2, -0.03), (3, 0.05), (4, 0.005)], 3.08),
    ([(1, 0.05), (2, 0.02), (3, -0.03), (4, -0.005)], 3.0 + 0.1 * 2 / 3),
])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_settle_ringing(excursions, expected, sign):
    t, y = ringing(excursions)
    assert settle_time(t, sign * y, 0.5, 1.0) == pytest.approx(expected - 0.5)


def test_settle_wider_band():
    t, y = ringing([(1, 0.05), (2, -0.03), (3, 0.02)])
    assert settle_time(t, y, 0.0, 1.0, band=0.04) == pytest.approx(1.02)


@pytest.mark.parametrize("nominal, band", [(0.0, 0.01), (-1.0, 0.01), (1.0, 0.0), (1.0, math.nan)])
def test_settle_rejects_limits(nominal, band):
    t, y = ringing([(1, 0.05)])
    with pytest.raises(MeasureError):
        settle_time(t, y, 0.0, nominal, band)


# line_sensitivity

@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_line_sensitivity_linear(order, sign):
    vdd = np.linspace(2.7, 3.6, 19)[::order]
    current = sign * 5e-6 * (1 + 0.02 * (vdd - 3.3))
    assert line_sensitivity(vdd, current) == pytest.approx(2.0)
    assert line_sensitivity(vdd, current, v_ref=3.0) == pytest.approx(2.0 / 0.994)


@pytest.mark.parametrize("order", [1, -1])
def test_line_sensitivity_uses_extremes(order):
    vdd = np.linspace(2.7, 3.6, 19)[::order]
    current = 5e-6 * (1 + 0.02 * np.abs(vdd - 3.0))
    assert line_sensitivity(vdd, current) == pytest.approx(0.012 / 1.006 / 0.9 * 100)


def test_line_sensitivity_interpolates_reference():
    vdd = np.array([2.7, 3.2, 3.6])
    current = np.array([4.0, 5.0, 6.0])
    assert line_sensitivity(vdd, current) == pytest.approx(2.0 / 5.25 / 0.9 * 100)


@pytest.mark.parametrize("vdd, current, v_ref", [
    ([2.7, 3.0, 3.2], [1.0, 1.1, 1.2], 3.3),
    ([2.7, 3.6], [1.0, 1.2], 3.3),
    ([2.7, 3.3, 3.6], [-1.0, 0.0, 1.0], 3.3),
    ([2.7, 3.6, 3.3], [1.0, 1.2, 1.1], 3.3),
    ([2.7, 3.3, 3.6], [1.0, 1.1], 3.3),
])
def test_line_sensitivity_rejects(vdd, current, v_ref):
    with pytest.raises(MeasureError):
        line_sensitivity(vdd, current, v_ref)


# ripple

def rippled(sign=1.0, amplitude=0.1, frequency=1e6, slope=0.0, stop=10e-6, points=10001):
    t = np.linspace(0, stop, points)
    return t, sign * (5.0 + amplitude * np.sin(2 * np.pi * frequency * t) + slope * t)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ripple_of_a_sine(sign):
    # a spike outside the window is left out
    t, y = rippled(sign)
    y[(t > 1e-6) & (t < 1.5e-6)] = sign * 50
    peak_to_peak, mean, drift = ripple(t, y, 2e-6, 1e6, 4)
    assert peak_to_peak == pytest.approx(0.2, rel=1e-4)
    assert mean == pytest.approx(sign * 5.0, rel=1e-6)
    assert drift == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_ripple_drift_of_a_slope(sign):
    # halves of 2 us, so a slope of 1e4 /s moves the average by 0.02, up for a rising output
    t, y = rippled(sign, slope=1e4)
    peak_to_peak, _, drift = ripple(t, y, 2e-6, 1e6, 4)
    assert drift == pytest.approx(sign * 0.02, rel=1e-3)
    assert peak_to_peak > 0.2


def test_ripple_window_ends_on_the_last_sample():
    t, y = rippled()
    assert ripple(t, y, 6e-6, 1e6, 4)[0] == pytest.approx(0.2, rel=1e-4)


@pytest.mark.parametrize("start, frequency, periods, message", [
    (7e-6, 1e6, 4, "not inside"),
    (-1e-6, 1e6, 4, "not inside"),
    (2e-6, 1e6, 3, "even count"),
    (2e-6, 1e6, 0, "even count"),
    (2e-6, 1e6, 4.0, "even count"),
    (2e-6, 0.0, 4, "positive"),
    (2e-6, "garbled", 4, "not a number"),
])
def test_ripple_rejects_windows(start, frequency, periods, message):
    t, y = rippled()
    with pytest.raises(MeasureError, match=message):
        ripple(t, y, start, frequency, periods)


def test_ripple_rejects_a_sparse_or_garbled_trace():
    t, y = rippled(points=151)
    with pytest.raises(MeasureError, match="fewer than 20 a period"):
        ripple(t, y, 2e-6, 1e6, 4)
    t, y = rippled()
    with pytest.raises(MeasureError, match="nan"):
        ripple(t, np.where(t > 3e-6, np.nan, y), 2e-6, 1e6, 4)
    with pytest.raises(MeasureError, match="increasing"):
        ripple(t[::-1], y, 2e-6, 1e6, 4)


# pair_pct

def test_pair_pct():
    assert pair_pct(5.1, 4.9) == pytest.approx(4.0)
    assert pair_pct(4.9, 5.1) == pytest.approx(-4.0)
    assert pair_pct(-5.1, -4.9) == pytest.approx(4.0)


@pytest.mark.parametrize("a, b", [(1.0, -1.0), (math.nan, 1.0), (1.0, math.inf), ("x", 1.0)])
def test_pair_pct_rejects(a, b):
    with pytest.raises(MeasureError):
        pair_pct(a, b)


# peak_pct

def test_peak_pct_of_an_overshoot():
    t, y = ringing([(2.0, 0.6)])
    assert peak_pct(t, y, 0.0) == pytest.approx(160, rel=1e-9)


def test_peak_pct_of_a_clean_step():
    t, y = exponential_step()
    assert peak_pct(t, y, 1e-6) == pytest.approx(100, rel=1e-3)


def test_peak_pct_ignores_what_comes_before_start():
    t, y = ringing([(2.0, 0.6), (6.0, 0.2)])
    assert peak_pct(t, y, 4.0) == pytest.approx(120, rel=1e-9)
    assert peak_pct(t, y, 0.0) == pytest.approx(160, rel=1e-9)


def test_peak_pct_against_a_given_reference():
    t, y = ringing([(2.0, 0.6)], base=2.0)
    assert peak_pct(t, y, 0.0, reference=4.0) == pytest.approx(80, rel=1e-9)


def test_peak_pct_of_a_dead_output_fails():
    t = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError, match="zero"):
        peak_pct(t, np.zeros_like(t), 0.0)
    with pytest.raises(MeasureError, match="not a number"):
        peak_pct(t, np.ones_like(t), 0.0, reference="garbled")


# excess_charge

def decay(sign=1.0, final=5e-6, excess=4.0, tau=0.2e-6, start=20e-6, stop=30e-6):
    """A step at start to final (1 + excess exp(-(t - start) / tau)), dense after the edge."""
    t = np.unique(np.concatenate((np.linspace(start - 1e-6, start, 11), start + np.geomspace(1e-12, stop - start, 2000))))
    y = np.where(t >= start, final * (1 + excess * np.exp(-(t - start) / tau)), final / 10)
    return t, sign * y


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_excess_charge_of_a_decay(sign):
    # settled at exp(-T / tau) = 0.01 / excess, so the charge is final excess tau (1 - 0.01 / excess)
    t, y = decay(sign)
    expected = 5e-6 * 4.0 * 0.2e-6 * (1 - 0.01 / 4.0)
    assert excess_charge(t, y, 20e-6, 5e-6) == pytest.approx(expected, rel=0.005)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_excess_charge_of_a_dip_is_negative(sign):
    t, y = decay(sign, excess=-0.5)
    expected = -5e-6 * 0.5 * 0.2e-6 * (1 - 0.01 / 0.5)
    assert excess_charge(t, y, 20e-6, 5e-6) == pytest.approx(expected, rel=0.005)


def test_excess_charge_of_a_rectangle():
    # 55 uA above a 5 uA final for 4 ns, then settled: 220 fC
    t = np.linspace(0, 10e-6, 10001)
    y = np.where((t > 2e-6) & (t <= 2.004e-6), 60e-6, 5e-6)
    assert excess_charge(t, y, 2e-6, 5e-6) == pytest.approx(220e-15, rel=0.01)
    assert excess_charge(t, -y, 2e-6, 5e-6) == pytest.approx(220e-15, rel=0.01)


def test_excess_charge_stops_where_the_output_settles():
    # a second pulse inside the band is not counted, one outside it is
    t = np.linspace(0, 10e-6, 10001)
    y = np.where((t > 2e-6) & (t <= 2.004e-6), 60e-6, 5e-6)
    small = np.where((t > 5e-6) & (t <= 5.1e-6), 5.04e-6, y)
    large = np.where((t > 5e-6) & (t <= 5.1e-6), 5.5e-6, y)
    assert excess_charge(t, small, 2e-6, 5e-6) == pytest.approx(220e-15, rel=0.01)
    assert excess_charge(t, large, 2e-6, 5e-6) == pytest.approx(270e-15, rel=0.01)


def test_excess_charge_of_a_settled_output_is_zero():
    t = np.linspace(0, 10e-6, 101)
    assert excess_charge(t, np.full_like(t, 5e-6), 2e-6, 5e-6) == 0.0


def test_excess_charge_rejects_garbled_input():
    t, y = decay()
    with pytest.raises(MeasureError, match="nan"):
        excess_charge(t, np.where(t > 25e-6, np.nan, y), 20e-6, 5e-6)
    with pytest.raises(MeasureError, match="increasing"):
        excess_charge(t[::-1], y, 20e-6, 5e-6)
    with pytest.raises(MeasureError, match="outside"):
        excess_charge(t, y, 40e-6, 5e-6)
    with pytest.raises(MeasureError, match="points"):
        excess_charge(t, y[:-1], 20e-6, 5e-6)
    with pytest.raises(MeasureError, match="zero"):
        excess_charge(t, np.zeros_like(t), 20e-6, 5e-6)


# band_ends

def knee_curve(pin):
    # flat at 5 uA between 0.5 and 2.0 V with a slope of 0.2 %/V, falling 50 %/V beyond either knee
    current = 5e-6 * (1 + 0.002 * (pin - 1.0))
    current = np.where(pin < 0.5, current - 5e-6 * 0.5 * (0.5 - pin), current)
    return np.where(pin > 2.0, current - 5e-6 * 0.5 * (pin - 2.0), current)


@pytest.mark.parametrize("order", [1, -1])
def test_band_ends_of_a_known_curve(order):
    pin = np.linspace(-1.0, 3.0, 401)[::order]
    low, high = band_ends(pin, knee_curve(pin), 1.0)

    # the band is 1 % of 5 uA at 1.0 V; at 0.5 V the slope has used 0.1 % of it and at 2.0 V
    # it stands at +0.2 %, so 1.2 % remain to the lower edge
    assert low == pytest.approx(0.5 - 0.009 / 0.502, abs=1e-6)
    assert high == pytest.approx(2.0 + 0.012 / 0.498, abs=1e-6)


def test_band_ends_follow_the_reference():
    pin = np.linspace(-1.0, 3.0, 401)
    curve = knee_curve(pin)
    assert band_ends(pin, curve, 1.0) != pytest.approx(band_ends(pin, curve, 1.9), abs=1e-3)
    assert band_ends(pin, -curve, 1.0) == pytest.approx(band_ends(pin, curve, 1.0), abs=1e-12)


def test_band_ends_stop_at_the_first_exit():
    # a dip outside the band at the one sample at 2.5 V ends the range there, though the curve
    # returns beyond it
    pin = np.linspace(0.0, 4.0, 401)
    curve = np.where(np.abs(pin - 2.5) < 0.005, 0.9, 1.0)
    curve = np.where(pin < 0.295, 0.5, curve)
    low, high = band_ends(pin, curve, 1.0)
    assert low == pytest.approx(0.3 - 0.02 * 0.01, abs=1e-9)
    assert high == pytest.approx(2.49 + 0.1 * 0.01, abs=1e-9)


@pytest.mark.parametrize("side, curve", [("low", lambda pin: np.where(pin > 2.0, 0.5, 1.0)),
                                         ("high", lambda pin: np.where(pin < 0.0, 0.5, 1.0))])
def test_band_ends_refuse_a_curve_that_never_leaves(side, curve):
    pin = np.linspace(-1.0, 3.0, 41)
    with pytest.raises(MeasureError, match=f"within 1 % on the {side} side"):
        band_ends(pin, curve(pin), 1.0)


@pytest.mark.parametrize("order", [1, -1])
def test_band_ends_to_the_edge_of_the_sweep(order):
    # flat below the reference and falling 50 %/V above 2.0 V: the low end is the sweep's own
    pin = np.linspace(0.0, 3.0, 301)[::order]
    curve = np.where(pin > 2.0, 1.0 - 0.5 * (pin - 2.0), 1.0)
    low, high = band_ends(pin, curve, 1.0, to_edge=True)
    assert low == pytest.approx(0.0, abs=1e-12)
    assert high == pytest.approx(2.02, abs=1e-9)
    with pytest.raises(MeasureError, match="low side"):
        band_ends(pin, curve, 1.0)


def test_band_ends_refuse_a_curve_that_never_enters():
    # a steep curve whose reference lies between two samples 20 % apart
    pin = np.linspace(0.0, 2.0, 3)
    with pytest.raises(MeasureError, match="no sample"):
        band_ends(pin, np.array([1.0, 1.2, 1.4]), 0.5)


@pytest.mark.parametrize("pin, curve, reference, message", [
    (np.linspace(0, 1, 11), np.zeros(11), 0.5, "zero"),
    (np.linspace(0, 1, 11), np.ones(11), 1.5, "not inside"),
    (np.linspace(0, 1, 11), np.ones(10), 0.5, "points"),
    (np.array([0, 0.2, 0.1, 0.3]), np.ones(4), 0.15, "monotonic"),
    (np.linspace(0, 1, 11), np.where(np.arange(11) == 3, np.nan, 1.0), 0.5, "nan"),
    (np.linspace(0, 1, 11), np.ones(11), "garbled", "not a number"),
    (np.linspace(0, 1, 2), np.ones(2), 0.5, "at least 3"),
])
def test_band_ends_reject_garbled_input(pin, curve, reference, message):
    with pytest.raises(MeasureError, match=message):
        band_ends(pin, curve, reference)


# narrowest

def test_narrowest_in_both_orders():
    ends = [(-2.3, 0.4), (-2.1, 0.7)]
    assert narrowest(ends) == (-2.1, 0.4)
    assert narrowest(ends[::-1]) == (-2.1, 0.4)


def test_narrowest_rejects_garbled_input():
    with pytest.raises(MeasureError, match="no ends"):
        narrowest([])
    with pytest.raises(MeasureError, match="not a number"):
        narrowest([(-2.3, "x")])
