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
