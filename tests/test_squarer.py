# ============================================================================
# test_squarer.py  tests of the identity error from an I-V
# ============================================================================
import numpy as np
import pytest

from vigquotient import squarer
from vigquotient.measure import MeasureError

GATE = np.linspace(0.4, 2.4, 2001)


def square_law(vt=0.72, k=26e-6):
    return k * np.clip(GATE - vt, 0, None) ** 2


def test_threshold_of_a_square_law():
    assert squarer.threshold(GATE, square_law(0.72)) == pytest.approx(0.72, abs=1e-3)
    assert squarer.threshold(GATE, square_law(0.60)) == pytest.approx(0.60, abs=1e-3)


def test_square_law_divides_exactly():
    ratios = squarer.gain_ratios(GATE, square_law(), 0.72)
    assert ratios == pytest.approx(np.ones(ratios.size), abs=1e-4)
    assert squarer.centred_trim(ratios)[1] == pytest.approx(0, abs=0.02)


def test_threshold_offset_bends_the_curve_as_the_identity_says():
    offset = 0.02
    ratios = squarer.gain_ratios(GATE, square_law(), 0.72, offset)
    expected = (0.3 + offset) / (squarer.DIVISORS + offset) * squarer.DIVISORS / 0.3
    assert ratios == pytest.approx(expected, abs=1e-4)
    # A positive offset raises the gain at high V_B, a negative one lowers it.
    assert ratios[-1] > 1 > squarer.gain_ratios(GATE, square_law(), 0.72, -offset)[-1]


def test_centred_trim_balances_the_ends():
    ratios = np.linspace(1.0, 0.8, squarer.DIVISORS.size)
    gain, error = squarer.centred_trim(ratios)
    weights = 0.3 / squarer.DIVISORS * 100
    ends = np.abs(gain * ratios - 1) * weights
    assert error == pytest.approx(max(ends), rel=1e-6)
    assert ends[0] == pytest.approx(ends[-1], rel=0.02)


def test_threshold_refuses_a_short_sweep():
    with pytest.raises(MeasureError):
        squarer.threshold(GATE[:5], square_law()[:5])
