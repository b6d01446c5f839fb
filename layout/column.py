#!/usr/bin/env python3
"""Drawn column of the SRAM: bitcell, 16-cell array with dummies, precharge, park, read buffer.

    python3 layout/column.py [--out build/gds] [--lvs build/lvs] [--cells cells]

writes build/gds/bitcell.gds, build/gds/array.gds (column without its read buffer) and
build/gds/column.gds, and the netlists that LVS compares them with (build/lvs/*.spice: the
cells' SPICE with the estimated wire capacitors left out, since the drawn wires replace them).

Device sizes come from the cells' SPICE files (cells/bitcell.spice, cells/column.spice,
cells/readbuf.spice), so the drawing follows a resize; the generator spaces the devices from
their W and L. Coordinates are in um: x along the wordlines, y along the bitlines.
"""
import argparse
import os
import re
import sys

try:
    import gdstk
except ImportError:          # the netlist writer works without it; drawing needs it
    gdstk = None

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")     # --cells switches it


def cell_file(path):
    """A path "cells/NAME.spice" in the cells folder in use."""
    return os.path.join(CELLS, os.path.basename(path))

# ---- device table -----------------------------------------------------------------------------
# Every device the layout draws, by block, read from the cells' SPICE (W, L in um).
BLOCKS = {
    "bitcell": ("cells/bitcell.spice", "bitcell",
                ["XMPQ", "XMPQB", "XMNQ", "XMNQB", "XMAQ", "XMAQB",
                 "XMR1", "XMR2", "XMR3", "XMP10"]),
    "column": ("cells/column.spice", "column", ["XMPRE", "XMPARK"]),
    "readbuf": ("cells/readbuf.spice", "readbuf", None),    # every device, as "readbuf.NAME"
}


def read_devices(path, subckt):
    """Devices of one subcircuit: name -> dict(model, nets, w, l)."""
    devices, inside, lines = {}, False, []
    with open(cell_file(path)) as f:
        for raw in f:
            line = raw.rstrip("\n")
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:]
            else:
                lines.append(line)
    for line in lines:
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == subckt
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0].upper().startswith("X") and "fet_" in line:
            params = dict(re.findall(r"(\w+)=([^\s]+)", line))
            nets = [w for w in words[1:] if "=" not in w]
            devices[words[0]] = {"model": nets[-1], "nets": nets[:-1],
                                 "w": float(params["w"]), "l": float(params["l"])}
    return devices


def device_table():
    table = {}
    for block, (path, subckt, names) in BLOCKS.items():
        found = read_devices(path, subckt)
        if names is None:
            for name, dev in found.items():
                table[block + "." + name] = dev
            continue
        for name in names:
            if name not in found:
                sys.exit(f"{path}: device {name} of {subckt} not found")
            table[name] = found[name]
    return table


DEV = device_table()

# ---- layers (GDS layer, datatype) and rules (sky130 logic rules, um) ----------------------------
L_NWELL, L_DIFF, L_TAP = (64, 20), (65, 20), (65, 44)
L_POLY, L_LICON, L_NPC = (66, 20), (66, 44), (95, 20)
L_LI, L_MCON, L_M1, L_VIA, L_M2, L_VIA2, L_M3 = (67, 20), (67, 44), (68, 20), (68, 44), \
    (69, 20), (69, 44), (70, 20)
L_NSDM, L_PSDM, L_LVTN = (93, 44), (94, 20), (125, 44)
LABEL = {L_LI: (67, 5), L_M1: (68, 5), L_M2: (69, 5), L_M3: (70, 5)}
PIN = {L_LI: (67, 16), L_M1: (68, 16), L_M2: (69, 16), L_M3: (70, 16)}

CT = 0.17              # licon and mcon side
CT_GATE = 0.055        # licon to gate
DIFF_END = 0.06        # diffusion past an end contact
DIFF_SP = 0.27         # diffusion and tap spacing
DIFF_OVER = 0.25       # diffusion past a gate
POLY_SP = 0.21
ENDCAP = 0.13          # poly past diffusion
PC_DIFF = 0.19         # poly contact to diffusion
PC_PDIFF = 0.235       # poly contact to p diffusion (with its implant)
PC_ENC, PC_ENC2 = 0.05, 0.08   # poly around a poly contact
LI_ENC = 0.085         # li past a licon on two opposite sides (0.08, kept above li's area rule)
LI_SP = 0.17
IMP_ENC = 0.125        # nsdm/psdm around diffusion
NW_ENC = 0.18          # nwell around p diffusion and n tap
NW_NDIFF = 0.34        # nwell to n diffusion
LVT_ENC = 0.18         # lvtn around an lvt gate, and from a standard gate
NPC_ENC = 0.10
TAP_HALF = 0.13        # tap strips are centred on the cell's edge
TAP_INSET = 0.2        # and stop this far from its sides
M1_PAD, M2_PAD = 0.32, 0.37    # pads that hold every via enclosure
M2_W, M3_W = 0.14, 0.33


def q5(v):
    """Snap to the 5 nm grid."""
    return round(round(v / 0.005) * 0.005, 3)


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((q5(min(x0, x1)), q5(min(y0, y1))),
                             (q5(max(x0, x1)), q5(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def box(cell, layer, xc, yc, wx, wy):
    rect(cell, layer, xc - wx / 2, yc - wy / 2, xc + wx / 2, yc + wy / 2)


def label(cell, layer, text, x, y):
    lay, dt = LABEL[layer]
    cell.add(gdstk.Label(text, (q5(x), q5(y)), layer=lay, texttype=dt))


def is_lvt(name):
    return DEV[name]["model"].endswith("_lvt")


def is_p(name):
    return "pfet" in DEV[name]["model"]


# ---- contacts and vias -----------------------------------------------------------------------
def diff_contact(cell, x, y):
    """licon on diffusion with its li pad (li runs along y)."""
    box(cell, L_LICON, x, y, CT, CT)
    box(cell, L_LI, x, y, CT, CT + 2 * LI_ENC)


def poly_contact(cell, x, y, li_along_x=True):
    """licon on poly: the poly pad, npc, and an li pad."""
    box(cell, L_LICON, x, y, CT, CT)
    box(cell, L_POLY, x, y, CT + 2 * PC_ENC, CT + 2 * PC_ENC2)
    if li_along_x:
        box(cell, L_LI, x, y, CT + 2 * LI_ENC, CT)
    else:
        box(cell, L_LI, x, y, CT, CT + 2 * LI_ENC)


def mcon(cell, x, y):
    """li to met1: mcon and a met1 pad that also holds a via."""
    box(cell, L_MCON, x, y, CT, CT)
    box(cell, L_M1, x, y, M1_PAD, M1_PAD)


def via1(cell, x, y):
    box(cell, L_VIA, x, y, 0.15, 0.15)
    box(cell, L_M1, x, y, M1_PAD, M1_PAD)
    box(cell, L_M2, x, y, 0.26, M1_PAD)


def via2(cell, x, y):
    box(cell, L_VIA2, x, y, 0.2, 0.2)
    box(cell, L_M2, x, y, M2_PAD, M2_PAD)
    box(cell, L_M3, x, y, M3_W + 0.04, M3_W)    # met3 runs along x


def stack_to_m3(cell, x, y):
    """met1 to met3 at one point (the met1 pad is the caller's)."""
    via1(cell, x, y)
    via2(cell, x, y)


# ---- device generator ------------------------------------------------------------------------
class Strip:
    """A row of devices in series on one diffusion strip, channel along x.

    items: ("c", x) a contacted node centred at x (its contact is drawn apart, by the
    caller), ("n", x) a node without contact, ("g", x, name) the gate of device name centred
    at x. Diffusion is bottom-aligned at y0; each gate is as wide as its W, a node as the
    wider of its neighbours.
    """

    def __init__(self, cell, y0, items, pmos):
        self.y0, self.items, self.pmos = y0, items, pmos
        self.gates = {}
        widths = []
        for i, it in enumerate(items):
            if it[0] == "g":
                widths.append(DEV[it[2]]["w"])
            else:
                near = [DEV[items[j][2]]["w"] for j in (i - 1, i + 1)
                        if 0 <= j < len(items) and items[j][0] == "g"]
                widths.append(max(near))
        # x extent of each item
        spans = []
        for i, it in enumerate(items):
            if it[0] == "g":
                half = DEV[it[2]]["l"] / 2
                spans.append((it[1] - half, it[1] + half))
            else:
                left = items[i - 1] if i > 0 else None
                right = items[i + 1] if i + 1 < len(items) else None
                x0 = it[1] - CT / 2 - DIFF_END if left is None else \
                    left[1] + DEV[left[2]]["l"] / 2
                x1 = it[1] + CT / 2 + DIFF_END if right is None else \
                    right[1] - DEV[right[2]]["l"] / 2
                spans.append((x0, x1))
        self.x0, self.x1 = spans[0][0], spans[-1][1]
        self.top = y0 + max(widths)
        for i, ((x0, x1), w, it) in enumerate(zip(spans, widths, items)):
            if it[0] == "g":
                rect(cell, L_DIFF, x0, y0, x1, y0 + w)
                self.gates[it[2]] = (it[1], DEV[it[2]]["l"], y0, y0 + w)
                continue
            # a node steps from one gate's W to the other's at its centre, or further from
            # the wider gate so that its diffusion overhangs it by DIFF_OVER all along
            wl = DEV[items[i - 1][2]]["w"] if i > 0 else w
            wr = DEV[items[i + 1][2]]["w"] if i + 1 < len(items) else w
            xs = it[1]
            if wl > wr and i > 0:
                xs = max(xs, x0 + DIFF_OVER)
            elif wr > wl and i + 1 < len(items):
                xs = min(xs, x1 - DIFF_OVER)
            rect(cell, L_DIFF, x0, y0, xs, y0 + wl)
            rect(cell, L_DIFF, xs, y0, x1, y0 + wr)
            widths[i] = min(wl, wr)
        self.widths = dict((it[1], w) for it, w in zip(items, widths) if it[0] != "g")

    def lvt_spans(self):
        """x spans of the runs of lvt gates, with the implant's enclosure."""
        spans, run = [], None
        for it in self.items:
            if it[0] != "g":
                continue
            x, l = it[1], DEV[it[2]]["l"]
            if DEV[it[2]]["model"].endswith("_lvt"):
                run = (run[0] if run else x - l / 2 - LVT_ENC, x + l / 2 + LVT_ENC)
            elif run:
                spans.append(run)
                run = None
        if run:
            spans.append(run)
        return [(a, self.y0 - LVT_ENC, b, self.top + LVT_ENC) for a, b in spans]

    def node_y(self, x):
        """Centre of the contacted node at x."""
        return self.y0 + self.widths[x] / 2

    def gate(self, cell, name, y_from=None, y_to=None):
        """Draw a gate's poly over the diffusion with its endcaps, stretched to y_from, y_to."""
        x, l, g0, g1 = self.gates[name]
        y0 = g0 - ENDCAP if y_from is None else min(y_from, g0 - ENDCAP)
        y1 = g1 + ENDCAP if y_to is None else max(y_to, g1 + ENDCAP)
        rect(cell, L_POLY, x - l / 2, y0, x + l / 2, y1)


def lvt_implant(cell, strips):
    """lvtn over the lvt gates of some strips; spans of one row closer than the implant's
    spacing are joined, so the implant leaves no narrow gap."""
    merged = [r for s in strips for r in s.lvt_spans()]
    joined = True
    while joined:
        joined = False
        for i in range(len(merged)):
            for j in range(i + 1, len(merged)):
                a, b = merged[i], merged[j]
                gap = max(a[0], b[0]) - min(a[2], b[2])
                if gap < 0.38 and a[1] < b[3] and b[1] < a[3]:
                    merged[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]),
                                 max(a[3], b[3]))
                    del merged[j]
                    joined = True
                    break
            if joined:
                break
    for r in merged:
        rect(cell, L_LVTN, *r)


# ---- bitcell -----------------------------------------------------------------------------------
# The read stack stands in its own column on the cell's left, channel along the bitline: its W
# runs along the wordline and sets the cell's width, its three L set the column's height. Its
# drain (RBL) lies on the cell's VDD edge, where the mirrored neighbour shares it. The latch
# keeps the usual two rows beside it: pull-downs over the p-tap, access devices and pull-ups in
# one n-well under the n-tap, with MP10 between the two.
BITCELL = ["XMR1", "XMR3", "XMR2", "XMP10", "XMNQ", "XMNQB", "XMPQ", "XMPQB", "XMAQ", "XMAQB"]
# drain or source, gate, source or drain, and the kind, as drawn
BITCELL_NETS = {
    "XMR1": ("RBL", "RWL", "a", "n"), "XMR3": ("a", "RWL", "b", "n"),
    "XMR2": ("b", "q", "VSS", "n"), "XMP10": ("a", "RWL", "RVDD", "p"),
    "XMNQ": ("q", "qb", "VSS", "n"), "XMNQB": ("qb", "q", "VSS", "n"),
    "XMPQ": ("q", "qb", "VDD", "p"), "XMPQB": ("qb", "q", "VDD", "p"),
    "XMAQ": ("WBL", "WWLB", "q", "p"), "XMAQB": ("WBLB", "WWLB", "qb", "p"),
}
STRAP = 0.3            # VSS and VDD straps, either side of the latch's supply column
IMP_EDGE = CT / 2 + DIFF_END + IMP_ENC   # implant bands either side of the VDD edge
LVT_SD = 0.415         # lvt gate to a standard gate along their diffusion (Magic's lvtn.3b)


def check_bitcell():
    """The drawing wires the cell as BITCELL_NETS says; a netlist that differs is refused."""
    for name, (d, g, s, kind) in BITCELL_NETS.items():
        dev = DEV[name]
        nd, ng, ns = dev["nets"][:3]
        if ng != g or {nd, ns} != {d, s} or is_p(name) != (kind == "p"):
            sys.exit(f"bitcell: {name} is {dev['nets']} {dev['model']}; the drawing expects "
                     f"{d} {g} {s} on a {kind}fet")
    for a, b in (("XMAQ", "XMAQB"), ("XMPQ", "XMPQB"), ("XMNQ", "XMNQB")):
        if (DEV[a]["w"], DEV[a]["l"], DEV[a]["model"]) != \
                (DEV[b]["w"], DEV[b]["l"], DEV[b]["model"]):
            sys.exit(f"bitcell: {a} and {b} differ; the generator draws them as mirror images")
    if len({DEV[n]["w"] for n in ("XMR1", "XMR2", "XMR3")}) > 1 or \
            len({is_lvt(n) for n in ("XMR1", "XMR2", "XMR3")}) > 1:
        sys.exit("bitcell: the read stack's devices differ in W or threshold; the generator "
                 "draws them on one strip")


def bitcell_plan():
    """x and y of every contact, gate and edge, from the device sizes."""
    check_bitcell()
    L = {n: DEV[n]["l"] for n in BITCELL}
    W = {n: DEV[n]["w"] for n in BITCELL}
    step = CT / 2 + CT_GATE                          # contact centre to gate edge
    wide = 2 * (LI_ENC + CT / 2 + LI_SP + CT / 2)    # a poly pad beside an li column
    p = {}
    # latch rows: pull-downs, two poly-contact tracks, access devices and pull-ups
    wn = W["XMNQ"]
    wp = max(W["XMAQ"], W["XMPQ"])
    p["yn"] = TAP_HALF + DIFF_SP
    p["yn_top"] = p["yn"] + wn
    p["t1"] = p["yn_top"] + PC_DIFF + CT / 2
    p["t2"] = p["t1"] + CT + LI_SP
    p["yp"] = max(p["t2"] + CT / 2 + PC_PDIFF, p["yn_top"] + NW_NDIFF + NW_ENC)
    h_latch = p["yp"] + wp + DIFF_SP + TAP_HALF
    # read column, bottom up: VSS contacts, MR2, b, MR3, a, MR1, RBL on the top edge
    y_vss = p["yn"] + DIFF_END + CT / 2
    pad_y = CT + 2 * PC_ENC2
    b_gap = POLY_SP + max(0.0, (pad_y - L["XMR2"]) / 2)    # MR2's contact pad may overhang it
    h_read = y_vss + step + L["XMR2"] + b_gap + L["XMR3"] + 2 * step + L["XMR1"] + step
    h = max(h_latch, h_read)
    p["h"] = h
    p["y_vss_r"] = y_vss
    p["r1"] = (h - step - L["XMR1"], h - step)
    p["ya"] = p["r1"][0] - step
    p["r2"] = (y_vss + step, y_vss + step + L["XMR2"])
    # MP10 under the latch's well, its gate on MR3's line, node a above it: a short stack
    # leaves MR3 lower, under a longer node a, so that MP10 clears the n-tap
    y10_max = h - TAP_HALF - DIFF_SP - CT / 2 - DIFF_END - step - L["XMP10"] / 2
    r3_top = min(p["ya"] - step, y10_max + L["XMR3"] / 2)
    p["r3"] = (r3_top - L["XMR3"], r3_top)
    if p["r3"][0] - p["r2"][1] < b_gap - 1e-9:
        sys.exit("bitcell: MP10 does not fit beside the read stack")
    y10 = (p["r3"][0] + p["r3"][1]) / 2
    p["y10a"] = y10 + L["XMP10"] / 2 + step
    p["y10r"] = y10 - L["XMP10"] / 2 - step
    p["mp10_y"] = (p["y10r"] - CT / 2 - DIFF_END, p["y10a"] + CT / 2 + DIFF_END)
    # The latch's well starts over its PMOS row; MP10's own well reaches lower where it has to,
    # beside the pull-downs, which it must clear sideways (checked once x is known)
    p["nw_bot"] = p["yp"] - NW_ENC
    p["nw10_bot"] = min(p["yp"], p["mp10_y"][0]) - NW_ENC
    if p["nw_bot"] < p["yn_top"] + NW_NDIFF:
        sys.exit("bitcell: the latch's well does not clear the pull-downs")
    if p["mp10_y"][1] > h - TAP_HALF - DIFF_SP + 1e-9:   # y10_max may meet it exactly
        sys.exit("bitcell: MP10 sits too high for the n-tap")
    # psdm reaches down to MP10, at least its own width
    p["psdm_bot"] = min(p["mp10_y"][0] - IMP_ENC, p["yp"] - IMP_ENC - 0.38)
    # RWL's contact on a poly bar left of the read column, its wordline clear of WWLB's
    p["y_rwl"] = max(p["ya"], p["t2"] + M3_W + 0.3)
    if p["y_rwl"] > min(p["r1"][1] - pad_y / 2, h - (M3_W + 0.3) / 2):
        sys.exit("bitcell: no room for RWL's contact on its bar")

    # x: read column, MP10, latch
    wr = W["XMR1"]
    # poly contact to the next cell's psdm, n-well spacing, and the park device under RBL
    park = wide / 2 + DEV["XMPARK"]["l"] / 2 + step + CT / 2 + DIFF_END + DIFF_SP / 2
    margin = max(0.47, 1.27 - NW_NDIFF - wr, park - wr / 2)
    p["left"] = 0.0
    p["xl"] = margin
    p["xr"] = margin + wr
    p["rbl"] = margin + wr / 2
    p["rwl_x"] = p["xl"] - PC_DIFF - CT / 2
    p["bar"] = (p["rwl_x"] - CT / 2 - PC_ENC, p["rwl_x"] + CT / 2 + PC_ENC)
    p["q2_x"] = p["xr"] + PC_DIFF + CT / 2
    p["a_x"] = p["xr"] - DIFF_END - CT / 2
    p["x_split"] = p["xr"] + NW_NDIFF                # n-well's and psdm's left edge
    p["xm"] = p["x_split"] + NW_ENC
    p["x10"] = p["xm"] + W["XMP10"] / 2
    la, lq, lp = L["XMAQ"], L["XMPQ"], max(L["XMNQ"], L["XMPQ"])
    x = p["xm"] + W["XMP10"] + DIFF_SP
    p["wbl"] = x + DIFF_END + CT / 2
    p["aq"] = p["wbl"] + step + la / 2
    p["q"] = p["aq"] + max(la / 2 + step, wide / 2)
    g1 = p["q"] + max(wide / 2, lp / 2 + step)
    if is_lvt("XMAQ") != is_lvt("XMPQ"):
        g1 = max(g1, p["aq"] + la / 2 + LVT_SD + lq / 2)
    p["g1"] = g1
    p["vss"] = g1 + max(lp / 2 + step, (CT + 2 * PC_ENC + POLY_SP) / 2)
    for name, src in (("g2", "g1"), ("qb", "q"), ("aqb", "aq"), ("wblb", "wbl")):
        p[name] = 2 * p["vss"] - p[src]
    p["right"] = p["wblb"] + CT / 2 + DIFF_END + NW_ENC
    p["x10_edge"] = max(p["xm"] + W["XMP10"] + NW_ENC, p["x_split"] + 0.84)   # MP10's well
    if p["nw10_bot"] < p["yn_top"] + NW_NDIFF and \
            p["q"] - CT / 2 - DIFF_END - p["x10_edge"] < NW_NDIFF - 1e-9:
        sys.exit("bitcell: MP10's well does not clear the pull-downs")
    # WWLB's via stacks, clear of the write bitlines
    clear = M2_W / 2 + 0.14 + M2_PAD / 2
    p["wwl_l"] = max(p["aq"], p["wbl"] + clear)
    p["wwl_r"] = min(p["aqb"], p["wblb"] - clear)
    p["vss_strap"] = p["vss"] - STRAP
    p["vdd_strap"] = p["vss"] + STRAP
    return {k: v if isinstance(v, (list, tuple)) else q5(v) for k, v in p.items()}


def tap_contacts(cell, x0, x1, y):
    n = int((x1 - x0 - 0.24 - CT) / 0.5)
    for i in range(n + 1):
        x = x0 + 0.12 + CT / 2 + i * (x1 - x0 - 0.24 - CT) / max(n, 1)
        box(cell, L_LICON, x, y, CT, CT)
        box(cell, L_MCON, x, y, CT, CT)


def contact_row(cell, x0, x1, y):
    """licons at y between centres x0 and x1, as many as fit at their pitch; returns their x."""
    pitch = 2 * CT
    n = max(1, int((x1 - x0) / pitch + 1e-9) + 1)
    start = q5((x0 + x1) / 2 - (n - 1) * pitch / 2)
    xs = [start + i * pitch for i in range(n)]
    for x in xs:
        box(cell, L_LICON, x, y, CT, CT)
    return xs


def merged_boxes(boxes, gap):
    """Rectangles (x0, y0, x1, y1), joined into their bounding box where closer than gap."""
    merged = list(boxes)
    joined = True
    while joined:
        joined = False
        for i in range(len(merged)):
            for j in range(i + 1, len(merged)):
                a, b = merged[i], merged[j]
                if max(a[0], b[0]) - min(a[2], b[2]) < gap and \
                        max(a[1], b[1]) - min(a[3], b[3]) < gap:
                    merged[i] = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]),
                                 max(a[3], b[3]))
                    del merged[j]
                    joined = True
                    break
            if joined:
                break
    return merged


def npc(cell, points):
    """npc around the poly contacts at points, joined where closer than its spacing."""
    e = CT / 2 + NPC_ENC
    for r in merged_boxes([(x - e, y - e, x + e, y + e) for x, y in points], 0.27):
        rect(cell, L_NPC, *r)


def frame(cell, p, dummy=False):
    """Taps, rails, well and implants. VSS on the bottom edge across the cell, VDD on the top
    edge over the latch; the read column's drain crosses the top edge, so no tap runs there."""
    h, x0, x1, xs = p["h"], p["left"], p["right"], p["x_split"]
    xnt = xs + NW_ENC
    rect(cell, L_TAP, x0 + TAP_INSET, -TAP_HALF, x1 - TAP_INSET, TAP_HALF)
    rect(cell, L_LI, x0, -TAP_HALF, x1, TAP_HALF)
    rect(cell, L_M1, x0, -0.145, x1, 0.145)
    tap_contacts(cell, x0 + TAP_INSET, x1 - TAP_INSET, 0.0)
    rect(cell, L_TAP, xnt, h - TAP_HALF, x1 - NW_ENC, h + TAP_HALF)
    rect(cell, L_LI, xnt, h - TAP_HALF, x1, h + TAP_HALF)
    rect(cell, L_M1, xnt, h - 0.145, x1, h + 0.145)
    tap_contacts(cell, xnt, x1 - NW_ENC, h)
    rect(cell, L_NWELL, xs, p["nw_bot"], x1, h + TAP_HALF + NW_ENC)
    if p["nw10_bot"] < p["nw_bot"]:
        rect(cell, L_NWELL, xs, p["nw10_bot"], p["x10_edge"], p["nw_bot"])
    # implants tile the cell: p-tap, read column and pull-downs, PMOS, n-tap; under MP10 the
    # pull-downs' nsdm stops at MP10's psdm
    x10p = p["xm"] + DEV["XMP10"]["w"] + IMP_ENC
    rect(cell, L_PSDM, x0, -TAP_HALF - IMP_ENC, x1, p["yn"] - IMP_ENC)
    rect(cell, L_NSDM, x0, p["yn"] - IMP_ENC, xs, h + IMP_EDGE)
    n_top = p["yn_top"] + IMP_ENC
    if p["psdm_bot"] < n_top:
        rect(cell, L_NSDM, xs, p["yn"] - IMP_ENC, x10p, p["psdm_bot"])
        rect(cell, L_NSDM, x10p, p["yn"] - IMP_ENC, x1, n_top)
    else:
        rect(cell, L_NSDM, xs, p["yn"] - IMP_ENC, x1, n_top)
    rect(cell, L_PSDM, xs, p["yp"] - IMP_ENC, x1, h - IMP_EDGE)
    rect(cell, L_PSDM, xs, p["psdm_bot"], x10p, p["yp"] - IMP_ENC)
    rect(cell, L_NSDM, xs, h - IMP_EDGE, x1, h + IMP_EDGE)


def draw_bitcell(c, p):
    """Devices and wiring of one cell."""
    h, xl, xr = p["h"], p["xl"], p["xr"]
    yn, yp, t1, t2 = p["yn"], p["yp"], p["t1"], p["t2"]
    r1, r3, r2 = p["r1"], p["r3"], p["r2"]
    l10, w10, xm, x10 = DEV["XMP10"]["l"], DEV["XMP10"]["w"], p["xm"], p["x10"]
    half = CT / 2
    # read column: RBL | MR1 (RWL) | a | MR3 (RWL) | b | MR2 (q) | VSS from the top edge down
    rect(c, L_DIFF, xl, yn, xr, h + half + DIFF_END)
    if is_lvt("XMR1"):
        rect(c, L_LVTN, xl - LVT_ENC, yn - LVT_ENC, xr + LVT_ENC, h + half + DIFF_END + LVT_ENC)
    bar0, bar1 = p["bar"]
    rect(c, L_POLY, bar0, r1[0], xr + ENDCAP, r1[1])                 # MR1
    rect(c, L_POLY, bar0, r3[0], xr + ENDCAP, r3[1])                 # MR3
    rect(c, L_POLY, bar0, r3[0], bar1, r1[1])                        # RWL bar
    y10 = (r3[0] + r3[1]) / 2
    rect(c, L_POLY, xr, y10 - l10 / 2, xm + w10 + ENDCAP, y10 + l10 / 2)   # on to MP10
    rect(c, L_POLY, xl - ENDCAP, r2[0], p["q2_x"] + half + PC_ENC, r2[1])  # MR2
    y2 = (r2[0] + r2[1]) / 2
    poly_contact(c, p["rwl_x"], p["y_rwl"])                          # RWL
    poly_contact(c, p["q2_x"], y2)                                   # q to MR2
    xs = contact_row(c, xl + DIFF_END + half, xr - DIFF_END - half, p["y_vss_r"])
    rect(c, L_LI, xs[0] - half, 0, xs[-1] + half, p["y_vss_r"] + half + LI_ENC)
    box(c, L_LICON, p["rbl"], h, CT, CT)                             # read stack: RBL
    box(c, L_LI, p["rbl"], h, CT, CT + 2 * LI_ENC)
    box(c, L_LICON, p["a_x"], p["ya"], CT, CT)                       # read stack: a, to MP10

    # MP10: a over its gate, RVDD under it
    rect(c, L_DIFF, xm, p["mp10_y"][0], xm + w10, p["mp10_y"][1])
    for y in (p["y10a"], p["y10r"]):
        box(c, L_LICON, x10, y, CT, CT)
        box(c, L_LI, x10, y, CT + 2 * LI_ENC, CT)
    ext = half + LI_ENC
    rect(c, L_LI, p["a_x"] - ext, p["ya"] - half, x10 + ext, p["ya"] + half)
    rect(c, L_LI, x10 - ext, min(p["ya"], p["y10a"]) - half, x10 + ext,
         max(p["ya"], p["y10a"]) + half)

    # latch: q | MNQ | VSS | MNQB | qb over WBL | MAQ | q | MPQ | VDD | MPQB | qb | MAQB | WBLB
    latch_n = Strip(c, yn, [("c", p["q"]), ("g", p["g1"], "XMNQ"), ("c", p["vss"]),
                            ("g", p["g2"], "XMNQB"), ("c", p["qb"])], pmos=False)
    latch_p = Strip(c, yp, [("c", p["wbl"]), ("g", p["aq"], "XMAQ"), ("c", p["q"]),
                            ("g", p["g1"], "XMPQ"), ("c", p["vss"]), ("g", p["g2"], "XMPQB"),
                            ("c", p["qb"]), ("g", p["aqb"], "XMAQB"), ("c", p["wblb"])],
                    pmos=True)
    lvt_implant(c, [latch_n, latch_p])
    for x in ("q", "vss", "qb"):
        diff_contact(c, p[x], latch_n.node_y(p[x]))
    for x in ("wbl", "q", "vss", "qb", "wblb"):
        diff_contact(c, p[x], latch_p.node_y(p[x]))
    pad_lo, pad_hi = t1 - half - PC_ENC2, t2 + half + PC_ENC2
    step_y = pad_hi + 0.005                          # poly narrows to the PMOS length above
    for g, n_dev, p_dev in (("g1", "XMNQ", "XMPQ"), ("g2", "XMNQB", "XMPQB")):
        latch_n.gate(c, n_dev, y_to=step_y)
        latch_p.gate(c, p_dev, y_from=step_y)
        wl = max(DEV[n_dev]["l"], DEV[p_dev]["l"])
        rect(c, L_POLY, p[g] - wl / 2, pad_lo, p[g] + wl / 2, step_y)
    latch_p.gate(c, "XMAQ", y_from=t2)
    latch_p.gate(c, "XMAQB", y_from=t2)
    poly_contact(c, p["g2"], t1)                      # q to MNQB, MPQB
    poly_contact(c, p["g1"], t2)                      # qb to MNQ, MPQ
    poly_contact(c, p["aq"], t2)                      # WWLB
    poly_contact(c, p["aqb"], t2)                     # WWLB
    npc(c, [(p["rwl_x"], p["y_rwl"]), (p["q2_x"], y2), (p["g2"], t1), (p["g1"], t2),
            (p["aq"], t2), (p["aqb"], t2)])

    # li: supplies, storage nodes and the cross-coupling
    rect(c, L_LI, p["vss"] - half, 0, p["vss"] + half, latch_n.node_y(p["vss"]))
    rect(c, L_LI, p["vss"] - half, latch_p.node_y(p["vss"]), p["vss"] + half, h)
    for x in ("q", "qb"):
        rect(c, L_LI, p[x] - half, latch_n.node_y(p[x]), p[x] + half, latch_p.node_y(p[x]))
    rect(c, L_LI, p["q"] - half, t1 - half, p["g2"] + ext, t1 + half)           # q track
    rect(c, L_LI, p["g1"] - ext, t2 - half, p["qb"] + half, t2 + half)          # qb track
    rect(c, L_LI, p["q2_x"] - ext, y2 - half, p["q"] + half, y2 + half)         # q to MR2

    # RBL: the shared drain's contact straight up to its bitline
    mcon(c, p["rbl"], h)
    via1(c, p["rbl"], h)
    rect(c, L_M2, p["rbl"] - M2_W / 2, 0, p["rbl"] + M2_W / 2, h)
    # RVDD: MP10's source
    mcon(c, x10, p["y10r"])
    via1(c, x10, p["y10r"])
    rect(c, L_M2, x10 - M2_W / 2, 0, x10 + M2_W / 2, h)
    # WBL, WBLB
    for x in ("wbl", "wblb"):
        y = latch_p.node_y(p[x])
        mcon(c, p[x], y)
        via1(c, p[x], y)
        rect(c, L_M2, p[x] - M2_W / 2, 0, p[x] + M2_W / 2, h)
    # RWL: the bar's contact up to its wordline
    mcon(c, p["rwl_x"], p["y_rwl"])
    stack_to_m3(c, p["rwl_x"], p["y_rwl"])
    rect(c, L_M3, p["left"], p["y_rwl"] - M3_W / 2, p["right"], p["y_rwl"] + M3_W / 2)
    # WWLB: both access gates up to their wordline, the stacks clear of the bitlines
    for x, xs in (("aq", p["wwl_l"]), ("aqb", p["wwl_r"])):
        mcon(c, p[x], t2)
        rect(c, L_M1, min(p[x], xs) - M1_PAD / 2, t2 - M1_PAD / 2,
             max(p[x], xs) + M1_PAD / 2, t2 + M1_PAD / 2)
        stack_to_m3(c, xs, t2)
    rect(c, L_M3, p["left"], t2 - M3_W / 2, p["right"], t2 + M3_W / 2)


def make_bitcell(lib, name="bitcell", dummy=False):
    """The bitcell, or its dummy: the cell's poly, wells, implants, taps, rails and bitlines
    without diffusion, so the cells at the array's ends see the inner cells' surroundings and
    no device is added."""
    p = bitcell_plan()
    c = lib.new_cell(name)
    frame(c, p, dummy)
    if dummy:
        body = gdstk.Cell("body")
        draw_bitcell(body, p)
        for poly in body.polygons:
            (_, y0), (_, y1) = poly.bounding_box()
            if (poly.layer, poly.datatype) == L_POLY or \
                    ((poly.layer, poly.datatype) == L_M2 and y1 - y0 >= p["h"] - 1e-6):
                c.add(poly.copy())
        return c, p
    draw_bitcell(c, p)
    x0 = p["left"] + 0.2
    label(c, L_M3, "WWLB", x0, p["t2"])
    label(c, L_M3, "RWL", x0, p["y_rwl"])
    for net, x in (("RBL", p["rbl"]), ("RVDD", p["x10"]), ("WBL", p["wbl"]),
                   ("WBLB", p["wblb"])):
        label(c, L_M2, net, x, p["h"] / 2)
    label(c, L_M1, "VSS", x0, 0)
    label(c, L_M1, "VDD", p["right"] - 0.2, p["h"])
    return c, p


# ---- precharge and park, array -----------------------------------------------------------------
def make_periphery(lib, p):
    """Precharge (XMPRE, from RVDD) and park (XMPARK, to VSS) of RBL under its bitline, in a row
    with VSS on its bottom edge and VDD on its top edge, which the dummy row above shares."""
    c = lib.new_cell("prepark")
    x0, x1, xs = p["left"], p["right"], p["x_split"]
    xnt = xs + NW_ENC
    step = CT / 2 + CT_GATE
    wide = 2 * (LI_ENC + CT / 2 + LI_SP + CT / 2)
    wk, wpre = DEV["XMPARK"]["w"], DEV["XMPRE"]["w"]
    lk, lpre = DEV["XMPARK"]["l"], DEV["XMPRE"]["l"]
    yn = TAP_HALF + DIFF_SP
    t1 = q5(yn + wk + PC_DIFF + CT / 2)
    t2 = q5(t1 + CT + LI_SP)
    yp = q5(max(t2 + CT / 2 + PC_PDIFF, yn + wk + NW_NDIFF + NW_ENC))
    h = q5(yp + wpre + DIFF_SP + TAP_HALF)
    # rails, well and implants
    rect(c, L_TAP, x0 + TAP_INSET, -TAP_HALF, x1 - TAP_INSET, TAP_HALF)
    rect(c, L_LI, x0, -TAP_HALF, x1, TAP_HALF)
    rect(c, L_M1, x0, -0.145, x1, 0.145)
    tap_contacts(c, x0 + TAP_INSET, x1 - TAP_INSET, 0.0)
    rect(c, L_TAP, xnt, h - TAP_HALF, x1 - NW_ENC, h + TAP_HALF)
    rect(c, L_LI, xnt, h - TAP_HALF, x1, h + TAP_HALF)
    rect(c, L_M1, x0, h - 0.145, x1, h + 0.145)
    tap_contacts(c, xnt, x1 - NW_ENC, h)
    rect(c, L_NWELL, x0, yp - NW_ENC, x1, h)
    rect(c, L_NWELL, xs, h - 0.5, x1, h + TAP_HALF + NW_ENC)
    rect(c, L_PSDM, x0, -TAP_HALF - IMP_ENC, x1, yn - IMP_ENC)
    rect(c, L_NSDM, x0, yn - IMP_ENC, x1, yn + wk + IMP_ENC)
    rect(c, L_PSDM, x0, yp - IMP_ENC, x1, h - IMP_EDGE)
    rect(c, L_NSDM, x0, h - IMP_EDGE, x1, h + IMP_EDGE)

    # VSS | PARK | RBL over RBL | PRE | RVDD, the gates' pads either side of RBL's li column
    x_rbl = p["rbl"]
    x_park = q5(x_rbl - wide / 2)
    x_vk = q5(x_park - lk / 2 - step)
    x_pre = q5(x_rbl + max(wide / 2, step + lpre / 2))
    x_rv = q5(x_pre + lpre / 2 + step)
    if x_vk - CT / 2 - DIFF_END < x0 + DIFF_SP / 2:
        sys.exit("prepark: the park device does not fit left of RBL; widen the read stack")
    park = Strip(c, yn, [("c", x_vk), ("g", x_park, "XMPARK"), ("c", x_rbl)], pmos=False)
    pre = Strip(c, yp, [("c", x_rbl), ("g", x_pre, "XMPRE"), ("c", x_rv)], pmos=True)
    lvt_implant(c, [pre, park])
    for strip, x in ((park, x_vk), (park, x_rbl), (pre, x_rbl), (pre, x_rv)):
        diff_contact(c, x, strip.node_y(x))
    park.gate(c, "XMPARK", y_to=t1)
    pre.gate(c, "XMPRE", y_from=t2)
    poly_contact(c, x_park, t1)                        # PARK
    poly_contact(c, x_pre, t2)                         # PRE_N
    npc(c, [(x_park, t1), (x_pre, t2)])
    rect(c, L_LI, x_vk - CT / 2, 0, x_vk + CT / 2, park.node_y(x_vk))
    rect(c, L_LI, x_rbl - CT / 2, park.node_y(x_rbl), x_rbl + CT / 2, pre.node_y(x_rbl))
    # RBL and RVDD to their bitlines
    y = pre.node_y(x_rbl)
    mcon(c, x_rbl, y)
    via1(c, x_rbl, y)
    rect(c, L_M2, x_rbl - M2_W / 2, 0, x_rbl + M2_W / 2, h)
    x_rvdd = p["x10"]
    y = pre.node_y(x_rv)
    mcon(c, x_rv, y)
    rect(c, L_M1, x_rv, y - M1_PAD / 2, x_rvdd, y + M1_PAD / 2)
    via1(c, x_rvdd, y)
    rect(c, L_M2, x_rvdd - M2_W / 2, 0, x_rvdd + M2_W / 2, h)
    # PRE_N and PARK to their met3 lines
    mcon(c, x_pre, t2)
    stack_to_m3(c, x_pre, t2)
    rect(c, L_M3, x0, t2 - M3_W / 2, x1, t2 + M3_W / 2)
    yk = q5(t2 - M3_W - 0.3)
    mcon(c, x_park, t1)
    rect(c, L_M1, x_park - M1_PAD / 2, yk - M1_PAD / 2, x_park + M1_PAD / 2, t1 + M1_PAD / 2)
    stack_to_m3(c, x_park, yk)
    rect(c, L_M3, x0, yk - M3_W / 2, x1, yk + M3_W / 2)
    # a met2 track may come up to PRE_N's line between RVDD's bitline and the VSS strap
    clear = M2_W / 2 + 0.14 + M2_PAD / 2
    window = (q5(x_rvdd + clear), q5(p["vss_strap"] - clear))
    return c, {"PRE_N": t2, "PARK": yk, "h": h, "window": window}


ROWS = 16


def make_array(lib, top_name="array"):
    """16 bitcells mirrored in pairs (every read stack faces the same way), a dummy row at each
    end, precharge and park below, and the supply straps over the latches."""
    bit, p = make_bitcell(lib)
    dummy, _ = make_bitcell(lib, "bitcell_dummy", dummy=True)
    peri, at = make_periphery(lib, p)
    top = lib.new_cell(top_name)
    h, x0 = p["h"], p["left"]

    def place(cell, row):
        """Row k: even rows upright at k*h, odd rows mirrored onto the row below."""
        if row % 2 == 0:
            top.add(gdstk.Reference(cell, (0, row * h)))
        else:
            top.add(gdstk.Reference(cell, (0, (row + 1) * h), x_reflection=True))

    def row_y(row, y):
        return row * h + y if row % 2 == 0 else (row + 1) * h - y

    for row in range(ROWS):
        place(bit, row)
        label(top, L_M3, f"RWL{row}", x0 + 0.2, row_y(row, p["y_rwl"]))
        label(top, L_M3, f"WWLB{row}", x0 + 0.2, row_y(row, p["t2"]))
    place(dummy, -1)
    place(dummy, ROWS)
    y_peri = q5(-h - at["h"])
    top.add(gdstk.Reference(peri, (0, y_peri)))
    for name in ("PRE_N", "PARK"):
        label(top, L_M3, name, x0 + 0.2, y_peri + at[name])

    # straps: VSS on the even rail rows and the periphery's bottom, VDD on the odd ones
    for j in range(-1, ROWS + 2):
        via1(top, p["vdd_strap"] if j % 2 else p["vss_strap"], j * h)
    via1(top, p["vss_strap"], y_peri)
    y_top = (ROWS + 1) * h
    for x in (p["vss_strap"], p["vdd_strap"]):
        rect(top, L_M2, x - M2_W / 2, y_peri, x + M2_W / 2, y_top)
    ymid = ROWS * h / 2
    for net, x in (("VSS", p["vss_strap"]), ("VDD", p["vdd_strap"]), ("RBL", p["rbl"]),
                   ("RVDD", p["x10"]), ("WBL", p["wbl"]), ("WBLB", p["wblb"])):
        label(top, L_M2, net, x, ymid)
    return top, p, {"y_peri": y_peri, "PRE_N": y_peri + at["PRE_N"], "window": at["window"]}
# ---- read buffer -------------------------------------------------------------------------------
# Devices stand with their channel along y, in slots stacked under the array: NMOS on the left,
# PMOS on the right (one well), a device and its complement in one slot. Every terminal but a
# supply goes by a horizontal stub to a vertical met2 track of its net between the two: NMOS stubs
# in met1, PMOS stubs in met3, so the two never meet. Series stacks share diffusion.
SUPPLIES = ("VSS", "VDD", "RVDD", "VGND")   # may stand at a stack's bottom
LEVEL = 0.63       # terminal pitch along y (met3 stubs and their via pads)
SLOT_GAP = 0.34    # diffusion gap between slots, so stubs of neighbouring slots keep LEVEL
TRACK = 0.46       # met2 track pitch


def subckt_ports(path, subckt):
    with open(cell_file(path)) as f:
        for line in f:
            words = line.split()
            if words[:2] == [".subckt", subckt]:
                return words[2:]
    sys.exit(f"{path}: no subcircuit {subckt}")


def readbuf_stacks():
    """The read buffer's devices as series stacks, bottom (supply side) first, in the
    netlist's order."""
    devs = {k.split(".", 1)[1]: v for k, v in DEV.items() if k.startswith("readbuf.")}
    ports = set(subckt_ports("cells/readbuf.spice", "readbuf"))
    uses = {}
    for name, d in devs.items():
        dn, g, sn = d["nets"][:3]
        for net, role in ((dn, "sd"), (g, "g"), (sn, "sd")):
            uses.setdefault(net, []).append((name, role))
    pmos = {n: "pfet" in d["model"] for n, d in devs.items()}
    inner = {net for net, u in uses.items() if net not in ports and len(u) == 2 and
             all(r == "sd" for _, r in u) and pmos[u[0][0]] == pmos[u[1][0]]}
    # group devices joined by inner nodes
    group = {n: n for n in devs}

    def find(n):
        while group[n] != n:
            n = group[n]
        return n
    for net in inner:
        a, b = (find(n) for n, _ in uses[net])
        group[b] = a
    stacks = []
    order = list(devs)
    for root in dict.fromkeys(find(n) for n in order):
        members = [n for n in order if find(n) == root]
        ends = [net for n in members for net in (devs[n]["nets"][0], devs[n]["nets"][2])
                if net not in inner]
        bottom = next((e for e in ends if e in SUPPLIES), devs[members[0]]["nets"][2])
        chain, nets, cur, left = [], [bottom], bottom, list(members)
        while left:
            n = next(m for m in left if cur in (devs[m]["nets"][0], devs[m]["nets"][2]))
            left.remove(n)
            dn, g, sn = devs[n]["nets"][:3]
            cur = sn if cur == dn else dn
            chain.append(n)
            nets.append(cur)
        ws = {devs[n]["w"] for n in chain}
        lvt = {devs[n]["model"].endswith("_lvt") for n in chain}
        if len(ws) > 1 or len(lvt) > 1:
            sys.exit(f"readbuf: stack {chain} mixes widths or thresholds; the generator draws "
                     "a stack on one strip")
        stacks.append({"devs": ["readbuf." + n for n in chain], "nets": nets,
                       "gates": [devs[n]["nets"][1] for n in chain], "p": pmos[chain[0]],
                       "first": order.index(chain[0]), "w": ws.pop(), "lvt": lvt.pop()})
    return stacks


def readbuf_slots(stacks):
    """Pairs of an NMOS and a PMOS stack with the same output and length, then the rest."""
    slots, used = [], set()
    for i, st in enumerate(stacks):
        if i in used:
            continue
        used.add(i)
        mate = next((j for j, o in enumerate(stacks) if j not in used and o["p"] != st["p"]
                     and o["nets"][-1] == st["nets"][-1] and len(o["devs"]) == len(st["devs"])),
                    None)
        if mate is not None:
            used.add(mate)
        pair = [st] + ([stacks[mate]] if mate is not None else [])
        slots.append({"n": next((x for x in pair if not x["p"]), None),
                      "p": next((x for x in pair if x["p"]), None)})
    return slots


def make_readbuf(lib, p, window):
    """The read buffer under the array; returns the cell and where its ports are. window is
    the x span in which PRE_N's track may go on up to the precharge's line."""
    c = lib.new_cell("readbuf_drawn")
    stacks = readbuf_stacks()
    slots = readbuf_slots(stacks)
    L = lambda d: DEV[d]["l"]
    # rows along y: levels of every slot
    # the first stage on top, nearest the array, so RBL's and PRE_N's tracks stay short
    y = 0.0
    for slot in reversed(slots):
        members = [st for st in (slot["n"], slot["p"]) if st]
        k = len(members[0]["devs"])
        slot["y0"] = y
        ys = [y + CT / 2 + DIFF_END]
        for i in range(k):
            lg = max(L(st["devs"][i]) for st in members)
            if i == 0:
                gap = max(LEVEL, CT / 2 + CT_GATE + lg / 2)
            else:
                lprev = max(L(st["devs"][i - 1]) for st in members)
                gap = max(LEVEL, lprev / 2 + POLY_SP + lg / 2)
            ys.append(q5(ys[-1] + gap))
        ys.append(q5(ys[-1] + max(LEVEL, lg / 2 + CT_GATE + CT / 2)))
        slot["ys"] = ys
        slot["y1"] = ys[-1] + CT / 2 + DIFF_END
        y = q5(slot["y1"] + SLOT_GAP)
    top_slots = slots[0]["y1"]
    # junction band above the slots: RBL, RVDD and PRE_N come down from the array
    j3 = q5(top_slots + CT / 2 + DIFF_END + LEVEL)
    j2, j1 = q5(j3 + LEVEL), q5(j3 + 2 * LEVEL)
    h = q5(j1 + 0.5)
    reach = {"RBL": j1, "RVDD": j2, "PRE_N": h}

    # x: ptap, NMOS, tracks, PMOS, ntap
    x0 = p["left"]
    wn = max(st["w"] for st in stacks if not st["p"])
    wp = max(st["w"] for st in stacks if st["p"])
    xn = x0 + 2 * TAP_HALF + DIFF_SP
    x_pn = xn + wn + PC_DIFF + CT / 2
    xt0 = q5(x_pn + 0.35)

    # stubs to tracks
    def stub_terms(st, ys):
        out = []
        for i, net in ((0, st["nets"][0]), (len(ys) - 1, st["nets"][-1])):
            out.append((net, ys[i], "c"))
        for i, net in enumerate(st["gates"]):
            out.append((net, ys[i + 1], "g"))
        return out
    spans = {}
    for slot in slots:
        for st in (slot["n"], slot["p"]):
            if not st:
                continue
            for net, yy, kind in stub_terms(st, slot["ys"]):
                if net in ("VSS", "VDD"):
                    if (net == "VSS") == st["p"] or kind != "c":
                        sys.exit(f"readbuf: {net} on a {kind} terminal is not drawn")
                    continue
                lo, hi = spans.get(net, (yy, yy))
                spans[net] = (min(lo, yy), max(hi, yy))
    for net, yy in reach.items():
        lo, hi = spans[net]
        spans[net] = (lo, max(hi, yy))
    # left-edge track assignment. The tracks that reach the junction keep clear of the array's
    # lines coming down into it: RBL's of RVDD's, PRE_N's of both, inside its window. RBL and
    # RVDD take the free track nearest their own line, to keep their jogs short.
    # A track next to its line joins it in met2; one further off by met3, the two via pads
    # a spacing apart.
    clear = M2_W / 2 + 0.14 + M2_PAD / 2
    near = {"RBL": p["rbl"], "RVDD": p["x10"]}
    beside, apart = TRACK - M2_W - 0.02, M2_PAD + 0.14

    def allowed(net, x):
        if net == "PRE_N":
            return window[0] <= x <= window[1]
        if net in near and beside < abs(x - near[net]) < apart:
            return False
        if net == "RBL":
            return abs(x - p["x10"]) >= clear
        return True
    tracks, track_of = [], {}
    for net, (lo, hi) in sorted(spans.items(), key=lambda kv: kv[1][0]):
        free = []
        for t in range(len(tracks) + 40):
            x = xt0 + t * TRACK
            busy = t < len(tracks) and any(not (lo - 0.45 > b or hi + 0.45 < a)
                                            for a, b in tracks[t])
            if not busy and allowed(net, x):
                free.append(t)
        if not free:
            sys.exit(f"readbuf: no track for {net} in the column's width")
        t = min(free, key=lambda k: (abs(xt0 + k * TRACK - near[net]), k)) if net in near \
            else free[0]
        while len(tracks) <= t:
            tracks.append([])
        tracks[t].append((lo, hi))
        track_of[net] = t
    xt = lambda net: q5(xt0 + track_of[net] * TRACK)
    x_last = xt0 + (len(tracks) - 1) * TRACK
    x_pp = q5(x_last + 0.51)
    xp = q5(x_pp + CT / 2 + PC_PDIFF)
    x_tap = q5(xp + wp + DIFF_SP + TAP_HALF)
    if x_tap + TAP_HALF + NW_ENC + 0.13 > p["right"] + 1e-6:
        sys.exit(f"readbuf: {x_tap + TAP_HALF + NW_ENC + 0.13:.2f} um wide, wider than the "
                 f"column ({p['right']:.2f} um)")

    # taps, rails, wells and implants
    ybot = -0.2
    rect(c, L_TAP, x0, ybot, x0 + 2 * TAP_HALF, top_slots)
    rect(c, L_LI, x0, ybot, x0 + 2 * TAP_HALF, top_slots)
    rect(c, L_M1, x0 - 0.015, ybot, x0 + 2 * TAP_HALF + 0.015, h)
    rect(c, L_TAP, x_tap - TAP_HALF, ybot, x_tap + TAP_HALF, top_slots)
    rect(c, L_LI, x_tap - TAP_HALF, ybot, x_tap + TAP_HALF, top_slots)
    rect(c, L_M1, x_tap - 0.145, ybot, x_tap + 0.145, j1 + M1_PAD / 2)
    n = int((top_slots - ybot - 0.24 - CT) / 0.5)
    for i in range(n + 1):
        yy = ybot + 0.12 + CT / 2 + i * (top_slots - ybot - 0.24 - CT) / n
        for x in (x0 + TAP_HALF, x_tap):
            box(c, L_LICON, x, yy, CT, CT)
            box(c, L_MCON, x, yy, CT, CT)
    rect(c, L_PSDM, x0 - IMP_ENC, ybot - IMP_ENC, xn - (DIFF_SP / 2), top_slots + IMP_ENC)
    rect(c, L_NSDM, xn - DIFF_SP / 2, ybot - IMP_ENC, xn + wn + IMP_ENC, top_slots + IMP_ENC)
    rect(c, L_PSDM, xp - IMP_ENC, ybot - IMP_ENC, xp + wp + DIFF_SP / 2, top_slots + IMP_ENC)
    rect(c, L_NSDM, xp + wp + DIFF_SP / 2, ybot - IMP_ENC, x_tap + TAP_HALF + IMP_ENC,
         top_slots + IMP_ENC)
    rect(c, L_NWELL, xp - NW_ENC, ybot - NW_ENC, x_tap + TAP_HALF + NW_ENC, top_slots + NW_ENC)
    # VDD to the array's strap
    x_strap = p["vdd_strap"]
    rect(c, L_M1, x_tap - 0.145, j1 - M1_PAD / 2, x_strap + M1_PAD / 2, j1 + M1_PAD / 2)
    via1(c, x_strap, j1)
    rect(c, L_M2, x_strap - M2_W / 2, j1, x_strap + M2_W / 2, h)

    # devices
    pads = {False: [], True: []}
    for slot in slots:
        ys = slot["ys"]
        for st in (slot["n"], slot["p"]):
            if not st:
                continue
            pm = st["p"]
            w = st["w"]
            xd = xp if pm else xn
            xc = xd + w / 2
            x_pad = x_pp if pm else x_pn
            rect(c, L_DIFF, xd, slot["y0"], xd + w, slot["y1"])
            if st["lvt"]:
                rect(c, L_LVTN, xd - LVT_ENC, slot["y0"] - LVT_ENC, xd + w + LVT_ENC,
                     slot["y1"] + LVT_ENC)
            for i, dev in enumerate(st["devs"]):
                yg, lg = ys[i + 1], L(dev)
                if pm:
                    rect(c, L_POLY, x_pad, yg - lg / 2, xd + w + ENDCAP, yg + lg / 2)
                else:
                    rect(c, L_POLY, xd - ENDCAP, yg - lg / 2, x_pad, yg + lg / 2)
                poly_contact(c, x_pad, yg)
                pads[pm].append(yg)
            diff_contact(c, xc, ys[0])
            diff_contact(c, xc, ys[-1])
            for net, yy, kind in stub_terms(st, ys):
                x = xc if kind == "c" else x_pad
                if net == "VSS":
                    rect(c, L_LI, x0 + TAP_HALF, yy - CT / 2, xc, yy + CT / 2)
                elif net == "VDD":
                    rect(c, L_LI, xc, yy - CT / 2, x_tap, yy + CT / 2)
                elif not pm:
                    mcon(c, x, yy)
                    rect(c, L_M1, x, yy - M1_PAD / 2, xt(net), yy + M1_PAD / 2)
                    via1(c, xt(net), yy)
                else:
                    mcon(c, x, yy)
                    stack_to_m3(c, x, yy)
                    rect(c, L_M3, xt(net), yy - M3_W / 2, x, yy + M3_W / 2)
                    via2(c, xt(net), yy)
    for pm, ys in pads.items():
        if ys:
            x = x_pp if pm else x_pn
            rect(c, L_NPC, x - CT / 2 - NPC_ENC, min(ys) - CT / 2 - NPC_ENC - PC_ENC2,
                 x + CT / 2 + NPC_ENC, max(ys) + CT / 2 + NPC_ENC + PC_ENC2)

    # tracks
    for net, (lo, hi) in spans.items():
        x = xt(net)
        rect(c, L_M2, x - M2_W / 2, lo, x + M2_W / 2, hi)
    # junction: RBL and RVDD from the array's lines by met3 jogs
    for net, x_line, yj in (("RBL", p["rbl"], j1), ("RVDD", p["x10"], j2)):
        rect(c, L_M2, x_line - M2_W / 2, yj, x_line + M2_W / 2, h)
        if abs(xt(net) - x_line) <= beside:
            rect(c, L_M2, min(x_line, xt(net)) - M2_W / 2, yj - M2_W / 2,
                 max(x_line, xt(net)) + M2_W / 2, yj + M2_W / 2)
            continue
        via2(c, x_line, yj)
        rect(c, L_M3, min(x_line, xt(net)), yj - M3_W / 2, max(x_line, xt(net)), yj + M3_W / 2)
        via2(c, xt(net), yj)
    width = x_tap + TAP_HALF + NW_ENC - x0
    print(f"readbuf {sum(len(s['devs']) for s in stacks)} devices in "
          f"{len(slots)} slots, {len(tracks)} tracks: {width:.2f} x {h - ybot:.2f} um")
    where = {net: (xt(net), (spans[net][0] + spans[net][1]) / 2)
             for net in ("SENSE", "Q", "QB", "VGND") if net in spans}
    return c, {"h": h, "ybot": ybot, "ports": where, "pre_n_x": xt("PRE_N")}


def make_column(lib):
    """The array with the read buffer under it: the whole of cells/column.spice."""
    top, p, at = make_array(lib, "column")
    y_peri = at["y_peri"]
    rb, info = make_readbuf(lib, p, at["window"])
    y_rb = y_peri - info["h"]
    top.add(gdstk.Reference(rb, (0, y_rb)))
    # PRE_N's track on up to the precharge's met3 line
    x = info["pre_n_x"]
    y_pre = at["PRE_N"]
    rect(top, L_M2, x - M2_W / 2, y_peri, x + M2_W / 2, y_pre)
    via2(top, x, y_pre)
    for net, (xx, yy) in info["ports"].items():
        label(top, L_M2, net, xx, yy + y_rb)
    return top


# ---- netlists for LVS ------------------------------------------------------------------------
def without_wires(path):
    """A cell's SPICE lines without the estimated wire capacitors (C ... {cwire*...})."""
    with open(cell_file(path)) as f:
        return [ln for ln in f if not (ln[:1].upper() == "C" and "cwire" in ln)]


def lvs_netlists(out):
    """The netlists LVS compares the drawn cells with: the cells' own, less the wire estimates.
    array is column without its read buffer."""
    head = "* {} without its estimated wire capacitors, for LVS (written by layout/column.py)\n"
    bit = without_wires("cells/bitcell.spice")
    with open(os.path.join(out, "bitcell.spice"), "w") as f:
        f.write(head.format("cells/bitcell.spice"))
        f.writelines(bit)
    col = without_wires("cells/column.spice")
    arr = []
    for ln in col:
        if ln.startswith(".subckt column"):
            ln = ln.replace(".subckt column", ".subckt array")
            for port in (" VGND", " SENSE", " Q", " QB"):
                ln = ln.replace(port + " ", " ", 1)
        elif ln.startswith(".ends column"):
            ln = ".ends array\n"
        elif ln.startswith("XRB "):
            continue
        arr.append(ln)
    with open(os.path.join(out, "array.spice"), "w") as f:
        f.write(head.format("cells/column.spice less its read buffer"))
        f.writelines(arr + ["\n"] + bit)
    with open(os.path.join(out, "column.spice"), "w") as f:
        f.write(head.format("cells/column.spice"))
        f.writelines(col + ["\n"] + bit + ["\n"] + without_wires("cells/readbuf.spice"))


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default="build/gds")
    ap.add_argument("--lvs", default="build/lvs")
    ap.add_argument("--cells", default=os.path.join(ROOT, "cells"),
                    help="folder of the cells' SPICE (to try a resize)")
    args = ap.parse_args()
    global CELLS, DEV
    CELLS = os.path.abspath(args.cells)
    DEV = device_table()
    if gdstk is None:
        sys.exit("layout/column.py needs gdstk: python3 -m pip install gdstk")
    os.makedirs(args.out, exist_ok=True)
    os.makedirs(args.lvs, exist_ok=True)

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    _, plan = make_bitcell(lib)
    lib.write_gds(os.path.join(args.out, "bitcell.gds"))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    make_array(lib)
    lib.write_gds(os.path.join(args.out, "array.gds"))
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    make_column(lib)
    lib.write_gds(os.path.join(args.out, "column.gds"))
    lvs_netlists(args.lvs)
    print(f"bitcell {plan['right'] - plan['left']:.3f} x {plan['h']:.3f} um")


if __name__ == "__main__":
    main()
