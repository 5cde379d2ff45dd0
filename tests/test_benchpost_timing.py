import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gavrel import benchpost
from gavrel.measure import MeasureError

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).parent.parent / "benches" / "model.py")
model_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_bench)

VDD = 1.8
V0 = 0.7
EDGE = 0.2e-9


def digital(*spans):
    points = [(0.0, 0.0)]
    for start, stop in spans:
        points += [(start - EDGE / 2, 0.0), (start + EDGE / 2, VDD), (stop - EDGE / 2, VDD), (stop + EDGE / 2, 0.0)]
    return points


def write_waves(path, stop, *signals, step=1e-9):
    # Every breakpoint is a sample, so a crossing read back by interpolation is exact.
    breakpoints = [time for signal in signals for time, _ in signal]
    grid = np.unique(np.concatenate([np.arange(0, stop, step), [stop], breakpoints]))
    grid = grid[(grid >= 0) & (grid <= stop)]
    columns = [np.interp(grid, *zip(*signal)) for signal in signals]
    np.savetxt(path, np.column_stack([part for column in columns for part in (grid, column)]))


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setattr(benchpost, "pending_rows", lambda: set())
    return tmp_path


# Aperture

ON_TIME = [0, 0, 1, 1]


def slot_edges(count):
    return [35e-9 + 60e-9 * slot for slot in range(count)]


def write_aperture(folder, taken_a=ON_TIME, taken_b=ON_TIME, offsets=benchpost.APERTURE_OFFSETS_NS, hits=None,
                   delays=(0.5e-9, 0.7e-9)):
    """taken_*: edges from each slot's edge to the one at which the channel's sample shows the
    hit, None for never. Channel A's slots come first and raise SW; channel B's hold SW high
    and drop it, and B's hit_sampled idles high."""
    count = 2 * len(offsets)
    edges = slot_edges(count)
    if hits is None:
        hits = [edge + offset * 1e-9 for edge, offset in zip(edges, list(offsets) * 2)]
    half = len(offsets)
    sw = [(hit, hit + 14e-9) for hit in hits[:half]] + [(edge - 30e-9, hit) for edge, hit in zip(edges[half:], hits[half:])]
    sampled = {"a": [], "b": []}
    for channel, taken, slots in (("a", taken_a, range(half)), ("b", taken_b, range(half, count))):
        for slot, shift in zip(slots, taken):
            if shift is not None:
                sampled[channel].append((edges[slot] + shift * 10e-9 + 0.3e-9, edges[slot] + 25e-9))
    stop = 60e-9 * count
    b_sampled = [(0.0, VDD)]
    for start, end in sampled["b"]:
        b_sampled += [(start - 0.1e-9, VDD), (start + 0.1e-9, 0.0), (end - 0.1e-9, 0.0), (end + 0.1e-9, VDD)]
    clock = digital(*[(5e-9 + 10e-9 * k, 10e-9 + 10e-9 * k) for k in range(round(stop / 10e-9))])
    seen = {channel: digital(*[(hit + delay, hit + 20e-9) for hit in chosen])
            for channel, delay, chosen in (("a", delays[0], hits[:half]), ("b", delays[1], hits[half:]))}
    write_waves(folder / "aperture.txt", stop, clock, digital(*sw), digital(*sampled["a"]), digital(),
                b_sampled, digital(), seen["a"], seen["b"])


def test_aperture_counts_one_edge_for_every_hit_of_both_channels(run):
    write_aperture(run)
    figures = benchpost.aperture(run)
    assert {name: value for name, value in figures.items() if name.startswith("edges")} == {
        f"edges_{channel}_{side}": 1 for channel in "ab"
        for side in ("before_0p90", "before_0p05", "after_0p05", "after_0p90")}
    assert figures["hit_seen_a_ps"] == pytest.approx(500.0, abs=1.0)
    assert figures["hit_seen_b_ps"] == pytest.approx(700.0, abs=1.0)
    assert figures["hit_seen_b_minus_a_ps"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("channel", ["a", "b"])
@pytest.mark.parametrize("slot, shift, name, count", [
    (0, 1, "before_0p90", 2),
    (1, 1, "before_0p05", 2),
    (2, 0, "after_0p05", 0),
    (3, 0, "after_0p90", 0),
    (3, 2, "after_0p90", 2),
])
def test_aperture_sees_a_hit_taken_an_edge_early_or_late(run, channel, slot, shift, name, count):
    taken = list(ON_TIME)
    taken[slot] = shift
    write_aperture(run, **{f"taken_{channel}": taken})
    figures = benchpost.aperture(run)
    assert figures[f"edges_{channel}_{name}"] == count
    assert sum(value == 1 for key, value in figures.items() if key.startswith("edges")) == 7


@pytest.mark.parametrize("channel", ["a", "b"])
@pytest.mark.parametrize("taken, message", [([0, None, 1, 1], "never taken"), ([-1, 0, 1, 1], "before it came")])
def test_aperture_hit_not_taken_after_its_edge_fails(run, channel, taken, message):
    write_aperture(run, **{f"taken_{channel}": taken})
    with pytest.raises(MeasureError, match=f"channel {channel.upper()}: .*{message}"):
        benchpost.aperture(run)


def test_aperture_hit_at_the_wrong_offset_fails(run):
    edges = slot_edges(8)
    hits = [edge + offset * 1e-9 for edge, offset in zip(edges, list(benchpost.APERTURE_OFFSETS_NS) * 2)]
    hits[5] = edges[5] - 0.3e-9
    write_aperture(run, hits=hits)
    with pytest.raises(MeasureError, match="from its edge"):
        benchpost.aperture(run)


def test_aperture_with_channel_b_on_rising_edges_fails(run):
    edges = slot_edges(8)
    hits = [edge + offset * 1e-9 for edge, offset in zip(edges, list(benchpost.APERTURE_OFFSETS_NS) * 2)]
    write_aperture(run, hits=hits[:4] + [hit - 30e-9 for hit in hits[4:]])
    with pytest.raises(MeasureError, match="falling SW edge"):
        benchpost.aperture(run)


@pytest.mark.parametrize("damage, message", [("missing", "no waveform"), ("truncated", "not a numeric")])
def test_aperture_without_a_readable_file_fails(run, damage, message):
    if damage == "truncated":
        write_aperture(run)
        with open(run / "aperture.txt", "a") as file:
            file.write("4.8e-07 1.8 4.8e-07\n")
    with pytest.raises(MeasureError, match=message):
        benchpost.aperture(run)


# Aperture sweep

def write_sweep(folder, shifts_a, shifts_b):
    """shifts_*: edges from each slot's edge to the one at which the channel's sample shows the hit."""
    write_aperture(folder, shifts_a, shifts_b, offsets=benchpost.SWEEP_OFFSETS_NS)


@pytest.mark.parametrize("channel", ["a", "b"])
@pytest.mark.parametrize("shifts, low, high", [
    ([0, 0, 0, 0, 0, 0, 1, 1], 40, 50),
    ([0, 0, 0, 0, 1, 1, 1, 1], 20, 30),
    ([0, 0, 1, 1, 1, 1, 1, 1], 0, 10),
    ([0, 0, 0, 0, 0, 0, 0, 1], 50, 60),
])
def test_aperture_sweep_brackets_the_decision(run, channel, shifts, low, high):
    other = [0, 0, 0, 1, 1, 1, 1, 1]
    write_sweep(run, *((shifts, other) if channel == "a" else (other, shifts)))
    figures = benchpost.aperture_sweep(run)
    assert figures[f"decision_{channel}_after_min_ps"] == pytest.approx(low)
    assert figures[f"decision_{channel}_after_max_ps"] == pytest.approx(high)


@pytest.mark.parametrize("channel", ["a", "b"])
@pytest.mark.parametrize("shifts, message", [
    ([0, 1, 1, 1, 1, 1, 1, 1], "one edge late"),
    ([0, 0, 0, 0, 0, 1, 0, 1], "one run"),
    ([0, 0, 0, 0, 0, 0, 0, 0], "does not reach"),
])
def test_aperture_sweep_fails_on_a_count_it_cannot_place(run, channel, shifts, message):
    other = [0, 0, 0, 1, 1, 1, 1, 1]
    write_sweep(run, *((shifts, other) if channel == "a" else (other, shifts)))
    with pytest.raises(MeasureError, match=f"channel {channel.upper()}: .*{message}"):
        benchpost.aperture_sweep(run)


# Hold while armed

REFERENCE = 600e-9


def write_hold(path, duration, discharges=2, warmup=False):
    second = 10.4e-6
    spans = [(70e-9, 85e-9), (second - 1015e-9, second - 1000e-9), (second, second + 15e-9)]
    discharge_spans = [(87e-9, 700e-9), (second - 998e-9, second - 385e-9), (second + 17e-9, second + 717e-9)]
    trips = [(587e-9, 700e-9), (second - 400e-9, second - 350e-9), (second + 17e-9 + duration, second + 750e-9)]
    keep = [0, 1, 2] if warmup else [0, 2]
    write_waves(path, 11.2e-6, digital(*[spans[index] for index in keep]),
                digital(*[discharge_spans[index] for index in keep][:discharges + warmup]),
                digital(*[trips[index] for index in keep]), [(0.0, V0)], step=10e-9)


def write_hold_run(folder, limit_ps, refresh_ps):
    write_hold(folder / "hold_reference.txt", REFERENCE)
    write_hold(folder / "hold_limit.txt", REFERENCE + 40 * limit_ps * 1e-12)
    write_hold(folder / "hold_refresh.txt", REFERENCE + 40 * refresh_ps * 1e-12, warmup=True)


def test_last_discharge_is_read_from_its_own_start(tmp_path):
    write_hold(tmp_path / "hold.txt", 612.3e-9, warmup=True)
    durations = benchpost.discharges(tmp_path / "hold.txt", VDD / 2, 3)
    assert durations[-1] == pytest.approx(612.3e-9, abs=1e-15)
    assert durations[1] == pytest.approx(598e-9, abs=1e-15)


@pytest.mark.parametrize("limit_ps, refresh_ps", [(100.0, -120.0), (-120.0, 100.0)])
def test_hold_errors_are_signed_and_within_the_limit(run, limit_ps, refresh_ps):
    write_hold_run(run, limit_ps, refresh_ps)
    figures = benchpost.hold(run)
    assert figures["limit_error_ps"] == pytest.approx(limit_ps, abs=0.01)
    assert figures["refresh_error_ps"] == pytest.approx(refresh_ps, abs=0.01)


@pytest.mark.parametrize("limit_ps, refresh_ps", [(130.0, -10.0), (-10.0, 130.0), (-130.0, 10.0), (10.0, -130.0)])
def test_hold_worst_error_is_taken_by_magnitude(run, limit_ps, refresh_ps):
    write_hold_run(run, limit_ps, refresh_ps)
    with pytest.raises(MeasureError, match="130.0 ps"):
        benchpost.hold(run)


@pytest.mark.parametrize("damage, message", [("one discharge", "2 discharges, found 1"),
                                             ("no warm-up", "3 discharges, found 2"), ("missing", "no waveform")])
def test_hold_without_two_discharges_in_every_run_fails(run, damage, message):
    write_hold_run(run, 0.0, 0.0)
    if damage == "missing":
        (run / "hold_refresh.txt").unlink()
    elif damage == "no warm-up":
        write_hold(run / "hold_refresh.txt", REFERENCE)
    else:
        write_hold(run / "hold_limit.txt", REFERENCE, discharges=1)
    with pytest.raises(MeasureError, match=message):
        benchpost.hold(run)


def test_hold_listed_miss_is_reported_and_passes(run, monkeypatch, capsys):
    write_hold_run(run, 100, -160)
    monkeypatch.setattr(benchpost, "pending_rows", lambda: {"hold_refresh"})
    assert benchpost.hold(run)["refresh_error_ps"] == pytest.approx(-160, abs=0.01)
    assert "hold_refresh: missed, a listed miss" in capsys.readouterr().out


def test_hold_listed_row_that_is_met_fails(run, monkeypatch):
    write_hold_run(run, 100, -60)
    monkeypatch.setattr(benchpost, "pending_rows", lambda: {"hold_refresh"})
    with pytest.raises(MeasureError, match="stands in signoff/pending"):
        benchpost.hold(run)


def test_pending_rows_keeps_only_the_project_keys(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# comment\ngavrel:spec:jitter  stretch row\nhold_refresh  a reason\n\n")
    assert benchpost.pending_rows(path) == {"hold_refresh"}
    with pytest.raises(MeasureError, match="no "):
        benchpost.pending_rows(tmp_path / "missing")


# Recovery after a time-out

RECOVERY_HITS = (2305.05e-9, 3305.05e-9, 4305.05e-9, 5305.05e-9)


def write_recovery(folder, codes=(127, 41, 42), overflow=(True, False, False), timeout_ready=1110e-9,
                   ignored_taken=False):
    taken = [RECOVERY_HITS[0], RECOVERY_HITS[2], RECOVERY_HITS[3]]
    valid = [hit + delay for hit, delay in zip(taken, (890e-9, 850e-9, 850e-9))]
    ready = [hit + delay for hit, delay in zip(taken, (timeout_ready, 960e-9, 960e-9))]
    held = [(at - 5e-9, at + 40e-9) for at in valid]
    bits = [digital(*[span for span, code in zip(held, codes) if code >> bit & 1]) for bit in range(7)]
    charged = taken + [RECOVERY_HITS[1]] * ignored_taken
    write_waves(folder / "recovery.txt", 6.3e-6,
                digital(*[(hit, hit + 600e-9) for hit in RECOVERY_HITS]),
                digital(*[(5.1e-9 + 10e-9 * k, 10.1e-9 + 10e-9 * k) for k in range(630)]),
                digital(*sorted((hit + 0.5e-9, hit + 10.55e-9) for hit in charged)),
                digital(*[(hit + 12e-9, hit + 820e-9) for hit in taken]),
                digital(*[(at, at + 20e-9) for at in valid]),
                digital(*[(at, at + 20e-9) for at in ready]),
                digital(*[span for span, flag in zip(held, overflow) if flag]),
                *bits)


def test_recovery_returns_the_codes_after_a_time_out(run):
    write_recovery(run)
    figures = benchpost.recovery(run)
    assert figures["timeout_ready_ns"] == pytest.approx(1110.0, abs=1e-6)
    assert (figures["code_after"], figures["code_reference"]) == (41, 42)


@pytest.mark.parametrize("change, message", [
    ({"codes": (127, 43, 41)}, "code after the time-out is 43"),
    ({"codes": (127, 41, 43)}, "code after the time-out is 41"),
    ({"timeout_ready": 990e-9}, "READY is high at the hit"),
    ({"timeout_ready": 2010e-9}, "READY came after the hit that follows"),
    ({"ignored_taken": True}, "before READY, raised CHARGE"),
    ({"overflow": (False, False, False)}, "OVERFLOW with code 127"),
])
def test_recovery_failures(run, change, message):
    write_recovery(run, **change)
    with pytest.raises(MeasureError, match=message):
        benchpost.recovery(run)


def test_recovery_without_four_hits_fails(run):
    write_recovery(run)
    path = run / "recovery.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:-2000]) + "\n")
    with pytest.raises(MeasureError, match="four hits, found 3"):
        benchpost.recovery(run)


# Model bench figures

CHARGE_SLOPE = 60e-6 / 4e-12
DISCHARGE_SLOPE = 1.5e-6 / 4e-12


def write_ramp(folder, width, extra_charge=False):
    start = 130e-9 + width
    peak = CHARGE_SLOPE * width
    ramp = [(0.0, V0), (100e-9, V0), (100e-9 + width, V0 + peak), (start, V0 + peak),
            (1.1e-6, V0 + peak - DISCHARGE_SLOPE * (1.1e-6 - start))]
    charges = [(20e-9, 30e-9)] * extra_charge + [(100e-9, 100e-9 + width)]
    write_waves(folder / f"ramp_{width * 1e9:.0f}n.txt", 1.1e-6, digital(*charges), digital((start, 2e-6)), ramp)


def test_ramp_figures_give_peak_crossing_and_slope(tmp_path):
    write_ramp(tmp_path, 10e-9)
    write_ramp(tmp_path, 20e-9)
    for record, width in zip(model_bench.ramp_figures(tmp_path, VDD), (10e-9, 20e-9)):
        assert record["width"] == pytest.approx(width, rel=1e-6)
        assert record["peak"] == pytest.approx(CHARGE_SLOPE * width, rel=1e-6)
        assert record["cross"] == pytest.approx(CHARGE_SLOPE * width / DISCHARGE_SLOPE, rel=1e-6)
        assert record["slope"] == pytest.approx(DISCHARGE_SLOPE, rel=1e-6)


def test_ramp_run_with_two_charges_fails(tmp_path):
    write_ramp(tmp_path, 10e-9, extra_charge=True)
    write_ramp(tmp_path, 20e-9)
    with pytest.raises(model_bench.BenchError, match="one charge"):
        model_bench.ramp_figures(tmp_path, VDD)


def test_comparator_figures_give_delays_and_times_since_az_inv(tmp_path):
    signals = [digital((1e-9, 210e-9))]
    for cross, delay in ((610e-9, 7.4e-9), (1010e-9, 7.9e-9)):
        signals.append([(0.0, V0), (250e-9, V0), (270e-9, V0 + DISCHARGE_SLOPE * (cross - 270e-9)),
                        (cross + 100e-9, V0 - DISCHARGE_SLOPE * 100e-9)])
        signals.append(digital((cross + delay, 1.2e-6)))
    write_waves(tmp_path / "comparator.txt", 1.2e-6, *signals)
    delays, since = model_bench.comparator_figures(tmp_path, V0, VDD)
    assert delays == pytest.approx([7.4e-9, 7.9e-9], abs=1e-14)
    assert since == pytest.approx([400e-9, 800e-9], abs=1e-14)


def test_linear_fit_uses_only_the_span_above_v0():
    x = np.arange(-4, 81) * 5e-3
    y = 60e-6 - 2.67e-6 * x + np.where(x > 0.32, 1e-6 * (x - 0.32), 0.0)
    intercept, slope = model_bench.linear_fit(x, y, 0.32)
    assert (intercept, slope) == pytest.approx((60e-6, -2.67e-6), rel=1e-6)
    with pytest.raises(model_bench.BenchError):
        model_bench.linear_fit(x, y, 0.01)
