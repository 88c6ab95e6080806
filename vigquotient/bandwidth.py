# ============================================================================
# bandwidth.py  small-signal response from V_C to the output
# ============================================================================
import sys

from vigquotient import measure, spice
from vigquotient.staircase import STEADY, levels, power_up_nodeset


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


if __name__ == "__main__":
    sys.exit(spice.command(bandwidth, sys.argv[1:]))
