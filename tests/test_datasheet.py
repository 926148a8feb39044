# ==============================================================================
# test_datasheet.py : readings of the datasheet generator
# ==============================================================================
import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("datasheet", Path(__file__).resolve().parent.parent / "tools" / "datasheet.py")
datasheet = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(datasheet)


def test_values_by_row_and_where(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nt,tt,0.5,%,schematic\nt,ss_cold,1.5,%,schematic\n")
    assert datasheet.values_of(table) == {"t": [("tt", 0.5), ("ss_cold", 1.5)]}


def test_garbled_or_missing_values_fail(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nt,tt,abc,%,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values_of(table)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.values_of(tmp_path / "absent.csv")


def test_typical_is_the_value_nearest_the_limit_in_either_order():
    assert datasheet.nearest_limit({"min": 55}, [69.7, 75.9]) == 69.7
    assert datasheet.nearest_limit({"min": 55}, [75.9, 69.7]) == 69.7
    assert datasheet.nearest_limit({"max": 5}, [0.83, 0.95]) == 0.95
    assert datasheet.nearest_limit({"min": -2, "max": 2}, [0.4, -1.1]) == -1.1
    assert datasheet.nearest_limit({"min": -2, "max": 2}, [-1.1, 0.4]) == -1.1


CORNER_CURRENTS = {"tt": {"idd_meas_ua": 578.0}, "ss_cold": {"idd_meas_ua": 434.0}, "ff_hot": {"idd_meas_ua": 835.0}}


def test_logic_current_is_added_to_the_measuring_current():
    values = {"supply_current_measuring": [("tt", 578.0)], "logic_current": [("tt", 130.0)]}
    assert "708 uA" in datasheet.logic_current(values, CORNER_CURRENTS)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logic_current({"supply_current_measuring": [("tt", 578.0)]}, CORNER_CURRENTS)


def test_current_spread_names_its_corners_in_either_order():
    values = {"supply_current_measuring": [("tt", 578.0)], "logic_current": [("tt", 130.0)]}
    text = datasheet.logic_current(values, CORNER_CURRENTS)
    assert "434 uA (ss_cold)" in text and "835 uA (ff_hot)" in text and "965 uA" in text
    swapped = {"tt": {"idd_meas_ua": 578.0}, "ss_cold": {"idd_meas_ua": 835.0}, "ff_hot": {"idd_meas_ua": 434.0}}
    text = datasheet.logic_current(values, swapped)
    assert "434 uA (ff_hot)" in text and "835 uA (ss_cold)" in text
    with pytest.raises(datasheet.DatasheetError):
        datasheet.logic_current(values, {"tt": {"idd_meas_ua": 578.0}, "ss_cold": {}})


def test_bank_ratio_needs_every_corner():
    figures = {"tt": {"bank64_rep_ratio": 1.0031}, "ff_hot": {"bank64_rep_ratio": 1.0042}}
    assert datasheet.bank_ratio(figures) == "1.0031 (tt), 1.0042 (ff_hot)"
    with pytest.raises(datasheet.DatasheetError):
        datasheet.bank_ratio({"tt": {"bank64_rep_ratio": 1.0031}, "ff_hot": {}})


def test_bank_figures_of_a_missing_run_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "BANK_RUN", tmp_path)
    with pytest.raises((datasheet.DatasheetError, datasheet.measure.MeasureError)):
        datasheet.bank_figures("tt")


CROSSING = ("module x2_ss_162_70_low: count_mos=432, gamma=0.8356, rcode=53, code=72, r_rbank_ohm=662.1, "
            "rbank_err_pct=2.84, rc_err_pct=1.9, gamma_err_pct=-3.1, lambda=none")


def test_crossing_record_is_read_by_corner(tmp_path):
    record = tmp_path / "crossings.txt"
    record.write_text("A header line: not a run\n\n" + CROSSING + "\nrow rbank, met on the schematic: 2.84\n")
    found = datasheet.crossing_figures(record)
    assert list(found) == ["x2_ss_162_70_low"]
    assert found["x2_ss_162_70_low"]["rbank_err_pct"] == pytest.approx(2.84)
    assert found["x2_ss_162_70_low"]["rcode"] == 53


def test_crossing_record_without_resistor_figures_or_runs_fails(tmp_path):
    record = tmp_path / "crossings.txt"
    record.write_text(CROSSING.replace("rc_err_pct=1.9, ", "") + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_figures(record)
    record.write_text("nothing was run\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_figures(record)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.crossing_figures(tmp_path / "absent.txt")


def test_resistor_table_spreads_the_samples_in_either_order():
    figures = {"tt": {"gamma": 1.0, "gamma_err_pct": 0.0, "rcode": 64, "code": 64, "rbank_err_pct": 0.01,
                      "rc_err_pct": 0.02}}
    for samples in ([0.4, -0.7, 0.1], [0.1, 0.4, -0.7]):
        values = {"rbank_mismatch": [(f"tt sample {k}", value) for k, value in enumerate(samples)]}
        text = datasheet.resistor_table(figures, values, {})
        assert "-0.70 to +0.40" in text
        assert "not run" in text


def test_model_terms_are_read_from_the_command_log(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "RUN", tmp_path)
    folder = tmp_path / "spec" / "model" / "ss_cold"
    folder.mkdir(parents=True)
    lines = [f"{name} = {0.1 * (k + 1):.3f}" for k, name in enumerate(datasheet.TERMS)]
    (folder / "command.log").write_text("\n".join(["ota_gbw_mhz = 40.09"] + lines) + "\n")
    terms = datasheet.model_terms("ss_cold")
    assert terms["gamma_ref_pct"] == pytest.approx(0.2)
    assert terms["rbank_err_pct"] == pytest.approx(0.8)
    (folder / "command.log").write_text("\n".join(lines[1:]) + "\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.model_terms("ss_cold")
    with pytest.raises((datasheet.DatasheetError, datasheet.measure.MeasureError)):
        datasheet.model_terms("tt")


LEF = """MACRO kurtau_vcm
  CLASS BLOCK ;
  ORIGIN 13.500 26.000 ;
  SIZE 57.960 BY 56.500 ;
END kurtau_vcm
"""


def test_cell_size_is_read_from_the_lef(tmp_path):
    lef = tmp_path / "cell.lef"
    lef.write_text(LEF)
    assert datasheet.cell_size(lef) == (57.96, 56.5)
    assert "57.9 x 56.5" not in datasheet.layout_table({"kurtau_vcm": (57.96, 56.5)})
    assert "58.0 x 56.5" in datasheet.layout_table({"kurtau_vcm": (57.96, 56.5)})


@pytest.mark.parametrize("text", [LEF.replace("SIZE 57.960 BY 56.500 ;", ""), LEF + LEF,
                                  LEF.replace("57.960", "5x.960"), LEF.replace("56.500", "0.000")])
def test_garbled_or_missing_lef_size_fails(tmp_path, text):
    lef = tmp_path / "cell.lef"
    lef.write_text(text)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_size(lef)
    with pytest.raises(datasheet.DatasheetError):
        datasheet.cell_size(tmp_path / "absent.lef")
