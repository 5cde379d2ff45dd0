#!/usr/bin/env python3
"""Read the gm/ID tables: current density, gm/gds, V_DSsat and VGS of a device at a chosen gm/ID."""

import argparse
import csv
from pathlib import Path

import numpy as np

TABLES = Path(__file__).resolve().parent / "tables"


def table(device, corner, length):
    path = TABLES / f"{device}_{corner}.csv"
    with open(path) as stream:
        rows = [row for row in csv.DictReader(line for line in stream if not line.startswith("#"))]
    chosen = [row for row in rows if abs(float(row["l_um"]) - length) < 1e-9]
    if not chosen:
        lengths = sorted({float(row["l_um"]) for row in rows})
        raise ValueError(f"{device} has no table at L = {length} um; lengths are {lengths}")
    return {key: np.array([float(row[key]) for row in chosen]) for key in chosen[0]}


def at_gmid(device, corner, length, gmid):
    """Interpolated row at gm/ID on the strong-inversion side of the peak."""
    data = table(device, corner, length)
    peak = int(np.argmax(data["gm_id"]))
    falling = {key: values[peak:] for key, values in data.items()}
    if not falling["gm_id"][-1] <= gmid <= falling["gm_id"][0]:
        raise ValueError(f"gm/ID {gmid} is outside {falling['gm_id'][-1]:.3g} to {falling['gm_id'][0]:.3g}")
    order = np.argsort(falling["gm_id"])
    return {key: float(np.interp(gmid, falling["gm_id"][order], values[order])) for key, values in falling.items()}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("device")
    parser.add_argument("length", type=float)
    parser.add_argument("gmid", type=float)
    parser.add_argument("--corner", default="tt_27C_1v80")
    parser.add_argument("--current", type=float, help="drain current in A, to print the width")
    args = parser.parse_args()
    row = at_gmid(args.device, args.corner, args.length, args.gmid)
    for key, value in row.items():
        print(f"{key:10s} {value:.4g}")
    if args.current:
        print(f"{'w_um':10s} {args.current / row['id_per_w']:.4g}")


if __name__ == "__main__":
    main()
