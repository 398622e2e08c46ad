"""Leaves as built

The leaves' devices are read from the hand-written cells (cells/*.sp), so the sizing report and the sweep
follow the cells and cannot drift from them.

BUILT names, for each leaf device the sizing report speaks of, the cell file, the subcircuit and the instances
that hold it (a matched pair lists both, and they must agree). read_built() parses them and raises BuiltError
naming the file and the instance when one is missing, is not the expected kind of device, or when the two of a
pair differ. The sense amplifier is optional: while cells/sense_amp.sp does not exist its entry is None ("not
built yet"); once the file exists, its input pair must be in it.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")

# leaf key: (cell file stem, subcircuit, instances, device model)
BUILT = {
    "access": ("bitcell", "bitcell", ("XA1", "XA2"), "sg13_lv_nmos"),
    "pulldown": ("bitcell", "bitcell", ("XD1", "XD2"), "sg13_lv_nmos"),
    "pullup": ("bitcell", "bitcell", ("XU1", "XU2"), "sg13_lv_pmos"),
    "wl_nand_n": ("wl_driver", "wl_driver", ("XN1", "XN2"), "sg13_lv_nmos"),
    "wl_nand_p": ("wl_driver", "wl_driver", ("XP1",), "sg13_lv_pmos"),       # on IN
    "wl_nand_p_en": ("wl_driver", "wl_driver", ("XP2",), "sg13_lv_pmos"),    # on EN
    "wl_inv_n": ("wl_driver", "wl_driver", ("XN3",), "sg13_lv_nmos"),
    "wl_inv_p": ("wl_driver", "wl_driver", ("XP3",), "sg13_lv_pmos"),
    "bl_mim": ("precharge", "precharge", ("XC1", "XC2"), "cap_cmim"),
    "replica": ("timing", "timing", ("XR1",), "sg13_lv_nmos"),
    "sa_pair": ("sense_amp", "sense_amp", ("XM1", "XM2"), "sg13_lv_nmos"),
}
OPTIONAL_FILES = ("sense_amp",)
# the cells whose netlists the bitline and pulse decks include; their hash is kept beside those tables
FINGERPRINT_FILES = ("bitcell", "precharge", "write_driver", "sense_amp", "timing", "wl_driver")

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


class BuiltError(ValueError):
    """A device that the sizing report names is missing from its cell, or cannot be read."""


def spice_number(text):
    """A SPICE number with an optional scale suffix (0.15u, 3u, 0.0435p, 1e-6, 2meg) as a float."""
    m = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not m:
        raise BuiltError(f"{text!r} is not a SPICE number")
    return float(m.group(1)) * SCALE.get(m.group(2) or "", 1.0)


def subckt_lines(path, name):
    """The instance lines of subcircuit `name` in `path`, continuation lines joined, comments dropped."""
    if not os.path.isfile(path):
        raise BuiltError(f"{path}: no such cell file")
    joined = []
    for raw in open(path).read().splitlines():
        ln = raw.split(";")[0].rstrip()
        if not ln.strip() or ln.lstrip().startswith("*"):
            continue
        if ln.lstrip().startswith("+") and joined:
            joined[-1] += " " + ln.lstrip()[1:]
        else:
            joined.append(ln.strip())
    out, inside = [], False
    for ln in joined:
        low = ln.lower().split()
        if low[0] == ".subckt" and len(low) > 1 and low[1] == name.lower():
            if inside or out:
                raise BuiltError(f"{path}: subcircuit {name} defined twice")
            inside = True
            continue
        if inside and low[0] == ".ends":
            inside = False
            out.append(None)          # marks the end, so a missing .ends is caught
            continue
        if inside:
            out.append(ln)
    if not out or out[-1] is not None:
        raise BuiltError(f"{path}: no complete .subckt {name} ... .ends")
    return out[:-1]


def parse_instance(line, model):
    """Nodes and parameters of one instance line of the given model (4 nodes for MOS, 2 for cap_cmim)."""
    toks = line.split()
    n_nodes = 2 if model == "cap_cmim" else 4
    if len(toks) < n_nodes + 2 or toks[n_nodes + 1].lower() != model:
        raise BuiltError(f"{toks[0]}: expected a {model} with {n_nodes} nodes, got {line!r}")
    params = {}
    for tok in toks[n_nodes + 2:]:
        if "=" not in tok:
            raise BuiltError(f"{toks[0]}: parameter {tok!r} has no value")
        k, v = tok.split("=", 1)
        params[k.lower()] = spice_number(v)
    for key in ("w", "l"):
        if key not in params:
            raise BuiltError(f"{toks[0]}: no {key}=")
    if model != "cap_cmim":
        for key in ("as", "ad", "ps", "pd"):
            if key not in params:
                raise BuiltError(f"{toks[0]}: no {key}= (junction areas)")
        if "m" in params:
            raise BuiltError(f"{toks[0]}: m= is not allowed")
    ng = int(round(params.get("ng", 1)))
    return dict(name=toks[0], nodes=toks[1:n_nodes + 1], model=model, w_um=params["w"] * 1e6,
                l_um=params["l"] * 1e6, ng=ng, w_finger_um=params["w"] * 1e6 / ng, params=params, line=line)


def read_leaf(key, cells_dir=CELLS):
    """One leaf device as built: dict(file, subckt, instances, model, w_um, l_um, ng, w_finger_um, devices)."""
    stem, sub, names, model = BUILT[key]
    path = os.path.join(cells_dir, stem + ".sp")
    lines = subckt_lines(path, sub)
    devs = []
    for nm in names:
        hits = [ln for ln in lines if ln.split()[0].upper() == nm.upper()]
        if len(hits) != 1:
            raise BuiltError(f"{path}: {len(hits)} instances named {nm} in .subckt {sub}, expected 1 "
                             f"(design/size.py reports it as the {key})")
        devs.append(parse_instance(hits[0], model))
    first = devs[0]
    for d in devs[1:]:
        if (d["w_um"], d["l_um"], d["ng"]) != (first["w_um"], first["l_um"], first["ng"]):
            raise BuiltError(f"{path}: {first['name']} and {d['name']} differ "
                             f"({first['w_um']:g}/{first['l_um']:g} against {d['w_um']:g}/{d['l_um']:g})")
    return dict(key=key, file=os.path.relpath(path, ROOT), subckt=sub, instances=list(names), model=model,
                w_um=first["w_um"], l_um=first["l_um"], ng=first["ng"], w_finger_um=first["w_finger_um"],
                devices=devs)


def read_built(cells_dir=CELLS):
    """Every leaf of BUILT; an optional cell whose file does not exist yet gives None."""
    out = {}
    for key, (stem, _, _, _) in BUILT.items():
        if stem in OPTIONAL_FILES and not os.path.isfile(os.path.join(cells_dir, stem + ".sp")):
            out[key] = None
            continue
        out[key] = read_leaf(key, cells_dir)
    return out


def geom(leaf):
    """(W, L) in um of one finger, rounded to the nm, as the sweep's tables key devices."""
    return (round(leaf["w_finger_um"], 3), round(leaf["l_um"], 3))


def cells_fingerprint(stems=FINGERPRINT_FILES, cells_dir=CELLS):
    """A short hash of the cell files' netlist lines (comments and blank lines dropped, spaces normalised), so a
    table made from the cells can tell when they have changed since. An absent file hashes as absent."""
    import hashlib
    h = hashlib.sha1()
    for stem in stems:
        path = os.path.join(cells_dir, stem + ".sp")
        h.update(f"== {stem}\n".encode())
        if not os.path.isfile(path):
            h.update(b"absent\n")
            continue
        for raw in open(path).read().splitlines():
            ln = raw.split(";")[0].strip()
            if ln and not ln.startswith("*"):
                h.update((" ".join(ln.split()).lower() + "\n").encode())
    return h.hexdigest()[:12]
