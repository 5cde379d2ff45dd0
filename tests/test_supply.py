import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gavrel import benchpost
from gavrel.measure import MeasureError
from test_benchpost_timing import VDD, digital, write_waves

spec = importlib.util.spec_from_file_location("supply_bench", Path(__file__).parent.parent / "benches" / "supply.py")
supply_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(supply_bench)


def write_window(folder, name, current_ua, valid_at=None, valid_b_at="same"):
    """A run with a constant supply current and, where given, one VALID pulse on each channel."""
    valid_b_at = valid_at if valid_b_at == "same" else valid_b_at
    spans = {channel: [] if at is None else [(at, at + 50e-9)] for channel, at in (("a", valid_at), ("b", valid_b_at))}
    write_waves(folder / f"supply_{name}.txt", 2.3e-6, [(0.0, -current_ua * 1e-6)], digital(*spans["a"]),
                digital(*spans["b"]), step=5e-9)


def write_windows(folder, lines):
    (folder / "windows.txt").write_text("".join(line + "\n" for line in lines))


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


@pytest.mark.parametrize("short_ua, long_ua", [(150.0, 120.0), (120.0, 150.0)])
def test_supply_takes_the_largest_window_mean(run, short_ua, long_ua):
    write_window(run, "armed", 90.0)
    write_window(run, "short", short_ua, valid_at=1.6e-6)
    write_window(run, "long", long_ua, valid_at=2.0e-6)
    write_windows(run, ["armed 1.2e-6 2.2e-6 idle supply_armed.txt",
                        "short 1.205e-6 2.205e-6 conversion supply_short.txt",
                        "long 1.205e-6 2.205e-6 conversion supply_long.txt"])
    assert benchpost.supply_current(run)["current_ua"] == pytest.approx(150.0, rel=1e-6)


def test_supply_mean_follows_a_step_inside_the_window(run):
    time = [0.0, 1.7e-6, 1.7e-6 + 1e-12, 2.3e-6]
    current = [-100e-6, -100e-6, -300e-6, -300e-6]
    write_waves(run / "supply_short.txt", 2.3e-6, list(zip(time, current)), digital((1.6e-6, 1.65e-6)),
                digital((1.7e-6, 1.75e-6)), step=5e-9)
    write_windows(run, ["short 1.2e-6 2.2e-6 conversion supply_short.txt"])
    assert benchpost.supply_current(run)["current_ua"] == pytest.approx(200.0, rel=1e-3)


@pytest.mark.parametrize("damage, message", [
    ("missing", "no waveform"),
    ("garbled", "not a numeric wrdata file"),
    ("no valid", "holds 0 rising edges of VALID_A"),
    ("no valid on B", "holds 0 rising edges of VALID_B"),
    ("line", "unreadable window line"),
    ("outside", "outside its run"),
    ("empty", "names no window"),
])
def test_supply_fails_on_a_run_it_cannot_judge(run, damage, message):
    write_window(run, "short", 150.0, valid_at=1.6e-6)
    lines = ["short 1.205e-6 2.205e-6 conversion supply_short.txt"]
    if damage == "missing":
        (run / "supply_short.txt").unlink()
    elif damage == "garbled":
        path = run / "supply_short.txt"
        text = path.read_text().splitlines()
        text[10] = "nan-ish text"
        path.write_text("\n".join(text) + "\n")
    elif damage == "no valid":
        write_window(run, "short", 150.0)
    elif damage == "no valid on B":
        write_window(run, "short", 150.0, valid_at=1.6e-6, valid_b_at=None)
    elif damage == "line":
        lines = ["short 1.205e-6 2.205e-6 conversion"]
    elif damage == "outside":
        lines = ["short 1.9e-6 2.9e-6 conversion supply_short.txt"]
    elif damage == "empty":
        lines = []
    write_windows(run, lines)
    with pytest.raises(MeasureError, match=message):
        benchpost.supply_current(run)


def test_windows_start_after_ready_and_hold_both_hits():
    ready_after_reset = 25.1 + 10 * 107
    for edges_ns, kind, start_ns in supply_bench.WINDOWS.values():
        assert start_ns > ready_after_reset
        if kind == "conversion":
            rise, fall = edges_ns
            assert start_ns <= rise < fall < start_ns + supply_bench.WINDOW_NS
            assert fall - rise >= 10.0
        else:
            assert edges_ns is None


def test_idle_window_with_a_conversion_fails(run):
    write_window(run, "armed", 90.0, valid_at=None, valid_b_at=1.6e-6)
    write_windows(run, ["armed 1.2e-6 2.2e-6 idle supply_armed.txt"])
    with pytest.raises(MeasureError, match="idle and holds 1 rising edges of VALID_B"):
        benchpost.supply_current(run)


def test_control_cells_are_read_from_the_netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt top a b\nx1 a b sky130_fd_sc_hd__nand2_1\nx2 b a sky130_fd_sc_hd__dfrtp_1\n"
                    "x3 a b sky130_fd_sc_hd__nand2_1\n.ends\n")
    assert supply_bench.control_cells(path) == ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__nand2_1"]
    with pytest.raises(supply_bench.DeckError, match="no routed control"):
        supply_bench.control_cells(tmp_path / "missing.spice")


def test_window_hits_lie_clear_of_the_clock_edges():
    """Each hit crosses at least 0.4 ns from an edge of the bench clock, so that neither
    channel's first-edge decision point (0 to 60 ps after the edge) is near it."""
    for edges_ns, kind, _ in supply_bench.WINDOWS.values():
        if kind != "conversion":
            continue
        for hit in edges_ns:
            phase = (hit - supply_bench.CLOCK_FIRST_EDGE_NS) % supply_bench.CLOCK_PERIOD_NS
            assert min(phase, supply_bench.CLOCK_PERIOD_NS - phase) >= 0.4


def test_clock_edge_matches_the_drive():
    text = (Path(__file__).parent.parent / "benches" / "supply_drive.spice").read_text()
    assert "vclock clock_source 0 pulse(0 {vdd} 5n 200p 200p 4.8n 10n)" in text
    assert supply_bench.CLOCK_FIRST_EDGE_NS == 5.0 + 0.2 / 2
    assert supply_bench.CLOCK_PERIOD_NS == 10.0


def test_reltol_replaces_the_drive_tolerance():
    body = (Path(__file__).parent.parent / "benches" / "supply_drive.spice").read_text()
    assert ".options klu reltol=1e-3" in body
    assert supply_bench.with_reltol(body, None) == body
    tight = supply_bench.with_reltol(body, "3e-4")
    assert ".options klu reltol=3e-4" in tight and "reltol=1e-3" not in tight
    with pytest.raises(supply_bench.DeckError, match="on 0 .options lines"):
        supply_bench.with_reltol("* no options\n", "3e-4")


@pytest.mark.parametrize("value", ["0", "2", "tight"])
def test_reltol_argument_outside_zero_to_one_is_refused(value):
    with pytest.raises(SystemExit):
        supply_bench.main(["--reltol", value])
