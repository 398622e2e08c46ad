"""Latch-up and wide-line spacing.

Measures two of the kit's rules on the top cell of a GDS (flattened), with the specification's values:
- LU.b: every part of an N+ Activ area outside NWell lies within 20 um of a substrate tie (P+ Activ, pSD,
  outside NWell). Printed: the farthest distance of any N+ part from its nearest tie (straight line).
- wide-line spacing: the space beside a line wider than W, over a parallel run longer than R, is at least S:
  Metal1 0.22 um (W 0.3, R 1), Metal2 to Metal5 0.24 um (W 0.39, R 1), 0.6 um on Metal1 to Metal5 where
  width and run pass 10 um, TopMetal2 5 um (W 5, R 50). Printed: the least such space on each rule.
Shapes must be Manhattan (edges along x and y); anything else cannot be measured and fails.
    python3 layout/kit_rules.py build/layout/precharge.gds [more.gds ...]
Exit 0 when every rule holds on every file, 1 otherwise (a missing or unreadable file fails).
"""
import argparse
import math
import sys

import gdstk

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "pSD": (14, 0), "NWell": (31, 0), "Metal1": (8, 0),
         "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

LU_B = 20.0
# (rule, layer, width above, run above, least space), um
WIDE = [("M1.e", "Metal1", 0.3, 1.0, 0.22), ("M1.f", "Metal1", 10.0, 10.0, 0.6)]
for _n in range(2, 6):
    WIDE += [(f"M{_n}.e", f"Metal{_n}", 0.39, 1.0, 0.24), (f"M{_n}.f", f"Metal{_n}", 10.0, 10.0, 0.6)]
WIDE.append(("TM2.bR", "TopMetal2", 5.0, 50.0, 5.0))

EPS = 1e-4          # um, below the 5 nm grid: "wider than", "above" are strict
PREC = 1e-4


class RuleError(Exception):
    pass


def load(path):
    """{layer name: [polygons]} of the single top cell of a GDS, flattened."""
    try:
        lib = gdstk.read_gds(path)
    except Exception as exc:  # gdstk raises plain errors on missing or garbled files
        raise RuleError(f"cannot read {path}: {exc}")
    tops = lib.top_level()
    if len(tops) != 1:
        raise RuleError(f"{path}: needs one top cell, found {len(tops)}")
    polys = tops[0].get_polygons()
    if not polys:
        raise RuleError(f"{path}: the top cell has no shapes")
    out = {name: [] for name in LAYER}
    for p in polys:
        for name, key in LAYER.items():
            if (p.layer, p.datatype) == key:
                out[name].append(p)
    return out


def merge(polys):
    return gdstk.boolean(polys, [], "or", precision=PREC) if polys else []


def area(polys):
    return sum(p.area() for p in polys)


# ---- LU.b
def lu_b(layers):
    """(farthest distance of N+ Activ outside NWell from a substrate tie in um, or None when there is no
    such N+; inf when there is N+ and no tie)."""
    act, psd, nw = layers["Activ"], layers["pSD"], layers["NWell"]
    out_well = gdstk.boolean(act, nw, "not", precision=PREC)
    nplus = gdstk.boolean(out_well, psd, "not", precision=PREC)
    nplus = [p for p in nplus if p.area() > EPS * EPS]
    if not nplus:
        return None
    ties = gdstk.boolean(out_well, psd, "and", precision=PREC)
    ties = gdstk.boolean(ties, layers["GatPoly"], "not", precision=PREC)
    ties = [p for p in ties if p.area() > EPS * EPS]
    if not ties:
        return math.inf

    def left(d):
        grown = gdstk.offset(ties, d, join="round", tolerance=1e-3, precision=PREC) if d > 0 else ties
        rest = gdstk.boolean(nplus, grown, "not", precision=PREC)
        return area(rest) > 1e-6

    # bisection on the growth that covers every N+ part
    lo, hi = 0.0, 1.0
    while left(hi):
        lo, hi = hi, hi * 2
        if hi > 1e5:
            raise RuleError("LU.b: N+ beyond 100 mm of every tie")
    if not left(0.0):
        return 0.0
    while hi - lo > 0.002:
        mid = (lo + hi) / 2
        if left(mid):
            lo = mid
        else:
            hi = mid
    return round(hi, 3)


# ---- wide-line spacing
def edges(polys):
    """Edges of merged Manhattan polygons as (x0, y0, x1, y1, nx, ny), outward normal (nx, ny)."""
    out = []
    for p in polys:
        pts = [tuple(map(float, q)) for q in p.points]
        s = sum(pts[i][0] * pts[i - 1][1] - pts[i - 1][0] * pts[i][1] for i in range(len(pts)))
        if s > 0:          # clockwise: reverse to counter-clockwise
            pts.reverse()
        n = len(pts)
        for i in range(n):
            (x0, y0), (x1, y1) = pts[i], pts[(i + 1) % n]
            if abs(x0 - x1) < EPS and abs(y0 - y1) < EPS:
                continue
            if abs(x0 - x1) > EPS and abs(y0 - y1) > EPS:
                raise RuleError(f"edge ({x0:.3f}, {y0:.3f})-({x1:.3f}, {y1:.3f}) is not Manhattan")
            dx, dy = x1 - x0, y1 - y0
            ln = math.hypot(dx, dy)
            out.append((x0, y0, x1, y1, round(dy / ln), round(-dx / ln)))
    return out


def span(e):
    """(axis coordinate, low, high) of an edge: y and x range for horizontal, x and y range for vertical."""
    x0, y0, x1, y1, nx, ny = e
    if ny:
        return y0, min(x0, x1), max(x0, x1)
    return x0, min(y0, y1), max(y0, y1)


def wide_edges(metal, width):
    """Parts of the metal's edges that bound a region wider than `width` (opening by a square)."""
    h = (width + EPS) / 2
    core = gdstk.offset(metal, -h, join="miter", precision=PREC)
    if not core:
        return []
    wide = gdstk.offset(core, h, join="miter", precision=PREC)
    wide = gdstk.boolean(wide, metal, "and", precision=PREC)
    out = []
    me = edges(metal)
    for we in edges(wide):
        wa, wlo, whi = span(we)
        for e in me:
            if e[4:] != we[4:]:
                continue
            a, lo, hi = span(e)
            if abs(a - wa) > EPS:
                continue
            l2, h2 = max(lo, wlo), min(hi, whi)
            if h2 - l2 > EPS:
                out.append((a, l2, h2, e[4], e[5]))
    return out


def least_space(metal, width, run):
    """Least space between a wide edge and a facing metal edge over a parallel run above `run`
    (None when no wide line has such a neighbour)."""
    if not metal:
        return None
    merged = merge(metal)
    allE = [span(e) + (e[4], e[5]) for e in edges(merged)]   # fails on a non-Manhattan edge
    wide = wide_edges(merged, width)
    if not wide:
        return None
    best = None
    for a, lo, hi, nx, ny in wide:
        for b, lo2, hi2, mx, my in allE:
            if (mx, my) != (-nx, -ny):
                continue
            d = (b - a) * (nx if nx else ny)   # along the wide edge's outward normal
            if d <= EPS:
                continue
            overlap = min(hi, hi2) - max(lo, lo2)
            if overlap > run + EPS and (best is None or d < best):
                best = d
    return None if best is None else round(best, 4)


def check(path):
    """[(rule, figure text, ok)] for one GDS."""
    layers = load(path)
    rows = []
    d = lu_b(layers)
    if d is None:
        rows.append(("LU.b", "no N+ Activ outside NWell", True))
    else:
        rows.append(("LU.b", f"farthest N+ from a substrate tie = {d:.3f} um (at most {LU_B:g})", d <= LU_B))
    for rule, layer, width, run, space in WIDE:
        s = least_space(layers[layer], width, run)
        if s is None:
            rows.append((rule, f"{layer}: no line wider than {width:g} um with a neighbour over a run "
                               f"above {run:g} um", True))
        else:
            rows.append((rule, f"{layer}: least space beside a line wider than {width:g} um over a run above "
                               f"{run:g} um = {s:.3f} um (at least {space:g})", s >= space - EPS))
    return rows


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds", nargs="+")
    args = ap.parse_args(argv)
    fails = 0
    for path in args.gds:
        try:
            rows = check(path)
        except RuleError as exc:
            print(f"kit_rules.py: FAIL {exc}")
            fails += 1
            continue
        for rule, text, ok in rows:
            print(f"kit_rules.py: {'pass' if ok else 'FAIL'} {path} {rule}: {text}")
            fails += not ok
    print(f"kit_rules.py: {fails} failed" if fails else "kit_rules.py: every rule holds")
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
