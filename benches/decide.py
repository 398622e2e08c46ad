#!/usr/bin/env python3
"""Decide bench

A signoff command bench: the whole column with the logic in d_cosim, S = T - 1 and T + 1.

One run is one corner or one mismatch sample. A run at a corner (SIGNOFF_SEED empty) simulates the full deck,
benches/decide.sp: S = T - 1 and T + 1 for every T = 1..15, 30 decisions. A mismatch sample (SIGNOFF_SEED set)
simulates the short deck, benches/decide_short.sp: the calibration, then S = T - 1 and T + 1 at T = 1, 8 and 15,
each with x = all ones and exactly S ones stored, so that 16 - S zero cells are fired (the most a sum allows).
benches/gen_cosim.py writes both decks and their programs.

The run's deck, in $SIGNOFF_DIR: a title, .include of $SIGNOFF_HEADER (corner models, temperature, supply,
seed, the kit's standard cells) and of $SIGNOFF_NETLIST (the cells listed for the bench, extracted where
drawn), then the chosen deck without its title line, with $ROOT set to the project's root (the folder above
this script). The logic (build/rtl/macsum_cosim.vvp, `make rtl`) and the deck's program are copied into
$SIGNOFF_DIR and named there by relative paths in the d_cosim model card, since ngspice lowers the case of
those paths. ngspice runs the deck in batch in $SIGNOFF_DIR, with a .spiceinit of its own (one thread, the
kit's compiled models from $PDK_ROOT).

Printed (name = number): wrong, trim_code, min_margin_mv, margin_t15_mv, harness_errors, schedule_misses,
as the deck prints them (see benches/gen_cosim.py), and short_deck (1 for the short deck, 0 for the full one).
Exit status 1 when ngspice fails, prints an error or leaves a figure out; 2 for a missing or garbled
environment or file.
"""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FULL_DECK = "benches/decide.sp"
SHORT_DECK = "benches/decide_short.sp"
SIM_ARGS = re.compile(r'sim_args=\["\$ROOT/([^"\s]+\.vvp)" "\+prog:\$ROOT/([^"\s]+\.prog)"\]')
FIGURES = ("wrong", "trim_code", "min_margin_mv", "margin_t15_mv", "harness_errors", "schedule_misses")
SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n"
ERROR = re.compile(r"^\s*(error|fatal)\b|\berror:|\bERROR\b|simulation\(s\) aborted|timestep too small", re.I)
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class BenchError(RuntimeError):
    """A simulation failed or gave output that cannot be read: the run fails (exit 1)."""


class SetupError(RuntimeError):
    """A missing or garbled environment or file (exit 2)."""


def choose_deck(seed):
    """The deck for a run: the full one at a corner (seed empty), the short one for a mismatch sample
    (seed a whole number). Anything else raises SetupError."""
    if seed is None or seed == "":
        return FULL_DECK
    if re.fullmatch(r"\d+", seed):
        return SHORT_DECK
    raise SetupError(f"SIGNOFF_SEED = {seed!r} is neither empty nor a whole number")


def logic_files(deck_text):
    """The logic build and the program that the deck's d_cosim model card names, relative to $ROOT.
    Raises SetupError unless the deck names exactly one of each."""
    found = SIM_ARGS.findall(deck_text)
    if len(found) != 1:
        raise SetupError(f"the deck names {len(found)} logic builds with a program, not one")
    return found[0]


def compose(deck_text, header, netlist, root, title):
    """The run's deck: title, the header and netlist includes, then the deck after its title line, with the
    logic and its program named as files of the run's folder and $ROOT replaced by root. Raises SetupError
    for a deck with no body, no .end or no logic, or a path that ngspice would misread."""
    lines = deck_text.split("\n")
    body = lines[1:]
    if not any(line.strip() for line in body) or not any(line.strip().lower() == ".end" for line in body):
        raise SetupError("the deck has no body or no .end line")
    vvp, prog = logic_files(deck_text)
    for path in (header, netlist, root):
        if any(ch in str(path) for ch in " \"'"):
            raise SetupError(f"path {path!r} holds a blank or a quote")
    local = f'sim_args=["./{Path(vvp).name}" "+prog:./{Path(prog).name}"]'
    out = [f"* {title}", f".include {header}", f".include {netlist}"]
    out += [SIM_ARGS.sub(local, line).replace("$ROOT", str(root)) for line in body]
    return "\n".join(out)


def figures(output):
    """The figures of FIGURES from ngspice's output; raises BenchError on an error line, a figure that is
    missing or printed twice, or a value that is not a number."""
    found = {}
    for raw in output.replace("\r", "\n").split("\n"):
        line = raw.strip()
        if ERROR.search(line):
            raise BenchError(f"ngspice: {line}")
        m = re.fullmatch(r"([a-z_0-9]+)\s*=\s*(\S+)", line)
        if not m or m.group(1) not in FIGURES:
            continue
        name, value = m.groups()
        if not re.fullmatch(NUMBER, value):
            raise BenchError(f"{name} = {value!r} is not a number")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = float(value)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"ngspice printed no value for {', '.join(missing)}")
    return found


def spiceinit(pdk_root):
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        raise SetupError(f"no compiled models under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    return SPICEINIT + "".join(f"osdi '{p}'\n" for p in osdi)


def run(env, root=ROOT, ngspice="ngspice"):
    """One run: returns the figures with short_deck added. Raises SetupError or BenchError."""
    try:
        folder = Path(env["SIGNOFF_DIR"])
        header = Path(env["SIGNOFF_HEADER"])
        netlist = Path(env["SIGNOFF_NETLIST"])
        pdk_root = env["PDK_ROOT"]
        corner = env.get("SIGNOFF_CORNER", "")
        seed = env.get("SIGNOFF_SEED", "")
    except KeyError as error:
        raise SetupError(f"missing environment variable {error}") from None
    deck_name = choose_deck(seed)
    for path in (header, netlist, Path(root) / deck_name):
        if not path.is_file():
            raise SetupError(f"no file {path}")
    deck_text = (Path(root) / deck_name).read_text()
    logic = [Path(root) / rel for rel in logic_files(deck_text)]
    for path in logic:
        if not path.is_file():
            raise SetupError(f"no file {path}" + (" (make rtl)" if path.suffix == ".vvp" else ""))
    what = "short deck" if deck_name == SHORT_DECK else "full deck"
    title = f"decide at {corner}" + (f" sample {seed}" if seed else "") + f": {what} {deck_name}"
    text = compose(deck_text, header, netlist, Path(root), title)
    folder.mkdir(parents=True, exist_ok=True)
    for path in logic:
        shutil.copyfile(path, folder / path.name)
    (folder / "decide.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit(pdk_root))
    proc = subprocess.run([ngspice, "-b", "decide.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(env, SPICE_USERINIT_DIR=str(folder)))
    (folder / "decide_ngspice.log").write_text(proc.stdout + proc.stderr)
    if proc.returncode != 0:
        raise BenchError(f"ngspice exited with {proc.returncode} (see {folder / 'decide_ngspice.log'})")
    out = figures(proc.stdout + "\n" + proc.stderr)
    out["short_deck"] = 1.0 if deck_name == SHORT_DECK else 0.0
    return out


def main():
    try:
        out = run(os.environ)
    except SetupError as error:
        print(f"decide bench: {error}", file=sys.stderr)
        return 2
    except (BenchError, OSError) as error:
        print(f"decide bench: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
