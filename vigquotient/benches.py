# ============================================================================
# benches.py  command benches of the whole divider
# ============================================================================
import re
import sys

import numpy as np

from vigquotient import measure, spice, squarer
from vigquotient.measure import FULL_SCALE, MeasureError

# The code is picked where V_o(V_C = 0.3 V) - V_o(0) at V_B = 0.5 V, 27 C and
# 3.3 V lies nearest this slope. It is 0.994 of the ideal 0.09 V, the point
# that centres the degenerated squarers' bow over V_B with VTG 10 mV above
# the bare threshold (squarer bench, 27 C, every corner within 0.1 mV).
TRIM_TARGET_SLOPE = 0.0895
TRIM_CODES = range(16)
DIVISOR_POINTS = [round(0.30 + 0.05 * step, 2) for step in range(11)]
DIVIDEND_POINTS = [-0.3, 0.0, 0.3]


def levels(vb=0.5, vc=0.0, code=4, shift=0.0):
    return {"vb": vb, "vc": vc, "code": code, "cm_shift": shift}


# ----------------------------------------------------------------------------
# Staircases
# ----------------------------------------------------------------------------
# Every static point is taken from one transient that powers the divider up
# and then steps its controls, as a tester would. The direct operating-point
# search has failed at some corners and mismatch samples.
POWER_UP = 12e-6
# ngspice has stopped with 'timestep too small' at a few power-ups and control
# edges, at one largest step but not at another; each run is tried at these.
LARGEST_STEPS = ("20n", "50n", "10n")
STEP = 4e-6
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
    return "pwl(" + " ".join(f"{time:.4g} {level:.6g}" for time, level in points) + ")"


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


def run_staircase(header, netlist, folder, name, points):
    """Settled V_o at each (vb, vc, code, shift) point, in order."""
    if not points:
        raise MeasureError("a staircase needs points")
    held, read = with_holds(points)
    columns = list(zip(*held))
    levels_of = {"vb": staircase(list(columns[0])), "vc": staircase(list(columns[1])),
                 "shift": staircase(list(columns[3]))}
    # Each trim bit gets its own ramp, since a code's bits change at once.
    levels_of.update({f"bit{bit}": staircase([(code >> bit) & 1 for code in columns[2]]) for bit in range(4)})
    body = STAIRCASE_BODY.format(**levels_of, stop=f"{POWER_UP + len(held) * STEP:.4g}", file=f"{name}.txt",
                                 largest="{largest}")
    static = spice.bench_levels(["vcontrol_vb", "vcontrol_vc", "vcontrol_shift"] + [f"vcontrol_bit{bit}" for bit in range(4)])
    run_with_steps(lambda largest: spice.divider_deck(name, header, netlist, levels(),
                                                      body.replace("{largest}", largest), static=static), folder, name)
    table = measure.read_table(folder / f"{name}.txt", 2)
    return step_values(table[:, 0], table[:, 1], len(held), read=read)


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
# Transfer
# ----------------------------------------------------------------------------
# V_B steps inside each V_C, then the V_C common mode moved by -20 and +20 mV
# at the corners of the range.
SHIFTS = (-0.02, 0.02)


def transfer():
    header, netlist, folder = spice.environment()
    code, slopes = trim_search(header, netlist, folder)
    points = [(divisor, dividend, code, 0.0) for dividend in DIVIDEND_POINTS for divisor in DIVISOR_POINTS]
    points += [(divisor, dividend, code, shift) for shift in SHIFTS for dividend in (-0.3, 0.3) for divisor in (0.3, 0.8)]
    outputs = run_staircase(header, netlist, folder, "sweep", points)
    divisors, dividends, _, shifts = (np.array(column) for column in zip(*points))
    plain = shifts == 0
    error = measure.error_pct_fs(divisors[plain], dividends[plain], outputs[plain])
    moved = measure.error_pct_fs(divisors[~plain], dividends[~plain], outputs[~plain])

    worst = int(np.argmax(np.abs(outputs[plain] - measure.ideal_quotient(divisors[plain], dividends[plain]))))
    offsets = measure.systematic_offset(divisors[plain], dividends[plain], outputs[plain])
    largest = max(offsets, key=lambda divisor: abs(offsets[divisor]))
    print(f"trim_code = {code}")
    print(f"trim_slope_mv = {slopes[code] * 1000:.3f}")
    print(f"error_pct_fs = {error:.3f}")
    print(f"cm_error_pct_fs = {moved:.3f}")
    print(f"worst_vb = {divisors[plain][worst]:.2f}")
    print(f"worst_vc = {dividends[plain][worst]:.2f}")
    print(f"offset_low_vb_mv = {offsets[min(offsets)] * 1000:.3f}")
    print(f"offset_high_vb_mv = {offsets[max(offsets)] * 1000:.3f}")
    print(f"offset_worst_mv = {offsets[largest] * 1000:.3f}")
    print(f"offset_worst_vb = {largest:.2f}")


# ----------------------------------------------------------------------------
# Function
# ----------------------------------------------------------------------------

FUNCTION_BODY = """
vcontrol_vb   control_vb   0 pwl(0 0.3 12u 0.3 62u 0.8 112u 0.3)
vcontrol_vc   control_vc   0 pwl(0 0.3 62u 0.3 63u -0.3)
.control
save v(vout) v(vcm) v(vbp) v(vbn) v(vcp) v(vcn)
tran 20n 112u 0 {largest} uic
let output = v(vout) - v(vcm)
let divisor = v(vbp) - v(vbn)
let dividend = v(vcp) - v(vcn)
linearize output divisor dividend
wrdata function.txt output divisor dividend
.endc
"""
# Windows judged: after power-up, and away from the V_C step.
FUNCTION_WINDOWS = [(14e-6, 62e-6), (68e-6, 112e-6)]


def track_error(time, output, divisor, dividend, windows):
    """Worst |V_o - 0.15 V_C/V_B| inside the windows, in % of full scale."""
    keep = np.zeros(time.shape, bool)
    for start, end in windows:
        keep |= (time >= start) & (time <= end)
    if not keep.any():
        raise MeasureError("no samples inside the judged windows")
    return measure.error_pct_fs(divisor[keep], dividend[keep], output[keep])


def function():
    header, netlist, folder = spice.environment()
    code, _ = trim_search(header, netlist, folder)
    static = spice.bench_levels(["vcontrol_vb", "vcontrol_vc"])
    run_with_steps(lambda largest: spice.divider_deck("function transient", header, netlist, levels(0.3, 0.3, code),
                                                      FUNCTION_BODY.replace("{largest}", largest), static=static),
                   folder, "function")
    table = measure.read_table(folder / "function.txt", 6)
    error = track_error(table[:, 0], table[:, 1], table[:, 3], table[:, 5], FUNCTION_WINDOWS)
    print(f"trim_code = {code}")
    print(f"track_error_pct_fs = {error:.3f}")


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
    body = POWER_UP_BODY.format(stop=f"{POWER_UP:.4g}", file=f"{name}.ic", largest="{largest}")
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


# ----------------------------------------------------------------------------
# Bandwidth
# ----------------------------------------------------------------------------

BANDWIDTH_BODY = """
.control
alter vcontrol_vc acmag = 1
ac dec 40 1k 1g
let response = (v(vout) - v(vcm)) / (v(vcp) - v(vcn))
wrdata bandwidth.txt response
.endc
"""


def bandwidth():
    header, netlist, folder = spice.environment()
    parameters = levels(vb=0.3)
    nodeset = power_up_nodeset(header, netlist, folder, "bandwidth_power_up", parameters)
    deck = spice.divider_deck("bandwidth", header, netlist, parameters, nodeset + BANDWIDTH_BODY, static=STEADY)
    spice.run(deck, folder, "bandwidth")
    table = measure.read_table(folder / "bandwidth.txt", 3)
    print(f"f3db_mhz = {measure.bandwidth(table[:, 0], table[:, 1] + 1j * table[:, 2]) / 1e6:.4f}")


# ----------------------------------------------------------------------------
# Loop gains
# ----------------------------------------------------------------------------

def break_net(text, instances, net, inner):
    """Move net on the named instance lines to inner, in a netlist's text."""
    lines = text.splitlines()
    moved = set()
    for number, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in instances:
            if net not in (word.lower() for word in words[1:]):
                raise MeasureError(f"{words[0]} does not touch {net}")
            lines[number] = " ".join([words[0]] + [inner if word.lower() == net else word for word in words[1:]])
            moved.add(words[0].lower())
    if moved != set(instances):
        raise MeasureError(f"instances not found: {sorted(set(instances) - moved)}")
    return "\n".join(lines) + "\n"


def add_before_ends(text, subckt, line):
    """Insert a line before the .ends of a subcircuit."""
    marker = f".ends {subckt}"
    if text.count(marker) != 1:
        raise MeasureError(f"no single '{marker}' in the netlist")
    return text.replace(marker, f"{line}\n{marker}")


LOOP_BODY = """
.control
op
ac dec 40 1k 1g
let lg = -v({before})/v({after})
wrdata {file} lg
.endc
"""


def loop_gain(header, netlist, folder, top, before, after, file, parameters):
    name = file.removesuffix(".txt")
    nodeset = power_up_nodeset(header, netlist, folder, f"{name}_power_up", parameters, top)
    deck = spice.divider_deck("loop gain", header, netlist, parameters,
                              nodeset + LOOP_BODY.format(before=before, after=after, file=file), top=top,
                              static=STEADY)
    spice.run(deck, folder, file.removesuffix(".txt"))
    table = measure.read_table(folder / file, 3)
    return measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])


def divider_loop():
    """Divider loop gain, broken where N reaches pools A and B."""
    header, netlist, folder = spice.environment()
    top = (spice.ROOT / "circuits/vigquotient.sp").read_text()
    top = break_net(top, {"xpool_a", "xpool_b"}, "n", "n_pools")
    top = add_before_ends(top, "vigquotient", "vloop_inject n_pools n dc 0 ac 1")
    # V_B comes from the header, which carries the row's own point.
    parameters = levels()
    del parameters["vb"]
    margin, crossing = loop_gain(header, netlist, folder, top, "xdut.n", "xdut.n_pools", "loop.txt", parameters)
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_mhz = {crossing / 1e6:.4f}")


def vtref():
    """Threshold loop gain in the whole divider, broken at the shunt gate, and the threshold error."""
    header, netlist, folder = spice.environment()
    broken = break_net(netlist, {"xshunt"}, "amp_b", "shunt_gate")
    broken = add_before_ends(broken, "vq_vtref", "vloop_inject shunt_gate amp_b dc 0 ac 1")
    margins = []
    for divisor in (0.3, 0.8):
        margin, _ = loop_gain(header, broken, folder, None, "xdut.xvtref.amp_b", "xdut.xvtref.shunt_gate",
                              f"vtref_loop_{divisor}.txt", levels(vb=divisor))
        margins.append(margin)
    error = threshold_error(header, netlist, folder)
    print(f"pm_deg = {min(margins):.3f}")
    print(f"pm_low_vb_deg = {margins[0]:.3f}")
    print(f"pm_high_vb_deg = {margins[1]:.3f}")
    print(f"error_mv = {error * 1000:.3f}")


# ----------------------------------------------------------------------------
# Threshold error
# ----------------------------------------------------------------------------

REPLICA_BODY = """
xreplica replica_drain replica_gate replica_source 0 sg13_hv_nmos w=6u l=10u
vreplica_drain  replica_drain  0 2.0
vreplica_gate   replica_gate   0 1.2
vreplica_source replica_source 0 0.5
.control
op
let gate = v(xdut.vtg)
let source = v(xdut.vs)
echo reference_point $&gate $&source
alter vreplica_source dc = $&source
let start = gate - 0.2
let stop = gate + 1.0
dc vreplica_gate $&start $&stop 0.005
let current = -i(vreplica_drain)
wrdata replica.txt current
.endc
"""
def threshold_error(header, netlist, folder):
    """VTG less the gate voltage at a replica squarer's extrapolated threshold, with its source at VS."""
    nodeset = power_up_nodeset(header, netlist, folder, "threshold_power_up", levels())
    deck = spice.divider_deck("threshold error", header, netlist, levels(), nodeset + REPLICA_BODY, static=STEADY)
    log = spice.run(deck, folder, "threshold")
    (gate, source), = spice.points(log, "reference_point", 2)
    table = measure.read_table(folder / "replica.txt", 2)
    return gate - squarer.threshold(table[:, 0], table[:, 1])


COMMANDS = {"transfer": transfer, "function": function, "bandwidth": bandwidth, "loop": divider_loop, "vtref": vtref}


def main(arguments):
    if len(arguments) != 1 or arguments[0] not in COMMANDS:
        print(f"usage: benches.py {{{'|'.join(COMMANDS)}}}", file=sys.stderr)
        return 2
    try:
        COMMANDS[arguments[0]]()
    except MeasureError as error:
        print(f"benches: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
