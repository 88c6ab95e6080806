# ============================================================================
# logic.py  cocotb bench and reset test of the test register
# ============================================================================
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "logic/vq_testreg.sv"
BENCH = ROOT / "logic/bench"
TOP = "vq_testreg"
SEED = 1

BENCH_TESTS = ("shift_and_tdo", "update_on_tld", "every_tap", "reset_during_shift", "reset_before_load",
               "reset_with_strobes_high", "reload_after_reset", "random_words", "random_pins")
RESET_CHECKPOINTS = 35


class LogicError(Exception):
    pass


# ----------------------------------------------------------------------------
# Run folder and tools
# ----------------------------------------------------------------------------

def run_folder(name):
    """A folder of its own under SIGNOFF_DIR, or under build/ when run by hand."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / name if base else ROOT / "build/logic" / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def require(*tools):
    for tool in tools:
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")


def unlink(*paths):
    for path in paths:
        if path.exists():
            path.unlink()


# ----------------------------------------------------------------------------
# Results of the cocotb bench
# ----------------------------------------------------------------------------

def read_results(path):
    """{test: passed} from cocotb's JUnit results file."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no results file: {path}")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as error:
        raise LogicError(f"results file does not parse: {path}: {error}") from None
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise LogicError(f"a test case without a name in {path}")
        if name in found:
            raise LogicError(f"test {name} appears twice in {path}")
        found[name] = case.find("failure") is None and case.find("error") is None
    return found


def read_records(path):
    """{test: (checks, failures)} from the lines that each test writes when it ends."""
    path = Path(path)
    if not path.is_file():
        raise LogicError(f"no records file: {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            record = json.loads(line)
            name, checks, failures = record["test"], record["checks"], record["failures"]
        except (ValueError, KeyError, TypeError):
            raise LogicError(f"{path}:{number}: not a record: {line!r}") from None
        if not (isinstance(name, str) and type(checks) is int and type(failures) is int
                and 0 <= failures <= checks):
            raise LogicError(f"{path}:{number}: bad record: {line!r}")
        if name in found:
            raise LogicError(f"{path}:{number}: test {name} recorded twice")
        found[name] = (checks, failures)
    return found


def count_failures(results_path, records_path, expected=BENCH_TESTS):
    """Failed checks over every expected test; a test that did not finish its checks raises."""
    results = read_results(results_path)
    records = read_records(records_path)
    if sorted(results) != sorted(expected):
        raise LogicError(f"tests run {sorted(results)}, expected {sorted(expected)}")
    total = 0
    for name in expected:
        if name not in records:
            raise LogicError(f"test {name} ended before its checks were counted")
        checks, failures = records[name]
        if checks == 0:
            raise LogicError(f"test {name} made no check")
        if results[name] != (failures == 0):
            raise LogicError(f"test {name}: its verdict disagrees with {failures} failed checks")
        total += failures
    return total


# ----------------------------------------------------------------------------
# cocotb bench
# ----------------------------------------------------------------------------

def run_bench(folder, rtl=RTL):
    require("iverilog", "vvp")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError:
        raise LogicError("cocotb is not installed in this Python") from None

    results = folder / "results.xml"
    records = folder / "records.jsonl"
    unlink(results, records)

    # The runner hands sys.path and os.environ to the simulator, and names its
    # results file after pytest's test when it sees one. Bytecode would land
    # beside the bench in the source tree.
    if str(BENCH) not in sys.path:
        sys.path.insert(0, str(BENCH))
    os.environ.pop("PYTEST_CURRENT_TEST", None)
    os.environ["TESTREG_RECORDS"] = str(records)
    os.environ["PYTHONDONTWRITEBYTECODE"] = "1"

    runner = get_runner("icarus")
    try:
        runner.build(sources=[rtl], hdl_toplevel=TOP, build_dir=folder / "sim_build", always=True,
                     timescale=("1ns", "1ps"), log_file=folder / "build.log")
        runner.test(test_module="test_vq_testreg", hdl_toplevel=TOP, build_dir=folder / "sim_build",
                    test_dir=folder, results_xml=str(results), seed=SEED, log_file=folder / "bench.log")
    except (SystemExit, RuntimeError, OSError, ValueError) as error:
        raise LogicError(f"the cocotb run failed ({error}); see {folder}/build.log and bench.log") from None
    return count_failures(results, records)


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def count_unknown(log, expected=RESET_CHECKPOINTS):
    """Unknown outputs from the reset testbench's log, once it has made every checkpoint."""
    checkpoints = re.findall(r"^reset_tb: checkpoints = (\d+)$", log, re.M)
    unknown = re.findall(r"^reset_tb: unknown_outputs = (\d+)$", log, re.M)
    if len(checkpoints) != 1 or len(unknown) != 1:
        raise LogicError("the reset log has no single checkpoints and unknown_outputs line")
    if int(checkpoints[0]) != expected:
        raise LogicError(f"the reset test made {checkpoints[0]} checkpoints, expected {expected}")
    return int(unknown[0])


def run_reset(folder, rtl=RTL):
    require("iverilog", "vvp")
    image = folder / "reset_tb.vvp"
    log = folder / "reset.log"
    unlink(image, log)
    compile_step = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "reset_tb",
                                   str(BENCH / "reset_tb.sv"), str(rtl)],
                                  capture_output=True, text=True)
    if compile_step.returncode != 0:
        log.write_text(compile_step.stdout + compile_step.stderr)
        raise LogicError(f"iverilog failed; see {log}")
    run_step = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True)
    log.write_text(run_step.stdout + run_step.stderr)
    if run_step.returncode != 0:
        raise LogicError(f"vvp failed (exit {run_step.returncode}); see {log}")
    return count_unknown(run_step.stdout)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

MODES = {
    "bench": lambda: [("failures", run_bench(run_folder("bench")))],
    "reset": lambda: [("unknown_outputs", run_reset(run_folder("reset")))],
}
MODES["all"] = lambda: MODES["bench"]() + MODES["reset"]()


def main(argv):
    if len(argv) != 1 or argv[0] not in MODES:
        print(f"usage: python3 -m vigquotient.logic {'|'.join(MODES)}", file=sys.stderr)
        return 2
    try:
        figures = MODES[argv[0]]()
    except LogicError as error:
        print(f"logic: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
