# ============================================================================
# test_loop.py  tests of the loop gain, its margins and injection
# ============================================================================
import math
import shutil

import numpy as np
import pytest

from vigquotient import loop, measure, spice
from vigquotient.measure import MeasureError

# ----------------------------------------------------------------------------
# Two-pole loop broken at a heavily loaded node
# ----------------------------------------------------------------------------
# A transconductor drives its own R_O and C_O; the break node's load C_L is
# 0.6 of C_O, so a series voltage source alone moves C_L off the driver.
TRANSCONDUCTANCE = 1e-3
OUTPUT_RESISTANCE = 1e6
OUTPUT_CAPACITANCE = 1e-12
LOAD_CAPACITANCE = 0.6e-12
LOAD_RESISTANCE = 100e6
POLE_RESISTANCE = 2e3
POLE_CAPACITANCE = 1e-12


def ideal_loop(frequency):
    """True loop gain and the two injections' readings, from the circuit's impedances."""
    s = 2j * np.pi * np.asarray(frequency, float)
    driver = 1 / (1 / OUTPUT_RESISTANCE + s * OUTPUT_CAPACITANCE)
    load = 1 / (1 / LOAD_RESISTANCE + s * LOAD_CAPACITANCE)
    forward = TRANSCONDUCTANCE / (1 + s * POLE_RESISTANCE * POLE_CAPACITANCE)
    true = forward * driver * load / (driver + load)
    return true, forward * driver + driver / load, forward * load + load / driver


def exact_margin():
    """Phase margin of the true loop, with |T| = 1 found by bisection."""
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        if abs(ideal_loop([middle])[0][0]) > 1:
            low = middle
        else:
            high = middle
    return 180 + math.degrees(np.angle(ideal_loop([low])[0][0])), low


def test_double_injection_of_the_impedances_is_the_true_loop():
    frequency = np.logspace(3, 10, 281)
    true, voltage_gain, current_gain = ideal_loop(frequency)
    assert np.allclose(measure.double_injection(voltage_gain, current_gain), true, rtol=1e-9)
    margin, crossing = exact_margin()
    assert measure.phase_margin(frequency, true)[0] == pytest.approx(margin, abs=0.5)
    assert 45 < margin < 50
    # The series source alone reads the margin far too high.
    assert measure.phase_margin(frequency, voltage_gain)[0] > margin + 15


IDEAL_DECK = """* ideal two-pole loop
.subckt ideal
ro     drive 0    {output_resistance}
co     drive 0    {output_capacitance}
gdrive drive 0    pole 0 {transconductance}
cl     load  0    {load_capacitance}
rl     load  0    {load_resistance}
eamp   amp   0    load 0 1
rp     amp   pole {pole_resistance}
cp     pole  0    {pole_capacitance}
{sources}
.ends ideal
xdut ideal
.control
{body}
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_injection_deck_reads_the_true_margin(tmp_path):
    deck = IDEAL_DECK.format(
        output_resistance=OUTPUT_RESISTANCE, output_capacitance=OUTPUT_CAPACITANCE,
        transconductance=TRANSCONDUCTANCE, load_capacitance=LOAD_CAPACITANCE, load_resistance=LOAD_RESISTANCE,
        pole_resistance=POLE_RESISTANCE, pole_capacitance=POLE_CAPACITANCE,
        sources=loop.injection_sources("drive", "load"),
        body=loop.injection_body("xdut.drive", "xdut.load", "v.xdut.vloop_inject", "i.xdut.iloop_inject", "ideal"))
    spice.run(deck, tmp_path, "ideal")
    frequency, voltage_gain, current_gain = loop.injection_gains(tmp_path, "ideal")
    true, voltage_expected, current_expected = ideal_loop(frequency)
    assert np.allclose(voltage_gain, voltage_expected, rtol=1e-4)
    assert np.allclose(current_gain, current_expected, rtol=1e-4)
    margin, crossing = measure.phase_margin(frequency, measure.double_injection(voltage_gain, current_gain))
    exact, exact_crossing = exact_margin()
    assert margin == pytest.approx(exact, abs=1.0)
    assert crossing == pytest.approx(exact_crossing, rel=0.02)
    assert measure.phase_margin(frequency, voltage_gain)[0] > exact + 15


def test_injection_gains_refuse_garbled_and_unmatched_files(tmp_path):
    rows = "".join(f"{f:.6e} {10.0 / (1 + index)} -1.0\n" for index, f in enumerate(np.logspace(3, 6, 10)))
    (tmp_path / "bad_voltage.txt").write_text(rows)
    with pytest.raises(MeasureError):
        loop.injection_gains(tmp_path, "bad")
    (tmp_path / "bad_current.txt").write_text(rows.replace("-1.0\n", "nan\n", 1))
    with pytest.raises(MeasureError):
        loop.injection_gains(tmp_path, "bad")
    (tmp_path / "bad_current.txt").write_text(rows.replace("e+03", "e+02", 1))
    with pytest.raises(MeasureError):
        loop.injection_gains(tmp_path, "bad")
    (tmp_path / "bad_current.txt").write_text(rows)
    frequency, voltage_gain, current_gain = loop.injection_gains(tmp_path, "bad")
    assert frequency.size == 10 and voltage_gain[0] == 10 - 1j


def test_double_injection_refuses_mismatched_gains():
    with pytest.raises(MeasureError):
        measure.double_injection([10, 5, 1], [10, 5])
    with pytest.raises(MeasureError):
        measure.double_injection([10, np.nan], [10, 5])


# ----------------------------------------------------------------------------
# Worst of several unity crossings
# ----------------------------------------------------------------------------

def shaped_loop(points):
    """A loop gain through (frequency, dB, phase in deg) points, straight between them in log f."""
    frequency = np.logspace(3, 9, 1201)
    where = np.log10([point[0] for point in points])
    decibels = np.interp(np.log10(frequency), where, [point[1] for point in points])
    phase = np.interp(np.log10(frequency), where, [point[2] for point in points])
    return frequency, 10 ** (decibels / 20) * np.exp(1j * np.radians(phase))


def test_phase_margin_takes_the_worse_crossing_in_either_order():
    # Down through one at 1 MHz and again at 10 MHz, back above one between.
    early_worse = [(1e3, 40, -5), (1e6, 0, -150), (2e6, -6, -140), (4e6, 6, -125), (1e7, 0, -120), (1e9, -40, -200)]
    late_worse = [(1e3, 40, -5), (1e6, 0, -120), (2e6, -6, -125), (4e6, 6, -140), (1e7, 0, -150), (1e9, -40, -200)]
    for points, place in ((early_worse, 1e6), (late_worse, 1e7)):
        frequency, gain = shaped_loop(points)
        assert len(measure.unity_crossings(frequency, gain)) == 3
        margin, crossing = measure.phase_margin(frequency, gain)
        assert margin == pytest.approx(30, abs=0.2)
        assert crossing == pytest.approx(place, rel=0.01)


def test_phase_margin_of_a_crossing_past_minus_180_is_negative():
    frequency, gain = shaped_loop([(1e3, 40, -5), (1e6, 0, -200), (1e9, -40, -300)])
    assert measure.phase_margin(frequency, gain)[0] == pytest.approx(-20, abs=0.2)


# ----------------------------------------------------------------------------
# Gain margin
# ----------------------------------------------------------------------------

def three_pole_loop(gain, pole, frequency):
    return gain / (1 + 1j * frequency / pole) ** 3


def test_gain_margin_of_three_equal_poles():
    # Phase is -180 deg at sqrt(3) times the pole, where |T| = gain / 8.
    frequency = np.logspace(2, 9, 1401)
    assert measure.gain_margin(frequency, three_pole_loop(2, 1e5, frequency)) == pytest.approx(
        20 * math.log10(4), abs=0.05)
    assert measure.gain_margin(frequency, three_pole_loop(4, 1e5, frequency)) == pytest.approx(
        20 * math.log10(2), abs=0.05)


def test_gain_margin_takes_the_least_of_several_phase_crossings():
    # The phase passes -180 deg three times, at -14, -11 and -8 dB, then in the reverse order.
    def points(first, last):
        return [(1e3, 40, -5), (1e6, 0, -120), (2e6, first, -170), (3e6, first, -190), (5e6, -11, -190),
                (7e6, -11, -170), (2e7, last, -170), (3e7, last, -190), (1e9, -60, -300)]
    for first, last in ((-14, -8), (-8, -14)):
        frequency, gain = shaped_loop(points(first, last))
        assert measure.gain_margin(frequency, gain) == pytest.approx(8, abs=0.1)


def test_gain_margin_ignores_phase_crossings_below_the_unity_crossing():
    points = [(1e3, 40, -5), (1e4, 30, -200), (1e5, 20, -90), (1e6, 0, -120), (1e7, -12, -180), (1e9, -60, -300)]
    frequency, gain = shaped_loop(points)
    assert measure.gain_margin(frequency, gain) == pytest.approx(12, abs=0.1)


def test_gain_margin_refuses_a_phase_that_never_reaches_minus_180():
    frequency = np.logspace(2, 10, 321)
    with pytest.raises(MeasureError):
        measure.gain_margin(frequency, 1000 / (1 + 1j * frequency / 1e3))


# ----------------------------------------------------------------------------
# Loops that can't be judged
# ----------------------------------------------------------------------------

def test_margins_refuse_a_gain_that_never_crosses_one():
    frequency = np.logspace(2, 4, 50)
    gain = three_pole_loop(1e6, 1e3, frequency)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequency, gain)
    with pytest.raises(MeasureError):
        measure.gain_margin(frequency, gain)


def test_margins_refuse_a_swapped_sign_or_garbled_rows():
    frequency = np.logspace(2, 9, 281)
    gain = three_pole_loop(10, 1e5, frequency)
    for bad_frequency, bad_gain in ((frequency, -gain), (frequency[::-1], gain), (frequency[:-1], gain),
                                    (frequency, np.where(frequency > 1e6, np.nan, gain))):
        with pytest.raises(MeasureError):
            measure.phase_margin(bad_frequency, bad_gain)
        with pytest.raises(MeasureError):
            measure.gain_margin(bad_frequency, bad_gain)
