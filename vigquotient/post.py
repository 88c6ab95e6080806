# ============================================================================
# post.py  figures printed after a bench deck
# ============================================================================
import os
import sys
from pathlib import Path

import numpy as np

from vigquotient import measure, squarer
from vigquotient.measure import FULL_SCALE, MeasureError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def run_log():
    path = run_folder() / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no run log")
    return measure.printed_values(path.read_text())


def loop(*names):
    """Phase margin from wrdata files of frequency, real and imaginary loop gain; the worst of them."""
    if not names:
        raise MeasureError("no loop-gain files named")
    margins = {}
    for name in names:
        table = measure.read_table(run_folder() / name, 3)
        margin, crossing = measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])
        label = name.removesuffix(".txt")
        if len(names) > 1:
            print(f"{label}_pm_deg = {margin:.3f}")
            print(f"{label}_ugf_mhz = {crossing / 1e6:.4f}")
        margins[label] = (margin, crossing)
    margin, crossing = min(margins.values())
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_mhz = {crossing / 1e6:.4f}")


# The final level of a start-up is the limit of its tail, taken from samples
# at these times, and must lie within the quotient error row of the ideal
# 0.15 V_C / V_B, so a run that settles to a wrong level or still drifts at
# its end is refused rather than judged against its own last sample.
FINAL_SAMPLES = (8e-6, 10e-6, 12e-6)
QUOTIENT_ERROR_ROW = 0.08 * FULL_SCALE


def startup_final(time, output, divisor, dividend):
    """Settled output level of one start-up run, checked against the ideal quotient."""
    if time[-1] < FINAL_SAMPLES[-1] * (1 - 1e-6):
        raise MeasureError(f"the run ends at {time[-1] * 1e6:.2f} us, before {FINAL_SAMPLES[-1] * 1e6:.0f} us")
    final = measure.settled_value(*np.interp(FINAL_SAMPLES, time, output))
    ideal = float(measure.ideal_quotient(divisor[-1], dividend[-1]))
    if abs(final - ideal) > QUOTIENT_ERROR_ROW:
        raise MeasureError(f"settles at {final * 1e3:.2f} mV where 0.15 V_C / V_B is {ideal * 1e3:.2f} mV")
    return final


def startup(*names):
    """Worst settling time to 1% of full scale over the start-up cases."""
    times = {}
    if not names:
        raise MeasureError("no start-up runs named")
    for case, name in enumerate(names, 1):
        table = measure.read_table(run_folder() / name, 6)
        time, output = table[:, 0], table[:, 1]
        final = startup_final(time, output, table[:, 3], table[:, 5])
        times[name] = measure.settle_time(time, output, final, 0.01 * FULL_SCALE)
        print(f"final_case{case}_mv = {final * 1e3:.3f}")
        print(f"settle_case{case}_us = {times[name] * 1e6:.3f}")
    print(f"settle_us = {max(times.values()) * 1e6:.3f}")


def testmode():
    values = run_log()
    points = {}
    for mode in ("normal", "test"):
        names = [f"{mode}_{kind}_{level}" for kind in ("vc", "vo") for level in ("low", "mid", "high")]
        missing = [name for name in names if name not in values]
        if missing:
            raise MeasureError(f"values not printed: {', '.join(missing)}")
        inputs = [values[f"{mode}_vc_{level}"] for level in ("low", "mid", "high")]
        outputs = [values[f"{mode}_vo_{level}"] for level in ("low", "mid", "high")]
        points[mode] = measure.fitted_slope(inputs, outputs)
    print(f"normal_gain = {points['normal']:.5f}")
    print(f"test_gain = {points['test']:.5f}")
    print(f"gain_error_pct = {measure.gain_error_pct(points['test'], points['normal']):.4f}")
    table = measure.read_table(run_folder() / "testmode_taps.txt", 4)
    taps(table[:, 0], table[:, 1], table[:, 3])


# Tap loads of the testmode bench: TAP = 1 to 7, strobed 0.65 us after each
# load starts, one load every 6 us from 42 us.
TAP_STROBES = [42.65e-6 + 6e-6 * index for index in range(7)]
TAP_HOLD = 5.35e-6
TAP_NODES = ("vtg", "x", "ga", "gb", "n", "vref", "bias")
TAP_BAND = 1e-3
TAP_DRIFT = 1e-3
OUTPUT_DRIFT = 0.5e-3


def taps(time, output, observed):
    """Each tap's level and settling on ATO, and the output's, within its hold."""
    worst = 0.0
    for tap, strobe in enumerate(TAP_STROBES, 1):
        end = strobe + TAP_HOLD
        if time[-1] < end * (1 - 1e-6):
            raise MeasureError(f"the run ends before tap {tap} is read")
        keep = (time >= strobe) & (time <= end)
        level = float(np.interp(end, time, observed))
        settle = measure.settle_time(time[keep], observed[keep], level, TAP_BAND, strobe)
        output_settle = measure.settle_time(time[keep], output[keep], float(np.interp(end, time, output)),
                                            0.01 * FULL_SCALE, strobe)
        drift = level - float(np.interp(end - 1e-6, time, observed))
        output_drift = float(np.interp(end, time, output) - np.interp(end - 1e-6, time, output))
        node = TAP_NODES[tap - 1]
        print(f"tap{tap}_{node}_level_v = {level:.4f}")
        print(f"tap{tap}_{node}_settle_us = {settle * 1e6:.3f}")
        print(f"tap{tap}_output_settle_us = {output_settle * 1e6:.3f}")
        if abs(drift) > TAP_DRIFT or abs(output_drift) > OUTPUT_DRIFT:
            raise MeasureError(f"tap {tap}: ATO moves {drift * 1e3:.2f} mV and the output {output_drift * 1e3:.2f} mV "
                               "in the last us of the hold")
        worst = max(worst, settle, output_settle)
    print(f"tap_settle_us = {worst * 1e6:.3f}")


# A sample whose output moves by more than this between the two windows has
# not settled, and its offset is not read.
OFFSET_DRIFT = 0.1


def offset():
    """Offset of one mismatch sample, read only once its output has settled."""
    values = run_log()
    missing = [name for name in ("early_mv", "late_mv") if name not in values]
    if missing:
        raise MeasureError(f"values not printed: {', '.join(missing)}")
    drift = values["late_mv"] - values["early_mv"]
    print(f"drift_mv = {drift:.4f}")
    if abs(drift) > OFFSET_DRIFT:
        raise MeasureError(f"output moved {drift:.3f} mV between the windows: not settled")
    print(f"vo_mv = {values['late_mv']:.4f}")


def supply():
    """Output change between 3.0 and 3.6 V, the worse of the two cases."""
    values = run_log()
    changes = {}
    for case in (1, 2):
        low, high = f"low_case{case}", f"high_case{case}"
        if low not in values or high not in values:
            raise MeasureError(f"case {case} was not measured")
        changes[f"change_case{case}"] = abs(values[high] - values[low]) / FULL_SCALE * 100
        print(f"change_case{case} = {changes[f'change_case{case}']:.4f}")
    print(f"change_pct_fs = {measure.worst(changes, list(changes)):.4f}")


def squarer_bow(name):
    """Threshold and K of the bare squarer, and the identity's bow of both."""
    table = measure.read_table(run_folder() / name, 3)
    gate, bare, degenerated = table[:, 0], table[:, 1], table[:, 2]
    vt = squarer.threshold(gate, bare)
    k = float(np.interp(vt + 0.3, gate, bare)) / 0.09
    print(f"vt_v = {vt - 0.48:.4f}")
    print(f"k_ua_v2 = {k * 1e6:.3f}")
    for device, current in (("bare", bare), ("degenerated", degenerated)):
        for label, offset in (("", 0.0), ("_offset", 0.01)):
            ratios = squarer.gain_ratios(gate, current, vt, offset)
            gain, error = squarer.centred_trim(ratios)
            print(f"{device}_ratio_high_vb{label} = {ratios[-1] / ratios[0]:.4f}")
            print(f"{device}_centred_gain{label} = {gain:.4f}")
            print(f"{device}_centred_slope{label}_mv = {gain * ratios[4] * 90:.3f}")
            print(f"{device}_bow{label}_pct_fs = {error:.3f}")


# Devices of vq_pool whose V_DS - V_dsat the pool bench echoes, in mV, as
# 'headroom POOL DEVICE VALUE', with the lower tail node as device tail_node.
POOL_NAMES = {"xpool": "a", "xpoolb": "b", "xpoolx": "x"}
POOL_DEVICES = ["xn_feed", "xn_tfeed", "xn_tail1", "xn_tail2", "xn_tailc1", "xn_tailc2", "xn_in", "xn_fb", "xn_p",
                "xn_m", "xn_ncasa", "xn_ncaso", "xn_mirra", "xn_mirro", "xp_rsource", "xp_rcascode", "xp_tsource",
                "xp_tcascode", "xp_sourcea", "xp_sourceo", "xp_cascodea", "xp_cascodeo"]
HEADROOM_READ = 1e4


def pool_headroom(text):
    """{pool: (least margin in mV, its device, tail node in mV)} from the echoed headroom lines."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != "headroom":
            continue
        if len(words) != 4 or words[1] not in POOL_NAMES:
            raise MeasureError(f"unparsed headroom line: {line.strip()}")
        try:
            value = float(words[3])
        except ValueError:
            raise MeasureError(f"unparsed headroom line: {line.strip()}") from None
        if not abs(value) < HEADROOM_READ:
            raise MeasureError(f"{words[1]} {words[2]} was not read")
        found.setdefault(POOL_NAMES[words[1]], {})[words[2]] = value
    expected = set(POOL_DEVICES) | {"tail_node"}
    result = {}
    for pool in POOL_NAMES.values():
        devices = found.get(pool, {})
        if set(devices) != expected:
            missing = sorted(expected - set(devices))
            raise MeasureError(f"pool {pool} headroom lacks {', '.join(missing) or 'nothing'} or names others")
        device = min(POOL_DEVICES, key=lambda name: devices[name])
        result[pool] = (devices[device], device, devices["tail_node"])
    return result


def pool(*names):
    """The pools' loop margins, then each pool's least V_DS - V_dsat and lower tail node."""
    loop(*names)
    path = run_folder() / "run.log"
    if not path.is_file():
        raise MeasureError(f"{path}: no run log")
    for name, (margin, device, tail) in pool_headroom(path.read_text()).items():
        print(f"least headroom of pool {name}: {device}")
        print(f"headroom_{name}_mv = {margin:.1f}")
        print(f"tail_node_{name}_mv = {tail:.1f}")


COMMANDS = {"squarer": squarer_bow, "loop": loop, "pool": pool, "startup": startup, "testmode": testmode,
            "supply": supply, "offset": offset}


def main(arguments):
    if not arguments or arguments[0] not in COMMANDS:
        print(f"usage: post.py {{{'|'.join(COMMANDS)}}} ...", file=sys.stderr)
        return 2
    try:
        COMMANDS[arguments[0]](*arguments[1:])
    except (MeasureError, TypeError) as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
