"""Figures of the benches that post-process their waveforms, from the files a run wrote.

signoff runs this after each deck, in the project's root, with SIGNOFF_DIR naming the run's
folder and SIGNOFF_VDD its supply. Every figure is printed as 'name = value'.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import measure
from .measure import MeasureError

# The control ignores the first four discharge edges, so a trip is read only after them.
TRIP_BLANK = 40e-9
NOMINAL_FACTOR = 40.0
# One code: a 10 ns clock period over the nominal factor, in ps of input
LSB_PS = 250.0
# A hit that is taken raises CHARGE within a few gate delays.
HIT_TO_CHARGE = 5e-9
# A code further than this from the best line of 4 codes per ns is a wrong conversion.
CODE_TOLERANCE_LSB = 1.0
CODE_BITS = 7


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise MeasureError("SIGNOFF_VDD is not set to a number") from None


def single_edge(times, what):
    if len(times) != 1:
        raise MeasureError(f"expected one {what}, found {len(times)}")
    return times[0]


def trip_after_blank(time, trip_wave, trips, discharge_start, level, where):
    """The first TRIP rise after the ignored discharge edges, failing on a TRIP still high there."""
    blank_end = discharge_start + TRIP_BLANK
    if np.interp(blank_end, time, trip_wave) > level:
        raise MeasureError(f"TRIP is still high {TRIP_BLANK * 1e9:.0f} ns into the discharge {where}")
    return measure.first_after(trips, blank_end, f"TRIP rise {where}")


# Stretch and mismatch

def stretch_runs(folder):
    """(interval at the core, discharge to trip) of every stretch_*.txt in the folder, by interval."""
    files = sorted(folder.glob("stretch_*.txt"))
    if not files:
        raise MeasureError(f"no stretch_*.txt waveforms in {folder}")
    level = supply() / 2
    intervals, durations = [], []
    for path in files:
        waves = measure.read_waveform(path, ["charge", "discharge", "trip", "ramp"])
        time = waves["time"]
        charge_start = single_edge(measure.crossings(time, waves["charge"], level, 1), f"CHARGE rise in {path.name}")
        charge_end = single_edge(measure.crossings(time, waves["charge"], level, -1), f"CHARGE fall in {path.name}")
        discharge_start = single_edge(measure.crossings(time, waves["discharge"], level, 1), f"DISCHARGE rise in {path.name}")
        blank_end = discharge_start + TRIP_BLANK
        if np.interp(blank_end, time, waves["trip"]) > level:
            raise MeasureError(f"TRIP is still high {TRIP_BLANK * 1e9:.0f} ns into the discharge in {path.name}")
        trip = measure.first_after(measure.crossings(time, waves["trip"], level, 1), blank_end, f"TRIP rise in {path.name}")
        intervals.append(charge_end - charge_start)
        durations.append(trip - discharge_start)
    order = np.argsort(intervals)
    return np.array(intervals)[order], np.array(durations)[order]


def stretch(folder):
    intervals, durations = stretch_runs(folder)
    factor, _, _ = measure.stretch_fit(intervals, durations)
    for interval, duration in zip(intervals, durations):
        print(f"interval {interval * 1e9:.4f} ns gives discharge {duration * 1e9:.3f} ns")
    return {"factor": factor,
            "inl_ps": measure.inl_input_ps(intervals, durations),
            "offset_ps": measure.offset_input_ps(intervals, durations)}


def mismatch(folder):
    intervals, durations = stretch_runs(folder)
    if len(intervals) != 2:
        raise MeasureError(f"the mismatch bench runs two intervals, found {len(intervals)}")
    factor, _, _ = measure.stretch_fit(intervals, durations)
    return {"factor": factor, "offset_ps": measure.offset_input_ps(intervals, durations)}


# Whole circuit

CODE_WAVES = [f"code{bit}" for bit in range(CODE_BITS)]
# A one-channel run with the control's hit input, as the recovery bench writes it
CONVERT_WAVES = ["hit_source", "clock_source", "charge", "discharge", "valid", "ready", "overflow", *CODE_WAVES]
# One channel of the two-channel convert bench, with the switch-node source and the channel's TRIP
CHANNEL_WAVES = ["sw_source", "clock_source", "charge", "discharge", "valid", "ready", "overflow", *CODE_WAVES,
                 "trip"]
# Channel A converts the rising edges of SW and channel B its falling edges.
CHANNEL_EDGES = {"a": 1, "b": -1}


def conversions(waves, level, hits=None, source="hit_source", edge=1):
    """One record for each hit: source interval, interval at the core, code, valid and ready times.

    hits, where given, are the hit times to read; by default every crossing of the source in
    the direction of edge. Where the waves hold the channel's TRIP, each record also holds
    the stretched time from the charge end to the trip.
    """
    time = waves["time"]
    if hits is None:
        hits = measure.crossings(time, waves[source], level, edge)
    if not len(hits):
        raise MeasureError(f"the {source} never {'rises' if edge > 0 else 'falls'}")
    clock = measure.crossings(time, waves["clock_source"], level, 1)
    charge_rise = measure.crossings(time, waves["charge"], level, 1)
    charge_fall = measure.crossings(time, waves["charge"], level, -1)
    discharge_rise = measure.crossings(time, waves["discharge"], level, 1)
    valid = measure.crossings(time, waves["valid"], level, 1)
    ready = measure.crossings(time, waves["ready"], level, 1)
    trips = measure.crossings(time, waves["trip"], level, 1) if "trip" in waves else None
    records = []
    for hit in hits:
        later = [edge_at for edge_at in clock if edge_at > hit]
        if len(later) < 2:
            raise MeasureError(f"the clock has no second edge after the hit at {hit * 1e9:.3f} ns")
        start = measure.first_after(charge_rise, hit, "CHARGE rise")
        if start - hit > HIT_TO_CHARGE:
            raise MeasureError(f"the hit at {hit * 1e9:.3f} ns raised no CHARGE")
        end = measure.first_after(charge_fall, start, "CHARGE fall")
        valid_at = measure.first_after(valid, hit, "VALID rise")
        ready_at = measure.first_after(ready, valid_at, "READY rise")
        sample = valid_at + 2e-9
        bits = [np.interp(sample, time, waves[name]) for name in CODE_WAVES]
        record = {
            "hit": hit,
            "interval": later[1] - hit,
            "charge": end - start,
            "code": measure.code_from_bits(bits, level),
            "overflow": bool(np.interp(sample, time, waves["overflow"]) > level),
            "valid": valid_at - hit,
            "ready": ready_at - hit,
        }
        if trips is not None:
            discharge_start = measure.first_after(discharge_rise, end - 1e-9, "DISCHARGE rise")
            record["stretched"] = trip_after_blank(time, waves["trip"], trips, discharge_start, level,
                                                   f"after the hit at {hit * 1e9:.3f} ns") - end
        records.append(record)
    return records


def channel_offset_ps(first, second):
    """Mean input-referred offset of the second channel against the first, in ps.

    Each conversion reads its stretched time over the nominal factor less its source
    interval, so the figure holds the charge at the core and the analog offset but not the
    interval.
    """
    def mean_reading(records):
        if not records:
            raise MeasureError("a channel offset needs conversions on both channels")
        return np.mean([record["stretched"] / NOMINAL_FACTOR - record["interval"] for record in records])

    return float((mean_reading(second) - mean_reading(first)) * 1e12)


def convert(folder):
    level = supply() / 2
    records, figures = {}, {}
    for channel, edge in CHANNEL_EDGES.items():
        waves = measure.read_waveform(folder / f"convert_{channel}.txt", CHANNEL_WAVES)
        records[channel] = conversions(waves, level, source="sw_source", edge=edge)
        for number, record in enumerate(records[channel], 1):
            error = record["charge"] - record["interval"]
            print(f"channel {channel.upper()} hit {number} at {record['hit'] * 1e9:.3f} ns: "
                  f"T {record['interval'] * 1e9:.3f} ns, charge at the core {record['charge'] * 1e9:.4f} ns "
                  f"({error * 1e12:+.2f} ps), code {record['code']}" + " OVERFLOW" * record["overflow"])
            figures[f"code_{channel}{number}"] = record["code"]
        intervals = [record["interval"] for record in records[channel]]
        codes = [record["code"] for record in records[channel]]
        code_error = measure.code_error_lsb(intervals, codes)
        if code_error > CODE_TOLERANCE_LSB:
            raise MeasureError(f"a code of channel {channel.upper()} lies {code_error:.2f} LSB from the line "
                               f"of 4 codes per ns, more than {CODE_TOLERANCE_LSB:.0f} LSB")
        if any(record["overflow"] for record in records[channel]):
            raise MeasureError(f"a conversion of channel {channel.upper()} overflowed")
        figures[f"span_error_{channel}_lsb"] = measure.span_error_lsb(intervals, codes)
    every = [record for channel in CHANNEL_EDGES for record in records[channel]]
    figures["charge_error_ps"] = measure.worst([abs(record["charge"] - record["interval"]) for record in every],
                                               "max") * 1e12
    figures["code_error_lsb"] = measure.worst(
        [measure.code_error_lsb([record["interval"] for record in records[channel]],
                                [record["code"] for record in records[channel]]) for channel in CHANNEL_EDGES],
        "max")
    figures["valid_ns"] = measure.worst([record["valid"] for record in every], "max") * 1e9
    figures["ready_ns"] = measure.worst([record["ready"] for record in every], "max") * 1e9
    figures["span_error_lsb"] = measure.worst([figures[f"span_error_{channel}_lsb"] for channel in CHANNEL_EDGES],
                                              "max")
    figures["channel_offset_ps"] = channel_offset_ps(records["a"], records["b"])
    figures["channel_offset_lsb"] = figures["channel_offset_ps"] / LSB_PS
    return figures


# Aperture

# Offsets of the hits from the clock edge at the ports, in the order of the deck's slots, the
# same for each channel: channel A's slots first, then channel B's
APERTURE_OFFSETS_NS = (-0.9, -0.05, 0.05, 0.9)
APERTURE_WAVES = ["clock", "sw", "a_hit_sampled", "a_seen_sampled", "b_hit_sampled", "b_seen_sampled",
                  "a_hit_seen", "b_hit_seen"]
SLOT_NS = 60e-9
SLOT_EDGE_NS = 35e-9


def counted_edges(folder, offsets):
    """Clock edges from each hit to the edge whose samples start the discharge, per channel and offset.

    Slot k of the deck holds the hit at 35 ns + 60 ns k + its offset, channel A's slots
    first. After each edge the control decodes hit_sampled, which channel B inverts, or
    seen_sampled, so the registers are read once they have settled, 3 ns after each edge at
    the clk port. Also returns each channel's mean delay from SW to its hit flip-flop's output.
    """
    level = supply() / 2
    waves = measure.read_waveform(folder / "aperture.txt", APERTURE_WAVES)
    time = waves["time"]
    edges = measure.crossings(time, waves["clock"], level, 1)
    counts, delays = {}, {}
    for index, (channel, offset) in enumerate((channel, offset) for channel in CHANNEL_EDGES for offset in offsets):
        direction = CHANNEL_EDGES[channel]
        expected = SLOT_EDGE_NS + SLOT_NS * index + offset * 1e-9
        near = [hit for hit in measure.crossings(time, waves["sw"], level, direction) if abs(hit - expected) < 1e-9]
        if len(near) != 1:
            raise MeasureError(f"slot {index + 1} should hold one {'rising' if direction > 0 else 'falling'} "
                               f"SW edge near {expected * 1e9:.2f} ns, found {len(near)}")
        hit = near[0]
        nearest = edges[np.argmin(np.abs(edges - hit))]
        if abs((hit - nearest) * 1e9 - offset) > 0.004:
            raise MeasureError(f"a hit lies {(hit - nearest) * 1e9:+.3f} ns from its edge, not {offset:+.2f} ns")

        def taken(at):
            sampled = np.interp(at, time, waves[f"{channel}_hit_sampled"]) > level
            seen = np.interp(at, time, waves[f"{channel}_seen_sampled"]) > level
            return sampled != (direction < 0) or seen

        if taken(nearest - 7e-9):
            raise MeasureError(f"channel {channel.upper()}: the hit {offset:+.2f} ns from the edge at "
                               f"{nearest * 1e9:.3f} ns was sampled before it came")
        counted = 0
        for edge in edges[edges > nearest - 1e-9][:3]:
            if edge > hit:
                counted += 1
            if taken(edge + 3e-9):
                break
        else:
            raise MeasureError(f"channel {channel.upper()}: the hit {offset:+.2f} ns from the edge at "
                               f"{nearest * 1e9:.3f} ns was never taken")
        print(f"channel {channel.upper()}, hit {offset:+.2f} ns from the edge at {nearest * 1e9:.3f} ns: "
              f"taken at the edge at {edge * 1e9:.3f} ns, {counted} clock edge{'s' * (counted != 1)} counted")
        counts[(channel, offset)] = counted
        seen_at = measure.first_after(measure.crossings(time, waves[f"{channel}_hit_seen"], level, 1), hit,
                                      f"rise of channel {channel.upper()}'s hit flip-flop")
        delays.setdefault(channel, []).append(seen_at - hit)
    return counts, {channel: float(np.mean(values)) for channel, values in delays.items()}


def offset_name(offset):
    return f"{'before' if offset < 0 else 'after'}_{abs(offset):.2f}".replace(".", "p")


def aperture(folder):
    """One clock edge must be counted for every hit of the aperture bench, on both channels."""
    counts, delays = counted_edges(folder, APERTURE_OFFSETS_NS)
    figures = {f"edges_{channel}_{offset_name(offset)}": counted for (channel, offset), counted in counts.items()}
    for channel, delay in delays.items():
        figures[f"hit_seen_{channel}_ps"] = delay * 1e12
    figures["hit_seen_b_minus_a_ps"] = figures["hit_seen_b_ps"] - figures["hit_seen_a_ps"]
    return figures


# Hits of the aperture sweep, in ns from the clock edge
SWEEP_OFFSETS_NS = (-0.02, -0.01, 0.01, 0.02, 0.03, 0.04, 0.05, 0.06)


def aperture_sweep(folder):
    """The two sweep steps between which the decision lies, in ps after the clock edge, per channel.

    A hit taken at the edge it follows counts no edge and reads one period short.
    """
    counts, _ = counted_edges(folder, SWEEP_OFFSETS_NS)
    figures = {}
    for channel in CHANNEL_EDGES:
        found = [counts[(channel, offset)] for offset in SWEEP_OFFSETS_NS]
        short = [offset for offset, counted in zip(SWEEP_OFFSETS_NS, found) if counted == 0]
        late = [offset for offset, counted in zip(SWEEP_OFFSETS_NS, found) if counted == 2]
        name = f"channel {channel.upper()}"
        if late:
            raise MeasureError(f"{name}: hits {late} ns from the edge were counted one edge late")
        if any(offset < 0 for offset in short) or short != [offset for offset in SWEEP_OFFSETS_NS
                                                            if 0 < offset <= max(short, default=0)]:
            raise MeasureError(f"{name}: the hits read short ({short} ns) do not form one run from the edge")
        after = [offset for offset in SWEEP_OFFSETS_NS if offset > max(short, default=0)]
        if not after:
            raise MeasureError(f"{name}: every hit after the edge read short, so the sweep does not reach the decision")
        figures[f"decision_{channel}_after_min_ps"] = max(short, default=0) * 1e3
        figures[f"decision_{channel}_after_max_ps"] = after[0] * 1e3
    return figures


# Hold while armed

# Half an LSB of input, the error allowed at the hold limit
HOLD_LIMIT_PS = 125.0


def discharges(path, level, count=2):
    """Discharge start to TRIP of every conversion in a hold run."""
    waves = measure.read_waveform(path, ["charge", "discharge", "trip", "ramp"])
    time = waves["time"]
    starts = measure.crossings(time, waves["discharge"], level, 1)
    if len(starts) != count:
        raise MeasureError(f"{path.name} should hold {count} discharges, found {len(starts)}")
    trips = measure.crossings(time, waves["trip"], level, 1)
    return [measure.first_after(trips, start + TRIP_BLANK, f"TRIP rise in {path.name}") - start for start in starts]


# Discharges of each hold run: the refresh adds its warm-up
HOLD_DISCHARGES = {"reference": 2, "limit": 2, "refresh": 3}


def hold(folder):
    """Errors of a hit at the hold limit, with and without a refresh and its warm-up, against a hit
    20 ns after the auto-zero.

    The first conversion of the reference run starts from the operating point, and its error
    against the second is printed too, with no limit.
    """
    level = supply() / 2
    first, reference = discharges(folder / "hold_reference.txt", level, HOLD_DISCHARGES["reference"])
    figures = {}
    for case in ("limit", "refresh"):
        error = (discharges(folder / f"hold_{case}.txt", level, HOLD_DISCHARGES[case])[-1] - reference) / NOMINAL_FACTOR
        figures[f"{case}_error_ps"] = error * 1e12
    for name, value in figures.items():
        print(f"{name}: {value:+.1f} ps against a hit 20 ns after the auto-zero")
    figures["first_error_ps"] = (first - reference) / NOMINAL_FACTOR * 1e12
    print(f"first_error_ps: {figures['first_error_ps']:+.1f} ps, the first conversion from the operating point")

    judge_listed(figures, HOLD_LIMIT_PS, {f"{case}_error_ps": f"hold_{case}" for case in ("limit", "refresh")})
    return figures


# Conversion memory

MEMORY_LIMIT_PS = 10.0
# Runs of the memory bench, each with the number of hits it holds
MEMORY_RUNS = {"reference": 2, "short": 2, "long": 2, "refresh": 2}
MEMORY_WAVES = ["hit_source", "charge", "discharge", "trip", "ramp", "ready"]
# Case, its run and hit, in the order of the figures
MEMORY_CASES = (("first", "reference", 0), ("prev_short", "short", 1), ("prev_long", "long", 1),
                ("refresh", "refresh", 1))


def hit_conversions(path, level, count=None):
    """Charge interval at the core and stretched time (charge end to TRIP) for every hit of a run.

    Warm-up conversions raise CHARGE with no hit and are passed over.
    """
    waves = measure.read_waveform(path, MEMORY_WAVES)
    time = waves["time"]
    hits = measure.crossings(time, waves["hit_source"], level, 1)
    if count is not None and len(hits) != count:
        raise MeasureError(f"{path.name} should hold {count} hits, found {len(hits)}")
    if not len(hits):
        raise MeasureError(f"the hit source never rises in {path.name}")
    charge_rise = measure.crossings(time, waves["charge"], level, 1)
    charge_fall = measure.crossings(time, waves["charge"], level, -1)
    discharge_rise = measure.crossings(time, waves["discharge"], level, 1)
    trips = measure.crossings(time, waves["trip"], level, 1)
    records = []
    for hit in hits:
        start = measure.first_after(charge_rise, hit, f"CHARGE rise after the hit at {hit * 1e9:.3f} ns")
        if start - hit > HIT_TO_CHARGE:
            raise MeasureError(f"the hit at {hit * 1e9:.3f} ns in {path.name} was not taken")
        end = measure.first_after(charge_fall, start, "CHARGE fall")
        discharge_start = measure.first_after(discharge_rise, start, "DISCHARGE rise")
        trip = trip_after_blank(time, waves["trip"], trips, discharge_start, level,
                                f"after the hit at {hit * 1e9:.3f} ns in {path.name}")
        records.append({"hit": hit, "charge": end - start, "stretched": trip - end})
    return records


def input_shift(record, reference):
    """Input-referred shift of a conversion against the reference, from the stretched times.

    The charge interval at the core is the conversion's input, so a difference there is not
    memory and is taken out. It is printed beside each shift.
    """
    return ((record["stretched"] - reference["stretched"]) / NOMINAL_FACTOR
            - (record["charge"] - reference["charge"]))


def memory(folder):
    """Shifts of a T = 15 ns conversion after reset, after T = 10.05 and 19.95 ns and after a
    refresh, each against the second of two T = 15 ns conversions, in ps."""
    level = supply() / 2
    runs = {name: hit_conversions(folder / f"memory_{name}.txt", level, count) for name, count in MEMORY_RUNS.items()}
    reference = runs["reference"][1]
    for name, records in runs.items():
        for number, record in enumerate(records, 1):
            print(f"run {name}, hit {number} at {record['hit'] * 1e9:.3f} ns: charge at the core "
                  f"{record['charge'] * 1e9:.4f} ns, charge end to TRIP {record['stretched'] * 1e9:.3f} ns")
    figures = {f"{case}_ps": input_shift(runs[run][index], reference) * 1e12 for case, run, index in MEMORY_CASES}
    worst_case = max(figures, key=lambda name: abs(figures[name]))
    figures["worst_ps"] = figures[worst_case]
    for case, run, index in MEMORY_CASES:
        figures[f"{case}_charge_ps"] = (runs[run][index]["charge"] - reference["charge"]) * 1e12
    return figures


def memory_sequence(folder):
    """Shifts of the conversions of a row of T = 15 ns hits against the last, in ps."""
    records = hit_conversions(folder / "memory_sequence.txt", supply() / 2)
    if len(records) < 2:
        raise MeasureError("the sequence needs two hits at least")
    figures = {}
    for number, record in enumerate(records[:-1], 1):
        figures[f"conversion{number}_ps"] = input_shift(record, records[-1]) * 1e12
    return figures


def judge_listed(figures, limit, rows):
    """Fail on a figure in ps past the limit unless its row is a listed miss, and on a listed row that is met.

    rows maps each judged figure to its row in signoff/pending.
    """
    listed = pending_rows()
    problems = []
    for name, row in rows.items():
        missed = abs(figures[name]) > limit
        if missed and row in listed:
            print(f"{row}: missed, a listed miss in signoff/pending ({name} {figures[name]:+.1f} ps "
                  f"against {limit:g} ps)")
        elif missed:
            problems.append(f"{name} is {figures[name]:+.1f} ps, more than {limit:g} ps")
        elif row in listed:
            problems.append(f"{row} stands in signoff/pending, but {name} is met")
    if problems:
        raise MeasureError("; ".join(problems))


def memory_run(path, level):
    """(previous interval, interval, discharge start to TRIP) of a memory run's two conversions.

    The first discharge must end after its own trip, as the control ends it, so that the
    auto-zero in between starts from a comparator that has tripped.
    """
    waves = measure.read_waveform(path, ["charge", "discharge", "trip", "ramp"])
    time = waves["time"]
    rises = measure.crossings(time, waves["charge"], level, 1)
    falls = measure.crossings(time, waves["charge"], level, -1)
    starts = measure.crossings(time, waves["discharge"], level, 1)
    ends = measure.crossings(time, waves["discharge"], level, -1)
    if len(rises) != 2 or len(falls) != 2 or len(starts) != 2:
        raise MeasureError(f"{path.name} should hold two charges and two discharges, found "
                           f"{len(rises)}, {len(falls)} and {len(starts)} edges")
    trips = measure.crossings(time, waves["trip"], level, 1)
    first_trip = measure.first_after(trips, starts[0] + TRIP_BLANK, f"first TRIP rise in {path.name}")
    first_end = measure.first_after(ends, starts[0], f"end of the first discharge in {path.name}")
    if first_trip >= first_end:
        raise MeasureError(f"the first discharge in {path.name} ended at {first_end * 1e9:.1f} ns, "
                           f"before its trip")
    if first_end >= rises[1]:
        raise MeasureError(f"the first discharge in {path.name} runs into the second charge")
    second = measure.first_after(trips, starts[1] + TRIP_BLANK, f"second TRIP rise in {path.name}")
    return falls[0] - rises[0], falls[1] - rises[1], second - starts[1]


def pending_rows(path=Path("signoff/pending")):
    """The project's own rows of the pending list, those with no colon in their key."""
    if not path.is_file():
        raise MeasureError(f"no {path}")
    keys = [line.split()[0] for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    return {key for key in keys if ":" not in key}


def recovery(folder):
    """A conversion with no trip, a hit 1 us later that must be ignored, then two hits of the
    same interval 2 us and 3 us after the first."""
    level = supply() / 2
    waves = measure.read_waveform(folder / "recovery.txt", CONVERT_WAVES)
    time = waves["time"]
    hits = measure.crossings(time, waves["hit_source"], level, 1)
    if len(hits) != 4:
        raise MeasureError(f"the recovery bench gives four hits, found {len(hits)}")
    ignored = hits[1]
    if np.interp(ignored, time, waves["ready"]) > level:
        raise MeasureError(f"READY is high at the hit {ignored * 1e9:.3f} ns after the time-out")
    late = measure.crossings(time, waves["charge"], level, 1)
    if any(ignored <= rise < ignored + HIT_TO_CHARGE for rise in late):
        raise MeasureError(f"the hit at {ignored * 1e9:.3f} ns, before READY, raised CHARGE")
    records = conversions(waves, level, [hits[0], hits[2], hits[3]])
    timeout, after, reference = records
    for name, record in zip(("time-out", "after", "reference"), records):
        print(f"{name}: hit at {record['hit'] * 1e9:.3f} ns, T {record['interval'] * 1e9:.3f} ns, code {record['code']}"
              + " OVERFLOW" * record["overflow"] + f", READY {record['ready'] * 1e9:.1f} ns after the hit")
    print(f"ignored: hit at {ignored * 1e9:.3f} ns with READY low")
    if not timeout["overflow"] or timeout["code"] != 2 ** CODE_BITS - 1:
        raise MeasureError("the conversion with no trip did not end in OVERFLOW with code 127")
    if timeout["hit"] + timeout["ready"] >= after["hit"]:
        raise MeasureError("READY came after the hit that follows the ignored one")
    if after["overflow"] or reference["overflow"]:
        raise MeasureError("a conversion after the time-out overflowed")
    if abs(after["code"] - reference["code"]) > CODE_TOLERANCE_LSB:
        raise MeasureError(f"the code after the time-out is {after['code']}, against {reference['code']} a microsecond later")
    return {"timeout_ready_ns": timeout["ready"] * 1e9,
            "code_after": after["code"],
            "code_reference": reference["code"]}


# Crosstalk

CROSSTALK_LIMIT_PS = 25.0
CROSSTALK_WAVES = ["charge", "discharge", "trip", "ramp"]


def charged_conversions(path, level, count):
    """Charge interval at the core and stretched time (charge end to TRIP) of every conversion of
    a run with count charges, the first of which is the warm-up and is passed over."""
    waves = measure.read_waveform(path, CROSSTALK_WAVES)
    time = waves["time"]
    rises = measure.crossings(time, waves["charge"], level, 1)
    if len(rises) != count:
        raise MeasureError(f"{path.name} should hold {count} charges, found {len(rises)}")
    falls = measure.crossings(time, waves["charge"], level, -1)
    discharge_rise = measure.crossings(time, waves["discharge"], level, 1)
    trips = measure.crossings(time, waves["trip"], level, 1)
    records = []
    for start in rises[1:]:
        end = measure.first_after(falls, start, f"CHARGE fall in {path.name}")
        discharge_start = measure.first_after(discharge_rise, end - 1e-9, f"DISCHARGE rise in {path.name}")
        trip = trip_after_blank(time, waves["trip"], trips, discharge_start, level,
                                f"at {discharge_start * 1e9:.1f} ns in {path.name}")
        records.append({"hit": start, "charge": end - start, "stretched": trip - end})
    return records


def crosstalk(folder, offsets, conversions):
    """Shifts of channel B's conversions with a hit of channel A at each offset, against B alone, in ps.

    offsets maps each case to A's hit in ns from B's first hit; each run holds a warm-up and
    the given number of conversions of B. The worst shift is taken by magnitude.
    """
    if not offsets:
        raise MeasureError("the crosstalk bench needs one offset of channel A at least")
    level = supply() / 2
    alone = charged_conversions(folder / "crosstalk_alone.txt", level, conversions + 1)
    figures, worst = {}, None
    for name, offset in sorted(offsets.items(), key=lambda item: item[1]):
        records = charged_conversions(folder / f"crosstalk_{name}.txt", level, conversions + 1)
        shifts = [input_shift(record, reference) * 1e12 for record, reference in zip(records, alone)]
        print(f"A's hit {offset:+.0f} ns from B's: B shifts " + ", ".join(f"{shift:+.2f}" for shift in shifts)
              + " ps, conversion by conversion")
        for number, shift in enumerate(shifts, 1):
            if worst is None or abs(shift) > abs(worst[0]):
                worst = (shift, offset, number)
    figures["worst_ps"], figures["worst_offset_ns"], figures["worst_conversion"] = worst
    return figures


def supply_current(folder):
    """Largest mean supply current over the windows that windows.txt names, in uA.

    Each line gives a window's name, start and stop in s, its kind and the waveform file of
    its run, which holds the supply current and each channel's VALID. A window marked
    'conversion' must hold one rising edge of VALID on every channel and one marked 'idle'
    none, so that the current is that of the sequence the window claims.
    """
    level = supply() / 2
    windows_file = folder / "windows.txt"
    if not windows_file.is_file():
        raise MeasureError(f"no {windows_file.name} in {folder}")
    means = {}
    for line in windows_file.read_text().splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(\S+)\s+(\S+)\s+(idle|conversion)\s+(\S+)\s*", line)
        if not match:
            raise MeasureError(f"unreadable window line: {line!r}")
        try:
            start, stop = float(match[2]), float(match[3])
        except ValueError:
            raise MeasureError(f"unreadable window times: {line!r}") from None
        valid_names = [f"valid_{channel}" for channel in CHANNEL_EDGES]
        waves = measure.read_waveform(folder / match[5], ["current", *valid_names])
        time, current = waves["time"], waves["current"]
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {match[1]} lies outside its run")
        for name in valid_names:
            edges = sum(start < edge < stop for edge in measure.crossings(time, waves[name], level, 1))
            if edges != (match[4] == "conversion"):
                raise MeasureError(f"window {match[1]} is marked {match[4]} and holds {edges} rising edges "
                                   f"of {name.upper()}")
        inside = (time > start) & (time < stop)
        grid = np.concatenate([[start], time[inside], [stop]])
        values = np.interp(grid, time, current)
        means[match[1]] = abs(np.trapezoid(values, grid) / (stop - start)) * 1e6
    if not means:
        raise MeasureError(f"{windows_file.name} names no window")
    for name, value in means.items():
        print(f"window {name}: mean supply current {value:.2f} uA")
    return {"current_ua": measure.worst(list(means.values()), "max")}


# Start-up

STARTUP_NETS = [f"{net}_{channel}" for channel in CHANNEL_EDGES for net in ("vbp", "vbpc", "vbnc", "vbt", "vref")]
# A bias net counts as settled once it stays this close to its operating point.
SETTLED_V = 2e-3


def startup(folder):
    """Time from the end of the supply ramp until every bias net stays within 2 mV of its
    operating point at the full supply, in us, the worst net giving the figure.

    startup_op.txt holds the operating point of each net in STARTUP_NETS and startup.txt
    the transient from zero, with VDD first. A net still outside the band at the end of
    the run has not settled, and the bench fails.
    """
    path = folder / "startup_op.txt"
    if not path.is_file():
        raise MeasureError(f"no {path.name} in {folder}")
    try:
        operating = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path.name} is not a numeric wrdata file: {error}") from None
    if operating.shape != (1, 2 * len(STARTUP_NETS)) or not np.all(np.isfinite(operating)):
        raise MeasureError(f"{path.name} does not hold one value for each of {len(STARTUP_NETS)} nets")
    operating = dict(zip(STARTUP_NETS, operating[0, 1::2]))
    waves = measure.read_waveform(folder / "startup.txt", ["vdd", *STARTUP_NETS])
    time = waves["time"]
    ramp_end = measure.first_after(measure.crossings(time, waves["vdd"], 0.999 * supply(), 1), 0.0,
                                   "VDD at its level")
    figures = {}
    for net in STARTUP_NETS:
        outside = np.abs(waves[net] - operating[net]) > SETTLED_V
        if outside[-1]:
            raise MeasureError(f"{net.upper()} ends {(waves[net][-1] - operating[net]) * 1e3:+.1f} mV from its "
                               f"operating point {operating[net]:.4f} V at {time[-1] * 1e6:.0f} us")
        last = np.flatnonzero(outside)
        settled = time[last[-1] + 1] if len(last) else time[0]
        figures[f"{net}_settle_us"] = max(settled - ramp_end, 0.0) * 1e6
        print(f"{net.upper()}: operating point {operating[net]:.4f} V, within {SETTLED_V * 1e3:.0f} mV "
              f"from {figures[f'{net}_settle_us']:.1f} us after the ramp")
    figures["settle_us"] = max(figures.values())
    return figures


BENCHES = {"startup": startup, "stretch": stretch, "mismatch": mismatch, "convert": convert,
           "recovery": recovery, "aperture": aperture, "aperture_sweep": aperture_sweep, "hold": hold}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m gavrel.benchpost {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]](run_folder())
    except MeasureError as error:
        print(f"{argv[0]} bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
