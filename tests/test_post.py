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
