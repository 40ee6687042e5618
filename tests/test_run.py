import pytest

from lake_ember import run

THRESHOLD = 0.1234


def fake_simulate(calls):
    def simulate(bench, process, temp, vin, bare=False):
        calls.append(vin)
        started = vin >= THRESHOLD
        return {"swing_ratio": 0.9 if started else 0.3, "sustain_ratio": 1.0 if started else 0.5}
    return simulate


def test_bisection_finds_the_start_input(monkeypatch):
    calls = []
    monkeypatch.setattr(run, "simulate", fake_simulate(calls))
    level = run.vmin("tt", "27", bare=True)
    step = (run.VMIN_HIGH - run.VMIN_LOW) / 2**run.VMIN_STEPS
    assert THRESHOLD <= level <= THRESHOLD + step
    assert len(calls) == run.VMIN_STEPS + 1


def test_bisection_of_a_ring_that_never_starts_fails(monkeypatch):
    monkeypatch.setattr(run, "simulate", lambda *arguments, **keywords: {"swing_ratio": 0.0, "sustain_ratio": 0.0})
    with pytest.raises(run.RunError):
        run.vmin("ff", "70", bare=False)


def test_started_needs_both_ratios():
    assert run.started({"swing_ratio": 0.8, "sustain_ratio": 0.98})
    assert not run.started({"swing_ratio": 0.79, "sustain_ratio": 1.0})
    assert not run.started({"swing_ratio": 1.0, "sustain_ratio": 0.97})


def test_bare_ring_swaps_the_device_under_test():
    deck = ["* title", "xdut vin vout pg osc 0 lake_ember", "xstore vout 0 cap", ".end"]
    assert run.bare_ring(deck) == ["* title", "xdut osc vin 0 ring", ".end"]
    with pytest.raises(run.RunError):
        run.bare_ring(["* title", ".end"])
