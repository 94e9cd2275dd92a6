import json
import shutil
import struct
from pathlib import Path

import numpy as np
import pytest

from pohsib import datasheet
from pohsib.crossings import load_config
from pohsib.datasheet import DatasheetError
from pohsib.results import read_values

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "datasheet"
FIXTURES = Path(__file__).parent / "fixtures"
CONFIG = "tests/cases/datasheet/config.toml"
CORNERS = ["tt", "ss_cold", "ff_hot"]
CELLS = "* The cells of bench {bench}\n* pohsib, extracted by Magic\n"
SCHEMATIC_CELLS = "* The cells of bench {bench}\n* pohsib\n.subckt bias_enable VDD VSS EN ENB\n"

MAX_ROW = {"name": "line_fast", "max": 1.0}
MIN_ROW = {"name": "enable_started", "min": 50.0}
RANGE_ROW = {"name": "ratio", "min": 9.7, "max": 10.3}


def config():
    return load_config(CONFIG, ROOT)


def write_table(path, scale, columns):
    np.savetxt(path, np.column_stack([array for column in columns for array in (scale, column)]), fmt="%.10e")


def run_folder(spec, bench, corner, cells=CELLS):
    folder = spec / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(cells.format(bench=bench))
    return folder


def printed(name, values):
    return "".join(f"{name} = {value}\n" for value in values)


@pytest.fixture
def results(tmp_path):
    """A results run of the case configuration, cut down to what the datasheet reads."""
    folder = tmp_path / "results"
    spec = folder / "extracted" / "spec"
    spec.mkdir(parents=True)
    (folder / "revision.txt").write_text("abc1234\n")
    shutil.copy(CASES / "values.csv", spec / "values.csv")

    for corner in CORNERS:
        shutil.copy(CASES / "enable.post.log", run_folder(spec, "enable", corner) / "post.log")
        run_folder(spec, "match", corner)

        vbat = np.array([2.7, 3.0, 3.3, 3.6])
        write_table(run_folder(spec, "line", corner) / "line_dc.txt", vbat, [5e-6 * (1 + 1e-3 * (vbat - 3.3))] * 6)

        # sinks above sources, and the schematic below the extraction at 1 and 3 MHz
        (run_folder(spec, "ripple", corner) / "post.log").write_text(
            printed("ripple_pct", [0.1, 0.12, 0.1, 0.1, 0.05, 0.04]) + printed("ripple_10k_pct", [0.01] * 6)
            + printed("ripple_1m_pct", [1.26, 1.28, 1.27, 1.26, 0.5, 0.67])
            + printed("ripple_sleep_na", [41.8, 42.8, 42.4, 42.9, 24.2, 18.4])
            + printed("ripple_off_na", [78.1, 79.4, 69.1, 32.9]) + printed("ripple_3m_pct", [3.2, 3.3, 3.1, 3.0, 1.4, 0.95])
            + printed("drift_100k_pct", [0.01]))
        (run_folder(folder / "schematic" / "spec", "ripple", corner, SCHEMATIC_CELLS) / "post.log").write_text(
            printed("ripple_pct", [0.06] * 6) + printed("ripple_10k_pct", [0.01] * 6)
            + printed("ripple_1m_pct", [0.5] * 6) + printed("ripple_3m_pct", [1.5] * 6))

        model = run_folder(spec, "model", corner)
        shutil.copy(CASES / "model.command.log", model / "command.log")
        record = json.loads((CASES / "model.json").read_text())
        record["corner"] = corner
        (model / "model.json").write_text(json.dumps(record))

    (run_folder(spec, "supply", "ff_hot") / "post.log").write_text(
        printed("idd_off_na", [0.33]) + printed("iout_off_na", [0.002, 0.002, 0.002, 0.002, -0.0138, 0.0138]))

    # EN crosses half the supply at 1.005 us, the sinks ramp from 1.21 to 2 us and the sources from 1.01 to
    # 1.21 us, so the sinks lose 0.6 us and the sources 0.105 us
    t = np.array([0.0, 1e-6, 1.01e-6, 1.21e-6, 2e-6, 12e-6])
    for corner, vdd in (("tt", 3.3), ("ss_cold", 2.7), ("ff_hot", 3.6)):
        for mode, current in (("fast", 5e-6), ("sleep", 0.5e-6)):
            en = np.array([0.0, 0.0, vdd, vdd, vdd, vdd])
            sink = current * np.array([0, 0, 0, 0, 1, 1])
            source = current * np.array([0, 0, 0, 1, 1, 1])
            write_table(spec / "enable" / corner / f"enable_{mode}.txt", t, [en] + [sink] * 4 + [source] * 2)

    for corner in ("ss_cold", "ff_hot"):
        shutil.copy(CASES / "compliance.post.log", run_folder(spec, "compliance", corner) / "post.log")

    switch = run_folder(spec, "switch", "tt")
    shutil.copy(CASES / "switch.post.log", switch / "post.log")
    t = np.linspace(0, 70e-6, 8)
    write_table(switch / "switch.txt", t, [np.full(t.size, 5e-6)] * 6)

    # two samples of six outputs, 5.0 uA in the first and 5.2 uA in the second
    for sample, current in ((1, 5.0), (2, 5.2)):
        (run_folder(spec, "match", f"tt_sample_{sample}") / "post.log").write_text(printed("iout_fast_ua", [current] * 6))

    # trim runs of the extracted core, from a sign-off run
    for corner in CORNERS + ["tt_sample_1", "tt_sample_2"]:
        trim = run_folder(spec, "trim", corner)
        for path in (FIXTURES / "trim" / corner).iterdir():
            shutil.copy(path, trim / path.name)
    return folder


@pytest.fixture
def output(tmp_path):
    folder = tmp_path / "doc"
    folder.mkdir()
    (folder / "pohsib_layout.png").write_bytes(b"")
    return folder


def generate(results, output, records=None):
    records = records or results.parent / "records"
    return datasheet.main(["--results", str(results), "--records", str(records), "--output", str(output),
                           "--config", CONFIG, "--root", str(ROOT)])


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# specification table

def test_spec_table_known_answer():
    rows, corners = config()["rows"], config()["corners"]
    lines = datasheet.spec_table(rows, corners, read_values(CASES / "values.csv")).split("\n")
    assert lines[0] == "| Row | Parameter | Limit | tt | ss_cold | ff_hot (3.6 V) \\* | Source |"
    assert lines[2:] == [
        "| line_fast | Line sensitivity, fast range | at most 1 %/V | 0.1607 | 0.1678 | 0.1535 | extracted |",
        "| ratio | Fast-to-sleep current ratio | 9.7 to 10.3 | 9.996 to 9.998 | 9.995 | 9.994 to 10 | extracted |",
        "| enable_started | Smallest final output current after an enable step | at least 50 % | 100.7 | 105.4 "
        "| 93.6 | extracted |",
        "| iout_typ | Output current, fast range | 4.5 to 5.5 uA | 5.035 to 5.052 | not held | not held | extracted |",
        "| idd_off | Powered-down supply current | at most 20 nA | not held | not held | 0.3285 | extracted |",
        "| mismatch_fast_sink | Output-to-output mismatch, fast range, two sinks | sigma at most 1 % | 0.265 "
        "| not held | not held | extracted |",
        "| model_agreement | Python model against the transistors | at most 2 % | 0.04501 | 0.0359 | 0.06616 "
        "| model |",
        "| noise_estimate (stretch) | Output noise, an estimate from .noise | none | 0.1571 to 1.46 | 1.44 "
        "| 0.1553 to 1.44 | model |",
        "| trim_error | Mean of the six outputs after trim, from 5.0 uA | at most 1 % | 0.07073 | 0.08537 | 0.03182 "
        "| extracted |",
        "| trim_error_mismatch | Mean of the six outputs after trim, every mismatch sample | every sample at most 1 % "
        "| 0.1179 | not held | not held | extracted |",
        "| oe_isolation | Largest current shift of an enabled output | at most 1 % | 0.007334 | 0.001994 | 0.01154 "
        "| extracted |",
    ]


def test_row_cell_takes_the_worst_in_both_orders():
    assert datasheet.row_cell([0.1, 0.3], MAX_ROW) == datasheet.row_cell([0.3, 0.1], MAX_ROW) == "0.3"
    assert datasheet.row_cell([0.2, -0.5], MAX_ROW) == datasheet.row_cell([-0.5, 0.2], MAX_ROW) == "-0.5"
    assert datasheet.row_cell([94.0, 101.2], MIN_ROW) == datasheet.row_cell([101.2, 94.0], MIN_ROW) == "94"
    assert datasheet.row_cell([10.01, 9.99], RANGE_ROW) == datasheet.row_cell([9.99, 10.01], RANGE_ROW) == "9.99 to 10.01"


def test_held_corners():
    corners = config()["corners"]
    assert datasheet.held_corners({"name": "a"}, corners) == CORNERS
    assert datasheet.held_corners({"name": "b", "samples": 30}, corners) == ["tt"]
    assert datasheet.held_corners({"name": "c", "corners": ["ff_hot"]}, corners) == ["ff_hot"]
    with pytest.raises(DatasheetError, match="lacks: hot"):
        datasheet.held_corners({"name": "d", "corners": ["hot"]}, corners)


def test_a_missing_figure_at_a_held_corner_fails():
    rows, corners = config()["rows"], config()["corners"]
    found = read_values(CASES / "values.csv")
    del found[("idd_off", "ff_hot")]
    with pytest.raises(DatasheetError, match="row idd_off has no figure at ff_hot"):
        datasheet.spec_table(rows, corners, found)


# printed figures

def test_read_figures_keeps_text_lines_and_refuses_garbled_ones():
    text = "temperature check at 57 C, 3.3 V\npeak_fast_pct = 100\npeak_fast_pct = 199.6\n"
    assert datasheet.read_figures("post.log", text) == {"peak_fast_pct": [100.0, 199.6]}
    for garbled in ("peak_fast_pct = 1.9.9", "peak_fast_pct = nan", "peak fast = 3", "peak_fast_pct ="):
        with pytest.raises(DatasheetError, match="post.log:2: cannot read"):
            datasheet.read_figures("post.log", f"peak_fast_pct = 100\n{garbled}\n")
    with pytest.raises(DatasheetError, match="post.log:1: error"):
        datasheet.read_figures("post.log", "error: enable: no rising crossing\n")


# whole generator

def test_generator_writes_the_datasheet_and_plots(results, output, capsys):
    assert generate(results, output) == 0
    assert capsys.readouterr().err == ""
    text = (output / "datasheet.md").read_text()
    first = text.split("\n")[0]
    assert first.startswith("`make datasheet` wrote this file with pohsib/datasheet.py from ")
    assert first.endswith("revision abc1234.")
    assert "| ratio | Fast-to-sleep current ratio | 9.7 to 10.3 | 9.996 to 9.998 |" in text

    # 12 values of 5.0 and 5.2: mean 5.1, sigma sqrt(12 x 0.01 / 11)
    assert "mean of 5.1 uA and a sigma of 0.1044 uA (2.048 %)" in text
    assert "| Powered-down output current (nA) | not run | not run | -0.0138 | supply, iout_off_na |" in text
    assert "| Peak after an enable step, fast range (%) | 199.6 | 199.6 | 199.6 | enable, peak_fast_pct |" in text
    assert "| Settling to 1 % after a fast-to-sleep range step | 1.234 us |" in text
    assert "| Excess charge of a sleep-to-fast range step, each output | 100 to 730 fC |" in text
    assert "| Lost time of an on-time, sinks, fast range (us) | 0.600 | 0.600 | 0.600 | enable, from the waveforms |" in text
    assert "| Lost time of an on-time, sources, sleep range (us) | 0.105 | 0.105 | 0.105 |" in text
    assert "| Temperature of the check (C) | 57 | 57 | 57 | model |" in text
    assert "the highest drain-source voltage of sg13_hv" in text
    for name in datasheet.PLOTS:
        assert png_size(output / name) == (640, 400)


def test_trim_section_reads_the_trim_runs(results, output):
    assert generate(results, output) == 0
    text = (output / "datasheet.md").read_text()
    assert "| 63 | 0111111 | 13.97 | 0.7599 |" in text
    assert "| -1 | 1111111 | 9.967 | 1.003 |" in text
    assert "| Code written | 0 | -4 | 4 | trim, code |" in text
    assert "| Trimmed mean from 5.0 uA (%) | 0.07073 | 0.08537 | 0.03182 | trim, mean_error_pct |" in text
    assert "| Largest step (%) | 0.7342 | 0.7355 | 0.7325 | trim, step_max_pct |" in text
    assert "| Smallest step (%) | 0.1953 | 0.1977 | 0.201 | trim, step_min_pct |" in text
    assert "The trimmed mean lies within 0.1179 % of 5.0 uA there, with the code 0 in each " in text

    # the case model at tt, code 0: 1.010548 x (1 - 67 x 1207.02e-6 - 67^2 x 3.31197e-6) x 1.000495 at -40 C, 3.6 V
    assert "| Worst of the sinks from nominal (%) | +7.78 at 3.6 V, -40 C (SNK0) |" in text
    assert "Model and trim records, from `make results` at abc1234." in text


def test_compliance_section_takes_the_narrowest_of_each_group(results, output):
    # the case log has the narrowest sink in another output at each end and range, and the
    # narrowest source in SRC1 in the fast range and in SRC0 in the sleep range
    assert generate(results, output) == 0
    text = (output / "datasheet.md").read_text()
    rows = ("| sinks | fast | {0} | -2.25 | +0.00 |\n| sinks | sleep | {0} | -2.19 | -0.05 |\n"
            "| sources | fast | {0} | +0.00 | +2.30 |\n| sources | sleep | {0} | +0.00 | +2.28 |\n")
    assert ("| Outputs | Range | Corner | Low end (V) | High end (V) |\n|---|---|---|---|---|\n"
            + rows.format("ss_cold") + rows.format("ff_hot")) in text
    assert "| tt |" not in text.split("### Output compliance")[1].split("###")[0]


def test_a_short_or_garbled_compliance_log_fails(results, output, capsys):
    log = results / "extracted" / "spec" / "compliance" / "ff_hot" / "post.log"
    text = log.read_text()
    log.write_text(text.replace("compliance_high_v = 2.33\n", ""))
    assert generate(results, output) == 1
    assert "compliance at ff_hot printed 11 values of compliance_high_v, 12 expected" in capsys.readouterr().err
    log.write_text(text.replace("compliance_low_v = -2.19", "compliance_low_v = -2.1.9"))
    assert generate(results, output) == 1
    assert "compliance/ff_hot/post.log:" in capsys.readouterr().err


def test_layout_section_shows_the_macro_and_its_pin_placement(results, output):
    assert generate(results, output) == 0
    text = (output / "datasheet.md").read_text()
    assert "![pohsib layout](pohsib_layout.png)" in text
    assert "pohsib_core_layout" not in text
    assert "\n| Pin | Side | Layer | y, um | Width, um |\n|---|---|---|---|---|\n| VDD | top | Metal5 |" in text
    assert "Extracted figures simulate the whole macro pohsib from its drawn layout" in text


def test_a_readme_without_the_pin_placement_fails(results, output, tmp_path, capsys):
    root = tmp_path / "root"
    shutil.copytree(CASES, root / "tests" / "cases" / "datasheet")
    readme = (ROOT / "README.md").read_text()
    readme = readme.replace(datasheet.PLACEMENT_HEADER, "| Pin | Edge | Layer | y, um | Width, um |")
    (root / "README.md").write_text(readme)
    assert datasheet.main(["--results", str(results), "--records", str(tmp_path / "records"), "--output", str(output),
                           "--config", CONFIG, "--root", str(root)]) == 1
    assert "has no pin placement table under Layout" in capsys.readouterr().err


def test_a_missing_layout_picture_fails(results, output, capsys):
    (output / "pohsib_layout.png").unlink()
    assert generate(results, output) == 1
    assert "pohsib_layout.png is missing" in capsys.readouterr().err
    assert not (output / "datasheet.md").exists()


def test_a_trim_record_of_the_schematic_is_refused(results, output, capsys):
    path = results / "extracted" / "spec" / "trim" / "ss_cold" / "trim.json"
    path.write_text(path.read_text().replace('"extracted"', '"schematic"'))
    assert generate(results, output) == 1
    assert "was fitted on the schematic netlist" in capsys.readouterr().err


def test_records_take_precedence_and_name_their_revision(results, output, tmp_path):
    records = tmp_path / "records"
    record = json.loads((CASES / "model.json").read_text())
    for corner in CORNERS:
        folder = records / corner / "spec" / "model" / corner
        folder.mkdir(parents=True)
        record["corner"] = corner
        record["model"]["tc1"] = -2e-3
        (folder / "model.json").write_text(json.dumps(record))
    for corner in CORNERS:
        folder = records / "trim" / corner / "spec" / "trim" / corner
        folder.mkdir(parents=True)
        trim = json.loads((FIXTURES / "trim" / corner / "trim.json").read_text())
        trim["code"] = 10
        (folder / "trim.json").write_text(json.dumps(trim))
    (records / "revision.txt").write_text("def5678\n")
    assert generate(results, output, records) == 0
    text = (output / "datasheet.md").read_text()
    assert "| tc1 | ppm/K | -2000 | -2000 | -2000 |" in text
    assert "`make records` at def5678" in text
    assert "| Code | 10 | 10 | 10 | trim record, code |" in text
    assert "| Code written | 0 | -4 | 4 | trim, code |" in text
    assert "Model and trim records, from `make records` at def5678." in text
    assert "the model and trim records of ff_hot, ss_cold and tt in " in text.split("\n")[0]
    assert text.split("\n")[0].endswith("revision abc1234 (records def5678).")


@pytest.mark.parametrize("path, message", [
    ("extracted/spec/switch/tt/post.log", "switch/tt holds no post.log or command.log"),
    ("extracted/spec/compliance/ss_cold/post.log", "compliance/ss_cold holds no post.log or command.log"),
    ("extracted/spec/values.csv", "cannot read"),
    ("revision.txt", "revision.txt"),
    ("extracted/spec/line/ss_cold/line_dc.txt", "line_dc.txt"),
    ("extracted/spec/enable/ff_hot/enable_sleep.txt", "enable_sleep.txt"),
    ("extracted/spec/match/tt_sample_2/post.log", "tt_sample_2 holds no post.log"),
    ("extracted/spec/trim/ff_hot/trim.json", "no trim.json for ff_hot"),
    ("extracted/spec/trim/tt_sample_2/command.log", "trim/tt_sample_2 holds no post.log or command.log"),
])
def test_a_missing_file_fails(results, output, capsys, path, message):
    (results / path).unlink()
    assert generate(results, output) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("error: datasheet: ") and message in error
    assert not (output / "datasheet.md").exists()


def test_a_garbled_line_fails(results, output, capsys):
    log = results / "extracted" / "spec" / "ripple" / "ff_hot" / "post.log"
    log.write_text(log.read_text().replace("ripple_sleep_na = 42.8", "ripple_sleep_na = 42.8e", 1))
    assert generate(results, output) == 1
    assert "ripple/ff_hot/post.log:20: cannot read 'ripple_sleep_na = 42.8e'" in capsys.readouterr().err


def test_a_short_count_of_values_fails(results, output, capsys):
    log = results / "extracted" / "spec" / "enable" / "ss_cold" / "post.log"
    log.write_text("\n".join(line for line in log.read_text().split("\n") if line != "peak_sleep_pct = 100"))
    assert generate(results, output) == 1
    assert "enable at ss_cold printed 2 values of peak_sleep_pct, 6 expected" in capsys.readouterr().err


@pytest.mark.parametrize("cells", ["* pohsib_core\n", "* pohsib_core, extracted by Magic\n", "* pohsib\n"])
def test_a_run_of_anything_but_the_extracted_macro_is_refused(results, output, capsys, cells):
    (results / "extracted" / "spec" / "ripple" / "tt" / "cells.spice").write_text(f"* The cells of bench ripple\n{cells}")
    assert generate(results, output) == 1
    assert "ripple/tt did not simulate the extracted macro pohsib" in capsys.readouterr().err


def test_a_garbled_values_line_fails(results, output, capsys):
    values = results / "extracted" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.160663", "0.16x"))
    assert generate(results, output) == 1
    assert "values.csv:2: cannot read" in capsys.readouterr().err


def test_an_enable_run_without_an_edge_fails(results, output, capsys):
    path = results / "extracted" / "spec" / "enable" / "ss_cold" / "enable_fast.txt"
    table = np.loadtxt(path)
    table[:, 1] = 0.0
    np.savetxt(path, table)
    assert generate(results, output) == 1
    assert "enable_fast.txt at ss_cold: no rising crossing" in capsys.readouterr().err


# ripple

def test_ripple_section_gives_sinks_and_sources_and_the_idle_runs(results, output):
    assert generate(results, output) == 0
    text = (output / "datasheet.md").read_text()
    assert "| Ripple at 100 kHz, sinks (%) | 0.12 | 0.12 | 0.12 | ripple, ripple_pct |" in text
    assert "| Ripple at 100 kHz, sources (%) | 0.05 | 0.05 | 0.05 | ripple, ripple_pct |" in text
    assert "| Ripple at 1 MHz, sources (%) | 0.67 | 0.67 | 0.67 | ripple, ripple_1m_pct |" in text
    assert "| Ripple at 3 MHz, sinks (%) | 3.3 | 3.3 | 3.3 | ripple, ripple_3m_pct |" in text
    assert "| Ripple at 1 MHz, sleep range, sinks (nA) | 42.9 | 42.9 | 42.9 | ripple, ripple_sleep_na |" in text
    assert "| Ripple at 1 MHz, sleep range, sources (nA) | 24.2 | 24.2 | 24.2 | ripple, ripple_sleep_na |" in text
    assert "| Ripple at 1 MHz, SNK0 and SRC0 off, SNK1 to SNK3 (nA) | 79.4 | 79.4 | 79.4 | ripple, ripple_off_na |" in text
    assert "| Ripple at 1 MHz, SNK0 and SRC0 off, SRC1 (nA) | 32.9 | 32.9 | 32.9 | ripple, ripple_off_na |" in text
    assert "the ripple runs of the schematic in " in text.split("\n")[0]


def test_ripple_groups_take_the_greatest_in_both_orders(results):
    inputs = datasheet.Inputs(results, results.parent / "records", ROOT)
    for values, sinks, sources in (([1.0, 4.0, 2.0, 3.0, 0.5, 0.7], 4.0, 0.7), ([4.0, 1.0, 3.0, 2.0, 0.7, 0.5], 4.0, 0.7)):
        log = results / "schematic" / "spec" / "ripple" / "tt" / "post.log"
        log.write_text("".join(printed(name, values) for _, _, name in datasheet.RIPPLE_FREQUENCIES))
        inputs.cache.clear()
        found = datasheet.ripple_groups(inputs, "tt", "schematic")
        assert found["sinks"] == {frequency: sinks for frequency, _, _ in datasheet.RIPPLE_FREQUENCIES}
        assert found["sources"] == {frequency: sources for frequency, _, _ in datasheet.RIPPLE_FREQUENCIES}


def test_the_off_run_takes_the_enabled_outputs_in_order(results):
    log = results / "extracted" / "spec" / "ripple" / "tt" / "post.log"
    log.write_text(log.read_text().replace("ripple_off_na = 79.4", "ripple_off_na = 12.0")
                   .replace("ripple_off_na = 32.9", "ripple_off_na = 90.0"))
    inputs = datasheet.Inputs(results, results.parent / "records", ROOT)
    assert datasheet.ripple_idle(inputs, "tt")["off"] == {"sinks": 78.1, "sources": 90.0}


@pytest.mark.parametrize("cells", ["* pohsib, extracted by Magic\n", "* pohsib_core\n"])
def test_a_schematic_ripple_run_of_anything_but_the_schematic_is_refused(results, output, capsys, cells):
    (results / "schematic" / "spec" / "ripple" / "ss_cold" / "cells.spice").write_text(
        f"* The cells of bench ripple\n{cells}")
    assert generate(results, output) == 1
    assert "ripple/ss_cold did not simulate the schematic of pohsib" in capsys.readouterr().err


def test_a_missing_schematic_ripple_run_fails(results, output, capsys):
    shutil.rmtree(results / "schematic" / "spec" / "ripple" / "ff_hot")
    assert generate(results, output) == 1
    assert "schematic/spec/ripple/ff_hot/cells.spice" in capsys.readouterr().err


def test_a_short_count_of_idle_values_fails(results, output, capsys):
    log = results / "extracted" / "spec" / "ripple" / "tt" / "post.log"
    log.write_text(log.read_text().replace("ripple_off_na = 32.9\n", ""))
    assert generate(results, output) == 1
    assert "ripple at tt printed 3 values of ripple_off_na, 4 expected" in capsys.readouterr().err


def test_a_short_count_of_schematic_values_fails(results, output, capsys):
    log = results / "schematic" / "spec" / "ripple" / "tt" / "post.log"
    log.write_text(log.read_text().replace("ripple_3m_pct = 1.5\n", "", 1))
    assert generate(results, output) == 1
    assert "ripple at tt, schematic, printed 5 values of ripple_3m_pct, 6 expected" in capsys.readouterr().err
