import math

import pytest

from pohsib.model import (CODES, DESIGN_TRIM, ModelError, Trim, bits, diode_units, fit_trim, segments_on,
                          trim_factor)

CURVE_SENSE, CURVE_MU = 0.333, 0.0688


def test_code_bits_are_twos_complement():
    assert bits(0) == [0] * 7
    assert bits(-1) == [1] * 7
    assert bits(-64) == [0] * 6 + [1]
    assert bits(63) == [1] * 6 + [0]
    assert bits(5) == [1, 0, 1, 0, 0, 0, 0]


def test_code_outside_range_fails():
    with pytest.raises(ModelError, match="outside"):
        bits(64)


def test_default_code_switches_only_the_sign_segment_on():
    assert segments_on(0) == [0] * 6 + [1]
    assert diode_units(0, DESIGN_TRIM.weights) == pytest.approx(10.0)


def test_end_codes_span_the_diode():
    weights = (1 / 16, 1 / 8, 1 / 4, 1 / 2, 1.0, 2.0, 4.0)
    assert diode_units(-64, weights) == pytest.approx(6.0)
    assert diode_units(63, weights) == pytest.approx(10 + 63 / 16)


def test_factor_is_one_at_the_default_diode():
    assert trim_factor(10.0, CURVE_SENSE, CURVE_MU) == pytest.approx(1.0, abs=1e-12)


def test_factor_solves_the_loop_equation():
    g = trim_factor(12.0, CURVE_SENSE, CURVE_MU)
    assert g * (1.2 + CURVE_SENSE) == pytest.approx(1 + CURVE_SENSE + CURVE_MU * math.log(g))


def test_without_curve_the_factor_is_the_diode_ratio():
    assert trim_factor(12.0, 0.0, 0.0) == pytest.approx(10 / 12)


def test_design_form_is_monotonic_and_within_the_step_budget():
    steps = DESIGN_TRIM.steps_pct()
    assert len(steps) == 127
    assert min(steps) > 0
    assert max(steps) < 0.75


def test_design_form_reaches_both_ends_of_the_range():
    assert DESIGN_TRIM.factor(63) <= 0.76
    assert DESIGN_TRIM.factor(-64) >= 1.32


def test_code_for_picks_the_nearest_factor():
    table = DESIGN_TRIM.table()
    code = DESIGN_TRIM.code_for(0.9)
    assert all(abs(table[code] - 0.9) <= abs(g - 0.9) for g in table.values())
    assert DESIGN_TRIM.code_for(1.0) == 0


def test_fit_recovers_a_known_trim():
    known = Trim((0.066, 0.131, 0.26, 0.52, 1.0, 2.0, 4.0), 0.31, 0.07)
    factors = {bit: known.factor(1 << bit if bit < 6 else -64) for bit in range(7)}
    fitted = fit_trim(factors)
    assert fitted.sense == pytest.approx(known.sense, rel=1e-6)
    assert fitted.curve == pytest.approx(known.curve, rel=1e-6)
    assert fitted.weights == pytest.approx(known.weights, rel=1e-6)
    assert all(fitted.factor(code) == pytest.approx(known.factor(code)) for code in CODES)


def test_fit_needs_every_bit():
    with pytest.raises(ModelError, match="seven bits"):
        fit_trim({bit: 1.0 for bit in range(6)})


def test_fit_rejects_a_bad_factor():
    factors = {bit: 0.95 for bit in range(7)}
    factors[3] = float("nan")
    with pytest.raises(ModelError, match="positive"):
        fit_trim(factors)


def test_trim_needs_seven_weights():
    with pytest.raises(ModelError, match="seven"):
        Trim((1.0,) * 6, 0.3, 0.07)


def test_record_round_trip(tmp_path):
    path = tmp_path / "trim.json"
    DESIGN_TRIM.save(path, corner="tt", code=3)
    loaded, context = Trim.load(path)
    assert loaded == DESIGN_TRIM
    assert context == {"corner": "tt", "code": 3}


def test_garbled_trim_record_fails(tmp_path):
    path = tmp_path / "trim.json"
    path.write_text('{"trim": {"weights": ')
    with pytest.raises(ModelError, match="not a trim record"):
        Trim.load(path)
