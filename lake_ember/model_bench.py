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
                                measure, peak_to_peak, ring_crossings, window_mean)
from lake_ember.rawfile import RawFileError, read_raw
from lake_ember.run import (ROOT, SPICEINIT, RunError, included_file, kit_library, run_ngspice, started,
                             stop_runs)

MODEL_SOURCE = ROOT / "model" / "lake_ember.va"
TOP = ROOT / "ip" / "lake_ember.spice"

# fit points: every block at two temperatures of the corner's process, the pump at two inputs
FIT_TEMPS = {"cold": 0.0, "hot": 70.0}
PUMP_INPUTS = {"low": 0.12, "high": 0.30}
RING_INPUTS = (0.12, 0.25, 0.30)
DEAD_INPUT = 0.06
LEAK_INPUT = 0.30

# weak-inversion slope factor of the pump's lvt switches, which sets how fast the pump's loss
# falls with VIN; with two inputs the gain law can fit only its level and its loss
N_SWITCH = 1.5
CLOCK_POINTS = 100

# Every N in ring_core sits in a p-well tied to VIN, so its junctions are forward biased by VIN.
# Their current rises e-fold every 1.3 phi_t at 0, 27 and 70 C (design notes), a slope that the
# ring runs cannot pin down, so it is set, and so is the silicon bandgap of its junction part.
N_BODY = 1.3
V_GAP = 1.12

# ring runs: 16 periods after the ramp, the period and current read over the last ten and the
# swing over the last eight against the eight before; a pass runs for 20 periods of the period
# it expects, as the ring's first crossing comes up to a few periods after the ramp
FIT_PERIODS = 16
RUN_PERIODS = 20
FIT_WINDOW = 10
FIT_SWING = 8
# a pass is kept when its step limit gives at least 40 points a period, and the next pass takes 50
POINTS_KEPT = 40
POINTS_NEXT = 50
MAX_PASSES = 4
# The coarse pass that finds a dead ring: 100 steps over 2 s, so a ring slower than about 1 Hz
# reads as dead. A ring that runs there gets a fine pass from the period found; one that sits
# still needs no finer step. At tt, 0 C and 0.06 V a pass of 20 s took 295 s, because the ring
# creeps there and the large steps that follow it cost many Newton iterations each.
COARSE_STEP = 20e-3
COARSE_CAP = 2.0
# The first pass takes 1/50 of the period that the ring had at this process, temperature and
# input in the model bench run by `signoff sim ... model` at commit 4205c7a, and runs for 20 of
# them; a process not listed takes the ss figures, the slowest. A ring more than a
# quarter faster than that has too few points a period there, and its next pass takes 1/50 of its
# own period. A pass at a step far above the ring's edges costs several times a fine one in
# Newton iterations, which is why the first step is not simply coarse.
GUESS_FREQUENCIES = {
    "tt": {(0.0, 0.12): 288.0, (0.0, 0.25): 4227.5, (0.0, 0.30): 9748.8,
           (70.0, 0.12): 7145.3, (70.0, 0.25): 39663.8, (70.0, 0.30): 66143.1},
    "ss": {(0.0, 0.12): 15.21, (0.0, 0.25): 289.1, (0.0, 0.30): 825.8,
           (70.0, 0.12): 1079.3, (70.0, 0.25): 7897.4, (70.0, 0.30): 15970.1},
    "ff": {(0.0, 0.12): 2304.0, (0.0, 0.25): 31152.0, (0.0, 0.30): 57744.1,
           (70.0, 0.12): 30549.7, (70.0, 0.25): 119902.2, (70.0, 0.30): 171229.9},
}

# tb/model_ring.sp ramps the supply in 500 us
RING_RAMP_END = 500e-6

# tb/model_store.sp ramps the store at 1 V/ms
STORE_RAMP = 1e3

# block runs at once, each its own folder and one ngspice thread, beside the transistors' whole run
WORKERS = 3

# model runs
STORE = 10e-12
TIME_CAP = 50.0
PERIODS_PAST = 5
STEP_PERIODS = 10

# ring law table for the datasheet
LAW_TEMPS = (0.0, 27.0, 70.0)
LAW_INPUTS = tuple(np.round(np.arange(0.10, 0.3001, 0.01), 3))

# datasheet sweep
SWEEP_INPUTS = tuple(np.round(np.arange(0.12, 0.3001, 0.02), 3))
SWEEP_TEMPS = (0.0, 27.0, 70.0)
SWEEP_STORE = 1e-9
SWEEP_LEVEL = 0.6
SWEEP_TIME_CAP = 1000.0

USAGE_NOTE = """Without --sweep the bench runs at one sign-off corner and reads SIGNOFF_DIR, SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_VDD and SIGNOFF_TEMP. With --sweep it fits at the given kit corner and
prints the model's VOUT after 300 periods and the time to charge 1 nF to 0.6 V, for VIN from 0.12
to 0.30 V at 0, 27 and 70 C."""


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
    process: str = ""


# decks and runs

def without_includes(path):
    return [line for line in path.read_text().splitlines() if not line.lower().startswith(".include")]


def leaf_netlist(path, extracted=None):
    """A file with every subcircuit that ip/lake_ember.spice includes, without .include lines.

    With extracted, that file's ring_core stands in for the schematic one.
    """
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
        if extracted is not None and source.name == "ring_core.spice":
            source = extracted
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


def prepare(folder, header, netlist, vdd, temp, process=""):
    folder.mkdir(parents=True, exist_ok=True)
    for path, name in ((header, "header"), (netlist, "netlist")):
        if not path.is_file() or path.stat().st_size == 0:
            raise BenchError(f"the {name} file {path} is missing or empty")
    top = folder / "lake_ember_top.spice"
    top.write_text("\n".join(without_includes(TOP)) + "\n")
    return Setup(folder, header.resolve(), netlist.resolve(), top, compile_model(folder), vdd, temp, process)


def header_at(setup, temp):
    """The corner's header with its temperature set to temp, written once into the bench folder."""
    path = setup.folder / f"header_{temp:g}C.spice"
    if not path.is_file():
        lines = setup.header.read_text().splitlines()
        marks = [index for index, line in enumerate(lines) if line.lower().startswith(".temp")]
        if len(marks) != 1:
            raise BenchError(f"{setup.header} needs exactly one .temp line, it has {len(marks)}")
        lines[marks[0]] = f".temp {temp:g}"
        path.write_text("\n".join(lines) + "\n")
    return path


def write_deck(setup, bench, name, vsupply=None, params=None, temp=None, controls=None):
    """Run folder with the deck tb/BENCH.sp behind the corner's header and the cells.

    controls sets the deck's 'set NAME = ' lines of the control block.
    """
    lines = (ROOT / "tb" / f"{bench}.sp").read_text().splitlines()
    title, body = lines[0], lines[1:]
    for key, value in (controls or {}).items():
        marks = [index for index, line in enumerate(body) if line.strip().startswith(f"set {key} = ")]
        if len(marks) != 1:
            raise BenchError(f"tb/{bench}.sp needs exactly one 'set {key} = ' line")
        body[marks[0]] = f"set {key} = {value:.6g}"

    if vsupply is not None:
        marks = [index for index, line in enumerate(body) if line.startswith(".param vsupply=")]
        if len(marks) != 1:
            raise BenchError(f"tb/{bench}.sp needs exactly one '.param vsupply=' line")
        body[marks[0]] = f".param vsupply={vsupply:.6g}"
    folder = setup.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    for index, line in enumerate(body):
        if line.strip() == ".include $ROOT/ip/lake_ember.spice":
            body[index] = f".include {setup.top}"
        elif line.startswith(".include $ROOT/tb/") and len(line.split()) == 2:
            # the sizing loop of the period-counted decks, copied beside the deck
            source = included_file(line.split()[1], f"tb/{bench}.sp")
            shutil.copyfile(source, folder / source.name)
            body[index] = f".include {folder / source.name}"
    if any("$ROOT" in line for line in body):
        raise BenchError(f"tb/{bench}.sp refers to $ROOT in a line the bench cannot replace")

    header = setup.header if temp is None else header_at(setup, temp)
    head = [title, f".include {header}", f".include {setup.netlist}"]
    head += [f".param {key}={value:.10g}" for key, value in (params or {}).items()]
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

def period_charges(time, current, edges):
    """The charge of current in each interval between successive edges."""
    running = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    return np.diff(np.interp(edges, time, running))


def ring_pass(setup, temp, vin, name, step, stop):
    folder = write_deck(setup, "model_ring", name, vsupply=vin, temp=temp,
                        controls={"step_max": step, "stop_time": stop})
    plot = simulate(folder, "model_ring.raw")
    time, osc, vref, crossings = ring_crossings(plot, RING_RAMP_END)
    return plot, time, osc, vref, crossings


def ring_point(setup, temp, vin):
    """Frequency, supply current and one period of the clocks of ring_core; frequency 0 where it stops.

    Each pass runs from zero for 20 periods of the period it expects. A pass with fewer than 40
    points a period, or fewer than 16 periods after the ramp, is run again from the period it found.
    """
    name = f"ring_{temp:g}C_{vin:.3f}V"
    guess = GUESS_FREQUENCIES.get(setup.process, GUESS_FREQUENCIES["ss"]).get((temp, round(vin, 3)))
    if guess:
        step, stop = 1 / (guess * POINTS_NEXT), RING_RAMP_END + RUN_PERIODS / guess
    else:
        step, stop = COARSE_STEP, COARSE_CAP

    def dead(time, current):
        mean = window_mean(time, current, time[-1] / 2, time[-1])
        return {"temp": temp, "vin": vin, "frequency": 0.0, "clocks": None, "current": mean, "current_read": mean}

    for attempt in range(1, MAX_PASSES + 1):
        plot, time, osc, vref, crossings = ring_pass(setup, temp, vin, f"{name}/pass{attempt}", step, stop)
        periods = len(crossings) - 1
        if periods < 2:
            if step >= COARSE_STEP or attempt > 1:
                # dead at the coarse step, or after a pass that found a period
                return dead(time, plot.vector("iring"))
            # nothing within the first pass's time: the coarse pass decides
            step, stop = COARSE_STEP, COARSE_CAP
            continue
        period = (crossings[-1] - crossings[0]) / periods
        fine = step <= period / POINTS_KEPT
        if fine and periods >= FIT_PERIODS:
            break
        if fine and (stop - RING_RAMP_END) / period >= FIT_PERIODS + 2:
            # fine steps and time enough for the periods it had: the ring slows or stops
            return dead(time, plot.vector("iring"))
        step, stop = period / POINTS_NEXT, RING_RAMP_END + RUN_PERIODS * period
    else:
        raise BenchError(f"the ring run at {vin:g} V and {temp:g} C had fewer than {POINTS_KEPT} points a "
                         f"period or {FIT_PERIODS} periods after {MAX_PASSES} passes")

    current = plot.vector("iring")
    last, first = FIT_PERIODS, FIT_PERIODS - FIT_WINDOW
    swing = peak_to_peak(time, osc, crossings[last - FIT_SWING], crossings[last])
    swing_before = peak_to_peak(time, osc, crossings[last - 2 * FIT_SWING], crossings[last - FIT_SWING])
    # a ring still growing from a flat start runs
    sustain = swing / swing_before if swing_before > 0 else np.inf
    if not started({"swing_ratio": swing / vref, "sustain_ratio": sustain}):
        return dead(time, current)

    # The pump is still charging its own output over these periods, and its clocks draw that
    # charge from the core; the model adds the pump's share through its output current instead.
    edges = crossings[first:last + 1]
    idle, _ = fit.idle_charge(period_charges(time, current, edges),
                              period_charges(time, plot.vector("ipump"), edges), fit.STAGES)
    point = {"temp": temp, "vin": vin, "clocks": None}
    point["frequency"] = FIT_WINDOW / (crossings[last] - crossings[first])
    point["current_read"] = window_mean(time, current, crossings[first], crossings[last])
    point["current"] = idle * point["frequency"]

    # the last whole period, from a rising crossing of osc
    start, end = crossings[-2], crossings[-1]
    phase = np.linspace(0, end - start, CLOCK_POINTS + 1)
    clocks = {"period": end - start, "time": phase}
    for name in ("clk", "clkb"):
        wave = np.interp(start + phase, time, plot.vector(name))
        wave[-1] = wave[0]
        clocks[name] = wave
    point["clocks"] = clocks
    return point


def clock_source(name, node, time, wave):
    pairs = [f"{t:.6e} {v:.6e}" for t, v in zip(time, wave)]
    lines = [f"v{name} {node} 0 pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines.append("+ ) r=0")
    return lines


def pump_run(setup, temp, vin, clocks):
    """VOUT at the start of each of 301 clock periods of the pump alone, from ring_core's clocks."""
    folder = write_deck(setup, "model_pump", f"pump_{temp:g}C_{vin:.3f}V", vsupply=vin, temp=temp)
    lines = [f"* one period of clk and clkb from ring_core at {vin:g} V and {temp:g} C, repeated",
             f".param period={clocks['period']:.10g}"]
    lines += clock_source("clk", "clk", clocks["time"], clocks["clk"])
    lines += clock_source("clkb", "clkb", clocks["time"], clocks["clkb"])
    (folder / "clocks.spice").write_text("\n".join(lines) + "\n")
    plot = simulate(folder, "model_pump.raw")

    time = plot.vector("time")
    if np.any(np.diff(time) < 0):
        raise BenchError(f"{folder}: time runs backwards in model_pump.raw")
    starts = clocks["period"] * np.arange(WHOLE_PERIODS + 1)
    if time[-1] < starts[-1] * (1 - 1e-9):
        raise BenchError(f"{folder}: the pump run stops at {time[-1]:.6g} s, short of "
                         f"{WHOLE_PERIODS} periods ({starts[-1]:.6g} s)")
    vout = np.interp(starts, time, plot.vector("vout"))
    return np.arange(WHOLE_PERIODS + 1, dtype=float), vout, vin, clocks["period"]


def leak_run(setup, temp):
    plot = simulate(write_deck(setup, "model_leak", f"leak_{temp:g}C", vsupply=LEAK_INPUT, temp=temp),
                    "model_leak.raw")
    return plot.vector("vout"), plot.vector("ishunt")


def pg_run(setup, temp):
    plot = simulate(write_deck(setup, "model_pg", f"pg_{temp:g}C", temp=temp), "model_pg.raw")
    return plot.vector("vout"), plot.vector("pg"), plot.vector("ipg")


def store_capacitance(setup, temp):
    """The store and its wire, as the pump and model decks hold them."""
    plot = simulate(write_deck(setup, "model_store", f"store_{temp:g}C", temp=temp), "model_store.raw")
    time = plot.vector("time")
    capacitance = window_mean(time, plot.vector("istore"), 0.1 * time[-1], time[-1]) / STORE_RAMP
    if not 1e-12 < capacitance < 1e-10:
        raise BenchError(f"the store reads {capacitance:.4g} F at {temp:g} C, far from 10 pF")
    return capacitance


def whole_run(setup, vsupply):
    """The transistors' whole bench, tb/whole.sp, at the input the model is judged at."""
    folder = write_deck(setup, "whole", "whole")
    if abs(setup.vdd - vsupply) > 1e-9:
        raise BenchError(f"the whole bench runs at the corner's {setup.vdd:g} V, not at {vsupply:g} V")
    simulate(folder, "whole.raw")
    figures, notes = measure("whole", [folder / "whole.raw"])
    if "qin_pc" not in figures:
        raise BenchError(f"the transistors' whole run holds {figures['periods']} periods, "
                         f"fewer than {WHOLE_PERIODS}")
    plot = read_raw(folder / "whole.raw")
    time, _, _, crossings = ring_crossings(plot)
    figures["vout_periods"] = np.interp(crossings[:WHOLE_PERIODS + 1], time, plot.vector("vout"))
    return figures, notes


# fit

def fit_model(setup, log, pool):
    """Every model parameter at the setup's process, from its own block runs at 0 and 70 C."""
    # the ring runs at high input and 0 C take the longest at ss, so they go first
    jobs = {}
    for side, temp in FIT_TEMPS.items():
        for vin in sorted(RING_INPUTS + (DEAD_INPUT,), reverse=True):
            jobs["ring", side, vin] = pool.submit(ring_point, setup, temp, vin)
    for side, temp in FIT_TEMPS.items():
        jobs["pg", side] = pool.submit(pg_run, setup, temp)
        jobs["store", side] = pool.submit(store_capacitance, setup, temp)
        jobs["leak", side] = pool.submit(leak_run, setup, temp)

    # the pump runs on the clocks of the ring points at its two inputs
    for side, temp in FIT_TEMPS.items():
        for level, vin in PUMP_INPUTS.items():
            clocks = jobs["ring", side, vin].result()["clocks"]
            if clocks is None:
                raise BenchError(f"the ring does not run at {vin:g} V and {temp:g} C, so the pump has no clocks")
            jobs["pump", side, level] = pool.submit(pump_run, setup, temp, vin, clocks)

    params = {"t_cold": FIT_TEMPS["cold"] + 273.15, "t_hot": FIT_TEMPS["hot"] + 273.15,
              "v_low": PUMP_INPUTS["low"], "v_high": PUMP_INPUTS["high"], "stages": fit.STAGES,
              "n_switch": N_SWITCH, "n_body": N_BODY, "v_gap": V_GAP}
    points = []
    soft = []
    body = {}
    for side, temp in FIT_TEMPS.items():
        phi_t = fit.thermal_voltage(temp)
        ring = [jobs["ring", side, vin].result() for vin in RING_INPUTS + (DEAD_INPUT,)]
        points += ring
        for point in ring:
            log(f"ring at {temp:g} C, {point['vin']:.3f} V: {point['frequency']:.6g} Hz, {point['current_read']:.4g} A, "
                f"{point['current']:.4g} A without the pump's charging")
        vin = np.array([point["vin"] for point in ring])
        frequency = np.array([point["frequency"] for point in ring])
        current = np.array([point["current"] for point in ring])

        f_s, v_t, n_ring = fit.fit_frequency(vin, frequency, phi_t)
        v_start, v_soft = fit.fit_start(vin, frequency > 0)
        core = fit.fit_core_current(vin, frequency, current, phi_t, n_ring, N_BODY)
        body[side] = core.pop("i_body")
        g_shunt, i_shunt = fit.fit_shunt(*jobs["leak", side].result(), phi_t)
        shunt = fit.shunt_current(g_shunt, i_shunt, phi_t)
        pg = fit.fit_pg(*jobs["pg", side].result(), phi_t)
        store = jobs["store", side].result()
        params.update({f"f_s_{side}": f_s, f"v_t_{side}": v_t, f"n_ring_{side}": n_ring,
                       f"v_start_{side}": v_start, f"g_shunt_{side}": g_shunt, f"i_shunt_{side}": i_shunt})
        params.update({f"{key}_{side}": value for key, value in core.items()})
        params.update({f"{key}_{side}": value for key, value in pg.items() if key != "v_pg_soft"})
        params["v_pg_soft"] = pg["v_pg_soft"]
        soft.append(v_soft)

        gains = {}
        for level in PUMP_INPUTS:
            periods, vout, v_pump, period = jobs["pump", side, level].result()
            pump = fit.fit_charging(periods, vout, v_pump, store, period, shunt)
            log(f"pump at {temp:g} C, {v_pump:g} V, period {period * 1e6:.6g} us, store {store * 1e12:.4f} pF: "
                f"gain {pump['gain']:.4f}, rms {pump['rms'] * 1e3:.2f} mV, worst {pump['worst'] * 1e3:.2f} mV")
            gains[v_pump] = pump["gain"]
            params.update({f"cf_{level}_{side}": pump["cf_eff"], f"v_sat_{level}_{side}": pump["v_sat"]})
        gain_max, gain_loss = fit.fit_gain(gains, N_SWITCH * phi_t)
        params.update({f"gain_max_{side}": gain_max, f"gain_loss_{side}": gain_loss})
    params["v_soft"] = min(soft)
    params["i_body_flat"], params["i_body_junction"] = fit.split_body(
        body["cold"], body["hot"], params["t_cold"], params["t_hot"], N_BODY, V_GAP)
    return params, points


# the model's laws, as model/lake_ember.va writes them

def between(params, name, temp, power=False):
    cold, hot = params[f"{name}_cold"], params[f"{name}_hot"]
    kelvin = temp + 273.15
    if power and cold > 0 and hot > 0:
        span = np.log(params["t_hot"] / params["t_cold"])
        return cold * (kelvin / params["t_cold"]) ** (np.log(hot / cold) / span)
    share = (kelvin - params["t_cold"]) / (params["t_hot"] - params["t_cold"])
    return cold + share * (hot - cold)


def model_frequency(params, vin, temp):
    phi_t = fit.thermal_voltage(temp)
    f_s = between(params, "f_s", temp, power=True)
    v_t = between(params, "v_t", temp)
    n_ring = between(params, "n_ring", temp)
    v_start = between(params, "v_start", temp)
    running = 0.5 * (1 + np.tanh((vin - v_start) / params["v_soft"]))
    return fit.ring_law(vin, f_s, v_t, n_ring, phi_t) * running


def model_pump(params, vin, temp):
    """gain, cf and v_sat of the pump at one input and temperature, as the model has them."""
    share = (vin - params["v_low"]) / (params["v_high"] - params["v_low"])
    ends = {}
    for name in ("cf", "v_sat"):
        for side in ("cold", "hot"):
            low, high = params[f"{name}_low_{side}"], params[f"{name}_high_{side}"]
            ends[f"{name}_{side}"] = low + share * (high - low)
    values = {name: between({**params, **ends}, name, temp) for name in ("cf", "v_sat")}
    slope = params["n_switch"] * fit.thermal_voltage(temp)
    loss = between(params, "gain_loss", temp) * np.exp(-vin / slope)
    values["gain"] = max(between(params, "gain_max", temp) - loss, 0.0)
    return values


def run_model(setup, params, name, vsupply, store, phase_stop, vout_stop, time_cap, temp=None):
    frequency = model_frequency(params, vsupply, setup.temp if temp is None else temp)
    step_max = min(time_cap / 1000, STEP_PERIODS / frequency) if frequency > 0 else time_cap / 1000
    controls = {"store": store, "phase_stop": phase_stop, "vout_stop": vout_stop,
                "time_cap": time_cap, "step_max": step_max}
    folder = write_deck(setup, "model_whole", name, vsupply=vsupply, params={**params, **controls}, temp=temp)
    shutil.copyfile(setup.osdi, folder / "lake_ember.osdi")
    return simulate(folder, "model_whole.raw")


def model_periods(plot):
    """VOUT at each whole model period after the ramp, up to 300, and the input charge to the last."""
    time = plot.vector("time")
    phase = np.maximum.accumulate(plot.vector("phase"))
    vout = plot.vector("vout")
    first = np.interp(RAMP_END, time, phase)
    reached = int(np.floor(phase[-1] - first))
    counts = np.arange(min(reached, WHOLE_PERIODS) + 1)
    moments = np.interp(first + counts, phase, time)
    return np.interp(moments, time, vout), integrate(time, plot.vector("iin"), moments[-1])


def model_vout_300(plot):
    """VOUT and input charge 300 model periods after the ramp; 0 V where fewer periods follow."""
    vout, charge = model_periods(plot)
    if len(vout) < WHOLE_PERIODS + 1:
        return 0.0, charge
    return float(vout[-1]), charge


def write_fit(path, params):
    lines = ["* lake-ember model parameters fitted at this corner"]
    lines += [f".param {key}={value:.10g}" for key, value in params.items()]
    path.write_text("\n".join(lines) + "\n")


def write_table(path, header, rows):
    lines = [",".join(header)]
    lines += [",".join(f"{value:.8g}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_ring_tables(folder, params, points):
    write_table(folder / "ring_points.csv", ("temp_c", "vin", "frequency_hz", "current_a"),
                [(point["temp"], point["vin"], point["frequency"], point["current"]) for point in points])
    write_table(folder / "ring_law.csv", ("temp_c", "vin", "frequency_hz"),
                [(temp, vin, model_frequency(params, vin, temp)) for temp in LAW_TEMPS for vin in LAW_INPUTS])


# sign-off corner

def signoff_corner(alone=False):
    """The model fitted at the sign-off corner and run from SIGNOFF_VDD, against the transistors'
    whole run there, or alone, without that run."""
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
    setup = prepare(folder, Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), vdd, temp,
                    os.environ.get("SIGNOFF_PROCESS", ""))

    def log(text):
        print(f"model: {text}", file=sys.stderr)

    with ThreadPoolExecutor(1) as single, ThreadPoolExecutor(WORKERS) as pool:
        try:
            whole_job = None if alone else single.submit(whole_run, setup, vdd)
            params, points = fit_model(setup, log, pool)
            transistors, notes = (None, []) if alone else whole_job.result()
        except BaseException:
            # a failed fit or whole run ends the other runs, which would only delay the error
            for executor in (single, pool):
                executor.shutdown(wait=False, cancel_futures=True)
            stop_runs()
            raise
    write_fit(folder / "model_fit.spice", params)
    write_ring_tables(folder, params, points)
    for key, value in params.items():
        log(f"{key} = {value:.6g}")
    for note in notes:
        log(f"transistors: {note}")

    frequency = model_frequency(params, vdd, temp)
    if frequency <= 0:
        raise BenchError(f"the model's ring does not run at {vdd:g} V and {temp:g} C")
    phase_stop = WHOLE_PERIODS + PERIODS_PAST + frequency * RAMP_END
    plot = run_model(setup, params, "model", vdd, STORE, phase_stop, 10.0, TIME_CAP)
    vout_model, charge_model = model_periods(plot)
    vout_300_model = float(vout_model[-1]) if len(vout_model) > WHOLE_PERIODS else 0.0
    if vout_300_model == 0.0:
        log(f"the model's run holds {len(vout_model) - 1} periods, fewer than {WHOLE_PERIODS}")
    pump = model_pump(params, vdd, temp)
    period_model = 1e6 / frequency
    results = {
        "vout_300_model": vout_300_model,
        "period_us_model": period_model,
        "pump_vinf": vdd * (1 + params["stages"] * pump["gain"]),
        "pump_rout_gohm": params["stages"] / (2 * frequency * pump["cf"]) / 1e9,
        "qin_pc_model": charge_model * 1e12,
    }

    if not alone:
        vout_transistors = transistors["vout_periods"]
        count = min(len(vout_model), len(vout_transistors))
        write_table(folder / "vout_periods.csv", ("period", "vout_transistors", "vout_model"),
                    [(k, vout_transistors[k], vout_model[k]) for k in range(count)])
        period_transistors = transistors["period_us"]
        results.update({
            "vout_error_mv": abs(vout_300_model - transistors["vout_300"]) * 1e3,
            "vout_300_transistors": transistors["vout_300"],
            "period_error_pct": abs(period_model - period_transistors) / period_transistors * 100,
            "period_us_transistors": period_transistors,
            "qin_pc_transistors": transistors["qin_pc"],
            "qin_error_pct": abs(charge_model * 1e12 - transistors["qin_pc"]) / transistors["qin_pc"] * 100,
        })
    for name, value in results.items():
        if not np.isfinite(value):
            raise BenchError(f"{name} came out as {value}")
    print("\n".join(f"{name} = {format_number(value)}" for name, value in results.items()))


# datasheet sweep

def sweep(process, temp, vdd):
    folder = ROOT / "build" / "model" / f"sweep_{process}"
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(f"* {process}, {temp:g} C\n.lib {kit_library()} {process}\n.temp {temp:g}\n"
                      f".param vdd={vdd:g}\n")
    # The extracted core, as lake_ember's sign-off simulates it. The schematic's five equal stages
    # can sit at their equilibrium in the ring runs at 0.12 V, where the drawn core's wiring breaks
    # the tie.
    extracted = ROOT / "build" / "joined" / "ring_core.spice"
    if not extracted.is_file() or ".subckt ring_core " not in extracted.read_text():
        raise BenchError(f"{extracted} is missing or holds no ring_core; run make joined")
    netlist = folder / "cells.spice"
    leaf_netlist(netlist, extracted)
    setup = prepare(folder, header, netlist, vdd, temp, process)

    def log(text):
        print(text, file=sys.stderr)

    with ThreadPoolExecutor(WORKERS) as pool:
        params, points = fit_model(setup, log, pool)
    write_fit(folder / "model_fit.spice", params)
    write_ring_tables(folder, params, points)
    for key, value in params.items():
        print(f"{key} = {value:.6g}")

    print(f"\n{'VIN (V)':>8} {'T (C)':>6} {'VOUT at 300 (V)':>16} {'1 nF to 0.6 V (s)':>18}")
    for point_temp in SWEEP_TEMPS:
        for vin in SWEEP_INPUTS:
            frequency = model_frequency(params, vin, point_temp)
            phase_stop = WHOLE_PERIODS + PERIODS_PAST + frequency * RAMP_END
            tag = f"{vin:.3f}V_{point_temp:g}C"
            plot = run_model(setup, params, f"model_{tag}", vin, STORE, phase_stop, 10.0, TIME_CAP,
                             temp=point_temp)
            vout_300 = model_vout_300(plot)[0]

            plot = run_model(setup, params, f"charge_{tag}", vin, SWEEP_STORE, 1e12, SWEEP_LEVEL,
                             SWEEP_TIME_CAP, temp=point_temp)
            time, vout = plot.vector("time"), plot.vector("vout")
            reached = np.nonzero(vout >= SWEEP_LEVEL)[0]
            if reached.size:
                j = reached[0]
                moment = np.interp(SWEEP_LEVEL, vout[j - 1:j + 1], time[j - 1:j + 1])
                charge = f"{moment:.4g}"
            else:
                charge = f"> {SWEEP_TIME_CAP:g}"
            print(f"{vin:8.3f} {point_temp:6g} {vout_300:16.4f} {charge:>18}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lake_ember.model_bench", epilog=USAGE_NOTE)
    parser.add_argument("--sweep", action="store_true", help="model sweeps for the datasheet")
    parser.add_argument("--corner", default="tt", help="kit corner of the sweep")
    parser.add_argument("--alone", action="store_true",
                        help="at a sign-off corner, the model alone, without the transistors' whole run")
    arguments = parser.parse_args(argv)
    try:
        if arguments.sweep:
            sweep(arguments.corner, 27.0, 0.2)
        else:
            signoff_corner(alone=arguments.alone)
    except (BenchError, FitError, MeasureError, RawFileError, RunError) as error:
        print(f"model bench: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
