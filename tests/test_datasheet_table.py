import pytest

from tools.datasheet_table import BEGIN, END, cell, read_values, replace_block, rows_text
from tools.figures import MeasureError


def write_values(folder, text):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    path = folder / "spec" / "values.csv"
    path.write_text(text)
    return path


def test_read_values_by_corner(tmp_path):
    path = write_values(tmp_path, "row,where,value,unit,netlist\nvce,tt iload=1e-08 vin=0.2,82.5,%,schematic\n"
                        "vce,ss_cold iload=1e-08 vin=0.2,22.8,%,schematic\n")
    assert read_values(path) == {"vce": {"tt": [82.5], "ss_cold": [22.8]}}


def test_read_values_bad_inputs(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path / "none.csv")
    path = write_values(tmp_path, "row,value\nvce,1\n")
    with pytest.raises(MeasureError):
        read_values(path)
    path = write_values(tmp_path, "row,where,value\nvce,tt,high\n")
    with pytest.raises(MeasureError):
        read_values(path)


def test_cell_worst_in_both_orders():
    assert cell([3.38, 2.47], "greatest", "") == "3.38"
    assert cell([2.47, 3.38], "greatest", "") == "3.38"
    assert cell([65.6, 6.65], "least", "%") == "6.65%"
    assert cell([6.65, 65.6], "least", "%") == "6.65%"
    assert cell([3.38, 2.47], "each", "") == "3.38, 2.47"
    assert cell([], "least", "%") == "not measured"


def test_rows_text_corners_and_printed_figure(tmp_path):
    run = tmp_path / "lift"
    folder = run / "spec" / "lift" / "tt_iload_1e-07_vin_0.2"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("t90_us = 25.6\n")
    rows = [("settle", "t90", "at most 100 us", "post:lift:iload_1e-07_vin_0.2:t90_us", " us", "lift"),
            ("rail_draw", "rail", "at most 10 nW", "greatest", " nW", "lift", ("tt",))]
    lines = rows_text({"rail_draw": {"tt": [1.7]}}, run, rows)
    assert lines[0] == "| t90 | at most 100 us | 25.6 us | not measured | not measured | lift |"
    assert lines[1] == "| rail | at most 10 nW | 1.70 nW |  |  | lift |"


def test_replace_block_needs_markers(tmp_path):
    page = tmp_path / "page.md"
    page.write_text(f"before\n{BEGIN}\nold\n{END}\nafter\n")
    replace_block(page, "new")
    assert page.read_text() == f"before\n{BEGIN}\nnew\n{END}\nafter\n"
    page.write_text("no markers\n")
    with pytest.raises(MeasureError):
        replace_block(page, "new")
