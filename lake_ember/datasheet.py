"""Writes doc/datasheet.md and its plots from the last sign-off run and three `make sim` runs."""

import csv
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lake_ember.measure import RAMP_END, rising_crossings
from lake_ember.rawfile import read_raw
from lake_ember.run import ROOT, RunError, run_folder, simulate

VALUES = ROOT / "build" / "signoff" / "lake_ember" / "spec" / "values.csv"
LIMITS = ROOT / "signoff" / "lake_ember.limits.toml"
OWN_ROWS = ROOT / "signoff" / "lake_ember.toml"
DATASHEET = ROOT / "doc" / "datasheet.md"
PLOTS = ROOT / "doc" / "plots"
CORNERS = (("tt", "27", "tt, 27 C"), ("ss", "0", "ss, 0 C"), ("ff", "70", "ff, 70 C"))

# layout allowances for the device area sum
DIFFUSION_EXTENSION_UM = 0.29


class DatasheetError(Exception):
    pass


def read_rows():
    """Sign-off rows with their limits, from the limits file and the project's own rows."""
    rows = {}
    for path in (LIMITS, OWN_ROWS):
        with path.open("rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                rows[spec["name"]] = {
                    "min": spec.get("min"),
                    "max": spec.get("max"),
                    "unit": spec.get("unit", ""),
                    "stretch": spec.get("stretch", False),
                }
    return rows


def read_values():
    if not VALUES.is_file():
        raise DatasheetError(f"{VALUES} is missing: run `signoff run signoff/lake_ember.toml` first")
    with VALUES.open() as handle:
        values = list(csv.DictReader(handle))
    if not values:
        raise DatasheetError(f"{VALUES} holds no values")
    return values


def limit_text(row):
    parts = []
    if row["min"] is not None:
        parts.append(f"at least {row['min']}")
    if row["max"] is not None:
        parts.append(f"at most {row['max']}")
    return " and ".join(parts) + (f" {row['unit']}" if row["unit"] else "")


def meets(row, value):
    if row["min"] is not None and value < float(row["min"]):
        return False
    if row["max"] is not None and value > float(row["max"]):
        return False
    return True


def results_table(rows, values):
    grouped = {}
    for entry in values:
        grouped.setdefault(entry["row"], []).append(entry)
    lines = ["| row | limit | worst | where | source | status |", "|---|---|---|---|---|---|"]
    misses = []
    for name, row in rows.items():
        entries = grouped.get(name)
        if not entries:
            lines.append(f"| {name} | {limit_text(row)} | not measured | | | open |")
            misses.append(f"{name}: not measured")
            continue
        numbers = [float(entry["value"]) for entry in entries]
        failing = [entry for entry, number in zip(entries, numbers) if not meets(row, number)]
        if failing:
            worst = failing[0]
        elif row["min"] is not None:
            worst = entries[int(np.argmin(numbers))]
        else:
            worst = entries[int(np.argmax(numbers))]
        status = "met" if not failing else ("missed (stretch)" if row["stretch"] else "missed")
        value = float(worst["value"])
        lines.append(f"| {name} | {limit_text(row)} | {value:.4g} | {worst['where']} | {worst['netlist']} | {status} |")
        if failing and not row["stretch"]:
            misses.append(f"{name}: {value:.4g} at {worst['where']}, {len(failing)} of {len(entries)} runs outside")
    return lines, misses


def device_area():
    """Sum of device footprints per leaf cell, gate with source and drain, and MIM plates."""
    files = {
        "ring_core": ["st_stage.spice"] * 5 + ["buffer.spice"],
        "pump": ["pump_stage.spice"] * 4,
        "pg": ["pg.spice"],
    }
    areas = {}
    for cell, names in files.items():
        total = 0.0
        for name in names:
            for line in (ROOT / "ip" / name).read_text().splitlines():
                width = re.search(r"\bw=([\d.]+)", line)
                length = re.search(r"\bl=([\d.]+)", line)
                if not (line.startswith("x") and width and length):
                    continue
                w, l = float(width.group(1)), float(length.group(1))
                if "cap_mim" in line:
                    total += w * l
                else:
                    total += w * (l + 2 * DIFFUSION_EXTENSION_UM)
        areas[cell] = total
    return areas


def charging_curve(corner, temp):
    plot = read_raw(run_folder("whole", corner, temp, 0.2) / "whole.raw")
    time = plot.vector("time")
    osc = plot.vector("osc")
    vin = float(plot.vector("vref")[-1])
    crossings = rising_crossings(time, osc, vin / 2, RAMP_END)
    if crossings.size < 2:
        return np.array([0.0]), np.array([0.0])
    periods = np.interp(time, crossings, np.arange(crossings.size), left=0.0)
    return periods, plot.vector("vout")


def plot_figures():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    PLOTS.mkdir(parents=True, exist_ok=True)

    def finish(figure, axes, xlabel, ylabel, title, xlim, corner, name):
        axes.set_xlabel(xlabel)
        axes.set_ylabel(ylabel)
        axes.set_title(title)
        axes.set_xlim(*xlim)
        axes.legend(loc=corner)
        axes.grid(alpha=0.3)
        figure.tight_layout()
        figure.savefig(PLOTS / name)
        plt.close(figure)

    # VOUT against ring periods
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, temp, label in CORNERS:
        periods, vout = charging_curve(corner, temp)
        keep = periods <= 300
        axes.plot(periods[keep], vout[keep], label=label)
    axes.axhline(0.60, color="grey", linestyle=":", linewidth=1)
    axes.axhline(0.75, color="grey", linestyle="--", linewidth=1)
    finish(figure, axes, "ring periods after the ramp", "VOUT (V)", "VOUT from 200 mV into 10 pF, schematic",
           (0, 300), "lower right", "vout_charging.png")

    # PG against VOUT
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=100)
    for corner, temp, label in CORNERS:
        plot = read_raw(run_folder("pg", corner, temp, 0.2) / "pg_slow.raw")
        vout = plot.vector("vout")
        peak = int(np.argmax(vout))
        line = axes.plot(vout[:peak + 1], plot.vector("pg")[:peak + 1], label=f"{label}, rising")[0]
        axes.plot(vout[peak:], plot.vector("pg")[peak:], linestyle="--", color=line.get_color())
    finish(figure, axes, "VOUT (V)", "PG (V)", "PG on a slow triangle through Rout (dashed: falling), schematic",
           (0.3, 0.7), "upper left", "pg_transfer.png")


def run_corners():
    jobs = [(bench, corner, temp) for bench in ("whole", "pg") for corner, temp, _ in CORNERS]
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: simulate(job[0], job[1], job[2], 0.2), jobs))
    return {job: figures for job, figures in zip(jobs, results)}


def sim_table(figures):
    lines = ["| figure | tt, 27 C | ss, 0 C | ff, 70 C |", "|---|---|---|---|"]
    rows = (
        ("ring period at 200 mV (us)", "whole", "period_us", "{:.4g}"),
        ("VOUT after 300 periods (V)", "whole", "vout_300", "{:.3f}"),
        ("input charge over 300 periods (pC)", "whole", "qin_pc", "{:.1f}"),
        ("of which ring_core (pC)", "whole", "q_ring_pc", "{:.1f}"),
        ("PG rising edges, falling edges", "whole", None, None),
        ("detector current at 0.60 V (pA)", "pg", "ipg_pa_0p60", "{:.3g}"),
    )
    for label, bench, key, style in rows:
        cells = []
        for corner, temp, _ in CORNERS:
            result = figures[(bench, corner, temp)]
            if key is None:
                cells.append(f"{result['pg_rise_edges']}, {result['pg_fall_edges']}")
            else:
                cells.append(style.format(result[key]))
        lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise DatasheetError("cannot read the commit: " + result.stderr.strip())
    dirty = subprocess.run(["git", "status", "--porcelain", "ip", "tb", "signoff"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def write(rows_lines, misses, sim_lines, areas, revision):
    area_lines = ["| cell | device area sum (um^2) | budget (um^2) |", "|---|---|---|"]
    for cell, budget in (("ring_core", 2000), ("pump", 4000), ("pg", 1000)):
        area_lines.append(f"| {cell} | {areas[cell]:.0f} | {budget} |")
    text = [
        "<!-- Generated by `make datasheet` (lake_ember/datasheet.py); do not edit by hand. -->",
        "",
        "# lake-ember datasheet",
        "",
        "lake-ember starts a patch chip from a body-heat thermoelectric generator of 120 to 300 mV",
        "and 5 ohm. A five-stage Schmitt-trigger ring drives a two-phase buffer and a four-stage",
        "cross-coupled complementary charge pump into a 10 pF store, and a detector supplied by the",
        "store raises PG near 0.5 V. Every figure here is untrimmed.",
        "",
        "## Ports",
        "",
        "| port | direction | function |",
        "|---|---|---|",
        "| vin | supply in | generator output, 0.12 to 0.30 V |",
        "| vout | output | pumped output to the external store |",
        "| pg | output | power good, high once VOUT has passed the rising threshold |",
        "| osc | output | ring node, for test |",
        "| vss | ground | |",
        "",
        "## Results against the specification",
        "",
        f"Schematic transistor runs from `signoff run signoff/lake_ember.toml` at commit {revision}.",
        "No layout is drawn yet, so no figure is extracted. The model_agreement row compares the",
        "Verilog-A model, fitted at each corner, with the schematic transistors.",
        "",
        *rows_lines,
        "",
        "## Misses",
        "",
        *([f"- {miss}" for miss in misses] or ["None."]),
        "",
        "## Whole circuit at 200 mV",
        "",
        "Schematic runs of `make sim` at the kit's process corners with nominal resistors and",
        f"capacitors, at commit {revision}.",
        "",
        *sim_lines,
        "",
        "![VOUT against ring periods](plots/vout_charging.png)",
        "",
        "![PG against VOUT](plots/pg_transfer.png)",
        "",
        "## Area",
        "",
        "No block is drawn yet. The table sums each cell's device footprints (gate length plus",
        "0.29 um of source and drain on each side, times the width, and the MIM plates), without",
        "spacing or wiring, so the drawn blocks will be larger.",
        "",
        *area_lines,
        "",
    ]
    DATASHEET.write_text("\n".join(text))


def main():
    try:
        rows = read_rows()
        values = read_values()
        rows_lines, misses = results_table(rows, values)
        figures = run_corners()
        plot_figures()
        write(rows_lines, misses, sim_table(figures), device_area(), commit())
    except (DatasheetError, RunError, KeyError) as error:
        print(f"datasheet: error: {error}", file=sys.stderr)
        return 1
    print(f"wrote {DATASHEET.relative_to(ROOT)} and {PLOTS.relative_to(ROOT)}/*.png")
    return 0


if __name__ == "__main__":
    sys.exit(main())
