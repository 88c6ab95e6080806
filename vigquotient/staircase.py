# ============================================================================
# staircase.py  staircase runs, gain trim and power-up operating point
# ============================================================================
import re

import numpy as np

from vigquotient import measure, spice
from vigquotient.measure import MeasureError, settled_value

# The code is picked where V_o(V_C = 0.3 V) - V_o(0) at V_B = 0.5 V, 27 C and
# 3.3 V lies nearest this slope. It is 0.994 of the ideal 0.09 V, the point
# that centres the degenerated squarers' bow over V_B with VTG 10 mV above
# the bare threshold (squarer bench, 27 C, every corner within 0.1 mV).
TRIM_TARGET_SLOPE = 0.0895
TRIM_CODES = range(16)


# The deck benches cannot run the search, so they and the default levels take
# code 5, which the search picks at tt and slow_cold (fast_hot picks 6).
PICKED_CODE = 5


def levels(vb=0.5, vc=0.0, code=PICKED_CODE, shift=0.0):
    return {"vb": vb, "vc": vc, "code": code, "cm_shift": shift}


# ----------------------------------------------------------------------------
# Staircases
# ----------------------------------------------------------------------------
# Every static point is taken from one transient that powers the divider up
# and then steps its controls, as a tester would. The direct operating-point
# search has failed at some corners and mismatch samples.
# The slowest start-up reads 3.04 us (slow_cold, 125 C, V_B = 0.3 V).
POWER_UP = 8e-6
# ngspice has stopped with 'timestep too small' at a few power-ups and control
# edges, at one largest step but not at another; each run is tried at these.
LARGEST_STEPS = ("20n", "50n", "10n")
STEP = 4e-6
# The trim search steps only the code at a fixed V_B, and a full-scale V_C
# step settles within 0.5 us, so its steps are shorter.
TRIM_STEP = 2e-6
EDGE = 10e-9


def staircase(levels, start=POWER_UP, step=STEP, edge=EDGE):
    """A pwl() holding levels[0] until start, then each level for one step."""
    if not levels:
        raise MeasureError("a staircase needs levels")
    points = [(0.0, levels[0])]
    for index, level in enumerate(levels):
        corner = start + index * step
        if index and level != levels[index - 1]:
            points += [(corner, levels[index - 1]), (corner + edge, level)]
    return "pwl(" + " ".join(f"{time:.9g} {level:.6g}" for time, level in points) + ")"


def step_values(time, value, count, start=POWER_UP, step=STEP, read=None):
    """Settled value at the end of each step read, from samples at 0.6, 0.8 and 1.0 of the step."""
    read = [True] * count if read is None else list(read)
    if len(read) != count:
        raise MeasureError("read mask and step count differ")
    if time[0] > start or time[-1] < start + count * step * (1 - 1e-6):
        raise MeasureError("the transient does not cover every step")
    found = []
    for index in (index for index in range(count) if read[index]):
        ends = [start + (index + share) * step for share in (0.6, 0.8, 1.0 - 1e-3)]
        try:
            found.append(settled_value(*np.interp(ends, time, value)))
        except MeasureError as error:
            raise MeasureError(f"step {index}: {error}") from None
    return np.array(found)


STAIRCASE_BODY = """
vcontrol_vb    control_vb    0 {vb}
vcontrol_vc    control_vc    0 {vc}
vcontrol_shift control_shift 0 {shift}
vcontrol_bit3  control_bit3  0 {bit3}
vcontrol_bit2  control_bit2  0 {bit2}
vcontrol_bit1  control_bit1  0 {bit1}
vcontrol_bit0  control_bit0  0 {bit0}
.control
save v(vout) v(vcm)
tran 100n {stop} 0 {largest} uic
let output = v(vout) - v(vcm)
linearize output
wrdata {file} output
.endc
"""
# A large step moves the current into VS, and the threshold loop takes a few
# us to recover, so a change of V_C or of the shift, or a V_B step larger
# than the sweep's own, is held for extra steps before it is read.
HOLD_STEPS = 2
LARGEST_READ_STEP = 0.1


def with_holds(points):
    """Points as (vb, vc, code, shift), each large change held first; returns them and the read mask."""
    held, read = [], []
    for index, point in enumerate(points):
        previous = points[index - 1]
        if index and ((point[1], point[3]) != (previous[1], previous[3])
                      or abs(point[0] - previous[0]) > LARGEST_READ_STEP):
            held += [point] * HOLD_STEPS
            read += [False] * HOLD_STEPS
        held.append(point)
        read.append(True)
    return held, read


def run_with_steps(deck_at, folder, name):
    """Run a transient deck at the first largest step that finishes."""
    failures = []
    for largest in LARGEST_STEPS:
        try:
            return spice.run(deck_at(largest), folder, name)
        except MeasureError as error:
            if "timestep too small" not in str(error).lower():
                raise
            failures.append(largest)
    raise MeasureError(f"{name}: timestep too small at every largest step ({', '.join(failures)})")


def run_staircase(header, netlist, folder, name, points, step=STEP):
    """Settled V_o at each (vb, vc, code, shift) point, in order."""
    if not points:
        raise MeasureError("a staircase needs points")
    held, read = with_holds(points)
    columns = list(zip(*held))
    levels_of = {"vb": staircase(list(columns[0]), step=step), "vc": staircase(list(columns[1]), step=step),
                 "shift": staircase(list(columns[3]), step=step)}
    # Each trim bit gets its own ramp, since a code's bits change at once.
    levels_of.update({f"bit{bit}": staircase([(code >> bit) & 1 for code in columns[2]], step=step)
                      for bit in range(4)})
    body = STAIRCASE_BODY.format(**levels_of, stop=f"{POWER_UP + len(held) * step:.9g}", file=f"{name}.txt",
                                 largest="{largest}")
    static = spice.bench_levels(["vcontrol_vb", "vcontrol_vc", "vcontrol_shift"] + [f"vcontrol_bit{bit}" for bit in range(4)])
    run_with_steps(lambda largest: spice.divider_deck(name, header, netlist, levels(),
                                                      body.replace("{largest}", largest), static=static), folder, name)
    table = measure.read_table(folder / f"{name}.txt", 2)
    return step_values(table[:, 0], table[:, 1], len(held), step=step, read=read)


# ----------------------------------------------------------------------------
# Gain trim
# ----------------------------------------------------------------------------

# The segments add currents, so the slope of any code is that of code 0 plus
# the steps that its bits add, and five codes give all sixteen.
TRIM_BASIS = (0, 1, 2, 4, 8)


def trim_search(header, netlist, folder):
    """The code whose slope at V_B = 0.5 V, 27 C and 3.3 V is nearest the target."""
    points = [(0.5, dividend, code, 0.0) for dividend in (0.0, 0.3) for code in TRIM_BASIS]
    outputs = run_staircase(spice.at_conditions(header, temp=27, vdd=3.3), netlist, folder, "trim", points,
                            step=TRIM_STEP)
    measured = slopes_by_code((code, dividend, output) for (_, dividend, code, _), output in zip(points, outputs))
    slopes = slopes_from_basis(measured)
    return measure.pick_trim(slopes, TRIM_TARGET_SLOPE), slopes


def slopes_from_basis(measured):
    """Slopes of codes 0 to 15 from those of codes 0, 1, 2, 4 and 8."""
    if sorted(measured) != sorted(TRIM_BASIS):
        raise MeasureError(f"trim basis measured codes {sorted(measured)}")
    steps = [measured[1 << bit] - measured[0] for bit in range(4)]
    return {code: measured[0] + sum(steps[bit] for bit in range(4) if code >> bit & 1) for code in TRIM_CODES}


def slopes_by_code(table):
    """{code: V_o(V_C = 0.3 V) - V_o(0)} from rows of code, V_C and V_o."""
    found = {}
    for code, dividend, output in table:
        found.setdefault(int(round(code)), {})[round(dividend, 3)] = output
    slopes = {}
    for code, outputs in found.items():
        if sorted(outputs) != [0.0, 0.3]:
            raise MeasureError(f"trim code {code} lacks V_C = 0 or 0.3 V")
        slopes[code] = outputs[0.3] - outputs[0.0]
    return slopes

# ----------------------------------------------------------------------------
# Operating point from a power-up
# ----------------------------------------------------------------------------

POWER_UP_BODY = """
.control
tran 100n {stop} 0 {largest} uic
wrnodev {file}
.endc
"""


def steady_supplies(static):
    """The bench levels with every power-up ramp at its final value, for op and ac."""
    steady, count = re.subn(r"pwl\(0 0 1u (\{[^}]*\})\)", r"\1", static)
    if not re.search(r"(?m)^vsupply\s+vdd\s+0\s+\{vdd\}", steady) or count < 2:
        raise MeasureError("bench levels lack the ramped supplies")
    return steady


STEADY = steady_supplies(spice.bench_levels())


def power_up_nodeset(header, netlist, folder, name, parameters, top=None):
    """A .nodeset of every node, taken at the end of a power-up transient."""
    body = POWER_UP_BODY.format(stop=f"{POWER_UP:.9g}", file=f"{name}.ic", largest="{largest}")
    run_with_steps(lambda largest: spice.divider_deck(name, header, netlist, parameters,
                                                      body.replace("{largest}", largest), top=top), folder, name)
    return nodeset_from_ic((folder / f"{name}.ic").read_text())


def nodeset_from_ic(text):
    """.ic lines of wrnodev as .nodeset lines; nothing else may be in the file."""
    lines = []
    for line in text.splitlines():
        if not line.strip() or line.startswith("*"):
            continue
        parts = line.split()
        if len(parts) != 4 or parts[0] != ".ic" or parts[2] != "=":
            raise MeasureError(f"unparsed node line: {line.strip()[:60]}")
        lines.append(f".nodeset {parts[1]}={parts[3]}")
    if not lines:
        raise MeasureError("no node voltages written")
    return "\n".join(lines) + "\n"
