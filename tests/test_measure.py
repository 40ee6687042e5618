import importlib.util
import os
import re
import shutil
import tempfile
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lake_ember.measure import MeasureError, measure, sample_mean, window_mean
from lake_ember.rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parents[1]


# the cases are written afresh by their generator for each test run
def _generate_cases():
    spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests" / "cases" / "make_cases.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    folder = Path(tempfile.mkdtemp(prefix="lake_ember_cases_"))
    generator.main(folder)
    return folder


CASES = _generate_cases()
FIGURE_LINE = re.compile(r"^[a-z][a-z0-9_]* = -?\d+(\.\d+)?(e[-+]\d+)?$")


def figures(bench, *names):
    return measure(bench, [CASES / name for name in names])[0]


def run_cli(*arguments, env=None):
    return subprocess.run(
        [sys.executable, "-m", "lake_ember.measure", *map(str, arguments)],
        cwd=ROOT,
        env=env,
        capture_output=True,
        text=True,
        timeout=60,
    )


def parse_stdout(stdout):
    lines = stdout.splitlines()
    assert lines
    for line in lines:
        assert FIGURE_LINE.match(line), line
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


# ring bench

def test_sine_ring():
    ring = figures("ring", "ring_sine.raw")
    assert ring["periods"] == 60
    assert ring["period_us"] == pytest.approx(10, rel=0.005)
    assert ring["swing_ratio"] == pytest.approx(1.0, rel=0.005)
    assert ring["sustain_ratio"] == pytest.approx(1.0, rel=0.005)


def test_ring_windows_are_periods_31_to_50():
    # swing is 0.8 VIN in periods 31-40, 0.9 VIN in 41-50 and full elsewhere
    ring = figures("ring", "ring_steps.raw")
    assert ring["periods"] == 55
    assert ring["period_us"] == pytest.approx(7, rel=0.005)
    assert ring["swing_ratio"] == pytest.approx(0.9, rel=0.005)
    assert ring["sustain_ratio"] == pytest.approx(0.9 / 0.8, rel=0.005)


def test_decaying_ring_reads_as_not_started():
    ring = figures("ring", "ring_decay.raw")
    assert ring["sustain_ratio"] < 0.98
    assert ring["sustain_ratio"] == pytest.approx(0.95**10, rel=0.01)


def test_ring_cut_at_49p5_periods_reads_zero():
    ring = figures("ring", "ring_cut_49p5.raw")
    assert ring["periods"] == 49
    assert ring["swing_ratio"] == 0
    assert ring["sustain_ratio"] == 0


def test_ring_end_level_is_the_last_sample():
    plot = read_raw(CASES / "ring_cut_49p5.raw")
    osc = plot.vector("osc")
    vin = plot.vector("vref")[-1]
    ring = figures("ring", "ring_cut_49p5.raw")
    assert ring["osc_end_ratio"] == pytest.approx(osc[-1] / vin, rel=1e-9)
    assert ring["osc_end_ratio"] != pytest.approx(osc[0] / vin, abs=1e-3)


def test_ring_cut_at_50p5_periods_is_measured():
    ring = figures("ring", "ring_cut_50p5.raw")
    assert ring["periods"] == 50
    assert ring["swing_ratio"] == pytest.approx(1.0, rel=0.005)


def test_first_plot_is_read():
    ring = figures("ring", "ring_two_plots.raw")
    assert ring["periods"] == 55
    assert ring["swing_ratio"] == pytest.approx(1.0, rel=0.005)


def test_vector_names_are_normalised():
    plot = read_raw(CASES / "ring_steps.raw")
    assert plot.names == ["time", "osc", "vref"]
    assert plot.vector("V(osc)") is not None
    assert read_raw(CASES / "whole_300.raw").vector("igen")[0] == pytest.approx(200e-9)


def test_ring_core_is_measured_as_ring_from_its_own_file(tmp_path):
    # the same figures as ring, read from ring_core.raw and never from ring.raw
    for name in ("ring_steps.raw", "ring_cut_49p5.raw"):
        assert figures("ring_core", name) == figures("ring", name)

    shutil.copy(CASES / "ring_steps.raw", tmp_path / "ring_core.raw")
    shutil.copy(CASES / "ring_sine.raw", tmp_path / "ring.raw")
    result = run_cli("ring_core", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode == 0, result.stderr
    ring_core = parse_stdout(result.stdout)
    assert ring_core["periods"] == 55
    assert ring_core["swing_ratio"] == pytest.approx(0.9, rel=0.005)

    (tmp_path / "ring_core.raw").unlink()
    missing = run_cli("ring_core", env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert missing.returncode != 0
    assert missing.stdout == ""


# whole bench

def test_whole_after_300_periods():
    whole = figures("whole", "whole_300.raw")
    assert whole["periods"] == 309

    # c_300 is 650.5 us, where VOUT is 1 V/ms * t
    assert whole["vout_300"] == pytest.approx(0.6505, rel=1e-4)
    assert whole["qin_pc"] == pytest.approx(200e-9 * 650.5e-6 * 1e12, rel=1e-4)
    assert whole["q_ring_pc"] == pytest.approx(80e-9 * 650.5e-6 * 1e12, rel=1e-4)
    assert whole["q_pump_pc"] == pytest.approx(120e-9 * 650.5e-6 * 1e12, rel=1e-4)
    assert whole["period_us"] == pytest.approx(2, rel=1e-4)
    assert whole["swing_ratio_300"] == pytest.approx(0.9, rel=1e-4)
    assert (whole["pg_rise_edges"], whole["pg_fall_edges"]) == (1, 0)


def test_whole_short_run_is_a_measured_miss():
    result = run_cli("whole", CASES / "whole_short.raw")
    assert result.returncode == 0, result.stderr
    whole = parse_stdout(result.stdout)
    assert whole["periods"] == 149
    assert whole["vout_300"] == 0
    assert "vout_300" in result.stderr

    # no partial charge, so the charge row fails for want of its figure
    for name in ("qin_pc", "q_ring_pc", "q_pump_pc"):
        assert name not in whole
        assert name in result.stderr

    # PG starts high, which is no edge, then falls once
    assert (whole["pg_rise_edges"], whole["pg_fall_edges"]) == (0, 1)


def test_whole_charge_needs_300_periods():
    short = run_cli("whole", CASES / "whole_cut_299.raw")
    assert short.returncode == 0, short.stderr
    whole = parse_stdout(short.stdout)
    assert whole["periods"] == 299
    assert "qin_pc" not in whole
    assert "only part" in short.stderr

    # c_300 of this run is its last crossing, at 650.5 us
    full = figures("whole", "whole_cut_300.raw")
    assert full["periods"] == 300
    assert full["qin_pc"] == pytest.approx(200e-9 * 650.5e-6 * 1e12, rel=1e-4)
    assert full["vout_300"] == pytest.approx(0.6505, rel=1e-4)


def test_pg_chatter_counts_with_hysteresis():
    whole = figures("whole", "whole_chatter.raw")
    assert (whole["pg_rise_edges"], whole["pg_fall_edges"]) == (3, 2)


# VOUT where PG rises in the whole run

def test_vout_at_pg_rise():
    # PG steps from 0 to VOUT at 500 us, so PG crosses VOUT/2 halfway between the samples at 499.5 and 500 us
    assert figures("whole", "whole_300.raw")["vout_pg_rise"] == pytest.approx(0.49975, abs=1e-5)


def test_pg_rise_ignores_vout_below_0p1():
    # PG toggles below 0.1 V and first rises through VOUT/2 near 150 us
    assert figures("whole", "whole_chatter.raw")["vout_pg_rise"] == pytest.approx(0.15, abs=1e-4)


@pytest.mark.parametrize("name", ["whole_pg_never.raw", "whole_short.raw"])
def test_pg_that_never_rises_reads_zero(name):
    # whole_short.raw has PG high from the start, which is no rise
    result = run_cli("whole", CASES / name)
    assert result.returncode == 0, result.stderr
    assert parse_stdout(result.stdout)["vout_pg_rise"] == 0
    assert "PG never rises" in result.stderr


@pytest.mark.parametrize("name, first", [("whole_pg_twice.raw", 0.44975), ("whole_pg_sag.raw", 0.54975)])
def test_first_pg_rise_is_taken_in_either_order(name, first):
    # twice: rises at 0.45 V, falls, rises at 0.55 V; sag: rises at 0.55 V, falls as VOUT sags, rises at 0.5 V
    whole = figures("whole", name)
    assert whole["vout_pg_rise"] == pytest.approx(first, abs=1e-5)
    assert whole["pg_rise_edges"] == 2


# pg bench

def test_pg_hysteresis_is_signed():
    pg = figures("pg", "pg_slow_a.raw", "pg_fast_a.raw")
    assert pg["vth_rise"] == pytest.approx(0.52, abs=1e-4)
    assert pg["vth_fall"] == pytest.approx(0.49, abs=1e-4)
    assert pg["hyst_mv"] == pytest.approx(30, abs=0.1)

    swapped = figures("pg", "pg_slow_swapped.raw", "pg_fast_a.raw")
    assert swapped["vth_rise"] == pytest.approx(0.49, abs=1e-4)
    assert swapped["vth_fall"] == pytest.approx(0.52, abs=1e-4)
    assert swapped["hyst_mv"] == pytest.approx(-30, abs=0.1)


def test_rate_delta_takes_the_worse_threshold():
    # fast_a moves the rising threshold by 15 mV and the falling one by 5 mV
    rising_worse = figures("pg", "pg_slow_a.raw", "pg_fast_a.raw")
    assert rising_worse["vth_rise_fast"] == pytest.approx(0.535, abs=1e-4)
    assert rising_worse["vth_fall_fast"] == pytest.approx(0.495, abs=1e-4)
    assert rising_worse["rate_delta_mv"] == pytest.approx(15, abs=0.1)

    # fast_b moves them by 5 mV and 20 mV
    falling_worse = figures("pg", "pg_slow_a.raw", "pg_fast_b.raw")
    assert falling_worse["vth_rise_fast"] == pytest.approx(0.525, abs=1e-4)
    assert falling_worse["vth_fall_fast"] == pytest.approx(0.47, abs=1e-4)
    assert falling_worse["rate_delta_mv"] == pytest.approx(20, abs=0.1)


def test_pg_low_peak():
    assert figures("pg", "pg_slow_a.raw", "pg_fast_a.raw")["low_peak_v"] == 0

    # a 0.08 V bump counts, a 0.2 V one 5 mV below the trip does not
    bumps = figures("pg", "pg_slow_bumps.raw", "pg_fast_a.raw")
    assert bumps["low_peak_v"] == pytest.approx(0.08, abs=1e-6)


def test_pg_supply_current():
    pg = figures("pg", "pg_slow_a.raw", "pg_fast_a.raw")
    assert pg["ipg_pa_0p50"] == pytest.approx(40, rel=0.001)
    assert pg["ipg_pa_0p60"] == pytest.approx(74, rel=0.001)
    assert pg["ipg_pa_0p75"] == pytest.approx(80, rel=0.001)
    assert pg["ipg_max_pa"] == pytest.approx(120, rel=0.001)
    assert pg["ipg_step_pa"] == pytest.approx(30.8, rel=0.001)


def test_pg_drop_across_rout():
    pg = figures("pg", "pg_slow_a.raw", "pg_fast_a.raw")
    assert pg["load_drop_mv"] == pytest.approx(90, rel=0.001)
    assert pg["step_drop_mv"] == pytest.approx(30.8, rel=0.001)


@pytest.mark.parametrize("slow, fast", [("pg_never.raw", "pg_fast_a.raw"), ("pg_no_fall.raw", "pg_fast_a.raw"), ("pg_slow_a.raw", "pg_never.raw")])
def test_pg_without_a_trip_fails(slow, fast):
    result = run_cli("pg", CASES / slow, CASES / fast)
    assert result.returncode != 0
    assert result.stdout == ""
    assert "never crosses" in result.stderr


# release bench

def test_release_figures():
    release = figures("release", "release_ok.raw")

    # a 30 mV bump at 8 ms, before PG leaves its low band at 16 ms
    assert release["vmain_before_pg_mv"] == pytest.approx(30, abs=0.01)
    assert release["closings"] == 1

    # VMAIN 8 mV above VOUT at 20 ms; the sharing before 17.1 ms and the 30 mV step 20 us before
    # the converter starts are not judged
    assert release["closed_delta_mv"] == pytest.approx(8, abs=0.01)

    # means from 17.1 to 25.95 ms: 1 mV across, but -8 and +5 mV for 0.2 ms at 20 and 22 ms, so
    # 0.888 mV, over VMAIN's 0.499 V on 5 Gohm
    assert release["switch_mohm"] == pytest.approx(8.89, rel=2e-3)

    # the last closed sample, 1 us before the opening at 1.35 V
    assert release["released"] == 1
    assert release["release_v"] == pytest.approx(1.349, abs=1e-4)
    assert release["vout_max_v"] == pytest.approx(1.35, abs=1e-6)
    assert release["reverse_na"] == pytest.approx(0.003, rel=1e-6)

    # 1 pA over the first half of the window and 3 pA over the second, times 1 Gohm
    assert release["leak_pa"] == pytest.approx(2, rel=1e-3)
    assert release["leak_drop_mv"] == pytest.approx(2, rel=1e-3)


def test_closed_delta_takes_either_sign():
    # VMAIN 8 mV below VOUT and 5 mV above, against 8 mV above and 5 mV below
    assert figures("release", "release_swapped.raw")["closed_delta_mv"] == pytest.approx(8, abs=0.01)


def test_release_that_never_comes_reads_zero():
    result = run_cli("release", CASES / "release_stuck.raw")
    assert result.returncode == 0, result.stderr
    release = parse_stdout(result.stdout)
    assert release["released"] == 0
    assert release["release_v"] == 0
    assert release["vout_max_v"] == pytest.approx(1.8, abs=1e-6)
    assert "still closed" in result.stderr


def test_release_without_converter():
    result = run_cli("release", CASES / "release_no_converter.raw")
    assert result.returncode == 0, result.stderr
    release = parse_stdout(result.stdout)
    assert (release["released"], release["release_v"]) == (0, 0)
    assert "reverse_na" not in release
    assert "never starts" in result.stderr

    # with no converter the step at 25.98 ms counts
    assert release["closed_delta_mv"] == pytest.approx(30, abs=0.01)


def test_second_closing_counts():
    release = figures("release", "release_twice.raw")
    assert release["closings"] == 2

    # the 8 mV at 20 ms falls inside the sharing time after the second closing at 19.9 ms
    assert release["closed_delta_mv"] == pytest.approx(5, abs=0.01)


def test_leak_needs_pg_low_through_its_window():
    result = run_cli("release", CASES / "release_pg_in_window.raw")
    assert result.returncode == 0, result.stderr
    release = parse_stdout(result.stdout)
    assert "leak_drop_mv" not in release
    assert "leak window" in result.stderr


def test_handover_is_the_release_without_the_leak():
    release = figures("release", "release_ok.raw")
    handover = figures("handover", "release_ok.raw")
    assert "leak_drop_mv" not in handover
    assert handover == {name: value for name, value in release.items() if not name.startswith("leak")}


# command line and broken input

def test_cli_prints_name_equals_number():
    result = run_cli("pg", CASES / "pg_slow_a.raw", CASES / "pg_fast_a.raw")
    assert result.returncode == 0, result.stderr
    pg = parse_stdout(result.stdout)
    assert pg["hyst_mv"] == pytest.approx(30, abs=0.1)


def test_short_ring_reads_fine():
    # the broken files below are all made from this one
    result = run_cli("ring", CASES / "ring_short.raw")
    assert result.returncode == 0, result.stderr
    assert parse_stdout(result.stdout)["periods"] == 20


@pytest.mark.parametrize(
    "bench, name, message",
    [
        ("ring", "ring_truncated_binary.raw", "truncated"),
        ("ring", "ring_truncated_ascii.raw", "truncated"),
        ("ring", "ring_garbled_value.raw", "unreadable value"),
        ("ring", "ring_garbled_header.raw", "No. Points"),
        ("ring", "ring_no_osc.raw", "no vector 'osc'"),
        ("ring", "ring_nan.raw", "nan"),
        ("ring", "does_not_exist.raw", "no such file"),
        ("whole", "whole_truncated.raw", "truncated"),
        ("whole", "whole_garbled_value.raw", "unreadable value"),
        ("whole", "whole_no_pg.raw", "no vector 'pg'"),
        ("whole", "whole_split_lost.raw", "do not add up"),
        ("whole", "whole_missing.raw", "no such file"),
        ("release", "release_truncated.raw", "truncated"),
        ("release", "release_no_rout.raw", "no vector 'rout'"),
        ("release", "release_no_gate.raw", "no vector 'gate'"),
        ("release", "release_missing.raw", "no such file"),
        ("handover", "release_no_gate.raw", "no vector 'gate'"),
    ],
)
def test_broken_raw_file_fails(bench, name, message):
    result = run_cli(bench, CASES / name)
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def test_reader_rejects_truncated_file():
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(CASES / "ring_truncated_binary.raw")


@pytest.mark.parametrize("arguments", [["pg", CASES / "pg_slow_a.raw"], ["ring", CASES / "ring_sine.raw", CASES / "ring_sine.raw"], ["nobench", CASES / "ring_sine.raw"]])
def test_wrong_arguments_fail(arguments):
    result = run_cli(*arguments)
    assert result.returncode != 0
    assert result.stdout == ""


def test_default_files_come_from_signoff_dir(tmp_path):
    shutil.copy(CASES / "ring_sine.raw", tmp_path / "ring.raw")
    shutil.copy(CASES / "pg_slow_swapped.raw", tmp_path / "pg_slow.raw")
    shutil.copy(CASES / "pg_fast_a.raw", tmp_path / "pg_fast.raw")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))

    ring = run_cli("ring", env=env)
    assert ring.returncode == 0, ring.stderr
    assert parse_stdout(ring.stdout)["periods"] == 60

    pg = run_cli("pg", env=env)
    assert pg.returncode == 0, pg.stderr
    assert parse_stdout(pg.stdout)["hyst_mv"] == pytest.approx(-30, abs=0.1)

    whole = run_cli("whole", env=env)
    assert whole.returncode != 0
    assert whole.stdout == ""

    shutil.copy(CASES / "release_ok.raw", tmp_path / "release.raw")
    release = run_cli("release", env=env)
    assert release.returncode == 0, release.stderr
    assert parse_stdout(release.stdout)["closings"] == 1

    unset = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert run_cli("ring", env=unset).returncode != 0


# the reader against ngspice itself

NGSPICE_DECK = """* measurement reader round trip
vosc osc 0 pulse(0 0.2 53u 2u 2u 3u 10u)
vref vref 0 0.2
vload osc load 0
rload load 0 100k
.tran 0.1u 700u
.control
run
let iload = i(vload)
write ring_binary.raw v(osc) v(vref) iload
set filetype=ascii
write ring_ascii.raw v(osc) v(vref) iload
.endc
.end
"""


def test_reads_ngspice_binary_and_ascii(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed on the path"
    (tmp_path / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n")
    (tmp_path / "round_trip.sp").write_text(NGSPICE_DECK)
    run = subprocess.run([ngspice, "-b", "round_trip.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    binary = read_raw(tmp_path / "ring_binary.raw")
    ascii = read_raw(tmp_path / "ring_ascii.raw")
    assert binary.names == ascii.names == ["time", "osc", "vref", "iload"]
    assert np.allclose(binary.data, ascii.data, rtol=1e-12, atol=0)

    # 0.2 V across 100 kohm at the top of each pulse
    assert binary.vector("iload").max() == pytest.approx(2e-6, rel=1e-6)

    # rising edges cross 0.1 V at 54 us + k * 10 us, up to 694 us
    ring = measure("ring", [tmp_path / "ring_binary.raw"])[0]
    assert ring["periods"] == 64
    assert ring["period_us"] == pytest.approx(10, rel=1e-6)
    assert ring["swing_ratio"] == pytest.approx(1.0, rel=1e-6)



def test_sample_mean_keeps_the_charge_of_a_ringing_current():
    # 3 pA under a trapezoidal ring of +-1 uA, whose every step carries no charge
    time = np.arange(0, 101) * 1e-6
    current = 3e-12 + 1e-6 * np.where(np.arange(101) % 2, 1.0, -1.0)
    assert sample_mean(time, current, 10.3e-6, 90.7e-6) == pytest.approx(3e-12, abs=1e-16)

    # interpolated ends take part of a step's swing and miss by hundreds of picoamperes
    assert abs(window_mean(time, current, 10.3e-6, 90.2e-6) - 3e-12) > 1e-10
    with pytest.raises(MeasureError):
        sample_mean(time, current, 10.3e-6, 10.9e-6)
