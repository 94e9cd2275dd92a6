import pytest

from pohsib.crossings import CrossingError
from pohsib.results import cell, limit_text, read_values, table

ROWS = [
    {"name": "line_fast", "max": 1.0, "unit": "%/V"},
    {"name": "ratio", "min": 9.7, "max": 10.3},
    {"name": "enable_started", "min": 50.0, "unit": "%"},
    {"name": "model_agreement", "max": 2.0, "unit": "%"},
    {"name": "noise_estimate", "unit": "nA", "stretch": True},
]


def write_values(path, records):
    path.write_text("row,where,value,unit,netlist\n" + "".join(f"{row},{where},{value},,schematic\n" for row, where, value in records))
    return path


def test_read_values_groups_by_row_and_corner(tmp_path):
    records = [("line_fast", "tt", 0.1), ("line_fast", "tt", 0.16), ("ratio", "ss_cold mismatch", 9.99),
               ("ratio_sigma_sink", '"tt, sigma/mean of 30 samples"', 0.0048)]
    found = read_values(write_values(tmp_path / "values.csv", records))
    assert found[("line_fast", "tt")] == [0.1, 0.16]
    assert found[("ratio", "ss_cold")] == [9.99]
    assert found[("ratio_sigma_sink", "tt")] == [0.0048]


def test_read_values_refuses_garbled_and_missing_files(tmp_path):
    with pytest.raises(CrossingError, match="cannot read"):
        read_values(tmp_path / "missing.csv")
    with pytest.raises(CrossingError, match="cannot read"):
        read_values(write_values(tmp_path / "bad.csv", [("line_fast", "tt", "lots")]))
    with pytest.raises(CrossingError, match="no values"):
        read_values(write_values(tmp_path / "empty.csv", []))


def test_cell_takes_the_worst_in_both_orders():
    assert cell([0.1, -0.3, 0.2], ROWS[0]) == "-0.3"
    assert cell([0.2, 0.1], ROWS[0]) == cell([0.1, 0.2], ROWS[0]) == "0.2"
    assert cell([94.0, 101.2], ROWS[2]) == cell([101.2, 94.0], ROWS[2]) == "94"
    assert cell([10.01, 9.99], ROWS[1]) == "9.99 to 10.01"
    assert cell([], ROWS[0]) == ""


def test_cell_of_a_row_without_limits_gives_its_range_in_both_orders():
    assert cell([1.46, 0.157], ROWS[4]) == cell([0.157, 1.46], ROWS[4]) == "0.157 to 1.46"
    assert cell([1.46], ROWS[4]) == "1.46"


def test_limit_text():
    assert limit_text(ROWS[0]) == "at most 1 %/V"
    assert limit_text(ROWS[1]) == "9.7 to 10.3"
    assert limit_text(ROWS[2]) == "at least 50 %"


def test_table_leaves_out_rows_without_figures():
    schematic = {("line_fast", "tt"): [0.16], ("ratio", "ff_hot"): [9.99, 10.0]}
    extracted = {("line_fast", "tt"): [0.17]}
    lines = table(ROWS, schematic, extracted).split("\n")
    assert len(lines) == 4
    assert lines[2] == "| line_fast | at most 1 %/V | 0.16 | 0.17 |  |  |  |  |"
    assert lines[3].endswith("| 9.99 to 10 |  |")
