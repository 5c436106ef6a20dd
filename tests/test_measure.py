# -----------------------------------------------------------------------------
# tests/test_measure.py
# Edge, settling and worst-case figures
# -----------------------------------------------------------------------------

import math

import numpy
import pytest

from latif.measure import MeasureError, crossing, settle_time, worst


def ramp(start, stop, t0, t1, points=101):
    times = numpy.linspace(0.0, 10e-9, points)
    data = numpy.interp(times, [t0, t1], [start, stop])
    return times, data


# --- crossing ----------------------------------------------------------------

def test_falling_crossing_of_a_known_ramp():
    times, data = ramp(1.2, 0.0, 2e-9, 4e-9)
    assert crossing(times, data, 0.6, rising=False) == pytest.approx(3e-9, abs=1e-15)


def test_rising_crossing_of_a_known_ramp():
    times, data = ramp(0.0, 1.2, 2e-9, 6e-9)
    assert crossing(times, data, 0.3, rising=True) == pytest.approx(3e-9, abs=1e-15)


def test_crossing_in_the_wrong_direction_raises():
    times, data = ramp(0.0, 1.2, 2e-9, 6e-9)
    with pytest.raises(MeasureError):
        crossing(times, data, 0.6, rising=False)


def test_two_crossings_raise():
    times = numpy.linspace(0.0, 10e-9, 101)
    data = 0.6 + 0.6 * numpy.cos(2 * math.pi * times / 4e-9)
    with pytest.raises(MeasureError):
        crossing(times, data, 0.6, rising=False)


@pytest.mark.parametrize("spoil", ["nan", "short", "ragged", "backwards"])
def test_garbled_record_raises(spoil):
    times, data = ramp(1.2, 0.0, 2e-9, 4e-9)
    if spoil == "nan":
        data[50] = math.nan
    elif spoil == "short":
        times, data = times[:1], data[:1]
    elif spoil == "ragged":
        data = data[:-1]
    else:
        times = times[::-1]
    with pytest.raises(MeasureError):
        crossing(times, data, 0.6, rising=False)


# --- settle_time -------------------------------------------------------------

def test_settle_time_of_a_rising_output():
    times, data = ramp(0.0, 1.2, 2e-9, 4.5e-9)
    # 90% of 1.2 V is reached at 4.25 ns; the next sample is the first inside.
    assert settle_time(times, data, 1.2) == pytest.approx(4.3e-9, abs=1e-15)


def test_settle_time_of_a_falling_output():
    times, data = ramp(1.2, 0.0, 2e-9, 6.5e-9)
    # 10% of 1.2 V is reached at 6.05 ns.
    assert settle_time(times, data, 1.2) == pytest.approx(6.1e-9, abs=1e-15)


def test_settle_time_scales_with_the_supply():
    times, data = ramp(0.0, 2.4, 2e-9, 4.5e-9)
    assert settle_time(times, data, 2.4) == pytest.approx(4.3e-9, abs=1e-15)
    with pytest.raises(MeasureError):
        settle_time(times, data * 0.5, 2.4)


def test_output_that_stays_at_a_rail_settles_at_once():
    times = numpy.linspace(0.0, 10e-9, 11)
    assert settle_time(times, numpy.zeros(11), 1.2) == 0.0


def test_glitch_after_settling_moves_the_settle_time():
    times, data = ramp(0.0, 1.2, 2e-9, 4e-9)
    data[70] = 0.9
    assert settle_time(times, data, 1.2) == pytest.approx(7.1e-9, abs=1e-15)


def test_unsettled_output_raises():
    times, data = ramp(0.0, 1.2, 2e-9, 20e-9)
    with pytest.raises(MeasureError):
        settle_time(times, data, 1.2)


def test_settle_time_of_nan_raises():
    times, data = ramp(0.0, 1.2, 2e-9, 4e-9)
    data[-1] = math.nan
    with pytest.raises(MeasureError):
        settle_time(times, data, 1.2)


# --- worst -------------------------------------------------------------------

@pytest.mark.parametrize("values", [[0.5, -3.4, 2.0], [2.0, -3.4, 0.5]])
def test_worst_keeps_sign_in_either_order(values):
    assert worst(values) == -3.4


@pytest.mark.parametrize("values", [[3.4, -0.5], [-0.5, 3.4]])
def test_worst_positive_in_either_order(values):
    assert worst(values) == 3.4


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf], ["x"]])
def test_worst_of_garbled_values_raises(values):
    with pytest.raises((MeasureError, ValueError)):
        worst(values)
