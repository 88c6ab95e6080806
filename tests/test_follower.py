# ============================================================================
# test_follower.py  tests of the follower and observe buffer benches
# ============================================================================
import math

import numpy as np
import pytest

from vigquotient import follower, observe, spice
from vigquotient.measure import MeasureError

# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

def ideal_rows(source=0.47):
    return [(source + 0.001 * index, 0.15 * dividend / divisor)
            for index, (divisor, dividend) in enumerate(follower.POINTS)]


def test_operating_levels_return_vs_in_point_order():
    assert follower.operating_levels(ideal_rows()) == pytest.approx([0.470, 0.471, 0.472, 0.473])


def test_operating_levels_refuse_a_point_left_at_the_power_up():
    rows = ideal_rows()
    # V_C of the power-up, zero, where -0.3 V was asked for
    rows[0] = (rows[0][0], 0.0)
    with pytest.raises(MeasureError, match="V_C = -0.3"):
        follower.operating_levels(rows)
    rows = ideal_rows()
    # swapped sign of V_C at the last point
    rows[3] = (rows[3][0], -rows[3][1])
    with pytest.raises(MeasureError):
        follower.operating_levels(rows)


def test_operating_levels_refuse_a_missing_point():
    with pytest.raises(MeasureError, match="3 operating points"):
        follower.operating_levels(ideal_rows()[:3])


# ----------------------------------------------------------------------------
# Worst point
# ----------------------------------------------------------------------------

def test_worst_point_takes_the_least_in_either_order():
    assert follower.worst_point([52.0, 47.5, 60.0, 49.0]) == (1, 47.5)
    assert follower.worst_point([49.0, 60.0, 47.5, 52.0]) == (2, 47.5)
    assert follower.worst_point([30.0, 12.0], lowest=False) == (0, 30.0)
    assert follower.worst_point([12.0, 30.0], lowest=False) == (1, 30.0)
    with pytest.raises(MeasureError):
        follower.worst_point([])


# ----------------------------------------------------------------------------
# VS impedance
# ----------------------------------------------------------------------------
# A resistor in series with an inductor, as a loop that holds VS looks from
# below its crossing.
RESISTANCE = 40.0
INDUCTANCE = 15e-6


def write_impedance(folder, name, frequency):
    impedance = RESISTANCE + 2j * math.pi * frequency * INDUCTANCE
    rows = "".join(f"{f:.9e} {z.real:.9e} {z.imag:.9e}\n" for f, z in zip(frequency, impedance))
    (folder / f"{name}_impedance.txt").write_text(rows)


def test_impedances_at_one_and_two_megahertz(tmp_path):
    write_impedance(tmp_path, "point", np.logspace(5, 8, 61))
    low, high = follower.impedances(tmp_path, "point")
    assert low == pytest.approx(math.hypot(RESISTANCE, 2 * math.pi * 1e6 * INDUCTANCE), rel=2e-3)
    assert high == pytest.approx(math.hypot(RESISTANCE, 2 * math.pi * 2e6 * INDUCTANCE), rel=2e-3)
    assert high > 1.8 * low


def test_impedances_refuse_a_short_or_garbled_sweep(tmp_path):
    write_impedance(tmp_path, "short", np.logspace(5, 6.2, 20))
    with pytest.raises(MeasureError):
        follower.impedances(tmp_path, "short")
    write_impedance(tmp_path, "garbled", np.logspace(5, 8, 61))
    path = tmp_path / "garbled_impedance.txt"
    path.write_text(path.read_text().replace("e+06", "x+06", 1))
    with pytest.raises(MeasureError):
        follower.impedances(tmp_path, "garbled")
    with pytest.raises(MeasureError):
        follower.impedances(tmp_path, "absent")


# ----------------------------------------------------------------------------
# Deck body
# ----------------------------------------------------------------------------

def test_point_body_steps_the_controls_and_opens_the_loop_first():
    body = follower.point_body(2, 0.8, -0.3)
    lines = [line for line in body.splitlines() if line.strip()]
    assert lines[0] == "alter vcontrol_vb dc = 0.8"
    assert lines[1] == "alter vcontrol_vc dc = -0.3"
    assert lines.index(f"alter {follower.VOLTAGE} acmag = 1") < lines.index("op")
    assert "wrdata follower_2_voltage.txt voltage_gain" in lines
    assert "wrdata follower_2_current.txt current_gain" in lines
    assert "wrdata follower_2_impedance.txt impedance" in lines
    # The probe is off again, so the next point's injections see only their own source.
    assert lines[-1] == f"alter {follower.PROBE} acmag = 0"


# ----------------------------------------------------------------------------
# Break
# ----------------------------------------------------------------------------

def test_break_moves_only_the_sinks_gate():
    text = (spice.ROOT / "circuits/vq_vtref.sp").read_text()
    broken = follower.broken_netlist(text)
    before = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    after = {line.split()[0]: line.split() for line in broken.splitlines() if line.startswith("x")}
    assert after["xsink"][1:4] == ["VS", "sink_inner", "VSS"]
    assert {name for name in before if before[name] != after[name]} == {"xsink"}
    assert "vfollower_inject sink_inner sink_gate dc 0 ac 1" in broken
    assert "ifollower_inject 0 sink_gate dc 0 ac 0" in broken
    assert broken.index("ifollower_probe 0 VS") < broken.index(".ends vq_vtref")


# ----------------------------------------------------------------------------
# Observe buffers
# ----------------------------------------------------------------------------

def test_logic_level_reads_the_header():
    header = "* fast_hot\n.temp 125\n.param vdd=3.6\n.param vddd=1.32\n"
    assert observe.logic_level(header) == pytest.approx(1.32)


def test_logic_level_refuses_a_missing_or_garbled_supply():
    with pytest.raises(MeasureError):
        observe.logic_level(".param vdd=3.6\n")
    with pytest.raises(MeasureError):
        observe.logic_level(".param vddd=1.2\n.param vddd=1.3\n")
    with pytest.raises(MeasureError):
        observe.logic_level(".param vddd=high\n")


def test_tap_body_selects_one_tap_and_opens_one_loop():
    body = observe.tap_body("gb", "sel4", "high", 2.06, 1.2)
    lines = [line for line in body.splitlines() if line.strip()]
    voltage, current = observe.sources("high")
    other_voltage, other_current = observe.sources("low")
    # Every select goes low before this tap's own rises.
    assert lines.index("alter vsel_sel4 dc = 0") < lines.index("alter vsel_sel4 dc = 1.2")
    assert "alter vgb_level dc = 2.06" in lines
    assert f"alter {other_voltage} acmag = 0" in lines
    assert f"alter {other_current} acmag = 0" in lines
    assert lines.index(f"alter {voltage} acmag = 1") < lines.index("op")
    assert "let voltage_gain = -v(xdut.drive) / v(xdut.high_feedback)" in lines
    assert "wrdata observe_gb_current.txt current_gain" in lines
    assert lines[-1] == f"alter {current} acmag = 0"


def test_every_tap_has_its_own_name_and_a_source():
    names = [name for name, _, _, _ in observe.TAPS]
    assert len(set(names)) == len(names)
    text = observe.bench_text()
    for _, select, buffer, level in observe.TAPS:
        node = observe.NODES[select]
        assert f"v{node}_level " in text
        assert buffer in observe.BUFFERS
        # The low buffer serves the taps below 1.4 V, the high one those above 1.35 V.
        assert (level < 1.4) if buffer == "low" else (level >= 1.35)
    # PBIAS is fed by the bias reference alone.
    assert "vpbias_level" not in text


def test_break_moves_only_the_feedback_gates():
    text = (spice.ROOT / "circuits/vq_testmux.sp").read_text()
    broken = observe.broken_netlist(text)
    before = {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("x")}
    after = {line.split()[0]: line.split() for line in broken.splitlines() if line.startswith("x")}
    assert after["xlow_inn"][2] == "low_feedback"
    assert after["xhigh_inn"][2] == "high_feedback"
    assert {name for name in before if before[name] != after[name]} == {"xlow_inn", "xhigh_inn"}
    for buffer in observe.BUFFERS:
        assert f"v{buffer}_observe_inject {buffer}_feedback drive dc 0 ac 1" in broken


def test_tap_errors_refuse_a_tap_off_its_node():
    rows = [(0.005,), (-0.002,), (0.001,), (-0.003,), (0.004,)]
    assert observe.tap_errors(rows) == pytest.approx([0.005, -0.002, 0.001, -0.003, 0.004])
    # ATO left at VCM, 0.3 V from VREF's 1.2 V
    with pytest.raises(MeasureError, match="vref"):
        observe.tap_errors([rows[0], (0.3,)] + rows[2:])
    with pytest.raises(MeasureError, match="4 taps"):
        observe.tap_errors(rows[:4])
