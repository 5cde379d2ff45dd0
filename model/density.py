"""Code-density DNL and INL of the Gavrel conversion from the model, one block-run file a corner."""

import argparse
import sys
from pathlib import Path

import numpy as np

from model.gavrel_model import T_MAX, T_MIN, ModelError, code, read_block_runs

MIN_HITS = 1_000_000
# Codes this many sigmas of jitter from either end of the range are dropped with the end codes.
EDGE_SIGMAS = 5


def draw_sequence(hits, seed):
    """Intervals uniform over (T_MIN, T_MAX] in sequence, and a jitter draw for each hit.

    One extra interval is drawn ahead of the first hit to be its previous one, so the
    intervals hold hits + 1 values.
    """
    rng = np.random.default_rng(seed)
    intervals = T_MAX - (T_MAX - T_MIN) * rng.random(hits + 1)
    return intervals, rng.standard_normal(hits)


def draw_codes(p, hits, seed):
    """Codes of a sequence of random hits, each following the one before through the memory term."""
    intervals, noise = draw_sequence(hits, seed)
    codes, overflow = code(p, intervals[1:], noise, t_previous=intervals[:-1])
    if np.any(overflow):
        raise ModelError(f"{p.corner}: {int(np.sum(overflow))} of {hits} hits overflow")
    return codes


def inner_codes(p):
    """First and last code that the input range covers wholly, jitter and memory included."""
    first = max(code(p, T_MIN, EDGE_SIGMAS, t_previous=previous)[0] for previous in (T_MIN, T_MAX))
    last = min(code(p, T_MAX, -EDGE_SIGMAS, t_previous=previous)[0] for previous in (T_MIN, T_MAX))
    return first + 1, last - 1


def code_density(codes, first, last):
    """(code, hits, dnl, inl) arrays over codes first to last, in LSB."""
    if last - first < 1:
        raise ModelError(f"no codes wholly inside the range ({first} to {last})")
    counts = np.bincount(codes, minlength=last + 1)[first:last + 1]
    if counts.mean() == 0:
        raise ModelError("no hits in the inner codes")
    dnl = counts / counts.mean() - 1
    return np.arange(first, last + 1), counts, dnl, np.cumsum(dnl)


def largest_magnitude(values):
    """The value farthest from zero, with its sign."""
    values = np.asarray(values, float)
    if values.size == 0:
        raise ModelError("no values to take the largest of")
    return float(values[np.argmax(np.abs(values))])


def run_corner(p, hits, seed, out):
    codes = draw_codes(p, hits, seed)
    numbers, counts, dnl, inl = code_density(codes, *inner_codes(p))
    table = np.column_stack([numbers, counts, dnl, inl])
    np.savetxt(out / f"density_{p.corner}.csv", table, fmt=["%d", "%d", "%.6f", "%.6f"],
               delimiter=",", header="code,hits,dnl,inl", comments="")
    bound = 1 / np.sqrt(counts.mean())
    print(f"density {p.corner}: dnl_max = {largest_magnitude(dnl):.4f} lsb, "
          f"inl_max = {largest_magnitude(inl):.4f} lsb, hits = {hits}, seed = {seed}, "
          f"bound = {bound:.4f} lsb")
    return dnl, inl, bound


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m model.density", description=__doc__)
    parser.add_argument("--runs", nargs="+", required=True, help="block-run files, one a corner")
    parser.add_argument("--hits", type=int, default=MIN_HITS)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--out", required=True, help="folder for density_CORNER.csv")
    args = parser.parse_args(argv)
    if args.hits < MIN_HITS:
        parser.error(f"--hits {args.hits} is below {MIN_HITS}")

    try:
        corners = [read_block_runs(path) for path in args.runs]
        names = [p.corner for p in corners]
        repeated = sorted({name for name in names if names.count(name) > 1})
        if repeated:
            raise ModelError(f"corner given by more than one file: {', '.join(repeated)}")
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        for p in corners:
            run_corner(p, args.hits, args.seed, out)
    except ModelError as error:
        print(f"density: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
