import json
from pathlib import Path

import numpy as np
import pytest

from pohsib import records
from pohsib.measure import MeasureError
from pohsib.model import OUTPUTS, SINKS, SOURCES, Model, ModelError
from pohsib.records import RecordError

T = np.linspace(0, 20e-6, 2001)
CASES = Path(__file__).parent / "cases" / "records"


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


# trimmed current

def write_trims(folder, **changes):
    """The case trim record at every corner: g = 10/11 at code 16, since K and mu are zero."""
    for corner in records.CORNERS:
        record = json.loads((CASES / "trim.json").read_text())
        record["corner"] = corner
        record.update(changes)
        path = folder / "trim" / corner / "spec" / "trim" / corner
        path.mkdir(parents=True)
        (path / "trim.json").write_text(json.dumps(record))


def test_trim_records_give_the_code_and_its_factor(tmp_path):
    write_trims(tmp_path)
    trims = records.load_trims(tmp_path)
    assert list(trims) == records.CORNERS
    trim, code = trims["ss_cold"]
    assert code == 16
    assert trim.factor(code) == pytest.approx(10 / 11)


@pytest.mark.parametrize("changes, message", [
    ({"netlist": "schematic"}, "schematic netlist"),
    ({"code": 64}, "64"),
    ({"code": 2.5}, "2.5"),
    ({"code": None}, "None"),
])
def test_a_trim_record_that_does_not_fit_is_refused(tmp_path, changes, message):
    write_trims(tmp_path, **changes)
    with pytest.raises(RecordError, match=message):
        records.load_trims(tmp_path)


def test_a_trim_record_of_another_corner_is_refused(tmp_path):
    write_trims(tmp_path)
    path = tmp_path / "trim" / "ff_hot" / "spec" / "trim" / "ff_hot" / "trim.json"
    path.write_text(path.read_text().replace('"ff_hot"', '"tt"'))
    with pytest.raises(RecordError, match="'tt', not ff_hot"):
        records.load_trims(tmp_path)


def test_a_garbled_trim_record_fails(tmp_path):
    write_trims(tmp_path)
    (tmp_path / "trim" / "tt" / "spec" / "trim" / "tt" / "trim.json").write_text("{\"trim\": {")
    with pytest.raises(ModelError, match="not a trim record"):
        records.load_trims(tmp_path)


def test_trimmed_error_known_answer():
    # 0.55 uA units give 5.5 uA, which code 16 brings to 5.0 uA
    assert records.trimmed_error(flat(0.55e-6), 10 / 11, 3.3, 27.0) == ("snk0", pytest.approx(0.0, abs=1e-9))
    assert records.trimmed_error(flat(0.55e-6), 1.0, 3.3, 27.0)[1] == pytest.approx(10.0)
    assert records.trimmed_error(flat(0.55e-6), 0.9, 2.7, -40.0, SOURCES) == ("src0", pytest.approx(-1.0))


def test_worst_trimmed_takes_the_farthest_point_of_each_group():
    # -1000 ppm/K, and 1 %/V on the sinks alone: 1.067 x 1.003 at -40 C and 3.6 V
    model = Model({k: 0.5e-6 for k in OUTPUTS}, -1e-3, 0.0, 0.0, 0.0, {k: (0.01 if k in SINKS else 0.0) for k in OUTPUTS})
    assert records.worst_trimmed(model, 1.0, SINKS) == (pytest.approx(7.0201), "snk0", 3.6, -40.0)
    assert records.worst_trimmed(model, 1.0, SOURCES) == (pytest.approx(6.7), "src0", 2.7, -40.0)
    assert records.worst_trimmed(model, 1 / 1.067, SOURCES) == (pytest.approx(-11.7151, abs=1e-4), "src0", 2.7, 85.0)


def test_worst_trimmed_takes_the_farthest_output_in_either_order():
    for far in ("snk0", "snk3"):
        currents = {k: 0.5e-6 for k in OUTPUTS}
        currents[far] = 0.52e-6
        model = Model(currents, 0.0, 0.0, 0.0, 0.0, {k: 0.0 for k in OUTPUTS})
        assert records.worst_trimmed(model, 0.99, SINKS)[:2] == (pytest.approx(2.96), far)


def test_trimmed_tables_known_answer(tmp_path):
    write_trims(tmp_path)
    models = {corner: flat(0.56e-6) for corner in records.CORNERS}
    models["ff_hot"] = Model({k: 0.55e-6 for k in OUTPUTS}, -1e-3, 0.0, 0.0, 0.0,
                             {k: (0.01 if k in SINKS else 0.0) for k in OUTPUTS})
    lines = records.trimmed_tables(models, records.load_trims(tmp_path))
    assert lines[1:6] == [
        "| Corner | Code | g(code) | Worst sink (%) | Worst source (%) |", "|---|---|---|---|---|",
        "| tt | 16 | 0.90909 | +1.82 at 2.7 V, -40 C (SNK0) | +1.82 at 2.7 V, -40 C (SRC0) |",
        "| ss_cold | 16 | 0.90909 | +1.82 at 2.7 V, -40 C (SNK0) | +1.82 at 2.7 V, -40 C (SRC0) |",
        "| ff_hot | 16 | 0.90909 | +7.02 at 3.6 V, -40 C (SNK0) | +6.70 at 2.7 V, -40 C (SRC0) |",
    ]
    assert "Trimmed current error at ff_hot, code 16, % of nominal, sinks / sources" in lines
    assert "| 85 | -6.37 / -5.80 | -6.08 / -5.80 | -5.80 / -5.80 | -5.52 / -5.80 |" in lines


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


# polarity

def step_at(delay):
    # a 20 ns ramp centred on the delay, so the lost time is exactly the delay
    return 5e-6 * np.clip((T - 1e-6 - delay) / 20e-9 + 0.5, 0.0, 1.0)


def polarity_columns(sink_delays, source_delays):
    delays = dict(zip(records.SINKS, sink_delays)) | dict(zip(records.SOURCES, source_delays))
    return {f"i(v{k})": step_at(delays[k]) for k in OUTPUTS}


def test_each_polarity_keeps_its_own_lost_time():
    # sinks 1 us late, sources 0.2 us, with the latest output first and last in turn
    for sinks, sources in (([1e-6, 0.5e-6, 0.5e-6, 0.5e-6], [0.2e-6, 0.1e-6]),
                           ([0.5e-6, 0.5e-6, 0.5e-6, 1e-6], [0.1e-6, 0.2e-6])):
        columns = polarity_columns(sinks, sources)
        assert records.group_lost_time(T, columns, 1e-6, records.SINKS) == pytest.approx(1e-6, rel=0.01)
        assert records.group_lost_time(T, columns, 1e-6, records.SOURCES) == pytest.approx(0.2e-6, rel=0.02)


def test_lost_table_gives_sinks_and_sources_apart():
    columns = polarity_columns([1e-6] * 4, [0.2e-6] * 2)
    lines = records.lost_table({"tt": {"fast": (T, columns, 1e-6)}})
    assert lines[1] == "| Corner | Range | Sinks, lost time (us) | Sources, lost time (us) |"
    assert lines[3] == "| tt | fast | 1.000 | 0.200 |"


def test_worst_charge_error_stays_inside_its_group():
    columns = polarity_columns([1e-6] * 4, [0.2e-6] * 2)
    assert records.worst_charge_error(T, columns, 1e-6, 10e-6, records.SINKS) == pytest.approx(-10.0, abs=0.05)
    assert records.worst_charge_error(T, columns, 1e-6, 10e-6, records.SOURCES) == pytest.approx(-2.0, abs=0.05)
    assert records.worst_charge_error(T, columns, 1e-6, 10e-6) == pytest.approx(-10.0, abs=0.05)


def test_error_tables_hold_a_line_for_each_polarity():
    columns = polarity_columns([1e-6] * 4, [0.2e-6] * 2)
    lines = records.error_tables({"tt": {"fast": (T, columns, 1e-6)}})
    assert "| 100 us | sinks | -10.00 | -4.00 | -2.00 | -1.11 |" in lines
    assert "| 100 us | sources | -2.00 | -0.80 | -0.40 | -0.22 |" in lines
    assert "| 10 us | sources | -20.00 | -8.00 | -4.00 | not modelled |" in lines


def test_lost_curve_builds_up_to_the_lost_time():
    curve = records.lost_curve(T, step_at(1e-6), 1e-6, [0.5e-6, 1e-6, 4e-6, 30e-6])
    assert curve == pytest.approx([0.5e-6, 1e-6, 1e-6, 1e-6], rel=0.01)


def test_an_empty_group_fails():
    with pytest.raises(RecordError, match="no outputs"):
        records.group_lost_time(T, polarity_columns([1e-6] * 4, [0.2e-6] * 2), 1e-6, [])


def test_records_written_from_runs(tmp_path):
    folder = tmp_path / "records"
    for corner in records.CORNERS:
        model = folder / corner / "spec" / "model" / corner
        model.mkdir(parents=True)
        flat(0.51e-6).save(model / "model.json", corner=corner, temp=27.0, netlist="extracted")
        enable = folder / "enable" / corner / "spec" / "enable" / corner
        enable.mkdir(parents=True)
        en = 3.3 * np.clip((T - 1e-6) / 20e-9 + 0.5, 0.0, 1.0)
        for range_name, size in (("fast", 5e-6), ("sleep", 0.5e-6)):
            columns = [en] + [step_at(1e-6 if k in records.SINKS else 0.2e-6) * size / 5e-6 for k in OUTPUTS]
            np.savetxt(enable / f"enable_{range_name}.txt",
                       np.column_stack([array for column in columns for array in (T, column)]))
    write_trims(folder)
    (folder / "revision.txt").write_text("abc1234\n")
    assert records.main(["records", "--records", str(folder), "--output", str(tmp_path / "doc")]) == 0
    text = (tmp_path / "doc" / "records.md").read_text()
    assert "at revision abc1234." in text
    assert "| ss_cold | sleep | 1.000 | 0.200 |" in text
    assert "| tt | 16 | 0.90909 | -7.27 at 2.7 V, -40 C (SNK0) | -7.27 at 2.7 V, -40 C (SRC0) |" in text
    for name in ("records_current.png", "records_charge.png", "records_trim.png"):
        assert (tmp_path / "doc" / name).read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
