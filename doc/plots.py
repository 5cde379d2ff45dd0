#!/usr/bin/env python3
"""Datasheet curves from the sign-off run, the crossed-corner run and the code-density run."""

import argparse
import os
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from gavrel import benchpost, measure  # noqa: E402
from model import gavrel_model  # noqa: E402

CORNERS = {"tt_27C_1v80": 1.8, "ss_n40C_1v62": 1.62, "ff_125C_1v98": 1.98}
STYLE = {"tt_27C_1v80": "C0", "ss_n40C_1v62": "C1", "ff_125C_1v98": "C3"}


def figure():
    fig, axis = plt.subplots(figsize=(5.0, 3.2), dpi=100)
    axis.grid(True, linewidth=0.3)
    return fig, axis


def save(fig, path):
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    print(f"wrote {path}")


def with_supply(corner, action, *args):
    os.environ["SIGNOFF_VDD"] = str(CORNERS[corner])
    return action(*args)


# Code against T: the model's transfer, and the convert bench's codes

def code_curve(run, out):
    fig, axis = figure()
    intervals = np.linspace(10.0005e-9, 20e-9, 2000)
    for corner in CORNERS:
        parameters = gavrel_model.read_block_runs(run / "spec/model" / corner / "block_runs.txt")
        codes, _ = gavrel_model.code(parameters, intervals)
        axis.step(intervals * 1e9, codes, where="post", color=STYLE[corner], linewidth=0.8, label=f"model, {corner}")
        for channel, edge in benchpost.CHANNEL_EDGES.items():
            waves = measure.read_waveform(run / "spec/convert" / corner / f"convert_{channel}.txt",
                                          benchpost.CHANNEL_WAVES)
            records = with_supply(corner, benchpost.conversions, waves, CORNERS[corner] / 2, None, "sw_source", edge)
            axis.plot([record["interval"] * 1e9 for record in records], [record["code"] for record in records],
                      "o" if channel == "a" else "s", color=STYLE[corner], markersize=4, fillstyle="none")
    axis.set_xlabel("T (ns)")
    axis.set_ylabel("code")
    axis.set_title("Code against T: model (lines), convert bench (A circles, B squares)", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "code_vs_interval.png")


# INL against T from the stretch bench

def inl_curve(run, out):
    fig, axis = figure()
    for corner in CORNERS:
        intervals, durations = with_supply(corner, benchpost.stretch_runs, run / "spec/stretch" / corner)
        factor, _, residuals = measure.stretch_fit(intervals, durations)
        axis.plot(intervals * 1e9, residuals / factor * 1e12, "o-", color=STYLE[corner], markersize=3,
                  linewidth=0.8, label=corner)
    axis.set_xlabel("T (ns)")
    axis.set_ylabel("INL, input-referred (ps)")
    axis.set_title("Analog INL after a linear fit, stretch bench, extracted core", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "inl.png")


# Stretch factor and systematic offset over the corners and crossings

def stretch_figures(run, crossings):
    rows = {}
    for corner in CORNERS:
        figures = with_supply(corner, benchpost.stretch, run / "spec/stretch" / corner)
        rows[corner] = (figures["factor"], figures["offset_ps"])
    section = re.search(r"(?ms)^## stretch\n(.*?)(?:^## |\Z)", crossings.read_text())
    if not section:
        raise SystemExit(f"plots: no stretch section in {crossings}")
    for line in section[1].splitlines():
        match = re.match(r"(\S+)\s+factor=(\S+), inl_ps=\S+, offset_ps=(\S+)", line)
        if match:
            rows[match[1]] = (float(match[2]), float(match[3]))
        elif line.strip():
            raise SystemExit(f"plots: unread line in {crossings}: {line}")
    return rows


def corner_curve(run, crossings, out):
    rows = stretch_figures(run, crossings)
    names = list(rows)
    fig, (upper, lower) = plt.subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    positions = np.arange(len(names))
    colours = ["C2" if name in CORNERS else "C7" for name in names]
    upper.bar(positions, [rows[name][0] - 40 for name in names], bottom=40, color=colours)
    upper.axhline(39.2, color="k", linewidth=0.5, linestyle="--")
    upper.axhline(40.8, color="k", linewidth=0.5, linestyle="--")
    upper.set_ylabel("stretch factor")
    lower.bar(positions, [rows[name][1] for name in names], color=colours)
    lower.set_ylabel("offset (ps)")
    lower.set_xticks(positions, names, rotation=60, ha="right", fontsize=7)
    for axis in (upper, lower):
        axis.grid(True, linewidth=0.3)
    upper.set_title("Stretch bench: locked corners (green) and crossings (grey)", fontsize=9)
    save(fig, out / "factor_offset.png")


# Code-density DNL from the model

def dnl_curve(density, out):
    fig, axis = figure()
    for corner in CORNERS:
        table = np.genfromtxt(density / f"density_{corner}.csv", delimiter=",", names=True)
        axis.plot(table["code"], table["dnl"], ".-", color=STYLE[corner], markersize=3, linewidth=0.6, label=corner)
    axis.set_xlabel("code")
    axis.set_ylabel("DNL (LSB)")
    axis.set_title("Code-density DNL of the model, 10^6 random hits a corner", fontsize=9)
    axis.legend(fontsize=7)
    save(fig, out / "dnl.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/gavrel"))
    parser.add_argument("--crossings", type=Path, default=Path("build/corners/results.txt"))
    parser.add_argument("--density", type=Path, default=Path("build/density"))
    parser.add_argument("--out", type=Path, default=Path("doc/figures"))
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    try:
        code_curve(args.run, args.out)
        inl_curve(args.run, args.out)
        corner_curve(args.run, args.crossings, args.out)
        dnl_curve(args.density, args.out)
    except (measure.MeasureError, gavrel_model.ModelError, OSError, ValueError) as error:
        raise SystemExit(f"plots: {error}") from None


if __name__ == "__main__":
    main()
