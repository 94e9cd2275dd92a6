import numpy as np
import pytest

from pohsib import post
from pohsib.measure import MeasureError

VDD = 3.3


def write_table(path, t, columns):
    rows = np.column_stack([array for column in columns for array in (t, column)])
    np.savetxt(path, rows, fmt="%.10e")


def figures(capsys):
    found = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        found.setdefault(name, []).append(float(value))
    return found


def settling_output(t, start, final, tau):
    return np.where(t < start, 0.0, final * (1 - np.exp(-(t - start) / tau)))


# enable

def duty_file(folder, taus, pulses=5):
    t = np.linspace(0, 22e-6, 4401)
    en = np.zeros_like(t)
    outputs = [np.zeros_like(t) for _ in post.CURRENTS]
    for pulse in range(pulses):
        rise = 2e-6 + 4e-6 * pulse
        en += np.clip((t - rise) / 10e-9, 0, 1) - np.clip((t - rise - 2e-6) / 10e-9, 0, 1)
        on = (t >= rise + 5e-9) & (t <= rise + 2.01e-6)
        for output, tau in zip(outputs, taus[pulse]):
            output[on] = 5e-6 * (1 - np.exp(-(t[on] - rise - 5e-9) / tau))
    write_table(folder / "enable_duty.txt", t, [en * VDD] + outputs)


def enable_files(folder, stuck=None):
    for mode, stop, final in (("fast", 23e-6, 5e-6), ("sleep", 203e-6, 0.5e-6)):
        t = np.linspace(0, stop, 20001)
        en = np.clip((t - 2e-6) / 10e-9, 0, 1) * VDD
        outputs = [settling_output(t, 2.005e-6, final, 0.3e-6) for _ in post.CURRENTS]
        if stuck is not None:
            outputs[stuck] = np.zeros_like(t)
        write_table(folder / f"enable_{mode}.txt", t, [en] + outputs)
    duty_file(folder, [[0.1e-6] * 6] * 5)


def test_enable_settles_at_known_time(tmp_path, capsys):
    enable_files(tmp_path)
    post.enable(tmp_path, VDD)
    found = figures(capsys)
    expected = np.log(100) * 0.3
    assert found["settle_fast_us"] == pytest.approx([expected] * 6, rel=0.02)
    assert found["settle_sleep_us"] == pytest.approx([expected] * 6, rel=0.02)
    assert min(found["iout_min_pct"]) == pytest.approx(100, rel=1e-3)


def test_enable_peak_of_an_overshoot(tmp_path, capsys):
    enable_files(tmp_path)
    post.enable(tmp_path, VDD)
    assert figures(capsys)["peak_fast_pct"] == pytest.approx([100] * 6, rel=1e-3)

    t = np.linspace(0, 23e-6, 20001)
    en = np.clip((t - 2e-6) / 10e-9, 0, 1) * VDD
    bump = np.where((t > 6e-6) & (t < 6.2e-6), 2.5e-6, 0.0)
    outputs = [settling_output(t, 2.005e-6, 5e-6, 0.3e-6) + bump * (index == 4) for index in range(6)]
    write_table(tmp_path / "enable_fast.txt", t, [en] + outputs)
    post.enable(tmp_path, VDD)
    peaks = figures(capsys)["peak_fast_pct"]
    assert peaks[4] == pytest.approx(150, rel=1e-3)
    assert max(peaks[:4] + peaks[5:]) == pytest.approx(100, rel=1e-3)


def test_enable_stuck_output_is_not_settled(tmp_path, capsys):
    enable_files(tmp_path, stuck=2)
    post.enable(tmp_path, VDD)
    found = figures(capsys)
    assert found["settle_fast_us"][2] == pytest.approx(23 - 2.005, rel=1e-3)
    assert found["settle_sleep_us"][2] == pytest.approx(203 - 2.005, rel=1e-3)
    assert min(found["iout_min_pct"]) == 0
    assert found["peak_fast_pct"][2] == 0


# share of the settled current at the end of an on-time of 2 us, read over its last 0.1 us
SLOW_END_PCT = 100 * (1 - (np.exp(-1.9) - np.exp(-2.0)) / 0.1)


def test_enable_duty_known_share(tmp_path, capsys):
    enable_files(tmp_path)
    post.enable(tmp_path, VDD)
    assert figures(capsys)["duty_end_pct"] == pytest.approx([100] * 5, rel=1e-3)

    # one output with a time constant of 1 us in the third on-time
    taus = [[0.1e-6] * 6 for _ in range(5)]
    taus[2][3] = 1e-6
    duty_file(tmp_path, taus)
    post.enable(tmp_path, VDD)
    shares = figures(capsys)["duty_end_pct"]
    assert shares[2] == pytest.approx(SLOW_END_PCT, rel=2e-3)
    assert shares[:2] + shares[3:] == pytest.approx([100] * 4, rel=1e-3)


@pytest.mark.parametrize("first, second", [(0, 5), (5, 0)])
def test_enable_duty_takes_the_lowest_output_in_either_order(tmp_path, capsys, first, second):
    enable_files(tmp_path)
    taus = [[0.1e-6] * 6 for _ in range(5)]
    taus[0][first] = 1e-6
    taus[4][second] = 0.5e-6
    duty_file(tmp_path, taus)
    post.enable(tmp_path, VDD)
    shares = figures(capsys)["duty_end_pct"]
    assert shares[0] == pytest.approx(SLOW_END_PCT, rel=2e-3)
    assert shares[4] == pytest.approx(100 * (1 - (np.exp(-3.8) - np.exp(-4.0)) / 0.2), rel=2e-3)


def test_enable_duty_against_a_stuck_step_uses_the_nominal_current(tmp_path, capsys):
    enable_files(tmp_path, stuck=1)
    post.enable(tmp_path, VDD)
    assert figures(capsys)["duty_end_pct"] == pytest.approx([100] * 5, rel=1e-3)


def test_enable_duty_with_a_missing_on_time_fails(tmp_path):
    enable_files(tmp_path)
    duty_file(tmp_path, [[0.1e-6] * 6] * 4, pulses=4)
    with pytest.raises(MeasureError, match="4 on-times"):
        post.enable(tmp_path, VDD)


def test_enable_without_the_duty_run_fails(tmp_path):
    enable_files(tmp_path)
    (tmp_path / "enable_duty.txt").unlink()
    with pytest.raises(MeasureError, match="enable_duty"):
        post.enable(tmp_path, VDD)


def test_enable_short_window_fails(tmp_path):
    enable_files(tmp_path)
    t = np.linspace(0, 100e-6, 1001)
    en = np.clip((t - 2e-6) / 10e-9, 0, 1) * VDD
    write_table(tmp_path / "enable_sleep.txt", t, [en] + [settling_output(t, 2e-6, 0.5e-6, 0.3e-6)] * 6)
    with pytest.raises(MeasureError, match="shorter"):
        post.enable(tmp_path, VDD)


# supply

def supply_file(folder, running, leakage=0.0):
    t = np.linspace(0, 26e-6, 2601)
    on = t > 6e-6
    outputs = [np.where(on, level, leakage) for level in running]
    vipin = np.where(on, 20e-6 + outputs[4] + outputs[5], 2e-9)
    write_table(folder / "supply.txt", t, [vipin] + outputs)


def test_supply_overhead_excludes_delivered_sources(tmp_path, capsys):
    supply_file(tmp_path, [5e-6, 5e-6, 5e-6, 5e-6, 4e-6, 6e-6])
    post.supply(tmp_path, VDD)
    found = figures(capsys)
    assert found["overhead_ua"] == pytest.approx([20.0], rel=1e-6)
    assert found["idd_off_na"] == pytest.approx([2.0], rel=1e-6)


def test_supply_prints_each_powered_down_output(tmp_path, capsys):
    supply_file(tmp_path, [5e-6] * 6, leakage=0.3e-9)
    post.supply(tmp_path, VDD)
    assert figures(capsys)["iout_off_na"] == pytest.approx([0.3] * 6, rel=1e-6)


def test_supply_refuses_overhead_with_a_dead_output(tmp_path):
    supply_file(tmp_path, [5e-6, 5e-6, 1e-6, 5e-6, 5e-6, 5e-6])
    with pytest.raises(MeasureError, match="below half"):
        post.supply(tmp_path, VDD)


def test_residual_reads_the_running_window(tmp_path, capsys):
    t = np.linspace(0, 26e-6, 2601)
    write_table(tmp_path / "residual.txt", t, [np.where(t < 20e-6, 3e-6, 1.5e-12)])
    post.residual(tmp_path, VDD)
    assert figures(capsys)["startup_residual_na"] == pytest.approx([1.5e-3], rel=1e-6)


def test_residual_fails_without_its_file(tmp_path):
    with pytest.raises(MeasureError, match="cannot read"):
        post.residual(tmp_path, VDD)


# ripple

def rippled(t, level, amplitude, frequency):
    return level + amplitude * np.sin(2 * np.pi * frequency * t)


def ripple_files(folder, amplitudes=None, drifts=(), stop=44e-6):
    """The three ripple files with ripple amplitudes in A for each window label and output.

    The modes file follows the deck: RANGE low from 14.1 to 24.1 us, OESNK0 and OESRC0 low
    from 24.1 to 34.1 us, 1 MHz before and 3 MHz after. Each of drifts adds a slope in A/s to
    one output in one mode, as (label, index, slope).
    """
    amplitudes = amplitudes or {}

    def amplitude(label, index):
        return amplitudes.get(label, [1e-9 * (index + 1)] * 6)[index]

    for name, label, end, frequency in (("ripple.txt", "100k", 42e-6, 100e3), ("ripple_10k.txt", "10k", 222e-6, 10e3)):
        t = np.linspace(0, end, 11001)
        write_table(folder / name, t, [rippled(t, 5e-6, amplitude(label, index), frequency) for index in range(6)])

    t = np.linspace(0, stop, int(round(stop / 2e-9)) + 1)
    sleep = (t >= 14.1e-6) & (t < 24.1e-6)
    off = (t >= 24.1e-6) & (t < 34.1e-6)
    windows = [("1m", t < 14.1e-6), ("sleep", sleep), ("off", off), ("3m", t >= 34.1e-6)]
    outputs = []
    for index in range(6):
        level = np.where(sleep, 0.5e-6, 5e-6)
        if index in (0, 4):
            level = np.where(off, 1e-12, level)
        current = level.copy()
        for label, inside in windows:
            frequency = 3e6 if label == "3m" else 1e6
            current[inside] = rippled(t, level, amplitude(label, index), frequency)[inside]
        for label, drifting, slope in drifts:
            if drifting == index:
                inside = dict(windows)[label]
                current[inside] += slope * (t[inside] - t[inside][0])
        outputs.append(-current if index >= 4 else current)
    vdd = np.full_like(t, VDD)
    pins = [np.where(sleep, 0.0, vdd), np.where(off, 0.0, vdd), np.where(off, 0.0, vdd)]
    write_table(folder / "ripple_modes.txt", t, pins + outputs)


def test_ripple_known_amplitude_in_each_window(tmp_path, capsys):
    ripple_files(tmp_path, {"100k": [10e-9] * 6, "10k": [2.5e-9] * 6, "1m": [30e-9] * 4 + [15e-9, 10e-9],
                            "sleep": [20e-9, 21e-9, 22e-9, 23e-9, 12e-9, 9e-9], "off": [0, 40e-9, 39e-9, 38e-9, 0, 16e-9],
                            "3m": [80e-9] * 4 + [35e-9, 25e-9]})
    post.ripple(tmp_path, VDD)
    found = figures(capsys)
    assert found["ripple_pct"] == pytest.approx([0.4] * 6, rel=1e-3)
    assert found["ripple_10k_pct"] == pytest.approx([0.1] * 6, rel=1e-3)
    assert found["ripple_1m_pct"] == pytest.approx([1.2] * 4 + [0.6, 0.4], rel=1e-3)
    assert found["ripple_sleep_na"] == pytest.approx([40, 42, 44, 46, 24, 18], rel=1e-3)
    assert found["ripple_off_na"] == pytest.approx([80, 78, 76, 32], rel=1e-3)
    assert found["ripple_3m_pct"] == pytest.approx([3.2] * 4 + [1.4, 1.0], rel=1e-3)
    for label in ("100k", "10k", "1m", "sleep", "off", "3m"):
        assert found[f"drift_{label}_pct"] == pytest.approx([0], abs=0.01)


@pytest.mark.parametrize("first, second", [(1, 5), (5, 1)])
def test_ripple_reports_the_largest_drift(tmp_path, capsys, first, second):
    # halves of 2 us, so a slope of 2.5 uA/s moves the average by 5 pA, against 0.206 nA peak to
    # peak, the sine's 0.2 nA and part of the ramp's 10 pA
    amplitudes = {"sleep": [0.1e-9] * 6}
    ripple_files(tmp_path, amplitudes, drifts=[("sleep", first, 2.5e-6), ("sleep", second, 1e-6)])
    post.ripple(tmp_path, VDD)
    found = figures(capsys)
    assert found["ripple_sleep_na"][first] == pytest.approx(0.206, rel=0.01)
    assert found["drift_sleep_pct"] == pytest.approx([100 * 0.005 / 0.206], rel=0.01)


def test_ripple_fails_on_an_unsettled_window(tmp_path):
    ripple_files(tmp_path, drifts=[("3m", 2, 1e-3)])
    with pytest.raises(MeasureError, match="i\\(vsnk2\\) has not settled in the ripple_3m_pct window"):
        post.ripple(tmp_path, VDD)


def test_ripple_fails_on_a_flat_output(tmp_path):
    ripple_files(tmp_path, {"100k": [10e-9, 10e-9, 0, 10e-9, 10e-9, 10e-9]})
    with pytest.raises(MeasureError, match="i\\(vsnk2\\) does not move at all in the ripple_pct window"):
        post.ripple(tmp_path, VDD)


def test_ripple_fails_on_a_missing_file(tmp_path):
    ripple_files(tmp_path)
    (tmp_path / "ripple_modes.txt").unlink()
    with pytest.raises(MeasureError, match="cannot read"):
        post.ripple(tmp_path, VDD)


def test_ripple_fails_on_a_short_run(tmp_path):
    ripple_files(tmp_path, stop=43.9e-6)
    with pytest.raises(MeasureError, match="not inside the trace"):
        post.ripple(tmp_path, VDD)


def test_ripple_fails_on_a_garbled_file(tmp_path):
    ripple_files(tmp_path)
    path = tmp_path / "ripple_10k.txt"
    lines = path.read_text().split("\n")
    lines[100] = lines[100].replace("e-06", "e-0x", 1)
    path.write_text("\n".join(lines))
    with pytest.raises(MeasureError, match="ripple_10k.txt:101: value is not a number"):
        post.ripple(tmp_path, VDD)


def test_ripple_fails_where_a_pin_is_not_in_its_mode(tmp_path):
    ripple_files(tmp_path)
    path = tmp_path / "ripple_modes.txt"
    table = np.loadtxt(path)
    table[:, 1] = VDD
    np.savetxt(path, table)
    with pytest.raises(MeasureError, match="RANGE is not low all through the ripple_sleep_na window"):
        post.ripple(tmp_path, VDD)


def test_ripple_fails_on_a_dead_output(tmp_path):
    ripple_files(tmp_path)
    path = tmp_path / "ripple_modes.txt"
    table = np.loadtxt(path)
    table[:, 17] *= 1e-3
    np.savetxt(path, table)
    with pytest.raises(MeasureError, match="i\\(vsrc1\\) carries .* below half its nominal current"):
        post.ripple(tmp_path, VDD)


# match

def match_file(folder, crossed=False, follower=5, leader=4):
    t = np.linspace(0, 55e-6, 5501)
    outputs = []
    for index in range(6):
        fast, sleep = 5e-6 * (1 + 0.01 * index), 0.5e-6
        level = np.where(t < 31e-6, fast, sleep)
        for begin in (10e-6, 37e-6):
            controlled = leader if crossed and index == follower else index
            off = (t >= begin + controlled * 3e-6) & (t < begin + (controlled + 1) * 3e-6)
            level = np.where(off, 1e-12, level)
        outputs.append(np.where(t < 1e-6, 0.0, level))
    write_table(folder / "match.txt", t, outputs)


def test_match_known_ratios_and_pairs(tmp_path, capsys):
    match_file(tmp_path)
    post.match(tmp_path, VDD)
    found = figures(capsys)
    assert found["ratio"] == pytest.approx([10 * (1 + 0.01 * index) for index in range(6)], rel=1e-6)
    assert found["pair_fast_sink_pct"] == pytest.approx([-1 / 1.005], rel=1e-6)
    assert found["pair_sleep_sink_pct"] == pytest.approx([0], abs=1e-9)
    assert max(found["iout_disabled_na"]) == pytest.approx(1e-3, rel=1e-6)
    assert max(found["enabled_shift_pct"]) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("follower, leader, disabled", [(5, 4, 5250), (0, 1, 5000)])
def test_match_catches_an_output_that_follows_another_enable(tmp_path, capsys, follower, leader, disabled):
    match_file(tmp_path, crossed=True, follower=follower, leader=leader)
    post.match(tmp_path, VDD)
    found = figures(capsys)
    assert max(found["iout_disabled_na"]) == pytest.approx(disabled, rel=1e-6)
    assert found["enabled_shift_pct"][leader] == pytest.approx(100, rel=1e-6)
    assert found["enabled_shift_pct"][follower] == pytest.approx(0, abs=1e-9)


# switch

def switch_file(folder, overshoot):
    t = np.linspace(0, 70e-6, 70001)
    outputs = []
    for index in range(6):
        level = np.where((t >= 10e-6) & (t < 20e-6), 0.5e-6, 5e-6)
        level = level + np.where((t >= 20e-6) & (t < 20.1e-6), overshoot[index], 0.0)
        outputs.append(np.where(t < 1e-6, 0.0, level))
    write_table(folder / "switch.txt", t, outputs)


def test_switch_range_peak_of_each_output(tmp_path, capsys):
    overshoot = [3.2e-6, 0.0, 1e-6, 0.0, 6.4e-6, 0.0]
    switch_file(tmp_path, overshoot)
    post.switch(tmp_path, VDD)
    found = figures(capsys)
    assert found["range_peak_pct"] == pytest.approx([100 + 100 * step / 5e-6 for step in overshoot], rel=1e-3)
    assert found["range_settle_us"][6:] == pytest.approx([0.1, 0, 0.1, 0, 0.1, 0], abs=2e-3)

    # each overshoot lasts 0.1 us, and the rise from 0.5 to 5 uA over the first 1 ns sample costs 2.25 fC
    expected = [step * 0.1e-6 * 1e15 - 2.25 for step in overshoot]
    assert found["range_charge_fc"] == pytest.approx(expected, abs=0.05)


def test_switch_range_charge_of_a_dip_is_negative(tmp_path, capsys):
    switch_file(tmp_path, [-2.5e-6, 0.0, 0.0, 0.0, 0.0, 2.5e-6])
    post.switch(tmp_path, VDD)
    charge = figures(capsys)["range_charge_fc"]
    assert charge[0] == pytest.approx(-250 - 2.25, abs=0.05)
    assert charge[5] == pytest.approx(250 - 2.25, abs=0.05)


# line

def line_files(folder, settled=5e-6):
    t = np.linspace(0, 16e-6, 1601)
    write_table(folder / "line_tran.txt", t, [np.full_like(t, settled)] * 6)
    sweep = np.arange(2.7, 3.6001, 0.05)
    slopes = [0.002, -0.002, 0.001, 0.001, 0.0, 0.003]
    write_table(folder / "line_dc.txt", sweep, [5e-6 * (1 + slope * (sweep - 3.3)) for slope in slopes])
    return slopes


def test_line_known_slopes(tmp_path, capsys):
    slopes = line_files(tmp_path)
    post.line(tmp_path, VDD)
    found = figures(capsys)
    assert found["sens_pct_per_v"] == pytest.approx([abs(slope) * 100 for slope in slopes], rel=1e-6)


def test_line_refuses_a_sweep_at_another_operating_point(tmp_path):
    line_files(tmp_path, settled=0.1e-6)
    with pytest.raises(MeasureError, match="transient"):
        post.line(tmp_path, VDD)


# compliance

def compliance_files(folder, shifts=None, settled=None):
    """Sweeps whose band ends lie at known pin voltages from each load's rail, both ranges;
    a sink holds to VDD and a source to VSS unless a shift moves that end inside the rails."""
    shifts = shifts or {}
    for mode, nominal in (("fast", 5.2e-6), ("sleep", 0.52e-6)):
        t = np.linspace(0, 16e-6, 801)
        write_table(folder / f"compliance_{mode}_tran.txt", t,
                    [np.full_like(t, nominal if settled is None else settled)] * 6)
        for output in post.OUTPUTS:
            sink = output.startswith("snk")
            sweep = np.round(np.arange(-VDD, 1.5001, 0.02) if sink else np.arange(-1.5, VDD + 0.0001, 0.02), 10)
            load = VDD - 1.15 if sink else 1.1
            pin = load + sweep
            rail = VDD if sink else 0.0
            low, high = np.array([-2.3, 0.5]) if sink else np.array([-0.5, 2.9])
            low, high = np.array([low, high]) + shifts.get((mode, output), (0.0, 0.0))

            # flat, falling 50 %/V past the low end and rising 10 %/V past the high end
            from_rail = pin - rail
            current = nominal * (1 - 0.5 * np.clip(low - from_rail, 0, None) + 0.1 * np.clip(from_rail - high, 0, None))
            write_table(folder / f"compliance_{mode}_{output}.txt", sweep, [pin, np.full_like(sweep, VDD), current])


def test_compliance_known_ends(tmp_path, capsys):
    compliance_files(tmp_path)
    post.compliance(tmp_path, VDD)
    found = figures(capsys)

    # a sink holds to VDD and a source to VSS, so those ends are the rails themselves
    sinks, sources = [-2.3 - 0.02, 0.0], [0.0, 2.9 + 0.1]
    for index in range(2):
        block = slice(6 * index, 6 * index + 6)
        assert found["compliance_low_v"][block] == pytest.approx([sinks[0]] * 4 + [sources[0]] * 2, abs=1e-6)
        assert found["compliance_high_v"][block] == pytest.approx([sinks[1]] * 4 + [sources[1]] * 2, abs=1e-6)
    assert found["pin_nominal_v"] == pytest.approx([-1.15] * 4 + [1.1] * 2 + [-1.15] * 4 + [1.1] * 2, abs=1e-9)
    assert found["iout_nominal_ua"] == pytest.approx([5.2] * 6 + [0.52] * 6, rel=1e-9)


def test_compliance_keeps_each_output_and_range_apart(tmp_path, capsys):
    compliance_files(tmp_path, shifts={("fast", "snk2"): (0.3, -0.8), ("sleep", "src1"): (0.8, -0.4)})
    post.compliance(tmp_path, VDD)
    found = figures(capsys)
    assert found["compliance_low_v"][2] == pytest.approx(-2.32 + 0.3, abs=1e-6)
    assert found["compliance_high_v"][2] == pytest.approx(-0.3 + 0.1, abs=1e-6)
    assert found["compliance_high_v"][11] == pytest.approx(3.0 - 0.4, abs=1e-6)
    assert found["compliance_low_v"][11] == pytest.approx(0.3 - 0.02, abs=1e-6)
    assert found["compliance_low_v"][:2] + found["compliance_low_v"][3:4] == pytest.approx([-2.32] * 3, abs=1e-6)
    assert found["compliance_high_v"][:2] == pytest.approx([0.0] * 2, abs=1e-9)


def test_compliance_refuses_a_sweep_at_another_operating_point(tmp_path):
    compliance_files(tmp_path, settled=0.1e-6)
    with pytest.raises(MeasureError, match="transient"):
        post.compliance(tmp_path, VDD)


def test_compliance_stops_at_the_rail_though_the_band_holds_beyond_it(tmp_path, capsys):
    # a sleep source whose current holds 5 V past VDD still ends at VDD, where its pin stops
    compliance_files(tmp_path, shifts={("sleep", "src0"): (0.0, 5.0)})
    post.compliance(tmp_path, VDD)
    found = figures(capsys)
    assert found["compliance_high_v"][10] == pytest.approx(VDD, abs=1e-9)


def test_compliance_refuses_a_pin_that_falls_as_the_source_rises(tmp_path):
    compliance_files(tmp_path)
    path = tmp_path / "compliance_fast_snk1.txt"
    table = np.loadtxt(path)
    table[:, 1] = 2 * (VDD - 1.15) - table[:, 1]
    np.savetxt(path, table, fmt="%.10e")
    with pytest.raises(MeasureError, match="snk1, fast: the pin does not rise"):
        post.compliance(tmp_path, VDD)


def test_compliance_refuses_a_missing_or_garbled_file(tmp_path):
    compliance_files(tmp_path)
    (tmp_path / "compliance_sleep_snk3.txt").unlink()
    with pytest.raises(MeasureError, match="compliance_sleep_snk3.txt"):
        post.compliance(tmp_path, VDD)
    compliance_files(tmp_path)
    path = tmp_path / "compliance_fast_src1.txt"
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    with pytest.raises(MeasureError, match="not a number"):
        post.compliance(tmp_path, VDD)


# command line

def test_main_fails_on_missing_files(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert post.main(["post", "enable"]) == 1


def test_main_fails_without_a_corner(tmp_path, monkeypatch):
    enable_files(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert post.main(["post", "enable"]) == 1


def test_main_rejects_an_unknown_bench():
    assert post.main(["post", "nobench"]) == 2
