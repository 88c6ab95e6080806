# ============================================================================
# test_measure.py  tests of the figures taken from data files
# ============================================================================
import math

import numpy as np
import pytest

from vigquotient import measure
from vigquotient.measure import MeasureError


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def test_read_table_reads_rows(tmp_path):
    path = tmp_path / "data.txt"
    path.write_text(" 1.0 2.0 3.0\n 2.0 4.0 6.0\n")
    assert measure.read_table(path, 3).tolist() == [[1, 2, 3], [2, 4, 6]]


def test_read_table_refuses_missing_and_garbled(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_table(tmp_path / "absent.txt", 3)
    path = tmp_path / "garbled.txt"
    path.write_text("1.0 2.0 3.0\n2.0 nan 6.0\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, 3)
    path.write_text("1.0 2.0 3.0\n2.0 4.0\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, 3)
    path.write_text("frequency real imaginary\n1 2 3\n")
    with pytest.raises(MeasureError):
        measure.read_table(path, 3)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def two_pole_loop(gain, first, second, frequency):
    s = 1j * frequency
    return gain / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_two_pole_loop():
    frequency = np.logspace(2, 10, 2001)
    loop = two_pole_loop(1000, 1e3, 1e6, frequency)
    margin, crossing = measure.phase_margin(frequency, loop)
    # Exact crossing of the two-pole loop, solved from |T| = 1.
    exact = np.sqrt((-(1e3**2 + 1e6**2) + np.sqrt((1e3**2 + 1e6**2) ** 2 + 4 * (1000**2 - 1) * 1e6 * 1e12)) / 2)
    expected = 180 - np.degrees(np.arctan(exact / 1e3) + np.arctan(exact / 1e6))
    assert crossing == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(expected, abs=0.5)
    assert 50 < margin < 55


def test_phase_margin_catches_a_sign_swap():
    frequency = np.logspace(2, 10, 401)
    loop = two_pole_loop(1000, 1e3, 10e6, frequency)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, -loop)


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequency = np.logspace(2, 4, 50)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, two_pole_loop(1e6, 1e9, 1e10, frequency))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency[::-1], two_pole_loop(1e3, 1e3, 1e7, frequency))


# ----------------------------------------------------------------------------
# Settling and bandwidth
# ----------------------------------------------------------------------------

def test_settle_time_of_an_exponential():
    time = np.linspace(0, 10e-6, 10001)
    value = 1.0 - np.exp(-time / 1e-6)
    # Within 1% of the final value after ln(100) time constants.
    assert measure.settle_time(time, value, 1.0, 0.01) == pytest.approx(math.log(100) * 1e-6, rel=0.01)
    assert measure.settle_time(time, value, 1.0, 0.01, start=1e-6) == pytest.approx((math.log(100) - 1) * 1e-6, rel=0.02)


def test_settle_time_refuses_a_signal_still_outside():
    time = np.linspace(0, 1e-6, 11)
    with pytest.raises(MeasureError):
        measure.settle_time(time, time, 2.0, 0.01)


def test_bandwidth_of_one_pole():
    frequency = np.logspace(3, 9, 601)
    response = 0.5 / (1 + 1j * frequency / 2e6)
    assert measure.bandwidth(frequency, response) == pytest.approx(2e6, rel=0.01)
    assert measure.bandwidth(frequency, -response) == pytest.approx(2e6, rel=0.01)


def test_bandwidth_refuses_a_flat_response():
    frequency = np.logspace(3, 5, 20)
    with pytest.raises(MeasureError):
        measure.bandwidth(frequency, np.ones(20))


# ----------------------------------------------------------------------------
# Transfer error and trim
# ----------------------------------------------------------------------------

def test_error_in_percent_of_full_scale():
    divisor = np.array([0.3, 0.5, 0.8])
    dividend = np.array([0.3, -0.3, 0.3])
    ideal = 0.15 * dividend / divisor
    assert measure.error_pct_fs(divisor, dividend, ideal) == pytest.approx(0)
    assert measure.error_pct_fs(divisor, dividend, ideal + [0.003, 0, 0]) == pytest.approx(2.0)
    assert measure.error_pct_fs(divisor, dividend, ideal + [0, -0.006, 0.003]) == pytest.approx(4.0)
    # A swapped sign of V_C is a full swing of error.
    assert measure.error_pct_fs(divisor, dividend, -ideal) == pytest.approx(200)


def test_error_refuses_bad_points():
    with pytest.raises(MeasureError):
        measure.error_pct_fs([0.0], [0.3], [0.1])
    with pytest.raises(MeasureError):
        measure.error_pct_fs([0.3], [0.3], [float("nan")])


def test_pick_trim_takes_the_nearest_slope_in_either_order():
    slopes = {0: 0.080, 1: 0.085, 2: 0.089, 3: 0.094}
    assert measure.pick_trim(slopes, 0.0883) == 2
    assert measure.pick_trim(dict(reversed(list(slopes.items()))), 0.0883) == 2
    assert measure.pick_trim({0: 0.086, 1: 0.090}, 0.088) == 0
    assert measure.pick_trim({1: 0.090, 0: 0.086}, 0.088) == 0


def test_pick_trim_refuses_a_missing_slope():
    with pytest.raises(MeasureError):
        measure.pick_trim({}, 0.088)
    with pytest.raises(MeasureError):
        measure.pick_trim({0: float("nan"), 1: 0.09}, 0.088)


# ----------------------------------------------------------------------------
# Three-point gain and printed values
# ----------------------------------------------------------------------------

def test_fitted_slope_and_gain_error():
    inputs = [-0.3, 0.0, 0.3]
    assert measure.fitted_slope(inputs, [-0.09 + 0.001, 0.001, 0.09 + 0.001]) == pytest.approx(0.3)
    assert measure.gain_error_pct(0.297, 0.300) == pytest.approx(1.0)
    assert measure.gain_error_pct(0.150, 0.300) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        measure.fitted_slope([0.1, 0.1], [0.0, 1.0])
    with pytest.raises(MeasureError):
        measure.gain_error_pct(0.3, 0.0)


def test_printed_values_and_worst():
    values = measure.printed_values("change_case1 = 1.5\nnoise\nchange_case2 = 2.5 V\nlabel = text\n"
                                    "low_case1           =  1.5e-01 from=  9.0e-06 to=  1.0e-05\n")
    assert values == {"change_case1": 1.5, "change_case2": 2.5, "low_case1": 0.15}
    assert measure.worst(values, ["change_case1", "change_case2"]) == 2.5
    assert measure.worst(values, ["change_case2", "change_case1"]) == 2.5
    assert measure.worst({"a": 3.0, "b": 1.0}, ["a", "b"]) == 3.0
    with pytest.raises(MeasureError):
        measure.worst(values, ["change_case1", "change_case3"])


def test_systematic_offset_is_the_even_part_in_either_order():
    divisor = [0.3, 0.3, 0.8, 0.8, 0.8]
    dividend = [0.3, -0.3, -0.3, 0.0, 0.3]
    output = [0.151, -0.149, -0.0582, 0.0, 0.0542]
    offsets = measure.systematic_offset(divisor, dividend, output)
    assert offsets[0.3] == pytest.approx(0.001)
    assert offsets[0.8] == pytest.approx(-0.002)
    reversed_offsets = measure.systematic_offset(divisor[::-1], dividend[::-1], output[::-1])
    assert reversed_offsets == pytest.approx(offsets)


def test_systematic_offset_refuses_a_missing_sign():
    with pytest.raises(measure.MeasureError):
        measure.systematic_offset([0.5, 0.5], [0.3, 0.0], [0.09, 0.0])
