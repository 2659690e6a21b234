"""DNL and code errors from the project's own ramp cases (tests/cases/*.csv)."""
from pathlib import Path

import numpy as np
import pytest

from measure import codes as cm
from measure.errors import MeasureError

CASES = Path(__file__).parent / "cases"


def figs(name):
    vin, code = cm.read_codes_csv(CASES / name)
    return cm.ramp_figures(vin, code)


def test_ideal_ramp():
    f = figs("ideal_ramp.csv")
    assert f["dnl_max_lsb"] == pytest.approx(0.0)
    assert f["code_errors"] == 0
    assert f["missing"] == []


def test_missing_code():
    f = figs("missing_code.csv")
    assert f["missing"] == [17]
    assert f["out_of_order"] == 0
    assert f["code_errors"] == 1
    # code 17 has width 0: DNL -1 (16 and 18 hold 6 samples against a mean of 4)
    assert f["dnl_max_lsb"] == pytest.approx(1.0)


def test_bubble_sparkle():
    f = figs("bubble.csv")
    assert f["missing"] == []
    assert f["out_of_order"] == 1
    assert f["code_errors"] == 1


def test_nonmonotonic_step():
    f = figs("nonmonotonic.csv")
    assert f["out_of_order"] == 1
    assert f["code_errors"] == 1
    assert f["missing"] == []


def test_dnl_normalised_to_mean_width():
    # a gain error (5 samples a code everywhere) is no DNL
    vin = 0.9 + 0.004 * np.arange(160)
    code = np.clip(np.arange(160) // 5, 0, 31)
    f = cm.ramp_figures(vin, code)
    assert f["dnl_max_lsb"] == pytest.approx(0.0)
    # one wide code: 8 of 5 -> +0.6 against a mean near 5.1
    code2 = code.copy()
    code2[code2 == 11] = 10
    code2[code2 == 12] = 11
    d = cm.dnl(code2)
    assert d.max() > 0.5


def test_bits_to_codes_and_unknown_bit():
    vs = 1.8
    bits = np.array([[0.0, 1.8, 0.0, 0.0, 1.8],     # 0b10010 = 18
                     [1.79, 1.79, 1.79, 1.79, 1.79]])
    assert list(cm.bits_to_codes(bits, vs)) == [18, 31]
    with pytest.raises(MeasureError, match="unknown"):
        cm.bits_to_codes(np.array([[0.0, 0.9, 0.0, 0.0, 0.0]]), vs)


def test_non_uniform_staircase_is_refused():
    vin = np.concatenate([0.9 + 0.005 * np.arange(60), 1.3 + 0.01 * np.arange(60)])
    with pytest.raises(MeasureError, match="uniform"):
        cm.ramp_figures(vin, np.zeros(120, dtype=int))


def test_no_code_in_range_is_an_error():
    vin = 0.9 + 0.005 * np.arange(20)
    with pytest.raises(MeasureError):
        cm.ramp_figures(vin, np.zeros(20, dtype=int))


def test_missing_file_is_an_error(tmp_path):
    with pytest.raises(MeasureError):
        cm.read_codes_csv(tmp_path / "nothing.csv")
