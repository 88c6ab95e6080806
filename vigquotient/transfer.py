# ============================================================================
# transfer.py  quotient error over the input range
# ============================================================================
import sys

import numpy as np

from vigquotient import measure, spice
from vigquotient.staircase import run_staircase, trim_search

DIVISOR_POINTS = [round(0.30 + 0.05 * step, 2) for step in range(11)]
DIVIDEND_POINTS = [-0.3, 0.0, 0.3]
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

    with open(folder / "transfer_points.txt", "w") as table:
        for divisor, dividend, output in zip(divisors[plain], dividends[plain], outputs[plain]):
            table.write(f"{divisor:.3f} {dividend:.3f} {output:.6e}\n")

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


if __name__ == "__main__":
    sys.exit(spice.command(transfer, sys.argv[1:]))
