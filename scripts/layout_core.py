#!/usr/bin/env python3
# ============================================================================
# layout_core.py  vq_core drawn from the kit's PCells
# ============================================================================
import argparse
import os
import sys

import klayout.db as db

CELL = "vq_core"
OUTPUT = "build/gds/vq_core.gds"

# ----------------------------------------------------------------------------
# Device sizes
# ----------------------------------------------------------------------------
# One line a device type, in um. A MOS type of several units is one schematic
# device of width w, drawn as that many units of w / units in parallel.
SIZES = {
    # type          pcell      w       l       units
    "divisor":    ("nmosHV",   3.0,    10.0,   1),
    "dividend":   ("nmosHV",   2.85,   10.0,   1),
    "res_divisor":  ("rppd",   2.0,    32.0,   1),
    "res_dividend": ("rppd",   2.0,    33.7,   1),
    "trim":       ("nmosHV",   0.48,   10.0,   1),
    "switch":     ("nmosHV",   1.0,    0.5,    1),
    "ladder":     ("rhigh",    0.5,    20.0,   1),
    "bias_n":     ("nmosHV",   2.0,    4.0,    1),
    "sink":       ("nmosHV",   2.0,    20.0,   1),
    "bias_p":     ("pmosHV",   4.0,    20.0,   1),
    "source":     ("pmosHV",   4.0,    20.0,   1),
    "res_drop":   ("rppd",     0.5,    43.0,   1),
    "mirror":     ("pmosHV",   16.0,   4.0,    2),
    "cascode":    ("pmosHV",   16.0,   0.5,    2),
    "turn":       ("nmosHV",   4.0,    8.0,    1),
    "turn_cas":   ("nmosHV",   8.0,    0.5,    1),
    "cap_n":      ("cmim",     33.0,   33.0,   1),
    "res_zero":   ("rppd",     1.0,    13.0,   1),
}

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------
LAYERS = {
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Via1":        (19, 0),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
    "TopMetal1":   (126, 0),
    "Metal5":      (67, 0),
}

TRACK_PITCH  = 0.8
TRACK_WIDTH  = 0.3
TRUNK_PITCH  = 0.8
TRUNK_WIDTH  = 0.3
TRUNK_START  = -2.0
ROW_MARGIN   = 1.3
CHANNEL_EDGE = 0.6
TIE_SLOT     = 2.4
TIE_HEIGHT   = {"ptap": 0.78, "ntap": 1.0}
DEVICE_GAP   = 2.0
DROP_GAP     = 1.0
WIRE         = 0.2
VIA          = 0.19
M2_SPACE     = 0.21

PORTS = ["VCP", "VCN", "GA", "GB", "N", "VS", "TRIM3", "TRIM2", "TRIM1",
         "TRIM0", "IBN", "VDD", "VSS"]

# ----------------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------------
# A MOS entry is (name, type, left net, left side, right net, right side,
# gate net, gate side), a side being "up" or "down"; the PCell's two
# diffusion strips are interchangeable in LVS. A resistor entry is (name,
# type, top net, top side, bottom net, bottom side). Names that start with
# "dummy" are not in the schematic.
UP, DOWN = "up", "down"


# Each segment sits beside its switch, with the two sides of a bit side by
# side. The segments' gates face the ladder below them.
TRIM_GATES = {"p": ("tap_p0", "tap_p1", "tap_p2", "VCP"),
              "n": ("tap_n0", "tap_n1", "tap_n2", "VCN")}


def trim_row():
    entries = []
    for bit in range(4):
        for side in "pn":
            segment = f"seg_{side}{bit}"
            entries.append((f"xswitch_{side}{bit}", "switch",
                            "VS", DOWN, segment, DOWN, f"TRIM{bit}", UP))
            entries.append((f"xtrim_{side}{bit}", "trim",
                            segment, DOWN, f"sum_{side}", UP, TRIM_GATES[side][bit], DOWN))
    return {"name": "trim", "entries": entries}


# Ladder units run from VCN (node 0) to VCP (node 16); even nodes meet below
# the row and odd nodes above it.
LADDER_NODES = ["VCN", "ladder_1", "ladder_2", "ladder_3", "tap_n2", "ladder_5", "tap_n1",
                "tap_n0", "ladder_8", "tap_p0", "tap_p1", "ladder_11", "tap_p2",
                "ladder_13", "ladder_14", "ladder_15", "VCP"]
LADDER_OFFSET = 1.0


def ladder_row():
    entries = []
    for unit in range(1, 17):
        low, high = LADDER_NODES[unit - 1], LADDER_NODES[unit]
        top, bottom = (high, low) if unit % 2 else (low, high)
        entries.append((f"xladder_{unit}", "ladder", top, UP, bottom, DOWN))
    return {"name": "ladder", "entries": entries, "offset": LADDER_OFFSET, "tail": LADDER_TAIL}


def ladder_local(parity):
    return tuple(node for index, node in enumerate(LADDER_NODES)
                 if index % 2 == parity and node.startswith("ladder_"))


SQUARER_ORDER = ["a1", "p1", "b1", "n1", "n2", "b2", "p2", "a2"]
SQUARER_NETS = {
    "a": ("divisor",  "GA",  "sum_p"),
    "b": ("divisor",  "GB",  "sum_n"),
    "p": ("dividend", "VCP", "sum_p"),
    "n": ("dividend", "VCN", "sum_n"),
}
SLOT = 12.5


def squarer_rows():
    devices = [("dummy_squarer_left", "divisor", "VSS", UP, "VSS", UP, "VSS", UP)]
    resistors = [("dummy_res_left", "res_divisor", "VS", DOWN, "VS", DOWN)]
    for unit in SQUARER_ORDER:
        kind, gate, drain = SQUARER_NETS[unit[0]]
        prefix = "xdivisor" if kind == "divisor" else "xdividend"
        devices.append((f"{prefix}_{unit}", kind, f"deg_{unit}", DOWN, drain, UP, gate, UP))
        resistors.append((f"xres_{unit}", f"res_{kind}", f"deg_{unit}", UP, "VS", DOWN))
    devices.append(("dummy_squarer_right", "divisor", "VSS", UP, "VSS", UP, "VSS", UP))
    resistors.append(("dummy_res_right", "res_divisor", "VS", DOWN, "VS", DOWN))
    return ({"name": "resistors", "entries": resistors, "slot": SLOT},
            {"name": "squarers", "entries": devices, "slot": SLOT})


MIRROR_ORDER = ["pos_in", "pos_out", "neg_in", "neg_out",
                "neg_out", "neg_in", "pos_out", "pos_in"]
MIRROR_NETS = {
    "pos_in":  ("sum_p", "sum_p"),
    "pos_out": ("sum_p", "N"),
    "neg_in":  ("sum_n", "sum_n"),
    "neg_out": ("sum_n", "turn"),
}
MIRROR_SLOT = 8.0
CASCODE_GATES = {"pos": "cas_pos", "neg": "cas_neg"}


def mirror_rows():
    mirrors = [("dummy_mirror_left", "mirror", "VDD", UP, "VDD", UP, "VDD", UP)]
    cascodes = [("dummy_cascode_left", "cascode", "VDD", UP, "VDD", UP, "VDD", DOWN)]
    count = {}
    for node in MIRROR_ORDER:
        count[node] = count.get(node, 0) + 1
        gate, drain = MIRROR_NETS[node]
        mirrors.append((f"x{node}.{count[node]}", "mirror", "VDD", UP, node, DOWN, gate, UP))
        cascodes.append((f"x{node}_cas.{count[node]}", "cascode",
                         node, UP, drain, DOWN, CASCODE_GATES[node[:3]], DOWN))
    mirrors.append(("dummy_mirror_right", "mirror", "VDD", UP, "VDD", UP, "VDD", UP))
    cascodes.append(("dummy_cascode_right", "cascode", "VDD", UP, "VDD", UP, "VDD", DOWN))
    bias = [("xbias_p", "bias_p", "VDD", UP, "pbias", DOWN, "pbias", DOWN),
            ("xsource_pos", "source", "VDD", UP, "sum_p", DOWN, "pbias", DOWN),
            ("xsource_neg", "source", "VDD", UP, "sum_n", DOWN, "pbias", DOWN),
            ("xsource_turn", "source", "VDD", UP, "cas_turn", DOWN, "pbias", DOWN)]

    # The cascode's source strip sits straight below its mirror's drain strip.
    mirror_l, cascode_l = SIZES["mirror"][2], SIZES["cascode"][2]
    drain = (MIRROR_SLOT - mirror_l - 0.68) / 2 + mirror_l + 0.53
    shift = drain - 0.15 - (MIRROR_SLOT - cascode_l - 0.68) / 2
    return ({"name": "cascodes", "entries": cascodes, "slot": MIRROR_SLOT,
             "offset": shift, "tail": bias},
            {"name": "mirrors", "entries": mirrors, "slot": MIRROR_SLOT})


# Each drop chain starts and ends above the row, its units meeting in turn
# below and above it. A PMOS mirror's sink drains the chain's last node and
# follows the chain; the turn-around's drains the first and sits beside the
# turn-around.
DROP_CHAINS = [("drop_turn", "turn", "cas_turn", 8),
               ("drop_pos", "sum_p", "cas_pos", 10),
               ("drop_neg", "sum_n", "cas_neg", 10)]


def drop_units():
    entries = []
    for name, first, last, count in DROP_CHAINS:
        nodes = [first] + [f"{name}_{index}" for index in range(1, count)] + [last]
        for index in range(count):
            top, bottom = (nodes[index], nodes[index + 1]) if index % 2 == 0 else (nodes[index + 1], nodes[index])
            entries.append((f"x{name}_{index + 1}", "res_drop", top, UP, bottom, DOWN))
        if name != "drop_turn":
            entries.append((f"xsink_{name[5:]}", "sink", last, UP, "VSS", DOWN, "IBN", UP))
    return entries


def drop_local(parity):
    return tuple(f"{name}_{index}" for name, _, _, count in DROP_CHAINS
                 for index in range(1, count) if index % 2 == parity)


TURN_ROW = {"name": "turn", "offset": 2.0, "entries": [
    ("xturn_in",      "turn",      "VSS",    DOWN, "turn_s", UP, "turn", UP),
    ("xturn_in_cas",  "turn_cas",  "turn_s", UP,   "turn",   UP, "cas_turn", UP),
    ("xturn_out",     "turn",      "VSS",    DOWN, "out_s",  UP, "turn", UP),
    ("xturn_out_cas", "turn_cas",  "out_s",  UP,   "N",      UP, "cas_turn", UP),
    ("xsink_turn",    "sink",      "turn",   UP,   "VSS",    DOWN, "IBN", UP),
] + drop_units() + [
    ("xzero",         "res_zero",  "N",      UP,   "cap_n",  UP),
    ("xcap_n",        "cap_n",     "cap_n",  UP,   "VSS",    DOWN),
]}

# The reference and the PMOS copies' feed sit beside the ladder, every
# terminal below the row. The drop sinks stay beside the nodes they drain,
# since a trunk of a cascode gate node down to here cost the slow corner 3%
# of its bandwidth.
LADDER_TAIL = [
    ("xbias_n",     "bias_n", "VSS", DOWN, "IBN",     DOWN, "IBN", DOWN),
    ("xsink_feed",  "sink",   "VSS", DOWN, "pbias",   DOWN, "IBN", DOWN),
]

# Channels list their tracks from the bottom. A tuple shares one track among
# local nets that never overlap; "ptap" and "ntap" are tie strips.
SEGMENTS = tuple(f"seg_{side}{bit}" for bit in range(4) for side in "pn")


STACK = [
    ["ptap", "VSS", "IBN", "pbias",
     "VCN", "tap_n2", "tap_n1", "tap_p1", "tap_p2", "VCP", ladder_local(0)],
    ladder_row(),
    [ladder_local(1), "tap_n0", "tap_p0", "tap_n2", "tap_n1", "tap_p1", "tap_p2",
     "VCN", "VCP", SEGMENTS, "VS", "ptap"],
    trim_row(),
    ["TRIM0", "TRIM1", "TRIM2", "TRIM3", "sum_p", "sum_n", "VS", "ptap"],
    squarer_rows()[0],
    [tuple(f"deg_{unit}" for unit in SQUARER_ORDER)],
    squarer_rows()[1],
    ["sum_p", "sum_n", "GA", "GB", "VCP", "VCN", "ptap", "VSS", drop_local(1)],
    TURN_ROW,
    ["turn_s", "out_s", "IBN", drop_local(0), "cas_turn", "turn", "N", "cap_n", "cas_pos", "cas_neg",
     "sum_p", "sum_n", "pbias", "VDD"],
    mirror_rows()[0],
    ["VDD", "ntap", "pos_in", "pos_out", "neg_in", "neg_out"],
    mirror_rows()[1],
    ["sum_p", "sum_n", "VDD", "ntap"],
]
NWELL_ROWS = ("cascodes", "mirrors")

# Matched groups: every unit of a group, by the name of its entry.
MATCHED = {
    "squarers":  ["xdivisor_a1", "xdivisor_a2", "xdivisor_b1", "xdivisor_b2",
                  "xdividend_p1", "xdividend_p2", "xdividend_n1", "xdividend_n2"],
    "resistors": [f"xres_{unit}" for unit in SQUARER_ORDER],
    "mirrors":   [f"x{node}.{index}" for node in MIRROR_NETS for index in (1, 2)],
    "cascodes":  [f"x{node}_cas.{index}" for node in MIRROR_NETS for index in (1, 2)],
}


# ============================================================================
# Kit library
# ============================================================================
def load_kit():
    root = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.tech",
                        "klayout", "python")
    if not os.path.isdir(root):
        raise SystemExit(f"layout_core: no IHP PCell library under {root} (set PDK_ROOT)")
    for path in (root, os.path.join(root, "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.insert(0, path)
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    if db.Library.library_by_name("SG13_dev") is None:
        raise SystemExit("layout_core: the SG13_dev library did not load")


def microns(value):
    return f"{value:g}u"


# ============================================================================
# Drawing
# ============================================================================
class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(CELL)
        self.layers = {name: self.layout.layer(*pair) for name, pair in LAYERS.items()}
        self.placements = []
        self.verticals = []
        self.taps = []

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def pcell(self, name, params, x, y):
        cell = self.layout.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"layout_core: PCell {name} is missing from SG13_dev")
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
        return cell

    def via1(self, x, y):
        half = VIA / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        self.box("Metal1", x - 0.105, y - 0.145, x + 0.105, y + 0.145)
        self.box("Metal2", x - WIRE / 2, y - 0.145, x + WIRE / 2, y + 0.145)

    def via2(self, x, y, width=WIRE):
        half = VIA / 2
        self.box("Via2", x - half, y - half, x + half, y + half)
        self.box("Metal2", x - width / 2, y - 0.145, x + width / 2, y + 0.145)


def device_extent(entry):
    pcell, w, l, units = SIZES[entry[1]]
    if pcell in ("nmosHV", "pmosHV"):
        return l + 0.68, w / units
    if pcell in ("rppd", "rhigh"):
        return w, l
    return l + 1.2, w + 11.2


# ----------------------------------------------------------------------------
# One device and its terminal stubs
# ----------------------------------------------------------------------------
def draw_mos(drawing, entry, x, y):
    name, kind, left, left_side, right, right_side, gate, gate_side = entry
    pcell, w, l, units = SIZES[kind]
    unit_w = w / units
    drawing.pcell(pcell, {"w": microns(unit_w), "l": microns(l), "ng": "1"}, x, y)
    terminals = []
    for net, side, centre in ((left, left_side, x + 0.15), (right, right_side, x + l + 0.53)):
        if side == UP:
            drawing.box("Metal1", centre - 0.105, y + unit_w - 0.5, centre + 0.105, y + unit_w + 0.9)
            terminals.append((net, side, centre, y + unit_w + 0.7, "Metal1"))
        else:
            drawing.box("Metal1", centre - 0.105, y - 0.9, centre + 0.105, y + 0.5)
            terminals.append((net, side, centre, y - 0.7, "Metal1"))

    # gate contact
    centre = x + 0.34 + l / 2
    if gate_side == UP:
        edge, sign = y + unit_w, 1
    else:
        edge, sign = y, -1
    drawing.box("GatPoly", x + 0.34, edge, x + 0.34 + l, edge + sign * 0.5)
    drawing.box("Cont", centre - 0.08, edge + sign * 0.24, centre + 0.08, edge + sign * 0.40)
    drawing.box("Metal1", centre - 0.13, edge + sign * 0.19, centre + 0.13, edge + sign * 0.95)
    terminals.append((gate, gate_side, centre, edge + sign * 0.76, "Metal1"))
    return terminals


def draw_resistor(drawing, entry, x, y):
    name, kind, top, top_side, bottom, bottom_side = entry
    pcell, w, l, units = SIZES[kind]
    drawing.pcell(pcell, {"w": microns(w), "l": microns(l)}, x, y)
    return [(top, top_side, x + w / 4, y + l + 0.28, "Metal1"),
            (bottom, bottom_side, x + 3 * w / 4, y - 0.28, "Metal1")]


def draw_cap(drawing, entry, x, y):
    name, kind, top, top_side, bottom, bottom_side = entry
    pcell, w, l, units = SIZES[kind]
    base = y + 5.6
    drawing.pcell(pcell, {"w": microns(w), "l": microns(l)}, x + 0.6, base)

    # Both plates leave the MIM on tabs 4 um clear of the Metal5 plate, where
    # the via stacks come down to Metal2.
    middle = x + 0.6 + l / 2
    drawing.box("TopMetal1", middle - 1.0, base + w - 1.0, middle + 1.0, base + w + 4.6)
    drawing.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "TopMetal1",
                                "vn_columns": 2, "vn_rows": 2}, middle, base + w + 4.0)
    drawing.box("Metal5", middle - 1.0, base - 4.6, middle + 1.0, base)
    drawing.pcell("via_stack", {"b_layer": "Metal2", "t_layer": "Metal5",
                                "vn_columns": 2, "vn_rows": 2}, middle, base - 4.0)
    return [(top, top_side, middle, base + w + 4.0, "Metal2"),
            (bottom, bottom_side, middle, base - 4.0, "Metal2")]


# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------
def place_row(drawing, row, y):
    slot = row.get("slot")
    offset = row.get("offset", 0.0)
    entries = row["entries"] + row.get("tail", [])
    x = offset
    # An array's units share one centre line.
    row_height = max(device_extent(entry)[1] for entry in entries)
    terminals = []
    mos_boxes = []
    for index, entry in enumerate(entries):
        width, height = device_extent(entry)
        if slot and index < len(row["entries"]):
            left = index * slot + (slot - width) / 2 + offset
        else:
            left = x
        left = round(left * 200) / 200
        bottom = y
        if slot:
            bottom = y + round((row_height - height) * 100) / 200
        pcell = SIZES[entry[1]][0]
        if pcell in ("nmosHV", "pmosHV"):
            found = draw_mos(drawing, entry, left, bottom)
            mos_boxes.append(db.DBox(left, bottom, left + width, bottom + height))
        elif pcell in ("rppd", "rhigh"):
            found = draw_resistor(drawing, entry, left, bottom)
        else:
            found = draw_cap(drawing, entry, left, bottom)
        drawing.placements.append({"name": entry[0], "row": row["name"], "type": entry[1],
                                   "box": db.DBox(left, bottom, left + width, bottom + height)})
        terminals.extend(found)
        x = left + width + (DROP_GAP if entry[1] == "res_drop" else DEVICE_GAP)

    if mos_boxes:
        region = db.DBox()
        for box in mos_boxes:
            region += box
        drawing.box("ThickGateOx", region.left - 0.7, region.bottom - 1.0,
                    region.right + 0.7, region.top + 1.0)
    return terminals, row_height


# ----------------------------------------------------------------------------
# Channels, trunks and ties
# ----------------------------------------------------------------------------
def build(path=OUTPUT):
    load_kit()
    drawing = Drawing()

    # rows and channel heights, bottom up
    y = 0.0
    channels = []
    rising = []
    for band in STACK:
        if isinstance(band, list):
            height = 2 * CHANNEL_EDGE
            items = []
            for item in band:
                if item in TIE_HEIGHT:
                    items.append((item, y + height - CHANNEL_EDGE + TIE_SLOT / 2))
                    height += TIE_SLOT
                else:
                    items.append((item, y + height - CHANNEL_EDGE + TRACK_PITCH / 2))
                    height += TRACK_PITCH
            channels.append({"items": items, "bottom": y, "top": y + height,
                             "terminals": []})
            y += height
        else:
            base = y + ROW_MARGIN
            terminals, height = place_row(drawing, band, base)
            channels[-1]["terminals"].extend(t for t in terminals if t[1] == DOWN)
            rising.append([t for t in terminals if t[1] == UP])
            y = base + height + ROW_MARGIN
            continue
        if rising:
            channels[-1]["terminals"].extend(rising.pop())

    width = max(p["box"].right for p in drawing.placements)

    # nets that need a trunk: those in several tracks, the ties and the ports
    seen = {}
    for number, channel in enumerate(channels):
        for item, _ in channel["items"]:
            if isinstance(item, str) and item not in TIE_HEIGHT:
                seen.setdefault(item, set()).add(number)
    trunk_nets = list(PORTS)
    for net, found in sorted(seen.items()):
        if len(found) > 1 and net not in trunk_nets:
            trunk_nets.append(net)
    trunk_x = {net: TRUNK_START - index * TRUNK_PITCH for index, net in enumerate(trunk_nets)}
    trunk_span = {net: [] for net in trunk_nets}

    # tracks and the verticals that reach them
    for channel in channels:
        track_y = {}
        for item, level in channel["items"]:
            if item in TIE_HEIGHT:
                continue
            for net in (item if isinstance(item, tuple) else (item,)):
                track_y[net] = (level, isinstance(item, tuple))
        reach = {}
        for net, side, x, y_via, start in channel["terminals"]:
            if net not in track_y:
                raise SystemExit(f"layout_core: net {net} has no track in the channel at "
                                 f"y = {channel['bottom']:.2f}")
            level = track_y[net][0]
            if start == "Metal1":
                drawing.via1(x, y_via)
            near = [other for other in reach.get(net, []) if abs(other - x) < 0.5]
            if near:
                drawing.box("Metal2", min(near[0], x) - WIRE / 2, level - 0.145,
                            max(near[0], x) + WIRE / 2, level + 0.145)
            else:
                drawing.via2(x, level)
            drawing.box("Metal2", x - WIRE / 2, min(y_via, level) - 0.145,
                        x + WIRE / 2, max(y_via, level) + 0.145)
            drawing.verticals.append((net, x, min(y_via, level), max(y_via, level)))
            reach.setdefault(net, []).append(x)
        for net, (level, shared) in track_y.items():
            xs = reach.get(net, [])
            if net in trunk_x:
                if shared:
                    raise SystemExit(f"layout_core: shared track holds trunk net {net}")
                xs = xs + [trunk_x[net]]
                drawing.via2(trunk_x[net], level, TRUNK_WIDTH)
                trunk_span[net].append(level)
            if not xs:
                continue
            drawing.box("Metal3", min(xs) - 0.15, level - TRACK_WIDTH / 2,
                        max(xs) + 0.15, level + TRACK_WIDTH / 2)
        if any(isinstance(item, tuple) for item, _ in channel["items"]):
            check_shared(channel, reach)

        # tie strips run the whole width and reach their trunk on Metal1
        for item, level in channel["items"]:
            if item not in TIE_HEIGHT:
                continue
            net = "VSS" if item == "ptap" else "VDD"
            tall = TIE_HEIGHT[item]
            name = "ptap1" if item == "ptap" else "ntap1"
            drawing.pcell(name, {"w": microns(round(width, 2)), "l": microns(tall)},
                          0.0, level - tall / 2)
            drawing.taps.append((item, db.DBox(0.0, level - tall / 2, width, level + tall / 2)))
            drawing.box("Metal1", trunk_x[net] - 0.2, level - 0.2, 0.5, level + 0.2)
            drawing.via1(trunk_x[net], level)
            trunk_span[net].append(level)

    check_verticals(drawing.verticals)

    # trunks and port pins
    for net in trunk_nets:
        x = trunk_x[net]
        levels = trunk_span[net]
        if not levels:
            raise SystemExit(f"layout_core: port {net} reaches no track")
        low, high = min(levels), max(levels)
        if net in PORTS:
            high = max(high, low + 2.0)
        drawing.box("Metal2", x - TRUNK_WIDTH / 2, low - 0.15, x + TRUNK_WIDTH / 2, high + 0.15)
        if net in PORTS:
            drawing.box("Metal2.pin", x - TRUNK_WIDTH / 2, high - 1.0, x + TRUNK_WIDTH / 2, high)
            drawing.top.shapes(drawing.layers["Metal2.pin"]).insert(
                db.DText(net, db.DTrans(x, high - 0.5)))

    # n-well over the PMOS rows and their ties
    wells = [p["box"] for p in drawing.placements if p["row"] in NWELL_ROWS]
    wells += [box for kind, box in drawing.taps if kind == "ntap"]
    well = db.DBox()
    for box in wells:
        well += box
    drawing.box("NWell", well.left - 1.5, well.bottom - 2.0, well.right + 1.5, well.top + 1.0)

    if path:
        os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
        drawing.layout.write(path)
    return drawing


def check_shared(channel, reach):
    for item, _ in channel["items"]:
        if not isinstance(item, tuple):
            continue
        spans = sorted((min(reach[net]), max(reach[net]), net) for net in item if net in reach)
        for (_, end, net), (start, _, other) in zip(spans, spans[1:]):
            if start - end < 0.6:
                raise SystemExit(f"layout_core: shared track {net} runs into {other}")


def check_verticals(verticals):
    # Two Metal2 verticals of different nets closer than the spacing rule
    # would short or break DRC; stop here instead of in LVS.
    for index, (net, x, low, high) in enumerate(verticals):
        for other, x2, low2, high2 in verticals[index + 1:]:
            if net == other:
                continue
            if abs(x - x2) < WIRE + M2_SPACE and low2 < high + 0.5 and low < high2 + 0.5:
                raise SystemExit(f"layout_core: vertical of {net} at x = {x:.2f} "
                                 f"runs into {other} at x = {x2:.2f}")


def centroid(drawing, names):
    boxes = [p["box"] for p in drawing.placements if p["name"] in names]
    return (sum(b.center().x for b in boxes) / len(boxes),
            sum(b.center().y for b in boxes) / len(boxes))


def main():
    parser = argparse.ArgumentParser(description="Draw vq_core from the kit's PCells.")
    parser.add_argument("--output", default=OUTPUT)
    args = parser.parse_args()
    drawing = build(args.output)
    bbox = drawing.top.dbbox()
    print(f"layout_core: {args.output}  {bbox.width():.1f} x {bbox.height():.1f} um")


if __name__ == "__main__":
    main()
