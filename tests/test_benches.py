# ============================================================================
# test_benches.py  tests of the command benches' own arithmetic
# ============================================================================
import numpy as np
import pytest

from vigquotient import function, loop, measure, spice, staircase, transfer
from vigquotient.measure import MeasureError


def test_slopes_by_code():
    rows = [(0, 0.0, 0.001), (0, 0.3, 0.085), (1, 0.3, 0.090), (1, 0.0, 0.002)]
    assert staircase.slopes_by_code(rows) == pytest.approx({0: 0.084, 1: 0.088})
    with pytest.raises(MeasureError):
        staircase.slopes_by_code([(0, 0.0, 0.001)])


def test_track_error_uses_only_the_windows():
    time = np.linspace(0, 10e-6, 101)
    divisor = np.full(time.shape, 0.5)
    dividend = np.full(time.shape, 0.3)
    output = 0.15 * dividend / divisor
    output[time < 2e-6] += 0.075
    output[time > 8e-6] += 0.003
    assert function.track_error(time, output, divisor, dividend, [(3e-6, 7e-6)]) == pytest.approx(0)
    assert function.track_error(time, output, divisor, dividend, [(3e-6, 7e-6), (9e-6, 10e-6)]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        function.track_error(time, output, divisor, dividend, [(20e-6, 30e-6)])


def test_break_net_moves_only_the_named_instances():
    text = "xpool_a ga ga x VCM n ib VDD VSS vq_pool\nxbuffer n VOUT VOUT ib VDD VSS vq_buffer\n"
    broken = loop.break_net(text, {"xpool_a"}, "n", "n_pools")
    assert "xpool_a ga ga x VCM n_pools ib VDD VSS vq_pool" in broken
    assert "xbuffer n VOUT" in broken
    with pytest.raises(MeasureError):
        loop.break_net(text, {"xpool_b"}, "n", "n_pools")
    with pytest.raises(MeasureError):
        loop.break_net(text, {"xbuffer"}, "vs", "vs_loop")


def test_add_before_ends():
    text = ".subckt top a b\nr1 a b 1k\n.ends top\n"
    assert "vinject a b 0\n.ends top" in loop.add_before_ends(text, "top", "vinject a b 0")
    with pytest.raises(MeasureError):
        loop.add_before_ends(text, "other", "vinject a b 0")


def test_at_conditions_replaces_one_line_each():
    header = ".lib models mos_ss\n.temp -40\n.param vdd=3.0\n.param vddd=1.08\n"
    moved = spice.at_conditions(header, temp=27, vdd=3.3)
    assert ".temp 27" in moved and ".param vdd=3.3" in moved and ".param vddd=1.08" in moved
    with pytest.raises(MeasureError):
        spice.at_conditions(".param vdd=3.0\n", temp=27)


def test_points_parse_and_refuse():
    log = "noise\ntrim_point 0 0.09 0.001\ntrim_point 1 0.091 0.001\n"
    assert spice.points(log, "trim_point", 3) == [(0, 0.09, 0.001), (1, 0.091, 0.001)]
    with pytest.raises(MeasureError):
        spice.points(log, "sweep_point", 3)
    with pytest.raises(MeasureError):
        spice.points("trim_point 0 x 0.1\n", "trim_point", 3)


def test_settled_value_of_an_exponential_tail():
    final, tau, spacing = 0.1, 1e-6, 0.8e-6
    samples = [final - 0.004 * np.exp(-(2e-6 + k * spacing) / tau) for k in range(3)]
    assert measure.settled_value(*samples) == pytest.approx(final, abs=1e-7)
    rising = [final + 0.004 * np.exp(-(2e-6 + k * spacing) / tau) for k in range(3)]
    assert measure.settled_value(*rising) == pytest.approx(final, abs=1e-7)
    assert measure.settled_value(0.1, 0.1, 0.10001) == pytest.approx(0.10001)


def test_settled_value_of_a_damped_ring():
    # Samples of final + a r^k with r = -0.25 converge to final.
    final, a, r = 0.1, 0.0008, -0.25
    samples = [final + a * r**k for k in range(3)]
    assert measure.settled_value(*samples) == pytest.approx(final, abs=1e-9)


def test_settled_value_refuses_drift_and_growth():
    with pytest.raises(MeasureError):
        measure.settled_value(0.100, 0.101, 0.102)
    with pytest.raises(MeasureError):
        measure.settled_value(0.100, 0.101, 0.1)
    with pytest.raises(MeasureError):
        measure.settled_value(0.08, 0.09, 0.099)


def test_index_levels_give_each_point_at_its_index():
    assert staircase.index_levels([0.3]) == "0.3"
    assert staircase.index_levels([0.3, 0.35, 0.8]) == "pwl(v(static_index), 0, 0.3, 1, 0.35, 2, 0.8)"
    with pytest.raises(MeasureError):
        staircase.index_levels([])


def test_static_body_sweeps_every_point_with_its_code_bits():
    points = [(0.5, 0.0, 5, 0.0), (0.5, 0.3, 10, 0.02)]
    body = staircase.static_body(points, "trim.txt")
    assert "dc vstatic_index 0 1 0.25" in body
    assert "bcontrol_bit0  control_bit0  0 v = pwl(v(static_index), 0, 1, 1, 0)" in body
    assert "bcontrol_bit1  control_bit1  0 v = pwl(v(static_index), 0, 0, 1, 1)" in body
    assert "bcontrol_vc    control_vc    0 v = pwl(v(static_index), 0, 0, 1, 0.3)" in body
    assert "bcontrol_shift control_shift 0 v = pwl(v(static_index), 0, 0, 1, 0.02)" in body
    assert "wrdata trim.txt output" in body
    with pytest.raises(MeasureError):
        staircase.static_body([], "trim.txt")


def test_point_values_take_the_whole_indices():
    index = np.arange(0, 2.01, 0.25) + 1e-9
    value = 0.01 * index**2
    assert staircase.point_values(index, value, 3) == pytest.approx([0.0, 0.01, 0.04], abs=1e-9)
    with pytest.raises(MeasureError):
        staircase.point_values(index, value, 4)
    with pytest.raises(MeasureError):
        staircase.point_values(np.append(index, 1.0), np.append(value, 0.0), 3)


def test_nodeset_output_reads_vout_against_vcm():
    nodeset = ".nodeset v(vcm)=1.5\n.nodeset v(xdut.n)=1.52\n.nodeset v(vout)=1.5312\n"
    assert staircase.nodeset_output(nodeset) == pytest.approx(0.0312)
    with pytest.raises(MeasureError):
        staircase.nodeset_output(".nodeset v(vout)=1.5312\n")


def test_static_sweep_refuses_a_first_point_away_from_the_power_up(tmp_path, monkeypatch):
    nodeset = ".nodeset v(vcm)=1.5\n.nodeset v(vout)=1.59\n"
    monkeypatch.setattr(staircase, "power_up_nodeset", lambda *arguments: nodeset)

    def fake_run(deck, folder, name):
        assert "dc vstatic_index 0 1 0.25" in deck
        (folder / f"{name}.txt").write_text("".join(f"{k / 4:.6e} {first + 0.01 * k / 4:.6e}\n" for k in range(5)))
        return "log"

    monkeypatch.setattr(spice, "run", fake_run)
    points = [(0.5, 0.0, 5, 0.0), (0.5, 0.3, 5, 0.0)]
    first = 0.0901
    assert staircase.run_staircase("", "", tmp_path, "trim", points) == pytest.approx([0.0901, 0.1001])
    first = 0.0
    with pytest.raises(MeasureError, match="power-up"):
        staircase.run_staircase("", "", tmp_path, "trim", points)


def test_nodeset_from_ic():
    text = "* Intermediate Transient Solution\n.ic v(vbp) = 1.75\n.ic v(xdut.n) = 1.5012\n"
    assert staircase.nodeset_from_ic(text) == ".nodeset v(vbp)=1.75\n.nodeset v(xdut.n)=1.5012\n"
    with pytest.raises(MeasureError):
        staircase.nodeset_from_ic("* only a comment\n")
    with pytest.raises(MeasureError):
        staircase.nodeset_from_ic(".ic v(vbp) 1.75\n")


def test_steady_supplies():
    static = ("vsupply        vdd           0  pwl(0 0 1u {vdd})\nvdigital       vddd          0  pwl(0 0 1u {vddd})\n"
              "vsource_atp   atp_source   0  pwl(0 0 1u {vcm_level + 0.25})\n")
    steady = staircase.steady_supplies(static)
    assert "vsupply        vdd           0  {vdd}" in steady and "pwl" not in steady
    assert "atp_source   0  {vcm_level + 0.25}" in steady
    with pytest.raises(MeasureError):
        staircase.steady_supplies("vsupply vdd 0 {vdd}\n")


def test_run_with_steps_retries_only_a_stalled_step(monkeypatch, tmp_path):
    tried = []

    def fake_run(deck, folder, name):
        tried.append(deck)
        if deck != "50n":
            raise MeasureError(f"{name}: ngspice failed (Timestep too small)")
        return "log"

    monkeypatch.setattr(spice, "run", fake_run)
    assert staircase.run_with_steps(lambda largest: largest, tmp_path, "deck") == "log"
    assert tried == ["20n", "50n"]

    monkeypatch.setattr(spice, "run", lambda deck, folder, name: (_ for _ in ()).throw(MeasureError("syntax")))
    with pytest.raises(MeasureError, match="syntax"):
        staircase.run_with_steps(lambda largest: largest, tmp_path, "deck")


def test_slopes_from_basis_add_the_bit_steps():
    measured = {0: 0.0850, 1: 0.0859, 2: 0.0868, 4: 0.0886, 8: 0.0922}
    slopes = staircase.slopes_from_basis(measured)
    assert slopes[0] == pytest.approx(0.0850)
    assert slopes[5] == pytest.approx(0.0850 + 0.0009 + 0.0036)
    assert slopes[15] == pytest.approx(0.0850 + 0.0009 + 0.0018 + 0.0036 + 0.0072)
    assert len(slopes) == 16
    with pytest.raises(MeasureError):
        staircase.slopes_from_basis({0: 0.085, 1: 0.086})


def test_bench_levels_leave_out_only_the_named_sources():
    levels = spice.bench_levels(["vcontrol_vb", "vcontrol_bit0"])
    assert "vcontrol_vc " in levels and "vcontrol_bit1 " in levels
    assert "vcontrol_vb " not in levels and "vcontrol_bit0 " not in levels
    assert "vsupply " in spice.bench_levels()


def test_worst_margins_take_the_least_of_each_device():
    devices = ["xpos_in", "xturn_out"]
    rows = [(0.3, 0.3, 0, 0.9, 0.5), (0.8, 0.3, 0, 0.6, 0.5), (0.3, 0.3, 1, 0.2, 0.4), (0.8, 0.3, 1, 0.7, 0.4)]
    for ordered in (rows, rows[::-1]):
        margins = transfer.worst_margins(ordered, devices)
        assert margins["xpos_in"] == pytest.approx(0.1)
        assert margins["xturn_out"] == pytest.approx(-0.2)
    with pytest.raises(MeasureError):
        transfer.worst_margins(rows[:3], devices)
    with pytest.raises(MeasureError):
        transfer.worst_margins(rows + [(0.3, 0.3, 2, 1.0, 0.5)], devices)
    with pytest.raises(MeasureError):
        transfer.worst_margins(rows[:3] + [(0.8, 0.3, 1, 1e30, 0.4)], devices)


def test_saturation_body_reads_each_device_at_its_point():
    body = transfer.saturation_body(["xpos_in", "xturn_out"], [(0.3, -0.3), (0.8, 0.3)], 6)
    assert body.count("echo saturation") == 4
    assert "@n.xdut.xcore.xpos_in.nsg13_hv_pmos[vdss]" in body
    assert "@n.xdut.xcore.xturn_out.nsg13_hv_nmos[vds]" in body
    assert "dc vstatic_index 0 1 0.25" in body
    assert "bcontrol_vb    control_vb    0 v = pwl(v(static_index), 0, 0.3, 1, 0.8)" in body
    assert "bcontrol_bit1  control_bit1  0 v = pwl(v(static_index), 0, 1, 1, 1)" in body
    # The second point is read at index 1
    assert "meas dc vds find @n.xdut.xcore.xturn_out.nsg13_hv_nmos[vds] at=1" in body


def test_schematic_core_replaces_only_the_core():
    netlist = ".subckt vq_pool a b\nx1 a b sg13_hv_nmos\n.ends vq_pool\n.subckt vq_core A B\nX0 A B sg13_hv_nmos\n.ends\n"
    replaced = transfer.schematic_core(netlist)
    assert "X0 A B" not in replaced and "xpos_out_cas" in replaced and "x1 a b" in replaced
    with pytest.raises(MeasureError):
        transfer.schematic_core(".subckt vq_pool a b\n.ends vq_pool\n")
