# ============================================================================
# test_step.py  tests of the step settling and response shape figures
# ============================================================================
import math

import numpy as np
import pytest

from vigquotient import measure
from vigquotient.measure import MeasureError

BAND = 1.5e-3
HOLD = 20e-6
EDGES = (14e-6, 34e-6)
TIME = np.arange(0, 54e-6 + 1e-12, 5e-9)


def edge_response(time, edge, before, after, constant, tail=0.0, tail_constant=1e-6):
    """Level before an edge, then a first-order approach to after with an optional slow tail."""
    since = np.clip(time - edge, 0, None)
    moved = (after - before - tail) * (1 - np.exp(-since / constant)) + tail * (1 - np.exp(-since / tail_constant))
    return np.where(time < edge, before, before + moved)


def two_edges(first, second):
    """Output for V_C stepped up at the first edge and back at the second, each edge with its own shape."""
    rising = edge_response(TIME, EDGES[0], -0.15, 0.15, *first)
    return np.where(TIME < EDGES[1], rising, edge_response(TIME, EDGES[1], 0.15, -0.15, *second))


# ----------------------------------------------------------------------------
# Step settling
# ----------------------------------------------------------------------------

def test_first_order_step_settles_at_its_known_time():
    value = two_edges((100e-9,), (100e-9,))
    times = measure.step_settling(TIME, value, EDGES, HOLD, BAND, least_step=0.15)
    expected = 100e-9 * math.log(0.3 / BAND)
    assert times == pytest.approx([expected, expected], abs=10e-9)
    assert 0.5e-6 < times[0] < 0.55e-6


def test_slow_tail_reads_long():
    # 5 mV left on a 3 us tail after a fast 100 ns edge
    value = two_edges((100e-9, 5e-3, 3e-6), (100e-9,))
    rise, fall = measure.step_settling(TIME, value, EDGES, HOLD, BAND, least_step=0.15)
    assert rise == pytest.approx(3e-6 * math.log(5e-3 / BAND), rel=0.03)
    assert fall < 0.6e-6

    # Taken as the last sample of a 2 us window, the final level would hide
    # most of the tail and the edge would read as fast.
    window = (TIME >= EDGES[0]) & (TIME <= EDGES[0] + 2e-6)
    short = measure.settle_time(TIME[window], value[window], value[window][-1], BAND, start=EDGES[0])
    assert short < 1e-6 < rise


@pytest.mark.parametrize("slow_first", [True, False])
def test_worst_edge_in_either_order(slow_first):
    slow, fast = (400e-9,), (100e-9,)
    value = two_edges(slow, fast) if slow_first else two_edges(fast, slow)
    times = measure.step_settling(TIME, value, EDGES, HOLD, BAND, least_step=0.15)
    slow_time, fast_time = 400e-9 * math.log(0.3 / BAND), 100e-9 * math.log(0.3 / BAND)
    assert max(times) == pytest.approx(slow_time, abs=10e-9)
    assert times == pytest.approx([slow_time, fast_time] if slow_first else [fast_time, slow_time], abs=10e-9)


def test_hold_still_moving_fails():
    value = two_edges((100e-9, 20e-3, 30e-6), (100e-9,))
    with pytest.raises(MeasureError):
        measure.step_settling(TIME, value, EDGES, HOLD, BAND, least_step=0.15)


def test_missing_and_garbled_runs_fail():
    value = two_edges((100e-9,), (100e-9,))
    short = TIME < 50e-6
    with pytest.raises(MeasureError):
        measure.step_settling(TIME[short], value[short], EDGES, HOLD, BAND, least_step=0.15)
    broken = value.copy()
    broken[3000] = math.nan
    with pytest.raises(MeasureError):
        measure.step_settling(TIME, broken, EDGES, HOLD, BAND, least_step=0.15)
    with pytest.raises(MeasureError):
        measure.step_settling(TIME, value[:-1], EDGES, HOLD, BAND, least_step=0.15)
    with pytest.raises(MeasureError):
        measure.step_settling(TIME, value, (), HOLD, BAND, least_step=0.15)
    with pytest.raises(MeasureError):
        measure.step_settling(TIME, value, (14e-6, 20e-6), HOLD, BAND, least_step=0.15)


def test_output_that_does_not_step_fails():
    with pytest.raises(MeasureError):
        measure.step_settling(TIME, np.full(TIME.size, 0.02), EDGES, HOLD, BAND, least_step=0.15)


def test_output_outside_band_at_the_end_fails():
    value = two_edges((100e-9,), (100e-9,))
    value[-1] += 0.01
    with pytest.raises(MeasureError):
        measure.step_settling(TIME, value, EDGES, HOLD, BAND, least_step=0.15)


# ----------------------------------------------------------------------------
# Response shape
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 9, 241)


def second_order(frequency, natural, quality):
    s = 1j * frequency / natural
    return 1 / (1 + s / quality + s * s)


def test_peaking_of_second_order_response():
    peaking = measure.peaking_db(FREQUENCY, 2 * second_order(FREQUENCY, 3e6, 1.0))
    assert peaking == pytest.approx(-10 * math.log10(0.75), abs=0.02)
    assert measure.peaking_db(FREQUENCY, -second_order(FREQUENCY, 3e6, 0.5)) == 0.0


def test_relative_response_of_one_pole_and_doublet():
    pole = 1 / (1 + 1j * FREQUENCY / 3e6)
    assert measure.relative_response(FREQUENCY, 5 * pole, 1e6) == pytest.approx(1 / math.sqrt(1 + 1 / 9), rel=2e-3)
    # a pole at 200 kHz under a zero at 250 kHz drops the response to 0.8
    doublet = pole * (1 + 1j * FREQUENCY / 250e3) / (1 + 1j * FREQUENCY / 200e3)
    assert measure.relative_response(FREQUENCY, doublet, 1e6) == pytest.approx(0.8 * 0.9487, rel=0.03)
    assert measure.relative_response(FREQUENCY, doublet, 1e6) < measure.relative_response(FREQUENCY, pole, 1e6)


def test_response_shape_refuses_bad_sweeps():
    with pytest.raises(MeasureError):
        measure.relative_response(FREQUENCY, second_order(FREQUENCY, 3e6, 1.0), 2e9)
    with pytest.raises(MeasureError):
        measure.peaking_db(FREQUENCY[::-1], second_order(FREQUENCY, 3e6, 1.0))
    with pytest.raises(MeasureError):
        measure.peaking_db(FREQUENCY, np.zeros(FREQUENCY.size))
    broken = second_order(FREQUENCY, 3e6, 1.0)
    broken[10] = math.nan
    with pytest.raises(MeasureError):
        measure.relative_response(FREQUENCY, broken, 1e6)
