"""Model bench: block runs, the fit, and the model's VOUT after 300 periods against the transistors'."""

import argparse
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lake_ember import fit
from lake_ember.fit import FitError
from lake_ember.measure import (RAMP_END, WHOLE_PERIODS, MeasureError, format_number, integrate,
                                measure, measure_ring, ring_crossings, window_mean)
from lake_ember.rawfile import RawFileError, read_raw
from lake_ember.run import ROOT, SPICEINIT, RunError, kit_library, run_ngspice, started

MODEL_SOURCE = ROOT / "model" / "lake_ember.va"
TOP = ROOT / "ip" / "lake_ember.spice"

# ring survey
RING_INPUTS = (0.15, 0.20, 0.25, 0.30)
STARTUP_FLOOR = 0.05
STARTUP_STEPS = 2
CURRENT_PERIODS = (30, 50)

# tb/model_store.sp ramps the store at 1 V/ms
STORE_RAMP = 1e3

# block runs at once, each its own folder and one ngspice thread
WORKERS = 3

# model runs
STORE_SIDE = 70.7
TIME_CAP = 50.0
PERIODS_PAST = 5
STEP_PERIODS = 10

# datasheet sweep
SWEEP_INPUTS = tuple(np.round(np.arange(0.12, 0.3001, 0.02), 3))
SWEEP_STORE_SIDE = 707.1
SWEEP_LEVEL = 0.6
SWEEP_TIME_CAP = 1000.0

USAGE_NOTE = """Without --sweep the bench runs at one sign-off corner and reads SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP. With --sweep it fits at the given kit corner and
prints the model's VOUT after 300 periods and the time to charge 1 nF, for VIN from 0.12 to 0.30 V."""


class BenchError(Exception):
    pass


@dataclass
class Setup:
    folder: Path
    header: Path
    netlist: Path
    top: Path
    osdi: Path
    vdd: float
    temp: float


# decks and runs

def without_includes(path):
    return [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]


def leaf_netlist(path):
    """A file with every subcircuit that ip/lake_ember.spice includes, without .include lines."""
    seen = []

    def collect(source):
        for line in source.read_text().splitlines():
            if line.lower().startswith(".include"):
                child = source.parent / line.split()[1]
                if child not in seen:
                    seen.append(child)
                    collect(child)

    collect(TOP)
    text = []
    for source in seen:
        text.extend(without_includes(source))
    path.write_text("\n".join(text) + "\n")


def compile_model(folder):
    osdi = folder / "lake_ember.osdi"
    if shutil.which("openvaf") is None:
        raise BenchError("openvaf is not on PATH")
    result = subprocess.run(["openvaf", str(MODEL_SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed on {MODEL_SOURCE}, see {folder / 'openvaf.log'}")
    return osdi


def prepare(folder, header, netlist, vdd, temp):
    folder.mkdir(parents=True, exist_ok=True)
    for path, name in ((header, "header"), (netlist, "netlist")):
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"the {name} file {path} is missing or empty")
    top = folder / "lake_ember_top.spice"
    top.write_text("\n".join(without_includes(TOP)) + "\n")
    return Setup(folder, header.resolve(), netlist.resolve(), top, compile_model(folder), vdd, temp)


def write_deck(setup, bench, name, vsupply=None, params=None):
    """Run folder with the deck tb/BENCH.sp behind the corner's header and the cells."""
    lines = (ROOT / "tb" / f"{bench}.sp").read_text().splitlines()
    title, body = lines[0], lines[1:]

    if vsupply is not None:
        marks = [index for index, line in enumerate(body) if line.startswith(".param vsupply=")]
        if len(marks) != 1:
            raise BenchError(f"tb/{bench}.sp needs exactly one '.param vsupply=' line")
        body[marks[0]] = f".param vsupply={vsupply:.6g}"
    body = [f".include {setup.top}" if line.strip() == ".include $ROOT/ip/lake_ember.spice" else line
            for line in body]
    if any("$ROOT" in line for line in body):
        raise BenchError(f"tb/{bench}.sp refers to $ROOT in a line the bench cannot replace")

    head = [title, f".include {setup.header}", f".include {setup.netlist}"]
    head += [f".param {key}={value:.10g}" for key, value in (params or {}).items()]
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text("\n".join(head + body) + "\n")
    return folder


def simulate(folder, raw_name):
    try:
        run_ngspice(folder)
        return read_raw(folder / raw_name)
    except (RunError, RawFileError) as error:
        raise BenchError(str(error)) from error


# block runs

def ring_point(setup, vin):
    """Frequency and supply current of ring_core at one input; frequency 0 where it stops."""
    plot = simulate(write_deck(setup, "model_ring", f"ring_{vin:.4f}", vsupply=vin), "model_ring.raw")
    figures, _ = measure_ring(plot)
    time = plot.vector("time")
    current = plot.vector("iring")
    if started(figures):
        crossings = ring_crossings(plot)[3]
        first, last = CURRENT_PERIODS
        mean = window_mean(time, current, crossings[first], crossings[last])
        return {"vin": vin, "frequency": 1e6 / figures["period_us"], "current": mean}
    return {"vin": vin, "frequency": 0.0, "current": window_mean(time, current, time[-1] / 2, time[-1])}


def ring_survey(setup, pool):
    """Ring points at the fixed inputs and VDD, then a bisection of the start-up input."""
    inputs = sorted(set(RING_INPUTS) | {round(setup.vdd, 6)})
    points = list(pool.map(lambda vin: ring_point(setup, vin), inputs))
    running = [point["vin"] for point in points if point["frequency"] > 0]
    if not running:
        raise BenchError(f"the ring runs at none of {inputs} V")

    high = min(running)
    stopped = [point["vin"] for point in points if point["frequency"] == 0 and point["vin"] < high]
    if stopped:
        low = max(stopped)
    else:
        low = STARTUP_FLOOR
        points.append(ring_point(setup, low))
        if points[-1]["frequency"] > 0:
            raise BenchError(f"the ring already runs at {low} V, below the start-up search")
    for _ in range(STARTUP_STEPS):
        middle = round((low + high) / 2, 6)
        point = ring_point(setup, middle)
        points.append(point)
        if point["frequency"] > 0:
            high = middle
        else:
            low = middle
    return sorted(points, key=lambda point: point["vin"])


def leak_run(setup, vsupply, name="leak"):
    plot = simulate(write_deck(setup, "model_leak", name, vsupply=vsupply), "model_leak.raw")
    return plot.vector("vout"), plot.vector("ishunt")


def pg_run(setup):
    plot = simulate(write_deck(setup, "model_pg", "pg"), "model_pg.raw")
    return plot.vector("vout"), plot.vector("pg"), plot.vector("ipg")


def store_capacitance(setup):
    """The store and its wire, as the pump and model decks hold them at this corner."""
    plot = simulate(write_deck(setup, "model_store", "store"), "model_store.raw")
    time = plot.vector("time")
    capacitance = window_mean(time, plot.vector("istore"), 0.1 * time[-1], time[-1]) / STORE_RAMP
    if not 1e-12 < capacitance < 1e-10:
        raise BenchError(f"the store reads {capacitance:.4g} F, far from 10 pF")
    return capacitance


def pump_run(setup, vsupply, name="pump"):
    """VOUT at the first 301 rising crossings of osc after the ramp, and the mean period."""
    plot = simulate(write_deck(setup, "model_pump", name, vsupply=vsupply), "model_pump.raw")
    time, _, vin, crossings = ring_crossings(plot)
    if len(crossings) < WHOLE_PERIODS + 1:
        raise BenchError(f"the pump run holds {max(len(crossings) - 1, 0)} periods, "
                         f"fewer than {WHOLE_PERIODS}")
    crossings = crossings[:WHOLE_PERIODS + 1]
    vout = np.interp(crossings, time, plot.vector("vout"))
    period = (crossings[-1] - crossings[0]) / WHOLE_PERIODS
    return np.arange(len(vout), dtype=float), vout, vin, period


# fit

def fit_model(setup, log, pool):
    """All model parameters at the setup's corner, from its own block runs."""
    phi_t = fit.thermal_voltage(setup.temp)

    # runs that need no ring figure go first, the pump and leak at VDD as a guess of v_ref
    pg_job = pool.submit(pg_run, setup)
    store_job = pool.submit(store_capacitance, setup)
    pump_job = pool.submit(pump_run, setup, setup.vdd)
    leak_job = pool.submit(leak_run, setup, setup.vdd)

    points = ring_survey(setup, pool)
    vin = np.array([point["vin"] for point in points])
    frequency = np.array([point["frequency"] for point in points])
    current = np.array([point["current"] for point in points])
    for point in points:
        log(f"ring at {point['vin']:.4f} V: {point['frequency']:.6g} Hz, {point['current']:.4g} A")

    running = frequency > 0
    v_ref = setup.vdd if running[np.isclose(vin, setup.vdd)].any() else float(vin[running].min())
    f_ref, n_ring = fit.fit_frequency(vin, frequency, v_ref, phi_t)
    v_start, v_soft = fit.fit_start(vin, running)
    c_ring, g_ring = fit.fit_ring_current(vin, frequency, current)

    if v_ref == setup.vdd:
        leak, pump_figures = leak_job.result(), pump_job.result()
    else:
        leak_job.result(), pump_job.result()
        leak, pump_figures = leak_run(setup, v_ref, "leak_ref"), pump_run(setup, v_ref, "pump_ref")
    g_shunt, i_shunt = fit.fit_shunt(*leak, phi_t)
    pg = fit.fit_pg(*pg_job.result(), phi_t)

    store = store_job.result()
    periods, vout, v_pump, period = pump_figures
    shunt = fit.shunt_current(g_shunt, i_shunt, phi_t)
    pump = fit.fit_charging(periods, vout, v_pump, store, period, shunt)
    log(f"store {store * 1e12:.4f} pF; pump at {v_pump:.4f} V, period {period * 1e6:.6g} us: "
        f"rms {pump['rms'] * 1e3:.2f} mV, worst {pump['worst'] * 1e3:.2f} mV")

    params = {
        "f_ref": f_ref, "v_ref": v_ref, "n_ring": n_ring, "v_start": v_start, "v_soft": v_soft,
        "c_ring": c_ring, "g_ring": g_ring,
        "stages": fit.STAGES, "gain": pump["gain"], "cf_eff": pump["cf_eff"], "v_sat": pump["v_sat"],
        "g_shunt": g_shunt, "i_shunt": i_shunt,
    }
    params.update(pg)
    return params, 1 / period


def model_frequency(params, vin, phi_t):
    running = 0.5 * (1 + np.tanh((vin - params["v_start"]) / params["v_soft"]))
    return params["f_ref"] * np.exp((vin - params["v_ref"]) / (params["n_ring"] * phi_t)) * running


def run_model(setup, params, name, vsupply, store_side, phase_stop, vout_stop, time_cap):
    frequency = model_frequency(params, vsupply, fit.thermal_voltage(setup.temp))
    step_max = min(time_cap / 1000, STEP_PERIODS / frequency) if frequency > 0 else time_cap / 1000
    controls = {"store_side": store_side, "phase_stop": phase_stop, "vout_stop": vout_stop,
                "time_cap": time_cap, "step_max": step_max}
    folder = write_deck(setup, "model_whole", name, vsupply=vsupply, params={**params, **controls})
    shutil.copyfile(setup.osdi, folder / "lake_ember.osdi")
    return simulate(folder, "model_whole.raw")


def model_vout_300(plot):
    """VOUT and input charge 300 model periods after the ramp; 0 V where fewer periods follow."""
    time = plot.vector("time")
    phase = np.maximum.accumulate(plot.vector("phase"))
    vout = plot.vector("vout")
    target = np.interp(RAMP_END, time, phase) + WHOLE_PERIODS
    if phase[-1] < target:
        return 0.0, integrate(time, plot.vector("iin"), time[-1])
    end = float(np.interp(target, phase, time))
    return float(np.interp(end, time, vout)), integrate(time, plot.vector("iin"), end)


def write_fit(path, params):
    lines = ["* lake-ember model parameters fitted at this corner"]
    lines += [f".param {key}={value:.10g}" for key, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


# sign-off corner

def signoff_corner():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except ValueError as error:
        raise BenchError(f"SIGNOFF_VDD or SIGNOFF_TEMP is not a number ({error})") from None

    folder = Path(os.environ["SIGNOFF_DIR"]).resolve() / "model"
    setup = prepare(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), vdd, temp)

    def log(text):
        print(f"model: {text}", file=sys.stderr)

    with ThreadPoolExecutor(WORKERS) as pool:
        whole_folder = write_deck(setup, "whole", "whole")
        whole_job = pool.submit(simulate, whole_folder, "whole.raw")
        params, pump_frequency = fit_model(setup, log, pool)
        whole_job.result()
    write_fit(folder / "model_fit.spice", params)
    for key, value in params.items():
        log(f"{key} = {value:.6g}")

    phi_t = fit.thermal_voltage(temp)
    frequency = model_frequency(params, vdd, phi_t)
    phase_stop = WHOLE_PERIODS + PERIODS_PAST + frequency * RAMP_END
    plot = run_model(setup, params, "model", vdd, STORE_SIDE, phase_stop, 10.0, TIME_CAP)
    vout_model, charge_model = model_vout_300(plot)

    figures, notes = measure("whole", [whole_folder / "whole.raw"])
    for note in notes:
        log(f"transistors: {note}")
    if "qin_pc" not in figures:
        raise BenchError(f"the transistors' whole run holds {figures['periods']} periods, "
                         f"fewer than {WHOLE_PERIODS}")
    vout_transistors = figures["vout_300"]

    # the pump's Thevenin view at VDD, or where the pump was fitted if the ring stops at VDD
    if frequency <= 0.01 * pump_frequency:
        log(f"the ring stops at {vdd:g} V, so Rout is given at {params['v_ref']:g} V")
        frequency = pump_frequency
    results = {
        "vout_error_mv": abs(vout_model - vout_transistors) * 1e3,
        "vout_300_model": vout_model,
        "vout_300_transistors": vout_transistors,
        "pump_vinf": vdd * (1 + params["stages"] * params["gain"]),
        "pump_rout_gohm": params["stages"] / (2 * frequency * params["cf_eff"]) / 1e9,
        "qin_pc_model": charge_model * 1e12,
        "qin_pc_transistors": figures["qin_pc"],
    }
    for name, value in results.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    print("\n".join(f"{name} = {format_number(value)}" for name, value in results.items()))


# datasheet sweep

def sweep(process, temp, vdd):
    folder = ROOT / "build" / "model" / f"sweep_{process}_{temp:g}C"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {process}, {temp:g} C\n.lib {kit_library()} {process}\n.temp {temp:g}\n"
                      f".param vdd={vdd:g}\n")
    netlist = folder / "cells.spice"
    leaf_netlist(netlist)
    setup = prepare(folder, header, netlist, vdd, temp)

    def log(text):
        print(text, file=sys.stderr)

    with ThreadPoolExecutor(WORKERS) as pool:
        params, _ = fit_model(setup, log, pool)
    write_fit(folder / "model_fit.spice", params)
    for key, value in params.items():
        print(f"{key} = {value:.6g}")

    phi_t = fit.thermal_voltage(temp)
    print(f"\n{'VIN (V)':>8} {'VOUT at 300 (V)':>16} {'1 nF to 0.6 V (s)':>18}")
    for vin in SWEEP_INPUTS:
        frequency = model_frequency(params, vin, phi_t)
        phase_stop = WHOLE_PERIODS + PERIODS_PAST + frequency * RAMP_END
        plot = run_model(setup, params, f"model_{vin:.3f}", vin, STORE_SIDE, phase_stop, 10.0, TIME_CAP)
        vout_300 = model_vout_300(plot)[0]

        plot = run_model(setup, params, f"charge_{vin:.3f}", vin, SWEEP_STORE_SIDE, 1e12, SWEEP_LEVEL,
                         SWEEP_TIME_CAP)
        time, vout = plot.vector("time"), plot.vector("vout")
        reached = np.nonzero(vout >= SWEEP_LEVEL)[0]
        if reached.size:
            j = reached[0]
            moment = np.interp(SWEEP_LEVEL, vout[j - 1:j + 1], time[j - 1:j + 1])
            charge = f"{moment:.4g}"
        else:
            charge = f"> {SWEEP_TIME_CAP:g}"
        print(f"{vin:8.3f} {vout_300:16.4f} {charge:>18}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lake_ember.model_bench", epilog=USAGE_NOTE)
    parser.add_argument("--sweep", action="store_true", help="model sweeps for the datasheet")
    parser.add_argument("--corner", default="tt", help="kit corner of the sweep")
    parser.add_argument("--temp", type=float, default=27, help="temperature of the sweep")
    parser.add_argument("--vin", type=float, default=0.2, help="input at which the sweep's pump is fitted")
    arguments = parser.parse_args(argv)
    try:
        if arguments.sweep:
            sweep(arguments.corner, arguments.temp, arguments.vin)
        else:
            signoff_corner()
    except (BenchError, FitError, MeasureError, RawFileError, RunError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
