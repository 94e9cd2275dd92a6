import numpy as np
import pytest

from pohsib import records
from pohsib.measure import MeasureError
from pohsib.model import OUTPUTS, SINKS, Model, ModelError
from pohsib.records import RecordError

T = np.linspace(0, 20e-6, 2001)


def flat(level):
    return Model({k: level for k in OUTPUTS}, 0.0, 0.0, 0.0, 0.0, {k: 0.0 for k in OUTPUTS})


# current error

def test_current_error_known_answer():
    assert records.current_error(flat(0.51e-6), 3.3, 27.0, "fast")[1] == pytest.approx(2.0)
    assert records.current_error(flat(0.49e-6), 3.3, 27.0, "sleep")[1] == pytest.approx(-2.0)


def test_current_error_takes_the_farthest_output_in_either_order():
    for far in ("snk0", "src1"):
        currents = {k: 0.5e-6 for k in OUTPUTS}
        currents[far] = 0.47e-6
        currents["snk1" if far == "src1" else "src0"] = 0.52e-6
        model = Model(currents, 0.0, 0.0, 0.0, 0.0, {k: 0.0 for k in OUTPUTS})
        assert records.current_error(model, 3.3, 27.0, "fast") == (far, pytest.approx(-6.0))


def test_current_error_follows_temperature_and_supply():
    model = Model({k: 0.5e-6 for k in OUTPUTS}, -1e-3, 0.0, 0.0, 0.0, {k: (0.01 if k in SINKS else 0.0) for k in OUTPUTS})
    assert records.current_error(model, 3.3, 85.0, "fast")[1] == pytest.approx(-5.8)
    assert records.current_error(model, 3.6, 27.0, "fast") == ("snk0", pytest.approx(0.3))


# charge

def test_settled_output_has_no_charge_error():
    current = np.full_like(T, 5e-6)
    assert records.charge_error_pct(T, current, 1e-6, 10e-6) == pytest.approx(0.0, abs=1e-9)


def test_late_start_known_answer():
    # the output starts 1 us after the edge, so 10 us of on-time delivers 9 us of charge
    current = np.where(T >= 2e-6, 5e-6, 0.0)
    assert records.charge_error_pct(T, current, 1e-6, 10e-6) == pytest.approx(-10.0, abs=0.05)
    assert records.charge_error_pct(T, current, 1e-6, 100e-6) == pytest.approx(-1.0, abs=0.01)


def test_worst_charge_error_takes_the_largest_in_either_order():
    late = np.where(T >= 2e-6, 5e-6, 0.0)
    early = np.where(T >= 1.5e-6, 5e-6, 0.0)
    for first, second in ((late, early), (early, late)):
        columns = {name: early for name in records.CURRENTS}
        columns[records.CURRENTS[0]], columns[records.CURRENTS[-1]] = first, second
        assert records.worst_charge_error(T, columns, 1e-6, 10e-6) == pytest.approx(-10.0, abs=0.05)


def test_zero_on_time_fails():
    with pytest.raises(RecordError, match="positive"):
        records.charge_error_pct(T, np.full_like(T, 5e-6), 1e-6, 0.0)


def test_output_that_never_starts_fails():
    with pytest.raises(RecordError, match="zero"):
        records.charge_error_pct(T, np.zeros_like(T), 1e-6, 10e-6)


# inputs

def test_missing_runs_fail(tmp_path):
    (tmp_path / "records").mkdir()
    (tmp_path / "records" / "revision.txt").write_text("abc1234\n")
    assert records.main(["records", "--records", str(tmp_path / "records"), "--output", str(tmp_path / "doc")]) == 1
    assert not (tmp_path / "doc" / "records.md").exists()


def test_garbled_model_record_fails(tmp_path):
    folder = tmp_path / "tt" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model.json").write_text("{\"corner\": \"tt\", \"model\": [")
    with pytest.raises(ModelError, match="not a model record"):
        records.load_models(tmp_path)


def test_schematic_fit_is_refused(tmp_path):
    for corner in records.CORNERS:
        folder = tmp_path / corner / "spec" / "model" / corner
        folder.mkdir(parents=True)
        flat(0.5e-6).save(folder / "model.json", corner=corner, temp=27.0, netlist="schematic")
    with pytest.raises(RecordError, match="extracted"):
        records.load_models(tmp_path)


def test_garbled_enable_run_fails(tmp_path):
    for corner in records.CORNERS:
        folder = tmp_path / "enable" / corner / "spec" / "enable" / corner
        folder.mkdir(parents=True)
        for range_name in ("fast", "sleep"):
            (folder / f"enable_{range_name}.txt").write_text("0 0 0 1e-6\n1e-6 oops\n")
    with pytest.raises(MeasureError):
        records.load_enable(tmp_path)


def test_lost_time_known_answer():
    current = np.where(T >= 2e-6, 5e-6, 0.0)
    assert records.lost_time(T, current, 1e-6) == pytest.approx(1e-6, rel=0.01)


def test_period_text():
    assert records.period_text(50e-6) == "50 us"
    assert records.period_text(1e-3) == "1 ms"
