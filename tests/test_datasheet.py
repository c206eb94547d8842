import pytest

from acarect import datasheet
from acarect.datasheet import BEGIN, END, DatasheetError

CSV_HEAD = "row,where,value,unit,netlist\n"
ROWS = [{"name": "gain", "figure": "function.current_gain", "min": 9.7, "max": 10.3, "unit": "A/A"},
        {"name": "agreement", "figure": "model.err_pct", "max": 2.0, "unit": "%"},
        {"name": "offset", "figure": "dc.offset_mv", "min": -6, "max": 6, "unit": "mV"},
        {"name": "spread", "figure": "dc.offset_mv", "min": -6, "max": 6, "unit": "mV", "samples": 20,
         "statistic": "3sigma"}]


def write_values(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text(CSV_HEAD + "".join(line + "\n" for line in lines))
    return path


def summary_lines(tmp_path, lines):
    values = datasheet.read_values(write_values(tmp_path, lines))
    for bench in ("function", "dc"):
        folder = tmp_path / bench / "tt"
        if not folder.exists():
            folder.mkdir(parents=True)
            (folder / "cells.spice").write_text("* The cells\n* core, extracted by Magic\n")
    return datasheet.summary(ROWS, values, tmp_path).splitlines()


def test_min_typ_max_over_corners_in_both_orders(tmp_path):
    lines = ["gain,tt,10.08,A/A,schematic", "gain,ss_cold,10.2,A/A,schematic", "gain,ff_hot,9.9,A/A,schematic"]
    row = summary_lines(tmp_path, lines)[2]
    assert row.startswith("| gain | A/A | 9.9 | 10.08 | 10.2 | ≥ 9.7 and ≤ 10.3 | tt, ss_cold, ff_hot |")
    row = summary_lines(tmp_path, list(reversed(lines)))[2]
    assert "| 9.9 | 10.08 | 10.2 |" in row


def test_mismatch_runs_and_views(tmp_path):
    lines = ["offset,\"tt, sample 1\",-1.5,mV,schematic", "offset,\"tt, sample 2\",2.5,mV,schematic",
             "agreement,tt,0.1,%,schematic", "agreement,ff_hot,0.3,%,schematic"]
    table = summary_lines(tmp_path, lines)
    offset = next(line for line in table if line.startswith("| offset"))
    assert "| -1.5 | -1.5 … 2.5 | 2.5 |" in offset
    assert "2 mismatch runs at tt" in offset
    assert "core extracted, the rest schematic" in offset
    agreement = next(line for line in table if line.startswith("| agreement"))
    assert "model, fitted" in agreement
    gain = next(line for line in table if line.startswith("| gain"))
    assert "not measured" in gain


def test_statistic_rows_give_their_two_bounds(tmp_path):
    lines = ["spread,\"tt, 3sigma of 20 samples\",-2.5,mV,schematic",
             "spread,\"tt, 3sigma of 20 samples\",3.5,mV,schematic"]
    spread = next(line for line in summary_lines(tmp_path, lines) if line.startswith("| spread"))
    assert spread.startswith("| spread | mV | -2.5 |  | 3.5 |")
    assert "mean less and plus 3sigma of 20 mismatch runs at tt" in spread


def test_unknown_corner_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(write_values(tmp_path, ["gain,nokit_corner,10,A/A,schematic"]))


def test_empty_values_fail(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.read_values(write_values(tmp_path, []))


def test_garbled_value_fails(tmp_path):
    with pytest.raises(ValueError):
        datasheet.read_values(write_values(tmp_path, ["gain,tt,ten,A/A,schematic"]))


def test_section_replaced_between_markers():
    text = f"head\n{BEGIN}\nold table\n{END}\ntail\n"
    assert datasheet.replace_section(text, "new\n") == f"head\n{BEGIN}\nnew\n{END}\ntail\n"


def test_missing_or_doubled_markers_fail():
    with pytest.raises(DatasheetError):
        datasheet.replace_section("no markers\n", "new\n")
    with pytest.raises(DatasheetError):
        datasheet.replace_section(f"{BEGIN}\n{END}\n{BEGIN}\n{END}\n", "new\n")
    with pytest.raises(DatasheetError):
        datasheet.replace_section(f"{END}\n{BEGIN}\n", "new\n")


def write_cells(folder, header):
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(header + ".subckt rect_core VDD VSS\n.ends\n")


def test_views_read_from_each_runs_cells(tmp_path):
    write_cells(tmp_path / "dc" / "tt", "* The cells of bench dc\n* rect_core, extracted by Magic\n")
    write_cells(tmp_path / "dc" / "ss_cold", "* The cells of bench dc\n* rect_core, extracted by Magic\n")
    write_cells(tmp_path / "dda" / "tt", "* The cells of bench dda\n")
    offset = ROWS[2]
    assert datasheet.row_view(offset, tmp_path) == "rect_core extracted, the rest schematic"
    assert datasheet.row_view({"figure": "dda.gain"}, tmp_path) == "schematic"
    assert datasheet.row_view(ROWS[1], tmp_path).startswith("model")


def test_mixed_views_are_both_named(tmp_path):
    write_cells(tmp_path / "dc" / "tt", "* rect_core, extracted by Magic\n")
    write_cells(tmp_path / "dc" / "ff_hot", "* The cells of bench dc\n")
    assert datasheet.row_view(ROWS[2], tmp_path) == "schematic / rect_core extracted, the rest schematic"


def test_a_bench_without_cells_fails(tmp_path):
    with pytest.raises(DatasheetError):
        datasheet.row_view(ROWS[2], tmp_path)
