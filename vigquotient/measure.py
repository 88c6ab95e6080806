# ============================================================================
# measure.py  figures from ngspice data files
# ============================================================================
import math
import re
from pathlib import Path

import numpy as np

FULL_SCALE = 0.15


class MeasureError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Data files
# ----------------------------------------------------------------------------

def read_table(path, columns):
    """Rows of a wrdata file, as an array with the given number of columns."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}") from None
        if len(values) != columns or not all(map(math.isfinite, values)):
            raise MeasureError(f"{path}:{number}: expected {columns} finite numbers, read {line.strip()[:60]}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two rows")
    return np.array(rows)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def double_injection(voltage_gain, current_gain):
    """Loop gain from a series voltage and a shunt current injection at one break.

    T = (T_v T_i - 1) / (T_v + T_i + 2), which holds whatever the impedances
    on either side of the break.
    """
    voltage_gain = np.asarray(voltage_gain, complex)
    current_gain = np.asarray(current_gain, complex)
    if voltage_gain.shape != current_gain.shape or voltage_gain.size < 2:
        raise MeasureError("the two injections need one value each at the same frequencies")
    if not (np.all(np.isfinite(voltage_gain)) and np.all(np.isfinite(current_gain))):
        raise MeasureError("an injection's loop gain is not finite")
    denominator = voltage_gain + current_gain + 2
    if np.any(denominator == 0):
        raise MeasureError("the injections do not combine: T_v + T_i = -2")
    return (voltage_gain * current_gain - 1) / denominator


def loop_phase(frequency, loop_gain):
    """Checked rising frequencies, |T| and unwrapped phase (deg) of a loop gain."""
    frequency = np.asarray(frequency, float)
    loop_gain = np.asarray(loop_gain, complex)
    if frequency.size != loop_gain.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("loop gain needs rising frequencies, one value each")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(loop_gain))) or frequency[0] <= 0:
        raise MeasureError("loop gain has a value that is not finite")
    if loop_gain[0].real <= 0 or abs(loop_gain[0]) <= 1:
        raise MeasureError(f"loop gain at {frequency[0]:.3g} Hz is {loop_gain[0]:.3g}, not above one and positive")
    if np.any(loop_gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    return frequency, np.abs(loop_gain), np.degrees(np.unwrap(np.angle(loop_gain)))


def crossings(frequency, level, other, threshold):
    """(frequency, other) where level passes threshold, interpolated in log f."""
    found = []
    above = level > threshold
    for before in np.nonzero(above[:-1] != above[1:])[0]:
        after = before + 1
        share = (level[before] - threshold) / (level[before] - level[after])
        log_frequency = math.log(frequency[before]) + share * (math.log(frequency[after]) - math.log(frequency[before]))
        found.append((math.exp(log_frequency), other[before] + share * (other[after] - other[before])))
    return found


def unity_crossings(frequency, loop_gain):
    """(frequency, phase in deg) at every point where |T| passes one."""
    frequency, magnitude, phase = loop_phase(frequency, loop_gain)
    found = crossings(frequency, np.log(magnitude), phase, 0.0)
    if not found:
        raise MeasureError(f"loop gain never falls below one up to {frequency[-1]:.3g} Hz")
    return found


def phase_margin(frequency, loop_gain):
    """Phase margin (deg) at the worst unity crossing of T(f), and that crossing's frequency (Hz).

    T is taken with the sign that makes it large and positive at low
    frequency. The margin at a crossing is 180 deg plus its phase, taken
    within +-180 deg, so a crossing past -180 deg reads negative.
    """
    margins = [((180.0 + phase + 180.0) % 360.0 - 180.0, crossing)
               for crossing, phase in unity_crossings(frequency, loop_gain)]
    return min(margins)


def gain_margin(frequency, loop_gain):
    """Gain margin (dB): the least 1/|T| where the phase passes -180 deg (mod 360) above the first unity crossing.

    A loop whose phase never gets there inside the sweep fails, because its
    margin is then unknown rather than infinite.
    """
    first = unity_crossings(frequency, loop_gain)[0][0]
    frequency, magnitude, phase = loop_phase(frequency, loop_gain)
    turns = np.floor((phase + 180.0) / 360.0)
    # Every change of the turn count is a passage through -180 deg.
    found = []
    for before in np.nonzero(np.diff(turns) != 0)[0]:
        after = before + 1
        edge = -180.0 + 360.0 * max(turns[before], turns[after])
        share = (phase[before] - edge) / (phase[before] - phase[after])
        log_frequency = math.log(frequency[before]) + share * (math.log(frequency[after]) - math.log(frequency[before]))
        log_gain = math.log(magnitude[before]) + share * (math.log(magnitude[after]) - math.log(magnitude[before]))
        if math.exp(log_frequency) > first:
            found.append(-20 * log_gain / math.log(10))
    if not found:
        raise MeasureError(f"phase never reaches -180 deg between the unity crossing and {frequency[-1]:.3g} Hz")
    return min(found)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_time(time, value, final, band, start=0.0):
    """Time from start until value last enters final +- band and stays."""
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size != value.size or time.size < 2:
        raise MeasureError("settling needs matching time and value rows")
    if band <= 0:
        raise MeasureError("settling band must be positive")
    outside = np.nonzero(np.abs(value - final) > band)[0]
    if outside.size and outside[-1] == time.size - 1:
        raise MeasureError(f"still outside +-{band:g} of {final:g} at the end of the run")
    if not outside.size:
        return max(time[0] - start, 0.0)
    return time[outside[-1] + 1] - start


# ----------------------------------------------------------------------------
# Transfer error
# ----------------------------------------------------------------------------

def ideal_quotient(divisor, dividend):
    divisor = np.asarray(divisor, float)
    if np.any(divisor <= 0):
        raise MeasureError("divisor must be positive")
    return FULL_SCALE * np.asarray(dividend, float) / divisor


def error_pct_fs(divisor, dividend, output):
    """Worst |V_o - 0.15 V_C/V_B| over the points, in % of full scale."""
    output = np.asarray(output, float)
    if output.size == 0 or not np.all(np.isfinite(output)):
        raise MeasureError("no finite outputs to judge")
    return float(np.max(np.abs(output - ideal_quotient(divisor, dividend)))) / FULL_SCALE * 100


def systematic_offset(divisor, dividend, output):
    """{V_B: half the sum of V_o at V_C = +0.3 and -0.3 V}, the output's even part."""
    found = {}
    for vb, vc, vo in zip(divisor, dividend, output):
        found.setdefault(round(float(vb), 3), {})[round(float(vc), 3)] = float(vo)
    offsets = {}
    for vb, outputs in sorted(found.items()):
        if 0.3 not in outputs or -0.3 not in outputs:
            raise MeasureError(f"V_B = {vb} V lacks V_C of +0.3 or -0.3 V")
        offsets[vb] = (outputs[0.3] + outputs[-0.3]) / 2
    if not offsets:
        raise MeasureError("no points for the systematic offset")
    return offsets


# ----------------------------------------------------------------------------
# Gain trim
# ----------------------------------------------------------------------------

def pick_trim(slopes, target):
    """The code whose slope lies nearest the target; the lower code on a tie."""
    if not slopes:
        raise MeasureError("no trim codes measured")
    for code, slope in slopes.items():
        if not math.isfinite(slope):
            raise MeasureError(f"trim code {code} has no slope")
    return min(sorted(slopes), key=lambda code: abs(slopes[code] - target))


# ----------------------------------------------------------------------------
# Frequency response
# ----------------------------------------------------------------------------

def bandwidth(frequency, response):
    """Frequency (Hz) where |response| first falls 3 dB below its first value."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response, complex))
    if frequency.size != magnitude.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("response needs rising frequencies, one value each")
    if magnitude[0] <= 0:
        raise MeasureError("response is zero at the lowest frequency")
    limit = magnitude[0] / math.sqrt(2)
    below = np.nonzero(magnitude < limit)[0]
    if below.size == 0:
        raise MeasureError("response never falls 3 dB")
    after = below[0]
    before = after - 1
    share = (magnitude[before] - limit) / (magnitude[before] - magnitude[after])
    return math.exp(math.log(frequency[before]) + share * (math.log(frequency[after]) - math.log(frequency[before])))


# ----------------------------------------------------------------------------
# Three-point gain
# ----------------------------------------------------------------------------

def fitted_slope(inputs, outputs):
    """Least-squares slope of outputs against inputs."""
    inputs = np.asarray(inputs, float)
    outputs = np.asarray(outputs, float)
    if inputs.size != outputs.size or inputs.size < 2:
        raise MeasureError("a slope needs two or more matching points")
    spread = np.sum((inputs - inputs.mean()) ** 2)
    if spread <= 0:
        raise MeasureError("inputs do not differ")
    return float(np.sum((inputs - inputs.mean()) * (outputs - outputs.mean())) / spread)


def gain_error_pct(test_gain, normal_gain):
    if normal_gain == 0:
        raise MeasureError("normal gain is zero")
    return abs(test_gain - normal_gain) / abs(normal_gain) * 100


# ----------------------------------------------------------------------------
# Printed values
# ----------------------------------------------------------------------------

PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def printed_values(text):
    """{name: value} of the 'name = number' lines of a log; a repeated name keeps its last value."""
    found = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if not match:
            continue
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return found


def worst(values, names):
    """Largest of the named values; each must be there and finite."""
    missing = [name for name in names if name not in values]
    if missing:
        raise MeasureError(f"values not printed: {', '.join(missing)}")
    if not all(math.isfinite(values[name]) for name in names):
        raise MeasureError("a value to compare is not finite")
    return max(values[name] for name in names)


# ----------------------------------------------------------------------------
# Response shape and step settling
# ----------------------------------------------------------------------------

def response_magnitude(frequency, response):
    """|response| over rising frequencies, checked; the first value must not be zero."""
    frequency = np.asarray(frequency, float)
    magnitude = np.abs(np.asarray(response, complex))
    if frequency.size != magnitude.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("response needs rising frequencies, one value each")
    if not np.all(np.isfinite(magnitude)):
        raise MeasureError("response is not finite")
    if magnitude[0] <= 0:
        raise MeasureError("response is zero at the lowest frequency")
    return frequency, magnitude


def peaking_db(frequency, response):
    """Largest |response| over its value at the lowest frequency, in dB; 0 when it never rises."""
    _, magnitude = response_magnitude(frequency, response)
    return max(20 * math.log10(magnitude.max() / magnitude[0]), 0.0)


def relative_response(frequency, response, point):
    """|response| at point over its value at the lowest frequency, interpolated in log frequency."""
    frequency, magnitude = response_magnitude(frequency, response)
    if not frequency[0] <= point <= frequency[-1]:
        raise MeasureError(f"{point:g} Hz lies outside the swept {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(point), np.log(frequency), magnitude)) / magnitude[0]


def settled_value(first, second, third, spacing_free_limit=0.05e-3, largest_correction=2e-3):
    """Final value of an exponential tail from three equally spaced samples.

    A tail still moving is taken to its limit, v3 + d2 r / (1 - r) with
    r = d2 / d1, which holds for a damped ring (r < 0) too. A tail that does
    not shrink by a steady ratio fails.
    """
    first_step, second_step = second - first, third - second
    if abs(second_step) <= spacing_free_limit:
        return third
    ratio = second_step / first_step if first_step else float("inf")
    if not 0 < abs(ratio) < 0.9:
        raise MeasureError(f"output is not settling (steps {first_step * 1000:.3f} and {second_step * 1000:.3f} mV)")
    correction = second_step * ratio / (1 - ratio)
    if abs(correction) > largest_correction:
        raise MeasureError(f"output is {correction * 1000:.2f} mV from its final value at the end of a step")
    return third + correction


def held_level(time, value, stop, hold):
    """Final level of a hold ending at stop, from samples at 0.6, 0.8 and 1.0 of it."""
    return float(settled_value(*np.interp([stop - 0.4 * hold, stop - 0.2 * hold, stop], time, value)))


def step_settling(time, value, edges, hold, band, least_step):
    """Time from each edge to the last entry into +-band of the level that its hold settles to.

    Every edge is followed by a hold of its own, over which the output must
    step by at least least_step.
    """
    time = np.asarray(time, float)
    value = np.asarray(value, float)
    if time.size != value.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("settling needs rising times, one value each")
    if not np.all(np.isfinite(value)):
        raise MeasureError("output is not finite")
    if not edges or hold <= 0:
        raise MeasureError("settling needs edges and a hold")
    if any(later - earlier < hold * (1 - 1e-9) for earlier, later in zip(edges, edges[1:])):
        raise MeasureError("edges come closer than one hold")
    times = []
    for edge in edges:
        if edge <= time[0] or edge + hold > time[-1] * (1 + 1e-9):
            raise MeasureError(f"the run does not cover the edge at {edge:g} s and its hold")
        final = held_level(time, value, edge + hold, hold)
        before = float(np.interp(edge, time, value))
        if abs(final - before) < least_step:
            raise MeasureError(f"output steps {abs(final - before) * 1000:.2f} mV at {edge:g} s, "
                               f"under {least_step * 1000:.1f} mV")
        inside = (time >= edge) & (time <= edge + hold)
        times.append(settle_time(time[inside], value[inside], final, band, start=edge))
    return times
