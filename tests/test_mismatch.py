# ============================================================================
# test_mismatch.py  tests of the long mismatch record
# ============================================================================
import pytest

from vigquotient import mismatch
from vigquotient.measure import MeasureError

HEADER = "row,where,value,unit,netlist\n"


def test_bound_factors_at_30_and_200_samples():
    # Exact chi-square points: 17.708 for 29 and 167.36 for 199 degrees of freedom.
    assert mismatch.upper_bound(1.0, 30) == pytest.approx(1.2797, abs=2e-3)
    assert mismatch.upper_bound(1.0, 200) == pytest.approx(1.0904, abs=1e-3)
    assert mismatch.upper_bound(3.0, 200) == pytest.approx(3.0 * 1.0904, abs=3e-3)
    with pytest.raises(MeasureError):
        mismatch.upper_bound(1.0, 2)
    with pytest.raises(MeasureError):
        mismatch.upper_bound(float("nan"), 30)


def test_read_sigmas_takes_the_sigma_rows_only(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'offset_sigma,"slow_cold, sigma of 200 samples",3.01,mV,schematic\n'
                    'bandwidth,"tt temp=-40",2.5,MHz,layout\n')
    assert mismatch.read_sigmas(path) == [("offset_sigma", "slow_cold", 200, 3.01, "mV")]


def test_read_sigmas_refuses_missing_or_garbled_tables(tmp_path):
    with pytest.raises(MeasureError):
        mismatch.read_sigmas(tmp_path / "none.csv")
    path = tmp_path / "values.csv"
    path.write_text("nothing,here\n1,2\n")
    with pytest.raises(MeasureError):
        mismatch.read_sigmas(path)
    path.write_text(HEADER + 'offset_sigma,"tt, sigma of 200 samples",x,mV,schematic\n')
    with pytest.raises(MeasureError):
        mismatch.read_sigmas(path)
    path.write_text(HEADER)
    with pytest.raises(MeasureError):
        mismatch.read_sigmas(path)


def test_record_prints_the_others_and_fails_on_a_missing_run(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(HEADER + 'offset_sigma,"tt, sigma of 200 samples",2.97,mV,schematic\n')
    assert mismatch.record([path]) == 0
    assert "3.239" in capsys.readouterr().out
    assert mismatch.record([tmp_path / "none.csv", path]) == 1
    printed = capsys.readouterr().out
    assert "3.239" in printed and "failed" in printed
    assert mismatch.record([]) == 1
