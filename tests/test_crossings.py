import shutil
from pathlib import Path

import pytest

from pohsib import crossings
from pohsib.crossings import CrossingError

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "crossings"
CONFIG = "tests/cases/crossings/config.toml"
CORNERS = ["hot_high", "cold_low"]
BENCHES = ["line", "supply", "loopgain"]

MAX_ROW = {"name": "line_fast", "max": 1.0}
MIN_ROW = {"name": "phase_margin", "min": 45.0}
RANGE_ROW = {"name": "ratio", "min": 9.7, "max": 10.3}


@pytest.fixture
def runs(tmp_path):
    """The case runs laid out as signoff sim leaves them under --out."""
    folder = tmp_path / "runs"
    for corner in CORNERS:
        (folder / corner).mkdir(parents=True)
        for bench in BENCHES:
            for suffix in (".rc", ".log"):
                shutil.copy(CASES / "runs" / corner / f"{bench}{suffix}", folder / corner / f"{bench}{suffix}")
            printed = "command.log" if bench == "loopgain" else "post.log"
            target = folder / corner / bench / "spec" / bench / corner
            target.mkdir(parents=True)
            shutil.copy(CASES / "runs" / corner / f"{bench}.{printed}", target / printed)
    shutil.copy(CASES / "runs" / "revision.txt", folder / "revision.txt")
    return folder


def printed_file(runs, corner, bench):
    name = "command.log" if bench == "loopgain" else "post.log"
    return runs / corner / bench / "spec" / bench / corner / name


def judged(runs, corners=CORNERS):
    config = crossings.load_config(CONFIG, ROOT)
    lines, failures = crossings.judge(config, runs, corners, BENCHES)
    return {(line["corner"], line["row"]): line for line in lines}, failures


def run_main(runs, corners=CORNERS, output=None):
    argv = ["--config", CONFIG, "--runs", str(runs), "--root", str(ROOT), "--corners", *corners, "--benches", *BENCHES]
    if output is not None:
        argv += ["--output", str(output)]
    return crossings.main(argv)


# worst and met

@pytest.mark.parametrize("values, row, expected", [
    ([0.2, 0.9], MAX_ROW, 0.9),
    ([0.9, 0.2], MAX_ROW, 0.9),
    ([0.5, -0.8], MAX_ROW, -0.8),
    ([-0.8, 0.5], MAX_ROW, -0.8),
    ([50.0, 47.0], MIN_ROW, 47.0),
    ([47.0, 50.0], MIN_ROW, 47.0),
    ([9.8, 10.25], RANGE_ROW, 10.25),
    ([10.25, 9.8], RANGE_ROW, 10.25),
    ([9.72, 10.2], RANGE_ROW, 9.72),
    ([10.2, 9.72], RANGE_ROW, 9.72),
])
def test_worst_picks_least_margin_in_either_order(values, row, expected):
    assert crossings.worst(values, row) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(CrossingError):
        crossings.worst([], MAX_ROW)


@pytest.mark.parametrize("value, row, expected", [
    (0.6, MAX_ROW, True),
    (1.2, MAX_ROW, False),
    (-0.6, MAX_ROW, True),
    (-1.2, MAX_ROW, False),
    (46.0, MIN_ROW, True),
    (44.0, MIN_ROW, False),
    (-46.0, MIN_ROW, False),
    (10.0, RANGE_ROW, True),
    (9.6, RANGE_ROW, False),
    (10.4, RANGE_ROW, False),
    (-10.0, RANGE_ROW, False),
])
def test_met_against_limit(value, row, expected):
    assert crossings.met(value, row) is expected


# configuration

def test_config_follows_include_and_picks_rows():
    config = crossings.load_config(CONFIG, ROOT)
    assert [corner["name"] for corner in config["corners"]] == ["tt", "hot", "hot_high", "cold_low"]
    rows = crossings.crossing_rows(config["rows"], BENCHES)
    assert [row["name"] for row in rows] == ["line_fast", "phase_margin", "ratio", "idd_off"]


def test_missing_include_fails(tmp_path):
    (tmp_path / "config.toml").write_text('include = "nothere.toml"\n')
    with pytest.raises(CrossingError):
        crossings.load_config("config.toml", tmp_path)


def test_garbled_config_fails(tmp_path):
    (tmp_path / "config.toml").write_text("[[corner]\nname = \n")
    with pytest.raises(CrossingError):
        crossings.load_config("config.toml", tmp_path)


# known answers from the case runs

def test_case_runs_give_known_worst_and_status(runs):
    lines, failures = judged(runs)
    assert failures == []
    expected = {
        ("hot_high", "line_fast"): (-0.62, 3, "met"),
        ("hot_high", "phase_margin"): (48.0, 3, "met"),
        ("hot_high", "ratio"): (9.75, 3, "met"),
        ("hot_high", "idd_off"): (12.0, 1, "met"),
        ("cold_low", "line_fast"): (-1.3, 2, "missed"),
        ("cold_low", "phase_margin"): (44.0, 2, "missed"),
        ("cold_low", "ratio"): (9.9, 1, "met"),
        ("cold_low", "idd_off"): (30.0, 1, "not held (only at hot)"),
    }
    assert set(lines) == set(expected)
    for key, (value, count, status) in expected.items():
        assert lines[key]["worst"] == pytest.approx(value, rel=1e-9), key
        assert lines[key]["values"] == count, key
        assert lines[key]["status"] == status, key


def test_main_writes_table_and_fails_on_a_miss(runs, tmp_path):
    output = tmp_path / "table.rst"
    assert run_main(runs, output=output) == 1
    text = output.read_text()
    assert "abc1234" in text
    assert "-1.3 missed" in text
    assert "12 met" in text
    assert "30 not held" in text
    assert "idd_off is held only at hot." in text
    assert "Netlists: Schematic of bias_array, bias_loop." in text


def test_main_passes_when_every_row_is_met(runs):
    assert run_main(runs, corners=["hot_high"]) == 0


# broken runs

def test_missing_printed_figures_fail(runs, tmp_path):
    printed_file(runs, "hot_high", "line").unlink()
    lines, failures = judged(runs)
    assert len(failures) == 1 and "line at hot_high" in failures[0]
    assert lines[("hot_high", "line_fast")]["status"] == "missed (bench failed)"
    output = tmp_path / "table.rst"
    assert run_main(runs, corners=["hot_high"], output=output) == 1
    assert "none missed (bench failed)" in output.read_text()
    assert "Runs that failed" in output.read_text()


def test_garbled_figure_fails(runs):
    path = printed_file(runs, "hot_high", "supply")
    path.write_text(path.read_text().replace("ratio = 9.75", "ratio = 9.7.5"))
    lines, failures = judged(runs)
    assert len(failures) == 1 and "not a number" in failures[0]
    assert lines[("hot_high", "ratio")]["status"] == "missed (bench failed)"


def test_nan_figure_fails(runs):
    path = printed_file(runs, "hot_high", "supply")
    path.write_text(path.read_text().replace("idd_off_na = 12.0", "idd_off_na = nan"))
    lines, failures = judged(runs)
    assert len(failures) == 1
    assert lines[("hot_high", "idd_off")]["status"] == "missed (bench failed)"


def test_error_line_fails(runs):
    path = printed_file(runs, "hot_high", "line")
    path.write_text(path.read_text() + "error: line: the sweep found another operating point\n")
    _, failures = judged(runs)
    assert len(failures) == 1 and "operating point" in failures[0]


def test_figure_not_printed_is_a_miss(runs):
    path = printed_file(runs, "hot_high", "loopgain")
    path.write_text("fast: RANGE high, output enables high\nunity_gain_mhz = 40.0\n")
    lines, failures = judged(runs)
    assert failures == []
    assert lines[("hot_high", "phase_margin")]["status"] == "missed (no figure)"
    assert run_main(runs, corners=["hot_high"]) == 1


def test_row_that_signoff_did_not_measure_is_a_miss(runs):
    log = runs / "hot_high" / "supply.log"
    log.write_text("supply hot_high: ratio=9.75..10.2, idd_off_na=12\n"
                   "row idd_off, not measured: idd_off_na is 12 against at most 20 nA\n")
    (runs / "hot_high" / "supply.rc").write_text("1\n")
    lines, failures = judged(runs)
    assert failures == []
    assert lines[("hot_high", "idd_off")]["status"] == "missed (not measured by signoff)"
    assert lines[("hot_high", "ratio")]["status"] == "met"


def test_disagreement_with_signoff_is_a_miss(runs):
    log = runs / "hot_high" / "loopgain.log"
    log.write_text(log.read_text().replace("row phase_margin, met", "row phase_margin, missed"))
    lines, _ = judged(runs)
    assert lines[("hot_high", "phase_margin")]["status"] == "missed (by signoff)"


@pytest.mark.parametrize("status", ["2", "1", "", "zero"])
def test_unexplained_exit_status_fails(runs, status):
    # hot_high's log holds no row miss, so exit 1 there is a failed run as well
    (runs / "hot_high" / "line.rc").write_text(status + "\n")
    _, failures = judged(runs)
    assert len(failures) == 1 and "line at hot_high" in failures[0]


def test_missing_status_fails(runs):
    (runs / "hot_high" / "supply.rc").unlink()
    _, failures = judged(runs)
    assert len(failures) == 1


def test_log_without_figures_line_fails(runs):
    (runs / "hot_high" / "loopgain.log").write_text("SIGNOFF ERROR: crossings/pohsib_crossings.toml: bad key\n")
    _, failures = judged(runs)
    assert len(failures) == 1


def test_unknown_corner_fails(runs):
    assert run_main(runs, corners=["hot_high", "nocorner"]) == 1


def test_missing_revision_fails(runs):
    (runs / "revision.txt").unlink()
    assert run_main(runs, corners=["hot_high"]) == 1
