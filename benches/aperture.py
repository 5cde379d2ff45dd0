#!/usr/bin/env python3
"""Aperture bench at each corner named: one clock edge counted for every hit of both channels, or a failure.

A wrong count whose row aperture_FIGURE_CORNER stands in signoff/pending is a listed miss,
and such a row whose count is right fails. The offset between the channels that the routed
charge paths give (front_end_delays.txt) is judged the same way against 0.25 LSB, with rows
channel_offset_LIBERTYCORNER.
"""

import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from gavrel.benchpost import pending_rows  # noqa: E402
from gavrel.measure import MeasureError  # noqa: E402

DELAYS = ROOT / "build/flow/front_end_delays.txt"
CHANNEL_OFFSET_LIMIT_LSB = 0.25

FIGURES = tuple(f"edges_{channel}_{side}" for channel in "ab"
                for side in ("before_0p90", "before_0p05", "after_0p05", "after_0p90"))


def counts(corner):
    folder = Path("build/aperture") / corner
    post = folder / "spec/aperture" / corner / "post.log"
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", post.read_text())) if post.is_file() else {}
    return {name: printed.get(name) for name in FIGURES}


def channel_offsets(path=DELAYS):
    """{Liberty corner: charge interval of channel B less A, in LSB} from the front end's delay table."""
    if not Path(path).is_file():
        raise MeasureError(f"no {path}; run make front-end")
    lines = Path(path).read_text().splitlines()
    header = [line for line in lines if line.startswith("| From | To |")]
    row = [line for line in lines if line.startswith("| B less A (LSB) |")]
    if len(header) != 1 or len(row) != 1:
        raise MeasureError(f"{path} has no single corner header and B less A (LSB) row")
    corners = re.findall(r"\w+ (\w+_\w+_\w+) \(ps\)", header[0])
    cells = [cell.strip() for cell in row[0].strip("|").split("|")[1:]]
    if not corners or len(cells) != len(corners):
        raise MeasureError(f"{path}: {len(cells)} offsets for {len(corners)} corners")
    try:
        return {corner: float(cell) for corner, cell in zip(corners, cells)}
    except ValueError:
        raise MeasureError(f"{path}: unreadable offsets {cells}") from None


def judge_offsets(offsets, listed):
    """Number of offsets past the limit that are not listed, plus listed rows that are met."""
    wrong = 0
    for corner, value in offsets.items():
        row = f"channel_offset_{corner}"
        missed = abs(value) > CHANNEL_OFFSET_LIMIT_LSB
        if missed and row in listed:
            verdict = f"past {CHANNEL_OFFSET_LIMIT_LSB} LSB, a listed miss in signoff/pending as {row}"
        elif missed:
            verdict = f"past {CHANNEL_OFFSET_LIMIT_LSB} LSB"
            wrong += 1
        elif row in listed:
            verdict = f"within {CHANNEL_OFFSET_LIMIT_LSB} LSB, but {row} stands in signoff/pending"
            wrong += 1
        else:
            verdict = f"within {CHANNEL_OFFSET_LIMIT_LSB} LSB"
        print(f"channel offset at {corner}: B less A {value:+.2f} LSB ({verdict})")
    return wrong


def main(corners):
    if not corners:
        print("usage: benches/aperture.py CORNER ...", file=sys.stderr)
        return 2
    runs = {corner: subprocess.Popen(["signoff", "sim", "signoff/gavrel.toml", "aperture", "--corner", corner,
                                      "--out", f"build/aperture/{corner}"],
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for corner in corners}
    try:
        listed = pending_rows()
    except MeasureError as error:
        print(f"aperture: {error}", file=sys.stderr)
        return 1
    wrong = 0
    for corner, run in runs.items():
        output, _ = run.communicate()
        found = counts(corner)
        if run.returncode != 0 or None in found.values():
            print(output, end="")
            print(f"aperture {corner}: the run failed or printed no count")
            wrong += 1
            continue
        for name, value in found.items():
            row = f"aperture_{name}_{corner}"
            if value != "1" and row in listed:
                verdict = f"WRONG, a listed miss in signoff/pending as {row}"
            elif value != "1":
                verdict = "WRONG"
                wrong += 1
            elif row in listed:
                verdict = f"right, but {row} stands in signoff/pending"
                wrong += 1
            else:
                verdict = "right"
            print(f"aperture {corner}: {name} = {value} ({verdict}, one edge expected)")
    try:
        wrong += judge_offsets(channel_offsets(), listed)
    except MeasureError as error:
        print(f"aperture: {error}")
        wrong += 1
    print(f"aperture: {wrong} wrong count{'s' * (wrong != 1)}, failed runs, offsets or stale rows")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
