# ============================================================================
# observe.py  observe buffer loop gains into the tester's 50 pF
# ============================================================================
import re
import sys

from vigquotient import measure, spice
from vigquotient.follower import worst_point
from vigquotient.loop import add_before_ends, break_net, injection_body, injection_gains, injection_sources
from vigquotient.measure import MeasureError

# (tap, select pin, buffer, level): the low buffer at the VTG and VREF levels,
# the high buffer at the ends of its tapped range and at N's level
TAPS = (
    ("vtg",      "sel1", "low",  1.10),
    ("vref",     "sel6", "low",  1.20),
    ("ga",       "sel3", "high", 1.35),
    ("n",        "sel5", "high", 1.50),
    ("gb",       "sel4", "high", 2.06),
)
SELECTS = ("sel1", "sel2", "sel3", "sel4", "sel5", "sel6", "sel7")
NODES = {"sel1": "vtg", "sel2": "x", "sel3": "ga", "sel4": "gb", "sel5": "n", "sel6": "vref", "sel7": "pbias"}

BENCH = """
* The operating point ended in NaN at ff, -40 C with the GA and GB taps on,
* from nodes of the idle buffer that nothing but leakage holds. A 1 TOhm
* shunt at every node lets it solve and draws under 4 pA.
.options rshunt=1e12

* supplies
vvdd          vdd         0           {{vdd}}
vvddd         vddd        0           {{vddd}}

* tap sources, 1 kOhm each
{taps}

* bias reference as in vq_bias
ipbias_src    pbias       0           10u
rpbias_src    pbias       0           10meg
xpbias_diode  pbias       pbias       vdd         vdd       sg13_hv_pmos  w=8u  l=4u
cpbias        pbias       0           40f

* force inputs and VCM
vvbp_src      vbp         0           1.75
vvbn_src      vbn         0           1.25
vatp_src      atp         0           1.75
vatn_src      atn         0           1.25
vvcm_src      vcm_src     0           1.50
rvcm_src      vcm_src     vcm         1k

* register outputs
vforce_src    force       0           0
{selects}

xdut force sel1 sel2 sel3 sel4 sel5 sel6 sel7 vbp vbn atp atn bpo bno
+ vtg x ga gb n vref pbias ato vcm vddd vdd 0 vq_testmux

* tester's capacitance, and the pool gates on BPO and BNO
cato          ato         0           50p
cbpo          bpo         0           20f
cbno          bno         0           20f
"""

TAP_BODY = """
{deselect}
alter vsel_{select} dc = {logic}
alter v{node}_level dc = {level}
{quiet}
alter {voltage} acmag = 1
op
let error = v(ato) - v({node})
echo observe_level $&error
{injection}
alter {current} acmag = 0
"""
BUFFERS = ("low", "high")
# A tap whose ATO is further than this from its node has the wrong path on
LARGEST_ERROR = 10e-3


def bench_text():
    """Sources, mux and load of the observe bench, with every select low and every tap at 1.5 V."""
    taps = "\n".join(f"v{node}_level  {node}_src  0  1.50\nr{node}_src  {node}_src  {node}  1k"
                     for node in NODES.values() if node != "pbias")
    selects = "\n".join(f"vsel_{select}  {select}  0  0" for select in SELECTS)
    return BENCH.format(taps=taps, selects=selects)


def sources(buffer):
    return f"v.xdut.v{buffer}_observe_inject", f"i.xdut.i{buffer}_observe_inject"


def tap_body(name, select, buffer, level, logic):
    voltage, current = sources(buffer)
    injection = injection_body("xdut.drive", f"xdut.{buffer}_feedback", voltage, current, f"observe_{name}")
    deselect = "\n".join(f"alter vsel_{other} dc = 0" for other in SELECTS)
    quiet = "\n".join(f"alter {source} acmag = 0" for other in BUFFERS for source in sources(other))
    return TAP_BODY.format(deselect=deselect, select=select, logic=logic, node=NODES[select], level=level,
                           quiet=quiet, voltage=voltage, current=current, injection=injection.strip())


def logic_level(header):
    """VDDD of the corner, from the header's parameter."""
    found = re.findall(r"(?m)^\.param vddd=(\S+)", header)
    if len(found) != 1:
        raise MeasureError("header has no single .param vddd line")
    try:
        return float(found[0])
    except ValueError:
        raise MeasureError(f"unparsed vddd: {found[0]}") from None


def tap_errors(rows):
    """ATO less the tapped node at each tap, from the echoed rows; a tap off its node fails."""
    if len(rows) != len(TAPS):
        raise MeasureError(f"{len(rows)} taps echoed, not {len(TAPS)}")
    for (name, _, _, _), (error,) in zip(TAPS, rows):
        if abs(error) > LARGEST_ERROR:
            raise MeasureError(f"ATO is {error * 1e3:.1f} mV from the {name} tap")
    return [error for error, in rows]


def broken_netlist(netlist):
    """The netlist with each buffer's feedback gate on an inner net of its own, fed through injection sources."""
    broken = netlist
    for buffer in BUFFERS:
        broken = break_net(broken, {f"x{buffer}_inn"}, "drive", f"{buffer}_feedback")
    injections = [injection_sources("drive", f"{buffer}_feedback", f"{buffer}_observe") for buffer in BUFFERS]
    return add_before_ends(broken, "vq_testmux", "\n".join(injections))


def observe():
    """Loop gain of each observe buffer, broken where DRIVE returns to its input gate, at each tap's level."""
    header, netlist, folder = spice.environment()

    broken = broken_netlist(netlist)

    logic = logic_level(header)
    body = "".join(tap_body(*tap, logic) for tap in TAPS)
    deck = "\n".join(["* observe buffer loop gain", header, broken, bench_text(),
                      ".control\n" + body + ".endc", ".end", ""])
    log = spice.run(deck, folder, "observe")
    errors = tap_errors(spice.points(log, "observe_level", 1))

    margins, gains = [], []
    for (name, _, _, _), error in zip(TAPS, errors):
        frequency, voltage_gain, current_gain = injection_gains(folder, f"observe_{name}")
        loop = measure.double_injection(voltage_gain, current_gain)
        margin, crossing = measure.phase_margin(frequency, loop)
        margins.append(margin)
        gains.append(measure.gain_margin(frequency, loop))
        print(f"pm_{name}_deg = {margin:.3f}")
        print(f"gm_{name}_db = {gains[-1]:.3f}")
        print(f"ugf_{name}_mhz = {crossing / 1e6:.4f}")
        print(f"error_{name}_mv = {error * 1e3:.3f}")
    worst, margin = worst_point(margins)
    print(f"worst_point = {worst + 1}")
    print(f"pm_deg = {margin:.3f}")
    print(f"gm_db = {min(gains):.3f}")


if __name__ == "__main__":
    sys.exit(spice.command(observe, sys.argv[1:]))
