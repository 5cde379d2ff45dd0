import numpy as np
import pytest

from gavrel import benchpost
from gavrel.measure import MeasureError

VDD = 1.8


def pulse(time, start, stop, edge=200e-12):
    rising = np.clip((time - start) / edge + 0.5, 0, 1)
    falling = np.clip((time - stop) / edge + 0.5, 0, 1)
    return VDD * (rising - falling)


def write_stretch(folder, interval, factor, offset):
    """One run of the stretch deck: charge for the interval, discharge, trip after factor * (interval + offset)."""
    time = np.linspace(0, 1.2e-6, 24001)
    charge_start, gap = 70e-9, 2e-9
    discharge_start = charge_start + interval + gap
    trip = discharge_start + factor * (interval + offset)
    columns = [pulse(time, charge_start, charge_start + interval),
               pulse(time, discharge_start, trip + 20e-9),
               pulse(time, trip, 1.19e-6),
               np.full_like(time, 0.7)]
    rows = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(folder / f"stretch_{interval * 1e9:g}n.txt", rows)


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_stretch_gives_the_known_factor_and_offset(run):
    for interval in (10e-9, 15e-9, 20e-9):
        write_stretch(run, interval, 40.0, 0.3e-9)
    figures = benchpost.stretch(run)
    assert figures["factor"] == pytest.approx(40.0, rel=1e-3)
    assert figures["offset_ps"] == pytest.approx(300.0, abs=5.0)
    assert figures["inl_ps"] < 2.0


def test_mismatch_needs_exactly_two_intervals(run):
    for interval in (11e-9, 15e-9, 19e-9):
        write_stretch(run, interval, 40.0, 0.0)
    with pytest.raises(MeasureError, match="two intervals"):
        benchpost.mismatch(run)


def test_stretch_without_waveforms_fails(run):
    with pytest.raises(MeasureError, match="no stretch"):
        benchpost.stretch(run)


def test_trip_still_high_at_discharge_fails(run):
    write_stretch(run, 10e-9, 40.0, 0.0)
    path = run / "stretch_10n.txt"
    data = np.loadtxt(path)
    data[:, 5] = VDD
    np.savetxt(path, data)
    with pytest.raises(MeasureError, match="TRIP is still high"):
        benchpost.stretch(run)


def test_main_reports_a_failure_without_figures(run, capsys):
    assert benchpost.main(["stretch"]) == 1
    assert "factor =" not in capsys.readouterr().out


# Memory runs

def write_memory(path, previous, duration, first_cut=30e-9):
    """Two conversions: previous interval, first trip after 40 times it, then 15 ns with its own duration."""
    time = np.linspace(0, 1.8e-6, 36001)
    first_end = 70e-9 + previous
    first_trip = first_end + 2e-9 + 40 * previous
    second_start = first_end + 970e-9
    second_end = second_start + 15e-9
    columns = [pulse(time, 70e-9, first_end) + pulse(time, second_start, second_end),
               pulse(time, first_end + 2e-9, first_trip + first_cut) + pulse(time, second_end + 2e-9, 1.79e-6),
               pulse(time, first_trip, first_trip + 10e-9) + pulse(time, second_end + 2e-9 + duration, 1.79e-6),
               np.full_like(time, 0.7)]
    rows = np.column_stack([part for column in columns for part in (time, column)])
    np.savetxt(path, rows)


def test_memory_run_reads_both_intervals_and_the_second_duration(tmp_path):
    path = tmp_path / "memory.txt"
    write_memory(path, 19.95e-9, 597.07e-9)
    previous, interval, duration = benchpost.memory_run(path, VDD / 2)
    assert previous == pytest.approx(19.95e-9, abs=1e-12)
    assert interval == pytest.approx(15e-9, abs=1e-12)
    assert duration == pytest.approx(597.07e-9, abs=1e-11)


def test_memory_run_with_the_first_discharge_cut_before_its_trip_fails(tmp_path):
    path = tmp_path / "memory.txt"
    write_memory(path, 10.05e-9, 600e-9, first_cut=-5e-9)
    with pytest.raises(MeasureError, match="before its trip"):
        benchpost.memory_run(path, VDD / 2)


def test_memory_run_with_one_conversion_fails(tmp_path):
    path = tmp_path / "memory.txt"
    write_memory(path, 10.05e-9, 600e-9)
    data = np.loadtxt(path)
    data[data[:, 0] > 1.0e-6, 1::2] = 0.0
    np.savetxt(path, data)
    with pytest.raises(MeasureError, match="two charges"):
        benchpost.memory_run(path, VDD / 2)


def test_memory_run_without_a_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform"):
        benchpost.memory_run(tmp_path / "memory.txt", VDD / 2)
