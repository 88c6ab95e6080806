# ============================================================================
# spice.py  decks, ngspice runs and their printed values
# ============================================================================
import os
import re
import subprocess
import sys
from pathlib import Path

from vigquotient.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|"
                   r"unable to open|no such command|could not find", re.I | re.M)


# ----------------------------------------------------------------------------
# Corner files from signoff
# ----------------------------------------------------------------------------

def environment():
    """Header, netlist and run folder of a command bench."""
    found = {}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        value = os.environ.get(name)
        if not value:
            raise MeasureError(f"{name} is not set: run this through signoff")
        found[name] = Path(value)
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not found[name].is_file():
            raise MeasureError(f"{name} names no file: {found[name]}")
    return found["SIGNOFF_HEADER"].read_text(), found["SIGNOFF_NETLIST"].read_text(), found["SIGNOFF_DIR"]


def at_conditions(header, temp=None, vdd=None):
    """The header with its temperature or supply replaced."""
    if temp is not None:
        header, count = re.subn(r"(?m)^\.temp\s+\S+", f".temp {temp}", header)
        if count != 1:
            raise MeasureError("header has no single .temp line")
    if vdd is not None:
        header, count = re.subn(r"(?m)^\.param vdd=\S+", f".param vdd={vdd}", header)
        if count != 1:
            raise MeasureError("header has no single .param vdd line")
    return header


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def bench_levels(without=()):
    """The bench levels of benches/static.inc, less the sources whose names start as given."""
    lines = (ROOT / "benches/static.inc").read_text().splitlines()
    return "\n".join(line for line in lines if not line.startswith(tuple(f"{name} " for name in without))) + "\n"


def divider_deck(title, header, netlist, parameters, body, top=None, static=None):
    """A deck of the whole divider with its bench sources."""
    top = top if top is not None else (ROOT / "circuits/vigquotient.sp").read_text()
    fixture = (ROOT / "benches/divider.inc").read_text()
    static = static if static is not None else bench_levels()
    values = "\n".join(f".param {name}={value}" for name, value in parameters.items())
    return "\n".join([f"* {title}", values, header, netlist, top, fixture, static, body, ".end", ""])


def run(deck, folder, name, minutes=20):
    """Run a deck in batch mode; any ngspice error raises."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"{name}: ngspice ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = ERROR.search(log)
    if done.returncode != 0 or found:
        raise MeasureError(f"{name}: ngspice failed ({found[0].strip() if found else f'exit {done.returncode}'}); see {folder / name}.log")
    return log


def points(log, tag, columns):
    """Rows 'tag v1 v2 ...' echoed by a deck, as tuples of floats."""
    rows = []
    for line in log.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise MeasureError(f"{tag} line has {len(words) - 1} values, not {columns}: {line.strip()}")
        try:
            rows.append(tuple(float(word) for word in words[1:]))
        except ValueError:
            raise MeasureError(f"unparsed {tag} line: {line.strip()}") from None
    if not rows:
        raise MeasureError(f"no {tag} lines in the log")
    return rows


# ----------------------------------------------------------------------------
# Command benches
# ----------------------------------------------------------------------------

def command(bench, arguments):
    """Run one command bench; a failed measurement exits non-zero with its reason."""
    if arguments:
        print(f"usage: python3 -m vigquotient.{bench.__module__.rsplit('.', 1)[-1]}", file=sys.stderr)
        return 2
    try:
        bench()
    except MeasureError as error:
        print(f"{bench.__name__}: {error}", file=sys.stderr)
        return 1
    return 0
