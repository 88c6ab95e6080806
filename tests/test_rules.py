# ============================================================================
# test_rules.py  tests of the LU.b and wide-metal script
# ============================================================================
import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "rules.py"
spec = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(spec)
spec.loader.exec_module(rules)

ACTIV  = (1, 0)
CONT   = (6, 0)
PSD    = (14, 0)
NWELL  = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
TOP2   = (134, 0)


# ----------------------------------------------------------------------------
# Test layouts
# ----------------------------------------------------------------------------
def write(path, shapes, top="case"):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for pair, box in shapes:
        cell.shapes(layout.layer(*pair)).insert(db.DBox(*box))
    layout.write(str(path))
    return str(path)


def tie(x, y):
    return [(ACTIV, (x, y, x + 1, y + 0.5)), (PSD, (x - 0.1, y - 0.1, x + 1.1, y + 0.6)),
            (CONT, (x + 0.42, y + 0.17, x + 0.58, y + 0.33))]


def run(path, *extra):
    result = subprocess.run([sys.executable, str(SCRIPT), path, *extra],
                            capture_output=True, text=True)
    return result.returncode, result.stdout.splitlines()


def violations(lines, rule):
    return [line for line in lines if line.startswith(rule + ":")]


# ----------------------------------------------------------------------------
# LU.b
# ----------------------------------------------------------------------------
def test_strip_within_reach_passes(tmp_path):
    path = write(tmp_path / "near.gds", tie(-2, 0) + [(ACTIV, (0, 0, 15, 0.5))])
    code, lines = run(path)
    assert code == 0
    assert lines == ["rules: PASS case, no violation"]


def test_strip_touching_the_zone_at_one_end_fails_by_its_far_part(tmp_path):
    # The kit's deck passes this strip, since it touches the zone.
    path = write(tmp_path / "strip.gds", tie(-1.5, 0) + [(ACTIV, (0, 0, 110, 0.5))])
    code, lines = run(path)
    assert code == 1
    found = violations(lines, "LU.b")
    assert len(found) == 1
    area = float(found[0].split()[1])
    assert area == pytest.approx(0.5 * (110 - 19.5), abs=0.05)
    assert "(19.5" in found[0] and "110.00, 0.50)" in found[0]
    assert lines[-1] == "rules: FAIL case, 1 LU.b and 0 Mx.wide violations"


def test_nplus_far_from_every_tie_is_found(tmp_path):
    path = write(tmp_path / "far.gds", tie(0, 0) + [(ACTIV, (40, 0, 42, 2))])
    code, lines = run(path)
    assert code == 1
    assert len(violations(lines, "LU.b")) == 1


def test_tie_without_contact_does_not_count(tmp_path):
    shapes = [shape for shape in tie(-2, 0) if shape[0] != CONT] + [(ACTIV, (0, 0, 5, 0.5))]
    code, lines = run(write(tmp_path / "open.gds", shapes))
    assert code == 1
    assert len(violations(lines, "LU.b")) == 1


def test_active_in_nwell_or_under_psd_is_not_nplus(tmp_path):
    shapes = tie(0, 0) + [
        (ACTIV, (50, 0, 52, 2)), (NWELL, (49, -1, 53, 3)),
        (ACTIV, (60, 0, 62, 2)), (PSD, (59.8, -0.2, 62.2, 2.2)),
    ]
    code, lines = run(write(tmp_path / "wells.gds", shapes))
    assert code == 0


# ----------------------------------------------------------------------------
# Wide-metal spacing
# ----------------------------------------------------------------------------
def pair(layer, width, space, run_length, x=0.0, y=0.0, other_width=0.2):
    return [(layer, (x, y, x + run_length, y + width)),
            (layer, (x, y + width + space, x + run_length, y + width + space + other_width))]


@pytest.mark.parametrize("layer, width, space, run_length, expected", [
    (METAL1, 0.35, 0.20, 5.0, 1),
    (METAL1, 0.35, 0.22, 5.0, 0),
    (METAL1, 0.30, 0.20, 5.0, 0),
    (METAL1, 0.35, 0.20, 0.9, 0),
    (METAL2, 1.00, 0.22, 5.0, 1),
    (METAL2, 1.00, 0.24, 5.0, 0),
    (METAL3, 0.39, 0.22, 5.0, 0),
    (METAL3, 12.0, 0.50, 12.0, 1),
    (METAL3, 12.0, 0.60, 12.0, 0),
    (METAL3, 12.0, 0.50, 9.0, 0),
    (TOP2, 6.0, 4.0, 60.0, 1),
    (TOP2, 6.0, 4.0, 40.0, 0),
    (TOP2, 6.0, 5.0, 60.0, 0),
])
def test_wide_metal_spacing(tmp_path, layer, width, space, run_length, expected):
    other = 12.0 if width == 12.0 else 2.0 if layer == TOP2 else 0.2
    shapes = pair(layer, width, space, run_length, other_width=other)
    code, lines = run(write(tmp_path / "metal.gds", shapes))
    found = violations(lines, "Mx.wide")
    assert len(found) == expected
    assert code == (1 if expected else 0)


def test_wide_metal_reports_the_gap(tmp_path):
    code, lines = run(write(tmp_path / "gap.gds", pair(METAL2, 1.0, 0.22, 5.0)))
    assert code == 1
    assert "Metal2 space 0.220 um < 0.24 um" in violations(lines, "Mx.wide")[0]


# ----------------------------------------------------------------------------
# Inputs that must never pass
# ----------------------------------------------------------------------------
def test_missing_gds_fails(tmp_path):
    code, lines = run(str(tmp_path / "none.gds"))
    assert code == 2
    assert "FAIL" in lines[-1]


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 64)
    code, lines = run(str(path))
    assert code == 2
    assert "FAIL" in lines[-1]


def test_truncated_gds_fails(tmp_path):
    path = Path(write(tmp_path / "whole.gds", tie(0, 0)))
    path.write_bytes(path.read_bytes()[:100])
    code, lines = run(str(path))
    assert code == 2


def test_unknown_top_cell_fails(tmp_path):
    code, lines = run(write(tmp_path / "top.gds", tie(0, 0)), "--top", "nocell")
    assert code == 2
    assert "no cell nocell" in lines[0]


def test_two_top_cells_need_a_choice(tmp_path):
    layout = db.Layout()
    for name in ("one", "two"):
        layout.create_cell(name).shapes(layout.layer(*ACTIV)).insert(db.Box(0, 0, 100, 100))
    path = str(tmp_path / "two.gds")
    layout.write(path)
    assert run(path)[0] == 2
    assert run(path, "--top", "one")[0] == 1
