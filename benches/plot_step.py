#!/usr/bin/env python3
"""Step plot

Plots the step bench: bitline voltage at sense time against count, and the step per count.

Usage: python3 benches/plot_step.py RUN_LOG OUT_PNG [--corner CORNER]

RUN_LOG is the ngspice log of the step bench (benches/step.sp), e.g. the one that
`signoff sim signoff/macsum.toml step --corner tt` leaves in build/signoff/macsum.sim.step/spec/step/tt/run.log.
The bench prints, for each compute cycle N that senses a count, `vc_nN = value` (compute bitline BLB_C at the
SAE rising edge, P = 16) and `vr_nN = value` (reference bitline BLB_R, P = S), and the summary lines
`min_step_mv = value` and `max_swing_mv = value`. Which cycle N senses which count is read from the deck
generator itself (benches/gen_decks.py, step_deck()), not typed here.

Prints a table (count, V_P16, V_PS and the steps) and writes a two-panel PNG of about 800 x 500 px. The title
names the corner (from --corner, or from the log's `Circuit: * run at CORNER, ...` line; both must agree when
both are there) and says that the figures are schematic. Any missing, repeated, unexpected or non-numeric
figure, a summary that disagrees with the per-count values, or a missing file exits non-zero with a one-line
reason.
"""
import argparse
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import gen_decks  # noqa: E402

STEP_LIMIT_MV = 10.0       # the specification's smallest step over counts 0 to 16 (row `step`)
SUMMARY = ("min_step_mv", "max_swing_mv")
SUMMARY_TOL_MV = 0.01      # the bench prints its own summary from the same values; they must agree

LINE = re.compile(r"^\s*(vc|vr)_n(\d+)\s*=\s*(\S+)\s*$", re.IGNORECASE)
SUM_LINE = re.compile(r"^\s*(" + "|".join(SUMMARY) + r")\s*=\s*(\S+)\s*$", re.IGNORECASE)
NAME_ONLY = re.compile(r"^\s*(vc_n\d+|vr_n\d+|" + "|".join(SUMMARY) + r")\b", re.IGNORECASE)
CORNER_LINE = re.compile(r"^Circuit:\s*\*\s*run at\s+([A-Za-z0-9_]+)\s*,", re.IGNORECASE)


class StepLogError(ValueError):
    """A step-bench log that cannot be read as a full set of counts."""


def count_of_cycle():
    """{N: count} for the sensing cycles of the step deck, taken from the measures that
    gen_decks.step_deck() writes: its k-th `meas tran vc_nN` line senses count k (0..ROWS)."""
    ns = []
    for ln in gen_decks.step_deck():
        m = re.match(r"^meas tran vc_n(\d+) ", ln)
        if m:
            ns.append(int(m.group(1)))
    if len(ns) != gen_decks.ROWS + 1 or len(set(ns)) != len(ns):
        raise StepLogError(f"gen_decks.step_deck() senses {len(ns)} cycles, expected {gen_decks.ROWS + 1}")
    return {n: k for k, n in enumerate(ns)}


def _number(text, where):
    try:
        v = float(text)
    except ValueError:
        raise StepLogError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise StepLogError(f"{where}: {text!r} is not a finite number")
    return v


def parse_log(path, mapping=None):
    """Read a step-bench log. Returns dict(p16={count: V}, ps={count: V}, summary={name: value},
    corner=str or None). Raises StepLogError (a ValueError) on a missing file, a repeated, missing or
    unexpected count, or a value that is not a finite number."""
    mapping = count_of_cycle() if mapping is None else mapping
    if not os.path.isfile(path):
        raise StepLogError(f"{path}: no such file")
    series = {"vc": {}, "vr": {}}
    summary, corner = {}, None
    with open(path, errors="replace") as f:
        for lineno, ln in enumerate(f, start=1):
            where = f"{path}:{lineno}"
            m = CORNER_LINE.match(ln)
            if m:
                if corner is not None and corner != m.group(1).lower():
                    raise StepLogError(f"{where}: a second corner {m.group(1)!r} after {corner!r}")
                corner = m.group(1).lower()
                continue
            m = LINE.match(ln)
            if m:
                name, n = m.group(1).lower(), int(m.group(2))
                if n not in mapping:
                    raise StepLogError(f"{where}: {name}_n{n} is not a sensing cycle of the step deck")
                k = mapping[n]
                if k in series[name]:
                    raise StepLogError(f"{where}: {name}_n{n} (count {k}) appears twice")
                series[name][k] = _number(m.group(3), where)
                continue
            m = SUM_LINE.match(ln)
            if m:
                key = m.group(1).lower()
                if key in summary:
                    raise StepLogError(f"{where}: {key} appears twice")
                summary[key] = _number(m.group(2), where)
                continue
            if NAME_ONLY.match(ln):
                raise StepLogError(f"{where}: cannot read {ln.strip()!r}")
    counts = sorted(mapping.values())
    for name, label in (("vc", "P = 16 (vc)"), ("vr", "P = S (vr)")):
        missing = [k for k in counts if k not in series[name]]
        if missing:
            raise StepLogError(f"{path}: {label} has no value for count(s) {', '.join(map(str, missing))}")
    for key in SUMMARY:
        if key not in summary:
            raise StepLogError(f"{path}: no {key} line (the bench did not finish)")
    return dict(p16=series["vc"], ps=series["vr"], summary=summary, corner=corner)


def steps(v):
    """{count k: V(k - 1) - V(k)} for k = 1..max: the drop that count k adds, in V (positive when the
    bitline falls with the count)."""
    ks = sorted(v)
    if ks != list(range(len(ks))) or len(ks) < 2:
        raise StepLogError("counts must run 0, 1, 2, ... without a gap")
    return {k: v[k - 1] - v[k] for k in ks[1:]}


def figures(d):
    """Smallest step and largest swing (mV) over both series, as the bench defines them."""
    s16, sps = steps(d["p16"]), steps(d["ps"])
    last = max(d["p16"])
    return dict(min_step_mv=1000 * min(min(s16.values()), min(sps.values())),
                max_swing_mv=1000 * max(d["p16"][0] - d["p16"][last], d["ps"][0] - d["ps"][last]))


def check_summary(d, tol_mv=SUMMARY_TOL_MV):
    """The bench's own min_step_mv and max_swing_mv against the same figures from the per-count values."""
    f = figures(d)
    for key in SUMMARY:
        if abs(f[key] - d["summary"][key]) > tol_mv:
            raise StepLogError(f"{key}: the log says {d['summary'][key]:.4f} mV, its per-count values give "
                               f"{f[key]:.4f} mV")
    return f


def table(d):
    """The printed table: count, V_P16, V_PS (V) and the step each count adds (mV)."""
    s16, sps = steps(d["p16"]), steps(d["ps"])
    out = ["count  V_P16 (V)  V_PS (V)  step_P16 (mV)  step_PS (mV)"]
    for k in sorted(d["p16"]):
        a = f"{1000 * s16[k]:13.2f}" if k in s16 else f"{'':>13}"
        b = f"{1000 * sps[k]:12.2f}" if k in sps else f"{'':>12}"
        out.append(f"{k:5d}  {d['p16'][k]:9.4f}  {d['ps'][k]:8.4f}  {a}  {b}")
    return "\n".join(out)


def resolve_corner(from_log, from_arg):
    if from_arg and from_log and from_arg.lower() != from_log:
        raise StepLogError(f"--corner {from_arg} but the log was run at {from_log}")
    corner = (from_arg or from_log or "").lower()
    if not corner:
        raise StepLogError("no corner: the log has no 'Circuit: * run at ...' line; give --corner")
    return corner


def plot(d, out_png, corner):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    ks = sorted(d["p16"])
    s16, sps = steps(d["p16"]), steps(d["ps"])
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(8.0, 5.0), dpi=100, sharex=True,
                                   gridspec_kw={"height_ratios": [3, 2]})
    ax1.plot(ks, [d["p16"][k] for k in ks], "o-", ms=3.5, label="BLB_C, P = 16 (compute column)")
    ax1.plot(ks, [d["ps"][k] for k in ks], "s--", ms=3.5, label="BLB_R, P = S (reference column)")
    ax1.set_ylabel("bitline at SAE rise (V)")
    ax1.grid(True, lw=0.4, alpha=0.6)
    ax1.legend(fontsize=8, loc="upper right")
    k1 = sorted(s16)
    ax2.plot(k1, [1000 * s16[k] for k in k1], "o-", ms=3.5, label="P = 16")
    ax2.plot(k1, [1000 * sps[k] for k in k1], "s--", ms=3.5, label="P = S")
    ax2.axhline(STEP_LIMIT_MV, color="grey", lw=0.8, ls=":", label=f"specification's limit {STEP_LIMIT_MV:g} mV")
    ax2.set_ylim(0, max(35.0, 1.1 * 1000 * max(max(s16.values()), max(sps.values()))))
    ax2.set_xlabel("count S (drop from count S-1 to S below)")
    ax2.set_ylabel("step (mV)")
    ax2.set_xticks(ks)
    ax2.grid(True, lw=0.4, alpha=0.6)
    ax2.legend(fontsize=8, loc="lower right", ncol=3)
    f = figures(d)
    fig.suptitle(f"Step bench, {corner}, schematic: smallest step {f['min_step_mv']:.1f} mV, "
                 f"largest swing {f['max_swing_mv']:.0f} mV", fontsize=10)
    fig.tight_layout()
    fig.savefig(out_png, dpi=100, metadata={"Software": "benches/plot_step.py",
                                            "Description": "generated by benches/plot_step.py"})
    plt.close(fig)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run_log")
    ap.add_argument("out_png")
    ap.add_argument("--corner", default=None, help="corner name for the title (checked against the log)")
    a = ap.parse_args(argv)
    try:
        d = parse_log(a.run_log)
        check_summary(d)
        corner = resolve_corner(d["corner"], a.corner)
        print(f"step bench, {corner}, schematic ({a.run_log})")
        print(table(d))
        f = figures(d)
        print(f"min_step_mv = {f['min_step_mv']:.3f}")
        print(f"max_swing_mv = {f['max_swing_mv']:.3f}")
        plot(d, a.out_png, corner)
    except (ValueError, OSError) as exc:
        print(f"plot_step: {exc}", file=sys.stderr)
        return 1
    print(f"wrote {a.out_png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
