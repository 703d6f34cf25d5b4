# ----------------------------------------------------------------------------
# test_measure.py    Crossings, transitions, integrals and interpolation
# ----------------------------------------------------------------------------

import pytest

from uxel_sizer import measure
from uxel_sizer.measure import MeasureError

# A 5 V ramp from 1 ns to 3 ns, sampled every 0.5 ns. It passes 2.5 V at
# 1 + 2 * 0.5 = 2 ns, 1 V at 1.4 ns and 4 V at 2.6 ns.
TIMES = [0.0, 0.5e-9, 1.0e-9, 1.5e-9, 2.0e-9, 2.5e-9, 3.0e-9, 3.5e-9]
RAMP = [0.0, 0.0, 0.0, 1.25, 2.5, 3.75, 5.0, 5.0]
FALL = [5.0 - v for v in RAMP]


# ----------------------------------------------------------------------------
# Crossings
# ----------------------------------------------------------------------------

def test_crossing_of_a_straight_ramp():
    assert measure.crossing(TIMES, RAMP, 2.5, True) == pytest.approx(2.0e-9)
    assert measure.crossing(TIMES, RAMP, 1.0, True) == pytest.approx(1.4e-9)
    assert measure.crossing(TIMES, FALL, 1.0, False) == pytest.approx(2.6e-9)


def test_transition_between_thresholds():
    assert measure.transition(TIMES, RAMP, 1.0, 4.0, True) == pytest.approx(1.2e-9)
    assert measure.transition(TIMES, FALL, 1.0, 4.0, False) == pytest.approx(1.2e-9)
    assert measure.transition(TIMES, RAMP, 1.0, 4.0, True, derate=0.6) == pytest.approx(2.0e-9)


def test_a_waveform_that_never_crosses_fails():
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(TIMES, RAMP, 5.5, True)
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(TIMES, RAMP, 2.5, False)


def test_a_crossing_outside_the_window_is_not_taken():
    with pytest.raises(MeasureError, match="never crosses"):
        measure.crossing(TIMES, RAMP, 2.5, True, start=2.1e-9, stop=3.5e-9)
    assert measure.crossing(TIMES, RAMP, 2.5, True, start=1.9e-9, stop=2.1e-9) == pytest.approx(2.0e-9)


def test_first_and_last_crossing_of_a_glitch():
    times = [0, 1, 2, 3, 4, 5]
    values = [0, 5, 0, 0, 5, 5]
    assert measure.crossing(times, values, 2.5, True, which="first") == pytest.approx(0.5)
    assert measure.crossing(times, values, 2.5, True, which="last") == pytest.approx(3.5)


def test_thresholds_in_the_wrong_order_fail():
    with pytest.raises(MeasureError, match="not below"):
        measure.transition(TIMES, RAMP, 4.0, 1.0, True)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0], [0.0]),
    ([0.0], [0.0]),
    ([0.0, 1.0, 0.5], [0.0, 1.0, 2.0]),
    ([0.0, 1.0], [0.0, float("nan")]),
])
def test_garbled_waveforms_fail(times, values):
    with pytest.raises(MeasureError):
        measure.crossing(times, values, 0.5, True)


@pytest.mark.parametrize("times, values", [
    ([0.0, 1.0, 2.0], [0.0, 1.0]),
    ([[0.0, 1.0], [2.0, 3.0]], [[0.0, 1.0], [2.0, 3.0]]),
    ([0.0], [0.0]),
], ids=["shape mismatch", "two-dimensional", "one sample"])
def test_each_array_fault_alone_is_named(times, values):
    with pytest.raises(MeasureError, match="matching time and value arrays"):
        measure.crossing(times, values, 0.5, True)


def test_two_samples_are_enough():
    assert measure.crossing([0.0, 1.0], [0.0, 5.0], 2.5, True) == pytest.approx(0.5)


def test_equal_thresholds_fail():
    with pytest.raises(MeasureError, match="not below"):
        measure.transition(TIMES, RAMP, 2.5, 2.5, True)


# ngspice can write one time point twice at a breakpoint. The repeated sample is
# kept, since the waveform does not go backwards there.
def test_a_repeated_time_stamp_is_accepted():
    times = [0.0, 1.0, 1.0, 2.0]
    values = [0.0, 2.0, 2.0, 4.0]
    assert measure.crossing(times, values, 3.0, True) == pytest.approx(1.5)
    assert measure.integral(times, values, 0.0, 2.0) == pytest.approx(4.0)


# ----------------------------------------------------------------------------
# Integral and value
# ----------------------------------------------------------------------------

def test_integral_of_the_ramp():
    # 0 to 3 ns: the triangle from 1 to 3 ns, 0.5 * 2 ns * 5 V
    assert measure.integral(TIMES, RAMP, 0.0, 3.0e-9) == pytest.approx(5.0e-9)
    # 1.5 to 2.5 ns: trapezoid of mean 2.5 V over 1 ns
    assert measure.integral(TIMES, RAMP, 1.5e-9, 2.5e-9) == pytest.approx(2.5e-9)
    # a window that starts between samples
    assert measure.integral(TIMES, RAMP, 1.0e-9, 1.25e-9) == pytest.approx(0.5 * 0.25e-9 * 0.625)


def test_integral_window_outside_the_waveform_fails():
    with pytest.raises(MeasureError, match="outside"):
        measure.integral(TIMES, RAMP, 0.0, 4.0e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.value_at(TIMES, RAMP, -1e-9)


# ----------------------------------------------------------------------------
# Table interpolation
# ----------------------------------------------------------------------------

AXIS_1 = [0.1, 0.5, 1.0]
AXIS_2 = [0.001, 0.008, 0.02]
TABLE = [[1.0, 2.0, 4.0],
         [3.0, 5.0, 9.0],
         [6.0, 8.0, 16.0]]


def test_interpolation_by_hand():
    # on the slew row 0.5, between loads 0.008 and 0.02: 5 + (0.01 - 0.008) / 0.012 * 4
    assert measure.interpolate(AXIS_1, AXIS_2, TABLE, 0.5, 0.01) == pytest.approx(5 + 2 / 12 * 4)
    # centre of the upper right cell: mean of its four corners
    assert measure.interpolate(AXIS_1, AXIS_2, TABLE, 0.75, 0.014) == pytest.approx((5 + 9 + 8 + 16) / 4)
    assert measure.interpolate(AXIS_1, AXIS_2, TABLE, 1.0, 0.02) == pytest.approx(16.0)


def test_interpolation_extends_past_the_axes():
    # below the first load: the first two loads extended, 1 - (0.001 - 0) / 0.007 * 1
    assert measure.interpolate(AXIS_1, AXIS_2, TABLE, 0.1, 0.0) == pytest.approx(1 - 1 / 7)


def test_interpolation_of_a_table_that_does_not_fit_fails():
    with pytest.raises(MeasureError, match="does not fit"):
        measure.interpolate(AXIS_1, AXIS_2, TABLE[:2], 0.5, 0.01)
    with pytest.raises(MeasureError, match="rise strictly"):
        measure.interpolate([0.1, 0.1, 1.0], AXIS_2, TABLE, 0.5, 0.01)
