"""Tests of the datasheet's tables on small runs with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))

import datasheet  # noqa: E402

CASES = ROOT / "tests" / "cases"
VALUES = (CASES / "datasheet_values.csv").read_text()
ROWS = [
    {"name": "gain", "figure": "preamp_ac.gain_db", "min": 39, "max": 41, "unit": "dB", "about": "Gain"},
    {"name": "spread", "figure": "threshold.input_uv", "max": 20, "unit": "uV", "samples": 3,
     "statistic": "sigma", "about": "Spread"},
    {"name": "hysteresis", "figure": "threshold.hysteresis_mv", "min": 0.5, "unit": "mV", "samples": 3,
     "about": "Hysteresis"},
    {"name": "current", "figure": "supply.current_ua", "max": 50, "unit": "uA", "corners": ["tt"],
     "about": "Current"},
]


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def table_line(lines, name):
    found = [line for line in lines if line.startswith(f"| {name}")]
    assert len(found) == 1, lines
    return [cell.strip() for cell in found[0].strip("|").split("|")]


def test_values_known_answer(tmp_path):
    values = datasheet.read_values(write(tmp_path, "values.csv", VALUES))
    assert [value[:3] for value in values["gain"]] == [("tt", None, 40.2), ("ss_cold", None, 39.5),
                                                         ("ff_hot", None, 40.9)]
    assert values["spread"][0][:3] == ("tt", "sigma of 3 samples", 13.4)
    assert [value[1] for value in values["hysteresis"]] == [1, 2, 3]


def test_margin_both_sides():
    row = {"min": 39, "max": 41}
    assert datasheet.margin(row, 40.2) == pytest.approx(0.8)
    assert datasheet.margin(row, 39.5) == pytest.approx(0.5)
    assert datasheet.margin(row, 41.5) == pytest.approx(-0.5)
    assert datasheet.margin({"min": 0.5}, 0.4) == pytest.approx(-0.1)
    assert datasheet.margin({"max": 20}, 13.4) == pytest.approx(6.6)


def test_worst_sample_in_both_orders():
    low = {"min": 0.5}
    high = {"max": 20}
    assert datasheet.worst_sample(low, [1.8, 0.9, 1.5]) == 0.9
    assert datasheet.worst_sample(low, [0.9, 1.8, 1.5]) == 0.9
    assert datasheet.worst_sample(high, [12.0, 19.0]) == 19.0
    assert datasheet.worst_sample(high, [19.0, 12.0]) == 19.0


def test_rows_table(tmp_path):
    tables = {"rows": ROWS, "values": datasheet.read_values(write(tmp_path, "values.csv", VALUES))}
    lines = datasheet.rows_table(tables, "run X")
    assert "run X" in lines[0]
    assert table_line(lines, "gain")[1:6] == ["39 to 41 dB", "40.2", "39.5", "40.9", "0.1 dB"]

    # the run's own statistic, not the samples
    spread = table_line(lines, "spread")
    assert spread[2:6] == ["13.4", "\u2014", "\u2014", "6.6 uV"]
    assert "sigma of 3 samples" in spread[6]

    # every sample must hold, so the worst one stands
    hysteresis = table_line(lines, "hysteresis")
    assert hysteresis[2] == "0.9" and hysteresis[5] == "0.4 mV"
    assert "worst of 3 samples" in hysteresis[6]

    # a row that the run did not reach says so
    assert table_line(lines, "current")[2:6] == ["not run", "\u2014", "\u2014", "no figure in this run"]


def test_unmet_row_has_negative_margin(tmp_path):
    text = VALUES.replace("gain,ss_cold,39.5", "gain,ss_cold,38.7")
    tables = {"rows": ROWS[:1], "values": datasheet.read_values(write(tmp_path, "values.csv", text))}
    assert table_line(datasheet.rows_table(tables, "run X"), "gain")[5] == "-0.3 dB"


def test_truncated_values_fail(tmp_path):
    with pytest.raises(datasheet.DataError, match="truncated"):
        datasheet.read_values(write(tmp_path, "values.csv", VALUES.rstrip("\n")[:-3]))


def test_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DataError, match="where"):
        datasheet.read_values(write(tmp_path, "values.csv", VALUES.replace("ss_cold,39.5", "ss cold x,39.5")))
    with pytest.raises(datasheet.DataError, match="not a number"):
        datasheet.read_values(write(tmp_path, "values.csv", VALUES.replace("40.2", "forty")))
    with pytest.raises(datasheet.DataError, match="header"):
        datasheet.read_values(write(tmp_path, "values.csv", VALUES.replace("netlist", "source")))
    with pytest.raises(datasheet.DataError):
        datasheet.read_values(tmp_path / "missing.csv")


def test_fill_between_markers():
    text = "head\n<!-- rows begin: generated -->\nold\n<!-- rows end -->\ntail\n"
    filled = datasheet.fill(text, "rows", ["new 1", "new 2"], "sheet")
    assert filled == "head\n<!-- rows begin: generated -->\nnew 1\nnew 2\n<!-- rows end -->\ntail\n"
    with pytest.raises(datasheet.DataError, match="model begin"):
        datasheet.fill(text, "model", ["x"], "sheet")


def test_records_tables_zero_pulses_are_bounds():
    detection = {"tt": [(80.0, 200, 200, 0)], "ss_cold": [(80.0, 200, 187, 1)]}
    false_rate = {"tt": [(8, 10.0, 0, 0.0)], "ss_cold": [(8, 10.0, 3, 0.3)]}
    lines = datasheet.records_tables(detection, false_rate, "records Y")
    assert "Not run at ff_hot." in lines
    assert "| 80 | 200 of 200, 0 false | 187 of 200, 1 false |" in lines
    assert "| 8 | 0 in 10 s (under 0.1/s) | 3 in 10 s (0.3/s) |" in lines


def test_summary_table(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet, "SUMMARY", (("gain", "Gain (dB)"), ("spread", "Spread (uV)")))
    tables = {"rows": ROWS, "values": datasheet.read_values(write(tmp_path, "values.csv", VALUES))}
    lines = datasheet.summary_table(tables, "run X")
    assert "run X" in lines[0]
    assert table_line(lines, "Gain")[1:5] == ["39 to 41 dB", "40.2", "39.5", "40.9"]
    assert table_line(lines, "Spread (uV) (sigma of 3 samples)")[2:5] == ["13.4", "\u2014", "\u2014"]


def test_summary_table_needs_every_row(tmp_path, monkeypatch):
    tables = {"rows": ROWS, "values": datasheet.read_values(write(tmp_path, "values.csv", VALUES))}
    monkeypatch.setattr(datasheet, "SUMMARY", (("missing", "Missing"),))
    with pytest.raises(datasheet.DataError, match="no row missing"):
        datasheet.summary_table(tables, "run X")
    monkeypatch.setattr(datasheet, "SUMMARY", (("current", "Current"),))
    with pytest.raises(datasheet.DataError, match="no figure"):
        datasheet.summary_table(tables, "run X")
