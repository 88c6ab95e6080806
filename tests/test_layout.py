# ============================================================================
# test_layout.py  tests of the drawn core's arrays, rules and trim
# ============================================================================
import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "layout_core.py"
SCHEMATIC = ROOT / "circuits" / "vq_core.sp"

if not os.path.isdir(os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2")):
    pytest.fail("PDK_ROOT does not hold ihp-sg13g2, so the layout can't be drawn",
                pytrace=False)

spec = importlib.util.spec_from_file_location("layout_core", SCRIPT)
layout_core = importlib.util.module_from_spec(spec)
spec.loader.exec_module(layout_core)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    path = tmp_path_factory.mktemp("gds") / "vq_core.gds"
    drawing = layout_core.build(str(path))
    return drawing, path


def placement(drawing, name):
    found = [p for p in drawing.placements if p["name"] == name]
    assert len(found) == 1, name
    return found[0]


def centre(drawing, names):
    return layout_core.centroid(drawing, names)


# ----------------------------------------------------------------------------
# Common centroids
# ----------------------------------------------------------------------------
GROUPS = {
    "squarers": [["xdivisor_a1", "xdivisor_a2"], ["xdivisor_b1", "xdivisor_b2"],
                 ["xdividend_p1", "xdividend_p2"], ["xdividend_n1", "xdividend_n2"]],
    "resistors": [["xres_a1", "xres_a2"], ["xres_b1", "xres_b2"],
                  ["xres_p1", "xres_p2"], ["xres_n1", "xres_n2"]],
    "mirrors": [[f"x{node}.1", f"x{node}.2"] for node in ("pos_in", "pos_out", "neg_in", "neg_out")],
    "cascodes": [[f"x{node}_cas.1", f"x{node}_cas.2"]
                 for node in ("pos_in", "pos_out", "neg_in", "neg_out")],
}


@pytest.mark.parametrize("row", sorted(GROUPS))
def test_matched_units_share_one_centroid(drawn, row):
    drawing, _ = drawn
    centres = [centre(drawing, names) for names in GROUPS[row]]
    for x, y in centres[1:]:
        assert x == pytest.approx(centres[0][0], abs=0.005)
        assert y == pytest.approx(centres[0][1], abs=0.005)


def test_resistors_sit_under_their_squarers(drawn):
    drawing, _ = drawn
    for unit in layout_core.SQUARER_ORDER:
        prefix = "xdivisor" if unit[0] in "ab" else "xdividend"
        squarer = placement(drawing, f"{prefix}_{unit}")["box"].center().x
        resistor = placement(drawing, f"xres_{unit}")["box"].center().x
        assert resistor == pytest.approx(squarer, abs=0.005)


def test_a_moved_unit_breaks_the_centroid(drawn):
    drawing, _ = drawn
    moved = [dict(p) for p in drawing.placements]
    for p in moved:
        if p["name"] == "xdivisor_a2":
            p["box"] = p["box"].moved(layout_core.SLOT, 0)
    shifted = type("Shifted", (), {"placements": moved})()
    a = centre(shifted, ["xdivisor_a1", "xdivisor_a2"])
    b = centre(shifted, ["xdivisor_b1", "xdivisor_b2"])
    assert abs(a[0] - b[0]) > 1


# ----------------------------------------------------------------------------
# Dummies and orientation
# ----------------------------------------------------------------------------
@pytest.mark.parametrize("row", sorted(GROUPS))
def test_arrays_end_in_dummies(drawn, row):
    drawing, _ = drawn
    units = [p for p in drawing.placements if p["row"] == row]
    array = sorted((p for p in units if p["name"].startswith("dummy")
                    or p["name"] in layout_core.MATCHED[row]), key=lambda p: p["box"].left)
    assert array[0]["name"].startswith("dummy") and array[-1]["name"].startswith("dummy")
    assert sum(p["name"].startswith("dummy") for p in array) == 2
    assert array[1]["type"] == array[0]["type"] and array[-2]["type"] == array[-1]["type"]
    assert all(p["box"].center().y == pytest.approx(array[0]["box"].center().y, abs=0.005)
               for p in array)
    span = (array[0]["box"].left, array[-1]["box"].right)
    for other in units:
        if other not in array:
            assert other["box"].right < span[0] or other["box"].left > span[1]


def test_every_instance_has_one_orientation(drawn):
    _, path = drawn
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(layout_core.CELL)
    for instance in top.each_inst():
        assert instance.trans.rot == 0 and not instance.trans.is_mirror()


def test_interleave_order(drawn):
    drawing, _ = drawn
    row = sorted((p for p in drawing.placements if p["row"] == "squarers"),
                 key=lambda p: p["box"].left)
    letters = [p["name"][-2] if not p["name"].startswith("dummy") else "D" for p in row]
    assert "".join(letters) == "DapbnnbpaD"


# ----------------------------------------------------------------------------
# Project rules
# ----------------------------------------------------------------------------
def test_drawn_core_meets_the_project_rules(drawn):
    _, path = drawn
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "rules.py"), str(path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout


# ----------------------------------------------------------------------------
# Gain trim
# ----------------------------------------------------------------------------
def schematic_lines(text):
    return [line.split() for line in text.splitlines() if re.match(r"x\w+\s", line)]


def ladder_fractions(lines):
    """Each ladder node's share of V_C about the centre, from VCN (-1) to VCP (+1)."""
    units = {fields[0]: (fields[1], fields[2]) for fields in lines if fields[0].startswith("xladder_")}
    position, node = {"VCN": 0}, "VCN"
    while len(position) <= len(units):
        following = [b if a == node else a for a, b in units.values()
                     if node in (a, b) and (b if a == node else a) not in position]
        if len(following) != 1:
            raise ValueError(f"ladder breaks or branches at {node}")
        node = following[0]
        position[node] = len(position)
    if node != "VCP":
        raise ValueError(f"ladder ends at {node}, not VCP")
    middle = len(units) / 2
    return {name: (place - middle) / middle for name, place in position.items()}


def test_trim_taps_pass_binary_shares_of_vc():
    lines = schematic_lines(SCHEMATIC.read_text())
    share = ladder_fractions(lines)
    gates = {fields[0]: fields[2] for fields in lines if fields[0].startswith("xtrim_")}
    for bit in range(4):
        assert share[gates[f"xtrim_p{bit}"]] == pytest.approx(2 ** bit / 8)
        assert share[gates[f"xtrim_n{bit}"]] == pytest.approx(-(2 ** bit) / 8)


def test_ladder_fractions_refuse_a_broken_ladder():
    good = [["xladder_1", "VCN", "mid"], ["xladder_2", "mid", "VCP"]]
    assert ladder_fractions(good) == {"VCN": -1, "mid": 0, "VCP": 1}
    with pytest.raises(ValueError):
        ladder_fractions([["xladder_1", "VCN", "mid"], ["xladder_2", "other", "VCP"]])
    with pytest.raises(ValueError):
        ladder_fractions([["xladder_1", "VCN", "mid"], ["xladder_2", "mid", "VCM"]])


def test_no_channel_on_vc_is_longer_than_the_squarers():
    lines = schematic_lines(SCHEMATIC.read_text())
    nodes = set(ladder_fractions(lines))
    length = {fields[0]: next(float(f[2:-1]) for f in fields if f.startswith("l="))
              for fields in lines if fields[5:6] == ["sg13_hv_nmos"]}
    driven = [fields[0] for fields in lines if fields[5:6] == ["sg13_hv_nmos"] and fields[2] in nodes]
    assert len(driven) == 12
    assert max(length[name] for name in driven) <= length["xdividend_p1"]


# ----------------------------------------------------------------------------
# Cascode bias
# ----------------------------------------------------------------------------
def chain_units(lines, name):
    """Unit count of a schematic's drop chain, walked from its first node to its last."""
    units = [fields for fields in lines if fields[0].startswith(f"x{name}_")]
    nodes = {fields[1] for fields in units} | {fields[2] for fields in units}
    ends = [node for node in nodes if sum(node in fields[1:3] for fields in units) == 1]
    if len(ends) != 2 or len(nodes) != len(units) + 1:
        raise ValueError(f"{name} is no single chain")
    return len(units), set(ends)


def test_drop_chains_match_the_schematic(drawn):
    drawing, _ = drawn
    lines = schematic_lines(SCHEMATIC.read_text())
    for name, first, last, count in layout_core.DROP_CHAINS:
        assert chain_units(lines, name) == (count, {first, last})
        drawn_units = [p for p in drawing.placements if p["name"].startswith(f"x{name}_")]
        assert len(drawn_units) == count and {p["row"] for p in drawn_units} == {"turn"}


def test_chain_units_refuse_a_broken_chain():
    good = [["xdrop_a_1", "top", "mid", "VSS"], ["xdrop_a_2", "mid", "end", "VSS"]]
    assert chain_units(good, "drop_a") == (2, {"top", "end"})
    with pytest.raises(ValueError):
        chain_units([good[0], ["xdrop_a_2", "other", "end", "VSS"]], "drop_a")


def test_drop_sinks_sit_beside_the_nodes_they_drain(drawn):
    drawing, _ = drawn
    for sink in ("xsink_pos", "xsink_neg", "xsink_turn"):
        assert placement(drawing, sink)["row"] == "turn"
    assert placement(drawing, "xsink_feed")["row"] == "ladder"
