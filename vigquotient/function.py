# ============================================================================
# function.py  whole divider tracking a V_B triangle
# ============================================================================
import sys

import numpy as np

from vigquotient import measure, spice
from vigquotient.measure import MeasureError
from vigquotient.staircase import levels, run_with_steps, trim_search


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


if __name__ == "__main__":
    sys.exit(spice.command(function, sys.argv[1:]))
