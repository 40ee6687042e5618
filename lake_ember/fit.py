"""Fits of the lake-ember Verilog-A model to block simulations of one corner."""

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import least_squares, nnls

BOLTZMANN_OVER_CHARGE = 8.617333262e-5
STAGES = 4

# the charging fit must follow the pump's curve this closely
CHARGE_RMS_LIMIT = 5e-3

# and the ring law its points, in log f
FREQUENCY_LOG_LIMIT = 0.05

# and the core's current law its points, relative
CURRENT_LIMIT = 0.10

# 1/v_sat below this reads as switches that never limit the pump
SATURATION_FLOOR = 1e-3
V_SAT_NONE = 1e3

# periods between the samples of the rate of rise
RATE_SPAN = 10

PG_SOFT = 5e-3
PG_MARGIN = 0.01


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)


def samples(name, *arrays, minimum=2):
    """The arrays as float vectors of one length, at least minimum long and finite."""
    vectors = [np.asarray(array, dtype=float).ravel() for array in arrays]
    lengths = {len(vector) for vector in vectors}
    if len(lengths) != 1:
        raise FitError(f"{name}: samples of unequal length {sorted(lengths)}")
    if lengths.pop() < minimum:
        raise FitError(f"{name}: fewer than {minimum} samples")
    for vector in vectors:
        if not np.all(np.isfinite(vector)):
            raise FitError(f"{name}: a sample is not a finite number")
    return vectors


# ring

def ring_law(vin, f_s, v_t, n_ring, phi_t):
    """f = f_s*ln(1 + exp((VIN - v_t)/(2*n_ring*phi_t)))^2, weak to moderate inversion in one law."""
    return f_s * np.log1p(np.exp((np.asarray(vin, dtype=float) - v_t) / (2 * n_ring * phi_t))) ** 2


def fit_frequency(vin, frequency, phi_t):
    """f_s, v_t and n_ring of the ring law, through the running points (frequency > 0).

    The fit works on log f, so that every point counts by its relative error.
    """
    vin, frequency = samples("ring frequency", vin, frequency)
    if np.any(frequency < 0):
        raise FitError("ring frequency: a negative frequency")
    running = frequency > 0
    if np.count_nonzero(running) < 3:
        raise FitError(f"ring frequency: {np.count_nonzero(running)} running points, the law needs three")
    vin, frequency = vin[running], frequency[running]
    order = np.argsort(vin)
    vin, frequency = vin[order], frequency[order]
    slopes = np.diff(np.log(frequency)) / np.diff(vin)
    if np.any(slopes <= 0):
        raise FitError("ring frequency falls with VIN")

    def residual(x):
        return np.log(ring_law(vin, np.exp(x[0]), x[1], x[2], phi_t)) - np.log(frequency)

    # from a weak-inversion start, where the law is exp((VIN - v_t)/(n*phi_t))
    n_guess = 1 / (slopes[0] * phi_t)
    v_guess = vin[-1]
    f_guess = frequency[-1] / np.log1p(np.exp((vin[-1] - v_guess) / (2 * n_guess * phi_t))) ** 2
    result = least_squares(residual, [np.log(f_guess), v_guess, n_guess],
                           bounds=([-np.inf, -1.0, 0.5], [np.inf, 1.5, 10.0]), xtol=1e-12, ftol=1e-12)
    if not result.success:
        raise FitError(f"ring frequency: the law did not converge ({result.message})")
    worst = float(np.abs(result.fun).max())
    if worst > FREQUENCY_LOG_LIMIT:
        raise FitError(f"ring frequency: the law misses a point by {100 * np.expm1(worst):.1f}%")
    return float(np.exp(result.x[0])), float(result.x[1]), float(result.x[2])


def fit_start(vin, running):
    """v_start and v_soft from the highest stopped input below the lowest running one."""
    vin, running = samples("ring start-up", vin, running)
    running = running > 0
    if not running.any():
        raise FitError("ring start-up: the ring runs at no input")
    lowest = vin[running].min()
    stopped_above = (~running) & (vin > lowest)
    if stopped_above.any():
        raise FitError(f"ring start-up: stopped at {vin[stopped_above].min():g} V above a running "
                       f"point at {lowest:g} V")
    stopped = (~running) & (vin < lowest)
    if not stopped.any():
        raise FitError(f"ring start-up: no stopped point below {lowest:g} V")
    highest = vin[stopped].max()
    # the law then runs at 0.9997 of itself at the lowest running point
    return (lowest + highest) / 2, (lowest - highest) / 8


def idle_charge(core, pump, most):
    """The core's charge per period with the pump passing nothing, and the slope that takes it out.

    core and pump are the charges of ring_core and of the pump's input in the same periods. The
    core's charge is read as idle + slope*pump, with the slope held to 0..most.
    """
    core, pump = samples("idle charge", core, pump, minimum=3)
    spread = pump - pump.mean()
    slope = float(np.dot(spread, core - core.mean()) / np.dot(spread, spread)) if np.any(spread) else 0.0
    slope = min(max(slope, 0.0), most)
    idle = float(core.mean() - slope * pump.mean())
    if idle <= 0:
        raise FitError(f"idle charge: {idle:.4g} C a period once the pump's share is taken out")
    return idle, slope


def core_columns(vin, frequency, phi_t, n_ring, n_body):
    """The four terms of the core's supply current law, each at unit value."""
    return np.column_stack([frequency * vin,
                            frequency * vin * np.exp(-vin / (2 * n_ring * phi_t)),
                            1 - np.exp(-vin / phi_t),
                            np.expm1(vin / (n_body * phi_t))])


def fit_core_current(vin, frequency, current, phi_t, n_ring, n_body):
    """c_ring, c_cross, i_off and i_body of the core's supply current at one temperature.

    I = f*VIN*(c_ring + c_cross*exp(-VIN/(2*n_ring*phi_t))) + i_off*(1 - exp(-VIN/phi_t))
        + i_body*(exp(VIN/(n_body*phi_t)) - 1)

    through running points (f > 0) and stopped ones, every value at least zero and every point
    counted by its relative error.
    """
    vin, frequency, current = samples("core current", vin, frequency, current, minimum=4)
    if np.any(frequency < 0) or np.any(current <= 0) or np.any(vin <= 0):
        raise FitError("core current: inputs and currents must be positive and frequencies at least zero")
    if min(phi_t, n_ring, n_body) <= 0:
        raise FitError("core current: phi_t, n_ring and n_body must be positive")
    running = np.count_nonzero(frequency > 0)
    if running < 3 or running == len(frequency):
        raise FitError(f"core current: {running} running and {len(frequency) - running} stopped points, "
                       f"the law needs three running and one stopped")

    columns = core_columns(vin, frequency, phi_t, n_ring, n_body) / current[:, None]
    scale = np.abs(columns).max(axis=0)
    solution, _ = nnls(columns / scale, np.ones(len(current)))
    values = solution / scale
    worst = float(np.abs(columns @ values - 1).max())
    if worst > CURRENT_LIMIT:
        raise FitError(f"core current: the law misses a point by {100 * worst:.1f}%")
    return dict(zip(("c_ring", "c_cross", "i_off", "i_body"), (float(value) for value in values)))


def junction_share(temp_k, t_hot, n_body, v_gap):
    """A junction's saturation current at temp_k over its value at t_hot."""
    phi_t = BOLTZMANN_OVER_CHARGE * temp_k
    phi_hot = BOLTZMANN_OVER_CHARGE * t_hot
    return (temp_k / t_hot) ** (3 / n_body) * np.exp(v_gap / n_body * (1 / phi_hot - 1 / phi_t))


def split_body(i_cold, i_hot, t_cold, t_hot, n_body, v_gap):
    """i_body_flat and i_body_junction of i_body = flat + junction*share(T) through the two fits.

    The junction part carries the bandgap's activation and is given at t_hot. A hot fit that
    rises faster than that leaves no flat part.
    """
    if not (np.isfinite(i_cold) and np.isfinite(i_hot)) or i_cold < 0 or i_hot < 0:
        raise FitError(f"body current: fits of {i_cold:g} and {i_hot:g} A")
    if not 0 < t_cold < t_hot:
        raise FitError(f"body current: fit temperatures {t_cold:g} and {t_hot:g} K")
    if i_hot < i_cold:
        raise FitError(f"body current: falls from {i_cold:.4g} A cold to {i_hot:.4g} A hot, "
                       f"which a flat part and a junction cannot follow")
    cold_share = junction_share(t_cold, t_hot, n_body, v_gap)
    junction = (i_hot - i_cold) / (1 - cold_share)
    flat = i_cold - cold_share * junction
    if flat < 0:
        flat, junction = 0.0, i_hot
    return float(flat), float(junction)


# pump

def limited(deficit, inverse_sat):
    """deficit/(1 + |deficit|/v_sat) with v_sat = 1/inverse_sat, equal to deficit at inverse_sat = 0."""
    return deficit / (1 + np.abs(deficit) * inverse_sat)


def charge_curve(periods, v_first, v_source, cf_eff, inverse_sat, c_store, stages, period, shunt):
    """VOUT at the given period counts from the model's pump equation.

    Per period the pump adds 2*cf_eff*deficit/(1 + |deficit|/v_sat)/c_store, with deficit the
    stage share of v_source - VOUT, and the shunt takes period*shunt(VOUT)/c_store.
    """
    def slope(_, v):
        pumped = 2 * cf_eff * limited((v_source - v) / stages, inverse_sat) / c_store
        return pumped - period * shunt(v) / c_store

    solution = solve_ivp(slope, (periods[0], periods[-1]), [v_first], t_eval=periods,
                         method="LSODA", rtol=1e-9, atol=1e-12)
    if not solution.success or solution.y.shape[1] != len(periods):
        raise FitError(f"charging curve: the integration failed ({solution.message})")
    return solution.y[0]


def fit_charging(periods, vout, vin, c_store, period, shunt=None, stages=STAGES):
    """gain, cf_eff and v_sat of the pump from VOUT at each period count of a charging run.

    Returns a dict with those three, v_source and the rms and largest residual in volts.
    """
    periods, vout = samples("charging curve", periods, vout, minimum=10)
    if np.any(np.diff(periods) <= 0):
        raise FitError("charging curve: period counts do not increase")
    if vin <= 0 or c_store <= 0 or period <= 0:
        raise FitError("charging curve: VIN, store and period must be positive")
    if shunt is None:
        def shunt(v):
            return 0.0 * v

    # cf_eff is fitted in pF to keep the three unknowns of one order
    lower = [vout.max(), 1e-6, 0.0]
    upper = [vin * (1 + 2 * stages), 1e3, 50.0]
    scale = [0.1, 0.1, 1.0]

    # first the rate of rise against VOUT, which has no initial value and few local minima
    span = RATE_SPAN if len(periods) > 3 * RATE_SPAN else 1
    v_middle = (vout[span:] + vout[:-span]) / 2
    rate = (vout[span:] - vout[:-span]) / (periods[span:] - periods[:-span])
    if rate.max() <= 0:
        raise FitError("charging curve: VOUT does not rise")

    def rate_residual(x):
        pumped = 2 * x[1] * 1e-12 * limited((x[0] - v_middle) / stages, x[2]) / c_store
        return pumped - period * shunt(v_middle) / c_store - rate

    best = None
    v_guess = max(1.05 * vout.max(), vin * (1 + stages * 0.5))
    for inverse_sat in (0.0, 1.0, 10.0):
        cf_guess = rate.max() * stages * c_store / (2 * (v_guess - vout[0])) * (1 + inverse_sat * v_guess / stages)
        guess = np.clip([v_guess, cf_guess * 1e12, inverse_sat], lower, upper)
        trial = least_squares(rate_residual, guess, bounds=(lower, upper), x_scale=scale)
        if trial.success and (best is None or trial.cost < best.cost):
            best = trial
    if best is None:
        raise FitError("charging curve: the rate fit did not converge")

    # then the curve itself from its first point
    def residual(x):
        curve = charge_curve(periods, vout[0], x[0], x[1] * 1e-12, x[2], c_store, stages, period, shunt)
        return curve - vout

    result = least_squares(residual, best.x, bounds=(lower, upper), x_scale=scale,
                           xtol=1e-12, ftol=1e-12, gtol=1e-12)
    if not result.success:
        raise FitError(f"charging curve: the fit did not converge ({result.message})")

    v_source, cf_eff, inverse_sat = result.x[0], result.x[1] * 1e-12, result.x[2]
    rms = float(np.sqrt(np.mean(result.fun ** 2)))
    if rms > CHARGE_RMS_LIMIT:
        raise FitError(f"charging curve: rms error {rms * 1e3:.2f} mV exceeds "
                       f"{CHARGE_RMS_LIMIT * 1e3:.1f} mV")
    v_sat = V_SAT_NONE if inverse_sat < SATURATION_FLOOR else 1 / inverse_sat
    return {
        "gain": float((v_source / vin - 1) / stages),
        "cf_eff": float(cf_eff),
        "v_sat": float(v_sat),
        "v_source": float(v_source),
        "rms": rms,
        "worst": float(np.abs(result.fun).max()),
    }


def fit_gain(gains, slope):
    """gain_max and gain_loss of gain = gain_max - gain_loss*exp(-VIN/slope), through two inputs."""
    if len(gains) != 2:
        raise FitError(f"pump gain: {len(gains)} inputs, the law takes two")
    (v_1, g_1), (v_2, g_2) = sorted(gains.items())
    if not (np.isfinite(g_1) and np.isfinite(g_2)) or slope <= 0 or v_1 == v_2:
        raise FitError("pump gain: the inputs do not define the law")
    e_1, e_2 = np.exp(-v_1 / slope), np.exp(-v_2 / slope)
    gain_loss = (g_2 - g_1) / (e_1 - e_2)
    return float(g_2 + gain_loss * e_2), float(gain_loss)


def fit_shunt(vout, current, phi_t):
    """g_shunt and i_shunt of I = g_shunt*VOUT + i_shunt*(1 - exp(-VOUT/phi_t)).

    The current at VOUT = 0 comes from the stage nodes, which VIN holds, not from VOUT, so it
    is taken off first.
    """
    vout, current = samples("pump leakage", vout, current, minimum=3)
    order = np.argsort(vout)
    vout, current = vout[order], current[order]
    if abs(vout[0]) > 1e-6:
        raise FitError(f"pump leakage: the sweep starts at {vout[0]:g} V, not at 0 V")
    rise = current - current[0]
    columns = np.column_stack([vout, 1 - np.exp(-vout / phi_t)])
    scale = np.abs(columns).max(axis=0)
    solution, _ = nnls(columns / scale, rise)
    g_shunt, i_shunt = solution / scale
    return float(g_shunt), float(i_shunt)


def shunt_current(g_shunt, i_shunt, phi_t):
    def current(v):
        return g_shunt * v + i_shunt * (1 - np.exp(-v / phi_t))
    return current


# detector

def pg_trip(vout, pg):
    """VOUT where PG first rises through VOUT/2 on a rising sweep."""
    distance = pg - vout / 2
    above = (vout > 0.05) & (distance >= 0)
    if not above.any():
        raise FitError("pg: PG never rises through VOUT/2")
    index = int(np.argmax(above))
    if index == 0 or distance[index - 1] >= 0:
        raise FitError("pg: PG is high from the start of the sweep")
    fraction = distance[index - 1] / (distance[index - 1] - distance[index])
    return float(vout[index - 1] + fraction * (vout[index] - vout[index - 1]))


def fit_pg(vout, pg, current, phi_t):
    """The detector's trip and the offset and slope of its supply current on each side."""
    vout, pg, current = samples("pg", vout, pg, current, minimum=6)
    if np.any(np.diff(vout) <= 0):
        raise FitError("pg: the sweep does not rise")
    trip = pg_trip(vout, pg)
    turn_on = 1 - np.exp(-vout / phi_t)
    branches = {}
    for side, inside in (("low", (vout > 2 * phi_t) & (vout < trip - PG_MARGIN)),
                         ("high", vout > trip + PG_MARGIN)):
        if np.count_nonzero(inside) < 2:
            raise FitError(f"pg: fewer than two points on the {side} side of the trip at {trip:.3f} V")
        columns = np.column_stack([turn_on[inside], turn_on[inside] * vout[inside]])
        scale = np.abs(columns).max(axis=0)
        solution, _ = nnls(columns / scale, current[inside])
        branches[side] = solution / scale
    return {
        "v_pg_trip": trip,
        "v_pg_soft": PG_SOFT,
        "i_pg_low": float(branches["low"][0]),
        "g_pg_low": float(branches["low"][1]),
        "i_pg_high": float(branches["high"][0]),
        "g_pg_high": float(branches["high"][1]),
    }
