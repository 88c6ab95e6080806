# ============================================================================
# vtref.py  threshold reference loop and threshold error
# ============================================================================
import sys

from vigquotient import measure, spice, squarer
from vigquotient.loop import add_before_ends, break_net, injection_body, injection_gains, injection_sources
from vigquotient.staircase import STEADY, levels, moved_nodeset, power_up_nodeset, trim_search

VOLTAGE = "v.xdut.xvtref.vvtref_inject"
CURRENT = "i.xdut.xvtref.ivtref_inject"


def vtref():
    """Threshold loop gain in the whole divider, broken at the shunt gate, and the threshold error."""
    header, netlist, folder = spice.environment()
    code, _ = trim_search(header, netlist, folder)

    # The amplifier's output drives the shunt's gate, so the loop is read by
    # double injection at that gate.
    broken = break_net(netlist, {"xshunt"}, "amp_b", "shunt_gate")
    broken = add_before_ends(broken, "vq_vtref", injection_sources("amp_b", "shunt_gate", "vtref"))

    # One power-up at V_B = 0.5 V; the loop's two points are walked to from
    # there. The threshold error keeps a power-up of the whole netlist: from
    # the broken netlist's nodeset its operating point failed at slow_cold,
    # 125 C.
    start = (0.5, 0.0, code, 0.0)
    powered = power_up_nodeset(header, broken, folder, "vtref_power_up", levels(code=code))
    phase_margins, gain_margins = [], []
    for divisor in (0.3, 0.8):
        name = f"vtref_loop_{divisor}"
        moved = moved_nodeset(header, broken, folder, f"vtref_move_{divisor}", powered, start,
                              (divisor, 0.0, code, 0.0))
        body = injection_body("xdut.xvtref.amp_b", "xdut.xvtref.shunt_gate", VOLTAGE, CURRENT, name)
        deck = spice.divider_deck("threshold loop gain", header, broken, levels(vb=divisor, code=code),
                                  moved + ".control\n" + body + ".endc\n", static=STEADY)
        spice.run(deck, folder, name)
        frequency, voltage_gain, current_gain = injection_gains(folder, name)
        loop = measure.double_injection(voltage_gain, current_gain)
        phase_margins.append(measure.phase_margin(frequency, loop)[0])
        gain_margins.append(measure.gain_margin(frequency, loop))
    error = threshold_error(header, netlist, folder, code)
    print(f"trim_code = {code}")
    print(f"pm_deg = {min(phase_margins):.3f}")
    print(f"pm_low_vb_deg = {phase_margins[0]:.3f}")
    print(f"pm_high_vb_deg = {phase_margins[1]:.3f}")
    print(f"gm_db = {min(gain_margins):.3f}")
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


def threshold_error(header, netlist, folder, code):
    """VTG less the gate voltage at a replica squarer's extrapolated threshold, with its source at VS."""
    parameters = levels(code=code)
    nodeset = power_up_nodeset(header, netlist, folder, "threshold_power_up", parameters)
    deck = spice.divider_deck("threshold error", header, netlist, parameters, nodeset + REPLICA_BODY, static=STEADY)
    log = spice.run(deck, folder, "threshold")
    (gate, source), = spice.points(log, "reference_point", 2)
    table = measure.read_table(folder / "replica.txt", 2)
    return gate - squarer.threshold(table[:, 0], table[:, 1])


if __name__ == "__main__":
    sys.exit(spice.command(vtref, sys.argv[1:]))
