# ============================================================================
# flow.py  OpenROAD flow of the test register and its figures
# ============================================================================
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow/config.mk"
SDC = ROOT / "flow/vq_testreg.sdc"
TIMING = ROOT / "flow/timing.tcl"
DESIGN = "vq_testreg"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
LIBERTY = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
CORES = 2


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

def count_violations(route_metrics, drc_report):
    """Routed DRC violations plus nets that break the antenna rule after routing."""
    route_metrics, drc_report = Path(route_metrics), Path(drc_report)
    for path in (route_metrics, drc_report):
        if not path.is_file():
            raise FlowError(f"no such report: {path}")
    try:
        metrics = json.loads(route_metrics.read_text())
    except ValueError as error:
        raise FlowError(f"{route_metrics} does not parse: {error}") from None
    counts = {}
    for key in ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"):
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if type(value) is not int or value < 0:
            raise FlowError(f"{route_metrics} has no count {key}")
        counts[key] = value

    # The router's report lists each violation; it is empty on a clean route.
    listed = len(re.findall(r"^violation type:", drc_report.read_text(), re.M))
    if listed != counts["detailedroute__route__drc_errors"]:
        raise FlowError(f"{drc_report} lists {listed} violations, the metrics "
                        f"{counts['detailedroute__route__drc_errors']}")
    return sum(counts.values())


def worst_slacks(slack_report):
    """(setup, hold) in ns, each the worst over the corners of timing.tcl's report."""
    slack_report = Path(slack_report)
    if not slack_report.is_file():
        raise FlowError(f"no such report: {slack_report}")
    found = {}
    for number, line in enumerate(slack_report.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"(setup|hold)_slack_ns\s+(\w+)\s+(\S+)", line.strip())
        if not match:
            raise FlowError(f"{slack_report}:{number}: not a slack line: {line!r}")
        check, corner, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise FlowError(f"{slack_report}:{number}: not a number: {text!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"{slack_report}:{number}: not a number: {text!r}")

        # OpenSTA gives a huge slack where no path is constrained.
        if abs(value) > 1e6:
            raise FlowError(f"{slack_report}:{number}: no constrained path at {corner}")
        if (check, corner) in found:
            raise FlowError(f"{slack_report}:{number}: {check} at {corner} given twice")
        found[check, corner] = value
    expected = {(check, corner) for check in ("setup", "hold") for corner in CORNERS}
    if set(found) != expected:
        missing = sorted(f"{check} {corner}" for check, corner in expected - set(found))
        extra = sorted(f"{check} {corner}" for check, corner in set(found) - expected)
        raise FlowError(f"{slack_report}: missing {missing}, unexpected {extra}")
    return tuple(min(found[check, corner] for corner in CORNERS) for check in ("setup", "hold"))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def run_folder():
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) / "flow" if base else ROOT / "build/flow"
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def environment():
    env = dict(os.environ)
    env["TMPDIR"] = "/tmp"
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not env.get(name):
            raise FlowError(f"{name} is not set: it must name the OpenROAD flow and the kit's root")
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool, path=env.get("PATH")) is None:
            raise FlowError(f"{tool} is not on PATH")
    if not (Path(env["FLOW_HOME"]) / "Makefile").is_file():
        raise FlowError(f"no flow Makefile under FLOW_HOME={env['FLOW_HOME']}")
    return env


def run(command, log, env, cwd):
    with open(log, "w") as stream:
        done = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT)
    if done.returncode != 0:
        raise FlowError(f"{command[0]} failed (exit {done.returncode}); see {log}")


def run_flow(folder, env):
    """The stock flow through routing and final, in a work folder emptied first."""
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir()
    run(["make", "-f", f"{env['FLOW_HOME']}/Makefile", f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"FLOW_HOME={env['FLOW_HOME']}", f"NUM_CORES={CORES}", "finish"],
        folder / "flow.log", env, work)
    return work


def run_timing(folder, work, env):
    results = work / "results" / PLATFORM / DESIGN / "base"
    timing = folder / "timing"
    timing.mkdir(exist_ok=True)
    slack_report = timing / "slack.rpt"
    if slack_report.exists():
        slack_report.unlink()
    libraries = Path(env["PDK_ROOT"]) / PLATFORM / "libs.ref/sg13g2_stdcell/lib"
    env = dict(env, VQ_ODB=str(results / "6_final.odb"), VQ_SDC=str(SDC), VQ_TIMING_DIR=str(timing),
               VQ_SLOW_LIB=str(libraries / LIBERTY["slow"]), VQ_FAST_LIB=str(libraries / LIBERTY["fast"]),
               VQ_RCX_RULES=f"{env['FLOW_HOME']}/platforms/{PLATFORM}/rcx_patterns.rules")
    for name in ("VQ_ODB", "VQ_SLOW_LIB", "VQ_FAST_LIB", "VQ_RCX_RULES"):
        if not Path(env[name]).is_file():
            raise FlowError(f"no such file: {env[name]}")
    run(["openroad", "-no_init", "-no_splash", "-exit", str(TIMING)], folder / "timing.log", env, timing)
    return slack_report


def main(argv):
    if argv:
        print("usage: python3 -m vigquotient.flow", file=sys.stderr)
        return 2
    try:
        env = environment()
        folder = run_folder()
        work = run_flow(folder, env)
        slack_report = run_timing(folder, work, env)
        logs = work / "logs" / PLATFORM / DESIGN / "base"
        reports = work / "reports" / PLATFORM / DESIGN / "base"
        violations = count_violations(logs / "5_2_route.json", reports / "5_route_drc.rpt")
        setup, hold = worst_slacks(slack_report)
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
