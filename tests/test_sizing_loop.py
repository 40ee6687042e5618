import re
import shutil
from pathlib import Path

import pytest

from lake_ember import model_bench, run

ROOT = Path(__file__).resolve().parents[1]
LOOP = ROOT / "tb" / "sizing.control"
INCLUDE = ".include $ROOT/tb/sizing.control"
COUNTED_DECKS = ("ring", "ring_core", "whole", "handover")

# The loop's own numbers: six periods are 12 edges, its period 4 ends at 8, a first pass runs for
# 2000 steps after the 50 us ramp, a dead ring is tried at 5 ms, the next step is 1/50 of the
# period, 48.5 and 13.5 C split the three temperatures, and there are at most three passes.
LOOP_FIGURES = {"0", "1", "2", "3", "8", "12", "13.5", "48.5", "50", "50u", "1u", "2000", "5m"}


def commands(text):
    return [line.strip() for line in text.splitlines() if line.strip() and not line.lstrip().startswith("*")]


def loop_variables():
    """Variables that the loop reads and does not set itself."""
    lines = commands(LOOP.read_text())
    read = set(re.findall(r"\$\??(\w+)", "\n".join(lines)))
    own = {line.split()[1] for line in lines if line.startswith("set ")}
    return read - own - {"temp"}


def control_block(bench):
    lines = (ROOT / "tb" / f"{bench}.sp").read_text().splitlines()
    start, end = lines.index(".control"), lines.index(".endc")
    return lines[start + 1:end]


def test_every_period_counted_deck_is_listed():
    counted = {path.stem for path in (ROOT / "tb").glob("*.sp") if "\nbedge " in path.read_text()}
    assert counted == set(COUNTED_DECKS)


@pytest.mark.parametrize("bench", COUNTED_DECKS)
def test_deck_runs_the_shared_loop(bench):
    deck = (ROOT / "tb" / f"{bench}.sp").read_text()
    assert deck.count(INCLUDE) == 1
    block = control_block(bench)
    assert INCLUDE in block
    own = commands("\n".join(block))
    for word in ("tran", "while", "stop", "resume", "reset", "destroy"):
        assert not any(line.split()[0] == word for line in own), f"tb/{bench}.sp has a '{word}' of its own"


@pytest.mark.parametrize("bench", COUNTED_DECKS)
def test_deck_sets_every_figure_before_the_loop(bench):
    block = control_block(bench)
    before = commands("\n".join(block[:block.index(INCLUDE)]))
    settings = [line.split()[1] for line in before if line.startswith("set ")]
    for name in loop_variables():
        assert settings.count(name) == 1, f"tb/{bench}.sp sets {name} {settings.count(name)} times"
    # quoted, so that ngspice does not round them
    for line in before:
        if line.startswith("set first_step_"):
            assert re.fullmatch(r'set first_step_\w+ = "[0-9.]+[mun]?"', line), line


def test_loop_stops_when_a_figure_is_missing():
    guards = " ".join(line for line in commands(LOOP.read_text()) if line.startswith("if $?"))
    assert set(re.findall(r"\$\?(\w+) = 0", guards)) == loop_variables()


def test_loop_holds_no_bench_figures():
    lines = commands(LOOP.read_text())
    numbers = set(re.findall(r"(?<![\w.$&])\d+(?:\.\d+)?[a-z]*", "\n".join(lines)))
    assert numbers == LOOP_FIGURES
    assert {line for line in lines if line.startswith("tran")} == {"tran 1u $tran_stop 0 $step_max"}
    assert {line for line in lines if line.startswith("save")} == {"save $bench_saves"}
    assert {line for line in lines if line.startswith("stop when v(edges)")} == {
        "stop when v(edges) > 12", "stop when v(edges) > $counted_edges"}


# decks written outside sign-off

def project_copy(tmp_path, without_loop=False):
    root = tmp_path / "project"
    for folder in ("tb", "ip"):
        shutil.copytree(ROOT / folder, root / folder)
    if without_loop:
        (root / "tb" / "sizing.control").unlink()
    return root


def test_run_folder_holds_the_loop(tmp_path):
    folder = tmp_path / "run"
    run.write_deck("ring", folder, "tt", "27", 0.12)
    deck = (folder / "run.sp").read_text()
    assert f".include {folder / 'sizing.control'}" in deck.splitlines()
    assert (folder / "sizing.control").read_text() == LOOP.read_text()
    assert "$ROOT" not in deck


def test_run_without_the_loop_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "ROOT", project_copy(tmp_path, without_loop=True))
    with pytest.raises(run.RunError, match="sizing.control"):
        run.write_deck("whole", tmp_path / "run", "tt", "27", 0.2)
    assert not (tmp_path / "run" / "run.sp").exists()


def model_setup(tmp_path):
    top = tmp_path / "lake_ember_top.spice"
    top.write_text("* top\n")
    return model_bench.Setup(tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice", top,
                             tmp_path / "lake_ember.osdi", 0.2, 27.0, "tt")


def test_model_bench_whole_run_holds_the_loop(tmp_path):
    folder = model_bench.write_deck(model_setup(tmp_path), "whole", "whole")
    lines = (folder / "run.sp").read_text().splitlines()
    assert f".include {folder / 'sizing.control'}" in lines
    assert f".include {tmp_path / 'lake_ember_top.spice'}" in lines
    assert (folder / "sizing.control").read_text() == LOOP.read_text()


def test_model_bench_without_the_loop_fails(tmp_path, monkeypatch):
    root = project_copy(tmp_path, without_loop=True)
    monkeypatch.setattr(run, "ROOT", root)
    monkeypatch.setattr(model_bench, "ROOT", root)
    with pytest.raises(run.RunError, match="sizing.control"):
        model_bench.write_deck(model_setup(tmp_path), "whole", "whole")
    assert not (tmp_path / "whole" / "run.sp").exists()
