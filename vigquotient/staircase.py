# ============================================================================
# staircase.py  staircase runs, gain trim and power-up operating point
# ============================================================================
import re

import numpy as np

from vigquotient import measure, spice
from vigquotient.measure import MeasureError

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
# Transients
# ----------------------------------------------------------------------------
# The slowest start-up reads 2.82 us (slow_cold, 125 C, V_B = 0.3 V).
POWER_UP = 8e-6
# ngspice has stopped with 'timestep too small' at a few power-ups and control
# edges, at one largest step but not at another; each run is tried at these.
LARGEST_STEPS = ("20n", "50n", "10n")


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


# ----------------------------------------------------------------------------
# Static sweeps
# ----------------------------------------------------------------------------
# A power-up transient at the first point gives the operating point, and one
# dc sweep of an index source then walks the controls from point to point,
# each point solved from the one before, with SUBSTEPS steps between points
# so that a large change is taken in small ones. The direct operating-point
# search from zero has failed at some corners and samples, and a transient
# staircase cost a whole-divider run some minutes.
SUBSTEPS = 4
CONTROLS = ["vcontrol_vb", "vcontrol_vc", "vcontrol_shift"] + [f"vcontrol_bit{bit}" for bit in range(4)]
# The first point must read the level that the power-up reached.
LARGEST_START_DIFFERENCE = 1e-3

INDEX_SOURCES = """
vstatic_index  static_index  0 0
bcontrol_vb    control_vb    0 v = {vb}
bcontrol_vc    control_vc    0 v = {vc}
bcontrol_shift control_shift 0 v = {shift}
bcontrol_bit3  control_bit3  0 v = {bit3}
bcontrol_bit2  control_bit2  0 v = {bit2}
bcontrol_bit1  control_bit1  0 v = {bit1}
bcontrol_bit0  control_bit0  0 v = {bit0}
"""

STATIC_CONTROL = """.control
save v(vout) v(vcm)
{sweep}
let output = v(vout) - v(vcm)
wrdata {file} output
{record}.endc
"""


def index_levels(levels):
    """An expression of v(static_index) that is levels[k] at index k and straight between."""
    if not levels:
        raise MeasureError("a static sweep needs levels")
    if len(levels) == 1:
        return f"{levels[0]:.6g}"
    return "pwl(v(static_index), " + ", ".join(f"{index}, {level:.6g}" for index, level in enumerate(levels)) + ")"


def index_sources(points):
    """The index source and the control sources that it walks through points of (vb, vc, code, shift)."""
    if not points:
        raise MeasureError("a static sweep needs points")
    columns = list(zip(*points))
    levels_of = {"vb": index_levels(columns[0]), "vc": index_levels(columns[1]), "shift": index_levels(columns[3])}
    levels_of.update({f"bit{bit}": index_levels([(int(code) >> bit) & 1 for code in columns[2]]) for bit in range(4)})
    return INDEX_SOURCES.format(**levels_of)


def index_sweep(count):
    """The dc sweep of the index source over count points."""
    return f"dc vstatic_index 0 {count - 1} {1 / SUBSTEPS:.6g}"


def static_body(points, file, nodes=None):
    """Index-driven control sources and a dc sweep through points of (vb, vc, code, shift).

    With nodes, the node voltages at the last point are written there too.
    """
    record = f"wrnodev {nodes}\n" if nodes else ""
    return index_sources(points) + STATIC_CONTROL.format(sweep=index_sweep(len(points)), file=file, record=record)


def point_values(index, value, count):
    """The value at each whole index 0 to count - 1 of a dc sweep's table."""
    found = []
    for point in range(count):
        rows = np.nonzero(np.abs(index - point) < 1e-6)[0]
        if rows.size != 1:
            raise MeasureError(f"the sweep has {rows.size} rows at point {point}")
        found.append(value[rows[0]])
    return np.array(found)


def nodeset_output(nodeset):
    """V(vout) - V(vcm) in a .nodeset of the whole bench."""
    found = dict(re.findall(r"(?m)^\.nodeset v\((vout|vcm)\)=(\S+)$", nodeset))
    if sorted(found) != ["vcm", "vout"]:
        raise MeasureError("the power-up wrote no level of vout or vcm")
    return float(found["vout"]) - float(found["vcm"])


def static_sweep(header, netlist, folder, name, nodeset, points, top=None, nodes=False):
    """Static V_o at each point, walked from the solved first point that nodeset holds.

    With nodes, a .nodeset of the last point is returned as well.
    """
    static = steady_supplies(spice.bench_levels(CONTROLS))
    body = static_body(points, f"{name}.txt", f"{name}.ic" if nodes else None)
    deck = spice.divider_deck(name, header, netlist, levels(), nodeset + body, top=top, static=static)
    spice.run(deck, folder, name)
    table = measure.read_table(folder / f"{name}.txt", 2)
    outputs = point_values(table[:, 0], table[:, 1], len(points))
    start = nodeset_output(nodeset)
    if abs(outputs[0] - start) > LARGEST_START_DIFFERENCE:
        raise MeasureError(f"{name}: the first point reads {outputs[0] * 1000:.2f} mV, "
                           f"the power-up {start * 1000:.2f} mV")
    if nodes:
        return outputs, nodeset_from_ic((folder / f"{name}.ic").read_text())
    return outputs


def run_staircase(header, netlist, folder, name, points):
    """Static V_o at each (vb, vc, code, shift) point, in order, from a power-up at the first."""
    if not points:
        raise MeasureError("a staircase needs points")
    first = points[0]
    nodeset = power_up_nodeset(header, netlist, folder, f"{name}_power_up",
                               levels(vb=first[0], vc=first[1], code=int(first[2]), shift=first[3]))
    return static_sweep(header, netlist, folder, name, nodeset, points)


def moved_nodeset(header, netlist, folder, name, nodeset, start, end, top=None):
    """A .nodeset at the point end, walked by a dc sweep from the solved point start."""
    _, moved = static_sweep(header, netlist, folder, name, nodeset, [start, end], top=top, nodes=True)
    # The index source exists in the sweep's deck alone.
    return "".join(line + "\n" for line in moved.splitlines() if not line.startswith(".nodeset v(static_index)="))


# ----------------------------------------------------------------------------
# Gain trim
# ----------------------------------------------------------------------------

# The segments add currents, so the slope of any code is that of code 0 plus
# the steps that its bits add, and five codes give all sixteen.
TRIM_BASIS = (0, 1, 2, 4, 8)


def trim_search(header, netlist, folder):
    """The code whose slope at V_B = 0.5 V, 27 C and 3.3 V is nearest the target."""
    points = [(0.5, dividend, code, 0.0) for dividend in (0.0, 0.3) for code in TRIM_BASIS]
    outputs = run_staircase(spice.at_conditions(header, temp=27, vdd=3.3), netlist, folder, "trim", points)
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
