"""Writes doc/datasheet.md and its plots from the latest sign-off run, simulating nothing."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import numpy as np

from lake_ember.measure import MeasureError, ring_crossings
from lake_ember.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]
SIGNOFF = ROOT / "build" / "signoff"
DOC = ROOT / "doc"
PENDING = ROOT / "signoff" / "pending"
CONFIGURATIONS = ("lake_ember", "ring_core")

CORNERS = ("tt", "ss_cold", "ff_hot")
WHOLE_VIN = "0.2"
WHOLE_PERIODS = 300
PLOT_BYTES = 60_000
LAYOUT_PLOT = "ring_core_layout.png"

# cells that each bench simulates
BENCH_CELLS = {
    "ring": ("ring_core", "pump", "pg", "handover"),
    "whole": ("ring_core", "pump", "pg", "handover"),
    "handover": ("ring_core", "pump", "pg", "handover"),
    "model": ("ring_core", "pump", "pg", "handover"),
    "fit": ("ring_core", "pump", "pg", "handover"),
    "pg": ("pg",),
    "release": ("pg", "handover"),
    "ring_core": ("ring_core", "pump"),
}

# Start-up inputs from `make vmin` outside CI, which the datasheet does not rerun: process,
# temperature, the lowest VIN at which the ring starts inside lake_ember, and the run.
STARTUP_INPUTS = (
    ("tt", "27 C", "0.072 V", "make vmin CORNER=tt NETLIST=extracted, commit 217e3aa"),
    ("ss", "0 C", "0.082 V", "make vmin CORNER=ss TEMP=0 NETLIST=extracted, commit 5a73bfc"),
    ("ff", "70 C", "0.108 V", "make vmin CORNER=ff TEMP=70 NETLIST=extracted, commit 217e3aa"),
    ("fs", "0 C", "0.219 V", "make vmin CORNER=fs TEMP=0 on the schematic core, commit 66f9d52; "
     "with the drawn core the ring runs at 0.233 V and not at 0.199 V, commit 217e3aa"),
    ("fs", "70 C", "0.207 V", "make vmin CORNER=fs TEMP=70 NETLIST=extracted, commit 217e3aa"),
    ("sf", "0 C", "none up to 0.30 V", "make vmin CORNER=sf TEMP=0 NETLIST=extracted, commit 217e3aa"),
    ("sf", "70 C", "none up to 0.30 V", "make vmin CORNER=sf TEMP=70 on the schematic core, commit 66f9d52; "
     "with the drawn core ngspice stops at 0.30 V (design notes), commit 217e3aa"),
)

RING_POINTS = ("temp_c", "vin", "frequency_hz", "current_a")
RING_LAW = ("temp_c", "vin", "frequency_hz")
VOUT_PERIODS = ("period", "vout_transistors", "vout_model")
VALUES = ("row", "where", "value", "unit", "netlist")
VERDICTS = ("PASS", "OPEN", "FAIL")

# gate length plus source and drain on each side, times the width, and the MIM plates
DIFFUSION_EXTENSION_UM = 0.29


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    bench: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool


@dataclass
class Run:
    name: str
    folder: Path
    report: dict
    values: list
    rows: list
    corners: dict
    kinds: dict
    date: str
    label: str = ""
    misses: list = field(default_factory=list)


# sign-off files

def need(path, hint=""):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing{hint}")
    return path


def read_text(path, hint=""):
    try:
        return need(path, hint).read_text()
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: not text") from None
    except OSError as error:
        raise DatasheetError(f"{path}: cannot read ({error.strerror})") from None


def read_report(path, name):
    text = read_text(path, f", so the sign-off run of {name} did not finish (signoff run signoff/{name}.toml)")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: truncated or not JSON ({error})") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a sign-off report")
    for key, kind in (("name", str), ("verdict", str), ("figures", dict), ("checks", dict), ("inputs", dict)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{path}: no '{key}' of the right type")
    if report["name"] != name:
        raise DatasheetError(f"{path}: report of {report['name']}, not {name}")
    if report.get("early") or report["verdict"] not in VERDICTS:
        raise DatasheetError(f"{path}: verdict {report['verdict']}{' (early)' * bool(report.get('early'))}, "
                             "not a full run")
    for check, result in report["checks"].items():
        if not isinstance(result, dict) or not isinstance(result.get("status"), str) \
                or not isinstance(result.get("items"), list):
            raise DatasheetError(f"{path}: check '{check}' has no status or items")
        for item in result["items"]:
            if not isinstance(item, dict) or not all(isinstance(item.get(key), str) for key in ("name", "status", "text")):
                raise DatasheetError(f"{path}: an item of check '{check}' lacks a name, status or text")
    return report


def read_csv(path, columns, hint=""):
    """Rows of a CSV file with exactly these columns, numbers where the column is numeric."""
    text = read_text(path, hint)
    if not text.endswith("\n"):
        raise DatasheetError(f"{path}: truncated (the last line has no end)")
    lines = list(csv.reader(text.splitlines()))
    if not lines or tuple(lines[0]) != columns:
        found = ",".join(lines[0]) if lines else "nothing"
        raise DatasheetError(f"{path}: columns should be {','.join(columns)}, found {found}")
    if len(lines) < 2:
        raise DatasheetError(f"{path}: no data rows")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(columns):
            raise DatasheetError(f"{path}: line {number} has {len(line)} fields, not {len(columns)}")
        rows.append(dict(zip(columns, line)))
    return rows


def number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{path}: {what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{path}: {what} is {text}")
    return value


def read_table(path, columns):
    """A numeric CSV table as {column: array}."""
    rows = read_csv(path, columns, ", and the model bench writes it")
    return {column: np.array([number(row[column], path, f"{column} on line {index + 2}") for index, row in enumerate(rows)])
            for column in columns}


def read_ring_points(path):
    table = read_table(path, RING_POINTS)
    if (table["frequency_hz"] < 0).any() or (table["current_a"] < 0).any():
        raise DatasheetError(f"{path}: negative frequency or current")
    return table


def read_ring_law(path):
    table = read_table(path, RING_LAW)
    if (table["frequency_hz"] < 0).any():
        raise DatasheetError(f"{path}: negative frequency")
    return table


def read_vout_periods(path):
    table = read_table(path, VOUT_PERIODS)
    if np.any(np.diff(table["period"]) <= 0):
        raise DatasheetError(f"{path}: periods do not rise")
    return table


def read_values(path, corners):
    rows = read_csv(path, VALUES, ", so the sign-off run wrote no specification table")
    for index, row in enumerate(rows, start=2):
        row["value"] = number(row["value"], path, f"the value on line {index}")
        row["corner"] = row["where"].split()[0] if row["where"].split() else ""
        if row["corner"] not in corners:
            raise DatasheetError(f"{path}: line {index} is at an unknown corner: {row['where']!r}")
    return rows


def read_figures(path):
    """The 'name = number' lines that a bench's post step printed."""
    figures = {}
    for line in read_text(path, ", so that bench's figures were not printed").splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match:
            figures[match.group(1)] = number(match.group(2), path, match.group(1))
    if not figures:
        raise DatasheetError(f"{path}: no figures")
    return figures


def read_pending(path):
    pending = []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: line {line_number} ({key}) gives no reason")
        pending.append((key, reason.strip()))
    return pending


def read_plot(path, vectors):
    try:
        plot = read_raw(path)
        for name in vectors:
            plot.vector(name)
    except RawFileError as error:
        raise DatasheetError(str(error)) from None
    return plot


# configuration

def load_toml(path):
    try:
        with path.open("rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(name):
    """Rows, corners and cells of one configuration, its include first."""
    main = load_toml(ROOT / "signoff" / f"{name}.toml")
    parts = [load_toml(ROOT / main["include"]), main] if "include" in main else [main]
    rows = []
    corners = {}
    cells = []
    for part in parts:
        for corner in part.get("corner", []):
            corners[corner["name"]] = corner
        for cell in part.get("cell", []):
            cells.append(cell["name"])
        for spec in part.get("spec", []):
            rows.append(Row(spec["name"], spec["figure"].split(".")[0], spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("stretch", False)))
    return rows, corners, cells


def netlist_kinds(folder, cells):
    """extracted or schematic for each configured cell, as the run's netlists folder shows."""
    kinds = {}
    for cell in cells:
        if (folder / "netlists" / f"{cell}.spice").is_file():
            kinds[cell] = "extracted"
        elif (folder / "netlists" / f"{cell}.schematic.spice").is_file():
            kinds[cell] = "schematic"
        else:
            raise DatasheetError(f"{folder / 'netlists'}: no netlist of {cell}")
    return kinds


def bench_kind(run, bench):
    if bench not in BENCH_CELLS:
        raise DatasheetError(f"no netlist kind is known for the {bench} bench of {run.name}")
    kinds = {run.kinds.get(cell, "schematic") for cell in BENCH_CELLS[bench]}
    if kinds == {"extracted"}:
        kind = "extracted"
    elif "extracted" in kinds:
        kind = "extracted core"
    else:
        kind = "schematic"
    if bench == "model":
        return f"model against {kind}"
    if bench == "fit":
        return f"model fitted to {kind}"
    return kind


# the checkout and the run

def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def checkout():
    """Short HEAD and whether the tree has local changes, this generator's outputs aside."""
    head = git("rev-parse", "--short", "HEAD").strip()
    changes = git("status", "--porcelain", "--", ".", ":(exclude)doc/datasheet.md", ":(exclude)doc/plots").strip()
    return head, bool(changes)


def check_inputs(run):
    """Refuse a run whose tracked inputs differ from this checkout's files."""
    tracked = set(git("ls-files").splitlines())
    changed = []
    for name, digest in run.report["inputs"].items():
        if name not in tracked:
            continue
        path = ROOT / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    if changed:
        raise DatasheetError(f"{run.folder}: the run read other files than this checkout's "
                             f"({', '.join(sorted(changed))}), so run sign-off again")


def read_run(folder, name):
    rows, corners, cells = read_configuration(name)
    report_path = folder / "report.json"
    report = read_report(report_path, name)

    # The report holds no date, so we take the day its file was written.
    date = datetime.fromtimestamp(report_path.stat().st_mtime, timezone.utc).strftime("%Y-%m-%d")
    values = read_values(folder / "spec" / "values.csv", corners)
    run = Run(name, folder, report, values, rows, corners, netlist_kinds(folder, cells), date)
    check_inputs(run)
    return run


# results

def limit_text(row):
    parts = []
    if row.minimum is not None:
        parts.append(f"at least {row.minimum:g}")
    if row.maximum is not None:
        parts.append(f"at most {row.maximum:g}")
    return " and ".join(parts) + (f" {row.unit}" if row.unit else "")


def within(row, value):
    return not (row.minimum is not None and value < row.minimum or row.maximum is not None and value > row.maximum)


def worst(row, entries):
    """The entry farthest on the wrong side of the limit, else the one nearest it."""
    def distance(entry):
        value = entry["value"]
        below = row.minimum - value if row.minimum is not None else -math.inf
        above = value - row.maximum if row.maximum is not None else -math.inf
        return max(below, above)
    return max(entries, key=distance)


def figure_text(value, unit):
    return f"{value:.4g}" + (f" {unit}" if unit else "")


def spec_item(run, row):
    for item in run.report["checks"].get("spec", {}).get("items", []):
        if item["name"] == row.name:
            return item
    return None


def row_status(run, row, entries):
    item = spec_item(run, row)
    missed = not entries or not all(within(row, entry["value"]) for entry in entries)
    missed |= item is not None and item["status"] != "pass"
    status = "missed" if missed else "met"
    if missed and item is not None and "pending" in item:
        status = "open"
    return status + " (stretch)" * row.stretch


def results_table(run):
    titles = [f"{corner}, {run.corners[corner]['temp']} C" for corner in CORNERS]
    lines = ["| row | limit | " + " | ".join(titles) + " | status | netlist |", "|---" * (len(titles) + 4) + "|"]
    misses = []
    for row in run.rows:
        entries = [entry for entry in run.values if entry["row"] == row.name]
        cells = []
        for corner in CORNERS:
            here = [entry for entry in entries if entry["corner"] == corner]
            if not here:
                cells.append("" if entries else "not measured")
                continue
            chosen = worst(row, here)
            text = figure_text(chosen["value"], row.unit)
            moved = re.search(r"\btemp=(\S+)", chosen["where"])
            if moved:
                text += f" at {number(moved.group(1), run.folder / 'spec' / 'values.csv', 'a temperature'):g} C"
            cells.append(f"{text}, worst of {len(here)}" if len(here) > 1 else text)
        status = row_status(run, row, entries)
        kind = bench_kind(run, row.bench)
        lines.append(f"| {row.name} | {limit_text(row)} | " + " | ".join(cells) + f" | {status} | {kind} |")
        if not status.startswith("met"):
            figure = f"{figure_text(worst(row, entries)['value'], row.unit)} at {worst(row, entries)['where']} ({kind})" \
                if entries else "not measured"
            misses.append((f"{run.name}:spec:{row.name}", figure))
    return lines, misses


def failed_items(run):
    """Every item of the report that did not pass, outside the specification rows."""
    rows = {row.name for row in run.rows}
    failed = []
    for check, result in run.report["checks"].items():
        items = [item for item in result["items"] if item["status"] not in ("pass", "n/a")]
        for item in items:
            if check == "spec" and item["name"] in rows:
                continue
            failed.append((f"{run.name}:{check}:{item['name']}", item["text"]))
        if result["status"] in ("fail", "error") and not items:
            failed.append((f"{run.name}:{check}", "; ".join(result.get("notes", [])) or result["status"]))
    return failed


def cell(text):
    return " ".join(text.split()).replace("|", "\\|")


def misses_table(runs, pending):
    lines = ["| item | figure | reason |", "|---|---|---|"]
    used = set()

    def reason_for(key, stretch):
        for index, (pattern, reason) in enumerate(pending):
            if fnmatch.fnmatchcase(key, pattern) or key.startswith(pattern + ":"):
                used.add(index)
                return reason
        return "a stretch row, printed and gating nothing" if stretch else "not on the pending list"

    for run in runs:
        stretch = {f"{run.name}:spec:{row.name}" for row in run.rows if row.stretch}
        for key, figure in run.misses + failed_items(run):
            lines.append(f"| {key} | {cell(figure)} | {cell(reason_for(key, key in stretch))} |")
    for index, (key, reason) in enumerate(pending):
        if index not in used:
            lines.append(f"| {key} | in the reason | {cell(reason)} |")
    return lines


# figures and plots from the run folders

def run_folder(run, bench, corner, vin=None):
    return run.folder / "spec" / bench / (f"{corner}_vdd_{vin}" if vin else corner)


def printed_table(run, labels, folders, netlist=True):
    """A table of figures that benches printed in post.log, a row for each label and a column for each corner.

    labels holds (label, bench, name or tuple of names, style); folders maps each bench to its
    run folder at a corner.
    """
    figures = {corner: {bench: read_figures(folder(corner) / "post.log") for bench, folder in folders.items()}
               for corner in CORNERS}
    titles = [f"{corner}, {run.corners[corner]['temp']} C" for corner in CORNERS]
    extra = [" netlist |"] if netlist else []
    lines = ["| figure | " + " | ".join(titles) + " |" + "".join(extra),
             "|---" * (len(titles) + 1 + len(extra)) + "|"]
    for label, bench, keys, style in labels:
        cells = []
        for corner in CORNERS:
            printed = figures[corner][bench]
            names = keys if isinstance(keys, tuple) else (keys,)
            missing = [name for name in names if name not in printed]
            if missing:
                raise DatasheetError(f"{folders[bench](corner)}: post.log has no {', '.join(missing)}")
            cells.append(style.format(*(printed[name] for name in names)))
        kind = f" {bench_kind(run, bench)} |" if netlist else ""
        lines.append(f"| {label} | " + " | ".join(cells) + " |" + kind)
    return lines


def whole_table(run):
    labels = (
        ("ring period (us)", "whole", "period_us", "{:.4g}"),
        ("VOUT after 300 periods (V)", "whole", "vout_300", "{:.3f}"),
        ("input charge over 300 periods (pC)", "whole", "qin_pc", "{:.1f}"),
        ("of which ring_core (pC)", "whole", "q_ring_pc", "{:.1f}"),
        ("PG rising edges, falling edges", "whole", ("pg_rise_edges", "pg_fall_edges"), "{:.0f}, {:.0f}"),
        ("detector current at 0.60 V (pA)", "pg", "ipg_pa_0p60", "{:.3g}"),
    )
    folders = {"whole": lambda corner: run_folder(run, "whole", corner, WHOLE_VIN),
               "pg": lambda corner: run_folder(run, "pg", corner)}
    return printed_table(run, labels, folders)


def handover_table(run):
    labels = (
        ("VMAIN before PG rises (mV)", "handover", "vmain_before_pg_mv", "{:.3g}"),
        ("closings", "handover", "closings", "{:.0f}"),
        ("largest VMAIN - VOUT while closed, VOUT above 0.40 V (mV)", "handover", "closed_delta_mv", "{:.3g}"),
        ("closed switch's resistance (Mohm)", "handover", "switch_mohm", "{:.3g}"),
        ("VMAIN where the switch opens on the converter's ramp (V)", "handover", "release_v", "{:.3f}"),
        ("highest VOUT (V)", "handover", "vout_max_v", "{:.3f}"),
        ("current from VMAIN at 1.8 V into vmain (nA)", "handover", "reverse_na", "{:.3g}"),
    )
    folders = {"handover": lambda corner: run_folder(run, "handover", corner, WHOLE_VIN)}
    return printed_table(run, labels, folders, netlist=False)


def charging_curve(path):
    plot = read_plot(path, ("time", "osc", "vref", "vout"))
    try:
        time, _, _, crossings = ring_crossings(plot)
    except MeasureError as error:
        raise DatasheetError(str(error)) from None
    if crossings.size < 2:
        return None
    periods = np.interp(time, crossings, np.arange(crossings.size), left=0.0)
    keep = periods <= WHOLE_PERIODS
    return periods[keep], plot.vector("vout")[keep]


def model_tables(run):
    tables = {}
    for corner in CORNERS:
        folder = run_folder(run, "model", corner, WHOLE_VIN) / "model"
        paths = [folder / "ring_points.csv", folder / "ring_law.csv", folder / "vout_periods.csv"]
        missing = [str(path) for path in paths if not path.is_file()]
        if missing:
            raise DatasheetError("the model bench wrote no " + ", no ".join(missing))
        tables[corner] = (read_ring_points(paths[0]), read_ring_law(paths[1]), read_vout_periods(paths[2]))
    return tables


def gather_plots(run):
    """Every trace the plots need, read before anything is drawn."""
    charging = {corner: charging_curve(run_folder(run, "whole", corner, WHOLE_VIN) / "whole.raw") for corner in CORNERS}
    ramps = {corner: read_plot(run_folder(run, "pg", corner) / "pg_slow.raw", ("time", "source", "vout", "pg", "ipg"))
             for corner in CORNERS}
    return charging, ramps, model_tables(run)


def draw_plots(run, charging, ramps, models, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    def corner_label(corner):
        return f"{corner}, {run.corners[corner]['temp']} C"

    def finish(figure, name):
        figure.text(0.99, 0.01, run.label, ha="right", va="bottom", fontsize=7, color="grey")
        figure.tight_layout(rect=(0, 0.03, 1, 1))
        path = folder / name
        figure.savefig(path, dpi=85)
        plt.close(figure)
        if path.stat().st_size > PLOT_BYTES:
            raise DatasheetError(f"{name}: {path.stat().st_size} bytes, over the {PLOT_BYTES} a plot may take")

    # VOUT against ring periods
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        if charging[corner] is None:
            axes.plot([], [], label=f"{corner_label(corner)}, ring did not start")
        else:
            axes.plot(*charging[corner], label=corner_label(corner))
    axes.axhline(0.60, color="grey", linestyle=":", linewidth=1)
    axes.axhline(0.75, color="grey", linestyle="--", linewidth=1)
    axes.set(xlabel="ring periods after the ramp", ylabel="VOUT (V)", xlim=(0, WHOLE_PERIODS),
             title=f"VOUT from 200 mV into 10 pF, {bench_kind(run, 'whole')}")
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure, "vout_charging.png")

    # PG against VOUT, up and down the slow ramp
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        ramp = ramps[corner]
        vout, pg = ramp.vector("vout"), ramp.vector("pg")
        peak = int(np.argmax(vout))
        line = axes.plot(vout[:peak + 1], pg[:peak + 1], label=corner_label(corner))[0]
        axes.plot(vout[peak:], pg[peak:], linestyle="--", color=line.get_color())
    axes.set(xlabel="VOUT (V)", ylabel="PG (V)", xlim=(0.3, 0.7),
             title=f"PG on the slow ramp (dashed: falling), {bench_kind(run, 'pg')}")
    axes.legend(loc="upper left", fontsize=8)
    axes.grid(alpha=0.3)
    finish(figure, "pg_transfer.png")

    # ring frequency against VIN and temperature
    figure, panels = plt.subplots(1, len(CORNERS), figsize=(9, 3.4), sharey=True)
    temperatures = sorted({float(t) for corner in CORNERS for table in models[corner][:2] for t in table["temp_c"]})
    colours = dict(zip(temperatures, plt.rcParams["axes.prop_cycle"].by_key()["color"] * 4))
    for axes, corner in zip(panels, CORNERS):
        points, law, _ = models[corner]
        for temperature in temperatures:
            on_law = (law["temp_c"] == temperature) & (law["frequency_hz"] > 0)
            order = np.argsort(law["vin"][on_law])
            axes.plot(1000 * law["vin"][on_law][order], law["frequency_hz"][on_law][order],
                      color=colours[temperature], label=f"model, {temperature:g} C")
            running = (points["temp_c"] == temperature) & (points["frequency_hz"] > 0)
            axes.plot(1000 * points["vin"][running], points["frequency_hz"][running], "o", markersize=4,
                      color=colours[temperature], label=f"transistors, {temperature:g} C")
        axes.set_yscale("log")
        axes.set(xlabel="VIN (mV)", title=corner_label(corner), xlim=(100, 300))
        axes.grid(alpha=0.3, which="both")
    for axes, corner in zip(panels, CORNERS):
        points = models[corner][0]
        dead = points["frequency_hz"] == 0
        bottom = axes.get_ylim()[0]
        axes.plot(1000 * points["vin"][dead], np.full(dead.sum(), bottom), "x", color="black", markersize=5,
                  clip_on=False, label="transistors, ring does not run")
    panels[0].set_ylabel("ring frequency (Hz)")
    handles, labels = panels[0].get_legend_handles_labels()
    for axes in panels[1:]:
        for handle, label in zip(*axes.get_legend_handles_labels()):
            if label not in labels:
                handles.append(handle)
                labels.append(label)
    panels[-1].legend(handles, labels, fontsize=6, loc="lower right")
    figure.suptitle("Ring frequency, model against transistors (extracted core)", fontsize=10)
    finish(figure, "ring_frequency.png")

    # VOUT of the model against the transistors
    figure, axes = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        table = models[corner][2]
        line = axes.plot(table["period"], table["vout_transistors"], label=f"{corner_label(corner)}, transistors")[0]
        axes.plot(table["period"], table["vout_model"], linestyle="--", color=line.get_color(),
                  label=f"{corner_label(corner)}, model")
    axes.set(xlabel="ring periods after the ramp", ylabel="VOUT (V)", xlim=(0, WHOLE_PERIODS),
             title=f"VOUT from 200 mV, {bench_kind(run, 'model')}")
    axes.legend(loc="lower right", fontsize=7)
    axes.grid(alpha=0.3)
    finish(figure, "model_vout.png")


# area

def device_area(cell_files):
    """Sum of device footprints, gate with source and drain, and MIM plates."""
    total = 0.0
    for name in cell_files:
        for line in read_text(ROOT / "ip" / name).splitlines():
            width = re.search(r"\bw=([\d.]+)", line)
            length = re.search(r"\bl=([\d.]+)", line)
            if not (line.startswith("x") and width and length):
                continue
            w, l = float(width.group(1)), float(length.group(1))
            total += w * l if "cap_mim" in line else w * (l + 2 * DIFFUSION_EXTENSION_UM)
    return total


def area_table(core):
    area = core.report["figures"].get("ring_core.area_um2")
    if not isinstance(area, (int, float)):
        raise DatasheetError(f"{core.folder / 'report.json'}: no figure ring_core.area_um2")
    return [
        "| cell | area (um²) | from |",
        "|---|---|---|",
        f"| ring_core | {area:,.0f} | drawn layout, {core.label} |",
        f"| pump | {device_area(['pump_stage.spice'] * 4):,.0f} | estimate from the schematic's devices |",
        f"| pg | {device_area(['pg.spice']):,.0f} | estimate from the schematic's devices |",
        f"| handover | {device_area(['handover.spice']):,.0f} | estimate from the schematic's devices |",
    ]


# the document

def document(runs, tables, whole_lines, handover_lines, area_lines, miss_lines):
    ember, core = runs
    return "\n".join([
        "<!-- Generated by `make datasheet` (lake_ember/datasheet.py) from the sign-off runs in "
        "build/signoff/. Do not edit by hand. -->",
        "",
        "# lake-ember datasheet",
        "",
        "lake-ember starts a patch chip from a body-heat thermoelectric generator of 120 to 300 mV",
        "and 5 ohm. A five-stage Schmitt-trigger ring drives a two-phase buffer and a four-stage",
        "cross-coupled complementary charge pump into a 10 pF store, and a detector supplied by the",
        "store raises PG near 0.5 V. The hand-over switch then passes the store to VMAIN, the supply",
        "of the main converter's controller, and opens again once the converter drives VMAIN itself.",
        "Nothing is trimmed or tuned, and every figure here is untrimmed.",
        "",
        "lake-ember has no logic, so it has no OpenROAD flow and no logic fault.",
        "",
        "## Ports",
        "",
        "| port | direction | minimum | maximum | load or source | function |",
        "|---|---|---|---|---|---|",
        "| vin | supply in | 0 V | 0.30 V | generator of 5 ohm | generator output, 0.12 to 0.30 V in operation |",
        "| vout | output | 0 V | 1.5 V | 10 pF store to vss; DC load at most 50 mV times the pump's Rout, "
        "the detector and the hand-over included | pumped output |",
        "| vmain | output | 0 V | 1.8 V | C_MAIN at most 2.9 pF, and at most 100 pA until the converter "
        "starts, which must be within 2 ms of VMAIN passing 0.3 V; driven up to 1.8 V by the running "
        "converter | supply of the main converter's controller, from the store once PG rises |",
        "| pg | output | 0 V | VOUT | one gate of W 0.42 L 1 um (an inverter) | power good, high once VOUT "
        "has passed the rising threshold |",
        "| osc | output | 0 V | VIN | at most 5 fF | ring node, for test only |",
        "| vss | ground | 0 V | 0 V | | |",
        "",
        "From 0.30 V at ff and 0 C, VOUT is 1.171 V after 300 periods and still rising, and it settles",
        "at 1.353 V by the 750th period (the whole bench at commit e6896ca, and a copy of it counting",
        "1500 periods, outside CI). The hand-over releases VMAIN below 1.5 V, so no pin passes the",
        "devices' 1.8 V rating except VMAIN, which the converter drives.",
        "",
        "## Operating conditions",
        "",
        "| condition | range | in the benches |",
        "|---|---|---|",
        "| VIN | 0.12 to 0.30 V | 0.08, 0.12, 0.15, 0.20 and 0.30 V, after a 50 us ramp |",
        "| temperature | 0 to 70 C | 0, 27 and 70 C |",
        "| generator resistance | 5 ohm | 5 ohm |",
        "| store capacitance on vout | 10 pF | 10 pF, ideal, at every corner |",
        "| capacitance on vmain | at most 2.9 pF | 2 pF of cap_mim_m3_1 |",
        "| load on vmain while the controller waits | at most 100 pA | 5 Gohm |",
        "| converter start | within 2 ms of VMAIN passing 0.3 V | 2 ms after VMAIN passes 0.3 V, 1.5 ms at "
        "ff_hot |",
        "| vmain once the converter runs | up to 1.8 V | 30 nA ramp, held at 1.8 V |",
        "",
        "The hand-over's latch holds while C_MAIN < C_STORE (V_rise / V_release - 1), since sharing the",
        "store into VMAIN drops VOUT to V_rise C_STORE / (C_STORE + C_MAIN). With the release level of",
        "0.35 V at most and a trip of 0.453 V that bound is 2.9 pF.",
        "",
        "## Runs",
        "",
        "Every figure and plot below comes from one of two sign-off runs, named by the commit of the",
        "checkout and the date of the report. The datasheet reads their files and simulates nothing.",
        "",
        "| configuration | run | verdict |",
        "|---|---|---|",
        *[f"| {run.name} | {run.label} | {run.report['verdict']} |" for run in runs],
        "",
        "In lake_ember's configuration ring_core is simulated from its extracted netlist (capacitance",
        "only), and the pump and the detector from their schematics. That netlist is sign-off's",
        "extraction of the drawn core with the buffer's parallel copies joined back into the",
        "schematic's devices with m and mult (`make joined`); every ring device stays its own, as in",
        "the schematic. ring_core's own configuration simulates the extraction device by device.",
        "The netlist column says",
        "extracted core for that mix and schematic where no drawn cell takes part. The model rows",
        "compare the Verilog-A model, fitted at each corner, with the same transistors.",
        "",
        "## Results against the specification",
        "",
        f"Rows of lake_ember, from the {ember.label}. A corner with several values shows the worst",
        "of its mismatch samples. The whole bench, which the rows whole_vout_300_every_corner,",
        "whole_vout_300_typical, whole_vout_300_ff_cold, whole_vout_300_ss_hot, input_charge_typical,",
        "whole_pg_rise and the 150 mV stretch read, leaves VMAIN open.",
        "",
        *tables[0],
        "",
        f"Rows of ring_core, from the {core.label}.",
        "",
        *tables[1],
        "",
        "## Whole circuit at 200 mV",
        "",
        f"Figures printed by the whole and pg benches in the {ember.label}, with VMAIN open in the",
        "whole bench.",
        "",
        *whole_lines,
        "",
        f"![VOUT against ring periods, extracted core, {ember.label}](plots/vout_charging.png)",
        "",
        f"![PG against VOUT, schematic, {ember.label}](plots/pg_transfer.png)",
        "",
        "## Hand-over",
        "",
        "The hand-over switch passes the store to VMAIN. It is two halves of regular P devices in",
        "series, whose n-well follows the higher of VOUT and VMAIN and whose gate is pulled to that well",
        "while open, with the node between the halves held at vss, so that once VOUT can hold that node",
        "the open switch leaks into VMAIN through junctions alone. An lvt N beside the VMAIN half, gated",
        "by the latch, carries the store's sharing into VMAIN while VMAIN is low. A latch supplied from",
        "VOUT holds it closed.",
        "",
        "| state | entered when | switch |",
        "|---|---|---|",
        "| open | power-up from 0 V, and while PG is low | open |",
        "| closed | PG rises | closed and latched, through the store's sharing into VMAIN and PG falling again |",
        "| released, not started | VOUT falls below about 0.3 V | open, and closes again when PG rises again |",
        "| released, converter running | VMAIN, driven by the converter, passes about 1.35 V | open, and held open while VMAIN stays high |",
        "",
        "The main converter must start within 2 ms of VMAIN passing 0.3 V. At ss_cold the pump's",
        "output resistance is about 70 Gohm, so it gives the store only picoamperes, and once the store",
        "has shared into VMAIN the controller's waiting load (5 Gohm in the handover bench) pulls both",
        "down through the closed switch to the release level in about 13 ms. A converter that waits for",
        "a higher VMAIN, such as 0.60 V, is therefore never started at ss_cold.",
        "",
        f"Figures printed by the handover bench (lake_ember from 0 V at 200 mV, VMAIN on 2 pF and",
        f"5 Gohm, then the converter's 30 nA to 1.8 V) in the {ember.label}, with the drawn",
        "ring_core. The rows on these figures, and those of the release bench on the hand-over and the",
        "detector alone with 20 mismatch samples, are in the results above.",
        "",
        *handover_lines,
        "",
        "## Model",
        "",
        "The model bench fits the model at each corner, then prints the ring's frequency over VIN and",
        "temperature for the model (lines) and the transistors (points), and VOUT against periods",
        f"from 200 mV for both. The plots are from the {ember.label}.",
        "",
        f"![Ring frequency, model against transistors, {ember.label}](plots/ring_frequency.png)",
        "",
        f"![VOUT of the model against the transistors, {ember.label}](plots/model_vout.png)",
        "",
        "## Start-up input",
        "",
        "The lowest input at which the ring starts inside lake_ember (swing at least 0.8 of VIN and",
        "sustained ratio at least 0.98), bisected in eight steps from 30 to 300 mV outside CI. sf and",
        "fs are the skewed corners, run with nominal passives. The input range is 0.12 to 0.30 V.",
        "",
        "| process | temperature | start-up input | run |",
        "|---|---|---|---|",
        *[f"| {process} | {temp} | {level} | {run} |" for process, temp, level, run in STARTUP_INPUTS],
        "",
        "## Misses",
        "",
        "Every row that is not met, every failed item of the two reports and every open item of the",
        "pending list, with its figure and reason.",
        "",
        *miss_lines,
        "",
        "## Area",
        "",
        "ring_core's area is that of its drawn layout. The pump, the detector and the hand-over are not drawn yet,",
        "so their areas are estimates that sum each device's footprint (gate length plus 0.29 um of",
        "source and drain on each side, times the width, and the MIM plates) without spacing or",
        "wiring. The drawn blocks will be larger.",
        "",
        *area_lines,
        "",
        "![ring_core layout](plots/ring_core_layout.png)",
        "",
    ])


def generate(signoff=SIGNOFF, doc=DOC, pending=PENDING):
    """Read everything, draw into a scratch folder, then move the results into doc."""
    head, changed = checkout()
    layout_plot = doc / "plots" / LAYOUT_PLOT
    need(layout_plot, ", draw it with `make layout-plot`")
    pending = read_pending(pending)

    runs = [read_run(signoff / name, name) for name in CONFIGURATIONS]
    tables = []
    for run in runs:
        run.label = f"sign-off run of commit {head}{' with local changes' * changed} on {run.date}"
        lines, run.misses = results_table(run)
        tables.append(lines)
    ember, core = runs
    whole_lines = whole_table(ember)
    handover_lines = handover_table(ember)
    area_lines = area_table(core)
    miss_lines = misses_table(runs, pending)
    charging, ramps, models = gather_plots(ember)
    text = document(runs, tables, whole_lines, handover_lines, area_lines, miss_lines)

    (doc / "plots").mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".datasheet_", dir=doc))
    try:
        draw_plots(ember, charging, ramps, models, scratch)
        (scratch / "datasheet.md").write_text(text)
        for path in scratch.glob("*.png"):
            os.replace(path, doc / "plots" / path.name)
        os.replace(scratch / "datasheet.md", doc / "datasheet.md")
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lake_ember.datasheet")
    parser.add_argument("--signoff", type=Path, default=SIGNOFF, help="folder of the sign-off runs")
    parser.add_argument("--doc", type=Path, default=DOC, help="folder of datasheet.md and plots/")
    args = parser.parse_args(argv)
    try:
        runs = generate(args.signoff, args.doc)
    except DatasheetError as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        print("datasheet: nothing was written", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {args.doc / 'datasheet.md'} and its plots from the {runs[0].label}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
