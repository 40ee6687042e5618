"""Figures of the ring, ring_core, whole, pg, release and handover benches, read from their ngspice raw files."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from lake_ember.rawfile import RawFileError, read_raw

RAMP_END = 50e-6

RING_PERIODS = 50
WHOLE_PERIODS = 300
WINDOW = 10

PG_HIGH = 0.6
PG_LOW = 0.4
PG_VOUT_MIN = 0.1
LOW_PEAK_MARGIN = 0.01
STEP_SHARE = 0.02
IPG_LEVELS = (0.50, 0.60, 0.75)
SPLIT_TOLERANCE = 1e-3

SWITCH_CLOSED = 0.4
SWITCH_OPEN = 0.6
SWITCH_WELL_MIN = 0.2
CLOSED_VOUT_MIN = 0.40
SHARING_SETTLE = 1e-3
CONVERTER_EDGE = 50e-6
HELD_VMAIN = 1.75
HELD_SPAN = 0.5e-3
NO_CONVERTER = 1e5


USAGE = """usage: python3 -m lake_ember.measure BENCH [RAWFILE ...]
BENCH is ring, ring_core, whole, pg, release or handover. Without RAWFILE the files are read from
$SIGNOFF_DIR (BENCH.raw, or pg_slow.raw and pg_fast.raw for pg). ring_core is measured as ring."""


class MeasureError(Exception):
    pass


def rising_crossings(time, signal, level, start=RAMP_END):
    """Times where signal rises through level at or after start, interpolated."""
    index = np.nonzero((signal[:-1] < level) & (signal[1:] >= level))[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    times = time[index] + fraction * (time[index + 1] - time[index])
    return times[times >= start]


def peak_to_peak(time, signal, start, end):
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasureError(f"no sample between {start:.6g} s and {end:.6g} s")
    values = signal[inside]
    return float(values.max() - values.min())


def integrate(time, signal, end):
    """Trapezoid integral of signal from the first sample to end."""
    keep = time < end
    t = np.append(time[keep], end)
    y = np.append(signal[keep], np.interp(end, time, signal))
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2))


def window_mean(time, signal, start, end):
    """Time-weighted mean of signal over [start, end], clipped to the data."""
    start = max(start, time[0])
    end = min(end, time[-1])
    if end <= start:
        raise MeasureError(f"empty averaging window at {start:.6g} s")
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    return trapezoid_mean(t, np.interp(t, time, signal))


def trapezoid_mean(t, y):
    """Mean of y over t[0] to t[-1] by the trapezoidal rule."""
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1]) / 2) / (t[-1] - t[0]))


def sample_mean(time, signal, start, end):
    """Time-weighted mean of signal between the first and last samples inside [start, end].

    Trapezoidal steps let a capacitor's current alternate in sign from step to step, and only
    the trapezoidal sum between sample points gives back its charge, so the ends are not
    interpolated.
    """
    inside = np.nonzero((time >= start) & (time <= end))[0]
    if inside.size < 2:
        raise MeasureError(f"fewer than two samples between {start:.6g} and {end:.6g} s")
    span = slice(inside[0], inside[-1] + 1)
    return trapezoid_mean(time[span], signal[span])


def checked_time(plot):
    time = plot.vector("time")
    if len(time) < 2:
        raise MeasureError(f"{plot.path}: fewer than two time points")
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{plot.path}: time runs backwards")
    return time


def input_voltage(plot):
    vin = float(plot.vector("vref")[-1])
    if vin <= 0:
        raise MeasureError(f"{plot.path}: vref ends at {vin:.6g} V, so there is no VIN to scale by")
    return vin


def ring_crossings(plot, ramp_end=RAMP_END):
    """Rising crossings c_0, c_1, ... of osc through VIN/2 after the ramp.

    c_0 is the first rising crossing at or after ramp_end and period k runs
    from c_(k-1) to c_k, so a run has len(crossings) - 1 whole periods. A ring
    cut at 49.5 periods after c_0 has 49 of them.
    """
    time = checked_time(plot)
    osc = plot.vector("osc")
    vin = input_voltage(plot)
    return time, osc, vin, rising_crossings(time, osc, vin / 2, ramp_end)


def measure_ring(plot):
    """Figures of the ring bench.

    swing_ratio and sustain_ratio use periods 31 to 50 and read 0, like
    period_us, when fewer than 50 periods follow the ramp. osc_end_ratio, the
    last sample of osc over VIN, shows where a ring that never started sits,
    which is what a mismatch sample changes.
    """
    time, osc, vin, crossings = ring_crossings(plot)
    periods = max(len(crossings) - 1, 0)
    figures = {"periods": periods, "osc_end_ratio": float(osc[-1]) / vin}
    notes = []

    if periods < RING_PERIODS:
        notes.append(f"only {periods} periods after the ramp, fewer than {RING_PERIODS}")
        figures.update(period_us=0.0, swing_ratio=0.0, sustain_ratio=0.0)
        return figures, notes

    last = RING_PERIODS
    first = last - WINDOW
    before = first - WINDOW
    swing = peak_to_peak(time, osc, crossings[first], crossings[last])
    swing_before = peak_to_peak(time, osc, crossings[before], crossings[first])
    if swing_before <= 0:
        raise MeasureError(f"{plot.path}: osc is flat over periods {before + 1} to {first}")

    figures["period_us"] = (crossings[last] - crossings[first]) / WINDOW * 1e6
    figures["swing_ratio"] = swing / vin
    figures["sustain_ratio"] = swing / swing_before
    return figures, notes


def pg_edges(vout, pg):
    """Count PG rising and falling edges with hysteresis.

    PG turns high when pg > 0.6*vout and low when pg < 0.4*vout, judged only
    while vout > 0.1 V. The first such sample sets the starting state without
    an edge; if it lies between the two levels, the state is high when
    pg >= vout/2.
    """
    valid = vout > PG_VOUT_MIN
    v = vout[valid]
    p = pg[valid]
    if v.size == 0:
        return 0, 0

    level = np.where(p > PG_HIGH * v, 1, np.where(p < PG_LOW * v, -1, 0))
    if level[0] == 0:
        level[0] = 1 if p[0] >= v[0] / 2 else -1

    # hold the last decided level through the band
    decided = np.where(level != 0, np.arange(level.size), 0)
    state = level[np.maximum.accumulate(decided)]
    change = np.diff(state)
    return int(np.count_nonzero(change > 0)), int(np.count_nonzero(change < 0))


def first_pg_rise(vout, pg):
    """VOUT at the first rising crossing of PG through VOUT/2, or None.

    Only samples with VOUT above PG_VOUT_MIN count, as in pg_edges, and a PG
    that is already above VOUT/2 there has not risen.
    """
    valid = np.nonzero(vout > PG_VOUT_MIN)[0]
    if valid.size < 2:
        return None
    v = vout[valid[0]:]
    distance = pg[valid[0]:] - v / 2
    index = np.nonzero((distance[:-1] < 0) & (distance[1:] >= 0))[0]
    if index.size == 0:
        return None
    i = index[0]
    fraction = distance[i] / (distance[i] - distance[i + 1])
    return float(v[i] + fraction * (v[i + 1] - v[i]))


def measure_whole(plot):
    time, osc, vin, crossings = ring_crossings(plot)
    vout = plot.vector("vout")
    pg = plot.vector("pg")
    currents = {name: plot.vector(name) for name in ("igen", "iring", "ipump")}
    periods = max(len(crossings) - 1, 0)
    figures = {"periods": periods}
    notes = []

    if periods >= WHOLE_PERIODS:
        end = crossings[WHOLE_PERIODS]
        start = crossings[WHOLE_PERIODS - WINDOW]
        figures["vout_300"] = float(np.interp(end, time, vout))
        figures["qin_pc"] = integrate(time, currents["igen"], end) * 1e12
        figures["q_ring_pc"] = integrate(time, currents["iring"], end) * 1e12
        figures["q_pump_pc"] = integrate(time, currents["ipump"], end) * 1e12

        # ngspice drops saved resistor currents at a reset and then writes them as a single value
        split = figures["q_ring_pc"] + figures["q_pump_pc"]
        if abs(split - figures["qin_pc"]) > SPLIT_TOLERANCE * abs(figures["qin_pc"]):
            raise MeasureError(f"{plot.path}: ring_core's {figures['q_ring_pc']:.4g} pC and the pump's "
                               f"{figures['q_pump_pc']:.4g} pC do not add up to the input's "
                               f"{figures['qin_pc']:.4g} pC")
    else:
        # A short run's charge would read low and could pass its row, so it is left out and the row fails.
        figures["vout_300"] = 0.0
        notes.append(f"vout_300 = 0 because only {periods} periods follow the ramp, fewer than {WHOLE_PERIODS}")
        notes.append(f"qin_pc, q_ring_pc and q_pump_pc are left out because the charge of {periods} periods "
                     f"is only part of that of {WHOLE_PERIODS}")

    rises, falls = pg_edges(vout, pg)
    figures["pg_rise_edges"] = rises
    figures["pg_fall_edges"] = falls
    if not np.any(vout > PG_VOUT_MIN):
        notes.append(f"vout never exceeds {PG_VOUT_MIN} V, so no PG edge is judged")

    # VOUT where PG rises in this run
    rise = first_pg_rise(vout, pg)
    if rise is None:
        figures["vout_pg_rise"] = 0.0
        notes.append("vout_pg_rise = 0 because PG never rises through VOUT/2 in this run")
    else:
        figures["vout_pg_rise"] = rise

    if periods >= WHOLE_PERIODS:
        figures["period_us"] = (end - start) / WINDOW * 1e6
        figures["swing_ratio_300"] = peak_to_peak(time, osc, start, end) / vin
    else:
        figures["period_us"] = 0.0
        figures["swing_ratio_300"] = 0.0
    return figures, notes


def pg_crossing(time, vout, pg, rising, path):
    """First crossing of pg through vout/2, as (vout, time, sample index)."""
    distance = pg - vout / 2
    if rising:
        hit = (distance[:-1] < 0) & (distance[1:] >= 0)
    else:
        hit = (distance[:-1] >= 0) & (distance[1:] < 0)
    index = np.nonzero(hit)[0]
    if index.size == 0:
        direction = "up while VOUT rises" if rising else "down while VOUT falls"
        raise MeasureError(f"{path}: PG never crosses VOUT/2 {direction}")

    i = index[0]
    fraction = distance[i] / (distance[i] - distance[i + 1])
    threshold = vout[i] + fraction * (vout[i + 1] - vout[i])
    moment = time[i] + fraction * (time[i + 1] - time[i])
    return float(threshold), float(moment), int(i)


@dataclass
class Ramp:
    time: np.ndarray
    vout: np.ndarray
    pg: np.ndarray
    peak: int
    vth_rise: float
    trip_time: float
    trip_index: int
    vth_fall: float


def pg_ramp(plot):
    """PG thresholds of one triangle ramp, split at the highest VOUT sample."""
    time = checked_time(plot)
    vout = plot.vector("vout")
    pg = plot.vector("pg")
    peak = int(np.argmax(vout))
    if peak == 0 or peak == len(vout) - 1:
        raise MeasureError(f"{plot.path}: VOUT does not rise and fall again")

    up = slice(0, peak + 1)
    down = slice(peak, None)
    vth_rise, trip_time, trip_index = pg_crossing(time[up], vout[up], pg[up], True, plot.path)
    vth_fall = pg_crossing(time[down], vout[down], pg[down], False, plot.path)[0]
    return Ramp(time, vout, pg, peak, vth_rise, trip_time, trip_index, vth_fall)


def supply_at(vout, ipg, level, path):
    """ipg where the rising vout first reaches level, interpolated on vout."""
    reached = np.nonzero(vout >= level)[0]
    if reached.size == 0:
        raise MeasureError(f"{path}: VOUT never reaches {level} V while rising")
    j = reached[0]
    if j == 0:
        return float(ipg[0])
    fraction = (level - vout[j - 1]) / (vout[j] - vout[j - 1])
    return float(ipg[j - 1] + fraction * (ipg[j] - ipg[j - 1]))


def measure_pg(slow_plot, fast_plot):
    slow = pg_ramp(slow_plot)
    fast = pg_ramp(fast_plot)
    ipg = slow_plot.vector("ipg")
    figures = {
        "vth_rise": slow.vth_rise,
        "vth_fall": slow.vth_fall,
        "hyst_mv": (slow.vth_rise - slow.vth_fall) * 1000,
    }

    # PG level below the rising threshold
    below = np.arange(len(slow.vout)) <= slow.trip_index
    below &= slow.vout <= slow.vth_rise - LOW_PEAK_MARGIN
    if not below.any():
        raise MeasureError(f"{slow_plot.path}: PG trips at {slow.vth_rise:.4g} V, leaving no ramp below it to judge")
    figures["low_peak_v"] = float(slow.pg[below].max())

    # rate dependence
    figures["vth_rise_fast"] = fast.vth_rise
    figures["vth_fall_fast"] = fast.vth_fall
    rise_delta = abs(slow.vth_rise - fast.vth_rise)
    fall_delta = abs(slow.vth_fall - fast.vth_fall)
    figures["rate_delta_mv"] = 1000 * max(rise_delta, fall_delta)

    # detector supply current on the slow rise
    up = slice(0, slow.peak + 1)
    for level in IPG_LEVELS:
        name = f"ipg_pa_{level:.2f}".replace(".", "p")
        figures[name] = supply_at(slow.vout[up], ipg[up], level, slow_plot.path) * 1e12
    figures["ipg_max_pa"] = float(np.abs(ipg).max()) * 1e12

    span = STEP_SHARE * (slow.time[slow.peak] - slow.time[0])
    trip = slow.trip_time
    after = window_mean(slow.time[up], ipg[up], trip, trip + span)
    before = window_mean(slow.time[up], ipg[up], trip - span, trip)
    figures["ipg_step_pa"] = (after - before) * 1e12

    # drop across the pump's output resistance, read from the source side of it
    drop = slow_plot.vector("source") - slow.vout
    figures["load_drop_mv"] = float(drop.max()) * 1000
    after = window_mean(slow.time[up], drop[up], trip, trip + span)
    before = window_mean(slow.time[up], drop[up], trip - span, trip)
    figures["step_drop_mv"] = abs(after - before) * 1000
    return figures, []


def switch_closed(gate, well):
    """Closed state of the hand-over's switch at each sample, with hysteresis.

    The switch is a P device whose gate swings between vss and its n-well, so
    it turns closed when gate < 0.4*well and open when gate > 0.6*well. It is
    judged only while the well is above 0.2 V and counts as open before that.
    """
    state = np.zeros(gate.size, dtype=bool)
    closed = False
    for index, (g, w) in enumerate(zip(gate, well)):
        if w <= SWITCH_WELL_MIN:
            closed = False
        elif g < SWITCH_CLOSED * w:
            closed = True
        elif g > SWITCH_OPEN * w:
            closed = False
        state[index] = closed
    return state


def closed_for(time, closed):
    """Time since the switch last closed at each sample, 0 where it is open."""
    since = np.zeros(time.size)
    closing = time[0]
    for index in range(time.size):
        if closed[index] and (index == 0 or not closed[index - 1]):
            closing = time[index]
        since[index] = time[index] - closing if closed[index] else 0.0
    return since


def pg_left_low(vout, pg):
    """Index of the first sample where PG leaves its low band (pg >= 0.4*VOUT, VOUT above 0.1 V), or None."""
    index = np.nonzero((pg >= PG_LOW * vout) & (vout > PG_VOUT_MIN))[0]
    return int(index[0]) if index.size else None


def converter_start(plot):
    """Time at which the bench's converter current starts, or None when it never does."""
    start = float(plot.vector("start")[-1])
    return start if start < NO_CONVERTER else None


def handover_figures(plot):
    """Figures common to the release and handover benches, and the arrays they came from."""
    time = checked_time(plot)
    vout = plot.vector("vout")
    vmain = plot.vector("vmain")
    pg = plot.vector("pg")
    closed = switch_closed(plot.vector("gate"), plot.vector("well"))
    start = converter_start(plot)
    figures = {}
    notes = []

    # VMAIN until PG rises
    rise = pg_left_low(vout, pg)
    if rise is None:
        notes.append("PG never leaves its low band, so vmain_before_pg_mv covers the whole run")
        rise = time.size
    figures["vmain_before_pg_mv"] = float(vmain[:max(rise, 1)].max()) * 1000

    figures["closings"] = int(np.count_nonzero(closed[1:] & ~closed[:-1]))

    # closed with the controller's load alone
    # Sharing the store into VMAIN takes about half a millisecond at ss_cold, and the converter's
    # current ramps in over tens of microseconds either side of its start, so neither is judged.
    before = time < start - CONVERTER_EDGE if start is not None else np.ones(time.size, dtype=bool)
    settled = closed & before & (closed_for(time, closed) >= SHARING_SETTLE)
    judged = settled & (vout > CLOSED_VOUT_MIN)
    if judged.any():
        figures["closed_delta_mv"] = float(np.abs(vmain - vout)[judged].max()) * 1000
    else:
        notes.append(f"closed_delta_mv is left out because the switch is never closed for {SHARING_SETTLE * 1e3:g} ms "
                     f"with VOUT above {CLOSED_VOUT_MIN} V before the converter starts")

    # closed switch's resistance, the drop over the current it passes out of the vmain pin
    # Means over the window, because the current is picoamperes with the solver's noise on it.
    current = float(np.mean(-plot.vector("imain")[settled])) if settled.any() else 0.0
    if current > 0:
        figures["switch_mohm"] = float(np.mean((vout - vmain)[settled])) / current / 1e6
    else:
        notes.append("switch_mohm is left out because the switch never passes current out of VMAIN's pin "
                     f"for {SHARING_SETTLE * 1e3:g} ms before the converter starts")

    # release once the converter drives VMAIN
    figures["released"] = 0
    figures["release_v"] = 0.0
    if start is None:
        notes.append("released = 0 and release_v = 0 because the converter never starts")
    else:
        driven = time >= start
        first = int(np.argmax(driven)) if driven.any() else time.size - 1
        if not closed[first]:
            notes.append("released = 0 and release_v = 0 because the switch is open when the converter starts")
        elif closed[-1]:
            notes.append("released = 0 and release_v = 0 because the switch is still closed at the end")
        else:
            opening = first + int(np.argmax(~closed[first:]))
            figures["released"] = 1
            figures["release_v"] = float(vmain[first:opening].max())
    figures["vout_max_v"] = float(vout.max())

    # current from VMAIN into the IP, held at 1.8 V
    held = time >= time[-1] - HELD_SPAN
    if time[-1] - time[0] < HELD_SPAN or vmain[held].min() < HELD_VMAIN:
        notes.append(f"reverse_na is left out because VMAIN is not held above {HELD_VMAIN} V for the last "
                     f"{HELD_SPAN * 1e3:g} ms")
    else:
        # its size, since either sign means a path between VMAIN and the IP
        mean = sample_mean(time, plot.vector("imain"), time[-1] - HELD_SPAN, time[-1])
        figures["reverse_na"] = abs(mean) * 1e9
    return figures, notes, time


def measure_release(plot):
    """Figures of the release bench: the hand-over and the detector on a store behind Rout.

    leak_drop_mv is the hand-over's mean current from VOUT over the deck's leak
    window, at the end of the hold below the trip, times the corner's Rout.
    """
    figures, notes, time = handover_figures(plot)
    window = plot.vector("window") > 0.5
    pg = plot.vector("pg")
    vout = plot.vector("vout")
    if not window.any():
        notes.append("leak_drop_mv is left out because the run has no leak window, PG having risen before it")
    elif np.any(pg[window] >= PG_LOW * vout[window]):
        notes.append("leak_drop_mv is left out because PG leaves its low band inside the leak window")
    else:
        start, end = float(time[window][0]), float(time[window][-1])
        current = window_mean(time, plot.vector("iout"), start, end)
        rout = float(plot.vector("rout")[0])
        if rout <= 0:
            raise MeasureError(f"{plot.path}: rout is {rout:.6g} ohm")
        figures["leak_drop_mv"] = current * rout * 1000
        figures["leak_pa"] = current * 1e12
    return figures, notes


def measure_handover(plot):
    """Figures of the whole-chain hand-over run, the same as the release bench's but for the leak.

    The raw file holds time, vout, vmain, pg, gate and well (the switch's gate and n-well), start
    (the converter's start time, 1e6 until it is due) and imain (the current from VMAIN into the IP).
    """
    figures, notes, _ = handover_figures(plot)
    return figures, notes


def default_paths(bench):
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("no raw file given and SIGNOFF_DIR is not set")
    names = ["pg_slow", "pg_fast"] if bench == "pg" else [bench]
    return [Path(folder) / f"{name}.raw" for name in names]


def measure(bench, paths):
    """Return (figures, notes) of a bench from its raw files."""
    if bench not in ("ring", "ring_core", "whole", "pg", "release", "handover"):
        raise MeasureError(f"unknown bench '{bench}' (ring, ring_core, whole, pg, release or handover)")
    expected = 2 if bench == "pg" else 1
    if len(paths) != expected:
        raise MeasureError(f"bench {bench} takes {expected} raw file(s), got {len(paths)}")

    plots = [read_raw(path) for path in paths]
    if bench in ("ring", "ring_core"):
        return measure_ring(plots[0])
    if bench == "whole":
        return measure_whole(plots[0])
    if bench == "release":
        return measure_release(plots[0])
    if bench == "handover":
        return measure_handover(plots[0])
    return measure_pg(plots[0], plots[1])


def format_number(value):
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    return f"{float(value) + 0.0:.7g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv or argv[0] in ("-h", "--help"):
        print(USAGE, file=sys.stderr)
        return 2

    bench = argv[0]
    try:
        paths = [Path(name) for name in argv[1:]] or default_paths(bench)
        figures, notes = measure(bench, paths)
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasureError(f"figure {name} came out as {value}")
    except (RawFileError, MeasureError) as error:
        print(f"measure {bench}: error: {error}", file=sys.stderr)
        return 1

    for note in notes:
        print(f"measure {bench}: {note}", file=sys.stderr)
    print("\n".join(f"{name} = {format_number(value)}" for name, value in figures.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
