# ============================================================================
# squarer.py  square-law identity error from a measured squarer I-V
# ============================================================================
import numpy as np

from vigquotient.measure import FULL_SCALE, MeasureError

REFERENCE = 0.3
DIVISORS = np.round(np.arange(0.30, 0.8001, 0.05), 2)
FIT_OVERDRIVES = (0.15, 0.86)


def threshold(gate, current, rounds=20):
    """Extrapolated threshold of sqrt(I), fitted over the squarers' working overdrives."""
    gate = np.asarray(gate, float)
    root = np.sqrt(np.clip(np.asarray(current, float), 0, None))
    if gate.size < 10 or np.any(np.diff(gate) <= 0):
        raise MeasureError("I-V needs ten or more rising gate points")
    rise = np.gradient(root, gate)
    steepest = np.argmax(rise)
    if rise[steepest] <= 0:
        raise MeasureError("the I-V carries no current that rises with the gate")
    guess = gate[steepest] - root[steepest] / rise[steepest]
    for _ in range(rounds):
        keep = (gate >= guess + FIT_OVERDRIVES[0]) & (gate <= guess + FIT_OVERDRIVES[1])
        if keep.sum() < 5:
            raise MeasureError("the I-V does not cover the working overdrives")
        slope, intercept = np.polyfit(gate[keep], root[keep], 1)
        if slope <= 0:
            raise MeasureError("sqrt(I) does not rise with the gate")
        guess, previous = -intercept / slope, guess
        if abs(guess - previous) < 1e-6:
            break
    return guess


def quotient(gate, current, vt, divisor, dividend, offset=0.0):
    """V_o that balances the four squarers, with every overdrive taken from vt + offset."""
    law = lambda overdrive: np.interp(vt + offset + overdrive, gate, current)
    balance = lambda vo: (law(divisor - vo) - law(divisor + vo)
                          + law(REFERENCE + dividend / 2) - law(REFERENCE - dividend / 2))
    low, high = -0.3, 0.3
    if balance(low) * balance(high) > 0:
        raise MeasureError(f"no balance at V_B = {divisor} V")
    for _ in range(60):
        middle = (low + high) / 2
        if balance(low) * balance(middle) <= 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def gain_ratios(gate, current, vt, offset=0.0):
    """V_o against 0.15 V_C/V_B at V_C = 0.3 V, for each divisor."""
    return np.array([quotient(gate, current, vt, divisor, 0.3, offset) / (FULL_SCALE * 0.3 / divisor)
                     for divisor in DIVISORS])


def centred_trim(ratios):
    """The gain that minimises the worst error over V_B, and that error in % FS."""
    weights = (FULL_SCALE * 0.3 / DIVISORS) / FULL_SCALE * 100
    best = None
    for gain in np.linspace(0.8, 1.3, 5001):
        error = np.max(np.abs(gain * ratios - 1) * weights)
        if best is None or error < best[1]:
            best = (gain, error)
    return best
