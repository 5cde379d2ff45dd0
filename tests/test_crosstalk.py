import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gavrel import benchpost
from gavrel.measure import MeasureError
from test_benchpost_timing import VDD, digital, write_waves

spec = importlib.util.spec_from_file_location("crosstalk_bench", Path(__file__).parent.parent / "benches" / "crosstalk.py")
crosstalk_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crosstalk_bench)

# Channel B's runs: a warm-up at 60 ns and conversions at 1100 and 2100 ns, T = 15 ns
STARTS = (60e-9, 1100e-9, 2100e-9)
STRETCHED = 594e-9


def write_run(folder, name, shifts_ps=(0.0, 0.0), charges=STARTS):
    """Channel B's CHARGE, DISCHARGE and TRIP, each conversion's trip moved by 40 times its shift."""
    moves = [0.0] + [40 * shift * 1e-12 for shift in shifts_ps]
    ends = [start + 15e-9 for start in charges]
    trips = [end + STRETCHED + move for end, move in zip(ends, moves)]
    write_waves(folder / f"crosstalk_{name}.txt", 2.75e-6, digital(*zip(charges, ends)),
                digital(*[(end, trip + 30e-9) for end, trip in zip(ends, trips)]),
                digital(*[(trip, trip + 300e-9) for trip in trips]), [(0.0, 0.7)], step=2e-9)


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path


def test_crosstalk_gives_the_known_shift_of_each_conversion(run):
    write_run(run, "alone")
    write_run(run, "am20", (3.0, 0.0))
    write_run(run, "ap975", (0.0, -12.0))
    figures = benchpost.crosstalk(run, {"am20": -20.0, "ap975": 975.0}, 2)
    assert figures["worst_ps"] == pytest.approx(-12.0, abs=0.1)
    assert figures["worst_offset_ns"] == 975.0
    assert figures["worst_conversion"] == 2


@pytest.mark.parametrize("first, second", [(8.0, -5.0), (-5.0, 8.0)])
def test_crosstalk_worst_is_taken_by_magnitude_in_either_order(run, first, second):
    write_run(run, "alone")
    write_run(run, "ap10", (first, 0.0))
    write_run(run, "ap600", (second, 0.0))
    figures = benchpost.crosstalk(run, {"ap10": 10.0, "ap600": 600.0}, 2)
    assert figures["worst_ps"] == pytest.approx(8.0, abs=0.1)
    assert figures["worst_offset_ns"] == (10.0 if first > second else 600.0)


def test_crosstalk_run_without_its_conversions_fails(run):
    write_run(run, "alone")
    write_run(run, "ap10", charges=STARTS[:2])
    with pytest.raises(MeasureError, match="should hold 3 charges, found 2"):
        benchpost.crosstalk(run, {"ap10": 10.0}, 2)


def test_crosstalk_without_the_reference_fails(run):
    write_run(run, "ap10")
    with pytest.raises(MeasureError, match="no waveform"):
        benchpost.crosstalk(run, {"ap10": 10.0}, 2)


def test_crosstalk_with_a_garbled_run_fails(run):
    write_run(run, "alone")
    write_run(run, "ap10")
    path = run / "crosstalk_ap10.txt"
    lines = path.read_text().splitlines()
    lines[5] = "0.1 0.2 not-a-number"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a numeric"):
        benchpost.crosstalk(run, {"ap10": 10.0}, 2)


def test_case_names_give_back_their_offsets():
    for name, hits in crosstalk_bench.cases().items():
        if name == "alone":
            assert hits == []
            continue
        offset = crosstalk_bench.offset_of(name)
        assert hits == [(crosstalk_bench.B_HITS_NS[0] + offset, crosstalk_bench.A_T_NS)]
    offsets = [crosstalk_bench.offset_of(name) for name in crosstalk_bench.cases() if name != "alone"]
    assert min(offsets) == -20.0
    assert max(offsets) >= 985.0


def test_channel_events_keep_the_control_timing():
    events = crosstalk_bench.channel_events([(1100.0, 15.0)])
    times = {(line, level): [] for _, line, level in events}
    for time, line, level in events:
        times[(line, level)].append(time)
    assert times[("charge", 1)] == [60.0, 1100.0]
    assert times[("charge", 0)] == [75.0, 1115.0]
    assert times[("az_inv", 0)] == [50.0, 75.0 + 970.0, 1115.0 + 970.0]
    assert times[("discharge", 0)] == [75.0 + 630.0, 1115.0 + 630.0]


def test_crosstalk_with_trip_still_high_into_the_discharge_fails(run):
    write_run(run, "alone")
    write_run(run, "ap10")
    path = run / "crosstalk_ap10.txt"
    data = np.loadtxt(path)
    data[:, 5] = VDD
    np.savetxt(path, data)
    with pytest.raises(MeasureError, match="TRIP is still high"):
        benchpost.crosstalk(run, {"ap10": 10.0}, 2)
