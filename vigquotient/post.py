# ============================================================================
# post.py  figures printed after a bench deck
# ============================================================================
import os
import sys
from pathlib import Path

from vigquotient import measure


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def loop(name):
    """Phase margin from a wrdata file of frequency, real and imaginary loop gain."""
    table = measure.read_table(run_folder() / name, 3)
    margin, crossing = measure.phase_margin(table[:, 0], table[:, 1] + 1j * table[:, 2])
    print(f"pm_deg = {margin:.3f}")
    print(f"ugf_mhz = {crossing / 1e6:.4f}")


COMMANDS = {"loop": loop}


def main(arguments):
    if len(arguments) < 2 or arguments[0] not in COMMANDS:
        print(f"usage: post.py {{{'|'.join(COMMANDS)}}} FILE", file=sys.stderr)
        return 2
    try:
        COMMANDS[arguments[0]](*arguments[1:])
    except measure.MeasureError as error:
        print(f"post: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
