"""Kit KLayout LVS on drawn cells.

Runs the kit's KLayout LVS deck ($PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py) on a drawn
cell against its schematic, and fails unless the deck reports a match:
    python3 layout/klayout_lvs.py precharge [--gds build/layout/precharge.gds] [--run-dir build/layout/klvs]
The deck reads kit devices as M, C and R elements, while the cells instantiate the kit's subcircuit models
(X... sg13_lv_pmos, X... cap_cmim, X... rhigh) for ngspice: the schematic is rewritten into that form first,
and the estimated wire loads (cparasitic) are dropped, since a drawn cell carries its own wiring.
The layout is extracted first (the deck's --net_only), dummy transistors (drain, gate and source on one net,
as at the ends of a matched row) are dropped from that netlist, as signoff's LVS drops them, and the deck then
compares the rest with the schematic (--layout_netlist).
"""
import argparse
import os
import shutil
import subprocess
import sys

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
CAP = {"cap_cmim"}
RES = {"rhigh", "rppd", "rsil"}
WIRE = {"cparasitic"}
MATCH = "Congratulations! Netlists match."
MISMATCH = "Netlists don't match"

# subcircuits drawn alone that live in another cell's file
SUBCKTS = {"sa_inv": "sense_amp", "sa_nand2": "sense_amp"}
# parts of cells/sense_amp.sp drawn alone: (source cell, ports, instances)
PARTS = {
    "sa_insel": ("sense_amp", "INP INR INB RD GP GN VDD VSS",
                 ["XRDI", "XTPN", "XTPP", "XTDN", "XTDP", "XTRN", "XTRP", "XTBN", "XTBP"]),
    "sa_outlatch": ("sense_amp", "OP ON DEC VDD VSS",
                    ["XB1", "XB2", "XB3", "XB4", "XL1", "XL2"]),
}


class LvsError(Exception):
    pass


def logical_lines(text):
    """SPICE lines with '+' continuations joined, comments and blank lines dropped."""
    out = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not out:
                raise LvsError("continuation line with nothing before it")
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def kit_netlist(text):
    """The netlist in the form the kit's LVS deck reads: kit MOS as M, MIM as C, poly resistors as R (ends,
    bulk), wire loads dropped."""
    out = []
    for line in logical_lines(text):
        head = line.split()[0]
        if head[0] not in "xX":
            out.append(line)
            continue
        fields = line.split()
        params = [f for f in fields[1:] if "=" in f]
        words = [f for f in fields[1:] if "=" not in f]
        if not words:
            raise LvsError(f"instance without a model: {line}")
        model = words[-1]
        nets = words[:-1]
        if model in WIRE:
            continue
        if model in MOS:
            if len(nets) != 4:
                raise LvsError(f"MOS needs 4 nets (d g s b): {line}")
            out.append(" ".join(["M" + head[1:]] + nets + [model] + params))
        elif model in CAP:
            if len(nets) != 2:
                raise LvsError(f"MIM capacitor needs 2 nets: {line}")
            out.append(" ".join(["C" + head[1:]] + nets + [model] + params))
        elif model in RES:
            if len(nets) != 3:
                raise LvsError(f"poly resistor needs 3 nets (ends and bulk): {line}")
            out.append(" ".join(["R" + head[1:]] + nets + [model] + params))
        else:
            out.append(line)
    return "\n".join(out) + "\n"


def subckt_blocks(text):
    """{name: (ports, [lines])} of the .subckt blocks of a netlist."""
    blocks, cur = {}, None
    for line in logical_lines(text):
        low = line.lower()
        if low.startswith(".subckt"):
            f = line.split()
            if len(f) < 2:
                raise LvsError(f"garbled .subckt line: {line}")
            cur = f[1]
            blocks[cur] = (" ".join(f[2:]), [])
        elif low.startswith(".ends"):
            cur = None
        elif cur is not None:
            blocks[cur][1].append(line)
    return blocks


def part_netlist(text, part):
    """Reference netlist of a part of a cell: the named instances of the cell, and every subcircuit of the
    file that they call."""
    cell, ports, names = PARTS[part]
    blocks = subckt_blocks(text)
    if cell not in blocks:
        raise LvsError(f"no subcircuit {cell} in the schematic")
    lines = {ln.split()[0]: ln for ln in blocks[cell][1]}
    missing = [n for n in names if n not in lines]
    if missing:
        raise LvsError(f"{cell} has no instance {' '.join(missing)}")
    body = [lines[n] for n in names]
    used = {[w for w in ln.split()[1:] if "=" not in w][-1] for ln in body}
    out = []
    for name in sorted(used & set(blocks)):
        p, ls = blocks[name]
        out += [f".subckt {name} {p}"] + ls + [".ends"]
    out += [f".subckt {part} {ports}"] + body + [".ends"]
    return "\n".join(out) + "\n"


def subckt_netlist(text, name):
    """Reference netlist of one subcircuit of a file, with the subcircuits that it calls."""
    blocks = subckt_blocks(text)
    if name not in blocks:
        raise LvsError(f"no subcircuit {name} in the schematic")
    out, todo, seen = [], [name], set()
    while todo:
        n = todo.pop()
        if n in seen:
            continue
        seen.add(n)
        ports, lines = blocks[n]
        out = [f".subckt {n} {ports}"] + lines + [".ends"] + out
        for ln in lines:
            words = [w for w in ln.split()[1:] if "=" not in w]
            if ln[0] in "xX" and words and words[-1] in blocks:
                todo.append(words[-1])
    return "\n".join(out) + "\n"


def drop_dummies(text):
    """A netlist that the deck extracted, without its shorted MOS (drain, gate and source one net); continuation
    lines of a dropped device go with it. Returns (netlist, count dropped)."""
    out, dropped, skip = [], 0, False
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not skip:
                out.append(raw)
            continue
        skip = False
        f = raw.split()
        if f and f[0][0] in "mM":
            if len(f) < 6:
                raise LvsError(f"MOS line with fewer than four nets: {raw}")
            if f[1] == f[2] == f[3]:
                dropped += 1
                skip = True
                continue
        out.append(raw)
    return "\n".join(out) + "\n", dropped


def verdict(run_dir, cell):
    """Reads the deck's report of one run; returns the match line or raises LvsError."""
    log = os.path.join(run_dir, f"{cell}.log")
    db = os.path.join(run_dir, f"{cell}.lvsdb")
    for path in (log, db):
        if not os.path.isfile(path) or os.path.getsize(path) == 0:
            raise LvsError(f"missing report {path}")
    with open(log, errors="replace") as f:
        text = f.read()
    if MISMATCH in text:
        raise LvsError(f"{cell}: the kit's LVS deck reports a mismatch ({log})")
    if MATCH not in text:
        raise LvsError(f"{cell}: no verdict in {log}")
    return f"{cell}: netlists match (kit KLayout LVS, {db})"


def run(cell, gds, schematic, run_dir, python):
    deck = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py")
    if not os.path.isfile(deck):
        raise LvsError(f"no kit LVS deck at {deck} (is PDK_ROOT set?)")
    if not os.path.isfile(gds):
        raise LvsError(f"no layout {gds}")
    with open(schematic) as f:
        text = f.read()
    if cell in PARTS:
        text = part_netlist(text, cell)
    elif cell in SUBCKTS:
        text = subckt_netlist(text, cell)
    net = kit_netlist(text)
    os.makedirs(run_dir, exist_ok=True)
    for name in os.listdir(run_dir):
        if name.startswith(cell + ".") or name.startswith(cell + "_"):
            path = os.path.join(run_dir, name)
            if os.path.isdir(path):
                shutil.rmtree(path)
            else:
                os.remove(path)
    ref = os.path.join(run_dir, f"{cell}.cdl")
    with open(ref, "w") as f:
        f.write(net)
    # extraction alone
    ext_dir = os.path.join(run_dir, f"{cell}_extract")
    os.makedirs(ext_dir, exist_ok=True)
    cmd = [python, deck, f"--layout={gds}", f"--topcell={cell}", f"--run_dir={ext_dir}", "--net_only"]
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(run_dir, f"{cell}_extract_run.txt"), "w") as f:
        f.write(proc.stdout)
    extracted = os.path.join(ext_dir, f"{cell}_extracted.cir")
    if proc.returncode != 0 or not os.path.isfile(extracted):
        raise LvsError(f"{cell}: the kit's LVS deck did not extract the layout (see {ext_dir})")
    with open(extracted) as f:
        text, dropped = drop_dummies(f.read())
    lay = os.path.join(run_dir, f"{cell}_layout.cir")
    with open(lay, "w") as f:
        f.write(text)
    # comparison of the rest
    cmd = [python, deck, f"--layout={gds}", f"--layout_netlist={lay}", f"--netlist={ref}", f"--topcell={cell}",
           f"--run_dir={run_dir}"]
    proc = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(run_dir, f"{cell}_run.txt"), "w") as f:
        f.write(proc.stdout)
    if proc.returncode != 0:
        raise LvsError(f"{cell}: the kit's LVS deck exited with {proc.returncode} (see {run_dir})")
    return verdict(run_dir, cell) + f", {dropped} dummies dropped"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("cell")
    ap.add_argument("--gds")
    ap.add_argument("--schematic")
    ap.add_argument("--run-dir")
    ap.add_argument("--python", default=os.environ.get("PYTHON_EXE") or sys.executable)
    args = ap.parse_args(argv)
    cell = args.cell
    src = PARTS[cell][0] if cell in PARTS else SUBCKTS.get(cell, cell)
    gds = args.gds or f"build/layout/{cell}.gds"
    sch = args.schematic or f"cells/{src}.sp"
    run_dir = args.run_dir or f"build/layout/klvs/{cell}"
    try:
        print("klayout_lvs.py: " + run(cell, gds, sch, run_dir, args.python))
    except (LvsError, OSError) as exc:
        print(f"klayout_lvs.py: FAIL {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
