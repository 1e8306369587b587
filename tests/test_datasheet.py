from pathlib import Path

import pytest

from bulrush import datasheet
from bulrush.measure.wrdata import MeasureError

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_worst_of_a_maximum_is_the_largest_in_either_order():
    assert datasheet.worst([1.0, 3.0], "max") == 3.0
    assert datasheet.worst([3.0, 1.0], "max") == 3.0


def test_worst_of_a_minimum_is_the_smallest_in_either_order():
    assert datasheet.worst([4.5, 3.5], "min") == 3.5
    assert datasheet.worst([3.5, 4.5], "min") == 3.5


def test_worst_of_nothing_fails():
    with pytest.raises(MeasureError):
        datasheet.worst([], "max")


def test_results_pick_the_worst_at_each_corner():
    rows = datasheet.limits(CASES / "limits.toml")
    table = datasheet.results(CASES / "values.csv", rows)
    assert table["slice"]["tt"][0] == 1
    assert table["margin_one"]["tt"][0] == 4.5
    assert table["margin_one"]["ff_hot"][0] == 3.5
    text = datasheet.results_rst(table, rows, "a test run")
    assert "at least 3.1 sigma" in text
    assert "     - model\n" in text


def test_row_without_limit_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nunknown,tt,1,,extracted\n")
    with pytest.raises(MeasureError, match="no limit"):
        datasheet.results(tmp_path / "values.csv", datasheet.limits(CASES / "limits.toml"))


def test_missing_values_fail(tmp_path):
    with pytest.raises(MeasureError, match="no values"):
        datasheet.results(tmp_path / "values.csv", {})


def test_garbled_curve_fails():
    with pytest.raises(MeasureError, match="not a number"):
        datasheet.table(CASES / "garbled.csv", ["power_dbm", "bit_error_rate"])


def test_curve_without_column_fails():
    with pytest.raises(MeasureError, match="no column"):
        datasheet.table(CASES / "garbled.csv", ["carrier_hz"])


def test_missing_run_fails(tmp_path):
    assert datasheet.main([str(tmp_path / "absent"), str(tmp_path / "out")]) == 1


def run_with_cells(folder, text):
    run = folder / "spec" / "slice" / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(text)
    return folder


def test_core_extracted_when_every_drawn_cell_is_magic_extraction(tmp_path):
    text = "".join(f"* {cell}, extracted by Magic\n.subckt {cell}\n.ends\n" for cell in datasheet.CORE)
    assert datasheet.core_extracted(run_with_cells(tmp_path, text))


def test_core_not_extracted_when_a_cell_is_its_schematic(tmp_path):
    text = "* bw_detector, extracted by Magic\n* bw_amp1, extracted by Magic\n* bw_dac\n.subckt bw_dac\n.ends\n"
    assert not datasheet.core_extracted(run_with_cells(tmp_path, text))


def test_core_source_names_the_schematic_top_with_the_drawn_core(tmp_path):
    rows = datasheet.limits(CASES / "limits.toml")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nslice,tt k_couple=0.0,0,bits,schematic\n")
    table = datasheet.results(tmp_path / "values.csv", rows)
    assert "transistors, drawn core extracted" in datasheet.results_rst(table, rows, "a run", core=True)
    assert "transistors, drawn core extracted" not in datasheet.results_rst(table, rows, "a run", core=False)


def test_core_check_without_runs_fails(tmp_path):
    with pytest.raises(MeasureError, match="cells.spice"):
        datasheet.core_extracted(tmp_path)


EXTRACTED_CORE = "".join(f"* {cell}, extracted by Magic\n.subckt {cell}\n.ends\n" for cell in datasheet.CORE)
LATCH_ALONE = "* bw_latch\n.subckt bw_latch inp inn clk dout vdd vss\n.ends\n"


def add_run(folder, bench, text):
    run = folder / "spec" / bench / "tt"
    run.mkdir(parents=True)
    (run / "cells.spice").write_text(text)


@pytest.mark.parametrize("bench, text", [("logic", "* The cells of bench logic\n"), ("latch", LATCH_ALONE)])
def test_core_check_passes_over_a_run_without_the_core(tmp_path, bench, text):
    run_with_cells(tmp_path, EXTRACTED_CORE)
    add_run(tmp_path, bench, text)
    assert datasheet.core_extracted(tmp_path)


def test_core_check_without_a_core_run_fails(tmp_path):
    add_run(tmp_path, "latch", LATCH_ALONE)
    with pytest.raises(MeasureError, match="drawn core"):
        datasheet.core_extracted(tmp_path)


def test_results_read_the_corner_of_a_statistic(tmp_path):
    rows = {"latch_offset": ("max", 100.0, False)}
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "latch_offset,\"tt, sigma of 16 samples\",59.7,uV,schematic\n"
                                         "latch_offset,\"ff_hot, sigma of 16 samples\",67.2,uV,schematic\n")
    table = datasheet.results(tmp_path / "values.csv", rows)
    assert table["latch_offset"]["tt"][0] == 59.7
    assert table["latch_offset"]["ff_hot"][0] == 67.2


def test_gate_curve_finds_the_peak_in_gigahertz():
    carrier, vgate, s11, peak = datasheet.gate_curve(CASES / "frontend_known")
    assert peak == pytest.approx(2.44)
    assert carrier[0] == pytest.approx(2.30)
    assert vgate.max() == pytest.approx(40.5)
    assert s11.min() == pytest.approx(-11.5)


@pytest.mark.parametrize("run", ["frontend_garbled", "absent"])
def test_garbled_or_missing_gate_curve_fails(run):
    with pytest.raises(MeasureError):
        datasheet.gate_curve(CASES / run)
