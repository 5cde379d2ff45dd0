#!/usr/bin/env python3
"""Memory bench: a T = 15 ns conversion after other histories, against one after another T = 15 ns."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gavrel import benchpost  # noqa: E402
from gavrel.measure import MeasureError  # noqa: E402
from gavrel.spicedeck import DeckError, deck_head, environment, finish, prepare, start, without_includes  # noqa: E402

CELLS_USED = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkinv_1",
              "sky130_fd_sc_hd__clkinv_2", "sky130_fd_sc_hd__clkinv_4"]

# Hits sit in slots of 1 us. The second clock edge after a slot's start crosses at 15.1 ns,
# so a hit at 15.1 ns - T into its slot has the interval T. A 15 ns hit at the start of a
# slot comes 15 ns after the READY of a conversion in the slot before, and READY after the
# reset's warm-up comes at about the same time before slot 1, so every measured hit follows
# the same armed time.
SLOT_NS = 1000.0
SLOT_ORIGIN_NS = 100.0
SECOND_EDGE_NS = 15.1
HIT_HIGH_NS = 600.0
REFRESH_HIGH_NS = 30.0
# The refresh follows READY by a few ns, and the hit after its warm-up sits in a later
# slot by the same margin, since the refresh takes an edge or two to act.
REFRESH_AFTER_READY_NS = 988.0
AFTER_REFRESH_NS = 10.0
# From the last hit to the trip of a 15 ns conversion, with margin
TAIL_NS = 700.0


def warmup_count(rtl=ROOT / "rtl/gavrel_control.sv"):
    """Warm-up conversions after reset and refresh, the default of the control's parameter."""
    match = re.search(r"parameter\s+int\s+WarmupConversions\s*=\s*(\d+)", Path(rtl).read_text())
    if not match:
        raise DeckError(f"{rtl} sets no WarmupConversions")
    return int(match[1])


def edge(time_ns, low, high):
    """Three PWL points of an edge that crosses half the supply at time_ns."""
    middle = "{vdd/2}"
    return f"{time_ns - 0.1:.3f}n {low} {time_ns:.3f}n {middle} {time_ns + 0.1:.3f}n {high}"


def pulses(times_ns, width_ns):
    points = ["0 0"]
    for time_ns in times_ns:
        points += [edge(time_ns, 0, "{vdd}"), edge(time_ns + width_ns, "{vdd}", 0)]
    return "\n+ ".join(points)


def cases(warmups):
    """Hits as (hit time, T), both in ns, and refresh pulses in ns, for each case.

    The first hit after reset waits one slot for each warm-up. The refresh comes right
    after the READY of a 19.95 ns conversion, and the hit after its warm-ups as soon as
    READY returns.
    """
    first = warmups

    def hit(slot, interval, late=0.0):
        return slot_start(slot) + late + SECOND_EDGE_NS - interval, interval

    return {
        "reference": {"hits": [hit(first, 15.0), hit(first + 1, 15.0)], "refresh": []},
        "short": {"hits": [hit(first, 10.05), hit(first + 1, 15.0)], "refresh": []},
        "long": {"hits": [hit(first, 19.95), hit(first + 1, 15.0)], "refresh": []},
        "refresh": {"hits": [hit(first, 19.95), hit(first + 1 + warmups, 15.0, AFTER_REFRESH_NS)],
                    "refresh": [slot_start(first) + REFRESH_AFTER_READY_NS]},
        "sequence": {"hits": [hit(max(first, 1) + index, 15.0) for index in range(6)], "refresh": []},
    }


def slot_start(slot):
    return SLOT_ORIGIN_NS + SLOT_NS * slot


def memory_deck(env, folder, name, case, vvp):
    hits = [time_ns for time_ns, _ in case["hits"]]
    refreshes = case["refresh"]
    stop = max(hits) + TAIL_NS
    drive = without_includes(ROOT / "benches/control_drive.spice").replace("$ROOT/build/rtl/gavrel_control.vvp", str(vvp))
    return (deck_head(f"Gavrel memory bench: case {name}", env, folder) + drive + f"""
vhit hit_source 0 pwl({pulses(hits, HIT_HIGH_NS)})
vrefresh refresh_source 0 pwl({pulses(refreshes, REFRESH_HIGH_NS)})
xtrip trip 0 0 vdd vdd trip_control sky130_fd_sc_hd__buf_1

.control
set num_threads=1
save hit_source charge discharge trip ramp ready
tran 20p {stop:.0f}n 0 1n
wrdata memory_{name}.txt v(hit_source) v(charge) v(discharge) v(trip) v(ramp) v(ready)
.endc
.end
""")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--warmups", type=int, help="warm-ups of the control under test (default: the RTL's)")
    parser.add_argument("--vvp", default=str(ROOT / "build/rtl/gavrel_control.vvp"), help="compiled control")
    parser.add_argument("--cases", default="reference,short,long,refresh", help="comma-separated cases")
    args = parser.parse_args(argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        vvp = Path(args.vvp).resolve()
        if not vvp.is_file():
            raise DeckError(f"no compiled control at {vvp}")
        warmups = warmup_count() if args.warmups is None else args.warmups
        chosen = args.cases.split(",")
        known = cases(warmups)
        unknown = [name for name in chosen if name not in known]
        if unknown:
            raise DeckError(f"unknown cases: {', '.join(unknown)}")
        prepare(folder, CELLS_USED)
        print(f"control with {warmups} warm-up conversion{'s' * (warmups != 1)} after reset and refresh")
        runs = {name: start(folder, f"memory_{name}", memory_deck(env, folder, name, known[name], vvp))
                for name in chosen}
        for name, process in runs.items():
            finish(folder, f"memory_{name}", process)
        if chosen == ["sequence"]:
            show(benchpost.memory_sequence(folder))
            return 0
        figures = benchpost.memory(folder)
        show(figures)
        rows = {f"{case}_ps": f"memory_{case}_{env['SIGNOFF_CORNER']}" for case, _, _ in benchpost.MEMORY_CASES}
        benchpost.judge_listed(figures, benchpost.MEMORY_LIMIT_PS, rows)
    except (DeckError, MeasureError) as error:
        print(f"memory bench failed: {error}", file=sys.stderr)
        return 1
    return 0


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
