# ============================================================================
# test_post.py  tests of the figures printed after bench decks
# ============================================================================
import numpy as np
import pytest

from vigquotient import post
from vigquotient.measure import MeasureError


def run_with_log(monkeypatch, tmp_path, text):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (tmp_path / "run.log").write_text(text)


def test_offset_reads_the_late_window(monkeypatch, tmp_path, capsys):
    run_with_log(monkeypatch, tmp_path, "early_mv = -2.43\nlate_mv = -2.40\n")
    post.offset()
    printed = capsys.readouterr().out
    assert "vo_mv = -2.4000" in printed
    assert "drift_mv = 0.0300" in printed


def test_offset_refuses_an_unsettled_sample_either_way(monkeypatch, tmp_path):
    for early, late in ((1.0, 1.5), (1.5, 1.0)):
        run_with_log(monkeypatch, tmp_path, f"early_mv = {early}\nlate_mv = {late}\n")
        with pytest.raises(MeasureError):
            post.offset()


def test_offset_refuses_a_missing_window(monkeypatch, tmp_path):
    run_with_log(monkeypatch, tmp_path, "early_mv = 1.0\n")
    with pytest.raises(MeasureError):
        post.offset()
    (tmp_path / "run.log").unlink()
    with pytest.raises(MeasureError):
        post.offset()


def test_squarer_bow_of_square_laws(monkeypatch, tmp_path, capsys):
    # A bare square law with the degenerated column equal to it gives no bow
    # on either device, and its threshold back.
    gate = np.linspace(0.5, 2.4, 951)
    current = 28e-6 * np.clip(gate - 1.2, 0, None) ** 2
    np.savetxt(tmp_path / "iv.txt", np.column_stack([gate, current, current]))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    post.squarer_bow("iv.txt")
    printed = capsys.readouterr().out
    assert "vt_v = 0.7200" in printed
    assert "k_ua_v2 = 28.000" in printed
    assert "degenerated_bow_pct_fs = 0.0" in printed


# ----------------------------------------------------------------------------
# Tap settling
# ----------------------------------------------------------------------------

def tap_waveforms(settle_constant, step=0.01):
    """ATO settles on each tap from a step off with the given time constant; the output holds."""
    time = np.arange(40e-6, 42.65e-6 + 6e-6 * 7, 10e-9)
    observed = np.full(time.size, 1.5)
    for tap, strobe in enumerate(post.TAP_STROBES, 1):
        after = time >= strobe
        observed[after] = 1.0 + 0.1 * tap + step * np.exp(-(time[after] - strobe) / settle_constant)
    return time, np.zeros(time.size), observed


def test_taps_print_each_node_and_its_settling(capsys):
    post.taps(*tap_waveforms(0.2e-6))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    # 10 mV decays into the 1 mV band after ln(10) time constants, read on a 10 ns grid
    assert float(printed["tap1_vtg_settle_us"]) == pytest.approx(0.2 * np.log(10), abs=0.015)
    assert float(printed["tap_settle_us"]) == pytest.approx(0.2 * np.log(10), abs=0.015)
    assert printed["tap5_n_level_v"] == "1.5000"
    assert printed["tap7_bias_level_v"] == "1.7000"


def test_taps_refuse_a_node_still_moving():
    time, output, observed = tap_waveforms(3e-6, step=0.1)
    with pytest.raises(MeasureError):
        post.taps(time, output, observed)
    with pytest.raises(MeasureError):
        post.taps(time[:1000], output[:1000], observed[:1000])


# ----------------------------------------------------------------------------
# Start-up
# ----------------------------------------------------------------------------

def startup_run(path, final, constant, divisor=0.5, dividend=0.3, stop=12e-6, start=1e-6):
    """Output rising from -0.15 V to final with a time constant from start."""
    time = np.arange(0, stop + 1e-9, 10e-9)
    output = np.where(time < start, -0.15, final + (-0.15 - final) * np.exp(-(time - start) / constant))
    table = np.column_stack([time, output, time, np.full(time.size, divisor), time, np.full(time.size, dividend)])
    np.savetxt(path, table)


def test_startup_reads_the_settling_of_each_case(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # 0.09 V ideal at V_B = 0.5 V, V_C = 0.3 V; 240 mV decays into 1.5 mV after ln(160) time constants
    startup_run(tmp_path / "fast.txt", 0.091, 0.3e-6)
    startup_run(tmp_path / "slow.txt", -0.089, 0.6e-6, dividend=-0.3)
    for names in (("fast.txt", "slow.txt"), ("slow.txt", "fast.txt")):
        post.startup(*names)
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        expected = 1 + 0.6 * np.log((0.15 - 0.089) / 1.5e-3)
        assert float(printed["settle_us"]) == pytest.approx(expected, abs=0.02)
    assert float(printed["final_case2_mv"]) == pytest.approx(91.0, abs=0.01)


def test_startup_refuses_a_wrong_final_level(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    # Settled, but at the opposite sign of the ideal quotient
    startup_run(tmp_path / "wrong.txt", -0.09, 0.3e-6)
    with pytest.raises(MeasureError):
        post.startup("wrong.txt")


def test_startup_refuses_a_tail_still_moving(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    startup_run(tmp_path / "drift.txt", 0.09, 8e-6)
    with pytest.raises(MeasureError):
        post.startup("drift.txt")


def test_startup_refuses_missing_short_and_garbled_runs(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(MeasureError):
        post.startup("absent.txt")
    with pytest.raises(MeasureError):
        post.startup()
    startup_run(tmp_path / "short.txt", 0.09, 0.3e-6, stop=6e-6)
    with pytest.raises(MeasureError):
        post.startup("short.txt")
    (tmp_path / "garbled.txt").write_text("0 0.1 0 0.5\n1e-6 0.1 1e-6 0.5\n")
    with pytest.raises(MeasureError):
        post.startup("garbled.txt")


# ----------------------------------------------------------------------------
# Loop, test-mode gain and supply figures
# ----------------------------------------------------------------------------

def test_loop_prints_the_margin_of_a_written_loop_gain(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    frequency = np.logspace(3, 10, 1401)
    s = 1j * frequency
    # 60 dB, poles at 1 kHz and 1 MHz: crossing near 0.79 MHz with about 52 deg
    gain = 1000 / ((1 + s / 1e3) * (1 + s / 1e6))
    fine = np.logspace(5, 7, 200001)
    crossing = fine[np.argmin(np.abs(np.abs(1000 / ((1 + 1j * fine / 1e3) * (1 + 1j * fine / 1e6))) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / 1e3) + np.arctan(crossing / 1e6))
    np.savetxt(tmp_path / "loop.txt", np.column_stack([frequency, gain.real, gain.imag]))
    post.loop("loop.txt")
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["pm_deg"]) == pytest.approx(expected, abs=0.5)
    assert float(printed["ugf_mhz"]) == pytest.approx(crossing / 1e6, rel=0.01)
    np.savetxt(tmp_path / "loop.txt", np.column_stack([frequency, -gain.real, -gain.imag]))
    with pytest.raises(MeasureError):
        post.loop("loop.txt")


def log_of_testmode(normal_gain, test_gain):
    lines = []
    for mode, gain in (("normal", normal_gain), ("test", test_gain)):
        for level, dividend in (("low", -0.3), ("mid", 0.0), ("high", 0.3)):
            lines += [f"{mode}_vc_{level} = {dividend}", f"{mode}_vo_{level} = {gain * dividend + 0.001}"]
    return "\n".join(lines) + "\n"


def test_testmode_gain_error_of_known_gains(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(post, "taps", lambda *columns: None)
    np.savetxt(tmp_path / "testmode_taps.txt", np.zeros((3, 4)))
    for normal, test, expected in ((0.3, 0.303, 1.0), (0.303, 0.3, 0.990)):
        run_with_log(monkeypatch, tmp_path, log_of_testmode(normal, test))
        post.testmode()
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["gain_error_pct"]) == pytest.approx(expected, abs=0.001)
        assert float(printed["normal_gain"]) == pytest.approx(normal, abs=1e-5)
    run_with_log(monkeypatch, tmp_path, log_of_testmode(0.3, 0.3).replace("test_vo_mid", "test_vo_gone"))
    with pytest.raises(MeasureError):
        post.testmode()


def test_supply_change_takes_the_worse_case(monkeypatch, tmp_path, capsys):
    for first, second in ((0.0015, 0.003), (0.003, 0.0015)):
        run_with_log(monkeypatch, tmp_path, f"low_case1 = 0.09\nhigh_case1 = {0.09 + first}\n"
                                            f"low_case2 = -0.09\nhigh_case2 = {-0.09 - second}\n")
        post.supply()
        printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
        assert float(printed["change_pct_fs"]) == pytest.approx(2.0, abs=1e-3)
    run_with_log(monkeypatch, tmp_path, "low_case1 = 0.09\nhigh_case1 = 0.09\nlow_case2 = 0.0\n")
    with pytest.raises(MeasureError):
        post.supply()


# ----------------------------------------------------------------------------
# Pool headroom
# ----------------------------------------------------------------------------

def headroom_log(values, tail=380.0):
    """Headroom lines of the three pools, every device at 200 mV unless given."""
    lines = []
    for pool in ("xpool", "xpoolb", "xpoolx"):
        for device in post.POOL_DEVICES:
            lines.append(f"headroom {pool} {device} {values.get((pool, device), 200.0)}")
        lines.append(f"headroom {pool} tail_node {tail}")
    return "\n".join(lines) + "\n"


def test_pool_headroom_names_the_least_device_of_each_pool():
    # unequal values in both orders within one pool, and a negative one
    text = headroom_log({("xpool", "xn_tailc1"): -73.0, ("xpool", "xn_tailc2"): -50.0,
                         ("xpoolb", "xn_tailc1"): -50.0, ("xpoolb", "xn_tailc2"): -73.0,
                         ("xpoolx", "xn_mirro"): 24.0})
    found = post.pool_headroom(text)
    assert found["a"] == (-73.0, "xn_tailc1", 380.0)
    assert found["b"] == (-73.0, "xn_tailc2", 380.0)
    assert found["x"] == (24.0, "xn_mirro", 380.0)


def test_pool_prints_margins_and_headroom(monkeypatch, tmp_path, capsys):
    frequency = np.logspace(3, 10, 1401)
    gain = 1000 / ((1 + 1j * frequency / 1e3) * (1 + 1j * frequency / 1e6))
    np.savetxt(tmp_path / "loop.txt", np.column_stack([frequency, gain.real, gain.imag]))
    run_with_log(monkeypatch, tmp_path, headroom_log({("xpoolx", "xp_sourcea"): 150.0}, tail=350.0))
    post.pool("loop.txt")
    printed = capsys.readouterr().out
    assert "headroom_x_mv = 150.0" in printed
    assert "headroom_a_mv = 200.0" in printed
    assert "tail_node_b_mv = 350.0" in printed
    assert "pm_deg = " in printed


def test_pool_headroom_refuses_missing_unread_and_garbled_lines():
    full = headroom_log({})
    with pytest.raises(MeasureError):
        post.pool_headroom(full.replace("headroom xpoolb xn_mirra 200.0\n", ""))
    with pytest.raises(MeasureError):
        post.pool_headroom(full.replace("headroom xpool xn_in 200.0", "headroom xpool xn_in 1e+30"))
    with pytest.raises(MeasureError):
        post.pool_headroom(full.replace("headroom xpool xn_in 200.0", "headroom xpool xn_in $&margin"))
    with pytest.raises(MeasureError):
        post.pool_headroom(full.replace("headroom xpoolx", "headroom xpoolz", 1))
    with pytest.raises(MeasureError):
        post.pool_headroom("")
