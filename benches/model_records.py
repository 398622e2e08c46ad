#!/usr/bin/env python3
"""Long records on the model (model/tb_records.sv in Icarus), written into a section of doc/model.md.

  python3 benches/model_records.py linearity --params FILE --doc doc/model.md --command "make model-linearity"
  python3 benches/model_records.py calibration --params FILE --samples N --doc doc/model.md --command "..."

linearity: BLB_C at sense time for every P = 0..16 and S = 0..P (nominal devices): per P the smallest and largest
step and the integral nonlinearity (largest distance from the line through S = 0 and S = P, in counts of that P's
mean step); the least decision margin over P, T = 1..15 and S = T +- 1. calibration: the search over N mismatch
samples, the offsets after trim at counts 0 and 15. A run that fails writes its failure into the section and exits
1; the parameter file names the run that made it.
"""
import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class RecordError(RuntimeError):
    pass


def parse_linearity(lines):
    """{p: {s: vc}} for every P = 0..16, S = 0..P, and [(p, t, s, margin_mv)]; a gap or a repeat raises."""
    vc, dec = {}, []
    for line in lines:
        m = re.fullmatch(rf"lin (\d+) (\d+) ({NUMBER})", line.strip())
        if m:
            p, s = int(m.group(1)), int(m.group(2))
            if s in vc.setdefault(p, {}):
                raise RecordError(f"P = {p}, S = {s} printed twice")
            vc[p][s] = float(m.group(3))
        m = re.fullmatch(rf"dec (\d+) (\d+) (\d+) ({NUMBER})", line.strip())
        if m:
            dec.append((int(m.group(1)), int(m.group(2)), int(m.group(3)), float(m.group(4))))
    for p in range(17):
        if sorted(vc.get(p, {})) != list(range(p + 1)):
            raise RecordError(f"P = {p}: counts {sorted(vc.get(p, {}))}")
    if not dec:
        raise RecordError("no decision margins")
    return vc, dec


def linearity_figures(vc):
    """Per P >= 2: (min step, max step, INL in counts), steps in V, from {s: vc}."""
    out = {}
    for p, row in vc.items():
        if p < 2:
            continue
        steps = [row[s - 1] - row[s] for s in range(1, p + 1)]
        mean = (row[0] - row[p]) / p
        if mean <= 0:
            raise RecordError(f"P = {p}: the bitline does not fall with the count")
        inl = max(abs(row[s] - (row[0] - s * mean)) for s in range(p + 1)) / mean
        out[p] = (min(steps), max(steps), inl)
    return out


def parse_calibration(lines):
    for line in lines:
        m = re.fullmatch(rf"cal samples (\d+) max_res0_mv ({NUMBER}) max_res15_mv ({NUMBER}) over3 (\d+) "
                         rf"code_min (\d+) code_max (\d+) saturated (\d+)", line.strip())
        if m:
            g = m.groups()
            return {"samples": int(g[0]), "max_res0_mv": float(g[1]), "max_res15_mv": float(g[2]),
                    "over3": int(g[3]), "code_min": int(g[4]), "code_max": int(g[5]), "saturated": int(g[6])}
    raise RecordError("no calibration summary")


def run_tb(params, args):
    vvp = ROOT / "build" / "model" / "tb_records.vvp"
    vvp.parent.mkdir(parents=True, exist_ok=True)
    comp = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), str(ROOT / "model" / "macsum_model.sv"),
                           str(ROOT / "model" / "tb_records.sv")], capture_output=True, text=True)
    if comp.returncode != 0:
        raise RecordError(f"iverilog: {comp.stderr.strip()}")
    proc = subprocess.run(["vvp", "-n", str(vvp), f"+model_params={params}", *args], capture_output=True, text=True)
    if proc.returncode != 0 or "FATAL" in proc.stdout + proc.stderr:
        raise RecordError(f"model run failed: {(proc.stdout + proc.stderr).strip()[-300:]}")
    return proc.stdout.splitlines()


def params_origin(params):
    """The parameter file's leading comment lines, joined (the run that made it)."""
    head = []
    for line in Path(params).read_text().splitlines():
        if not line.startswith("#"):
            break
        head.append(line.lstrip("# ").strip())
    if not head:
        raise RecordError(f"{params} does not say which run made it")
    return " ".join(head).rstrip(".")


def write_section(doc, name, text):
    """Replaces the doc's section between <!-- record NAME --> and <!-- end NAME -->, or appends one."""
    doc = Path(doc)
    body = doc.read_text() if doc.exists() else ""
    start, end = f"<!-- record {name} -->", f"<!-- end {name} -->"
    block = f"{start}\n{text.rstrip()}\n{end}"
    if start in body and end in body:
        body = body[:body.index(start)] + block + body[body.index(end) + len(end):]
    else:
        body = body.rstrip() + "\n\n" + block + "\n"
    doc.write_text(body)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("record", choices=["linearity", "calibration"])
    ap.add_argument("--params", required=True)
    ap.add_argument("--samples", type=int, default=100000)
    ap.add_argument("--doc", required=True)
    ap.add_argument("--command", required=True)
    a = ap.parse_args()
    head = f"### {a.record.capitalize()} (`{a.command}`, model)\n"
    try:
        if not Path(a.params).is_file():
            raise RecordError(f"no parameter file {a.params} (run the model or yield bench first)")
        origin = params_origin(a.params)
        if a.record == "linearity":
            vc, dec = parse_linearity(run_tb(a.params, ["+record=linearity"]))
            figs = linearity_figures(vc)
            least = min(dec, key=lambda d: d[3])
            rows = "\n".join(f"| {p} | {lo * 1e3:.2f} | {hi * 1e3:.2f} | {inl:.3f} |" for p, (lo, hi, inl)
                             in sorted(figs.items()))
            text = (head + f"Parameters: {origin}.\n\n| P | least step (mV) | largest step (mV) | INL (counts) |\n"
                    f"|---|---|---|---|\n{rows}\n\nLeast decision margin over P, T = 1..15, S = T +- 1: "
                    f"{least[3]:.2f} mV (P = {least[0]}, T = {least[1]}, S = {least[2]}), nominal devices.\n")
        else:
            r = parse_calibration(run_tb(a.params, ["+record=calibration", f"+samples={a.samples}"]))
            text = (head + f"Parameters: {origin}.\n\n{r['samples']} mismatch samples (seeds 1..{r['samples']}): "
                    f"offset after trim at most {r['max_res0_mv']:.2f} mV at count 0 and {r['max_res15_mv']:.2f} mV "
                    f"at count 15; {r['over3']} samples above 3 mV at either; codes {r['code_min']} to "
                    f"{r['code_max']}, {r['saturated']} at 0 or 63.\n")
    except RecordError as error:
        write_section(a.doc, a.record, head + f"FAILED: {error}\n")
        print(f"model_records: {error}", file=sys.stderr)
        return 1
    write_section(a.doc, a.record, text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
