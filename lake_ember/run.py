"""Runs a bench deck in ngspice at any kit corner, for `make sim` and `make vmin`, outside sign-off."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

from lake_ember.measure import MeasureError, measure
from lake_ember.rawfile import RawFileError

ROOT = Path(__file__).resolve().parents[1]
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# bisection of the start-up input
VMIN_LOW = 0.03
VMIN_HIGH = 0.30
VMIN_STEPS = 8


class RunError(Exception):
    pass


def raw_files(bench):
    return ["pg_slow.raw", "pg_fast.raw"] if bench == "pg" else [f"{bench}.raw"]


def run_folder(bench, process, temp, vin, bare=False):
    return ROOT / "build" / "run" / f"{bench}{'_bare' if bare else ''}_{process}_{temp}C_{vin}V"


def kit_library():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RunError("PDK_ROOT is not set")
    library = Path(pdk_root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise RunError(f"kit library not found: {library}")
    return library


def bare_ring(deck):
    """The ring bench with the ring alone in place of lake_ember and its store."""
    swapped = [line for line in deck if not line.startswith("xstore ")]
    swapped = ["xdut osc vin 0 ring" if line.startswith("xdut ") else line for line in swapped]
    if swapped == deck:
        raise RunError("the ring bench has no xdut line to swap")
    return swapped


def write_deck(bench, folder, process, temp, vin, bare=False):
    deck = (ROOT / "tb" / f"{bench}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    if bare:
        deck = bare_ring(deck)
    header = [
        f".lib {kit_library()} {process}",
        f".temp {temp}",
        f".param vdd={vin}",
    ]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "run.sp").write_text("\n".join(deck[:1] + header + deck[1:]) + "\n")


def run_ngspice(folder):
    """Run run.sp in folder. A non-zero exit and any error line in the log both fail the run."""
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        first = errors[0] if errors else f"exit code {result.returncode}"
        raise RunError(f"ngspice failed in {folder}: {first}")


def simulate(bench, process, temp, vin, bare=False):
    """Run one bench and return its figures; raises RunError when ngspice or the measurement fails."""
    if process not in PROCESSES:
        raise RunError(f"unknown process corner '{process}' ({', '.join(PROCESSES)})")
    folder = run_folder(bench, process, temp, vin, bare)
    write_deck(bench, folder, process, temp, vin, bare)
    run_ngspice(folder)
    try:
        figures, notes = measure(bench, [folder / name for name in raw_files(bench)])
    except (RawFileError, MeasureError) as error:
        raise RunError(f"{error} (run in {folder})") from error
    for note in notes:
        print(f"note: {note}", file=sys.stderr)
    return figures


def started(figures):
    return figures["swing_ratio"] >= 0.8 and figures["sustain_ratio"] >= 0.98


def vmin(process, temp, bare):
    """Bisect the lowest VIN at which the ring starts, in a fixed number of steps."""
    low, high = VMIN_LOW, VMIN_HIGH
    if not started(simulate("ring", process, temp, high, bare)):
        raise RunError(f"the ring does not start even at {high} V")
    for _ in range(VMIN_STEPS):
        middle = round((low + high) / 2, 5)
        figures = simulate("ring", process, temp, middle, bare)
        print(f"vin = {middle:.4f} V: swing_ratio {figures['swing_ratio']:.3f}, "
              f"sustain_ratio {figures['sustain_ratio']:.3f}")
        if started(figures):
            high = middle
        else:
            low = middle
    return high


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lake_ember.run")
    parser.add_argument("job", choices=("sim", "vmin"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    parser.add_argument("--vin", type=float, default=0.2)
    parser.add_argument("--bare", action="store_true", help="vmin of the ring alone, without buffer and pump")
    arguments = parser.parse_args(argv)
    temp = f"{arguments.temp:g}"
    try:
        if arguments.job == "sim":
            figures = simulate("whole", arguments.corner, temp, arguments.vin)
            print(f"{arguments.corner}, {temp} C, VIN {arguments.vin} V")
            print(f"ring period   {figures['period_us']:.4g} us")
            print(f"ring swing    {figures['swing_ratio_300']:.3f} of VIN")
            print(f"VOUT at 300   {figures['vout_300']:.4f} V")
            print(f"input charge  {figures['qin_pc']:.1f} pC (ring_core {figures['q_ring_pc']:.1f}, "
                  f"pump {figures['q_pump_pc']:.1f})")
            print(f"PG edges      {figures['pg_rise_edges']} rising, {figures['pg_fall_edges']} falling")
        else:
            level = vmin(arguments.corner, temp, arguments.bare)
            print(f"vmin = {level:.4f} V ({arguments.corner}, {temp} C, "
                  f"{'bare ring' if arguments.bare else 'ring in lake_ember'}, "
                  f"{VMIN_STEPS} bisection steps from {VMIN_LOW} to {VMIN_HIGH} V)")
    except RunError as error:
        print(f"run: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
