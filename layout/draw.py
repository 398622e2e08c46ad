"""Drawn cells of macsum-latch.

Draws each cell with gdstk on the IHP SG13G2 layers into build/layout/<cell>.gds (top cell <cell>):
    python3 layout/draw.py [--out build/layout] [CELL ...]
Cells: precharge, sense_amp, and parts of sense_amp drawn alone (sa_inv, sa_nand2, sa_insel, sa_outlatch).
The sense amplifier's sizes are read from cells/sense_amp.sp. Sizes are in um on the kit's 5 nm grid; rule
names are the kit's (DRC deck and its rule tables).
"""
import argparse
import os
import re
import sys

import gdstk

# ---- kit layers (GDS layer, datatype); $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.map
LAYER = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
    "Metal1": (8, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0),
    "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "MIM": (36, 0),
    "Vmim": (129, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "nSD": (7, 0), "SalBlock": (28, 0), "EXTBlock": (111, 0), "PolyRes": (128, 0), "HeatRes": (52, 0),
}
PIN_DT = 2      # Metal*.pin
TEXT_DT = 25    # Metal*.text
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]

GRID = 0.005

# ---- rule values used by the drawing (um)
CNT = 0.16              # Cnt.a
CNT_SP = 0.18           # Cnt.b
CNT_ACT = 0.07          # Cnt.c
CNT_POLY = 0.07         # Cnt.d
CNT_GATE = 0.11         # Cnt.f, contact on Activ to GatPoly
PCNT_ACT = 0.14         # Cnt.e, contact on GatPoly to Activ
GAT_EXT = 0.18          # Gat.c, end cap
GAT_SP = 0.18           # Gat.b
END_DIFF = 0.34         # end diffusion with contacts: Cnt.c + Cnt.a + Cnt.f
MID_DIFF = 0.38         # shared diffusion with contacts: Cnt.f + Cnt.a + Cnt.f
ACT_MIN_CNT = 0.30      # Activ under one contact: Cnt.a + 2 Cnt.c
PAD_GATE = 0.07         # Gat.d, contact pad of a narrow device to its poly (kit PCell)
PSD_X = 0.18            # pSD.c
PSD_Y = 0.30            # pSD.i, enclosure of the PFET gate
NW_ENC = 0.31           # NW.c (kit PCells)
NW_TAP = 0.24           # NWell enclosure of an n tie (kit ntap1)
PSD_TAP = 0.03          # pSD.c1
M1_END = 0.05           # M1.c1
VIA = 0.19              # V1.a .. V4.a
VIA_SP = 0.22           # V1.b .. V4.b
VIA_END = 0.05          # V*.c1, M*.c1
TV1 = 0.42              # TV1.a
TV1_M5 = 0.10           # TV1.c
TV1_TM1 = 0.42          # TV1.d
VMIM = 0.42             # Vmim (kit cmim)
VMIM_PITCH = 1.26
VMIM_EDGE = 0.70
MIM_M5 = 0.60           # MIM.c
MIM_TM1 = 0.28          # kit cmim: TopMetal1 inset in MIM
RHI_W = 0.5             # Rhi.a
RHI_HEAD = 0.43         # kit rhigh: GatPoly head beyond the body
RHI_CNT = 0.2           # kit rhigh: contact from the body's end (Rhi.d)
RHI_IMP = 0.18          # kit rhigh: nSD, pSD, EXTBlock beside the body (Rhi.c)
RHI_IMP_END = 0.61      # kit rhigh: nSD, pSD, EXTBlock beyond the body's ends
RHI_SAL = 0.2           # kit rhigh: SalBlock beside the body


def snap(v):
    return round(round(v / GRID) * GRID, 4)


NETLIST = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "cells", "sense_amp.sp")
SCALE = {"": 1e6, "e-6": 1.0, "u": 1.0, "n": 1e-3, "m": 1e3}


def um(text):
    """A SPICE length in um: 3u, 0.5e-6, 1e-06."""
    m = re.fullmatch(r"([0-9.]+(?:e[-+]?[0-9]+)?)(u?)", text.strip().lower())
    if not m:
        raise ValueError(f"cannot read the length {text!r}")
    v = float(m.group(1))
    return v if m.group(2) == "u" else v * 1e6


def read_sizes(path=NETLIST):
    """{instance: {'w': um, 'l': um, 'ng': fingers}} of the kit devices and resistors of a netlist, so that
    the drawing follows the schematic's sizes. Lines with '+' continue the line before."""
    sizes = {}
    with open(path) as f:
        lines = []
        for raw in f:
            t = raw.strip()
            if t.startswith("+") and lines:
                lines[-1] += " " + t[1:]
            elif t and not t.startswith("*"):
                lines.append(t)
    for t in lines:
        if not t[0] in "xX":
            continue
        params = dict(kv.split("=", 1) for kv in t.split()[1:] if "=" in kv)
        if "w" in params and "l" in params:
            sizes[t.split()[0]] = {"w": um(params["w"]), "l": um(params["l"]), "ng": int(params.get("ng", 1))}
    return sizes


def finger(sizes, inst):
    """(finger width, length, fingers) of an instance."""
    s = sizes[inst]
    return snap(s["w"] / s["ng"]), s["l"], s["ng"]


class Drawing:
    """One gdstk cell with rectangle, contact and via helpers."""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)

    def rect(self, layer, x0, y0, x1, y1, datatype=None):
        lay, dt = LAYER[layer]
        if datatype is not None:
            dt = datatype
        x0, x1 = sorted((snap(x0), snap(x1)))
        y0, y1 = sorted((snap(y0), snap(y1)))
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"empty {layer} rectangle ({x0}, {y0}, {x1}, {y1})")
        self.cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=lay, datatype=dt))
        return (x0, y0, x1, y1)

    def pin(self, layer, box, text):
        """Port: pin shape and text label on a metal, in this (top) cell."""
        lay, _ = LAYER[layer]
        self.rect(layer, *box, datatype=PIN_DT)
        cx, cy = snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)
        self.cell.add(gdstk.Label(text, (cx, cy), layer=lay, texttype=TEXT_DT))

    def cut_array(self, layer, size, space, x0, y0, x1, y1, rows=None, cols=None):
        """As many cuts as fit in the box (or rows x cols), centred; returns their bounding box."""
        nx = cols or max(1, int((x1 - x0 + space + 1e-9) // (size + space)))
        ny = rows or max(1, int((y1 - y0 + space + 1e-9) // (size + space)))
        wx = nx * size + (nx - 1) * space
        wy = ny * size + (ny - 1) * space
        sx = snap((x0 + x1 - wx) / 2)
        sy = snap((y0 + y1 - wy) / 2)
        for i in range(nx):
            for j in range(ny):
                cx = sx + i * (size + space)
                cy = sy + j * (size + space)
                self.rect(layer, cx, cy, cx + size, cy + size)
        return (sx, sy, snap(sx + wx), snap(sy + wy))

    def via(self, lower, x, y, n=1):
        """n x n cuts from metal `lower` (1 to 4) to the next, centred at (x, y), with both pads."""
        w = n * VIA + (n - 1) * VIA_SP
        half = w / 2
        self.cut_array(VIAS[lower - 1], VIA, VIA_SP, x - half, y - half, x + half, y + half, n, n)
        pad = half + VIA_END
        # pads of at least 0.144 um2 (M2.d .. M5.d)
        pad = max(pad, 0.2)
        for m in (lower, lower + 1):
            self.rect(METALS[m - 1], x - pad, y - pad, x + pad, y + pad)

    def stack(self, x, y, lower, upper, n=1):
        """Via stack from Metal`lower` to Metal`upper` (1 to 5) at (x, y)."""
        for m in range(lower, upper):
            self.via(m, x, y, n)

    def topvia1(self, x, y, m5_pad=TV1 / 2 + TV1_M5, tm1_pad=None):
        """TopVia1 from Metal5 to TopMetal1 centred at (x, y); returns the TopMetal1 pad."""
        h = TV1 / 2
        if m5_pad < h + TV1_M5:
            raise ValueError("Metal5 pad under TopVia1 too small (TV1.c)")
        self.rect("TopVia1", x - h, y - h, x + h, y + h)
        self.rect("Metal5", x - m5_pad, y - m5_pad, x + m5_pad, y + m5_pad)
        t = tm1_pad or (h + TV1_TM1)
        return self.rect("TopMetal1", x - t, y - t, x + t, y + t)

    def place(self, other, dx, dy):
        """Copies the shapes of another drawing (no labels), moved by (dx, dy)."""
        for p in other.cell.polygons:
            q = p.copy()
            q.translate(dx, dy)
            self.cell.add(q)

    def merged(self):
        """The cell with the shapes of each layer merged (no overlaps in the written GDS)."""
        groups = {}
        for p in self.cell.polygons:
            groups.setdefault((p.layer, p.datatype), []).append(p)
        out = gdstk.Cell(self.cell.name)
        for (lay, dt), polys in sorted(groups.items()):
            out.add(*gdstk.boolean(polys, [], "or", precision=1e-4, layer=lay, datatype=dt))
        out.add(*self.cell.labels)
        return out

    # ---- devices
    def mos_row(self, x0, y0, w, l, diffs, gates, kind, gate_top=None, gate_bot=None, implant=True,
                series_len=GAT_SP):
        """A row of gates on one Activ strip: fingers and shared junctions.

        diffs: net of each diffusion, left to right (len(gates) + 1); None is an uncontacted shared
        diffusion between series devices, series_len long (Gat.b at least; MID_DIFF keeps the gate pitch
        of a contacted row). gates: net of each gate. Under 0.3 um the contacts sit on 0.3 um Activ pads
        centred on the channel, as in the kit's PCells. The poly of each finger reaches gate_top above and
        gate_bot below the Activ and its pads (default Gat.c). Returns the places the caller wires:
        'diff' [(net, x centre, box of Metal1)], 'gate' [(net, x0, x1)], 'act' (the channel strip),
        'y0' and 'y1' (the row's extent with pads), 'x1' (right end).
        """
        if len(diffs) != len(gates) + 1:
            raise ValueError("a row needs one diffusion more than gates")
        if diffs[0] is None or diffs[-1] is None:
            raise ValueError("the end diffusions need contacts")
        if kind not in ("n", "p"):
            raise ValueError(f"kind {kind!r}: n or p")
        if series_len < GAT_SP:
            raise ValueError("series diffusion shorter than Gat.b")
        narrow = w < ACT_MIN_CNT - 1e-6
        over = (ACT_MIN_CNT - w) / 2 if narrow else 0.0
        ry0, ry1 = snap(y0 - over), snap(y0 + w + over)
        gate_top = GAT_EXT if gate_top is None else gate_top
        gate_bot = GAT_EXT if gate_bot is None else gate_bot
        x = x0
        out = {"diff": [], "gate": [], "y0": ry0, "y1": ry1}
        for i, net in enumerate(diffs):
            end = i in (0, len(diffs) - 1)
            if net is None:
                length = series_len
            elif narrow:
                length = ACT_MIN_CNT + PAD_GATE * (1 if end else 2)
            else:
                length = END_DIFF if end else MID_DIFF
            if net is not None:
                if narrow:
                    px0 = x if i == 0 else x + PAD_GATE
                    self.rect("Activ", px0, ry0, px0 + ACT_MIN_CNT, ry1)
                    cx = snap(px0 + ACT_MIN_CNT / 2)
                else:
                    cx = snap(x + (CNT_ACT if i == 0 else CNT_GATE) + CNT / 2)
                cb = self.cut_array("Cont", CNT, CNT_SP, cx - CNT / 2, ry0 + CNT_ACT, cx + CNT / 2,
                                    ry1 - CNT_ACT, cols=1)
                m1 = self.rect("Metal1", cx - CNT / 2, min(ry0, cb[1] - M1_END) if not narrow else cb[1] - M1_END,
                               cx + CNT / 2, max(ry1, cb[3] + M1_END) if not narrow else cb[3] + M1_END)
                out["diff"].append((net, cx, m1))
            else:
                out["diff"].append((None, snap(x + length / 2), None))
            x += length
            if i < len(gates):
                self.rect("GatPoly", x, ry0 - gate_bot, x + l, ry1 + gate_top)
                out["gate"].append((gates[i], snap(x), snap(x + l)))
                x += l
        x1 = snap(x)
        out["act"] = self.rect("Activ", x0, y0, x1, y0 + w)
        out["x1"] = x1
        if kind == "p" and implant:
            self.rect("pSD", x0 - PSD_X, ry0 - PSD_Y, x1 + PSD_X, ry1 + PSD_Y)
        return out

    def gate_bar(self, gx0, gx1, y_edge, up=True, cont_x=None):
        """Poly bar joining gates between gx0 and gx1 beyond the Activ edge y_edge, with contacts on it
        and Metal1 over them. Leaves room for the diffusion Metal1 that ends at y_edge (M1.b).
        Returns the Metal1 box."""
        s = 1 if up else -1
        m1_near = y_edge + s * 0.18                   # M1.b from the diffusion Metal1 ends
        c_near = m1_near + s * M1_END
        c_far = c_near + s * CNT
        p_near = c_near - s * CNT_POLY
        p_far = c_far + s * CNT_POLY
        if abs(p_near - y_edge) < PCNT_ACT - CNT_POLY:
            raise ValueError("gate bar too close to Activ")
        xs = cont_x if cont_x is not None else [snap((gx0 + gx1) / 2)]
        px0 = min([gx0] + [c - CNT / 2 - CNT_POLY for c in xs])
        px1 = max([gx1] + [c + CNT / 2 + CNT_POLY for c in xs])
        self.rect("GatPoly", px0, p_near, px1, p_far)
        for c in xs:
            self.rect("Cont", c - CNT / 2, c_near, c + CNT / 2, c_far)
        mx0 = min(c - CNT / 2 - M1_END for c in xs)
        mx1 = max(c + CNT / 2 + M1_END for c in xs)
        if mx1 - mx0 < 0.35:                          # M1.d: 0.35 x 0.26 at least
            mid = (mx0 + mx1) / 2
            mx0, mx1 = mid - 0.175, mid + 0.175
        return self.rect("Metal1", mx0, m1_near, mx1, c_far + s * M1_END)

    def tap(self, x0, y0, x1, y1, kind):
        """Well tie (kind 'n', N+ in NWell, NWell drawn by the caller) or substrate tie ('p', P+ with pSD).
        Returns the Metal1 box."""
        self.rect("Activ", x0, y0, x1, y1)
        if kind == "p":
            self.rect("pSD", x0 - PSD_TAP, y0 - PSD_TAP, x1 + PSD_TAP, y1 + PSD_TAP)
        cb = self.cut_array("Cont", CNT, CNT_SP, x0 + CNT_ACT, y0 + CNT_ACT, x1 - CNT_ACT, y1 - CNT_ACT)
        return self.rect("Metal1", cb[0] - M1_END, cb[1] - M1_END, cb[2] + M1_END, cb[3] + M1_END)

    def rhigh(self, x0, y0, w, l):
        """Kit high-ohmic poly resistor (rhigh) lying along x: PolyRes body l x w from (x0, y0), GatPoly heads
        with one contact each, under nSD, pSD, EXTBlock and SalBlock as the kit's PCell draws them (b = 0).
        Returns the Metal1 pads (left end, right end)."""
        x1, y1 = x0 + l, y0 + w
        if w < RHI_W:
            raise ValueError("rhigh narrower than Rhi.a")
        self.rect("PolyRes", x0, y0, x1, y1)
        self.rect("HeatRes", x0, y0, x1, y1)
        pads = []
        cy = (y0 + y1) / 2
        for xe, s in ((x0, -1), (x1, 1)):
            self.rect("GatPoly", xe, y0, xe + s * RHI_HEAD, y1)
            self.rect("Cont", xe + s * RHI_CNT, cy - CNT / 2, xe + s * (RHI_CNT + CNT), cy + CNT / 2)
            pads.append(self.rect("Metal1", xe + s * (RHI_CNT - M1_END), y0 + 0.02,
                                  xe + s * (RHI_CNT + CNT + M1_END), y1 - 0.02))
        for lay in ("nSD", "pSD", "EXTBlock"):
            self.rect(lay, x0 - RHI_IMP_END, y0 - RHI_IMP, x1 + RHI_IMP_END, y1 + RHI_IMP)
        for lay in ("SalBlock", "EXTBlock"):
            self.rect(lay, x0, y0 - RHI_SAL, x1, y1 + RHI_SAL)
        return pads

    def cmim(self, x0, y0, w, l):
        """Kit MIM capacitor (cap_cmim): MIM w x l, Metal5 bottom plate, TopMetal1 top plate on Vmim.
        Returns the TopMetal1 box."""
        self.rect("MIM", x0, y0, x0 + w, y0 + l)
        self.rect("Metal5", x0 - MIM_M5, y0 - MIM_M5, x0 + w + MIM_M5, y0 + l + MIM_M5)
        for size, lo in ((w, x0), (l, y0)):
            if size < 2 * VMIM_EDGE + VMIM:
                raise ValueError("MIM too small for one Vmim")
        nx = int((w - 2 * VMIM_EDGE - VMIM) // VMIM_PITCH) + 1
        ny = int((l - 2 * VMIM_EDGE - VMIM) // VMIM_PITCH) + 1
        self.cut_array("Vmim", VMIM, VMIM_PITCH - VMIM, x0, y0, x0 + w, y0 + l, rows=ny, cols=nx)
        return self.rect("TopMetal1", x0 + MIM_TM1, y0 + MIM_TM1, x0 + w - MIM_TM1, y0 + l - MIM_TM1)


# ---------------------------------------------------------------------------------------------
# precharge: cells/precharge.sp (P1 BL-VDD 2u, P2 VDD-BLB 2u, P3 BL-BLB 1u, all gates PRE_B;
# C1 BL-VSS and C2 BLB-VSS cap_cmim 5.6u x 5.6u)
def precharge():
    d = Drawing("precharge")
    cap = 5.6                      # cap_cmim side, the schematic's
    gap = 1.2                      # MIM.b is 0.6
    # bottom plates: one Metal5 plate for both (VSS), wider at the bottom for the tie's stack
    c1x, c2x, cy = MIM_M5, MIM_M5 + cap + gap, MIM_M5
    tm_bl = d.cmim(c1x, cy, cap, cap)
    tm_blb = d.cmim(c2x, cy, cap, cap)
    d.rect("Metal5", 0, -1.0, c2x + cap + MIM_M5, cy + cap + MIM_M5)

    # substrate tie under the plate's lower margin, stacked up to the plate
    tx = snap((c1x + cap + c2x) / 2)
    vss_m1 = d.tap(tx - 0.39, -0.69, tx + 0.39, 0.09, "p")
    d.stack(tx, -0.3, 1, 5)

    # PMOS: strip A holds P1 and P2 (VDD shared in the middle), strip B holds P3
    ya = 10.0                      # above the plate, the islands and the buses
    a = d.mos_row(5.6, ya, 2.0, 0.13, ["BL", "VDD", "BLB"], ["PRE_B", "PRE_B"], "p", implant=False)
    b = d.mos_row(7.4, ya + 1.0, 1.0, 0.13, ["BLB", "BL"], ["PRE_B"], "p", implant=False)
    top = ya + 2.0
    d.rect("pSD", a["act"][0] - PSD_X, ya - PSD_Y, b["act"][2] + PSD_X, top + PSD_Y)
    ga = d.gate_bar(a["gate"][0][1], a["gate"][1][2], top, cont_x=[a["diff"][1][1]])
    gb = d.gate_bar(b["gate"][0][1], b["gate"][0][2], top)
    pre = d.rect("Metal1", ga[0], ga[1], gb[2], ga[3])
    d.pin("Metal1", pre, "PRE_B")

    # NWell tie right of strip B
    ntx0, ntx1 = 8.8, 9.58
    nt = d.tap(ntx0, ya + 1.0, ntx1, ya + 1.78, "n")
    d.rect("NWell", a["act"][0] - NW_ENC, ya - NW_ENC, ntx1 + NW_ENC, top + NW_ENC)

    # Metal2 buses below the PMOS: BL, BLB, VDD; each diffusion's Metal1 runs down to its bus
    bus_y = {"BL": 8.3, "BLB": 8.9, "VDD": 9.5}
    half = 0.145                                  # 0.29 um bus
    drops = [(net, x, m1) for net, x, m1 in a["diff"] + b["diff"] if net]
    drops.append(("VDD", snap((nt[0] + nt[2]) / 2), nt))
    isl = {"BL": snap(c1x + cap / 2), "BLB": snap(c2x + cap / 2)}
    for net, y in bus_y.items():
        xs = [x for n, x, _ in drops if n == net] + ([isl[net]] if net in isl else [])
        bus = d.rect("Metal2", min(xs) - half, y - half, max(xs) + half, y + half)
        d.pin("Metal2", bus, net)
    for net, x, m1 in drops:
        y = bus_y[net]
        d.rect("Metal1", x - CNT / 2, y - half, x + CNT / 2, m1[1] + 0.01)
        d.via(1, x, y)

    # bitlines up to the top plates: Metal2 to Metal5 island, TopVia1, TopMetal1 strap onto the plate
    for net, tmb in (("BL", tm_bl), ("BLB", tm_blb)):
        x, y = isl[net], bus_y[net]
        d.stack(x, y, 2, 5)
        pad = d.topvia1(x, y, m5_pad=0.5, tm1_pad=1.0)          # TopMetal1 at its 1.64 um width and more
        d.rect("TopMetal1", x - 1.0, tmb[3] - 0.5, x + 1.0, pad[3])

    d.pin("Metal1", vss_m1, "VSS")
    return d.merged()


# ---------------------------------------------------------------------------------------------
# Logic row of the sense amplifier's fixed parts: one height for every gate, so that gates abut.
ROW_H = 5.44            # cell height
RAIL = 0.44             # Metal1 rails: VSS at the bottom, VDD at the top
N_Y0 = 1.2              # NMOS Activ bottom
P_Y0 = 3.2              # PMOS Activ bottom
NW_Y0 = P_Y0 - NW_ENC   # NWell bottom
P_PSD_Y1 = 4.5          # PMOS pSD top: PMOS up to 1 um wide (pSD.i)
HEAD_Y = 2.35           # gate contacts between NMOS and PMOS (logic gates)
N_HEAD_Y = 0.8          # gate contacts below the NMOS (transmission gates)
EDGE = 0.2              # Activ to the cell edge, so that abutted cells keep Act.b
COL = 0.51              # diffusion column pitch at l = 0.13: (END_DIFF - 0.15) + 0.13 + MID_DIFF / 2
HEAD = 0.31             # Metal1 square over a gate contact (M1.d)
STRAP = 0.22            # Metal1 strap that takes a Via1
TRACK_PITCH = 0.42      # Metal3 tracks: 0.2 um wide, M3.b apart with room
STUB = 0.2              # Metal2 stub: Via1 and Via2 with M2.c


def rails(d, x0, x1):
    """VSS and VDD rails with the substrate and NWell ties along them, and the NWell of the PMOS."""
    vss = d.rect("Metal1", x0, 0, x1, RAIL)
    vdd = d.rect("Metal1", x0, ROW_H - RAIL, x1, ROW_H)
    for y0, y1, kind in ((0.07, 0.37, "p"), (ROW_H - 0.37, ROW_H - 0.07, "n")):
        d.rect("Activ", x0 + 0.11, y0, x1 - 0.11, y1)
        d.cut_array("Cont", CNT, CNT_SP, x0 + 0.18, y0 + CNT_ACT, x1 - 0.18, y1 - CNT_ACT, rows=1)
        if kind == "p":
            d.rect("pSD", x0, y0 - PSD_TAP, x1, y1 + PSD_TAP)   # full width: abutted pSD merges
    # NWell and the PMOS pSD across the whole row (abutted cells merge; NW.c, NW.e at the row's ends)
    d.rect("NWell", x0 - 0.15, NW_Y0, x1 + 0.15, ROW_H - 0.07 + NW_TAP)
    d.rect("pSD", x0, P_Y0 - PSD_Y, x1, P_PSD_Y1)
    return vss, vdd


def head(d, gx0, gx1, y, cx):
    """Gate contact at (cx, y) on a poly head joined to the finger gx0..gx1; returns its Metal1 box."""
    h = CNT / 2 + CNT_POLY
    d.rect("GatPoly", min(gx0, cx - h), y - h, max(gx1, cx + h), y + h)
    d.rect("Cont", cx - CNT / 2, y - CNT / 2, cx + CNT / 2, y + CNT / 2)
    return d.rect("Metal1", cx - HEAD / 2, y - HEAD / 2, cx + HEAD / 2, y + HEAD / 2)


def strap(d, x, y0, y1, width=CNT):
    return d.rect("Metal1", x - width / 2, y0, x + width / 2, y1)


def inv(d, x0, wn=0.3, wp=0.45, l=0.13):
    """Inverter (sa_inv): NMOS and PMOS on one gate, input contact between them. Returns (pins, width)."""
    gt = P_Y0 - N_Y0 - wn                  # NMOS poly runs up to the PMOS
    n = d.mos_row(x0 + EDGE, N_Y0, wn, l, ["VSS", "Y"], ["A"], "n", gate_top=gt)
    p = d.mos_row(x0 + EDGE, P_Y0, wp, l, ["VDD", "Y"], ["A"], "p", implant=False)
    (_, cs, ns), (_, cy, _) = n["diff"]
    _, g0, g1 = n["gate"][0]
    strap(d, cs, RAIL - 0.01, ns[3])                                  # source to VSS
    strap(d, cs, p["diff"][0][2][1], ROW_H - RAIL + 0.01)           # source to VDD
    y = strap(d, cy, n["diff"][1][2][1], p["diff"][1][2][3], STRAP)  # output
    a = head(d, g0, g1, HEAD_Y, cs)
    width = snap(p["x1"] + EDGE - x0)
    return {"A": (cs, HEAD_Y, a), "Y": (cy, HEAD_Y, y)}, width


def nand2(d, x0, wn=0.3, wp=0.3, l=0.13):
    """NAND2 (sa_nand2): series NMOS (Y, A, B, VSS) with the shared diffusion uncontacted, parallel PMOS
    sharing Y; inputs contacted between the rows over the outer columns. Returns (pins, width)."""
    gt = P_Y0 - N_Y0 - wn
    n = d.mos_row(x0 + EDGE, N_Y0, wn, l, ["Y", None, "VSS"], ["A", "B"], "n", gate_top=gt,
                  series_len=MID_DIFF)
    p = d.mos_row(x0 + EDGE, P_Y0, wp, l, ["VDD", "Y", "VDD"], ["A", "B"], "p", implant=False)
    c0, c1, c2 = n["diff"][0][1], p["diff"][1][1], n["diff"][2][1]
    strap(d, c2, RAIL - 0.01, n["diff"][2][2][3])                     # VSS
    for _, c, m1 in (p["diff"][0], p["diff"][2]):
        strap(d, c, m1[1], ROW_H - RAIL + 0.01)                        # VDD
    jog = 1.85
    strap(d, c0, n["diff"][0][2][1], jog + 0.1)
    d.rect("Metal1", c0 - CNT / 2, jog - 0.1, c1 + STRAP / 2, jog + 0.1)
    y = strap(d, c1, jog - 0.1, p["diff"][1][2][3], STRAP)
    a = head(d, *n["gate"][0][1:], HEAD_Y, c0)
    b = head(d, *n["gate"][1][1:], HEAD_Y, c2)
    width = snap(p["x1"] + EDGE - x0)
    return {"A": (c0, HEAD_Y, a), "B": (c2, HEAD_Y, b), "Y": (c1, HEAD_Y, y)}, width


FEED = 0.65             # room for a Metal2 feed left of a transmission gate
FEED_X = 0.25           # its centre from the cell's left edge
FEED_R = 0.4            # right feed centre beyond the PMOS Activ


def via1(d, x, y):
    """A Via1 cut at (x, y); the caller draws the Metal1 and Metal2 that enclose it."""
    d.rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def feed(d, x, y0, y1):
    """Metal2 feed from a Via1 at (x, y0) to one at (x, y1)."""
    via1(d, x, y0)
    via1(d, x, y1)
    lo, hi = sorted((y0, y1))
    d.rect("Metal2", x - STUB / 2, lo - VIA / 2 - VIA_END, x + STUB / 2, hi + VIA / 2 + VIA_END)


def tgate(d, x0, a, b, gn, gp, wn=1.0, wp=1.0, l=0.13, nn=1, np_=2, tie_pins=False):
    """Transmission gate between a and b: an NMOS of nn fingers (gate gn) and a PMOS of np_ fingers (gate gp)
    on one column pitch: PMOS junctions b, a, b, ..., b; the NMOS's a, b, a, ... under the PMOS's second
    column on. gn or gp may be "VDD" or "VSS" (a tie-off, through a Metal2 feed at the cell's side); with
    tie_pins, a tied gate also gets its pin where a driven one has it (a PMOS gate on VSS through that pin
    alone), so that the caller can route it as it routes a driven gate.
    Returns (pins {name: (x, y, Metal1 box or 'm2')}, width)."""
    if np_ % 2 or not 1 <= nn <= np_:
        raise ValueError("tgate: an even PMOS finger count and no more NMOS fingers than PMOS ones")
    xd = x0 + FEED
    pd = [b if i % 2 == 0 else a for i in range(np_ + 1)]
    nd = [a if i % 2 == 0 else b for i in range(nn + 1)]
    p = d.mos_row(xd, P_Y0, wp, l, pd, [gp] * np_, "p", implant=False)
    n = d.mos_row(xd + COL, N_Y0, wn, l, nd, [gn] * nn, "n", gate_bot=N_Y0 - N_HEAD_Y)
    pc = [c for _, c, _ in p["diff"]]
    n_top, p_bot = n["y1"], p["y0"]
    # columns over the NMOS: one strap from NMOS to PMOS; the others down from the PMOS to their bar
    yb, ya2 = 2.45, 2.87
    straps = {}
    for i, c in enumerate(pc):
        lo = n_top - 0.01 if 1 <= i <= nn + 1 else (yb if pd[i] == b else ya2) - 0.145
        straps[i] = strap(d, c, lo, p_bot + 0.01, STRAP)
    bs = [i for i in range(np_ + 1) if pd[i] == b]
    for i in bs:
        via1(d, pc[i], yb)
    d.rect("Metal2", pc[bs[0]] - VIA / 2 - VIA_END, yb - 0.1, pc[bs[-1]] + VIA / 2 + VIA_END, yb + 0.1)
    as_ = [i for i in range(np_ + 1) if pd[i] == a]
    if len(as_) > 1:
        for i in as_:
            via1(d, pc[i], ya2)
        d.rect("Metal2", pc[as_[0]] - VIA / 2 - VIA_END, ya2 - 0.1, pc[as_[-1]] + VIA / 2 + VIA_END, ya2 + 0.1)
    ca = pc[1]
    pins = {"A": (ca, 2.95, straps[1]), "B": (pc[bs[-1]], yb, "m2")}
    xl, xr = snap(x0 + FEED_X), snap(p["x1"] + FEED_R)
    width = snap(xr + FEED_X + 0.1 - x0)
    # NMOS gate contact below the NMOS, on one bar under all its fingers
    g0, g1 = n["gate"][0][1], n["gate"][-1][2]
    hn = head(d, g0, g1, N_HEAD_Y, snap((n["gate"][nn // 2][1] + n["gate"][nn // 2][2]) / 2))
    if gn == "VSS":
        d.rect("Metal1", hn[0], RAIL - 0.01, hn[2], hn[3])
    if gn != "VSS" or tie_pins:
        # a 0.26 um line: not a wide line beside the VSS rail (M1.e)
        d.rect("Metal1", xl - 0.15, N_HEAD_Y - 0.13, hn[2], N_HEAD_Y + 0.13)
        if gn == "VDD":
            feed(d, xl, N_HEAD_Y, ROW_H - RAIL / 2)
        if gn not in ("VDD", "VSS") or tie_pins:
            pins["GN"] = (xl, N_HEAD_Y, hn)
    # PMOS gate bar above the PMOS
    hp = d.gate_bar(p["gate"][0][1], p["gate"][-1][2], p["y1"], cont_x=[ca])
    yp = snap((hp[1] + hp[3]) / 2)
    if gp == "VDD":
        d.rect("Metal1", hp[0], hp[1], hp[2], ROW_H - RAIL + 0.01)
    if gp != "VDD" or tie_pins:
        d.rect("Metal1", hp[0], hp[1], xr + 0.15, hp[3])
        if gp == "VSS" and not tie_pins:
            feed(d, xr, yp, RAIL / 2)
        if gp not in ("VDD", "VSS") or tie_pins:
            pins["GP"] = (xr, yp, hp)
    if a == "VDD":          # a tied high: its PMOS column up into the gate bar (gp is VDD too)
        if gp != "VDD":
            raise ValueError("a tied to VDD needs gp tied to VDD")
        strap(d, ca, p["diff"][1][2][3] - 0.01, hp[1] + 0.01)
        del pins["A"]
    return pins, width


def route(d, nets, y0, tracks=None):
    """Joins the pins of each net: a Metal2 stub up from each pin to a Metal3 track of the net above y0.
    nets: {net: [(x, y, 'm1' or 'm2')]}; a Metal1 pin gets its Via1 here. Tracks are shared by nets whose
    spans do not overlap (left-edge order), or given: tracks = {net: index}, refused where two nets on one
    track overlap. Returns {net: Metal3 box}."""
    xs = sorted(x for pins in nets.values() for x, _, _ in pins)
    for u, v in zip(xs, xs[1:]):
        if v - u < STUB + 0.21:
            raise ValueError(f"pins at x {u} and {v} too close for their stubs (M2.b)")
    order = sorted(nets, key=lambda n: min(x for x, _, _ in nets[n]))
    ends = []                   # right end of each track
    out = {}
    for net in order:
        pins = nets[net]
        lo, hi = min(x for x, _, _ in pins), max(x for x, _, _ in pins)
        if tracks is not None:
            k = tracks[net]
            while len(ends) <= k:
                ends.append(-1e9)
            if ends[k] + 0.5 >= lo:
                raise ValueError(f"{net} overlaps another net on track {k}")
            ends[k] = hi
        else:
            k = next((i for i, e in enumerate(ends) if e + 0.5 < lo), None)
            if k is None:
                k = len(ends)
                ends.append(hi)
            else:
                ends[k] = hi
        ty = snap(y0 + k * TRACK_PITCH)
        for x, y, layer in pins:
            if layer == "m1":
                d.cut_array("Via1", VIA, VIA_SP, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2, 1, 1)
            d.rect("Metal2", x - STUB / 2, y - VIA / 2 - VIA_END, x + STUB / 2, ty + VIA / 2 + VIA_END)
            d.cut_array("Via2", VIA, VIA_SP, x - VIA / 2, ty - VIA / 2, x + VIA / 2, ty + VIA / 2, 1, 1)
        out[net] = d.rect("Metal3", lo - VIA / 2 - VIA_END, ty - 0.1, hi + VIA / 2 + VIA_END, ty + 0.1)
    return out


def sa_inv():
    d = Drawing("sa_inv")
    pins, w = inv(d, 0)
    vss, vdd = rails(d, 0, w)
    for name in ("A", "Y"):
        d.pin("Metal1", pins[name][2], name)
    d.pin("Metal1", vdd, "VDD")
    d.pin("Metal1", vss, "VSS")
    return d.merged()


def sa_nand2():
    d = Drawing("sa_nand2")
    pins, w = nand2(d, 0)
    vss, vdd = rails(d, 0, w)
    for name in ("A", "B", "Y"):
        d.pin("Metal1", pins[name][2], name)
    d.pin("Metal1", vdd, "VDD")
    d.pin("Metal1", vss, "VSS")
    return d.merged()


TRACK_Y0 = ROW_H + 0.45


def outlatch_gates(d, x0):
    """The output latch's gates (XB1, XB3, XL2, XL1, XB4, XB2) in a logic row from x0. Returns (gate pins,
    the nets that route() joins, width)."""
    x = x0
    gates = {}
    for name, kind in (("B1", inv), ("B3", inv), ("L2", nand2), ("L1", nand2), ("B4", inv), ("B2", inv)):
        pins, w = kind(d, x)
        gates[name] = pins
        x = snap(x + w)

    def p(g, t):
        return gates[g][t][:2] + ("m1",)
    nets = {
        "OPI": [p("B1", "Y"), p("B3", "A")], "OPB": [p("B3", "Y"), p("L2", "A")],
        "DECB": [p("L2", "Y"), p("L1", "B")], "DEC": [p("L1", "Y"), p("L2", "B")],
        "ONB": [p("B4", "Y"), p("L1", "A")], "ONI": [p("B2", "Y"), p("B4", "A")],
    }
    return gates, nets, snap(x - x0)


def sa_outlatch():
    """Output latch of sense_amp (XB1..XB4, XL1, XL2): OP and ON through two inverters each into a NAND SR
    latch whose DEC holds from one decision to the next."""
    d = Drawing("sa_outlatch")
    gates, nets, x = outlatch_gates(d, 0.0)
    vss, vdd = rails(d, 0, x)
    tracks = route(d, nets, TRACK_Y0)
    d.pin("Metal1", gates["B1"]["A"][2], "OP")
    d.pin("Metal1", gates["B2"]["A"][2], "ON")
    d.pin("Metal3", tracks["DEC"], "DEC")
    d.pin("Metal1", vdd, "VDD")
    d.pin("Metal1", vss, "VSS")
    return d.merged()


def insel_body(d):
    """Input select of sense_amp (XRDI, XTPN/XTPP, XTDN/XTDP, XTRN/XTRP, XTBN/XTBP) as a logic row from x = 0:
    four equal transmission gates, INP always on and the matched off gate on GP, INR or INB onto GN by RD,
    and RD's inverter. Returns ({port: Metal1 box or Metal3 track}, width)."""
    sizes = read_sizes()
    x = 0.0
    tg = {}
    for name, a, b, gn, gp in (("TP", "INP", "GP", "VDD", "VSS"), ("TD", "VDD", "GP", "VSS", "VDD"),
                               ("TR", "INR", "GN", "RDB", "RD"), ("TB", "INB", "GN", "RD", "RDB")):
        wn, ln, nn = finger(sizes, f"X{name}N")
        wp, lp, np_ = finger(sizes, f"X{name}P")
        if ln != lp:
            raise ValueError(f"X{name}N and X{name}P differ in length")
        pins, w = tgate(d, x, a, b, gn, gp, wn=wn, wp=wp, l=ln, nn=nn, np_=np_, tie_pins=b == "GP")
        tg[name] = pins
        x = snap(x + w)
    ipins, w = inv(d, x)
    x = snap(x + w)
    vss, vdd = rails(d, 0, x)

    def p(pin, layer="m1"):
        return pin[:2] + (layer,)
    nets = {
        "GP": [p(tg["TP"]["B"], "m2"), p(tg["TD"]["B"], "m2")],
        "GN": [p(tg["TR"]["B"], "m2"), p(tg["TB"]["B"], "m2")],
        "RD": [p(tg["TR"]["GP"]), p(tg["TB"]["GN"]), p(ipins["A"])],
        "RDB": [p(tg["TR"]["GN"]), p(tg["TB"]["GP"]), p(ipins["Y"])],
        # the GP gates' ties routed as RD and RDB are (VSS where RD is low, VDD where RDB is high), so that
        # GP's stubs, track and riser pass the same lines as GN's
        "VSS": [p(tg["TP"]["GP"]), p(tg["TD"]["GN"])],
        "VDD": [p(tg["TP"]["GN"]), p(tg["TD"]["GP"])],
    }
    # GP and GN on the lowest track, RD and RDB two tracks up: GP and GN see the same neighbours
    tracks = route(d, nets, TRACK_Y0, tracks={"GP": 0, "GN": 0, "RD": 2, "RDB": 3, "VSS": 2, "VDD": 3})
    # the VSS track as far past GP's track as RD's past GN's (RD runs on to the inverter)
    b = tracks["VSS"]
    d.rect("Metal3", b[0], b[1], snap(tracks["GP"][2] + tracks["RD"][2] - tracks["GN"][2]), b[3])
    ports = {"INP": tg["TP"]["A"][2], "INR": tg["TR"]["A"][2], "INB": tg["TB"]["A"][2],
             "GP": tracks["GP"], "GN": tracks["GN"], "RD": tracks["RD"], "VDD": vdd, "VSS": vss}
    return ports, x


def sa_insel():
    """Input select of sense_amp, drawn alone (insel_body)."""
    d = Drawing("sa_insel")
    ports, _ = insel_body(d)
    for net in ("INP", "INR", "INB"):
        d.pin("Metal1", ports[net], net)
    for net in ("GP", "GN", "RD"):
        d.pin("Metal3", ports[net], net)
    d.pin("Metal1", ports["VDD"], "VDD")
    d.pin("Metal1", ports["VSS"], "VSS")
    return d.merged()


def gate_cap(d, x0, y0, nf, w=0.15, l=0.13):
    """Gate capacitor unit array: an NMOS of nf fingers whose junctions are all one node (S, joined on
    Metal1 below the row) and whose gates are the other (G, a poly bar with contacts above). Returns
    {'G': Metal1 box, 'S': Metal1 box}."""
    diffs = ["S"] * (nf + 1)
    r = d.mos_row(x0, y0, w, l, diffs, ["G"] * nf, "n")
    g = d.gate_bar(r["gate"][0][1], r["gate"][-1][2], r["y1"], cont_x=[c for _, c, _ in r["diff"][1:-1]] or None)
    ys = r["y0"] - 0.18
    sbar = d.rect("Metal1", r["diff"][0][1] - CNT / 2, ys - 0.2, r["diff"][-1][1] + CNT / 2, ys)
    for _, c, m1 in r["diff"]:
        strap(d, c, ys - 0.01, m1[1] + 0.01)
    return {"G": g, "S": sbar}


# ---------------------------------------------------------------------------------------------
# sense_amp: cells/sense_amp.sp, drawn in horizontal bands from the bottom: the bias resistor, the start-up
# pull-up, the rest of the bias, the input select with the VB decoupling gate, the tail, the input pair, the
# trim array, the latch and the logic row of trim inverters and output latch. The matched parts are centred
# on one vertical axis; sizes come from the netlist.
LINE = 0.2              # Metal2 to Metal5 line (Mn.a)
EXT = VIA / 2 + VIA_END # a line's end beyond the centre of its last via (Mn.c1)
PITCH = 0.42            # parallel lines: LINE + Mn.b with room
VIA_NAMES = {1: "Via1", 2: "Via2", 3: "Via3", 4: "Via4"}


def cut(d, n, x, y):
    """One cut of Via<n> (1 to 4) centred at (x, y); the lines that enclose it are the caller's."""
    h = VIA / 2
    d.rect(VIA_NAMES[n], x - h, y - h, x + h, y + h)


def vline(d, layer, x, y0, y1, w=LINE):
    """Vertical line between two via centres, each end EXT beyond."""
    lo, hi = sorted((y0, y1))
    return d.rect(layer, x - w / 2, lo - EXT, x + w / 2, hi + EXT)


def hline(d, layer, y, x0, x1, w=LINE):
    """Horizontal line between two via centres, each end EXT beyond."""
    lo, hi = sorted((x0, x1))
    return d.rect(layer, lo - EXT, y - w / 2, hi + EXT, y + w / 2)


def m1pad(d, x, y):
    """Metal1 square that encloses a Via1 at (x, y) (V1.c1 on every side, M1.d)."""
    h = 0.155
    return d.rect("Metal1", x - h, y - h, x + h, y + h)


def gate_pads(d, gx0, gx1, y_edge, xs, up=True):
    """As Drawing.gate_bar, but with one Metal1 pad for each contact (0.35 um wide, M1.d), so that straps
    of other nets may pass between them. Returns the pads."""
    s = 1 if up else -1
    m1_near = y_edge + s * 0.18                   # M1.b from the diffusion Metal1 that ends at y_edge
    c_near = m1_near + s * M1_END
    c_far = c_near + s * CNT
    px0 = min([gx0] + [c - CNT / 2 - CNT_POLY for c in xs])
    px1 = max([gx1] + [c + CNT / 2 + CNT_POLY for c in xs])
    d.rect("GatPoly", px0, c_near - s * CNT_POLY, px1, c_far + s * CNT_POLY)
    pads = []
    for c in xs:
        d.rect("Cont", c - CNT / 2, c_near, c + CNT / 2, c_far)
        pads.append(d.rect("Metal1", c - 0.175, m1_near, c + 0.175, c_far + s * M1_END))
    return pads


def pad_stack(d, x, y, pad=None):
    """Via1 and Via2 at (x, y) on a gate pad, with a Metal2 pad between (Mn.d) and a Metal3 square above.
    pad: the gate pad's Metal1 box, widened here to V1.c1 along x."""
    if pad is not None:
        d.rect("Metal1", x - EXT, pad[1], x + EXT, pad[3])
    cut(d, 1, x, y)
    cut(d, 2, x, y)
    for m in ("Metal2", "Metal3"):
        d.rect(m, x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def tie_rail(d, x0, x1, y, kind="p"):
    """A Metal1 rail 0.44 um tall from y with a row of ties under it: substrate ('p', P+ in pSD) or NWell
    ('n', N+; the caller draws the NWell). Returns the rail."""
    d.rect("Activ", x0 + 0.11, y + 0.07, x1 - 0.11, y + 0.37)
    d.cut_array("Cont", CNT, CNT_SP, x0 + 0.18, y + 0.07 + CNT_ACT, x1 - 0.18, y + 0.37 - CNT_ACT, rows=1)
    if kind == "p":
        d.rect("pSD", x0, y + 0.07 - PSD_TAP, x1, y + 0.37 + PSD_TAP)
    return d.rect("Metal1", x0, y, x1, y + RAIL)


SAE_X = 0.35            # the SAE trunk, up the left side
ON_STUB, ON_W = 1.2, 0.38  # ON's stub past its inverter's input: OP's load from the row's lines (extraction)
TRIM_SHIELD = 0.16      # VDD line under each trim row (M1.a)
SHIELD_GAP = 0.5        # its space to the X bar above and the Y bars below: little coupling to XP and XN
TRACK_APART = 1.2       # the pair's XP and XN tracks, and its GP and GN tracks: little coupling between them


def shift(box, dx, dy):
    return (snap(box[0] + dx), snap(box[1] + dy), snap(box[2] + dx), snap(box[3] + dy))


# ---- trim rows: minimum PMOS switches (0.15u/0.13u) on one Activ strip, junctions alternating Y, X, Y, ...
TRIM_W, TRIM_L = 0.15, 0.13
TRIM_PITCH = ACT_MIN_CNT + 2 * PAD_GATE + TRIM_L      # 0.57: one finger and one junction with its pad


def trim_row(d, x0, ya, groups, xnet):
    """One row of trim switches from x0 with its channel at ya. groups: [(gate net, Y net, fingers)], left
    to right; the first and last have an odd count, the others an even one, so that every Y junction
    between two fingers belongs to one group and groups meet on X junctions. Every junction is contacted;
    X junctions go down to the X bar, Y junctions up to a Y bar of their group; gates join on a poly bar
    above the row with a pad on an X junction inside the group, beyond the row's end for a one-finger
    group at an end, or below the row on its Y junction for a two-finger group inside. A poly dummy
    stands 0.07 um beyond each end (the pitch of the gates), joined to the end group's poly bar.
    Returns {'x1', 'xbar' (Metal1 box), 'pads' [(gate net, x, y, Metal1 box)], 'ytop' (top of the Y bars)}.
    """
    nf = sum(n for _, _, n in groups)
    owner = []
    for k, (_, _, n) in enumerate(groups):
        owner += [k] * n
    diffs, gates = [], []
    for i in range(nf + 1):
        if i % 2:
            diffs.append(xnet)
        else:
            ks = {owner[j] for j in (i - 1, i) if 0 <= j < nf}
            if len(ks) != 1:
                raise ValueError("trim groups must meet on X junctions")
            diffs.append(groups[ks.pop()][1])
    gates = [groups[k][0] for k in owner]
    r = d.mos_row(x0, ya, TRIM_W, TRIM_L, diffs, gates, "p", implant=False)
    cols = r["diff"]
    ry0, ry1 = r["y0"], r["y1"]
    # heights above the row: poly bar and pads, then the Y bars
    c0 = snap(ya + 0.415)                         # gate contact bottom: Cnt.e from the pads, M1.b above X
    pad_y = (snap(c0 - 0.025), snap(c0 + CNT + 0.025))
    poly_y = (snap(c0 - CNT_POLY), snap(c0 + CNT + CNT_POLY))
    ybar = snap(pad_y[1] + 0.18)
    # below: a two-finger group's pad, then the X bar
    cb1 = snap(ry0 - 0.185)                       # contact top: Cnt.e from the pads, M1.b below Y
    pad_b = (snap(cb1 - CNT - 0.025), snap(cb1 + 0.025))
    poly_b = (snap(cb1 - CNT - CNT_POLY), snap(cb1 + CNT_POLY))
    xbar = (snap(pad_b[0] - 0.38), snap(pad_b[0] - 0.18))
    pads = []
    for k, (gnet, ynet, n) in enumerate(groups):
        f0 = sum(m for _, _, m in groups[:k])
        f1 = f0 + n - 1
        gx0, gx1 = r["gate"][f0][1], r["gate"][f1][2]
        inner = [i for i in range(f0 + 1, f1 + 1) if i % 2]
        if inner:
            cx, where = cols[inner[0]][1], "up"
        elif k == 0 and n == 1:
            cx, where = snap(x0 - 0.42), "up"
        elif k == len(groups) - 1 and n == 1:
            cx, where = snap(r["x1"] + 0.42), "up"
        elif n == 2:
            cx, where = cols[f0 + 1][1], "down"
        else:
            raise ValueError("no place for a gate contact")
        py, cy0 = (poly_y, c0) if where == "up" else (poly_b, cb1 - CNT)
        if k == 0:
            gx0 = snap(x0 - PAD_GATE - TRIM_L)                  # over the poly dummy
        if k == len(groups) - 1:
            gx1 = snap(r["x1"] + PAD_GATE + TRIM_L)
        d.rect("GatPoly", min(gx0, cx - 0.15), poly_y[0], max(gx1, cx + 0.15), poly_y[1])
        if where == "down":
            d.rect("GatPoly", r["gate"][f0][1], py[0], r["gate"][f1][2], py[1])
        d.rect("Cont", cx - CNT / 2, cy0, cx + CNT / 2, cy0 + CNT)
        pb = pad_y if where == "up" else pad_b
        pad = d.rect("Metal1", cx - 0.215, pb[0], cx + 0.215, pb[1])
        pads.append((gnet, cx, snap((pb[0] + pb[1]) / 2), pad))
        if where == "down":
            for f in (f0, f1):
                d.rect("GatPoly", r["gate"][f][1], py[1] - 0.01, r["gate"][f][2], ry0)
        # Y bar over the group's Y junctions
        ys = [cols[i][1] for i in range(f0, f1 + 2) if i % 2 == 0]
        for c in ys:
            strap(d, c, cols[0][2][3] - 0.01, ybar + 0.16)
        if len(ys) > 1:
            d.rect("Metal1", ys[0] - CNT / 2, ybar, ys[-1] + CNT / 2, ybar + 0.16)
    # poly dummies at the ends, 0.07 um from the Activ, joined to the end groups' bars
    gy0 = snap(ry0 - GAT_EXT)
    for xd in (snap(x0 - PAD_GATE - TRIM_L), snap(r["x1"] + PAD_GATE)):
        d.rect("GatPoly", xd, gy0, xd + TRIM_L, poly_y[0] + 0.01)
    # X junctions down to the X bar
    xs = [c for n, c, _ in cols if n == xnet]
    for c in xs:
        strap(d, c, xbar[1] - 0.01, cols[0][2][1] + 0.01)
    bar = d.rect("Metal1", xs[0] - CNT / 2, xbar[0], xs[-1] + CNT / 2, xbar[1])
    d.rect("pSD", x0 - PSD_X - 0.6, ry0 - PSD_Y, r["x1"] + PSD_X + 0.6, ry1 + PSD_Y)
    return {"x1": r["x1"], "xbar": bar, "pads": pads, "ytop": snap(ybar + 0.16), "y0": ry0, "y1": ry1}


class SenseAmp:
    """Builder of the sense_amp top cell. Each band method draws at a given height and records the places
    that later bands or the routes join (self.at: net name -> list of (x, y, what))."""

    def __init__(self):
        self.d = Drawing("sense_amp")
        self.at = {}
        self.rails = {"VDD": [], "VSS": []}    # Metal1 boxes that reach a side strap
        self.ports = {}                         # port: (layer, box)
        self.tracks = []                        # (net, x, y): a Metal3 track end that a trunk joins
        self.shields = []                       # (y, x1): VSS lines on Metal3 from the left strap to x1

    def mark(self, net, x, y, what="m1"):
        self.at.setdefault(net, []).append((snap(x), snap(y), what))

    # ---- band A: bias resistor XRB (rhigh, straight) over a substrate tie rail; RS at the left end
    def band_resistor(self, y0):
        d = self.d
        w, l = self.sz["XRB"]["w"], self.sz["XRB"]["l"]
        self.rails["VSS"].append(tie_rail(d, 0, self.w, y0))
        yr = snap(y0 + 1.0)                       # nSD, pSD clear of the tie's pSD
        xr = snap(self.xc - l / 2)
        left, right = d.rhigh(xr, yr, w, l)
        strap(d, (right[0] + right[2]) / 2, y0 + RAIL - 0.01, right[1] + 0.01, right[2] - right[0])
        self.mark("RS", (left[0] + left[2]) / 2, (left[1] + left[3]) / 2)
        return snap(yr + w + RHI_IMP)

    # ---- band B: start-up pull-up XSU (long PMOS) in its NWell with ties at both ends; ST at the left end
    def band_startup(self, y0, x_st):
        """x_st: centre of the ST junction, under the gap that the ST line climbs through."""
        d = self.d
        w, l, _ = finger(self.sz, "XSU")
        ych = snap(y0 + NW_ENC + (ACT_MIN_CNT - w) / 2)
        x0 = snap(x_st - ACT_MIN_CNT / 2)
        r = d.mos_row(x0, ych, w, l, ["ST", "VDD"], ["VSS"], "p")
        (_, xs, ms), (_, xv, mv) = r["diff"]
        _, g0, g1 = r["gate"][0]
        # gate contact on a poly tab above the channel near the left end; Metal1 up to the VSS rail above
        cx = snap(g0 + 1.0)
        cy = snap(r["y1"] + GAT_EXT + 0.2)
        d.rect("GatPoly", cx - 0.15, r["y1"], cx + 0.15, cy + CNT / 2 + CNT_POLY)
        d.rect("Cont", cx - CNT / 2, cy - CNT / 2, cx + CNT / 2, cy + CNT / 2)
        self.gate_vss = d.rect("Metal1", cx - 0.175, cy - 0.13, cx + 0.175, cy + 0.13)
        # NWell ties at both ends (LU.a), out to the VDD straps on Metal1
        tl = snap(x0 - 0.5 - 0.6)
        tr = snap(r["x1"] + 0.5)
        tie_l = d.tap(tl, r["y0"], tl + 0.6, r["y1"], "n")
        d.tap(tr, r["y0"], tr + 0.6, r["y1"], "n")
        d.rect("NWell", tl - NW_TAP, r["y0"] - NW_ENC, tr + 0.6 + NW_TAP, r["y1"] + NW_ENC)
        self.rails["VDD"].append(d.rect("Metal1", 0, tie_l[1], tie_l[2], tie_l[3]))
        self.rails["VDD"].append(d.rect("Metal1", xv - CNT / 2, mv[1], self.w, mv[3]))
        self.mark("ST", xs, (ms[1] + ms[3]) / 2)
        return snap(r["y1"] + NW_ENC)

    # ---- band B': the bias row. XSK | XSD | XBA | XBB over a substrate tie rail, the PMOS mirror XPA, XPB in
    # its NWell at the right end; the VB bar, the ST and PB tracks above on Metal3
    def bias_x(self):
        """Places of the bias row: sets self.x_st, the middle of the gap between XSK and XSD where the ST line
        climbs from band B."""
        self.bx0, self.bgap = 0.6, 0.9
        _, lk, _ = finger(self.sz, "XSK")
        w_sk = 2 * (ACT_MIN_CNT + PAD_GATE) + lk
        self.x_st = snap(self.bx0 + w_sk + self.bgap / 2)

    def band_bias(self, y0):
        d = self.d
        sz = self.sz
        gap = self.bgap
        yn = snap(y0 + 1.1)
        wk, lk, _ = finger(sz, "XSK")
        wd, ld, _ = finger(sz, "XSD")
        wa, la, _ = finger(sz, "XBA")
        wb, lb, nb = finger(sz, "XBB")
        sk = d.mos_row(self.bx0, yn, wk, lk, ["PB", "VSS"], ["ST"], "n")
        sd = d.mos_row(sk["x1"] + gap, yn, wd, ld, ["ST", "VSS"], ["VB"], "n")
        ba = d.mos_row(sd["x1"] + gap, yn, wa, la, ["VSS", "VB"], ["VB"], "n")
        bb = d.mos_row(ba["x1"] + gap, yn, wb, lb, ["RS", "PB"] * (nb // 2) + ["RS"], ["VB"] * nb, "n")
        assert snap((sk["x1"] + sd["act"][0]) / 2) == self.x_st
        x_nw = snap(bb["x1"] + 0.9)               # NWell of the PMOS mirror from here
        self.rails["VSS"].append(tie_rail(d, 0, snap(x_nw - 0.45), y0))
        vdd = tie_rail(d, snap(x_nw + 0.4), self.w, y0, "n")
        self.rails["VDD"].append(vdd)
        y_vb, y_st, y_pb, y_pbbar = y0 + 2.16, y0 + 2.9, y0 + 3.55, y0 + 2.64
        # XBB: RS down to a bar above the VSS rail (M1.e from the rail), PB up to a bar, gates VB on pads
        ybar = snap(y0 + RAIL + 0.22)
        rs = [c for n, c, _ in bb["diff"] if n == "RS"]
        pb = [c for n, c, _ in bb["diff"] if n == "PB"]
        for c in rs:
            strap(d, c, ybar, yn + 0.01)
        self.x_rs = snap(bb["act"][0] - gap / 2)
        d.rect("Metal1", self.x_rs - EXT, ybar, rs[-1] + CNT / 2, ybar + 0.26)
        self.mark("RS", self.x_rs, ybar + 0.13)
        for c, pad in zip(rs, gate_pads(d, bb["gate"][0][1], bb["gate"][-1][2], yn + wb, rs)):
            pad_stack(d, c, y_vb, pad)
        for c in pb:
            strap(d, c, yn + wb - 0.01, y_pbbar + 0.15)
        d.rect("Metal1", pb[0] - 0.2, y_pbbar - 0.15, pb[-1] + CNT / 2, y_pbbar + 0.15)
        # XSK (PB), XSD (ST), XBA (VB diode): VSS down to the rail, the other junction up, gate pad above
        # the VSS junction
        for r in (sk, sd, ba):
            (n0, c0, m0), (n1, c1, m1) = r["diff"]
            cv, mvss = (c0, m0) if n0 == "VSS" else (c1, m1)
            strap(d, cv, y0 + RAIL - 0.01, mvss[1] + 0.01)
            gx = r["gate"][0]
            r["pad"] = d.gate_bar(gx[1], gx[2], r["y1"], cont_x=[cv])
            r["cv"] = cv
            r["other"] = (c1, m1) if n0 == "VSS" else (c0, m0)
        # XBA: gate and drain on the VB bar
        strap(d, ba["cv"], ba["pad"][1], y_vb)
        pad_stack(d, ba["cv"], y_vb)
        cd, md = ba["other"]
        strap(d, cd, md[3] - 0.01, y_vb)
        d.stack(cd, y_vb, 1, 3)
        # XSD: gate pad to the VB bar, drain ST up to the ST track
        strap(d, sd["cv"], sd["pad"][1], y_vb)
        d.stack(sd["cv"], y_vb, 1, 3)
        cd, md = sd["other"]
        strap(d, cd, md[3] - 0.01, y_st)
        d.stack(cd, y_st, 1, 3)
        # XSK: gate ST (pad up to the ST track on Metal2), drain PB up to the PB track
        p = sk["pad"]
        cut(d, 1, sk["cv"], (p[1] + p[3]) / 2)
        vline(d, "Metal2", sk["cv"], (p[1] + p[3]) / 2, y_st)
        cut(d, 2, sk["cv"], y_st)
        cd, md = sk["other"]
        strap(d, cd, md[3] - 0.01, y_pb)
        d.stack(cd, y_pb, 1, 3)
        hline(d, "Metal3", y_st, sk["cv"], sd["other"][0])
        self.y_st = y_st

        # PMOS mirror XPA | XPB in its NWell right of the NMOS: VB, VDD, PB junctions, both gates PB; VDD down
        # to the tie rail, gate pad above the VDD junction, PB up into it
        wp, lp, _ = finger(sz, "XPA")
        pm = d.mos_row(snap(x_nw + 0.6), yn, wp, lp, ["VB", "VDD", "PB"], ["PB", "PB"], "p")
        (_, cvb, mvb), (_, cvd, mvd), (_, cpb, mpb) = pm["diff"]
        strap(d, cvd, vdd[3] - 0.01, mvd[1] + 0.01)
        gp = d.gate_bar(pm["gate"][0][1], pm["gate"][1][2], pm["y1"], cont_x=[cvd])
        d.rect("Metal1", gp[0], gp[1], cpb + CNT / 2, gp[3])
        strap(d, cpb, mpb[3] - 0.01, gp[3])
        d.rect("NWell", x_nw, y0 - 0.5, self.w + 0.2, gp[3] + 0.3)       # joins XSU's NWell below
        # PB: from the gate pad up to the PB track, which runs to XSK and over XBB's PB bar
        ypb_pad = snap((gp[1] + gp[3]) / 2)
        m1pad(d, cpb, ypb_pad)
        cut(d, 1, cpb, ypb_pad)
        vline(d, "Metal2", cpb, ypb_pad, y_pb)
        cut(d, 2, cpb, y_pb)
        hline(d, "Metal3", y_pb, sk["other"][0], cpb)
        xpb = pb[0]                               # a PB column: the gate pads' stacks are on RS columns
        cut(d, 1, xpb, y_pbbar)
        vline(d, "Metal2", xpb, y_pbbar, y_pb)
        cut(d, 2, xpb, y_pb)
        # VB: the XPA drain up to the VB bar; the bar runs on to the VB line at XCB's gate
        strap(d, cvb, mvb[3] - 0.01, y_vb)
        d.stack(cvb, y_vb, 1, 3)
        hline(d, "Metal3", y_vb, sd["cv"], self.x_vb)
        cut(d, 2, self.x_vb, y_vb)
        self.vb_y0 = y_vb
        return snap(y_pb + 0.2)

    # ---- band C: the input select (logic row) and, right of it, XCB (VB decoupling)
    def band_select(self, y0):
        d = self.d
        sub = Drawing("insel")
        ports, wsel = insel_body(sub)
        d.place(sub, 0, y0)
        for net in ("INP", "INR", "INB"):
            self.ports[net] = ("Metal1", shift(ports[net], 0, y0))
        self.ports["RD"] = ("Metal3", shift(ports["RD"], 0, y0))
        self.sel_tracks = {net: shift(ports[net], 0, y0) for net in ("GP", "GN")}
        # GP's and GN's risers to the pair, near the inner end of the select's track
        self.riser_x = {net: snap(box[2] - 0.4) for net, box in self.sel_tracks.items()}
        self.rails["VSS"].append(shift(ports["VSS"], 0, y0))
        self.rails["VDD"].append(shift(ports["VDD"], 0, y0))
        self.rails["VSS"].append(tie_rail(d, wsel, self.w, y0))
        # the XSU gate contact (band B) has come up to the bias row's rail; XCB right of the select
        wc, lc, _ = finger(self.sz, "XCB")
        cb = d.mos_row(self.x_cb0, snap(y0 + 1.0), wc, lc, ["VSS", "VSS"], ["VB"], "n")
        for _, c, m in cb["diff"]:
            strap(d, c, y0 + RAIL - 0.01, cb["y0"] + 0.01)
        _, g0, g1 = cb["gate"][0]
        pad = d.gate_bar(g0, g1, cb["y1"], cont_x=[self.x_vb])
        self.vb_xcb = snap((pad[1] + pad[3]) / 2)
        cut(d, 1, self.x_vb, self.vb_xcb)
        return snap(y0 + TRACK_Y0 + 2 * PITCH + 0.1)

    def route_bias(self):
        """RS from the resistor's end to XBB's sources, ST from XSU's drain to the ST track, the XSU gate to
        the bias row's VSS rail."""
        d = self.d
        (xr, yr, _), (xb, yb, _) = self.at["RS"]
        y_t = self.y_rs_track
        cut(d, 1, xr, yr)
        vline(d, "Metal2", xr, yr, y_t)
        cut(d, 2, xr, y_t)
        hline(d, "Metal3", y_t, xr, xb)
        cut(d, 2, xb, y_t)
        vline(d, "Metal2", xb, y_t, yb)
        cut(d, 1, xb, yb)
        (xs, ys, _), = self.at["ST"]
        m1pad(d, xs, ys)
        cut(d, 1, xs, ys)
        vline(d, "Metal2", xs, ys, self.y_st)
        cut(d, 2, xs, self.y_st)
        g = self.gate_vss
        d.rect("Metal1", g[0], g[1], g[2], self.y_bias + 0.01)

    # ---- band D: the tail. XM0 (gates VB) centred, XMS (gates SAE) above it on the D0 bar, XMK (trickle)
    # right of XM0; VB comes up from XCB's gate, SAE leaves to the left
    def band_tail(self, y0):
        d = self.d
        sz = self.sz
        self.rails["VSS"].append(tie_rail(d, 0, self.w, y0))
        ya = snap(y0 + 1.0)
        w0, l0, n0 = finger(sz, "XM0")
        x0 = snap(self.xc - (2 * END_DIFF + (n0 - 1) * MID_DIFF + n0 * l0) / 2)
        m0 = d.mos_row(x0, ya, w0, l0, ["VSS", "D0"] * (n0 // 2) + ["VSS"], ["VB"] * n0, "n")
        vss = [c for n, c, _ in m0["diff"] if n == "VSS"]
        d0 = [c for n, c, _ in m0["diff"] if n == "D0"]
        for c in vss:
            strap(d, c, y0 + RAIL - 0.01, ya + 0.01)
        pads = gate_pads(d, m0["gate"][0][1], m0["gate"][-1][2], ya + w0, vss)
        y_vb = snap((pads[0][1] + pads[0][3]) / 2)
        for c, pad in zip(vss, pads):
            pad_stack(d, c, y_vb, pad)
        yd0 = snap(pads[0][3] + 0.18)
        for c in d0:
            strap(d, c, ya + w0 - 0.01, yd0 + 0.2)
        d.rect("Metal1", d0[0] - CNT / 2, yd0, d0[-1] + CNT / 2, yd0 + 0.2)
        # XMS on the D0 bar
        ys = snap(yd0 + 0.2 + 0.18)
        wsw, lsw, ns = finger(sz, "XMS")
        xs0 = snap(self.xc - (2 * END_DIFF + (ns - 1) * MID_DIFF + ns * lsw) / 2)
        sdiff = ["D0" if i % 2 == 0 else "S" for i in range(ns + 1)]
        ms = d.mos_row(xs0, ys, wsw, lsw, sdiff, ["SAE"] * ns, "n")
        sd0 = [c for n, c, _ in ms["diff"] if n == "D0"]
        for c in sd0:
            strap(d, c, yd0, ys + 0.01)
        pads = gate_pads(d, ms["gate"][0][1], ms["gate"][-1][2], ys + wsw, sd0)
        y_sae = snap((pads[0][1] + pads[0][3]) / 2)
        for c, pad in zip(sd0, pads):
            pad_stack(d, c, y_sae, pad)
        for n, c, m in ms["diff"]:
            if n == "S":
                self.mark("S", c, m[3])
        # XMK right of XM0: VSS down, S up, gate pad up to the VB bar
        wk, lk, _ = finger(sz, "XMK")
        mk = d.mos_row(m0["x1"] + 0.6, ya, wk, lk, ["VSS", "S"], ["VB"], "n")
        (_, kv, mkv), (_, ks, mks) = mk["diff"]
        strap(d, kv, y0 + RAIL - 0.01, ya + 0.01)
        pad = d.gate_bar(mk["gate"][0][1], mk["gate"][0][2], mk["y1"], cont_x=[kv])
        strap(d, kv, pad[1], y_vb)
        d.stack(kv, y_vb, 1, 3)
        self.mark("S", ks, mks[3])
        # VB: the line from the bias row through XCB's gate up to this bar
        hline(d, "Metal3", y_vb, vss[0], self.x_vb)
        vline(d, "Metal2", self.x_vb, self.vb_y0, y_vb)
        cut(d, 2, self.x_vb, y_vb)
        # SAE: the XMS gates' bar, out to the left for the SAE line
        # on past both risers of GP and GN, so that each crosses it
        hline(d, "Metal3", y_sae, SAE_X, max(sd0[-1], snap(max(self.riser_x.values()) + 0.6)))
        self.y_sae_tail = y_sae
        return snap(y_sae + 0.2)

    # ---- band E: the input pair XM1 (A, gates GP, drains XP) and XM2 (B, gates GN, drains XN), 16 units of
    # two fingers around a drain, ABBABAAB twice on one row (a common centroid with one A and one B at the
    # ends), with a dummy at each end (junctions and gate on S). Sources down to the S bus, gates on pads
    # below at the drain columns, drains up to XP and XN.
    def band_pair(self, y0):
        """y0: the lowest free height (above the tail's SAE bar). Returns the top of the band."""
        d = self.d
        w, l, nf = finger(self.sz, "XM1")
        if finger(self.sz, "XM2") != (w, l, nf) or nf % 8:
            raise ValueError("the pair's halves must be equal, in units of two fingers, eight at a time")
        units = "ABBABAAB" * (nf // 8)           # common centroid, and one A and one B at the ends
        # a VSS shield on Metal3 between the tail's SAE bar and the gate tracks, out to the left strap
        y_sh = snap(y0 + 0.21 + 0.1)
        # GN and GP tracks 1.2 um apart (little coupling between them); every gate's stub runs down to the
        # lower track, so that GP and GN carry the same Metal2
        y_gn = snap(y_sh + 0.1 + 0.31 + 0.1)
        y_gp = snap(y_gn + TRACK_APART)
        yp = snap(y_gp + 1.0)                   # channel bottom: gate pads at yp - 0.44 .. yp - 0.18
        diffs, gates = ["S", "S"], ["S"]
        for u in units:
            diffs += ["XP" if u == "A" else "XN", "S"]
            gates += ["GP" if u == "A" else "GN"] * 2
        diffs.append("S")
        gates.append("S")
        width = 2 * END_DIFF + (len(diffs) - 2) * MID_DIFF + len(gates) * l
        x0 = snap(self.xc - width / 2)
        r = d.mos_row(x0, yp, w, l, diffs, gates, "n")
        cols = r["diff"]
        g = r["gate"]
        # S bus below the gate pads
        ys1 = snap(yp - 0.44 - 0.18)
        sbus = d.rect("Metal1", cols[0][1] - CNT / 2, ys1 - 0.3, cols[-1][1] + CNT / 2, ys1)
        for n, c, m in cols:
            if n == "S":
                strap(d, c, ys1 - 0.01, yp + 0.01)
        for x, y, _ in self.at["S"]:
            strap(d, x, y - 0.01, ys1 - 0.29)
        # unit gates: a poly bar under each unit's two fingers, pad at its drain column, Metal2 down to the
        # GP or GN track
        y_pad = snap(yp - 0.31)
        drains = []
        for k, u in enumerate(units):
            gl, gr = g[1 + 2 * k], g[2 + 2 * k]
            net, xd, md = cols[2 + 2 * k]
            pad, = gate_pads(d, gl[1], gr[2], yp, [xd], up=False)
            yt = y_gp if u == "A" else y_gn
            cut(d, 1, xd, y_pad)
            vline(d, "Metal2", xd, y_pad, y_gn)
            cut(d, 2, xd, yt)
            drains.append((net, xd, md))
        # dummies: poly bar from the dummy finger over the outer junction, contact under its S strap
        for gd, (_, xo, _) in ((g[0], cols[0]), (g[-1], cols[-1])):
            c_near = snap(yp - 0.18 - M1_END)
            d.rect("GatPoly", min(gd[1], xo - CNT / 2 - CNT_POLY), c_near - CNT - CNT_POLY,
                   max(gd[2], xo + CNT / 2 + CNT_POLY), c_near + CNT_POLY)
            d.rect("Cont", xo - CNT / 2, c_near - CNT, xo + CNT / 2, c_near)
        xa = [x for n, x, _ in drains if n == "XP"]
        xb = [x for n, x, _ in drains if n == "XN"]
        hline(d, "Metal3", y_gp, xa[0], xa[-1])
        hline(d, "Metal3", y_gn, xb[0], xb[-1])
        # the shield below the GN track and a second one as far above the GP track, both past the tracks'
        # ends: each track sees one shield alike
        x_sh = snap(max(xa[-1], xb[-1]) + 0.65)
        self.shields += [(y_sh, x_sh), (snap(y_gp + 0.1 + 0.31 + 0.1), x_sh)]
        self.gp_track, self.gn_track = (xa[0], xa[-1], y_gp), (xb[0], xb[-1], y_gn)
        # drains up to the XP and XN tracks
        # XP and XN tracks 1.2 um apart, every drain's stub up to the upper one
        yv = snap(yp + w + 0.3)
        y_xp = snap(yv + 0.5)
        y_xn = snap(y_xp + TRACK_APART)
        for net, xd, md in drains:
            strap(d, xd, md[3] - 0.01, yv)
            m1pad(d, xd, yv)
            cut(d, 1, xd, yv)
            yt = y_xp if net == "XP" else y_xn
            vline(d, "Metal2", xd, yv, y_xn)
            cut(d, 2, xd, yt)
        hline(d, "Metal3", y_xp, xa[0], xa[-1])
        hline(d, "Metal3", y_xn, xb[0], xb[-1])
        self.xp_pair, self.xn_pair = (xa[0], xa[-1], y_xp), (xb[0], xb[-1], y_xn)
        return snap(y_xn + 0.1)

    # ---- band F: the trim array. Each bit's P group and N group are contiguous and centred on the axis (half
    # of the fingers on each side); P rows and N rows alternate so that the P and N loads share one centroid
    # in y too (weights 32, 32, 16, 16, 16, 16 at rows 1 to 6: 1 + 4 + 6 and 2 + 3 + 5 times their rows).
    TRIM_ROWS = [
        ("XP", [("C5P", "Y5P", 32)]),
        ("XN", [("C5N", "Y5N", 32)]),
        ("XN", [("C4N", "Y4N", 16)]),
        ("XP", [("C4P", "Y4P", 16)]),
        ("XN", [("VSS", "YHN", 1), ("C2N", "Y2N", 4), ("C3N", "Y3N", 8), ("C1N", "Y1N", 2), ("C0N", "Y0N", 1)]),
        ("XP", [("VDD", "YHP", 1), ("C2P", "Y2P", 4), ("C3P", "Y3P", 8), ("C1P", "Y1P", 2), ("C0P", "Y0P", 1)]),
    ]

    def band_trim(self, y0):
        """y0: the lowest free height (above the pair's XN track). Returns the top of the band. Under each
        row's X bar runs a VDD line on Metal1 across the cell, so that no X bar lies beside a Y bar or the
        pair's tracks of the other side."""
        d = self.d
        ysh = snap(y0 + 0.21)
        ya = snap(ysh + TRIM_SHIELD + SHIELD_GAP + 0.825)
        self.trim_rows = []
        nw_y0 = None
        for xnet, groups in self.TRIM_ROWS:
            nf = sum(n for _, _, n in groups)
            width = nf * TRIM_PITCH + 2 * (ACT_MIN_CNT + PAD_GATE) - TRIM_PITCH + TRIM_L
            x0 = snap(self.xc - width / 2)
            r = trim_row(d, x0, ya, groups, xnet)
            self.rails["VDD"].append(d.rect("Metal1", 0, ysh, self.w, ysh + TRIM_SHIELD))
            if nw_y0 is None:
                nw_y0 = snap(ysh - 0.3)
            # NWell ties at both ends, out to the side straps on Metal1
            for tx in (snap(x0 - 1.6), snap(r["x1"] + 1.0)):          # the tie left of the H pad
                t = d.tap(tx, r["y0"], tx + 0.6, r["y1"], "n")
                if tx < self.xc:
                    self.rails["VDD"].append(d.rect("Metal1", 0, t[1], t[2], t[3]))
                else:
                    self.rails["VDD"].append(d.rect("Metal1", t[0], t[1], self.w, t[3]))
            # the X bar onto its trunk: Via1 to Via3 at the trunk's x
            xt = self.x_trunk[xnet]
            d.stack(xt, snap((r["xbar"][1] + r["xbar"][3]) / 2), 1, 4)
            self.mark(xnet, xt, snap((r["xbar"][1] + r["xbar"][3]) / 2), "m4")
            # gates: Metal2 to one Metal3 track a net, over the row from just above its X bar's stack (a
            # supply gate beside its tie)
            levels = [snap(ya + dy) for dy in (0.05, 0.95, 1.37, 1.79, 2.21, 2.63)]   # 0.45 from the pads
            top = r["ytop"]
            for gnet, cx, cy, pad in r["pads"]:
                if gnet == "VDD":                  # the half unit's gate, on the tie at the left end
                    tx = snap(x0 - 1.6)
                    d.rect("Metal1", tx + 0.1, pad[1], pad[2], pad[3])
                    d.rect("Metal1", tx + 0.1, r["y0"], tx + 0.5, pad[3])
                    continue
                y_tr = levels.pop(0)
                cut(d, 1, cx, cy)
                vline(d, "Metal2", cx, cy, y_tr)
                cut(d, 2, cx, y_tr)
                self.tracks.append((gnet, cx, y_tr))
                top_tr = y_tr + 0.1
            self.trim_rows.append(r)
            # the next row: a VDD line SHIELD_GAP above this row's Y bars, its X bar as far above that line,
            # its X bar's stack clear of these tracks
            ysh = snap(r["ytop"] + SHIELD_GAP)
            ya = snap(max(ysh + TRIM_SHIELD + SHIELD_GAP + 0.825, top_tr + 0.21 + 0.925))
            top = max(r["ytop"], top_tr)
        self.nw_trim = nw_y0
        return snap(top)

    # ---- band G: the latch, mirrored about the axis. From the bottom: reset PMOS XR1 and XR3 | XR3 and XR2
    # (gates SAE), a VDD rail, the latch PMOS XM5 | XM6, the latch NMOS XM3 | XM4. OP and ON are Metal2
    # lines at x_op and x_on beside the axis; XP and XN reach their trunks through Via1 to Via3 stacks.
    def band_latch(self, y0):
        d = self.d
        xc, x_op, x_on = self.xc, self.x_op, self.x_on
        xtp, xtn = self.x_trunk["XP"], self.x_trunk["XN"]

        def mirror(x):
            return snap(2 * xc - x)

        # G1: reset PMOS, 0.5u/0.13u; left island XP | VDD | OP, right ON | VDD | XN; gates on one poly bar
        # below with the SAE contact on the axis; poly dummies beyond the outer junctions on the bar
        y_sae = snap(y0 + 0.3)
        yg1 = snap(y_sae + 0.13 + 0.18 + 0.01)     # channel bottom: the SAE pad ends 0.18 below
        wl = 2 * END_DIFF + MID_DIFF + 2 * 0.13
        left = d.mos_row(snap(x_op + 0.15 - wl), yg1, 0.5, 0.13, ["XP", "VDD", "OP"], ["SAE", "SAE"], "p",
                         implant=False)
        right = d.mos_row(snap(x_on - 0.15), yg1, 0.5, 0.13, ["ON", "VDD", "XN"], ["SAE", "SAE"], "p",
                          implant=False)
        gx0 = snap(left["act"][0] - 0.07 - 0.13)
        gx1 = snap(right["act"][2] + 0.07 + 0.13)
        for xd in (gx0, snap(right["act"][2] + 0.07)):
            d.rect("GatPoly", xd, yg1 - 0.25, xd + 0.13, yg1 + 0.5 + GAT_EXT)
        pad, = gate_pads(d, gx0, gx1, yg1, [xc], up=False)
        d.stack(xc, y_sae, 1, 3)
        self.sae_latch = (xc, y_sae)
        ymid = snap(yg1 + 0.25)
        d.rect("pSD", left["act"][0] - PSD_X, yg1 - PSD_Y, right["act"][2] + PSD_X, yg1 + 0.5 + PSD_Y)
        for r in (left, right):
            for net, c, m in r["diff"]:
                if net in ("XP", "XN"):
                    d.stack(c, ymid, 1, 3)
                    xt = xtp if net == "XP" else xtn
                    d.rect("Metal3", min(c, xt) - 0.2, ymid - 0.2, max(c, xt) + 0.2, ymid + 0.2)
                    cut(d, 3, xt, ymid)
                    self.mark(net, xt, ymid, "m4")
                elif net in ("OP", "ON"):
                    m1pad(d, c, ymid)
                    cut(d, 1, c, ymid)
        # VDD rail with NWell ties above G1 (pSD.d from both pSD); the G1 VDD junctions up to it
        yr = snap(yg1 + 0.5 + 0.42)
        rail = tie_rail(d, 0, self.w, yr, "n")
        self.rails["VDD"].append(rail)
        for r in (left, right):
            _, c, m = r["diff"][1]
            strap(d, c, m[3] - 0.01, yr + 0.01)
        # G2: latch PMOS 0.7u/0.2u; left VDD | OP (gate ON), right ON | VDD (gate OP); VDD down to the rail;
        # gate contacts above the VDD junctions; poly dummies beyond the VDD ends, on the gates' bars
        yg2 = snap(rail[3] + 0.42)
        w2 = 2 * END_DIFF + 0.2
        l2 = d.mos_row(snap(x_op + 0.15 - w2), yg2, 0.7, 0.2, ["VDD", "OP"], ["ON"], "p", implant=False)
        r2 = d.mos_row(snap(x_on - 0.15), yg2, 0.7, 0.2, ["ON", "VDD"], ["OP"], "p", implant=False)
        d.rect("pSD", l2["act"][0] - PSD_X - 0.3, yg2 - PSD_Y, r2["act"][2] + PSD_X + 0.3, yg2 + 0.7 + PSD_Y)
        ymid2 = snap(yg2 + 0.35)
        links = []
        for r, side in ((l2, -1), (r2, 1)):
            for net, c, m in r["diff"]:
                if net == "VDD":
                    strap(d, c, rail[3] - 0.01, m[1] + 0.01)
                    cv = c
                else:
                    m1pad(d, c, ymid2)
                    cut(d, 1, c, ymid2)
            _, g0, g1 = r["gate"][0]
            xd = snap(r["act"][0] - 0.07 - 0.13) if side < 0 else snap(r["act"][2] + 0.07)
            d.rect("GatPoly", xd, yg2 - GAT_EXT, xd + 0.13, yg2 + 0.7 + 0.3)
            pad, = gate_pads(d, min(g0, xd), max(g1, xd + 0.13), yg2 + 0.7, [cv])
            links.append((r["gate"][0][0], cv, snap((pad[1] + pad[3]) / 2)))
        # the cross links: ON to the left gate 0.305 um above the pads, OP to the right gate as far below,
        # on Metal3, so that both carry the same Metal2 riser
        y_l = links[0][2]
        for k, (net, cx, cy) in enumerate(links):
            yl = snap(y_l + (0.305 if k == 0 else -0.305))
            cut(d, 1, cx, cy)
            vline(d, "Metal2", cx, cy, yl)
            d.rect("Metal2", cx - 0.2, cy - 0.2, cx + 0.2, cy + 0.2)
            d.rect("Metal2", cx - 0.2, yl - 0.2, cx + 0.2, yl + 0.2)
            cut(d, 2, cx, yl)
            xl = x_on if net == "ON" else x_op
            hline(d, "Metal3", yl, cx, xl)
            cut(d, 2, xl, yl)
        top2 = snap(y_l + 0.305 + 0.2)
        self.nw_latch_top = snap(max(yg2 + 0.7 + NW_ENC, top2))
        # G3: latch NMOS 1.5u/0.5u; left XP | OP (gate ON), right ON | XN (gate OP); gate pads at the outer
        # junction's column, left below and right above; poly dummies beyond the outer ends
        yg3 = snap(self.nw_latch_top + 0.31 + 0.2 + 0.62)
        w3 = 2 * END_DIFF + 0.5
        l3 = d.mos_row(snap(x_op + 0.15 - w3), yg3, 1.5, 0.5, ["XP", "OP"], ["ON"], "n")
        r3 = d.mos_row(snap(x_on - 0.15), yg3, 1.5, 0.5, ["ON", "XN"], ["OP"], "n")
        ymid3 = snap(yg3 + 0.75)
        for r, up in ((l3, False), (r3, True)):
            for net, c, m in r["diff"]:
                if net in ("XP", "XN"):
                    d.stack(c, ymid3, 1, 4)
                    self.mark(net, c, ymid3, "m4")
                    cg = c
                else:
                    m1pad(d, c, ymid3)
                    cut(d, 1, c, ymid3)
            _, g0, g1 = r["gate"][0]
            xd = snap(r["act"][0] - 0.07 - 0.13) if not up else snap(r["act"][2] + 0.07)
            d.rect("GatPoly", xd, yg3 - 0.45, xd + 0.13, yg3 + 1.5 + 0.45)
            pad, = gate_pads(d, min(g0, xd), max(g1, xd + 0.13), yg3 + 1.5 if up else yg3, [cg], up=up)
            cy = snap((pad[1] + pad[3]) / 2)
            pad_stack(d, cg, cy, pad)
            net = r["gate"][0][0]
            xl = x_on if net == "ON" else x_op
            hline(d, "Metal3", cy, cg, xl)
            cut(d, 2, xl, cy)
            if up:
                self.y_latch_top = snap(cy + 0.2)
        # OP and ON: Metal2 lines from G1 to above G3
        y_top = snap(self.y_latch_top + 0.4)
        for x in (x_op, x_on):
            vline(d, "Metal2", x, ymid, y_top)
        self.op_on_top = y_top
        return y_top

    # ---- band H: logic row of the trim inverters (bits 5, 4, 3 left, 2, 1, 0 right) and the output latch
    # in the middle; CkP = not Tk at IkA's output, CkN at IkB's, each down to the trim rows on Metal4
    def band_logic(self, y0):
        d = self.d
        sub = Drawing("logic")
        x = 0.0
        inv_pins = {}
        order = ["5", "4", "3", "L", "2", "1", "0"]
        for k in order:
            if k == "L":
                gates, nets, w = outlatch_gates(sub, x)
                x = snap(x + w)
                continue
            for half in ("A", "B"):
                pins, w = inv(sub, x)
                inv_pins[k + half] = pins
                x = snap(x + w)
        dx = snap(self.xc - (gates["B1"]["A"][0] + gates["B2"]["A"][0]) / 2)   # OP, ON inputs about the axis
        rails(sub, -dx, self.w - dx)
        for k in order:
            if k != "L":
                nets[f"C{k}P"] = [inv_pins[k + "A"]["Y"][:2] + ("m1",), inv_pins[k + "B"]["A"][:2] + ("m1",)]
        tracks = route(sub, nets, TRACK_Y0)
        d.place(sub, dx, y0)
        self.ports["DEC"] = ("Metal3", shift(tracks["DEC"], dx, y0))
        for k in order:
            if k == "L":
                continue
            self.ports[f"T{k}"] = ("Metal1", shift(inv_pins[k + "A"]["A"][2], dx, y0))
            for net, pin in ((f"C{k}P", inv_pins[k + "A"]["Y"]), (f"C{k}N", inv_pins[k + "B"]["Y"])):
                px, py = snap(pin[0] + dx), snap(pin[1] + y0)
                for n in (1, 2, 3):
                    cut(d, n, px, py)
                for m in ("Metal2", "Metal3"):
                    d.rect(m, px - 0.2, py - 0.2, px + 0.2, py + 0.2)
                self.ck_pin[net] = (px, py)
        self.rails["VSS"].append((0, y0, self.w, y0 + RAIL))
        self.rails["VDD"].append((0, y0 + ROW_H - RAIL, self.w, y0 + ROW_H))
        # OP and ON: from the latch lines up on Metal4, across on Metal3 inside the row, down to the inputs
        # of the output latch's first inverters
        for net, g, xl in (("OP", "B1", self.x_op), ("ON", "B2", self.x_on)):
            px, py = snap(gates[g]["A"][0] + dx), snap(gates[g]["A"][1] + y0)
            cut(d, 2, xl, self.op_on_top)
            cut(d, 3, xl, self.op_on_top)
            d.rect("Metal3", xl - 0.2, self.op_on_top - 0.2, xl + 0.2, self.op_on_top + 0.2)
            vline(d, "Metal4", xl, self.op_on_top, py)
            cut(d, 3, xl, py)
            # ON's bar on past its inverter's input as a wider stub towards the C2P stack: OP's input sits
            # beside C3N's inverter and gets more of the row's static lines; the stub gives ON as much
            hline(d, "Metal3", py, xl, px)
            if net == "ON":
                d.rect("Metal3", px, snap(py - ON_W / 2), snap(px + ON_STUB), snap(py + ON_W / 2))
            cut(d, 2, px, py)
            d.rect("Metal2", px - 0.2, py - 0.2, px + 0.2, py + 0.2)
            cut(d, 1, px, py)
        return snap(y0 + TRACK_Y0 + 3 * PITCH)

    def routes(self):
        """Trunks on Metal4 and the tracks that they feed: trim gates, XP and XN, SAE, GP and GN."""
        d = self.d
        # trim gate tracks: Metal3 from the gate's stub to the net's trunk
        for net, x, y in self.tracks:
            if net == "VSS":
                hline(d, "Metal3", y, x, self.strap_x["VSS"][0])
                cut(d, 2, self.strap_x["VSS"][0], y)
                continue
            xt, yt = self.ck_pin[net]
            hline(d, "Metal3", y, x, xt)
            cut(d, 3, xt, y)
            vline(d, "Metal4", xt, y, yt)
        # XP, XN: the pair's tracks, the trim X bars, the latch
        for net, (xa, xb, y) in (("XP", self.xp_pair), ("XN", self.xn_pair)):
            xt = self.x_trunk[net]
            cut(d, 3, xt, y)
            ys = [y] + [p[1] for p in self.at[net] if p[2] == "m4"]
            vline(d, "Metal4", xt, min(ys), max(ys))
        # SAE: from the tail's bar up the left side to the reset PMOS's bar
        xs, ys = self.sae_latch
        # on past the XN trunk, so that it crosses both trunks of XP and XN
        hline(d, "Metal3", ys, snap(self.x_trunk["XN"] + 0.8), SAE_X)
        cut(d, 3, SAE_X, ys)
        cut(d, 3, SAE_X, self.y_sae_tail)
        self.ports["SAE"] = ("Metal4", vline(d, "Metal4", SAE_X, self.y_sae_tail, ys))
        # GP, GN: from the input select's tracks up to the pair's gate tracks
        for net, (xa, xb, y) in (("GP", self.gp_track), ("GN", self.gn_track)):
            box = self.sel_tracks[net]
            x = self.riser_x[net]
            yb = snap((box[1] + box[3]) / 2)
            cut(d, 3, x, yb)
            cut(d, 3, x, y)
            hline(d, "Metal3", y, x, xa)            # the pair's track, out to the column
            # both risers up to the upper track (GN's end is a stub), so that each crosses the other's track
            vline(d, "Metal4", x, yb, max(self.gp_track[2], self.gn_track[2]))

    def straps(self, y_top):
        """VSS and VDD on Metal2 up both sides; every rail that reaches a side joins its strap there."""
        d = self.d
        for net, (xl, xr) in self.strap_x.items():
            for x in (xl, xr):
                d.rect("Metal2", x - 0.15, 0, x + 0.15, y_top)
        xv = self.strap_x["VSS"][0]
        for y, x1 in self.shields:
            hline(d, "Metal3", y, xv, x1)
            cut(d, 2, xv, y)
        for net, boxes in self.rails.items():
            xl, xr = self.strap_x[net]
            for b in boxes:
                yc = snap((b[1] + b[3]) / 2)
                for side, x in ((b[0] <= 0.5, xl), (b[2] >= self.w - 0.5, xr)):
                    if side:
                        lo, hi = sorted((x, b[0] if x < 0 else b[2]))
                        d.rect("Metal1", lo - 0.15, b[1], hi + 0.15, b[3])
                        m1pad(d, x, yc)
                        cut(d, 1, x, yc)
        self.ports["VSS"] = ("Metal2", (self.strap_x["VSS"][0] - 0.15, 0, self.strap_x["VSS"][0] + 0.15, y_top))
        self.ports["VDD"] = ("Metal2", (self.strap_x["VDD"][1] - 0.15, 0, self.strap_x["VDD"][1] + 0.15, y_top))

    def build(self):
        self.sz = read_sizes()
        self.w = 26.7
        self.xc = snap(self.w / 2)
        d = self.d
        y = self.band_resistor(0.0)
        self.bias_x()
        self.x_cb0 = 21.2                       # XCB, right of the input select
        self.x_vb = snap(self.x_cb0 + (2 * END_DIFF + finger(self.sz, "XCB")[1]) / 2)
        y = self.band_startup(snap(y + 0.5), self.x_st)
        self.y_rs_track = snap(y + 0.2)
        self.y_bias = snap(y + 0.5)
        y = self.band_bias(self.y_bias)
        y = self.band_select(snap(y + 0.3))
        self.route_bias()
        y = self.band_tail(snap(y + 0.3))
        y = self.band_pair(y)
        x_op, x_on = snap(self.xc - 0.7), snap(self.xc + 0.7)
        self.x_op, self.x_on = x_op, x_on
        self.x_trunk = {"XP": snap(x_op - 0.88), "XN": snap(x_on + 0.88)}
        y = self.band_trim(y)
        y = self.band_latch(snap(y + 0.21))
        d.rect("NWell", -0.2, self.nw_trim, self.w + 0.2, self.nw_latch_top)
        self.ck_pin = {}
        y = self.band_logic(snap(y + 0.45))
        self.strap_x = {"VSS": (-1.15, self.w + 1.15), "VDD": (-0.55, self.w + 0.55)}
        self.routes()
        self.straps(y)
        for net, (layer, box) in self.ports.items():
            d.pin(layer, box, net)
        return d.merged()


def sense_amp():
    return SenseAmp().build()


CELLS = {"precharge": precharge, "sa_inv": sa_inv, "sa_nand2": sa_nand2, "sa_outlatch": sa_outlatch,
         "sa_insel": sa_insel, "sense_amp": sense_amp}


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/layout")
    ap.add_argument("cells", nargs="*")
    args = ap.parse_args(argv)
    names = args.cells or list(CELLS)
    os.makedirs(args.out, exist_ok=True)
    for name in names:
        if name not in CELLS:
            sys.exit(f"draw.py: no cell {name!r} (cells: {' '.join(CELLS)})")
        lib = gdstk.Library(name="macsum", unit=1e-6, precision=1e-9)
        lib.add(CELLS[name]())
        path = os.path.join(args.out, f"{name}.gds")
        lib.write_gds(path)
        print(f"draw.py: {path}")


if __name__ == "__main__":
    main()
