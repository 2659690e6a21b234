from pathlib import Path

import pytest

from measure.errors import MeasureError
from measure.values_table import read_values, table

CASES = Path(__file__).parent / "cases"


def test_rows_against_corners():
    text = table(read_values(CASES / "values_two_corners.csv"), ["ff_cold_high", "ss_hot_low"])
    lines = text.splitlines()
    assert lines[0] == "| row | unit | ff_cold_high | ss_hot_low | view |"
    assert lines[2] == "| decision | ns | 0.3779 | 0.4294 | schematic |"
    assert lines[3] == "| offset_sigma | mV | - | 2.5 .. 2.9 (2) | extracted |"


def test_corner_order_follows_the_call():
    text = table(read_values(CASES / "values_two_corners.csv"), ["ss_hot_low", "ff_cold_high"])
    assert text.splitlines()[2] == "| decision | ns | 0.4294 | 0.3779 | schematic |"


def test_garbled_value_fails():
    with pytest.raises(MeasureError, match="not a number"):
        read_values(CASES / "values_garbled.csv")


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path):
    p = tmp_path / "values.csv"
    p.write_text("row,value\nx,1\n")
    with pytest.raises(MeasureError, match="header"):
        read_values(p)


def test_sample_and_statistic_rows_fall_under_their_corner():
    text = table(read_values(CASES / "values_samples.csv"), ["tt"])
    lines = text.splitlines()
    assert lines[2] == "| offset_sigma | mV | 2.048 (sigma of 30 samples) | schematic |"
    assert lines[3] == "| headroom_margin_mismatch | mV | 188.6 .. 201.3 (2) | schematic |"
    assert lines[4] == "| headroom_margin | mV | 239.8 | schematic |"
