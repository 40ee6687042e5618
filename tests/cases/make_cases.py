# Generates the raw files that tests/test_measure.py reads and the sign-off runs that tests/test_datasheet.py reads:
# python3 tests/cases/make_cases.py FOLDER

import csv
import hashlib
import json
import struct
import sys
import zlib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[2]

RAMP_END = 50e-6


def raw_bytes(vectors, binary=True, points=None, title="lake-ember measurement case"):
    """ngspice raw file of one real transient plot; points overrides the header count."""
    data = np.column_stack([values for _, _, values in vectors]).astype(float)
    header = [
        f"Title: {title}",
        "Plotname: Transient Analysis",
        "Flags: real",
        f"No. Variables: {len(vectors)}",
        f"No. Points: {len(data) if points is None else points}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(vectors)]

    if binary:
        header.append("Binary:")
        return ("\n".join(header) + "\n").encode() + data.astype("<f8").tobytes()

    lines = header + ["Values:"]
    for index, row in enumerate(data):
        lines.append(f" {index}\t{row[0]:.15e}")
        lines.extend(f"\t{value:.15e}" for value in row[1:])
        lines.append("")
    return ("\n".join(lines) + "\n").encode()


# ring traces

def ring_trace(vin, period, first, length, amplitude=lambda n: 1.0, per_period=40):
    """Sine about VIN/2 rising through it at first + k*period, cut length periods after first.

    amplitude(n) scales the swing, n counting periods from first; it changes
    only where the sine is at VIN/2 in the cases below, so osc stays smooth.
    """
    step = period / per_period
    count = int(round((first + length * period) / step))
    time = np.arange(count + 1) * step
    phase = (time - first) / period
    scale = np.array([amplitude(n) for n in phase])
    osc = vin / 2 + scale * vin / 2 * np.sin(2 * np.pi * phase)
    return time, osc, np.full_like(time, vin)


def ring_vectors(time, osc, vref, names=("time", "v(osc)", "v(vref)")):
    return [(names[0], "time", time), (names[1], "voltage", osc), (names[2], "voltage", vref)]


def stepped_swing(n):
    if 30 <= n < 40:
        return 0.8
    if 40 <= n < 50:
        return 0.9
    return 1.0


def decaying_swing(n):
    return 0.95 ** max(n, 0.0)


# whole-bench traces

def rising_vout(t):
    return 1000.0 * t


def whole_trace(total, pg_ratio, vin=0.2, vout_of=rising_vout):
    """Triangle ring, VOUT of 1 V/ms unless vout_of says otherwise, and constant supply currents.

    Each period j has samples at 50+2j us (low), 50.5+2j (VIN/2, rising),
    51+2j (high) and 51.5+2j (VIN/2), so c_k = 50.5 + 2k us exactly. Periods
    291 to 300 swing from 0.05 to 0.95 VIN, the others rail to rail.
    """
    time = []
    osc = []
    for j in range(-25, total):
        base = 50e-6 + 2e-6 * j
        k = j + 1
        high = 0.95 * vin if 291 <= k <= 300 else vin
        low = 0.05 * vin if 291 <= j <= 300 else 0.0
        time += [base, base + 0.5e-6, base + 1e-6, base + 1.5e-6]
        osc += [low, vin / 2, high, vin / 2]
    time.append(50e-6 + 2e-6 * total)
    osc.append(0.0)

    time = np.array(time)
    vout = np.array([vout_of(t) for t in time])
    pg = vout * np.array([pg_ratio(t) for t in time])
    return [
        ("time", "time", time),
        ("v(osc)", "voltage", np.array(osc)),
        ("v(vref)", "voltage", np.full_like(time, vin)),
        ("v(vout)", "voltage", vout),
        ("v(pg)", "voltage", pg),
        ("i(igen)", "current", np.full_like(time, 200e-9)),
        ("i(iring)", "current", np.full_like(time, 80e-9)),
        ("i(ipump)", "current", np.full_like(time, 120e-9)),
    ]


def pg_rises_at_half(t):
    return 1.0 if t >= 500e-6 else 0.0


def pg_high_then_falls(t):
    return 1.0 if t < 150e-6 else 0.0


CHATTER = [
    (100e-6, 0.0),
    (150e-6, 0.55),
    (170e-6, 0.3),
    (200e-6, 1.0),
    (250e-6, 0.45),
    (270e-6, 1.0),
    (300e-6, 0.2),
    (350e-6, 0.9),
    (400e-6, 0.1),
    (450e-6, 0.8),
]


def pg_chatters(t):
    """Three rises and two falls once vout > 0.1 V, with excursions into the band between."""
    if t < 100e-6:
        return float(int(t / 10e-6) % 2)
    ratio = 0.0
    for start, value in CHATTER:
        if t >= start:
            ratio = value
    return ratio


def pg_never_rises(t):
    return 0.2


# PG rises at 450 us, falls at 500 us and rises again at 550 us
def pg_rises_twice(t):
    return 1.0 if 450e-6 <= t < 500e-6 or t >= 550e-6 else 0.0


def sagging_vout(t):
    """1 V/ms to 0.6 V at 600 us, down at 1 V/ms to 0.4 V at 800 us, then up again."""
    if t < 600e-6:
        return 1000.0 * t
    if t < 800e-6:
        return 0.6 - 1000.0 * (t - 600e-6)
    return 0.4 + 1000.0 * (t - 800e-6)


# on the sagging VOUT, PG rises at 0.55 V, falls at 0.45 V on the way down and rises again at 0.5 V
def pg_rises_before_sag(t):
    return 1.0 if 550e-6 <= t < 750e-6 or t >= 900e-6 else 0.0


# power-good ramps

PG_SOURCE_OHMS = 1e9

def pg_ramp(rise_mv, fall_mv, rise_time, low_level=lambda mv: 0.0):
    """Triangle VOUT 0 -> 1 V -> 0 with an ideal PG that trips at rise_mv and drops at fall_mv.

    The grid steps 10 mV below 0.40 V, 1 mV up to 0.60 V and 20 mV above,
    where it misses 0.75 V so that ipg there is interpolated. On each
    threshold sample pg sits at exactly vout/2, so the interpolated threshold
    is the sample.
    ipg is 20 pA + 40 pA/V, plus 30 pA while PG is high, with one -120 pA
    sample at 0.3 V on the way down. The source sits 1 Gohm times ipg above vout.
    """
    grid = sorted(set(range(0, 400, 10)) | set(range(400, 601)) | set(range(615, 1000, 20)) | {1000})
    samples = []

    # rising side, with an extra low sample 1 uV before the trip
    for mv in grid:
        if mv == rise_mv:
            samples.append((mv - 1e-3, "low", True))
            samples.append((mv, "mid", True))
        else:
            samples.append((mv, "high" if mv > rise_mv else "low", True))

    # falling side
    for mv in reversed(grid[:-1]):
        if mv == fall_mv:
            samples.append((mv, "mid", False))
        else:
            samples.append((mv, "high" if mv > fall_mv else "low", False))

    time = []
    vout = []
    pg = []
    ipg = []
    for mv, state, rising in samples:
        v = mv / 1000
        time.append(rise_time * (v if rising else 2 - v))
        vout.append(v)
        if state == "low":
            pg.append(low_level(mv) if rising else 0.0)
        else:
            pg.append(v if state == "high" else v / 2)
        current = 20e-12 + 40e-12 * v + (30e-12 if state != "low" else 0.0)
        if mv == 300 and not rising:
            current = -120e-12
        ipg.append(current)

    return [
        ("time", "time", np.array(time)),
        ("v(vout)", "voltage", np.array(vout)),
        ("v(pg)", "voltage", np.array(pg)),
        ("i(ipg)", "current", np.array(ipg)),
        ("v(source)", "voltage", np.array(vout) + PG_SOURCE_OHMS * np.array(ipg)),
    ]


def pg_bumps(mv):
    """A 0.08 V bump at 0.2 V, and 0.2 V at 0.515 V inside the 10 mV left out below the trip."""
    return {200: 0.08, 515: 0.2}.get(mv, 0.0)


# hand-over release traces, in milliseconds: tau 1 ms, Rout 1 Gohm, the leak window 12 to 15 ms,
# PG rising at 16 ms, the switch closing at 16.1 ms, the converter from 26 ms, VMAIN and VOUT
# rising together at 1 V/ms until the switch opens at 1.35 V, where the store stays, and VMAIN
# going on at 0.5 V/ms to 1.8 V, held there from 27.75 ms to the end at 30 ms

RELEASE_START = 26e-3
RELEASE_OPEN = 26.85e-3


def release_trace(closed_delta=(8e-3, -5e-3), converter=True, opens=True, second_closing=False,
                  pg_at=16e-3, end=30e-3):
    time = np.round(np.arange(0, end + 0.5e-6, 1e-6), 9)
    ms = time * 1e3
    vout = np.interp(ms, [0, 5, 15, 16], [0, 0.42, 0.42, 0.5])
    pg = np.where(time >= pg_at, vout, 0.0)
    vmain = np.zeros_like(time)
    vmain[np.abs(ms - 8) < 0.5] = 0.03

    # closed from 16.1 ms, sharing until 16.25 ms, then within millivolts of VOUT
    closed = time >= 16.1e-3
    sharing = closed & (time < 16.25e-3)
    vmain[sharing] = vout[sharing] - 0.2
    settled = closed & (time >= 16.25e-3)
    vmain[settled] = vout[settled] - 1e-3
    vmain[np.abs(ms - 20) < 0.1] = vout[np.abs(ms - 20) < 0.1] + closed_delta[0]
    vmain[np.abs(ms - 22) < 0.1] = vout[np.abs(ms - 22) < 0.1] + closed_delta[1]

    # a step just before the converter starts, which is not judged
    edge = np.abs(time - (RELEASE_START - 20e-6)) < 5e-6
    vmain[edge] = vout[edge] + 0.03

    start = np.full_like(time, RELEASE_START if converter else 1e6)
    if second_closing:
        # opens at 18 ms and closes again at 19.9 ms
        closed &= ~((time >= 18e-3) & (time < 19.9e-3))
    if converter:
        driven = time >= RELEASE_START
        ramp = 0.5 + (time - RELEASE_START) * 1e3
        together = driven & ((time < RELEASE_OPEN) | (not opens))
        vout = np.where(together, np.minimum(ramp, 1.8), vout)
        vmain = np.where(together, np.minimum(ramp, 1.8), vmain)
        if opens:
            after = time >= RELEASE_OPEN
            closed &= ~after
            vout = np.where(after, 1.35, vout)
            vmain = np.where(after, np.minimum(1.35 + (time - RELEASE_OPEN) * 0.5e3, 1.8), vmain)
        pg = np.where(time >= pg_at, vout, 0.0)
    well = np.maximum(vout, vmain)
    gate = np.where(closed, 0.0, well)

    # hand-over's current from VOUT: 1 pA over the first half of the leak window, 3 pA over the
    # second, 10 pA elsewhere; from VMAIN, 3 pA once held at 1.8 V
    iout = np.full_like(time, 10e-12)
    iout[(ms >= 12) & (ms < 13.5)] = 1e-12
    iout[(ms >= 13.5) & (ms <= 15)] = 3e-12
    window = ((ms >= 12) & (ms <= 15)).astype(float)
    # out of VMAIN's pin, the controller's 5 Gohm while closed before the converter starts
    imain = np.where(vmain >= 1.79, 3e-12, 0.0)
    imain = np.where(closed & (time < RELEASE_START), -vmain / 5e9, imain)
    source = vout.copy()
    rout = np.full_like(time, 1e9)
    names = ("source", "vout", "vmain", "pg", "iout", "imain", "gate", "well", "start", "window", "rout")
    values = (source, vout, vmain, pg, iout, imain, gate, well, start, window, rout)
    return [("time", "time", time)] + [(name, "voltage", value) for name, value in zip(names, values)]


def corrupt_value(content):
    text = content.decode()
    marker = "\t2.000000000000000e-01\n"
    position = text.index(marker, len(text) // 2)
    return (text[:position] + "\t2.0000o0000e-01\n" + text[position + len(marker):]).encode()


def cases():
    """Return {file name: bytes} of every case."""
    files = {}

    # ring bench
    files["ring_sine.raw"] = raw_bytes(ring_vectors(*ring_trace(0.2, 10e-6, 53e-6, 60.25)))
    files["ring_steps.raw"] = raw_bytes(
        ring_vectors(*ring_trace(0.12, 7e-6, 52.5e-6, 55.25, stepped_swing, per_period=20), names=("time", "V(OSC)", "VREF")),
        binary=False,
    )
    files["ring_decay.raw"] = raw_bytes(ring_vectors(*ring_trace(0.2, 10e-6, 53e-6, 60.25, decaying_swing)))
    files["ring_cut_49p5.raw"] = raw_bytes(ring_vectors(*ring_trace(0.2, 10e-6, 53e-6, 49.5)))
    files["ring_cut_50p5.raw"] = raw_bytes(ring_vectors(*ring_trace(0.2, 10e-6, 53e-6, 50.5, per_period=20)), binary=False)

    # a live ring followed by a dead one in a second plot
    live = ring_vectors(*ring_trace(0.2, 10e-6, 53e-6, 55.25, per_period=20))
    dead = ring_vectors(*ring_trace(0.2, 10e-6, 53e-6, 55.25, lambda n: 0.0, per_period=20))
    files["ring_two_plots.raw"] = raw_bytes(live) + raw_bytes(dead, title="dead ring")

    # broken ring files, all from one short run that reads fine on its own
    short = ring_vectors(*ring_trace(0.2, 10e-6, 53e-6, 20.25, per_period=20))
    files["ring_short.raw"] = raw_bytes(short)
    files["ring_truncated_binary.raw"] = raw_bytes(short)[:-100]
    files["ring_truncated_ascii.raw"] = raw_bytes(short, binary=False, points=len(short[0][2]) + 10)
    files["ring_garbled_value.raw"] = corrupt_value(raw_bytes(short, binary=False))
    files["ring_garbled_header.raw"] = raw_bytes(short).replace(b"No. Points: ", b"No. Points: about ", 1)
    files["ring_no_osc.raw"] = raw_bytes([short[0], ("v(out)", "voltage", short[1][2]), short[2]])
    with_nan = [(name, kind, values.copy()) for name, kind, values in short]
    with_nan[1][2][100] = np.nan
    files["ring_nan.raw"] = raw_bytes(with_nan)

    # whole bench
    files["whole_300.raw"] = raw_bytes(whole_trace(310, pg_rises_at_half))
    files["whole_short.raw"] = raw_bytes(whole_trace(150, pg_high_then_falls), binary=False)
    files["whole_cut_299.raw"] = raw_bytes(whole_trace(300, pg_rises_at_half))
    files["whole_cut_300.raw"] = raw_bytes(whole_trace(301, pg_rises_at_half))
    files["whole_chatter.raw"] = raw_bytes(whole_trace(310, pg_chatters))
    files["whole_pg_never.raw"] = raw_bytes(whole_trace(310, pg_never_rises))
    files["whole_pg_twice.raw"] = raw_bytes(whole_trace(310, pg_rises_twice))
    files["whole_pg_sag.raw"] = raw_bytes(whole_trace(510, pg_rises_before_sag, vout_of=sagging_vout))

    # broken whole files, from the run in which PG rises at 0.5 V
    whole = whole_trace(310, pg_rises_at_half)
    files["whole_truncated.raw"] = raw_bytes(whole)[:-100]
    files["whole_garbled_value.raw"] = corrupt_value(raw_bytes(whole, binary=False))
    files["whole_no_pg.raw"] = raw_bytes([vector for vector in whole if vector[0] != "v(pg)"])

    # block currents that hold their last value at the first point and zero after it, as ngspice
    # writes a saved resistor current that a reset has dropped
    lost = []
    for name, kind, values in whole:
        if name in ("i(iring)", "i(ipump)"):
            values = np.concatenate([values[:1], np.zeros(values.size - 1)])
        lost.append((name, kind, values))
    files["whole_split_lost.raw"] = raw_bytes(lost)

    # release bench
    files["release_ok.raw"] = raw_bytes(release_trace())
    files["release_swapped.raw"] = raw_bytes(release_trace(closed_delta=(-8e-3, 5e-3)), binary=False)
    files["release_stuck.raw"] = raw_bytes(release_trace(opens=False))
    files["release_no_converter.raw"] = raw_bytes(release_trace(converter=False, end=27e-3))
    files["release_twice.raw"] = raw_bytes(release_trace(second_closing=True))
    files["release_pg_in_window.raw"] = raw_bytes(release_trace(pg_at=14e-3))
    release = release_trace()
    files["release_truncated.raw"] = raw_bytes(release)[:-100]
    files["release_no_rout.raw"] = raw_bytes([vector for vector in release if vector[0] != "rout"])
    files["release_no_gate.raw"] = raw_bytes([vector for vector in release if vector[0] != "gate"])

    # power-good bench
    files["pg_slow_a.raw"] = raw_bytes(pg_ramp(520, 490, 1e-3))
    files["pg_fast_a.raw"] = raw_bytes(pg_ramp(535, 495, 0.1e-3), binary=False)
    files["pg_fast_b.raw"] = raw_bytes(pg_ramp(525, 470, 0.1e-3))
    files["pg_slow_swapped.raw"] = raw_bytes(pg_ramp(490, 520, 1e-3), binary=False)
    files["pg_slow_bumps.raw"] = raw_bytes(pg_ramp(520, 490, 1e-3, low_level=pg_bumps))
    files["pg_never.raw"] = raw_bytes(pg_ramp(2000, 2000, 1e-3))
    files["pg_no_fall.raw"] = raw_bytes(pg_ramp(520, -1, 1e-3))
    return files


# sign-off runs for the datasheet

CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = (0, 27, 70)


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        csv.writer(handle, lineterminator="\n").writerows(rows)


def write_figures(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def png_bytes():
    """A 1 by 1 grey PNG."""
    def chunk(kind, data):
        return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))
    header = struct.pack(">IIBBBBB", 1, 1, 8, 0, 0, 0, 0)
    return b"\x89PNG\r\n\x1a\n" + chunk(b"IHDR", header) + chunk(b"IDAT", zlib.compress(b"\x00\x80")) + chunk(b"IEND", b"")


def item(name, passed=True, text="met", pending=None):
    entry = {"name": name, "status": "pass" if passed else "fail", "text": text}
    return entry | ({"pending": pending} if pending else {})


def report(name, verdict, items, figures=None, inputs=None, failed_check=None):
    checks = {"spec": {"status": "pass", "seconds": 1.0, "items": items, "figures": {}, "notes": []}}
    if failed_check:
        checks["faults"] = {"status": "fail", "seconds": 1.0, "items": [failed_check], "figures": {}, "notes": []}
    return json.dumps({"version": "1.6c", "name": name, "top": None, "verdict": verdict, "release": False,
                       "not_run": [], "figures": figures or {}, "checks": checks, "inputs": inputs or {}}, indent=1) + "\n"


def ring_frequency(corner, temperature, vin):
    base = {"tt": 6e3, "ss_cold": 8e2, "ff_hot": 9e4}[corner]
    return base * np.exp(14 * (vin - 0.2) + 0.03 * (temperature - 27)) if vin >= 0.11 else 0.0


def datasheet_case(folder):
    """Both configurations' runs under FOLDER/signoff and a doc folder holding only the layout plot.

    Only some rows of lake_ember have values, so the others read as not measured, and the
    faults check of lake_ember fails one item that is on no pending list.
    """
    folder = Path(folder)
    ember = folder / "signoff" / "lake_ember"
    core = folder / "signoff" / "ring_core"

    # reports, values and netlists
    tracked = "ip/pg.spice"
    inputs = {tracked: hashlib.sha256((ROOT / tracked).read_bytes()).hexdigest(),
              "build/layout/ring_core.gds": "0" * 64}
    (ember / "spec").mkdir(parents=True)
    (ember / "report.json").write_text(report(
        "lake_ember", "FAIL",
        [item("ring_swing_120mv"), item("input_charge_typical", False, "220.9 (at most 180) at tt vdd=0.2",
                                         "lake_ember:spec:input_charge_typical")],
        inputs=inputs, failed_check=item("model_one_stage_short", False, "not caught by spec:model_agreement")))
    values = [("row", "where", "value", "unit", "netlist")]
    values += [("ring_swing_120mv", f"{corner} vdd=0.12", swing, "", "schematic")
               for corner, swing in zip(CORNERS, (1.0017, 0.9883, 0.8493))]
    values += [("ring_swing_120mv_mismatch", f"{corner} vdd=0.12 sample {sample}", 0.9 + 0.01 * sample, "", "schematic")
               for corner in CORNERS for sample in (1, 2)]
    values += [("input_charge_typical", "tt vdd=0.2", 220.92, "pC", "schematic"),
               ("pg_hysteresis", "tt", 37.2, "mV", "schematic"),
               ("pg_hysteresis", "ss_cold", 33.4, "mV", "schematic"),
               ("pg_hysteresis", "ff_hot", 44.2, "mV", "schematic"),
               ("whole_vout_300_150mv_stretch", "tt vdd=0.15", 0.5815, "V", "schematic"),
               ("whole_vout_300_ff_cold", "ff_hot temp=0.0 vdd=0.2", 0.6449, "V", "schematic")]
    values += [("model_agreement", f"{corner} vdd=0.2", error, "mV", "schematic")
               for corner, error in zip(CORNERS, (0.39, 1.51, 1.88))]
    write_csv(ember / "spec" / "values.csv", values)
    (ember / "netlists").mkdir()
    for name in ("ring_core.spice", "pump.schematic.spice", "pg.schematic.spice", "handover.schematic.spice"):
        (ember / "netlists" / name).write_text("* stand-in\n")

    (core / "spec").mkdir(parents=True)
    (core / "report.json").write_text(report("ring_core", "PASS", [item("ring_core_swing_120mv")],
                                             figures={"ring_core.area_um2": 2022.7123}))
    write_csv(core / "spec" / "values.csv", [("row", "where", "value", "unit", "netlist")] +
              [("ring_core_swing_120mv", f"{corner} vdd=0.12", 0.95, "", "layout") for corner in CORNERS])
    (core / "netlists").mkdir()
    (core / "netlists" / "ring_core.spice").write_text("* stand-in\n")

    # bench runs at each corner
    for corner in CORNERS:
        whole = ember / "spec" / "whole" / f"{corner}_vdd_0.2"
        whole.mkdir(parents=True)
        (whole / "whole.raw").write_bytes(raw_bytes(whole_trace(310, pg_rises_at_half)))
        write_figures(whole / "post.log", {"periods": 309, "vout_300": 0.6505, "qin_pc": 220.9, "q_ring_pc": 211.2,
                                           "pg_rise_edges": 1, "pg_fall_edges": 0, "period_us": 2.0})
        handover = ember / "spec" / "handover" / f"{corner}_vdd_0.2"
        handover.mkdir(parents=True)
        handover_figures = {"vmain_before_pg_mv": 2.5, "closings": 1, "closed_delta_mv": 0.4, "switch_mohm": 3.2,
                            "released": 1, "release_v": 1.35, "vout_max_v": 1.351, "reverse_na": 0.004}
        write_figures(handover / "post.log", handover_figures)
        pg = ember / "spec" / "pg" / corner
        pg.mkdir(parents=True)
        (pg / "pg_slow.raw").write_bytes(raw_bytes(pg_ramp(520, 490, 1e-3)))
        write_figures(pg / "post.log", {"vth_rise": 0.52, "hyst_mv": 30.0, "ipg_pa_0p60": 0.534})

        model = ember / "spec" / "model" / f"{corner}_vdd_0.2" / "model"
        grid = np.round(np.arange(0.10, 0.301, 0.01), 3)
        write_csv(model / "ring_law.csv", [("temp_c", "vin", "frequency_hz")] +
                  [(t, v, f"{ring_frequency(corner, t, v):.6g}") for t in TEMPERATURES for v in grid])
        write_csv(model / "ring_points.csv", [("temp_c", "vin", "frequency_hz", "current_a")] +
                  [(t, v, f"{1.05 * ring_frequency(corner, t, v):.6g}", f"{4e-7 * v:.4g}")
                   for t in TEMPERATURES for v in (0.10, 0.12, 0.15, 0.20, 0.25, 0.30)])
        periods = np.arange(0, 301, 10)
        write_csv(model / "vout_periods.csv", [("period", "vout_transistors", "vout_model")] +
                  [(p, f"{0.84 * (1 - np.exp(-p / 90)):.6g}", f"{0.842 * (1 - np.exp(-p / 91)):.6g}") for p in periods])

    plots = folder / "doc" / "plots"
    plots.mkdir(parents=True)
    (plots / "ring_core_layout.png").write_bytes(png_bytes())
    return folder


def main(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name, content in cases().items():
        (folder / name).write_bytes(content)
    datasheet_case(folder / "datasheet")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py FOLDER")
    main(sys.argv[1])
