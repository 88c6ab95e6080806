#!/usr/bin/env python3
# ============================================================================
# datasheet.py  datasheet figures and tables from a sign-off run
# ============================================================================
import argparse
import csv
import dataclasses
import json
import math
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.lines import Line2D  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from vigquotient import measure  # noqa: E402
from vigquotient.measure import FULL_SCALE, MeasureError  # noqa: E402

RUN     = ROOT / "build" / "signoff" / "vigquotient"
LIMITS  = ROOT / "signoff" / "vigquotient.toml"
README  = ROOT / "README.md"
DOC     = ROOT / "doc"
BEGIN   = "<!-- results table: written by scripts/datasheet.py -->"
END     = "<!-- end of results table -->"
WIDTH   = 6.0
HEIGHT  = 4.0
DPI     = 100
PALETTE = 64

VALUE_COLUMNS = ["row", "where", "value", "unit", "netlist"]
TABLE_COLUMNS = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]

# values.csv marks every row schematic, but every whole-divider testbench
# simulates vq_core as extracted from its drawn layout, so the netlist is
# taken from here instead.
NETLIST = {
    "quotient_error":        "extracted core",
    "bandwidth":             "extracted core",
    "loop_phase_margin":     "extracted core",
    "loop_gain_margin":      "extracted core",
    "step_settling":         "extracted core",
    "offset_sigma":          "extracted core",
    "startup":               "extracted core",
    "testmode_gain":         "extracted core",
    "supply_current":        "extracted core",
    "supply_sensitivity":    "extracted core",
    "function_typ":          "extracted core",
    "function":              "extracted core",
    "vtref_phase_margin":    "extracted core",
    "vtref_error":           "extracted core",
    "buffer_phase_margin":   "schematic",
    "pool_phase_margin":     "schematic",
    "follower_phase_margin": "extracted core",
    "follower_gain_margin":  "extracted core",
    "observe_phase_margin":  "schematic",
    "core_saturation":       "schematic core in the divider",
    "quotient_error_model":  "model",
    "model_agreement":       "model against extracted core",
    "logic_bench":           "RTL",
    "logic_reset":           "RTL",
    "flow_violations":       "routed",
    "flow_setup_slack":      "routed",
    "flow_hold_slack":       "routed",
}

STATUS    = {"met": "met", "missed": "unmet", "measured": "measured", "not measured": "not measured"}
UNITS     = {"us": "µs", "deg": "°"}
COLOURS   = {"tt": "black", "slow_cold": "tab:blue", "fast_hot": "tab:red"}
SOURCE    = "schematic blocks with extracted vq_core"
DIVIDENDS = (-0.3, 0.3)


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Limits, values and statuses
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Row:
    name: str
    unit: str = ""
    about: str = ""
    min: float = None
    max: float = None
    stretch: bool = False
    at: dict = dataclasses.field(default_factory=dict)
    corners: list = ()
    samples: int = 0
    figure: str = ""

    @property
    def limit_text(self):
        """The limit as the sign-off table writes it."""
        words = [f"at {word} {bar:.7g}" for word, bar in (("least", self.min), ("most", self.max)) if bar is not None]
        return ", ".join(words) or "no limit"


@dataclasses.dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclasses.dataclass
class Point:
    where: str
    corner: str
    conditions: dict
    value: float

    @property
    def place(self):
        words = [self.corner]
        for name, value in self.conditions.items():
            words.append({"temp": f"{value} C", "vb": f"V_B = {value} V"}.get(name, f"{name} = {value}"))
        return ", ".join(words)

    @property
    def folder(self):
        return "_".join([self.corner, *(f"{name}_{value}" for name, value in self.conditions.items())])


@dataclasses.dataclass
class Status:
    word: str
    stretch: bool

    def __str__(self):
        return self.word + " (stretch)" * self.stretch


def need_file(path, what):
    if not path.is_file():
        raise DatasheetError(f"{path}: no {what}")


def read_toml(path):
    need_file(path, "configuration")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_limits(path):
    """Corners and rows of a sign-off configuration, with those of the file it includes."""
    data = read_toml(path)
    if "include" in data:
        included = read_toml(ROOT / data["include"])
        for key in ("corner", "spec"):
            data[key] = included.get(key, []) + data.get(key, [])
    try:
        corners = [Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
                   for entry in data.get("corner", [])]
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path}: a [[corner]] lacks name, process, vdd or temp ({error})") from None
    fields = {field.name for field in dataclasses.fields(Row)}
    try:
        rows = [Row(**{key: value for key, value in entry.items() if key in fields}) for entry in data.get("spec", [])]
    except TypeError as error:
        raise DatasheetError(f"{path}: a [[spec]] row is incomplete ({error})") from None
    if not corners or not rows:
        raise DatasheetError(f"{path}: no [[corner]] or no [[spec]] rows")
    unknown = [row.name for row in rows if row.name not in NETLIST]
    if unknown:
        raise DatasheetError(f"{path}: no netlist is known for {', '.join(unknown)}")
    return corners, rows


WHERE = re.compile(r"(?P<corner>\w+)(?P<conditions>(?: \w+=[^\s,=]+)*)(?:, (?P<statistic>.+))?")


def parse_where(text):
    """Corner and conditions of a values.csv place, such as 'tt temp=-40 vb=0.3'."""
    match = WHERE.fullmatch(text)
    if not match:
        return None
    conditions = dict(word.split("=") for word in match["conditions"].split())
    return match["corner"], conditions


def read_values(path, rows, corners):
    need_file(path, "values table")
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not {','.join(VALUE_COLUMNS)}")
    units = {row.name: row.unit for row in rows}
    names = {corner.name for corner in corners}
    found = {row.name: [] for row in rows}
    for number, fields in enumerate(lines[1:], 2):
        place = f"{path}:{number}"
        if len(fields) != len(VALUE_COLUMNS):
            raise DatasheetError(f"{place}: {len(fields)} columns, not {len(VALUE_COLUMNS)}")
        name, where, text, unit, _ = fields
        if name not in found:
            raise DatasheetError(f"{place}: the limits file has no row {name!r}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: {text!r} is not finite")
        if unit != units[name]:
            raise DatasheetError(f"{place}: unit {unit!r}, the limits file gives {units[name]!r}")
        parsed = parse_where(where)
        if parsed is None or parsed[0] not in names:
            raise DatasheetError(f"{place}: no corner and conditions in {where!r}")
        found[name].append(Point(where, parsed[0], parsed[1], value))
    return found


def table_cells(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.replace(r"\|", "|").strip() for cell in re.split(r"(?<!\\)\|", line[1:-1])]


def parse_status(text):
    match = re.fullmatch(r"(met|missed|measured|not measured)( on the schematic)?( \(stretch\))?", text)
    if not match:
        return None
    return Status(STATUS[match[1]], bool(match[3]))


def read_statuses(path, rows):
    """Status of each row, from the last column of the sign-off table."""
    need_file(path, "sign-off table")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2 or table_cells(lines[0]) != TABLE_COLUMNS:
        raise DatasheetError(f"{path}: the header is not | {' | '.join(TABLE_COLUMNS)} |")
    found = {}
    for number, line in enumerate(lines[2:], 3):
        cells = table_cells(line)
        if cells is None or len(cells) != len(TABLE_COLUMNS):
            raise DatasheetError(f"{path}:{number}: not a row of {len(TABLE_COLUMNS)} cells")
        status = parse_status(cells[-1])
        if status is None:
            raise DatasheetError(f"{path}:{number}: status {cells[-1]!r} is not read")
        found[cells[0]] = status
    missing = [row.about or row.name for row in rows if (row.about or row.name) not in found]
    if missing:
        raise DatasheetError(f"{path}: no status for {', '.join(missing)}")
    return {row.name: found[row.about or row.name] for row in rows}


# ----------------------------------------------------------------------------
# Run identity
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Run:
    verdict: str
    commit: str

    @property
    def label(self):
        return self.verdict + (f", commit {self.commit}" if self.commit else "")


def commit():
    try:
        done = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, timeout=30)
    except (OSError, subprocess.SubprocessError):
        return ""
    return done.stdout.strip() if done.returncode == 0 else ""


def read_run(folder):
    path = folder / "report.json"
    need_file(path, "sign-off report")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    verdict = report.get("verdict") if isinstance(report, dict) else None
    if not isinstance(verdict, str) or not verdict:
        raise DatasheetError(f"{path}: no verdict")
    name = report.get("name") or ""
    return Run(f"SIGNOFF {verdict} {name}".strip(), commit())


# ----------------------------------------------------------------------------
# Bench tables
# ----------------------------------------------------------------------------

def quotient_errors(table):
    """Signed error of each transfer point in % of full scale."""
    return (table[:, 2] - measure.ideal_quotient(table[:, 0], table[:, 1])) / FULL_SCALE * 100


def read_transfer(spec, points):
    tables = {}
    for point in points:
        path = spec / "transfer" / point.folder / "transfer_points.txt"
        table = measure.read_table(path, 3)
        for dividend in DIVIDENDS:
            if not np.isclose(table[:, 1], dividend, atol=1e-6).any():
                raise DatasheetError(f"{path}: no point at V_C = {dividend} V")
        tables[point.where] = (point, table)
    return tables


BANDWIDTH_CASES = {"neg": -0.3, "zero": 0.0, "pos": 0.3}


def read_bandwidth(spec, points):
    """Each point's response at the V_C whose bandwidth is lowest."""
    tables = {}
    for point in points:
        cases = []
        for name, dividend in BANDWIDTH_CASES.items():
            table = measure.read_table(spec / "bandwidth" / point.folder / f"bandwidth_{name}.txt", 3)
            response = table[:, 1] + 1j * table[:, 2]
            cases.append((measure.bandwidth(table[:, 0], response), dividend, table[:, 0], response))
        _, dividend, frequency, response = min(cases, key=lambda case: case[0])
        tables[point.where] = (point, dividend, frequency, response)
    return tables


def case_settings(deck):
    """{file: {parameter: value}} of each start-up case the deck writes, from its alterparam lines."""
    need_file(deck, "start-up deck")
    settings, current = {}, {}
    for line in deck.read_text().splitlines():
        words = line.replace("=", " = ").split()
        if len(words) == 4 and words[0] == "alterparam" and words[2] == "=":
            current[words[1]] = words[3]
        elif len(words) >= 2 and words[0] == "wrdata" and re.fullmatch(r"startup_case\d+\.txt", words[1]):
            settings[words[1]] = dict(current)
    if not settings:
        raise DatasheetError(f"{deck}: writes no startup_case file")
    return settings


def slowest(points):
    """The point that settles last; the first one on a tie."""
    return max(points, key=lambda point: point.value)


def read_startup(spec, points):
    point = slowest(points)
    folder = spec / "startup" / point.folder
    cases = []
    for file, setting in case_settings(folder / "run.sp").items():
        table = measure.read_table(folder / file, 6)[:, :2]
        cases.append((file.removeprefix("startup_").removesuffix(".txt"), setting, table))
    return point, cases


def offset_sample(folder):
    for name in ("post.log", "run.log"):
        path = folder / name
        if path.is_file():
            found = measure.printed_values(path.read_text())
            if "vo_mv" in found:
                return found["vo_mv"]
    raise DatasheetError(f"{folder}: no vo_mv in post.log or run.log")


def read_offset(spec, row, points):
    if row.samples < 2:
        raise DatasheetError(f"{row.name}: the limits file gives no sample count")
    samples = {}
    for point in points:
        values = [offset_sample(spec / "offset" / f"{point.corner}_sample_{number}")
                  for number in range(1, row.samples + 1)]
        if not all(map(math.isfinite, values)):
            raise DatasheetError(f"{spec / 'offset'}: a {point.corner} sample is not finite")
        samples[point.corner] = np.array(values)
    return samples


def read_model(spec, corners):
    """{corner: table} of the model bench; empty when the bench has not run."""
    tables = {}
    folder = spec / "model"
    names = {corner.name for corner in corners}
    for path in sorted(folder.glob("*/model_points.txt")):
        if path.parent.name not in names:
            raise DatasheetError(f"{path}: {path.parent.name} is not a corner")
        tables[path.parent.name] = measure.read_table(path, 4)
    return tables


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def colour(corner):
    return COLOURS.get(corner, "tab:green")


def new_figure(rows=1, columns=1, **options):
    return plt.subplots(rows, columns, figsize=(WIDTH, HEIGHT), dpi=DPI, **options)


def finish(figure, title, run, source, path):
    figure.suptitle(title, fontsize=10)
    figure.text(0.5, 0.01, f"{run.label}, {source}", ha="center", va="bottom", fontsize=7, color="dimgray")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.canvas.draw()
    pixels = np.asarray(figure.canvas.buffer_rgba())
    plt.close(figure)

    # Save with a 64-colour palette to keep each figure well under 60 kB.
    # The full-colour PNG of the transfer curves is over 70 kB.
    Image.fromarray(pixels).convert("RGB").quantize(colors=PALETTE).save(path, optimize=True)


def temperature_style(temp):
    """Line width and style of a temperature: 27 C heavy, the extremes thin."""
    if temp is None or float(temp) == 27:
        return 1.8, "-"
    return 0.9, "--" if float(temp) > 27 else ":"


def plot_transfer(tables, run, path):
    figure, axes = new_figure(1, 2, sharey=True)
    temps = []
    for axis, dividend in zip(axes, DIVIDENDS):
        for point, table in tables.values():
            keep = np.isclose(table[:, 1], dividend, atol=1e-6)
            order = np.argsort(table[keep, 0])
            width, style = temperature_style(point.conditions.get("temp"))
            axis.plot(table[keep, 0][order], quotient_errors(table[keep])[order], style, marker="o", markersize=2.5,
                      linewidth=width, color=colour(point.corner))
            if point.conditions.get("temp") not in temps:
                temps.append(point.conditions.get("temp"))
        axis.set_title(f"V_C = {dividend:+.1f} V", fontsize=9)
        axis.set_xlabel("V_B (V)")
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    axes[0].set_ylabel("error (% FS)")
    handles = [Line2D([], [], color=colour(corner), linewidth=1.8, label=corner)
               for corner in dict.fromkeys(point.corner for point, _ in tables.values())]
    handles += [Line2D([], [], color="gray", linewidth=temperature_style(temp)[0], linestyle=temperature_style(temp)[1],
                       label=f"{temp} C") for temp in temps if temp is not None]
    axes[1].legend(handles=handles, fontsize=7)
    finish(figure, "Quotient error after trim", run, SOURCE, path)


def plot_bandwidth(tables, run, path):
    figure, axis = new_figure()
    for point, dividend, frequency, response in tables.values():
        width, style = temperature_style(point.conditions.get("temp"))
        temp = point.conditions.get("temp")
        label = (f"{point.corner}" + (f", {temp} C" if temp is not None else "")
                 + f", V_C = {dividend:+.1f} V, {point.value:.2f} MHz")
        axis.semilogx(frequency, 20 * np.log10(np.abs(response)), style, linewidth=1.2, color=colour(point.corner),
                      label=label)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("|V_out / V_C| (dB)")
    axis.grid(alpha=0.3, which="both")
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7, title="-3 dB bandwidth", title_fontsize=7)
    finish(figure, "Frequency response at V_B = 0.3 V into 2 pF, slowest V_C", run, SOURCE, path)


def case_label(name, setting):
    words = [name.replace("case", "case ")]
    if "vc" in setting:
        words.append(f"V_C = {float(setting['vc']):+.1f} V")
    if "digital_on" in setting:
        words.append("VDDD up" if float(setting["digital_on"]) else "VDDD at 0 V")
    return ", ".join(words)


def plot_startup(point, cases, run, path):
    figure, (top, bottom) = new_figure(2, 1, sharex=True)
    for index, (name, setting, table) in enumerate(cases):
        shade = plt.cm.viridis(index / max(len(cases) - 1, 1) * 0.85)
        time = table[:, 0] * 1e6
        style = ("-", "--", "-.", ":")[index % 4]
        top.plot(time, table[:, 1], style, linewidth=1.0, color=shade, label=case_label(name, setting))
        bottom.plot(time, (table[:, 1] - table[-1, 1]) / FULL_SCALE * 100, style, linewidth=1.0, color=shade)
    for axis in (top, bottom):
        axis.axvline(point.value, color="gray", linewidth=0.8, linestyle="--")
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    for bar in (-1, 1):
        bottom.axhline(bar, color="gray", linewidth=0.8)
    bottom.set_ylim(-5, 5)
    top.set_ylabel("V_out - VCM (V)", fontsize=8)
    bottom.set_ylabel("from final (% FS)", fontsize=8)
    bottom.set_xlabel("time from the start of the supply ramp (µs)")
    top.legend(fontsize=6, loc="lower right")
    bottom.text(point.value, 3.6, f" settled {point.value:g} µs", fontsize=7)
    finish(figure, f"Start-up at {point.place}, the slowest point", run, SOURCE, path)


def plot_offset(samples, run, path):
    figure, axis = new_figure()
    edges = np.histogram_bin_edges(np.concatenate(list(samples.values())), bins=12)
    axis.hist(list(samples.values()), bins=edges, color=[colour(corner) for corner in samples],
              label=[f"{corner}, mean {values.mean():.2f} mV, sigma {values.std(ddof=1):.2f} mV"
                     for corner, values in samples.items()])
    axis.set_xlabel("output offset (mV)")
    axis.set_ylabel("samples")
    axis.grid(alpha=0.3)
    axis.tick_params(labelsize=8)
    axis.legend(fontsize=7)
    count = len(next(iter(samples.values())))
    finish(figure, f"Output offset, {count} mismatch samples, V_C = 0, V_B = 0.5 V", run, SOURCE, path)


def plot_model(tables, run, path):
    """Quotient error of transistors (points) and model (lines), so that their difference shows."""
    figure, axes = new_figure(1, 2, sharey=True)
    for axis, dividend in zip(axes, DIVIDENDS):
        for corner, table in tables.items():
            keep = np.isclose(table[:, 1], dividend, atol=1e-6)
            if not keep.any():
                raise DatasheetError(f"model table of {corner} has no V_C = {dividend:+.1f} V")
            order = np.argsort(table[keep, 0])
            divisor = table[keep, 0][order]
            ideal = FULL_SCALE * dividend / divisor
            axis.plot(divisor, (table[keep, 2][order] - ideal) / FULL_SCALE * 100, "o", markersize=3,
                      color=colour(corner))
            axis.plot(divisor, (table[keep, 3][order] - ideal) / FULL_SCALE * 100, "-", linewidth=1.0,
                      color=colour(corner))
        axis.set_title(f"V_C = {dividend:+.1f} V", fontsize=9)
        axis.set_xlabel("V_B (V)")
        axis.grid(alpha=0.3)
        axis.tick_params(labelsize=8)
    handles = [Line2D([], [], color=colour(corner), linewidth=1.0, label=corner) for corner in tables]
    handles += [Line2D([], [], color="gray", marker="o", linestyle="", markersize=3, label="transistors"),
                Line2D([], [], color="gray", linewidth=1.0, label="model")]
    axes[1].legend(handles=handles, fontsize=7)
    axes[0].set_ylabel("error (% FS)")
    finish(figure, "Model against transistors, quotient error", run, "model against extracted vq_core", path)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def number(value, digits):
    """Value to the given significant digits, trailing zeros kept; an exact zero (a count) as 0."""
    if value == 0:
        return "0"
    text = f"{value:#.{digits}g}"
    return text.rstrip(".") if "e" not in text else text


def corner_figure(points, corner, digits):
    values = [point.value for point in points if point.corner == corner]
    if not values:
        return "—"
    low, high = min(values), max(values)
    if low == high:
        return number(low, digits)
    while number(low, digits) == number(high, digits) and digits < 8:
        digits += 1
    return f"{number(low, digits)} to {number(high, digits)}"


def unit_text(unit):
    unit = UNITS.get(unit, unit)
    return unit if unit in ("", "°") else f" {unit}"


def limit_cell(row):
    unit = unit_text(row.unit)
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}{unit}"
    if row.max is not None:
        return f"≤ {row.max:g}{unit}"
    if row.min is not None:
        return f"≥ {row.min:g}{unit}"
    return "none"


def table_rows(rows, corners, values, statuses, digits):
    return [[row.name, limit_cell(row), *(corner_figure(values[row.name], corner.name, digits) for corner in corners),
             NETLIST[row.name], str(statuses[row.name])] for row in rows]


def markdown_table(rows, corners, values, statuses):
    header = ["Row", "Limit", *(corner.name for corner in corners), "Netlist", "Status"]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for cells in table_rows(rows, corners, values, statuses, 3):
        lines.append("| " + " | ".join(cell.replace("|", r"\|") for cell in cells) + " |")
    return "\n".join(lines)


def list_table(header, body, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *body]:
        lines.append(f"   * - {cells[0]}")
        lines.extend(f"     - {cell}" for cell in cells[1:])
    return lines


def heading(text, rule):
    return [text, rule * len(text), ""]


def paragraph(text):
    return [textwrap.fill(text, 79), ""]


def rst_document(run, source, rows, corners, values, statuses, figures):
    lines = [f".. Generated by scripts/datasheet.py from the sign-off run in {source}",
             f".. ({run.label}). Edits are lost when it runs again.", ""]
    lines += heading("4. Electrical characteristics", "=")
    lines += paragraph(f"The figures come from the sign-off run in ``{source}`` ({run.label}). Every whole-divider"
                       " testbench simulates vq_core as extracted from its drawn layout and the other blocks from"
                       " their schematic netlists.")

    lines += heading("4.1 Conditions", "-")
    lines += paragraph("Each corner sets the process and supply below. A row that lists its own temperatures runs"
                       " at those in place of the corner's.")
    lines += list_table(["Corner", "Process", "VDD", "Temperature"],
                        [[corner.name, corner.process, f"{corner.vdd:.1f} V", f"{corner.temp:g} C"]
                         for corner in corners], [25, 25, 25, 25])
    lines += [""]

    lines += heading("4.2 Characteristics", "-")
    lines += paragraph("The table gives every row of the specification with its figure at each corner, where a"
                       " range covers the row's own points at that corner.")
    header = ["Row", "Description", "Limit", *(corner.name for corner in corners), "Netlist", "Status"]
    body = []
    for row, cells in zip(rows, table_rows(rows, corners, values, statuses, 4)):
        body.append([f"``{cells[0]}``", row.about or row.name, *cells[1:]])
    lines += list_table(header, body, [14, 28, 10, *([10] * len(corners)), 10, 8])
    lines += [""]

    lines += heading("5. Typical performance curves", "=")
    for index, (title, file, caption) in enumerate(figures, 1):
        lines += heading(f"5.{index} {title}", "-")
        if file is None:
            lines += paragraph(caption)
        else:
            lines += [f".. figure:: {file}", "   :width: 600px", ""]
            lines += [textwrap.indent(textwrap.fill(caption, 76), "   "), ""]
    return "\n".join(lines).rstrip() + "\n"


def shown_path(path):
    path = path.resolve()
    return str(path.relative_to(ROOT)) if path.is_relative_to(ROOT) else str(path)


def readme_text(path, table):
    need_file(path, "README")
    lines = path.read_text().splitlines(keepends=True)
    starts = [index for index, line in enumerate(lines) if line.strip() == BEGIN]
    ends = [index for index, line in enumerate(lines) if line.strip() == END]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DatasheetError(f"{path}: needs the lines {BEGIN} and {END}, once each and in that order")
    return "".join(lines[:starts[0] + 1] + ["\n", table + "\n", "\n"] + lines[ends[0]:])


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def points_of(values, name):
    if not values.get(name):
        raise DatasheetError(f"values.csv: no {name} values for its figure")
    return values[name]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the datasheet figures and tables from a sign-off run.")
    parser.add_argument("run", nargs="?", type=Path, default=RUN)
    parser.add_argument("--limits", type=Path, default=LIMITS)
    parser.add_argument("--readme", type=Path, default=README)
    parser.add_argument("--doc", type=Path, default=DOC)
    args = parser.parse_args(argv)

    try:
        spec = args.run / "spec"
        corners, rows = read_limits(args.limits)
        values = read_values(spec / "values.csv", rows, corners)
        statuses = read_statuses(spec / "table.md", rows)
        run = read_run(args.run)
        by_name = {row.name: row for row in rows}
        if "offset_sigma" not in by_name:
            raise DatasheetError(f"{args.limits}: no offset_sigma row")

        transfer = read_transfer(spec, points_of(values, "quotient_error"))
        bandwidth = read_bandwidth(spec, points_of(values, "bandwidth"))
        startup = read_startup(spec, points_of(values, "startup"))
        offset = read_offset(spec, by_name["offset_sigma"], points_of(values, "offset_sigma"))
        model = read_model(spec, corners)
        readme = readme_text(args.readme, markdown_table(rows, corners, values, statuses))
    except (DatasheetError, MeasureError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1

    # Figures
    args.doc.mkdir(parents=True, exist_ok=True)
    written = []
    plots = [("quotient_error.png", plot_transfer, (transfer,)), ("bandwidth.png", plot_bandwidth, (bandwidth,)),
             ("startup.png", plot_startup, startup), ("offset.png", plot_offset, (offset,))]
    for file, plot, inputs in plots:
        plot(*inputs, run, args.doc / file)
        written.append(args.doc / file)
    figures = [
        ("Quotient error", "quotient_error.png",
         f"Quotient error after trim against V_B at each corner, V_C of -0.3 and +0.3 V ({run.label}, {SOURCE})."),
        ("Frequency response", "bandwidth.png",
         f"Response from V_C to the output at V_B = 0.3 V into 2 pF ({run.label}, {SOURCE})."),
        ("Start-up", "startup.png",
         f"Output after a 1 µs supply ramp from 0 V at {startup[0].place}, the point that settles last"
         f" ({run.label}, {SOURCE})."),
        ("Output offset", "offset.png",
         f"Untrimmed output offset of the mismatch samples at each corner ({run.label}, {SOURCE})."),
    ]
    model_path = args.doc / "model.png"
    if model:
        plot_model(model, run, model_path)
        written.append(model_path)
        absent = [corner.name for corner in corners if corner.name not in model]
        figures.append(("Model", "model.png",
                        f"Model (lines) against transistors (points) over V_B ({run.label}, model against extracted"
                        " vq_core)." + (f" The model bench has no table for {', '.join(absent)}." if absent else "")))
    else:
        # A figure left from an earlier run would no longer match the table.
        model_path.unlink(missing_ok=True)
        figures.append(("Model", None, f"The model bench has not run in this run ({run.label}), so no figure of"
                                       " the model against transistors is given."))

    # Tables
    characteristics = args.doc / "characteristics.rst"
    characteristics.write_text(rst_document(run, shown_path(args.run), rows, corners, values, statuses, figures))
    written.append(characteristics)
    args.readme.write_text(readme)
    written.append(args.readme)
    for path in written:
        print(f"datasheet: {path}  {max(path.stat().st_size // 1024, 1)} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
