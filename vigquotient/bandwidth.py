# ============================================================================
# bandwidth.py  small-signal response from V_C to the output
# ============================================================================
import sys

from vigquotient import measure, spice
from vigquotient.staircase import STEADY, levels, moved_nodeset, power_up_nodeset, trim_search

BANDWIDTH_BODY = """
.control
alter vcontrol_vc acmag = 1
ac dec 40 1k 1g
let response = (v(vout) - v(vcm)) / (v(vcp) - v(vcn))
wrdata {file} response
.endc
"""

DIVISOR = 0.3
HIGH_DIVISOR = 0.8
DIVIDENDS = {"neg": -0.3, "zero": 0.0, "pos": 0.3}
READ_FREQUENCIES = {"300k": 300e3, "1m": 1e6}


def response_at(header, netlist, folder, name, divisor, dividend, code, nodeset):
    """Frequency and response from V_C to VOUT at one point, from its operating point's nodeset."""
    parameters = levels(vb=divisor, vc=dividend, code=code)
    body = BANDWIDTH_BODY.format(file=f"bandwidth_{name}.txt")
    deck = spice.divider_deck(f"bandwidth at V_B = {divisor}, V_C = {dividend}", header, netlist, parameters,
                              nodeset + body, static=STEADY)
    spice.run(deck, folder, f"bandwidth_{name}")
    table = measure.read_table(folder / f"bandwidth_{name}.txt", 3)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def bandwidth():
    """Response from V_C at V_B = 0.3 V and three V_C points, and its peaking at V_B = 0.8 V, at the trimmed code."""
    header, netlist, folder = spice.environment()
    code, _ = trim_search(header, netlist, folder)
    print(f"trim_code = {code}")

    # One power-up at V_C = 0; every other point is walked to from there.
    start = (DIVISOR, 0.0, code, 0.0)
    powered = power_up_nodeset(header, netlist, folder, "bandwidth_power_up", levels(vb=DIVISOR, code=code))

    def nodeset_at(name, divisor, dividend):
        if (divisor, dividend) == start[:2]:
            return powered
        return moved_nodeset(header, netlist, folder, f"bandwidth_{name}_move", powered, start,
                             (divisor, dividend, code, 0.0))

    bandwidths, peakings = [], []
    for name, dividend in DIVIDENDS.items():
        frequency, response = response_at(header, netlist, folder, name, DIVISOR, dividend, code,
                                          nodeset_at(name, DIVISOR, dividend))

        bandwidths.append(measure.bandwidth(frequency, response))
        peakings.append(measure.peaking_db(frequency, response))
        print(f"f3db_{name}_mhz = {bandwidths[-1] / 1e6:.4f}")
        print(f"peaking_{name}_db = {peakings[-1]:.4f}")
        for label, point in READ_FREQUENCIES.items():
            print(f"relative_{label}_{name} = {measure.relative_response(frequency, response, point):.4f}")

    # The loop is least damped where its gain is highest, so the peaking is
    # also read at V_B = 0.8 V.
    frequency, response = response_at(header, netlist, folder, "high_vb", HIGH_DIVISOR, 0.0, code,
                                      nodeset_at("high_vb", HIGH_DIVISOR, 0.0))
    peakings.append(measure.peaking_db(frequency, response))
    print(f"f3db_high_vb_mhz = {measure.bandwidth(frequency, response) / 1e6:.4f}")
    print(f"peaking_high_vb_db = {peakings[-1]:.4f}")

    print(f"f3db_mhz = {min(bandwidths) / 1e6:.4f}")
    print(f"peaking_db = {max(peakings):.4f}")


if __name__ == "__main__":
    sys.exit(spice.command(bandwidth, sys.argv[1:]))
