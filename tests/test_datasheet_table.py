import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_table  # noqa: E402

CASES = Path(__file__).parent / "cases" / "datasheet"


def test_bandwidth_of_one_range():
    values = datasheet_table.read_values([CASES / "values.csv"])
    assert datasheet_table.summary(values, ["bandwidth"], "full_scale_na=3") == (1288.776, "2063", 3670.1, "Hz", {"typical", "slow", "fast"})


def test_range_text_does_not_match_the_other_range():
    values = datasheet_table.read_values([CASES / "values.csv"])
    assert datasheet_table.summary(values, ["bandwidth"], "full_scale_na=30") == (24171, "24171", 24171, "Hz", {"typical"})


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    values = [("row", "slow", 5.0, "dB"), ("row", "typical", 2.0, "dB"), ("row", "fast", -1.0, "dB")][::order]
    assert datasheet_table.summary(values, ["row"], "") == (-1.0, "2.00", 5.0, "dB", {"typical", "slow", "fast"})


def test_two_rows_join_and_typical_spans_its_points():
    values = [("a", "typical x=1", 1.0, "%"), ("b", "typical x=2", 3.0, "%"), ("b", "slow x=2", 4.0, "%")]
    assert datasheet_table.summary(values, ["a", "b"], "") == (1.0, "1.00 to 3.00", 4.0, "%", {"typical", "slow"})


def test_mixed_units_fail():
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.summary([("a", "typical", 1.0, "%"), ("a", "slow", 1.0, "dB")], ["a"], "")


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values([tmp_path / "absent.csv"])
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\nbandwidth,typical,fast,Hz,schematic\n")
    with pytest.raises(datasheet_table.TableError):
        datasheet_table.read_values([garbled])


def test_a_missing_characteristic_fails(tmp_path):
    assert datasheet_table.main([str(CASES / "values.csv"), "--run", "a test", "--out", str(tmp_path / "t.rst")]) == 1


def test_typical_only_and_slack_columns(tmp_path):
    values = [("noise", "typical", 2.27, "pA"), ("setup_slack", "typical", 489.8, "ns")]
    text, _ = datasheet_table.table(values)
    blocks = text.split("   * - ")[2:]
    rows = [[line.strip().lstrip("-").strip() for line in block.strip().split("\n")] for block in blocks]
    noise = next(row for row in rows if row[0].startswith("Input noise"))
    slack = next(row for row in rows if row[0].startswith("Digital top setup slack"))
    assert noise[2:5] == ["", "2.27", ""]
    assert slack[2:5] == ["490", "", ""]
