#!/usr/bin/env python3
"""Crosstalk bench: channel B at T = 15 ns alone and with channel A's hit swept across its conversion."""

import argparse
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gavrel import benchpost  # noqa: E402
from gavrel.measure import MeasureError  # noqa: E402
from gavrel.spicedeck import DeckError, deck_head, environment, prepare, run_decks  # noqa: E402

CELLS_USED = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2"]

# Sequence of the control, driven from sources
# Both channels run one warm-up conversion from the operating point, as after reset. Each
# conversion then follows the control's timing: the discharge ends 30 ns after the nominal
# trip, which also closes the auto-zero switches, and AZ_PRE and AZ_INV open 960 and 970 ns
# after the charge end. The comparator's own trip does not stop the sink here, so every
# deck stops it at the same time.
AZ_PRE_OPEN_NS = 40.0
AZ_INV_OPEN_NS = 50.0
WARMUP_HIT_NS = 60.0
WARMUP_T_NS = 15.0
AZ_PRE_END_NS = 960.0
AZ_INV_END_NS = 970.0
NOMINAL_FACTOR = 40.0
STOP_AFTER_TRIP_NS = 30.0

# Channel B converts T = 15 ns twice, 1 us apart, so a hit of A in B's auto-zero shows in
# B's second conversion. A converts its longest interval, so that its charge overlaps B's
# the longest.
B_HITS_NS = (1100.0, 2100.0)
B_T_NS = 15.0
A_T_NS = 20.0
# A's hit against B's first hit: overlapping charges from 20 ns before, B's ignored edges,
# its discharge, A's charge edges across B's trip near 610 ns, and B's READY
OFFSETS_NS = (-20.0, -10.0, 0.0, 10.0, 20.0, 300.0, 610.0, 985.0)
TAIL_NS = 650.0
# ngspice runs at once, unless GAVREL_JOBS says otherwise
JOBS = int(os.environ.get("GAVREL_JOBS") or 4)

EDGE_NS = 0.2
LINES = ("charge", "discharge", "az_pre", "az_inv")


def conversion(hit_ns, interval_ns):
    """Level changes (time in ns, line, level) of one conversion, the auto-zero closing at its end."""
    charge_end = hit_ns + interval_ns
    stop = charge_end + NOMINAL_FACTOR * interval_ns + STOP_AFTER_TRIP_NS
    return [(hit_ns, "charge", 1), (charge_end, "charge", 0), (charge_end, "discharge", 1),
            (stop, "discharge", 0), (stop, "az_pre", 1), (stop, "az_inv", 1),
            (charge_end + AZ_PRE_END_NS, "az_pre", 0), (charge_end + AZ_INV_END_NS, "az_inv", 0)]


def channel_events(hits):
    """Level changes of one channel: the auto-zero from the operating point, the warm-up, the hits."""
    events = [(AZ_PRE_OPEN_NS, "az_pre", 0), (AZ_INV_OPEN_NS, "az_inv", 0)]
    events += conversion(WARMUP_HIT_NS, WARMUP_T_NS)
    for hit_ns, interval_ns in hits:
        events += conversion(hit_ns, interval_ns)
    return events


def pwl(events, line, initial):
    """PWL source text of one line, each change a 200 ps edge centred on its time."""
    changes = sorted((time, level) for time, name, level in events if name == line)
    points, level, last = ["0 " + ("{vdd}" if initial else "0")], initial, 0.0
    for time, new in changes:
        if new == level:
            continue
        if time - EDGE_NS / 2 <= last:
            raise DeckError(f"two {line} edges closer than {EDGE_NS} ns near {time:.2f} ns")
        low, high = ("{vdd}" if level else "0"), ("{vdd}" if new else "0")
        points.append(f"{time - EDGE_NS / 2:.3f}n {low} {time + EDGE_NS / 2:.3f}n {high}")
        level, last = new, time + EDGE_NS / 2
    return " ".join(points)


def drive(channel, events):
    """Sources of one channel's four control lines, through 50 ohm and kit buffers as in the stretch bench."""
    text = []
    for line in LINES:
        initial = 1 if line.startswith("az") else 0
        node = f"{line}_{channel}"
        text.append(f"v{node} {node}_source 0 pwl({pwl(events, line, initial)})\n"
                    f"r{node} {node}_source {node}_in 50\n"
                    f"x{node} {node}_in 0 0 vdd vdd {node} sky130_fd_sc_hd__buf_2")
    return "\n".join(text)


def cases():
    """A's hits of each case; 'alone' has none."""
    found = {"alone": []}
    for offset in OFFSETS_NS:
        name = f"a{'m' if offset < 0 else 'p'}{abs(offset):g}".replace(".", "p")
        found[name] = [(B_HITS_NS[0] + offset, A_T_NS)]
    return found


def offset_of(name):
    if name == "alone":
        return None
    return (-1 if name[1] == "m" else 1) * float(name[2:].replace("p", "."))


def crosstalk_deck(env, folder, name, a_hits):
    stop = B_HITS_NS[-1] + TAIL_NS
    b_hits = [(hit, B_T_NS) for hit in B_HITS_NS]
    return (deck_head(f"Gavrel crosstalk bench: case {name}", env, folder, "gavrel_pingpong.spice") + f"""
vvdd vdd 0 {{vdd}}
iref vdd iref 10u
xmacro vdd 0 iref charge_a discharge_a az_pre_a az_inv_a ramp_a trip_a
+ charge_b discharge_b az_pre_b az_inv_b ramp_b trip_b gavrel_pingpong

* channel A
{drive("a", channel_events(a_hits))}

* channel B
{drive("b", channel_events(b_hits))}

* TRIP read by kit cells, as in the whole circuit
xread_a trip_a 0 0 vdd vdd trip_read_a sky130_fd_sc_hd__buf_1
xread_b trip_b 0 0 vdd vdd trip_read_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save charge_b discharge_b trip_b ramp_b
tran 20p {stop:.0f}n 0 1n
wrdata crosstalk_{name}.txt v(charge_b) v(discharge_b) v(trip_b) v(ramp_b)
.endc
.end
""")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--cases", help="comma-separated cases (default: every offset and alone)")
    parser.add_argument("--jobs", type=int, default=JOBS, help=f"ngspice runs at once (default {JOBS})")
    args = parser.parse_args(argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        known = cases()
        chosen = args.cases.split(",") if args.cases else list(known)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise DeckError(f"unknown cases: {', '.join(unknown)}")
        if "alone" not in chosen:
            raise DeckError("the case alone is the reference and must run")
        prepare(folder, CELLS_USED)
        run_decks(folder, {f"crosstalk_{name}": crosstalk_deck(env, folder, name, known[name]) for name in chosen},
                  args.jobs)
        figures = benchpost.crosstalk(folder, {name: offset_of(name) for name in chosen if name != "alone"},
                                      len(B_HITS_NS))
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        benchpost.judge_listed(figures, benchpost.CROSSTALK_LIMIT_PS,
                               {"worst_ps": f"crosstalk_{env['SIGNOFF_CORNER']}"})
    except (DeckError, MeasureError) as error:
        print(f"crosstalk bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
