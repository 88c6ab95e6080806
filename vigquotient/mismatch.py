# ============================================================================
# mismatch.py  record of the long mismatch runs
# ============================================================================
import csv
import math
import re
import sys
from pathlib import Path

from vigquotient.measure import MeasureError

# One-sided 95% point of the standard normal
Z_95 = 1.6449
WHERE = re.compile(r"^(\w+), sigma of (\d+) samples$")


def chi_square_low(freedom, z=Z_95):
    """Lower point of chi-square with the given freedom, Wilson and Hilferty's cube-root form."""
    if freedom < 2:
        raise MeasureError(f"a sigma needs at least three samples, not {freedom + 1}")
    share = 2.0 / (9.0 * freedom)
    return freedom * (1.0 - share - z * math.sqrt(share)) ** 3


def upper_bound(sigma, samples):
    """One-sided 95% upper confidence bound of a sigma read from the given number of samples."""
    if not (math.isfinite(sigma) and sigma >= 0):
        raise MeasureError(f"sigma {sigma} is not a finite figure")
    freedom = samples - 1
    return sigma * math.sqrt(freedom / chi_square_low(freedom))


def read_sigmas(path):
    """(row, corner, samples, sigma, unit) of every sigma row in a values.csv of signoff sim."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no values file")
    rows = []
    with path.open(newline="") as table:
        reader = csv.DictReader(table)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise MeasureError(f"{path}: not a values table")
        for line in reader:
            found = WHERE.match(line["where"])
            if not found:
                continue
            try:
                sigma = float(line["value"])
            except ValueError:
                raise MeasureError(f"{path}: unparsed value {line['value']!r} of {line['row']}") from None
            rows.append((line["row"], found[1], int(found[2]), sigma, line["unit"]))
    if not rows:
        raise MeasureError(f"{path}: no sigma rows")
    return rows


def record(paths):
    """Print each sigma with its bound; a missing or garbled run fails after the others are printed."""
    failures = []
    print(f"{'row':<26} {'corner':<10} {'samples':>7} {'sigma':>8} {'bound':>8} unit")
    for path in paths:
        try:
            rows = read_sigmas(path)
        except MeasureError as error:
            failures.append(str(error))
            continue
        for row, corner, samples, sigma, unit in rows:
            print(f"{row:<26} {corner:<10} {samples:>7} {sigma:>8.3f} {upper_bound(sigma, samples):>8.3f} {unit}")
    for failure in failures:
        print(f"failed: {failure}")
    if not paths:
        print("failed: no runs named")
    return 1 if failures or not paths else 0


if __name__ == "__main__":
    sys.exit(record(sys.argv[1:]))
