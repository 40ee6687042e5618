import threading
import time
from pathlib import Path

import pytest

from lake_ember import run

THRESHOLD = 0.1234


def fake_simulate(calls):
    def simulate(bench, process, temp, vin, bare=False, netlist="schematic"):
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
    deck = ["* title", "xdut vin vout vmain pg osc 0 lake_ember", "cstore vout 0 10p", ".end"]
    assert run.bare_ring(deck) == ["* title", "xdut osc vin 0 ring", ".end"]
    with pytest.raises(run.RunError):
        run.bare_ring(["* title", ".end"])


# crossings

def fake_crossing_figures(bench, vin):
    if bench == "ring":
        return {"period_us": 12.5, "swing_ratio": 0.91, "sustain_ratio": 1.0, "osc_end_ratio": 0.4}
    if bench == "pg":
        return {"vth_rise": 0.496, "vth_fall": 0.459, "hyst_mv": 37.3, "low_peak_v": 0.0005}
    return {"period_us": 2.0, "vout_300": 4.2 * vin, "vout_peak": 4.3 * vin, "pg_rise_edges": 1}


@pytest.fixture
def table_file(tmp_path, monkeypatch):
    path = tmp_path / "crossings.md"
    monkeypatch.setattr(run, "CROSSINGS_TABLE", path)
    return path


def test_crossings_reach_every_required_point():
    runs = run.crossings()
    points = {(crossing.bench, crossing.process, crossing.temp, crossing.vin, crossing.res, crossing.cap) for crossing in runs}
    assert len(points) == len(runs) == 19

    for process, temp in [("ss", "70"), ("ff", "0"), ("sf", "0"), ("sf", "70"), ("fs", "0"), ("fs", "70")]:
        assert any(point[:4] == ("ring", process, temp, 0.12) for point in points)
        assert any(point[:3] == ("pg", process, temp) for point in points)

    # passives against transistors, and the highest output
    for bench in ("ring", "pg"):
        assert (bench, "ss", "0", 0.12 if bench == "ring" else 0.2, "low", "low") in points
        assert (bench, "ff", "70", 0.12 if bench == "ring" else 0.2, "high", "high") in points
    whole = {point for point in points if point[0] == "whole"}
    assert whole == {
        ("whole", "ss", "0", 0.2, "low", "low"),
        ("whole", "ff", "70", 0.2, "high", "high"),
        ("whole", "ff", "0", 0.3, "low", "low"),
    }


def test_crossings_run_in_folders_of_their_own():
    folders = {run.run_folder(crossing.bench, crossing.process, crossing.temp, crossing.vin, res=crossing.res, cap=crossing.cap)
               for crossing in run.crossings()}
    assert len(folders) == len(run.crossings())
    assert run.run_folder("ring", "ss", "0", 0.12).name == "ring_ss_0C_0.12V"
    assert run.run_folder("ring", "ss", "0", 0.12, res="low", cap="low").name == "ring_ss_0C_0.12V_res_low_cap_low"


def test_crossing_table(monkeypatch, table_file, capsys):
    calls = []

    def simulate(bench, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
        calls.append((bench, process, temp, vin, res, cap))
        return fake_crossing_figures(bench, vin)

    monkeypatch.setattr(run, "simulate", simulate)
    assert run.main(["crossings", "-j", "2"]) == 0
    assert sorted(calls) == sorted((c.bench, c.process, c.temp, c.vin, c.res, c.cap) for c in run.crossings())

    table = capsys.readouterr().out
    assert table_file.read_text().endswith(table)
    lines = table.splitlines()
    assert lines[0] == "| bench | process | temperature | VIN | res/cap | figures |"
    assert len(lines) == 2 + len(run.crossings())
    assert "| ring | ss | 70 C | 0.12 V | high/high | period_us 12.5, swing_ratio 0.91, sustain_ratio 1, osc_end_ratio 0.4 |" in lines
    assert "| pg | sf | 0 C |  | nom/nom | vth_rise 0.496, vth_fall 0.459, hyst_mv 37.3, low_peak_v 0.0005 |" in lines
    assert "| whole | ff | 0 C | 0.3 V | low/low | period_us 2, vout_300 1.26, vout_peak 1.29, pg_rise_edges 1 |" in lines


def test_failed_crossing_fails_the_command_after_the_others(monkeypatch, table_file, capsys):
    def simulate(bench, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
        if (bench, process, temp) == ("pg", "fs", "70"):
            raise run.RunError("ngspice failed in pg_fs_70C: error on line 12")
        if (bench, process, temp) == ("ring", "sf", "0"):
            raise KeyError("swing_ratio")
        return fake_crossing_figures(bench, vin)

    monkeypatch.setattr(run, "simulate", simulate)
    assert run.main(["crossings", "-j", "3"]) == 1
    captured = capsys.readouterr()
    rows = [line for line in captured.out.splitlines()[2:]]
    assert len(rows) == len(run.crossings())
    failed = [row for row in rows if "run failed" in row]
    assert len(failed) == 2
    assert failed[0].startswith("| ring | sf | 0 C |") and "KeyError" in failed[0]
    assert failed[1].startswith("| pg | fs | 70 C |") and "error on line 12" in failed[1]
    assert "2 of 19 crossings failed" in captured.err
    assert "run failed" in table_file.read_text()


def test_output_over_the_ceiling_fails(monkeypatch, table_file, capsys):
    def simulate(bench, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
        figures = fake_crossing_figures(bench, vin)
        if bench == "whole" and vin == 0.3:
            figures["vout_peak"] = 1.52
        return figures

    monkeypatch.setattr(run, "simulate", simulate)
    assert run.main(["crossings"]) == 1
    row = [line for line in capsys.readouterr().out.splitlines() if line.startswith("| whole | ff | 0 C | 0.3 V")]
    assert len(row) == 1 and "VOUT reaches 1.520 V, not under 1.5 V" in row[0]


def test_crossings_keep_to_the_job_limit(monkeypatch, table_file):
    lock = threading.Lock()
    running = [0, 0]

    def simulate(bench, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
        with lock:
            running[0] += 1
            running[1] = max(running)
        time.sleep(0.01)
        with lock:
            running[0] -= 1
        return fake_crossing_figures(bench, vin)

    monkeypatch.setattr(run, "simulate", simulate)
    assert run.main(["crossings", "-j", "2"]) == 0
    assert running[1] == 2
    assert run.main(["crossings", "-j", "0"]) == 1


# ring_core netlist

DRAWN_CORE = """* drawn ring_core
.subckt ring_core vin osc clk clkb vss
X1 vss osc drawn_node vin sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35
.ends
"""


@pytest.fixture
def drawn_core(tmp_path, monkeypatch):
    path = tmp_path / "joined" / "ring_core.spice"
    path.parent.mkdir()
    path.write_text(DRAWN_CORE)
    monkeypatch.setattr(run, "JOINED_CORE", path)
    return path


def deck_files(folder):
    deck = (folder / "run.sp").read_text()
    includes = [line.split()[1] for line in deck.splitlines() if line.lower().startswith(".include")]
    return deck, "".join(Path(include).read_text() for include in includes)


def test_schematic_deck_holds_the_schematic_core(tmp_path):
    folder = tmp_path / "run"
    run.write_deck("whole", folder, "tt", "27", 0.2)
    deck, cells = deck_files(folder)
    assert deck.splitlines()[1] == "* ring_core schematic (ip/ring_core.spice), pump and pg schematic"
    assert f".include {folder / 'lake_ember.spice'}" in deck
    assert "xring osc vin vss ring" in cells
    assert ".subckt lake_ember " in cells and ".subckt pump " in cells
    assert ".include" not in cells and "$ROOT" not in deck


def test_extracted_deck_holds_the_drawn_core(tmp_path, drawn_core):
    folder = tmp_path / "run"
    run.write_deck("whole", folder, "tt", "27", 0.2, netlist="extracted")
    deck, cells = deck_files(folder)
    assert deck.splitlines()[1] == f"* ring_core extracted ({drawn_core}), pump and pg schematic"
    assert "X1 vss osc drawn_node vin" in cells
    assert "xring osc vin vss ring" not in cells and ".subckt ring " not in cells
    assert cells.count(".subckt ring_core ") == 1
    assert ".subckt lake_ember " in cells and ".subckt pump " in cells


def test_bench_without_ring_core_says_so(tmp_path, drawn_core):
    run.write_deck("pg", tmp_path, "tt", "27", 0.2, netlist="extracted")
    deck, cells = deck_files(tmp_path)
    assert deck.splitlines()[1] == "* no ring_core in this bench"
    assert ".subckt pg " in cells and "ring_core" not in cells


def test_netlists_run_in_folders_of_their_own():
    schematic = run.run_folder("whole", "tt", "27", 0.2)
    extracted = run.run_folder("whole", "tt", "27", 0.2, netlist="extracted")
    assert schematic.name == "whole_tt_27C_0.2V"
    assert extracted.name == "whole_tt_27C_0.2V_extracted"


def test_missing_extracted_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "JOINED_CORE", tmp_path / "ring_core.spice")
    with pytest.raises(run.RunError, match="make joined"):
        run.write_deck("whole", tmp_path / "run", "tt", "27", 0.2, netlist="extracted")
    (tmp_path / "ring_core.spice").write_text("* no cell here\n")
    with pytest.raises(run.RunError, match="holds no ring_core"):
        run.write_deck("whole", tmp_path / "run", "tt", "27", 0.2, netlist="extracted")


def test_unknown_netlist_fails_before_any_run(tmp_path, monkeypatch, capsys):
    def no_run(folder):
        raise AssertionError("ngspice must not run")

    monkeypatch.setattr(run, "run_ngspice", no_run)
    with pytest.raises(run.RunError, match="unknown netlist 'drawn'"):
        run.write_deck("whole", tmp_path, "tt", "27", 0.2, netlist="drawn")
    for job in (["sim"], ["vmin"], ["crossings"]):
        assert run.main(job + ["--netlist", "drawn"]) == 1
        assert "unknown netlist 'drawn' (schematic, extracted)" in capsys.readouterr().err


def test_bare_ring_is_schematic_only(tmp_path, drawn_core):
    with pytest.raises(run.RunError, match="schematic only"):
        run.write_deck("ring", tmp_path, "tt", "27", 0.12, bare=True, netlist="extracted")


def test_sim_prints_its_netlist(monkeypatch, drawn_core, capsys):
    chosen = []

    def simulate(bench, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
        chosen.append(netlist)
        return {"period_us": 167.6, "swing_ratio_300": 1.055, "vout_300": 0.8411, "qin_pc": 220.8,
                "q_ring_pc": 211.1, "q_pump_pc": 9.7, "pg_rise_edges": 1, "pg_fall_edges": 0}

    monkeypatch.setattr(run, "simulate", simulate)
    assert run.main(["sim"]) == 0
    assert run.main(["sim", "--netlist", "extracted"]) == 0
    assert chosen == ["schematic", "extracted"]
    lines = capsys.readouterr().out.splitlines()
    assert "netlist       ring_core schematic (ip/ring_core.spice), pump and pg schematic" in lines
    assert f"netlist       ring_core extracted ({drawn_core}), pump and pg schematic" in lines
    assert "input charge  220.8 pC (ring_core 211.1, pump 9.7)" in lines


def test_crossings_on_the_extracted_core(monkeypatch, table_file, drawn_core, capsys):
    chosen = set()

    def simulate(bench, process, temp, vin, bare=False, res="nom", cap="nom", netlist="schematic"):
        chosen.add(netlist)
        return fake_crossing_figures(bench, vin)

    monkeypatch.setattr(run, "simulate", simulate)
    assert run.main(["crossings", "--netlist", "extracted"]) == 0
    assert chosen == {"extracted"}
    written = table_file.with_name("crossings_extracted.md")
    assert f"Simulated on ring_core extracted ({drawn_core})" in written.read_text()
    assert not table_file.exists()


# kit headers

def kit_section(name):
    lines = run.kit_library().read_text().splitlines()
    start = lines.index(f".lib {name}")
    end = lines.index(f".endl {name}")
    return [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


def relative_header(process, res, cap):
    combined = f".include {run.kit_library().parent}/"
    return [line.replace(combined, ".include ") for line in run.kit_header(process, res, cap)]


@pytest.mark.parametrize("section, process, res, cap", [("hh", "tt", "high", "high"), ("ll", "tt", "low", "low"), ("hl", "tt", "high", "low")])
def test_assembled_header_matches_the_kit_sections(section, process, res, cap):
    assert relative_header(process, res, cap) == kit_section(section)


def test_assembled_header_crosses_process_and_passives():
    header = relative_header("ss", "low", "low")
    assert header == [line.replace("_tt", "_ss").replace("corners/tt", "corners/ss") for line in kit_section("ll")]
    assert run.kit_header("ff") == [f".lib {run.kit_library()} ff"]


def test_unknown_passive_corner_fails():
    with pytest.raises(run.RunError, match="res corner"):
        run.kit_header("ss", "slow", "low")
    with pytest.raises(run.RunError, match="kit file not found"):
        run.kit_header("ss", "nom", "low")


# an analysis that ngspice cuts short still exits 0

def test_aborted_transient_fails_the_run(monkeypatch, tmp_path):
    log = ('doAnalyses: TRAN:  Timestep too small; time = 0.000327559, timestep = 6.25e-15: '
           'trouble with node "clkb"\n\ntran simulation(s) aborted\n')

    class Finished:
        """ngspice that exits 0 after an aborted transient"""
        returncode = 0

        def __init__(self, *args, **kwargs):
            pass

        def communicate(self):
            return log, ""

        def kill(self):
            pass

    monkeypatch.setattr(run.subprocess, "Popen", Finished)
    with pytest.raises(run.RunError, match="Timestep too small"):
        run.run_ngspice(tmp_path)


def test_a_failed_bench_ends_its_other_runs(monkeypatch, tmp_path):
    killed = []

    class Running:
        """ngspice that runs until it is killed"""
        returncode = 0

        def __init__(self, *args, **kwargs):
            self.done = threading.Event()

        def communicate(self):
            self.done.wait(5)
            return "", ""

        def kill(self):
            killed.append(self)
            self.returncode = -9
            self.done.set()

    monkeypatch.setattr(run.subprocess, "Popen", Running)
    monkeypatch.setattr(run, "_STOPPED", threading.Event())
    errors = []

    def one_run():
        try:
            run.run_ngspice(tmp_path)
        except run.RunError as error:
            errors.append(str(error))

    worker = threading.Thread(target=one_run)
    worker.start()
    deadline = time.monotonic() + 5
    while not run._RUNS and time.monotonic() < deadline:
        time.sleep(0.01)
    assert run._RUNS, "the run never started"
    run.stop_runs()
    worker.join(5)
    assert len(killed) == 1
    assert errors and "already failed" in errors[0]
    with pytest.raises(run.RunError, match="already failed"):
        run.run_ngspice(tmp_path)
