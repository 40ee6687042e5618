"""Runs bench decks in ngspice at any kit corner, for `make sim`, `make vmin` and `make crossings`, outside sign-off."""

import argparse
import os
import shutil
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from lake_ember.measure import MeasureError, measure
from lake_ember.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = ("nom", "low", "high")
NETLISTS = ("schematic", "extracted")
SCHEMATIC_CORE = ROOT / "ip" / "ring_core.spice"
JOINED_CORE = ROOT / "build" / "joined" / "ring_core.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# ngspice goes on after these and exits 0, with the analysis cut short
ABORTED = ("timestep too small", "simulation(s) aborted")

# bisection of the start-up input
VMIN_LOW = 0.03
VMIN_HIGH = 0.30
VMIN_STEPS = 8

# crossings of the specification's ranges
CROSSINGS_JOBS = 3
CROSSINGS_TABLE = ROOT / "build" / "crossings.md"
VOUT_CEILING = 1.5
SHOWN = {
    "ring": ("period_us", "swing_ratio", "sustain_ratio", "osc_end_ratio"),
    "pg": ("vth_rise", "vth_fall", "hyst_mv", "low_peak_v", "rate_delta_mv", "ipg_max_pa", "load_drop_mv"),
    "whole": ("period_us", "swing_ratio_300", "vout_300", "vout_peak", "qin_pc", "pg_rise_edges", "pg_fall_edges"),
}


class RunError(Exception):
    pass


def raw_files(bench):
    return ["pg_slow.raw", "pg_fast.raw"] if bench == "pg" else [f"{bench}.raw"]


def run_folder(bench, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
    passives = "" if res == cap == "nom" else f"_res_{res}_cap_{cap}"
    core = "" if netlist == "schematic" else f"_{netlist}"
    return ROOT / "build" / "run" / f"{bench}{'_bare' if bare else ''}_{process}_{temp}C_{vin}V{passives}{core}"


def core_netlist(netlist):
    """The file that defines ring_core in a run: the schematic, or the drawn core as lake_ember's sign-off simulates it."""
    if netlist not in NETLISTS:
        raise RunError(f"unknown netlist '{netlist}' ({', '.join(NETLISTS)})")
    if netlist == "schematic":
        return SCHEMATIC_CORE
    if not JOINED_CORE.is_file() or ".subckt ring_core " not in JOINED_CORE.read_text():
        raise RunError(f"{JOINED_CORE} is missing or holds no ring_core; make joined writes it")
    return JOINED_CORE


def describe_netlist(netlist):
    core = core_netlist(netlist)
    where = core.relative_to(ROOT) if core.is_relative_to(ROOT) else core
    return f"ring_core {netlist} ({where}), pump and pg schematic"


def expanded(path, core):
    """path with every include written out in its place, and core for ip/ring_core.spice."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".include":
            lines.append(line)
            continue
        child = (path.parent / words[1]).resolve()
        if child == SCHEMATIC_CORE:
            child = core
        lines.append(f"* from {child}")
        lines.extend(expanded(child, core))
    return lines


def included_file(reference, deck):
    """The project file that '.include $ROOT/...' names in deck."""
    path = ROOT / reference.removeprefix("$ROOT/")
    if not path.is_file():
        raise RunError(f"{deck} includes {reference}, and {path} is missing")
    return path


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RunError(f"kit library not found: {library}")
    return library


def kit_header(process, res="nom", cap="nom"):
    """Model lines for a process with its own resistor and capacitor corners.

    The kit's sections tie both passives to nominal, except ll, hh, hl and lh at tt,
    so other pairings are assembled here from the same files in the same order.
    """
    if process not in PROCESSES:
        raise RunError(f"unknown process corner '{process}' ({', '.join(PROCESSES)})")
    for name, level in (("res", res), ("cap", cap)):
        if level not in PASSIVES:
            raise RunError(f"unknown {name} corner '{level}' ({', '.join(PASSIVES)})")
    library = kit_library()
    if res == cap == "nom":
        return [f".lib {library} {process}"]

    rescap = {"nom": "typical", "low": "low", "high": "high"}
    parts = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{cap}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap[res]}__cap_{rescap[cap]}.spice",
        f"rescap/res_{rescap[res]}__cap_{rescap[cap]}__lin.spice",
    ]
    header = [
        ".param MC_MM_SWITCH=0",
        ".param MC_PR_SWITCH=0",
        ".param corner_factor=1",
        ".param process_mc_factor=1",
        ".param mismatch_factor=1",
    ]
    for part in parts:
        path = library.parent / part
        if not path.is_file():
            raise RunError(f"kit file not found for {process} with res {res} and cap {cap}: {path}")
        header.append(f".include {path}")
    return header


def bare_ring(deck):
    """The ring bench with the ring alone in place of lake_ember and its store."""
    swapped = [line for line in deck if not line.startswith("cstore ")]
    swapped = ["xdut osc vin 0 ring" if line.startswith("xdut ") else line for line in swapped]
    if swapped == deck:
        raise RunError("the ring bench has no xdut line to swap")
    return swapped


def write_deck(bench, folder, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
    if bare and netlist != "schematic":
        raise RunError("the bare ring is schematic only, because the extracted netlist holds ring_core as one cell")
    core = core_netlist(netlist)
    deck = (ROOT / "tb" / f"{bench}.sp").read_text().splitlines()
    if bare:
        deck = bare_ring(deck)
    header = kit_header(process, res, cap) + [
        f".temp {temp}",
        f".param vdd={vin}",
    ]
    folder.mkdir(parents=True, exist_ok=True)

    # cell files written out into the run folder, with the chosen ring_core, and the sizing loop
    uses_core = False
    for index, line in enumerate(deck):
        words = line.split()
        if len(words) != 2 or words[0].lower() != ".include" or not words[1].startswith("$ROOT/"):
            continue
        source = included_file(words[1], f"tb/{bench}.sp")
        copy = folder / source.name
        if words[1].startswith("$ROOT/ip/"):
            cells = expanded(source, core)
            uses_core = uses_core or f"* from {core}" in cells
            copy.write_text("\n".join(cells) + "\n")
        else:
            shutil.copyfile(source, copy)
        deck[index] = f".include {copy}"
    deck = [line.replace("$ROOT", str(ROOT)) for line in deck]
    note = describe_netlist(netlist) if uses_core else "no ring_core in this bench"

    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text("\n".join(deck[:1] + [f"* {note}"] + header + deck[1:]) + "\n")


# ngspice runs under way, so that a bench that has already failed can end the others
_RUNS = set()
_RUNS_LOCK = threading.Lock()
_STOPPED = threading.Event()


def run_ngspice(folder):
    """Run run.sp in folder. A non-zero exit and any error line in the log both fail the run."""
    with _RUNS_LOCK:
        if _STOPPED.is_set():
            raise RunError(f"not run in {folder}: the bench has already failed")
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=subprocess.PIPE,
                                   stderr=subprocess.PIPE, text=True)
        _RUNS.add(process)
    try:
        stdout, stderr = process.communicate()
    finally:
        with _RUNS_LOCK:
            _RUNS.discard(process)
    log = stdout + stderr
    (folder / "run.log").write_text(log)
    if _STOPPED.is_set():
        raise RunError(f"ended in {folder}: the bench has already failed")
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")
              or any(mark in line.lower() for mark in ABORTED)]
    if process.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {process.returncode}"
        raise RunError(f"ngspice failed in {folder}: {first}")


def stop_runs():
    """End every ngspice run under way and refuse new ones."""
    with _RUNS_LOCK:
        _STOPPED.set()
        for process in _RUNS:
            process.kill()


def simulate(bench, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
    """Run one bench and return its figures; raises RunError when ngspice or the measurement fails."""
    if process not in PROCESSES:
        raise RunError(f"unknown process corner '{process}' ({', '.join(PROCESSES)})")
    folder = run_folder(bench, process, temp, vin, bare, res, cap, netlist)
    write_deck(bench, folder, process, temp, vin, bare, res, cap, netlist)
    run_ngspice(folder)
    try:
        paths = [folder / name for name in raw_files(bench)]
        figures, notes = measure(bench, paths)
        if bench == "whole":
            figures["vout_peak"] = float(read_raw(paths[0]).vector("vout").max())
    except (RawFileError, MeasureError) as error:
        raise RunError(f"{error} (run in {folder})") from error
    for note in notes:
        print(f"note: {folder.name}: {note}", file=sys.stderr)
    return figures


def started(figures):
    return figures["swing_ratio"] >= 0.8 and figures["sustain_ratio"] >= 0.98


def vmin(process, temp, bare, netlist="schematic"):
    """Bisect the lowest VIN at which the ring starts, in a fixed number of steps."""
    low, high = VMIN_LOW, VMIN_HIGH
    if not started(simulate("ring", process, temp, high, bare, netlist=netlist)):
        raise RunError(f"the ring does not start even at {high} V")
    for _ in range(VMIN_STEPS):
        middle = round((low + high) / 2, 5)
        figures = simulate("ring", process, temp, middle, bare, netlist=netlist)
        print(f"vin = {middle:.4f} V: swing_ratio {figures['swing_ratio']:.3f}, "
              f"sustain_ratio {figures['sustain_ratio']:.3f}")
        if started(figures):
            high = middle
        else:
            low = middle
    return high


@dataclass(frozen=True)
class Crossing:
    bench: str
    process: str
    temp: str
    vin: float
    res: str = "nom"
    cap: str = "nom"
    netlist: str = "schematic"


def crossings(netlist="schematic"):
    """Each block's shortest bench where the specification's ranges cross.

    ss and ff keep the passives of their sign-off corners (high and low) when only the
    temperature is crossed, and swap them in the two cases that set passives against
    transistors. The pg bench takes no input voltage, so its vin is nominal.
    """
    points = [
        ("ss", "70", "high"),
        ("ff", "0", "low"),
        ("sf", "0", "nom"),
        ("sf", "70", "nom"),
        ("fs", "0", "nom"),
        ("fs", "70", "nom"),
        ("ss", "0", "low"),
        ("ff", "70", "high"),
    ]
    runs = []
    for process, temp, passives in points:
        runs.append(Crossing("ring", process, temp, 0.12, passives, passives, netlist))
        runs.append(Crossing("pg", process, temp, 0.2, passives, passives, netlist))

    # the pump and the store move with the passives, and 0.30 V fast and cold is the output's highest
    runs.append(Crossing("whole", "ss", "0", 0.2, "low", "low", netlist))
    runs.append(Crossing("whole", "ff", "70", 0.2, "high", "high", netlist))
    runs.append(Crossing("whole", "ff", "0", 0.3, "low", "low", netlist))
    return runs


def run_crossing(crossing):
    """(figures, problem) of one crossing; problem is None when the run is good."""
    try:
        figures = simulate(crossing.bench, crossing.process, crossing.temp, crossing.vin,
                           res=crossing.res, cap=crossing.cap, netlist=crossing.netlist)
    except (RunError, OSError) as error:
        return None, f"run failed: {error}"
    if crossing.bench == "whole" and not figures["vout_peak"] < VOUT_CEILING:
        return figures, f"VOUT reaches {figures['vout_peak']:.3f} V, not under {VOUT_CEILING} V"
    return figures, None


def run_crossings(runs, jobs):
    def one(crossing):
        # any fault of one run is reported in its row, so the others still print
        try:
            result = run_crossing(crossing)
        except Exception as error:
            result = None, f"run failed: {type(error).__name__}: {error}"
        state = "done" if result[1] is None else "FAILED"
        print(f"crossing {state}: {crossing.bench} {crossing.process} {crossing.temp} C "
              f"res {crossing.res} cap {crossing.cap}", file=sys.stderr)
        return result

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, runs))


def crossing_table(runs, results):
    lines = ["| bench | process | temperature | VIN | res/cap | figures |", "|---|---|---|---|---|---|"]
    for crossing, (figures, problem) in zip(runs, results):
        shown = []
        if figures is not None:
            shown = [f"{name} {figures[name]:.4g}" for name in SHOWN[crossing.bench] if name in figures]
        if problem is not None:
            shown.append(problem)
        vin = "" if crossing.bench == "pg" else f"{crossing.vin:g} V"
        lines.append(f"| {crossing.bench} | {crossing.process} | {crossing.temp} C | {vin} | "
                     f"{crossing.res}/{crossing.cap} | {', '.join(shown)} |")
    return "\n".join(lines) + "\n"


def crossings_job(jobs, netlist="schematic"):
    """Run every crossing, print and write the table; True when every run is good."""
    if jobs < 1:
        raise RunError(f"-j must be at least 1, not {jobs}")
    described = describe_netlist(netlist)
    print(f"crossings on {described}", file=sys.stderr)
    runs = crossings(netlist)
    results = run_crossings(runs, jobs)
    table = crossing_table(runs, results)
    print(table, end="")
    path = CROSSINGS_TABLE if netlist == "schematic" else CROSSINGS_TABLE.with_stem(f"{CROSSINGS_TABLE.stem}_{netlist}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"# Crossings\n\nSimulated on {described}.\n\n" + table)
    failed = sum(problem is not None for _, problem in results)
    if failed:
        print(f"run: {failed} of {len(runs)} crossings failed", file=sys.stderr)
    return failed == 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lake_ember.run")
    parser.add_argument("job", choices=("sim", "vmin", "crossings"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vin", type=float, default=0.2)
    parser.add_argument("--bare", action="store_true", help="vmin of the ring alone, without buffer and pump")
    parser.add_argument("-j", "--jobs", type=int, default=CROSSINGS_JOBS, help="crossings run at once, one thread each")
    parser.add_argument("--netlist", default="schematic", help="ring_core as schematic or extracted (build/joined)")
    arguments = parser.parse_args(argv)
    temp = f"{arguments.temp:g}"
    try:
        if arguments.job == "sim":
            figures = simulate("whole", arguments.corner, temp, arguments.vin, netlist=arguments.netlist)
            print(f"{arguments.corner}, {temp} C, VIN {arguments.vin} V")
            print(f"netlist       {describe_netlist(arguments.netlist)}")
            print(f"ring period   {figures['period_us']:.4g} us")
            print(f"ring swing    {figures['swing_ratio_300']:.3f} of VIN")
            print(f"VOUT at 300   {figures['vout_300']:.4f} V")
            if "qin_pc" in figures:
                print(f"input charge  {figures['qin_pc']:.1f} pC (ring_core {figures['q_ring_pc']:.1f}, "
                      f"pump {figures['q_pump_pc']:.1f})")
            else:
                print("input charge  not measured, fewer than 300 periods")
            print(f"PG edges      {figures['pg_rise_edges']} rising, {figures['pg_fall_edges']} falling")
        elif arguments.job == "crossings":
            if not crossings_job(arguments.jobs, arguments.netlist):
                return 1
        else:
            level = vmin(arguments.corner, temp, arguments.bare, arguments.netlist)
            where = "bare ring" if arguments.bare else f"ring in lake_ember, {describe_netlist(arguments.netlist)}"
            print(f"vmin = {level:.4f} V ({arguments.corner}, {temp} C, {where}, "
                  f"{VMIN_STEPS} bisection steps from {VMIN_LOW} to {VMIN_HIGH} V)")
    except RunError as error:
        print(f"run: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
