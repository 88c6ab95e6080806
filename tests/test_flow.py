# ============================================================================
# test_flow.py  tests of the routed register's figures
# ============================================================================
from pathlib import Path

import pytest

from vigquotient import flow
from vigquotient.flow import FlowError

CASES = Path(__file__).resolve().parent / "cases/flow"


# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

def test_slack_of_a_routed_run():
    assert flow.worst_slacks(CASES / "slack_run.rpt") == (29.1185, 0.1041)


def test_slack_takes_the_worse_corner_either_way():
    for name in ("slack_slow_worse.rpt", "slack_fast_worse.rpt"):
        assert flow.worst_slacks(CASES / name) == (-0.25, 0.02)


@pytest.mark.parametrize("name", ["slack_missing_corner.rpt", "slack_garbled.rpt", "slack_unconstrained.rpt",
                                  "slack_unknown_line.rpt", "no_such_report.rpt"])
def test_slack_refuses_a_bad_report(name):
    with pytest.raises(FlowError):
        flow.worst_slacks(CASES / name)


def test_slack_refuses_a_corner_given_twice(tmp_path):
    text = (CASES / "slack_run.rpt").read_text()
    report = tmp_path / "slack.rpt"
    report.write_text(text + "hold_slack_ns  fast 0.5000\n")
    with pytest.raises(FlowError):
        flow.worst_slacks(report)


# ----------------------------------------------------------------------------
# Violations
# ----------------------------------------------------------------------------

def test_violations_of_a_clean_route():
    assert flow.count_violations(CASES / "route_clean.json", CASES / "drc_clean.rpt") == 0


def test_violations_add_drc_and_antenna():
    assert flow.count_violations(CASES / "route_two_drc.json", CASES / "drc_two.rpt") == 2
    assert flow.count_violations(CASES / "route_two_drc_one_antenna.json", CASES / "drc_two.rpt") == 3


@pytest.mark.parametrize("metrics, report", [
    ("route_no_antenna.json", "drc_clean.rpt"),
    ("route_garbled.json", "drc_clean.rpt"),
    ("no_such_metrics.json", "drc_clean.rpt"),
    ("route_clean.json", "no_such_report.rpt"),
    ("route_clean.json", "drc_two.rpt"),
    ("route_two_drc.json", "drc_clean.rpt"),
])
def test_violations_refuse_bad_reports(metrics, report):
    with pytest.raises(FlowError):
        flow.count_violations(CASES / metrics, CASES / report)


# ----------------------------------------------------------------------------
# Entry
# ----------------------------------------------------------------------------

def test_entry_fails_without_the_flow(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "nokit"))
    assert flow.main([]) != 0
    assert capsys.readouterr().out == ""


def test_entry_fails_with_flow_home_or_kit_root_unset(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    for name in ("FLOW_HOME", "PDK_ROOT"):
        with monkeypatch.context() as scope:
            scope.delenv(name, raising=False)
            assert flow.main([]) != 0
            assert name in capsys.readouterr().err
