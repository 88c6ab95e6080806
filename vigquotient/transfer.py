# ============================================================================
# transfer.py  quotient error over the input range
# ============================================================================
import re
import sys

import numpy as np

from vigquotient import measure, spice
from vigquotient.measure import MeasureError
from vigquotient.staircase import (CONTROLS, index_sources, index_sweep, levels, power_up_nodeset, run_staircase,
                                   steady_supplies, trim_search)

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

    margins = saturation_margins(header, netlist, folder, code)
    for device, margin in margins.items():
        print(f"sat_{device.removeprefix('x')}_mv = {margin * 1000:.1f}")
    worst_device = min(margins, key=margins.get)
    print(f"sat_worst_mv = {margins[worst_device] * 1000:.1f}")


# ----------------------------------------------------------------------------
# Saturation of the core mirrors
# ----------------------------------------------------------------------------
# V_DS - V_dsat of every core mirror, cascode and cascode bias device at the
# four corners of the input range. The extraction renames the devices but
# leaves the DC levels as drawn (capacitance only), so this run takes the
# core's schematic in place of its extracted netlist.
MIRROR_DEVICES = ["xpos_in", "xpos_in_cas", "xpos_out", "xpos_out_cas", "xneg_in", "xneg_in_cas", "xneg_out",
                  "xneg_out_cas", "xturn_in", "xturn_in_cas", "xturn_out", "xturn_out_cas"]
BIAS_DEVICES = ["xbias_n", "xsink_feed", "xbias_p", "xsource_pos", "xsink_pos", "xsource_neg", "xsink_neg",
                "xsource_turn", "xsink_turn"]
SATURATION_DEVICES = MIRROR_DEVICES + BIAS_DEVICES
RANGE_CORNERS = [(0.3, -0.3), (0.3, 0.3), (0.8, -0.3), (0.8, 0.3)]


def device_kinds(schematic, devices):
    """{device: "pmos" or "nmos"} from the instance lines of a schematic."""
    kinds = {}
    for line in schematic.splitlines():
        fields = line.split()
        if fields and fields[0] in devices:
            model = [field for field in fields[1:] if "=" not in field][-1]
            found = re.fullmatch(r"sg13_hv_(pmos|nmos)", model)
            if not found:
                raise MeasureError(f"{fields[0]} is a {model}, not an HV MOS")
            if fields[0] in kinds:
                raise MeasureError(f"the schematic holds {fields[0]} twice")
            kinds[fields[0]] = found[1]
    missing = [device for device in devices if device not in kinds]
    if missing:
        raise MeasureError(f"the schematic has no {', '.join(missing)}")
    return kinds


def schematic_core(netlist):
    """The netlist with vq_core replaced by its schematic."""
    block = re.compile(r"(?ims)^\.subckt\s+vq_core\b.*?^\.ends\b[^\n]*\n?")
    found = block.findall(netlist)
    if len(found) != 1:
        raise MeasureError(f"the netlist holds {len(found)} vq_core subcircuits, not one")
    schematic = (spice.ROOT / "circuits/vq_core.sp").read_text()
    return block.sub(lambda _: schematic.rstrip() + "\n", netlist)


def saturation_body(devices, points, code, kinds=None):
    """Control sources and lines that sweep through the points and echo V_DS and V_dsat of each device."""
    if kinds is None:
        kinds = device_kinds((spice.ROOT / "circuits/vq_core.sp").read_text(), devices)
    probes = [f"@n.xdut.xcore.{device}.nsg13_hv_{kinds[device]}" for device in devices]
    lines = [index_sources([(divisor, dividend, code, 0.0) for divisor, dividend in points]), ".control",
             "save " + " ".join(f"{probe}[vds] {probe}[vdss]" for probe in probes), index_sweep(len(points))]
    for number, (divisor, dividend) in enumerate(points):
        for index, probe in enumerate(probes):
            # A failed meas keeps its old value, so each starts from one
            # that worst_margins refuses.
            lines += ["let vds = 1e30", "let vdss = 1e30",
                      f"meas dc vds find {probe}[vds] at={number}",
                      f"meas dc vdss find {probe}[vdss] at={number}",
                      f"echo saturation {divisor} {dividend} {index} $&vds $&vdss"]
    return "\n".join(lines + [".endc", ""])


def worst_margins(rows, devices):
    """{device: least V_DS - V_dsat} from rows of (vb, vc, index, vds, vdss); every device at every point."""
    found = {}
    for divisor, dividend, index, drain, saturation in rows:
        if index != int(index) or not 0 <= index < len(devices):
            raise MeasureError(f"saturation row names device {index}")
        if not (abs(drain) < 10 and abs(saturation) < 10):
            raise MeasureError(f"device {devices[int(index)]} at V_B = {divisor}, V_C = {dividend} was not read")
        found.setdefault(devices[int(index)], {})[(divisor, dividend)] = drain - saturation
    counts = {len(points) for points in found.values()}
    if len(found) != len(devices) or len(counts) != 1:
        raise MeasureError("saturation rows do not cover every device at every point")
    return {device: min(found[device].values()) for device in devices}


def saturation_margins(header, netlist, folder, code):
    """Least V_DS - V_dsat of each device over the corners of the input range, from a power-up at the first."""
    netlist = schematic_core(netlist)
    first_divisor, first_dividend = RANGE_CORNERS[0]
    nodeset = power_up_nodeset(header, netlist, folder, "saturation_power_up",
                               levels(vb=first_divisor, vc=first_dividend, code=code))
    static = steady_supplies(spice.bench_levels(CONTROLS))
    log = spice.run(spice.divider_deck("core mirror saturation", header, netlist, levels(code=code),
                                       nodeset + saturation_body(SATURATION_DEVICES, RANGE_CORNERS, code),
                                       static=static), folder, "saturation")
    rows = spice.points(log, "saturation", 5)
    if len(rows) != len(SATURATION_DEVICES) * len(RANGE_CORNERS):
        raise MeasureError(f"{len(rows)} saturation rows, not {len(SATURATION_DEVICES) * len(RANGE_CORNERS)}")
    return worst_margins(rows, SATURATION_DEVICES)


if __name__ == "__main__":
    sys.exit(spice.command(transfer, sys.argv[1:]))
