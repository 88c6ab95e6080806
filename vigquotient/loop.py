# ============================================================================
# loop.py  divider loop gain by injection at N
# ============================================================================
import sys

from vigquotient import measure, spice
from vigquotient.measure import MeasureError
from vigquotient.staircase import STEADY, levels, power_up_nodeset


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


if __name__ == "__main__":
    sys.exit(spice.command(divider_loop, sys.argv[1:]))
