# ============================================================================
# test_logic.py  tests of the register bench and reset test counts
# ============================================================================
import os
import subprocess
import sys
from pathlib import Path

import pytest

from vigquotient import logic
from vigquotient.logic import LogicError

sys.path.insert(0, str(logic.BENCH))
from register_model import RegisterModel, serial, word  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases/logic"


# ----------------------------------------------------------------------------
# Register model
# ----------------------------------------------------------------------------

def test_model_loads_a_word_first_bit_to_force():
    model = RegisterModel()
    for bit in serial(word(1, 5)):
        model.clock(bit)
    assert model.tdo == 1
    assert model.outputs()["FORCE"] == 0
    model.load()
    levels = model.outputs()
    assert levels["FORCE"] == 1
    assert [levels[f"SEL{k}"] for k in range(1, 8)] == [0, 0, 0, 0, 1, 0, 0]


def test_model_tap_zero_selects_none_and_reset_clears():
    model = RegisterModel()
    for bit in serial(word(1, 0)):
        model.clock(bit)
    model.load()
    assert sum(model.outputs()[f"SEL{k}"] for k in range(1, 8)) == 0
    model.set_reset(True)
    model.clock(1)
    model.load()
    assert set(model.outputs().values()) == {0}


# ----------------------------------------------------------------------------
# Bench results
# ----------------------------------------------------------------------------

def test_bench_counts_of_a_clean_run():
    assert logic.count_failures(CASES / "results_clean.xml", CASES / "records_clean.jsonl") == 0


def test_bench_counts_two_failed_checks():
    assert logic.count_failures(CASES / "results_two.xml", CASES / "records_two.jsonl") == 2


@pytest.mark.parametrize("results, records", [
    ("results_crashed.xml", "records_crashed.jsonl"),
    ("results_short.xml", "records_short.jsonl"),
    ("results_garbled.xml", "records_clean.jsonl"),
    ("results_clean.xml", "records_garbled.jsonl"),
    ("results_clean.xml", "records_two.jsonl"),
    ("results_two.xml", "records_clean.jsonl"),
    ("no_such_results.xml", "records_clean.jsonl"),
    ("results_clean.xml", "no_such_records.jsonl"),
])
def test_bench_refuses_bad_results(results, records):
    with pytest.raises(LogicError):
        logic.count_failures(CASES / results, CASES / records)


# ----------------------------------------------------------------------------
# Reset test logs
# ----------------------------------------------------------------------------

def test_reset_counts_from_logs():
    assert logic.count_unknown((CASES / "reset_clean.log").read_text()) == 0
    assert logic.count_unknown((CASES / "reset_three.log").read_text()) == 3


@pytest.mark.parametrize("name", ["reset_short.log", "reset_garbled.log"])
def test_reset_refuses_bad_logs(name):
    with pytest.raises(LogicError):
        logic.count_unknown((CASES / name).read_text())


# ----------------------------------------------------------------------------
# Short Icarus runs
# ----------------------------------------------------------------------------

def test_reset_test_passes_the_register(tmp_path):
    assert logic.run_reset(tmp_path) == 0


def test_bench_entry_prints_one_figure(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "vigquotient.logic", "bench"], cwd=ROOT, env=env,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout == "failures = 0\n"


def test_entry_fails_without_iverilog(monkeypatch, tmp_path, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic.main(["reset"]) != 0
    assert capsys.readouterr().out == ""
