#!/usr/bin/env python3
"""The trim's range against the pre-trim offset sigma, taken at the least range over the corners.

Stands in for the goal trim_cover_sigmas where signoff cannot serve it: trim_range is a row with no limit
(stretch), so signoff takes its typical-corner value into the goal, while the row reads "least reach" and the
sigma is measured at ss_hot. This script reads the values.csv of a `signoff run` (every corner's trim_range
and the pretrim_sigma row), and prints

    trim_cover_least_sigmas = least trim_range over the corners / pretrim_sigma
    trim_cover_sigma_corner_sigmas = trim_range at the sigma's corner / pretrim_sigma

The limit is the goal's own, read from the locked limits file. With --pending, an unmet figure passes only
while KEY stands in that pending file, and a met one fails while it still stands there.
Exit 0: figures printed (and the pending rule holds); 1: the pending rule is broken; 2: unreadable input.
"""
import argparse
import csv
import math
import sys
import tomllib

GOAL = "trim_cover_sigmas"


class BadInput(Exception):
    pass


def read_values(path):
    """trim_range by corner and (pretrim sigma, its corner) from a signoff values.csv."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.DictReader(f))
    except OSError as e:
        raise BadInput(f"{path}: {e.strerror}")
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise BadInput(f"{path}: no header with row, where and value")
    ranges, sigma = {}, None
    for r in rows:
        if r["row"] not in ("trim_range", "pretrim_sigma"):
            continue
        try:
            v = float(r["value"])
        except (TypeError, ValueError):
            raise BadInput(f"{path}: {r['row']} at {r['where']}: value {r['value']!r} is not a number")
        if not math.isfinite(v) or v <= 0:
            raise BadInput(f"{path}: {r['row']} at {r['where']}: value {v} is not a positive number")
        if r["row"] == "trim_range":
            if r["where"] in ranges:
                raise BadInput(f"{path}: trim_range at {r['where']} given twice")
            ranges[r["where"]] = v
        else:
            if sigma is not None:
                raise BadInput(f"{path}: pretrim_sigma given twice")
            sigma = (v, r["where"].split(",")[0].strip())
    if not ranges:
        raise BadInput(f"{path}: no trim_range row")
    if sigma is None:
        raise BadInput(f"{path}: no pretrim_sigma row")
    return ranges, sigma


def cover(ranges, sigma):
    """(least ratio, its corner, ratio at the sigma's corner or None)."""
    s, s_corner = sigma
    corner = min(ranges, key=ranges.get)
    same = ranges[s_corner] / s if s_corner in ranges else None
    return ranges[corner] / s, corner, same


def goal_min(limits_path):
    try:
        with open(limits_path, "rb") as f:
            goals = tomllib.load(f).get("goal", [])
    except (OSError, tomllib.TOMLDecodeError) as e:
        raise BadInput(f"{limits_path}: {e}")
    for g in goals:
        if g.get("figure") == GOAL and isinstance(g.get("min"), (int, float)):
            return float(g["min"])
    raise BadInput(f"{limits_path}: no goal {GOAL} with a min")


def pending_keys(path):
    try:
        with open(path) as f:
            return {line.split()[0] for line in f if line.strip() and not line.startswith("#")}
    except OSError as e:
        raise BadInput(f"{path}: {e.strerror}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("values", help="values.csv of a signoff run")
    ap.add_argument("--limits", required=True, help="the locked limits file holding the goal")
    ap.add_argument("--pending", help="the pending file")
    ap.add_argument("--key", default="trim_cover_corners", help="the pending key of this figure")
    a = ap.parse_args(argv)
    try:
        ranges, sigma = read_values(a.values)
        limit = goal_min(a.limits)
        keys = pending_keys(a.pending) if a.pending else None
    except BadInput as e:
        print(f"trim_cover: {e}", file=sys.stderr)
        return 2
    least, corner, same = cover(ranges, sigma)
    print(f"trim_cover_least_sigmas = {least:.4g}   (trim_range {ranges[corner]:g} mV at {corner}, "
          f"pretrim_sigma {sigma[0]:.4g} mV at {sigma[1]}; at least {limit:g})")
    if same is not None:
        print(f"trim_cover_sigma_corner_sigmas = {same:.4g}   (trim_range at {sigma[1]})")
    met = least >= limit
    print(f"trim_cover: {'met' if met else 'NOT met'}")
    if keys is None:
        return 0
    if not met and a.key not in keys:
        print(f"trim_cover: unmet and {a.key} is not in {a.pending}", file=sys.stderr)
        return 1
    if met and a.key in keys:
        print(f"trim_cover: met, and {a.key} still stands in {a.pending}: remove the row", file=sys.stderr)
        return 1
    if not met:
        print(f"trim_cover: open, listed in {a.pending} as {a.key}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
