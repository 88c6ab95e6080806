# ============================================================================
# model.py  fitted behavioural model of the divider
# ============================================================================
import math
from dataclasses import dataclass, field

import numpy as np

from vigquotient.measure import FULL_SCALE, MeasureError

REFERENCE = 0.3
LAW_DEGREE = 5
LAW_OVERDRIVES = (0.10, 0.95)
# A fit that misses its own points by more than this share of the largest
# current cannot carry a bow of a few tenths of a percent.
LAW_RESIDUAL = 2e-4
HALF_POWER = 1 / math.sqrt(2)


# ----------------------------------------------------------------------------
# Squarer law
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class SquarerLaw:
    """Drain current against overdrive, I = sum c_k v^k, with v counted from the bare threshold."""

    coefficients: tuple

    @classmethod
    def square(cls, k):
        return cls((0.0, 0.0, k) + (0.0,) * (LAW_DEGREE - 2))

    @classmethod
    def fit(cls, overdrive, current):
        overdrive = np.asarray(overdrive, float)
        current = np.asarray(current, float)
        if overdrive.shape != current.shape or overdrive.size < 10 or np.any(np.diff(overdrive) <= 0):
            raise MeasureError("squarer I-V needs ten or more rising overdrive points, one current each")
        keep = (overdrive >= LAW_OVERDRIVES[0]) & (overdrive <= LAW_OVERDRIVES[1])
        if keep.sum() < 2 * LAW_DEGREE or overdrive[0] > LAW_OVERDRIVES[0] or overdrive[-1] < LAW_OVERDRIVES[1]:
            raise MeasureError(f"squarer I-V does not cover overdrives {LAW_OVERDRIVES[0]} to {LAW_OVERDRIVES[1]} V")
        powers = np.vander(overdrive[keep], LAW_DEGREE + 1, increasing=True)
        coefficients, *_ = np.linalg.lstsq(powers, current[keep], rcond=None)
        residual = np.max(np.abs(powers @ coefficients - current[keep]))
        if residual > LAW_RESIDUAL * np.max(np.abs(current[keep])):
            raise MeasureError(f"squarer law misses its I-V by {residual * 1e9:.1f} nA")
        return cls(tuple(float(value) for value in coefficients))

    def current(self, overdrive):
        return np.polynomial.polynomial.polyval(overdrive, self.coefficients)

    def slope(self, overdrive):
        derivative = np.polynomial.polynomial.polyder(self.coefficients)
        return np.polynomial.polynomial.polyval(overdrive, derivative)

    @property
    def k(self):
        """Square-law K, the slope of I against v^2 between 0.3 and 0.5 V of overdrive."""
        return float((self.current(0.5) - self.current(0.3)) / (0.5 ** 2 - 0.3 ** 2))


# ----------------------------------------------------------------------------
# Adders and buffer
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Adder:
    """A pool's error OUT - IN - (P - M) = offset + gain_error (P - M)."""

    offset: float = 0.0
    gain_error: float = 0.0

    def error(self, difference):
        return self.offset + self.gain_error * difference


# ----------------------------------------------------------------------------
# Divider
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Divider:
    divisor: SquarerLaw
    dividend: SquarerLaw
    threshold_offset: float = 0.0
    pool_x: Adder = field(default_factory=Adder)
    pool_a: Adder = field(default_factory=Adder)
    pool_b: Adder = field(default_factory=Adder)
    buffer_offset: float = 0.0
    # output pole: capacitance and conductance at N
    node_capacitance: float = 1.7e-12
    node_conductance: float = 0.0
    reference: float = REFERENCE
    # systematic current into N with the pairs balanced, and mismatch steps
    node_current: float = 0.0
    dividend_skew: float = 0.0
    mirror_error: float = 0.0
    # buffer's own response as rows of frequency, real and imaginary part
    buffer_response: tuple = ()

    # The dividend pair sees V_R + delta +- V_C/2. Pool X forms X - VTG, and
    # pools A and B subtract and add N - VCM to it. Both sums meet at N, where
    # the balance below leaves no current for C_N.
    def drives(self, divisor, dividend, output):
        x = divisor + self.pool_x.error(divisor)
        divisor_a = x - output + self.pool_a.error(-output) + self.threshold_offset
        divisor_b = x + output + self.pool_b.error(output) + self.threshold_offset
        dividend_p = self.reference + self.threshold_offset + dividend / 2 + self.dividend_skew
        dividend_n = self.reference + self.threshold_offset - dividend / 2
        return divisor_a, divisor_b, dividend_p, dividend_n

    def current_into_n(self, divisor, dividend, output):
        a, b, p, n = self.drives(divisor, dividend, output)
        return ((1 + self.mirror_error) * (self.divisor.current(a) + self.dividend.current(p))
                - self.divisor.current(b) - self.dividend.current(n)
                + self.node_current - self.node_conductance * output)

    def node_output(self, divisor, dividend):
        """N - VCM where no current is left at N, by bisection."""
        low, high = -0.4, 0.4
        at_low = self.current_into_n(divisor, dividend, low)
        if at_low * self.current_into_n(divisor, dividend, high) > 0:
            raise MeasureError(f"no balance at V_B = {divisor} V, V_C = {dividend} V")
        for _ in range(80):
            middle = (low + high) / 2
            at_middle = self.current_into_n(divisor, dividend, middle)
            if (at_middle > 0) == (at_low > 0):
                low, at_low = middle, at_middle
            else:
                high = middle
        return (low + high) / 2

    def output(self, divisor, dividend):
        """VOUT - VCM."""
        return self.node_output(divisor, dividend) + self.buffer_offset

    def loop_transconductance(self, divisor, dividend):
        """d(current out of N)/d(N), the divider loop's gm at its balance."""
        output = self.node_output(divisor, dividend)
        a, b, _, _ = self.drives(divisor, dividend, output)
        return float(self.divisor.slope(a) + self.divisor.slope(b) + self.node_conductance)

    def pole_hz(self, divisor, dividend=0.0):
        """The divider loop's closed-loop pole, gm / (2 pi C_N)."""
        return self.loop_transconductance(divisor, dividend) / (2 * math.pi * self.node_capacitance)

    def response(self, divisor, frequency):
        """V_o over its low-frequency value: the loop's pole at N, then the buffer."""
        frequency = np.asarray(frequency, float)
        loop = 1 / (1 + 1j * frequency / self.pole_hz(divisor))
        if not self.buffer_response:
            return loop
        table = np.asarray(self.buffer_response, float)
        if table.ndim != 2 or table.shape[1] != 3 or np.any(np.diff(table[:, 0]) <= 0):
            raise MeasureError("buffer response needs rising frequencies with a real and imaginary part")
        if frequency.max() > table[-1, 0] or frequency.min() < table[0, 0]:
            raise MeasureError("buffer response does not cover the frequencies asked")
        follower = np.interp(frequency, table[:, 0], table[:, 1]) + 1j * np.interp(frequency, table[:, 0], table[:, 2])
        follower_dc = table[0, 1] + 1j * table[0, 2]
        return loop * follower / follower_dc

    def bandwidth_hz(self, divisor):
        """Where the response first falls 3 dB below its low-frequency value."""
        pole = self.pole_hz(divisor)
        low = pole / 100
        high = 100 * pole
        if self.buffer_response:
            low = max(low, self.buffer_response[0][0])
            high = min(high, self.buffer_response[-1][0])
        frequency = np.logspace(math.log10(low), math.log10(high), 2001)
        magnitude = np.abs(self.response(divisor, frequency))
        below = np.nonzero(magnitude < HALF_POWER)[0]
        if below.size == 0 or below[0] == 0:
            raise MeasureError("no -3 dB point inside the buffer's table")
        low, high = frequency[below[0] - 1], frequency[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(self.response(divisor, middle)) < HALF_POWER:
                high = middle
            else:
                low = middle
        return float(math.sqrt(low * high))


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def ideal(divisor, dividend):
    return FULL_SCALE * np.asarray(dividend, float) / np.asarray(divisor, float)


def error_pct_fs(model_output, reference_output):
    """Worst |model - reference| in % of full scale."""
    model_output = np.asarray(model_output, float)
    reference_output = np.asarray(reference_output, float)
    if model_output.shape != reference_output.shape or model_output.size == 0:
        raise MeasureError("model and reference need the same points")
    return float(np.max(np.abs(model_output - reference_output)) / FULL_SCALE * 100)


# Output offset sigma from matched pairs, each (name, sigma of its
# difference in V, gain from that difference to V_o).
def offset_sigma(terms):
    if not terms:
        raise MeasureError("no mismatch terms")
    for name, sigma, gain in terms:
        if not (sigma >= 0 and math.isfinite(gain)):
            raise MeasureError(f"mismatch term {name} is not a sigma and a gain")
    return math.sqrt(sum((sigma * gain) ** 2 for _, sigma, gain in terms))
