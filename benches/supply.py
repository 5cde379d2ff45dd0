#!/usr/bin/env python3
"""Supply bench: the two-channel macro with its routed control on the kit's transistor cells."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gavrel import benchpost  # noqa: E402
from gavrel.measure import MeasureError  # noqa: E402
from gavrel.spicedeck import DeckError, deck_head, environment, finish, prepare, start, without_includes  # noqa: E402

CONTROL = ROOT / "build/flow/gavrel_pingpong_routed.spice"
BENCH_CELLS = ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"]

# Each window of 1 us is its own deck, so the three run side by side. Every deck starts from
# reset and its warm-up, and READY returns 1095 ns after the start, at the 107th clock edge
# after the reset is released. A conversion window
# starts at channel A's hit on the rising edge of SW, and channel B's hit on the falling edge
# follows at a duty cycle of about 10 %, so both conversions fall inside the window.
# The bench's clock source crosses mid-supply at 5.1 ns and every 10 ns after. Each hit
# crosses 0.5 ns from one of its edges, clear of both channels' first-edge decision points,
# 0 to 10 ps (channel B) and 50 to 60 ps (channel A) after the edge at tt_27C_1v80, the
# bench's corner (make aperture-sweep): the short window's hits come 0.5 ns before an edge
# (T = 10.5 ns), the long window's 0.5 ns after one (T = 19.5 ns).
# name: (SW rising and falling crossings in ns or None, kind, window start in ns)
WINDOWS = {
    "armed": (None, "idle", 1100.0),
    "short": ((1104.6, 1194.6), "conversion", 1104.6),
    "long": ((1105.6, 1205.6), "conversion", 1105.6),
}
WINDOW_NS = 1000.0
CLOCK_FIRST_EDGE_NS = 5.1
CLOCK_PERIOD_NS = 10.0


def control_cells(path=CONTROL):
    """Kit cells that the routed control instantiates."""
    if not Path(path).is_file():
        raise DeckError(f"no routed control at {path}; run make routed-control")
    return sorted(set(re.findall(r"\bsky130_fd_sc_hd__\w+", Path(path).read_text())))


def sw_source(edges_ns):
    if edges_ns is None:
        return "vsw sw_source 0 0"
    rise, fall = edges_ns
    points = " ".join(f"{time - 0.1:.2f}n {low} {time + 0.1:.2f}n {high}"
                      for time, low, high in ((rise, 0, "{vdd}"), (fall, "{vdd}", 0)))
    return f"vsw sw_source 0 pwl(0 0 {points})"


def with_reltol(body, reltol):
    """The drive with its relative tolerance set to reltol, for a run that checks the figure
    against a tighter tolerance (make supply-reltol)."""
    if reltol is None:
        return body
    text, count = re.subn(r"(?m)^(\.options\b.*\breltol=)\S+", lambda match: match[1] + reltol, body)
    if count != 1:
        raise DeckError(f"the supply drive sets reltol on {count} .options lines, not one")
    return text


def window_deck(env, folder, name, reltol=None):
    edges_ns, kind, start_ns = WINDOWS[name]
    stop_ns = start_ns + WINDOW_NS
    body = with_reltol(without_includes(ROOT / "benches/supply_drive.spice"), reltol)
    return (deck_head(f"Gavrel supply bench: window {name}", env, folder, "gavrel_pingpong.spice")
            + f".include {CONTROL}\n" + body + f"""
{sw_source(edges_ns)}

.control
set num_threads=1
save i(vvdd) valid_a valid_b
tran 20p {stop_ns + 5:.0f}n 0 1n
wrdata supply_{name}.txt i(vvdd) v(valid_a) v(valid_b)
.endc
.end
""")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--reltol", help="relative tolerance in place of the drive's own")
    args = parser.parse_args(argv)
    if args.reltol is not None:
        try:
            if not 0 < float(args.reltol) < 1:
                parser.error(f"--reltol {args.reltol} lies outside 0 to 1")
        except ValueError:
            parser.error(f"--reltol {args.reltol} is not a number")
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        prepare(folder, sorted(set(BENCH_CELLS + control_cells())))
        runs = {name: start(folder, f"supply_{name}", window_deck(env, folder, name, args.reltol)) for name in WINDOWS}
        for name, process in runs.items():
            finish(folder, f"supply_{name}", process)
        (folder / "windows.txt").write_text("".join(
            f"{name} {start_ns * 1e-9:.6e} {(start_ns + WINDOW_NS) * 1e-9:.6e} {kind} supply_{name}.txt\n"
            for name, (_, kind, start_ns) in WINDOWS.items()))
        figures = benchpost.supply_current(folder)
    except (DeckError, MeasureError) as error:
        print(f"supply bench failed: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
