import importlib.util
from pathlib import Path

import pytest

from gavrel import benchpost
from gavrel.measure import MeasureError
from test_benchpost_timing import V0, VDD, digital, write_waves

spec = importlib.util.spec_from_file_location("memory_bench", Path(__file__).parent.parent / "benches" / "memory.py")
memory_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(memory_bench)

STRETCHED = 600e-9
HIT_TO_CHARGE = 0.4e-9


def write_memory(path, conversions, warmups=(), taken_after=HIT_TO_CHARGE, stop=None):
    """A memory run: warm-up charges with no hit, then (hit, charge interval, stretched time) for each hit."""
    charges, discharges, trips = [], [], []
    for start in warmups:
        charges.append((start, start + 15e-9))
        discharges.append((start + 15e-9, start + 620e-9))
        trips.append((start + 610e-9, start + 640e-9))
    for hit, interval, stretched in conversions:
        start = hit + taken_after
        end = start + interval
        charges.append((start, end))
        discharges.append((end, end + stretched + 10e-9))
        trips.append((end + stretched, end + stretched + 30e-9))
    last = max(hit for hit, _, _ in conversions) if conversions else 0.0
    stop = stop or last + 1e-6
    write_waves(path, stop, digital(*[(hit, hit + 600e-9) for hit, _, _ in conversions]),
                digital(*sorted(charges)), digital(*sorted(discharges)), digital(*sorted(trips)), [(0.0, V0)],
                digital(),
                step=10e-9)


def write_cases(folder, first_ps=-300.0, short_ps=20.0, long_ps=-15.0, refresh_ps=5.0, charge=15e-9):
    def stretched(shift_ps):
        return STRETCHED + 40 * shift_ps * 1e-12

    warmups = (100e-9, 1100e-9)
    write_memory(folder / "memory_reference.txt",
                 [(2300.1e-9, charge, stretched(first_ps)), (3300.1e-9, charge, STRETCHED)], warmups)
    write_memory(folder / "memory_short.txt",
                 [(2305.05e-9, 10.05e-9, 402e-9), (3300.1e-9, charge, stretched(short_ps))], warmups)
    write_memory(folder / "memory_long.txt",
                 [(2295.15e-9, 19.95e-9, 798e-9), (3300.1e-9, charge, stretched(long_ps))], warmups)
    write_memory(folder / "memory_refresh.txt",
                 [(2295.15e-9, 19.95e-9, 798e-9), (4610.1e-9, charge, stretched(refresh_ps))],
                 warmups + (3310e-9,))


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(benchpost, "pending_rows", lambda: set())
    return tmp_path


def test_memory_gives_the_known_shifts(run):
    write_cases(run)
    figures = benchpost.memory(run)
    assert figures["first_ps"] == pytest.approx(-300.0, abs=0.05)
    assert figures["prev_short_ps"] == pytest.approx(20.0, abs=0.05)
    assert figures["prev_long_ps"] == pytest.approx(-15.0, abs=0.05)
    assert figures["refresh_ps"] == pytest.approx(5.0, abs=0.05)
    assert figures["worst_ps"] == pytest.approx(-300.0, abs=0.05)


def test_memory_takes_out_a_longer_charge_at_the_core_and_prints_it(run):
    write_cases(run)
    longer = 15.002e-9
    write_memory(run / "memory_short.txt",
                 [(2305.05e-9, 10.05e-9, 402e-9), (3300.1e-9, longer, STRETCHED + 40 * 2e-12)], (100e-9,))
    figures = benchpost.memory(run)
    assert figures["prev_short_ps"] == pytest.approx(0.0, abs=0.05)
    assert figures["prev_short_charge_ps"] == pytest.approx(2.0, abs=0.05)
    assert figures["prev_long_charge_ps"] == pytest.approx(0.0, abs=0.05)


@pytest.mark.parametrize("short_ps, long_ps, worst", [(30.0, -20.0, 30.0), (-20.0, 30.0, 30.0),
                                                      (20.0, -30.0, -30.0), (-30.0, 20.0, -30.0)])
def test_memory_worst_is_the_largest_magnitude_in_either_order(run, short_ps, long_ps, worst):
    write_cases(run, first_ps=1.0, short_ps=short_ps, long_ps=long_ps, refresh_ps=-2.0)
    assert benchpost.memory(run)["worst_ps"] == pytest.approx(worst, abs=0.05)


def test_memory_without_a_run_fails(run):
    write_cases(run)
    (run / "memory_long.txt").unlink()
    with pytest.raises(MeasureError, match="no waveform"):
        benchpost.memory(run)


def test_memory_with_a_garbled_run_fails(run):
    write_cases(run)
    path = run / "memory_refresh.txt"
    lines = path.read_text().splitlines()
    lines[40] = "1.0e-6 0.9 garbled"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError, match="not a numeric wrdata file"):
        benchpost.memory(run)


def test_memory_with_a_hit_missing_fails(run):
    write_cases(run)
    write_memory(run / "memory_short.txt", [(3300.1e-9, 15e-9, STRETCHED)], (100e-9,))
    with pytest.raises(MeasureError, match="should hold 2 hits, found 1"):
        benchpost.memory(run)


def test_memory_hit_that_was_not_taken_fails(run):
    write_cases(run)
    write_memory(run / "memory_refresh.txt", [(2295.15e-9, 19.95e-9, 798e-9), (4610.1e-9, 15e-9, STRETCHED)],
                 (4640e-9,), taken_after=60e-9)
    with pytest.raises(MeasureError, match="was not taken"):
        benchpost.memory(run)


def test_memory_sequence_is_read_against_the_last_conversion(run):
    hits = [2300.1e-9 + 1e-6 * index for index in range(4)]
    shifts = (-40.0, 12.0, 3.0, 0.0)
    write_memory(run / "memory_sequence.txt",
                 [(hit, 15e-9, STRETCHED + 40 * shift * 1e-12) for hit, shift in zip(hits, shifts)], (100e-9,))
    figures = benchpost.memory_sequence(run)
    assert list(figures) == ["conversion1_ps", "conversion2_ps", "conversion3_ps"]
    for number, shift in enumerate(shifts[:-1], 1):
        assert figures[f"conversion{number}_ps"] == pytest.approx(shift, abs=0.05)


@pytest.mark.parametrize("value, listed, outcome", [(12.0, set(), "more than 10 ps"), (-12.0, set(), "more than 10 ps"),
                                                    (12.0, {"memory_first_tt"}, None),
                                                    (8.0, {"memory_first_tt"}, "stands in signoff/pending")])
def test_memory_limit_and_listed_misses(monkeypatch, value, listed, outcome):
    monkeypatch.setattr(benchpost, "pending_rows", lambda: listed)
    figures = {"first_ps": value, "prev_short_ps": 9.9}
    rows = {"first_ps": "memory_first_tt", "prev_short_ps": "memory_prev_short_tt"}
    if outcome is None:
        benchpost.judge_listed(figures, 10.0, rows)
    else:
        with pytest.raises(MeasureError, match=outcome):
            benchpost.judge_listed(figures, 10.0, rows)


def test_every_hit_of_the_deck_has_its_interval():
    edges = [5.1 + 10 * index for index in range(1000)]
    for warmups in (0, 1, 2):
        for case in memory_bench.cases(warmups).values():
            for hit, interval in case["hits"]:
                later = [edge for edge in edges if edge > hit]
                assert later[1] - hit == pytest.approx(interval, abs=1e-9)


@pytest.mark.parametrize("warmups", (1, 2))
def test_hits_follow_ready_by_the_same_armed_time(warmups):
    ready_after_reset = 25.1 + 10 * (8 + 99 * warmups)
    cases = memory_bench.cases(warmups)
    reference = cases["reference"]["hits"]
    first_hit = reference[0][0]
    ready_after_first = first_hit + reference[0][1] + 970.0
    assert first_hit - ready_after_reset == pytest.approx(reference[1][0] - ready_after_first, abs=10.1)
    refresh_hits, refresh_at = cases["refresh"]["hits"], cases["refresh"]["refresh"][0]
    ready_before_refresh = refresh_hits[0][0] + refresh_hits[0][1] + 970.0
    assert 0 < refresh_at - ready_before_refresh < 10
    assert 0 < refresh_hits[1][0] - (refresh_at + 990.0 * warmups) < 50


def test_warmup_count_is_read_from_the_control(tmp_path):
    rtl = tmp_path / "control.sv"
    rtl.write_text("module m #(\n    parameter int WarmupConversions = 3,\n    parameter int Other = 1\n);\nendmodule\n")
    assert memory_bench.warmup_count(rtl) == 3
    rtl.write_text("module m;\nendmodule\n")
    with pytest.raises(memory_bench.DeckError, match="sets no WarmupConversions"):
        memory_bench.warmup_count(rtl)
