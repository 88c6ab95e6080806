# ============================================================================
# step.py  output settling after full-scale V_C steps
# ============================================================================
import sys

from vigquotient import measure, spice
from vigquotient.staircase import POWER_UP, levels, run_with_steps, trim_search

DIVISOR = 0.3
LOW, HIGH = -0.3, 0.3
FIRST_EDGE = POWER_UP + 2e-6
HOLD = 20e-6
EDGE = 1e-9
BAND = 0.01 * measure.FULL_SCALE

# V_C is stepped up and back, each level held 20 us. The level that each edge
# settles to is read from the end of its own hold, so a tail of a few us that
# a short window would take for the final value still counts.
STEP_BODY = """
vcontrol_vc control_vc 0 pwl(0 {low} {first} {low} {first_end} {high} {second} {high} {second_end} {low})
.control
save v(vout) v(vcm)
tran 5n {stop} 0 {largest} uic
let output = v(vout) - v(vcm)
linearize output
wrdata step.txt output
.endc
"""


def step():
    """Worst settling time of the two V_C edges at V_B = 0.3 V, at the trimmed code."""
    header, netlist, folder = spice.environment()
    code, _ = trim_search(header, netlist, folder)
    print(f"trim_code = {code}")

    edges = (FIRST_EDGE, FIRST_EDGE + HOLD)
    body = STEP_BODY.format(low=LOW, high=HIGH, first=f"{edges[0]:.6g}", first_end=f"{edges[0] + EDGE:.6g}",
                            second=f"{edges[1]:.6g}", second_end=f"{edges[1] + EDGE:.6g}",
                            stop=f"{edges[1] + HOLD:.6g}", largest="{largest}")
    static = spice.bench_levels(["vcontrol_vc"])
    parameters = levels(vb=DIVISOR, code=code)
    run_with_steps(lambda largest: spice.divider_deck("step", header, netlist, parameters,
                                                      body.replace("{largest}", largest), static=static),
                   folder, "step")

    table = measure.read_table(folder / "step.txt", 2)
    swing = measure.FULL_SCALE * (HIGH - LOW) / DIVISOR
    rise, fall = measure.step_settling(table[:, 0], table[:, 1], edges, HOLD, BAND, least_step=swing / 2)
    print(f"settle_rise_us = {rise * 1e6:.4f}")
    print(f"settle_fall_us = {fall * 1e6:.4f}")
    print(f"settle_us = {max(rise, fall) * 1e6:.4f}")


if __name__ == "__main__":
    sys.exit(spice.command(step, sys.argv[1:]))
