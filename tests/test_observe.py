# ============================================================================
# test_observe.py  tests of the observe buffer bench
# ============================================================================
import pytest

from vigquotient import observe, spice
from vigquotient.measure import MeasureError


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
