#!/usr/bin/env python3
"""Datasheet curves and corner table.

Usage: python3 benches/plot_datasheet.py SPEC_DIR OUT_DIR --run "NAME OF THE RUN"

SPEC_DIR is the spec folder of one `signoff run signoff/macsum.toml` (build/signoff/macsum/spec). Writes into
OUT_DIR:
  bitline.png   bitline voltage at sense time against count, five corners (step bench)
  offset.png    offset before trim and residual after it, each mismatch sample (offset bench, ss_hot)
  energy.png    energy by supply branch, worst pattern and random average (energy bench, tt)
  cycle.png     one compute cycle's waveforms (cycle bench, tt at 1.0 V)
  table.md      every row at every corner (signoff's values.csv)
With --datasheet FILE, the same table also replaces the block between FILE's corner-table markers.
Each figure's title names the run; every bench here simulates extracted sense amplifier and precharge and the
other blocks' schematics. A missing file, a missing figure or a non-numeric value exits non-zero.
"""
import argparse
import csv
import math
import os
import re
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import plot_step  # noqa: E402

CORNERS = ("tt", "ss_hot", "ff_cold", "sf_cold", "fs_cold")
BRANCHES = ("wl", "tim", "sa", "pre", "cell", "wd")
BRANCH_NAMES = {"wl": "word lines", "tim": "timing", "sa": "sense amp", "pre": "precharge", "cell": "cells",
                "wd": "write drivers"}
WAVES = ("clk", "pre_b", "wlen", "sae", "blbc", "blbr", "dec")
FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


class DatasheetError(ValueError):
    """An input that cannot be read."""


def number(text, where):
    try:
        v = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(v):
        raise DatasheetError(f"{where}: {text!r} is not finite")
    return v


def figures(path, names):
    """The named `name = value` figures of a log; each must be there once."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    found = {}
    with open(path, errors="replace") as f:
        for line in f:
            m = FIG.match(line)
            if m and m.group(1) in names:
                if m.group(1) in found:
                    raise DatasheetError(f"{path}: {m.group(1)} printed twice")
                found[m.group(1)] = number(m.group(2), f"{path}: {m.group(1)}")
    missing = [n for n in names if n not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


def offset_samples(spec):
    """(sample, pretrim_mv, residual_mv) of every mismatch sample of the offset bench, by sample number."""
    folder = os.path.join(spec, "offset")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such folder")
    out = []
    for name in os.listdir(folder):
        m = re.fullmatch(r"ss_hot_sample_(\d+)", name)
        if m:
            f = figures(os.path.join(folder, name, "command.log"), ("pretrim_mv", "residual_mv"))
            out.append((int(m.group(1)), f["pretrim_mv"], f["residual_mv"]))
    if not out:
        raise DatasheetError(f"{folder}: no mismatch sample")
    return sorted(out)


def energy(spec):
    names = [f"e_{b}_{k}_fj" for b in BRANCHES for k in ("worst", "avg")] + ["e_op_pj", "e_avg_pj"]
    return figures(os.path.join(spec, "energy", "tt", "run.log"), names)


def waves(path):
    """Columns of ngspice's wrdata file (time, value pairs for each vector, in WAVES order)."""
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    t, cols = [], [[] for _ in WAVES]
    with open(path) as f:
        for i, line in enumerate(f):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2 * len(WAVES):
                raise DatasheetError(f"{path}:{i + 1}: {len(parts)} columns, not {2 * len(WAVES)}")
            vals = [number(p, f"{path}:{i + 1}") for p in parts]
            t.append(vals[0])
            for k in range(len(WAVES)):
                cols[k].append(vals[2 * k + 1])
    if len(t) < 10:
        raise DatasheetError(f"{path}: {len(t)} points")
    return t, dict(zip(WAVES, cols))


def corner_table(values_csv):
    """Markdown: every row (lines of values.csv) with its value at each corner; samples as least..greatest."""
    if not os.path.isfile(values_csv):
        raise DatasheetError(f"{values_csv}: no such file")
    rows, order = {}, []
    with open(values_csv) as f:
        for rec in csv.DictReader(f):
            if set(("row", "where", "value")) - set(rec):
                raise DatasheetError(f"{values_csv}: no row, where or value column")
            name, where = rec["row"], rec["where"]
            v = number(rec["value"], f"{values_csv}: {name} {where}")
            corner = where.split()[0].rstrip(",")
            key = "samples" if "sample" in where else corner
            if name not in rows:
                rows[name] = {"unit": rec.get("unit", ""), "netlist": rec.get("netlist", "")}
                order.append(name)
            rows[name].setdefault(key, []).append(v)
    if not order:
        raise DatasheetError(f"{values_csv}: no row")
    head = "| row | " + " | ".join(CORNERS) + " | samples (ss_hot) | unit |"
    out = [head, "|" + "---|" * (len(CORNERS) + 3)]
    for name in order:
        r = rows[name]
        cells = []
        for c in CORNERS + ("samples",):
            vs = r.get(c)
            if not vs:
                cells.append("")
            elif len(vs) == 1:
                cells.append(f"{vs[0]:.4g}")
            else:
                cells.append(f"{min(vs):.4g} .. {max(vs):.4g} ({len(vs)})")
        out.append(f"| {name} | " + " | ".join(cells) + f" | {r['unit']} |")
    return "\n".join(out) + "\n"


BLOCK_BEGIN = "<!-- corner table: generated by benches/plot_datasheet.py; do not edit between the markers -->"
BLOCK_END = "<!-- corner table end -->"


def fill_block(text, table, run):
    """text with the corner-table block (between the two markers, each there once) replaced."""
    if text.count(BLOCK_BEGIN) != 1 or text.count(BLOCK_END) != 1:
        raise DatasheetError("the datasheet needs each corner-table marker once")
    a = text.index(BLOCK_BEGIN) + len(BLOCK_BEGIN)
    b = text.index(BLOCK_END)
    if b < a:
        raise DatasheetError("the corner-table markers are swapped")
    return text[:a] + f"\n\nFrom {run}.\n\n" + table + "\n" + text[b:]


def plot_all(spec, out, run):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    os.makedirs(out, exist_ok=True)
    small = dict(figsize=(6.4, 3.8), dpi=100)

    fig, ax = plt.subplots(**small)
    for c in CORNERS:
        d = plot_step.parse_log(os.path.join(spec, "step", c, "run.log"))
        ks = sorted(d["p16"])
        ax.plot(ks, [d["p16"][k] for k in ks], marker="o", ms=3, label=c)
    ax.set_xlabel("count S (P = 16)")
    ax.set_ylabel("BLB_C at SAE rise (V)")
    ax.set_title(f"Bitline at sense time, five corners\n{run}, extracted SA and precharge", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "bitline.png"))
    plt.close(fig)

    s = offset_samples(spec)
    fig, ax = plt.subplots(**small)
    ax.plot([x[0] for x in s], [abs(x[1]) for x in s], "o", ms=4, label="|offset| before trim (code 32)")
    ax.plot([x[0] for x in s], [x[2] for x in s], "s", ms=4, label="residual after trim (worst of 4 counts)")
    ax.axhline(3.0, color="k", lw=0.8, ls="--", label="3 mV row")
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("mV")
    ax.set_title(f"Sense-amplifier offset, ss 1.0 V 85 C\n{run}, extracted", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "offset.png"))
    plt.close(fig)

    e = energy(spec)
    fig, ax = plt.subplots(**small)
    x = range(len(BRANCHES))
    ax.bar([i - 0.2 for i in x], [e[f"e_{b}_worst_fj"] for b in BRANCHES], 0.4, label="worst pattern")
    ax.bar([i + 0.2 for i in x], [e[f"e_{b}_avg_fj"] for b in BRANCHES], 0.4, label="random average")
    ax.set_xticks(list(x))
    ax.set_xticklabels([BRANCH_NAMES[b] for b in BRANCHES], fontsize=8)
    ax.set_ylabel("fJ per operation")
    ax.set_title(f"Energy by branch, tt 1.2 V: {e['e_op_pj']:.3f} pJ worst, {e['e_avg_pj']:.3f} pJ average"
                 f"\n{run}, extracted SA and precharge", fontsize=9)
    ax.legend(fontsize=8)
    ax.grid(alpha=0.3, axis="y")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "energy.png"))
    plt.close(fig)

    t, w = waves(os.path.join(spec, "cycle", "tt_vdd_1.0", "cycle_wave.txt"))
    t0, t1 = 22e-9, 36e-9                   # the count-16 cycle: CLK rise at 24 ns
    idx = [i for i, ti in enumerate(t) if t0 <= ti <= t1]
    fig, axs = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8), dpi=100)
    for n in ("clk", "pre_b", "wlen", "sae", "dec"):
        axs[0].plot([t[i] * 1e9 for i in idx], [w[n][i] for i in idx], label=n.upper())
    for n in ("blbc", "blbr"):
        axs[1].plot([t[i] * 1e9 for i in idx], [w[n][i] for i in idx], label=n.upper())
    axs[0].set_ylabel("V")
    axs[1].set_ylabel("V")
    axs[1].set_xlabel("ns")
    axs[0].legend(fontsize=7, ncol=5)
    axs[1].legend(fontsize=7)
    axs[0].set_title(f"One compute cycle (count 16 against 0), tt at 1.0 V\n{run}, extracted SA and "
                     "precharge", fontsize=9)
    for a in axs:
        a.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(os.path.join(out, "cycle.png"))
    plt.close(fig)

    with open(os.path.join(out, "table.md"), "w") as f:
        f.write(f"<!-- generated by benches/plot_datasheet.py from {run}; do not edit -->\n")
        f.write(corner_table(os.path.join(spec, "values.csv")))


def main(argv=None):
    ap = argparse.ArgumentParser(description="datasheet curves and corner table")
    ap.add_argument("spec")
    ap.add_argument("out")
    ap.add_argument("--run", required=True, help="the run's name, printed on every figure")
    ap.add_argument("--datasheet", help="a datasheet whose corner-table block is replaced")
    a = ap.parse_args(argv)
    try:
        plot_all(a.spec, a.out, a.run)
        if a.datasheet:
            with open(a.datasheet) as f:
                text = f.read()
            text = fill_block(text, corner_table(os.path.join(a.spec, "values.csv")), a.run)
            with open(a.datasheet, "w") as f:
                f.write(text)
    except (DatasheetError, plot_step.StepLogError) as exc:
        print(f"plot_datasheet: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
