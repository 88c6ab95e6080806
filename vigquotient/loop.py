# ============================================================================
# loop.py  divider loop gain by double injection at N
# ============================================================================
import sys

import numpy as np

from vigquotient import measure, spice
from vigquotient.measure import MeasureError
from vigquotient.staircase import STEADY, levels, power_up_nodeset, trim_search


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


# ----------------------------------------------------------------------------
# Double injection
# ----------------------------------------------------------------------------
# The series source runs first, then the shunt source at the same break, each
# from the same operating point. The current gain is -i_return / i_forward,
# where i_forward flows from the driving side through the series source.
# The sweep reaches 10 GHz so that the phase passes -180 deg for the gain
# margin.
INJECTION_BODY = """
ac dec 40 1k 10g
let voltage_gain = -v({driver}) / v({load})
wrdata {name}_voltage.txt voltage_gain
alter {voltage} acmag = 0
alter {current} acmag = 1
ac dec 40 1k 10g
let forward = -i({voltage})
let current_gain = (1 - forward) / forward
wrdata {name}_current.txt current_gain
"""


def injection_sources(driver, load, name="loop"):
    """A series voltage source from driver to load and a shunt current source into driver."""
    return (f"v{name}_inject {load} {driver} dc 0 ac 1\n"
            f"i{name}_inject 0 {driver} dc 0 ac 0")


def injection_body(driver, load, voltage, current, name):
    """Control lines of the two AC runs, which write NAME_voltage.txt and NAME_current.txt."""
    return INJECTION_BODY.format(driver=driver, load=load, voltage=voltage, current=current, name=name)


def injection_gains(folder, name):
    """Frequency, T_v and T_i from the two data files of injection_body."""
    voltage = measure.read_table(folder / f"{name}_voltage.txt", 3)
    current = measure.read_table(folder / f"{name}_current.txt", 3)
    if voltage.shape != current.shape or not np.allclose(voltage[:, 0], current[:, 0], rtol=1e-9):
        raise MeasureError("the two injections were not swept at the same frequencies")
    return voltage[:, 0], voltage[:, 1] + 1j * voltage[:, 2], current[:, 1] + 1j * current[:, 2]


# ----------------------------------------------------------------------------
# Divider loop
# ----------------------------------------------------------------------------

# The old break, a series source between N and the pools' inputs alone, is
# read in the same deck for comparison. That source moves the pools' gate
# capacitance off N and reads the margin high.
SINGLE_BODY = """
alter {current} acmag = 0
alter {single} acmag = 1
ac dec 40 1k 10g
let single_gain = -v({driver}) / v({load})
wrdata {name}_single.txt single_gain
"""


def divider_loop():
    """Divider loop gain, broken where N leaves the core, at the code of the trim search."""
    header, netlist, folder = spice.environment()
    code, _ = trim_search(header, netlist, folder)

    # Every load of N stays on the pools' side of the break.
    top = (spice.ROOT / "circuits/vigquotient.sp").read_text()
    top = break_net(top, {"xcore"}, "n", "n_core")
    top = break_net(top, {"xpool_a", "xpool_b"}, "n", "n_pools")
    top = add_before_ends(top, "vigquotient", injection_sources("n_core", "n") + "\n"
                          + "vsingle_inject n_pools n dc 0 ac 0")

    # V_B comes from the header, which carries the row's own point.
    parameters = levels(code=code)
    del parameters["vb"]
    nodeset = power_up_nodeset(header, netlist, folder, "loop_power_up", parameters, top)
    body = (injection_body("xdut.n_core", "xdut.n", "v.xdut.vloop_inject", "i.xdut.iloop_inject", "loop")
            + SINGLE_BODY.format(current="i.xdut.iloop_inject", single="v.xdut.vsingle_inject",
                                 driver="xdut.n", load="xdut.n_pools", name="loop"))
    deck = spice.divider_deck("divider loop gain", header, netlist, parameters,
                              nodeset + ".control\n" + body + ".endc\n", top=top, static=STEADY)
    spice.run(deck, folder, "loop")
    frequency, voltage_gain, current_gain = injection_gains(folder, "loop")
    single = measure.read_table(folder / "loop_single.txt", 3)
    if single.shape[0] != frequency.size or not np.allclose(single[:, 0], frequency, rtol=1e-9):
        raise MeasureError("the single injection was not swept at the same frequencies")

    loop = measure.double_injection(voltage_gain, current_gain)
    margin, crossing = measure.phase_margin(frequency, loop)
    # Above its first crossing the single reading is no loop gain at all, so it
    # is read there only, as the old bench did.
    _, single_phase = measure.unity_crossings(frequency, single[:, 1] + 1j * single[:, 2])[0]
    single_margin = (360.0 + single_phase) % 360.0 - 180.0
    print(f"trim_code = {code}")
    print(f"pm_deg = {margin:.3f}")
    print(f"gm_db = {measure.gain_margin(frequency, loop):.3f}")
    print(f"ugf_mhz = {crossing / 1e6:.4f}")
    print(f"pm_single_deg = {single_margin:.3f}")


if __name__ == "__main__":
    sys.exit(spice.command(divider_loop, sys.argv[1:]))
