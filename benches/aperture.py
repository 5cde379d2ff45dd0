#!/usr/bin/env python3
"""Aperture bench at each corner named: one clock edge counted for every hit, or a failure."""

import re
import subprocess
import sys
from pathlib import Path

FIGURES = ("edges_before_0p90", "edges_before_0p05", "edges_after_0p05", "edges_after_0p90")


def counts(corner):
    folder = Path("build/aperture") / corner
    post = folder / "spec/aperture" / corner / "post.log"
    printed = dict(re.findall(r"(?m)^(\w+) = (\S+)$", post.read_text())) if post.is_file() else {}
    return {name: printed.get(name) for name in FIGURES}


def main(corners):
    if not corners:
        print("usage: benches/aperture.py CORNER ...", file=sys.stderr)
        return 2
    runs = {corner: subprocess.Popen(["signoff", "sim", "signoff/gavrel.toml", "aperture", "--corner", corner,
                                      "--out", f"build/aperture/{corner}"],
                                     stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
            for corner in corners}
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
            verdict = "right" if value == "1" else "WRONG"
            wrong += value != "1"
            print(f"aperture {corner}: {name} = {value} ({verdict}, one edge expected)")
    print(f"aperture: {wrong} wrong count{'s' * (wrong != 1)} or failed runs")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
