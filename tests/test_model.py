import json
import math

import numpy as np
import pytest

from pohsib import model
from pohsib.model import OUTPUTS, SINKS, SOURCES, Model, ModelError

VDD = np.arange(2.7, 3.6001, 0.05)

# the parameters that the synthetic block runs below are made from
I_U = {k: (0.505e-6 if k in SINKS else 0.503e-6) for k in OUTPUTS}
TC1, TC2 = -1.2e-3, -3.3e-6
S_CORE, S_MP3 = -1.0e-3, 1.8e-3
S_DRAIN = {k: (0.8e-3 if k in SINKS else 0.9e-3) for k in OUTPUTS}


def known():
    return Model(dict(I_U), TC1, TC2, S_CORE, S_MP3, dict(S_DRAIN))


def block_runs(truth):
    """Core and unit runs that a circuit obeying truth exactly would give."""
    temps = [-40.0, 27.0, 85.0]
    core_currents = {temp: {k: 10 * truth.unit_current(k, temp) for k in OUTPUTS} for temp in temps}
    core_slope = {k: S_CORE + (S_MP3 if k in SINKS else 0.0) for k in OUTPUTS}
    core_swept = {k: 10 * I_U[k] * (1 + core_slope[k] * (VDD - 3.3)) for k in OUTPUTS}
    unit_swept = {k: truth.current(k, VDD, 27.0, "sleep") for k in OUTPUTS}
    return dict(core_temps=temps, core_currents=core_currents, core_vdd=VDD, core_swept=core_swept,
                unit_vdd=VDD, unit_swept=unit_swept)


# known answers

def test_current_at_reference_is_units_times_unit_current():
    fitted = known()
    assert fitted.current("snk0", 3.3, 27.0, "fast") == pytest.approx(5.05e-6, rel=1e-12)
    assert fitted.current("src1", 3.3, 27.0, "sleep") == pytest.approx(0.503e-6, rel=1e-12)


def test_current_follows_every_term():
    fitted = known()
    dv, dt = 0.3, 58.0
    expected = 10 * 0.505e-6 * (1 + TC1 * dt + TC2 * dt ** 2) * (1 + S_CORE * dv) * (1 + (S_DRAIN["snk2"] + S_MP3) * dv)
    assert fitted.current("snk2", 3.6, 85.0, "fast") == pytest.approx(expected, rel=1e-12)


def test_mp3_slope_belongs_to_sinks_only():
    fitted = known()
    assert fitted.s_k("snk0") == pytest.approx(0.8e-3 + 1.8e-3)
    assert fitted.s_k("src0") == pytest.approx(0.9e-3)


def test_fit_recovers_the_parameters():
    fitted = model.fit(**block_runs(known()))
    assert fitted.tc1 == pytest.approx(TC1, rel=1e-6)
    assert fitted.tc2 == pytest.approx(TC2, rel=1e-6)
    assert fitted.s_core == pytest.approx(S_CORE, rel=1e-9)
    assert fitted.s_mp3 == pytest.approx(S_MP3, rel=1e-9)
    for k in OUTPUTS:
        assert fitted.i_u[k] == pytest.approx(I_U[k], rel=1e-12)
        # the product of the two supply factors leaves a small second-order term
        assert fitted.s_drain[k] == pytest.approx(S_DRAIN[k], abs=2e-6)


def test_fit_sees_a_swapped_slope_sign():
    runs = block_runs(known())
    runs["core_swept"] = {k: 10 * I_U[k] * (1 - (S_CORE + (S_MP3 if k in SINKS else 0)) * (VDD - 3.3))
                          for k in OUTPUTS}
    fitted = model.fit(**runs)
    assert fitted.s_core == pytest.approx(-S_CORE, rel=1e-9)


def test_line_slope_known_answer():
    current = 5e-6 * (1 + 0.002 * (VDD - 3.3))
    assert model.line_slope(VDD, current) == pytest.approx(0.002, rel=1e-9)
    assert model.line_slope(VDD[::-1], current[::-1]) == pytest.approx(0.002, rel=1e-9)
    assert model.line_slope(VDD, 2 * current) == pytest.approx(0.002, rel=1e-9)
    assert model.line_slope(VDD, 5e-6 * (1 - 0.002 * (VDD - 3.3))) == pytest.approx(-0.002, rel=1e-9)


def test_model_line_slope_is_the_sum_of_its_slopes():
    assert known().line_slope("src0") == pytest.approx(S_CORE + 0.9e-3, abs=1e-6)
    assert known().line_slope("snk0") == pytest.approx(S_CORE + S_MP3 + 0.8e-3, abs=1e-6)


def test_temperature_terms_known_answer():
    temps = np.array([-40.0, 0.0, 27.0, 85.0])
    relative = 1 + TC1 * (temps - 27) + TC2 * (temps - 27) ** 2
    assert model.temperature_terms(temps, relative) == pytest.approx((TC1, TC2), rel=1e-9)
    assert model.temperature_terms(temps[::-1], relative[::-1]) == pytest.approx((TC1, TC2), rel=1e-9)


# worst picks in both orders

def test_error_pct_takes_the_worst_in_either_order():
    simulated = np.array([1.0, 1.0, 1.0])
    predicted = np.array([1.001, 0.97, 1.01])
    assert model.error_pct(predicted, simulated) == pytest.approx(3.0)
    assert model.error_pct(predicted[::-1], simulated[::-1]) == pytest.approx(3.0)


def test_error_pct_is_relative_to_the_simulation():
    assert model.error_pct([5.1e-6], [5.0e-6]) == pytest.approx(2.0)
    assert model.error_pct([0.49e-6], [0.5e-6]) == pytest.approx(2.0)


# record

def test_record_round_trip(tmp_path):
    path = tmp_path / "model.json"
    known().save(path, corner="tt", temp=27.0)
    loaded, context = Model.load(path)
    assert loaded == known()
    assert context == {"corner": "tt", "temp": 27.0}


# missing and garbled inputs

def test_fit_without_an_output_fails():
    runs = block_runs(known())
    del runs["unit_swept"]["src1"]
    with pytest.raises(ModelError, match="src1"):
        model.fit(**runs)


def test_fit_without_the_reference_temperature_fails():
    runs = block_runs(known())
    runs["core_temps"] = [-40.0, 85.0, 100.0]
    with pytest.raises(ModelError, match="27"):
        model.fit(**runs)


def test_fit_with_two_temperatures_fails():
    with pytest.raises(ModelError, match="3 or more"):
        model.temperature_terms([27.0, 85.0, 85.0], [1.0, 0.93, 0.93])


def test_nan_in_a_sweep_fails():
    current = 5e-6 * np.ones_like(VDD)
    current[4] = math.nan
    with pytest.raises(ModelError, match="nan"):
        model.line_slope(VDD, current)


def test_sweep_that_misses_the_range_fails():
    with pytest.raises(ModelError, match="outside"):
        model.line_slope(VDD[VDD < 3.4], 5e-6 * np.ones(int(np.sum(VDD < 3.4))))


def test_sweep_that_is_not_monotonic_fails():
    vdd = VDD.copy()
    vdd[[3, 4]] = vdd[[4, 3]]
    with pytest.raises(ModelError, match="monotonic"):
        model.line_slope(vdd, 5e-6 * np.ones_like(vdd))


def test_sweep_and_current_of_different_length_fail():
    with pytest.raises(ModelError, match="points"):
        model.line_slope(VDD, 5e-6 * np.ones(VDD.size - 1))


def test_model_without_a_slope_fails():
    drains = dict(S_DRAIN)
    del drains["snk3"]
    with pytest.raises(ModelError, match="s_drain"):
        Model(dict(I_U), TC1, TC2, S_CORE, S_MP3, drains)


def test_model_with_a_negative_unit_current_fails():
    currents = dict(I_U, src0=-0.5e-6)
    with pytest.raises(ModelError, match="positive"):
        Model(currents, TC1, TC2, S_CORE, S_MP3, dict(S_DRAIN))


def test_unknown_range_fails():
    with pytest.raises(ModelError, match="range"):
        known().current("snk0", 3.3, 27.0, "turbo")


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "model.json"
    path.write_text("{\"model\": {\"i_u\": ")
    with pytest.raises(ModelError, match="not a model record"):
        Model.load(path)


def test_record_with_a_missing_parameter_fails(tmp_path):
    path = tmp_path / "model.json"
    record = json.loads(json.dumps({"model": {"i_u": I_U, "tc1": TC1, "tc2": TC2, "s_core": S_CORE,
                                              "s_drain": S_DRAIN}}))
    path.write_text(json.dumps(record))
    with pytest.raises(ModelError, match="not a model record"):
        Model.load(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        Model.load(tmp_path / "absent.json")


def test_zero_simulated_current_fails():
    with pytest.raises(ModelError, match="zero"):
        model.error_pct([1e-6], [0.0])
