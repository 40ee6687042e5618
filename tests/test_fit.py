import os
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import solve_ivp

from lake_ember import fit, model_bench
from lake_ember.fit import FitError

ROOT = Path(__file__).resolve().parents[1]
PHI_T = fit.thermal_voltage(27)

# Currents and capacitances lie far below pytest.approx's default abs of 1e-12, so each of
# their comparisons sets abs=0.


# ring frequency law

def frequency_law(vin, f_s=9e3, v_t=0.21, n_ring=1.6):
    return fit.ring_law(vin, f_s, v_t, n_ring, PHI_T)


def test_frequency_law_is_recovered():
    vin = np.array([0.12, 0.25, 0.3])
    f_s, v_t, n_ring = fit.fit_frequency(vin, frequency_law(vin), PHI_T)
    assert f_s == pytest.approx(9e3, rel=1e-5)
    assert v_t == pytest.approx(0.21, abs=1e-6)
    assert n_ring == pytest.approx(1.6, rel=1e-5)


def test_law_is_exponential_in_weak_inversion():
    vin = np.array([0.05, 0.06])
    low, high = frequency_law(vin, v_t=0.5)
    rise = np.log(high / low) / 0.01
    assert rise == pytest.approx(1 / (1.6 * PHI_T), rel=0.02)


def test_stopped_points_do_not_enter_the_law():
    vin = np.array([0.06, 0.12, 0.25, 0.3])
    frequency = frequency_law(vin)
    frequency[0] = 0
    f_s, v_t, n_ring = fit.fit_frequency(vin, frequency, PHI_T)
    assert n_ring == pytest.approx(1.6, rel=1e-5)


def test_frequency_falling_with_input_is_refused():
    vin = np.array([0.12, 0.25, 0.3])
    with pytest.raises(FitError, match="falls"):
        fit.fit_frequency(vin, frequency_law(vin[::-1]), PHI_T)


def test_frequency_needs_three_running_points():
    vin = np.array([0.06, 0.12, 0.3])
    frequency = frequency_law(vin)
    frequency[0] = 0
    with pytest.raises(FitError, match="three"):
        fit.fit_frequency(vin, frequency, PHI_T)


def test_frequency_off_the_law_is_refused():
    vin = np.array([0.12, 0.2, 0.25, 0.3])
    frequency = frequency_law(vin)
    frequency[1] *= 1.5
    with pytest.raises(FitError, match="misses"):
        fit.fit_frequency(vin, frequency, PHI_T)


def test_start_up_lies_between_stopped_and_running():
    v_start, v_soft = fit.fit_start([0.05, 0.1, 0.12, 0.2], [0, 0, 1, 1])
    assert v_start == pytest.approx(0.11)
    assert v_soft == pytest.approx(0.0025)


def test_ring_stopping_above_a_running_point_is_refused():
    with pytest.raises(FitError, match="stopped"):
        fit.fit_start([0.1, 0.15, 0.2], [0, 1, 0])


# ring_core supply current

CORE = {"c_ring": 2.1e-12, "c_cross": 1.5e-12, "i_off": 5.5e-11, "i_body": 2.8e-13}
CORE_INPUTS = np.array([0.06, 0.12, 0.2, 0.25, 0.3])


def core_points(values=CORE):
    frequency = frequency_law(CORE_INPUTS)
    frequency[0] = 0
    columns = fit.core_columns(CORE_INPUTS, frequency, PHI_T, 1.6, 1.3)
    current = columns @ [values[name] for name in ("c_ring", "c_cross", "i_off", "i_body")]
    return CORE_INPUTS.copy(), frequency, current


def test_core_current_law_is_recovered():
    core = fit.fit_core_current(*core_points(), PHI_T, 1.6, 1.3)
    for name, value in CORE.items():
        assert core[name] == pytest.approx(value, rel=1e-6, abs=0)


def test_core_current_terms_by_hand():
    # at 0.2 V and 1 kHz each term at unit value, against the law written out
    columns = fit.core_columns(np.array([0.2]), np.array([1e3]), PHI_T, 1.6, 1.3)[0]
    assert columns[0] == pytest.approx(200.0)
    assert columns[1] == pytest.approx(200.0 * np.exp(-0.2 / (3.2 * PHI_T)))
    assert columns[2] == pytest.approx(1 - np.exp(-0.2 / PHI_T))
    assert columns[3] == pytest.approx(np.exp(0.2 / (1.3 * PHI_T)) - 1)


def test_switching_and_leakage_alone_give_no_crowbar_or_body():
    # the law must not invent the terms that the points do not hold
    alone = dict.fromkeys(CORE, 0.0) | {"c_ring": 3e-12}
    core = fit.fit_core_current(*core_points(alone | {"i_off": 1e-11}), PHI_T, 1.6, 1.3)
    assert core["c_ring"] == pytest.approx(3e-12, rel=1e-6, abs=0)
    assert core["c_cross"] == pytest.approx(0, abs=1e-18)
    assert core["i_body"] == pytest.approx(0, abs=1e-20)


def test_core_current_off_the_law_fails():
    vin, frequency, current = core_points()
    current[2] *= 2
    with pytest.raises(FitError, match="misses"):
        fit.fit_core_current(vin, frequency, current, PHI_T, 1.6, 1.3)


@pytest.mark.parametrize("damage", ["nan", "unequal", "no_stopped", "two_running", "zero_current", "negative"])
def test_garbled_core_current_fails(damage):
    vin, frequency, current = core_points()
    if damage == "nan":
        current[3] = np.nan
    elif damage == "unequal":
        current = current[:-1]
    elif damage == "no_stopped":
        vin, frequency, current = vin[1:], frequency[1:], current[1:]
    elif damage == "two_running":
        frequency[1:3] = 0
    elif damage == "zero_current":
        current[4] = 0
    else:
        frequency[2] = -frequency[2]
    with pytest.raises(FitError):
        fit.fit_core_current(vin, frequency, current, PHI_T, 1.6, 1.3)


def test_idle_charge_takes_the_pump_out():
    pump = np.linspace(0.07e-12, 0.03e-12, 10)
    idle, slope = fit.idle_charge(0.61e-12 + 2.5 * pump, pump, fit.STAGES)
    assert idle == pytest.approx(0.61e-12, rel=1e-9, abs=0)
    assert slope == pytest.approx(2.5)


def test_idle_charge_holds_the_slope():
    pump = np.linspace(0.07e-12, 0.03e-12, 10)
    assert fit.idle_charge(0.6e-12 + 9 * pump, pump, fit.STAGES)[1] == fit.STAGES
    assert fit.idle_charge(0.6e-12 - 1 * pump, pump, fit.STAGES)[1] == 0
    # a pump that passes the same charge every period gives no slope to read
    assert fit.idle_charge(np.full(10, 0.6e-12), np.full(10, 0.02e-12), fit.STAGES) == (pytest.approx(0.6e-12), 0.0)


@pytest.mark.parametrize("damage", ["nan", "short", "unequal", "all_pump"])
def test_garbled_idle_charge_fails(damage):
    pump = np.linspace(0.07e-12, 0.03e-12, 10)
    core = 0.6e-12 + 2 * pump
    if damage == "nan":
        core[4] = np.nan
    elif damage == "short":
        core, pump = core[:2], pump[:2]
    elif damage == "unequal":
        pump = pump[:-1]
    else:
        core = 3 * pump
    with pytest.raises(FitError):
        fit.idle_charge(core, pump, fit.STAGES)


def test_body_current_splits_into_flat_and_junction():
    t_cold, t_hot = 273.15, 343.15
    share = fit.junction_share(t_cold, t_hot, 1.3, 1.12)
    # a silicon junction loses about three decades from 70 to 0 C at this ideality
    assert 1e-4 < share < 1e-3
    flat, junction = fit.split_body(2e-13 + share * 6e-11, 2e-13 + 6e-11, t_cold, t_hot, 1.3, 1.12)
    assert flat == pytest.approx(2e-13, rel=1e-9, abs=0)
    assert junction == pytest.approx(6e-11, rel=1e-9, abs=0)
    assert fit.junction_share(t_hot, t_hot, 1.3, 1.12) == pytest.approx(1.0)


def test_body_current_falling_with_temperature_fails():
    with pytest.raises(FitError, match="falls"):
        fit.split_body(6e-11, 2e-13, 273.15, 343.15, 1.3, 1.12)
    with pytest.raises(FitError):
        fit.split_body(np.nan, 2e-13, 273.15, 343.15, 1.3, 1.12)
    with pytest.raises(FitError):
        fit.split_body(1e-13, 2e-13, 343.15, 273.15, 1.3, 1.12)


# pump charging curve

PERIODS = np.arange(301.0)
STORE = 10e-12
PERIOD = 80e-6


def test_first_order_curve_gives_v_infinity_and_tau():
    v_infinity, tau = 0.9, 80.0
    vout = v_infinity * (1 - np.exp(-PERIODS / tau))
    pump = fit.fit_charging(PERIODS, vout, 0.2, STORE, PERIOD)
    assert pump["v_source"] == pytest.approx(v_infinity, abs=1e-3)
    # tau = N*C_store/(2*cf_eff) periods
    assert pump["cf_eff"] == pytest.approx(fit.STAGES * STORE / (2 * tau), rel=0.01, abs=0)
    assert pump["gain"] == pytest.approx((v_infinity / 0.2 - 1) / fit.STAGES, rel=0.01)
    assert pump["v_sat"] > 10


def test_limited_curve_is_recovered():
    v_source, cf_eff, v_sat = 0.9, 0.27e-12, 0.15

    def rise(_, v):
        deficit = (v_source - v) / fit.STAGES
        return 2 * cf_eff * deficit / (1 + abs(deficit) / v_sat) / STORE

    vout = solve_ivp(rise, (0, PERIODS[-1]), [0.0], t_eval=PERIODS, rtol=1e-10, atol=1e-12).y[0]
    pump = fit.fit_charging(PERIODS, vout, 0.2, STORE, PERIOD)
    assert pump["v_source"] == pytest.approx(v_source, abs=2e-3)
    assert pump["cf_eff"] == pytest.approx(cf_eff, rel=0.02, abs=0)
    assert pump["v_sat"] == pytest.approx(v_sat, rel=0.05)
    assert pump["worst"] < 1e-4


def test_shunt_is_taken_out_of_the_pump():
    # with a linear shunt g the curve stays first order, pulled down to a/(a + b) of v_source
    v_source, cf_eff, g_shunt = 0.9, 0.25e-12, 500e-12
    a = 2 * cf_eff / (fit.STAGES * STORE)
    b = PERIOD * g_shunt / STORE
    vout = v_source * a / (a + b) * (1 - np.exp(-(a + b) * PERIODS))
    shunt = fit.shunt_current(g_shunt, 0.0, PHI_T)
    pump = fit.fit_charging(PERIODS, vout, 0.2, STORE, PERIOD, shunt)
    assert pump["v_source"] == pytest.approx(v_source, abs=2e-3)
    assert pump["cf_eff"] == pytest.approx(cf_eff, rel=0.01, abs=0)


@pytest.mark.parametrize("damage", ["nan", "short", "unequal", "flat"])
def test_garbled_charging_curve_fails(damage):
    vout = 0.9 * (1 - np.exp(-PERIODS / 80))
    periods = PERIODS
    if damage == "nan":
        vout = vout.copy()
        vout[150] = np.nan
    elif damage == "short":
        periods, vout = periods[:5], vout[:5]
    elif damage == "unequal":
        vout = vout[:-1]
    else:
        vout = np.zeros_like(vout)
    with pytest.raises(FitError):
        fit.fit_charging(periods, vout, 0.2, STORE, PERIOD)


# loads on VOUT

def test_shunt_leaves_out_the_current_at_zero_volts():
    vout = np.linspace(0, 1, 51)
    current = 3e-12 + 2e-12 * vout + 5e-12 * (1 - np.exp(-vout / PHI_T))
    g_shunt, i_shunt = fit.fit_shunt(vout, current, PHI_T)
    assert g_shunt == pytest.approx(2e-12, rel=1e-6, abs=0)
    assert i_shunt == pytest.approx(5e-12, rel=1e-6, abs=0)


def test_pg_trip_and_both_sides():
    vout = np.linspace(0, 1, 101)
    pg = np.where(vout > 0.505, vout, 0.0)
    turn_on = 1 - np.exp(-vout / PHI_T)
    current = turn_on * np.where(vout > 0.505, 4e-13 + 1e-13 * vout, 2e-13 * vout)
    pg_fit = fit.fit_pg(vout, pg, current, PHI_T)
    assert 0.50 <= pg_fit["v_pg_trip"] <= 0.51
    assert pg_fit["i_pg_low"] == pytest.approx(0, abs=1e-18)
    assert pg_fit["g_pg_low"] == pytest.approx(2e-13, rel=1e-6, abs=0)
    assert pg_fit["i_pg_high"] == pytest.approx(4e-13, rel=1e-6, abs=0)
    assert pg_fit["g_pg_high"] == pytest.approx(1e-13, rel=1e-6, abs=0)


def test_pg_that_never_trips_fails():
    vout = np.linspace(0, 1, 101)
    with pytest.raises(FitError, match="never"):
        fit.fit_pg(vout, np.zeros_like(vout), 1e-13 * vout, PHI_T)


# bench and model agree on names

def test_every_model_parameter_is_set_on_the_instance_line():
    source = (ROOT / "model" / "lake_ember.va").read_text()
    declared = set(re.findall(r"parameter\s+(?:real|integer)\s+(\w+)", source))
    lines = (ROOT / "tb" / "model_whole.sp").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("nstarter "))
    instance = [lines[start]]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        instance.append(line)
    passed = re.findall(r"(\w+)=\{(\w+)\}", " ".join(instance))
    assert all(name == value for name, value in passed)
    assert {name for name, _ in passed} == declared


def test_bench_without_its_environment_fails(monkeypatch, capsys):
    for name in list(os.environ):
        if name.startswith("SIGNOFF_"):
            monkeypatch.delenv(name)
    assert model_bench.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_bench_with_a_missing_header_fails(monkeypatch, tmp_path, capsys):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "absent.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_VDD", "0.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert model_bench.main([]) == 1
    assert "header" in capsys.readouterr().err
