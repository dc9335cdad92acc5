"""Measure output parsing."""

import pytest

from auric import measure

LOG = """\
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 4082
  Measurements for Transient Analysis
Error: measure  upper_minus  when(WHEN) : out of interval
 .meas tran upper_minus when v(upper_reset)=0.5 rise=1 from=195.800n to=200.850n failed!
supply_average      =  -2.051221e-05 from=  2.000000e-08 to=  1.800000e-07
upper_plus          =   1.76480e-07
upper_minus_ns      =   failed
upper_below_decision=  -5.428977e-04
Total analysis time (seconds) = 3.2
Stack = 0 bytes.
"""


def test_values_and_failures():
    print("measure: parsing a log with values and failures")
    results = measure.read(LOG)
    assert results["supply_average"] == pytest.approx(-2.051221e-05)
    assert results["upper_plus"] == pytest.approx(1.76480e-07)
    assert results["upper_minus"] is None
    assert results["upper_minus_ns"] is None
    assert results["upper_below_decision"] == pytest.approx(-5.428977e-04)
    assert "total" not in results and "doing" not in results and "stack" not in results


def test_failed_param_raises():
    results = measure.read(LOG)
    with pytest.raises(measure.MeasureError, match="failed"):
        measure.figure(results, "upper_minus_ns")


def test_missing_edge_raises():
    results = measure.read(LOG)
    with pytest.raises(measure.MeasureError, match="upper_minus failed"):
        measure.figure(results, "upper_minus")


def test_missing_name_raises():
    with pytest.raises(measure.MeasureError, match="not in the output"):
        measure.figure(measure.read(LOG), "decision_time_ns")


def test_empty_output_raises():
    with pytest.raises(measure.MeasureError):
        measure.figure(measure.read(""), "supply_current_ua")


@pytest.mark.parametrize("value", ["1.2.3", "12ns", "nan", "inf"])
def test_garbled_value_raises(value):
    with pytest.raises(measure.MeasureError):
        measure.read(f"upper_error_mv      =  {value}\n")


def test_conflicting_repeat_raises():
    with pytest.raises(measure.MeasureError, match="twice"):
        measure.read("lower_error_mv = 1.0\nlower_error_mv = failed\n")


def test_equal_repeat_is_kept():
    assert measure.read("power = 2.0\npower = 2.0\n") == {"power": 2.0}
