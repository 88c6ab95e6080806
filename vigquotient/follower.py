# ============================================================================
# follower.py  VS follower loop gain and VS impedance
# ============================================================================
import sys

from vigquotient import measure, spice
from vigquotient.loop import add_before_ends, break_net, injection_body, injection_gains, injection_sources
from vigquotient.measure import MeasureError
from vigquotient.staircase import STEADY, levels, power_up_nodeset, trim_search

# (V_B, V_C) corners of the input range, each read from one power-up at the
# middle of the range
POINTS = ((0.3, -0.3), (0.3, 0.3), (0.8, 0.3), (0.8, -0.3))
IMPEDANCE_FREQUENCIES = (1e6, 2e6)
IMPEDANCE_SWEEP = "ac dec 20 100k 100meg"

VOLTAGE = "v.xdut.xvtref.vfollower_inject"
CURRENT = "i.xdut.xvtref.ifollower_inject"
PROBE = "i.xdut.xvtref.ifollower_probe"

POINT_BODY = """
alter vcontrol_vb dc = {vb}
alter vcontrol_vc dc = {vc}
alter {current} acmag = 0
alter {voltage} acmag = 1
op
let source = v(xdut.vs)
let output = v(vout) - v(vcm)
echo follower_level $&source $&output
{injection}
alter {current} acmag = 0
alter {voltage} acmag = 0
alter {probe} acmag = 1
{sweep}
let impedance = v(xdut.vs)
wrdata {name}_impedance.txt impedance
alter {probe} acmag = 0
"""


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def point_body(index, divisor, dividend):
    """Control lines that step the divider to one point and read its loop gain and VS impedance."""
    name = f"follower_{index}"
    injection = injection_body("xdut.xvtref.sink_gate", "xdut.xvtref.sink_inner", VOLTAGE, CURRENT, name)
    return POINT_BODY.format(vb=divisor, vc=dividend, current=CURRENT, voltage=VOLTAGE, probe=PROBE,
                             injection=injection.strip(), name=name, sweep=IMPEDANCE_SWEEP)


def broken_netlist(netlist):
    """The netlist with the sink's gate broken for injection and a current probe at VS."""
    # The sink's gate alone moves to the inner net, so the wire load of
    # sink_gate and the follower's drain stay on the driving side.
    broken = break_net(netlist, {"xsink"}, "sink_gate", "sink_inner")
    return add_before_ends(broken, "vq_vtref", injection_sources("sink_gate", "sink_inner", "follower") + "\n"
                           + "ifollower_probe 0 VS dc 0 ac 0")


# ----------------------------------------------------------------------------
# Readings
# ----------------------------------------------------------------------------

def impedances(folder, name):
    """|Z| of VS at the impedance frequencies, from a sweep of the voltage per ampere injected."""
    table = measure.read_table(folder / f"{name}_impedance.txt", 3)
    frequency, response = table[:, 0], table[:, 1] + 1j * table[:, 2]
    return [measure.relative_response(frequency, response, point) * abs(response[0])
            for point in IMPEDANCE_FREQUENCIES]


# An operating point whose output is far from the quotient was not stepped
# to its controls, so it is refused.
QUOTIENT_ERROR_ROW = 0.08 * measure.FULL_SCALE


def operating_levels(rows):
    """VS at each point, from rows of VS and V_o echoed in the order of POINTS."""
    if len(rows) != len(POINTS):
        raise MeasureError(f"{len(rows)} operating points echoed, not {len(POINTS)}")
    for (divisor, dividend), (_, output) in zip(POINTS, rows):
        ideal = float(measure.ideal_quotient(divisor, dividend))
        if abs(output - ideal) > QUOTIENT_ERROR_ROW:
            raise MeasureError(f"V_o is {output * 1e3:.1f} mV at V_B = {divisor} V, V_C = {dividend} V, "
                               f"where 0.15 V_C / V_B is {ideal * 1e3:.1f} mV")
    return [source for source, _ in rows]


def worst_point(margins, lowest=True):
    """Index and value of the least (or greatest) of the margins; the first on a tie."""
    if not margins:
        raise MeasureError("no points read")
    pick = min if lowest else max
    index = pick(range(len(margins)), key=lambda number: margins[number])
    return index, margins[index]


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def follower():
    """Follower loop gain, broken at the sink's gate, and VS impedance, at the corners of the input range."""
    header, netlist, folder = spice.environment()

    broken = broken_netlist(netlist)

    code, _ = trim_search(header, netlist, folder)
    parameters = levels(code=code)
    nodeset = power_up_nodeset(header, broken, folder, "follower_power_up", parameters)
    body = "".join(point_body(index, *point) for index, point in enumerate(POINTS))
    deck = spice.divider_deck("follower loop gain", header, broken, parameters,
                              nodeset + ".control\n" + body + ".endc\n", static=STEADY)
    log = spice.run(deck, folder, "follower")
    sources = operating_levels(spice.points(log, "follower_level", 2))

    phase_margins, gain_margins, low, high = [], [], [], []
    for index, (divisor, dividend) in enumerate(POINTS):
        name = f"follower_{index}"
        frequency, voltage_gain, current_gain = injection_gains(folder, name)
        loop = measure.double_injection(voltage_gain, current_gain)
        margin, crossing = measure.phase_margin(frequency, loop)
        phase_margins.append(margin)
        gain_margins.append(measure.gain_margin(frequency, loop))
        first, second = impedances(folder, name)
        low.append(first)
        high.append(second)
        label = f"vb{divisor:g}".replace(".", "p") + ("_pos" if dividend > 0 else "_neg")
        print(f"pm_{label}_deg = {margin:.3f}")
        print(f"gm_{label}_db = {gain_margins[-1]:.3f}")
        print(f"ugf_{label}_mhz = {crossing / 1e6:.3f}")
        print(f"vs_{label}_v = {sources[index]:.4f}")
        print(f"zvs_1mhz_{label}_ohm = {first:.2f}")
        print(f"zvs_2mhz_{label}_ohm = {second:.2f}")

    print(f"trim_code = {code}")
    index, margin = worst_point(phase_margins)
    print(f"pm_deg = {margin:.3f}")
    print(f"pm_vb = {POINTS[index][0]:g}")
    print(f"pm_vc = {POINTS[index][1]:g}")
    index, margin = worst_point(gain_margins)
    print(f"gm_db = {margin:.3f}")
    print(f"gm_vb = {POINTS[index][0]:g}")
    print(f"gm_vc = {POINTS[index][1]:g}")
    print(f"zvs_1mhz_ohm = {max(low):.2f}")
    print(f"zvs_2mhz_ohm = {max(high):.2f}")
    print(f"vs_low_v = {min(sources):.4f}")
    print(f"vs_high_v = {max(sources):.4f}")


if __name__ == "__main__":
    sys.exit(spice.command(follower, sys.argv[1:]))
