#!/usr/bin/env python3
"""Runs benches at the crossed corners of corners/crossings.toml and tabulates their figures."""

import argparse
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = Path("corners/crossings.toml")
OUT = Path("build/corners")
FIGURE = re.compile(r"^(\w+) (\S+): (.*)$")


def simulate(bench, corner):
    folder = OUT / f"{corner}_{bench}"
    result = subprocess.run(["signoff", "sim", str(CONFIG), bench, "--corner", corner, "--out", str(folder)],
                            capture_output=True, text=True)
    (OUT / f"{corner}_{bench}.log").write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match and match[1] == bench and match[2] == corner:
            pairs = (item.split("=", 1) for item in match[3].split(", "))
            return {name.strip(): value.strip() for name, value in pairs}
    lines = [line for line in (result.stdout + result.stderr).splitlines() if line.strip()]
    return {"failed": lines[-1] if lines else f"exit {result.returncode}, no output"}


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("benches", nargs="+")
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--corner", action="append", help="only these crossings")
    args = parser.parse_args(argv)

    corners = [corner["name"] for corner in tomllib.loads(CONFIG.read_text())["corner"]]
    if args.corner:
        unknown = set(args.corner) - set(corners)
        if unknown:
            parser.error(f"not in {CONFIG}: {', '.join(sorted(unknown))}")
        corners = [corner for corner in corners if corner in args.corner]
    OUT.mkdir(parents=True, exist_ok=True)

    runs = [(bench, corner) for bench in args.benches for corner in corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = dict(zip(runs, pool.map(lambda run: simulate(*run), runs)))

    failed = 0
    lines = []
    for bench in args.benches:
        lines.append(f"## {bench}")
        for corner in corners:
            figures = results[(bench, corner)]
            failed += "failed" in figures
            lines.append(f"{corner:22s} " + ", ".join(f"{name}={value}" for name, value in figures.items()))
        lines.append("")
    report = "\n".join(lines)
    (OUT / "results.txt").write_text(report)
    print(report)
    print(f"{len(runs) - failed} runs gave figures, {failed} failed; logs in {OUT}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
