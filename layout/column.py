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
def access_fingers():
    """Number and width of the write access device's fingers: as many as keep each finger no
    wider than the NMOS row's other devices, so the cell stays short along the bitlines.
    The fingers are entered in DEV as XMAQ.f0, XMAQ.f1, ...; LVS merges them back into one."""
    cap = max(max(DEV[n]["w"] for n in ("XMNQ", "XMR1", "XMR2", "XMR3")), 0.42)
    w = DEV["XMAQ"]["w"]
    if (DEV["XMAQB"]["w"], DEV["XMAQB"]["l"]) != (w, DEV["XMAQ"]["l"]):
        sys.exit("bitcell: XMAQ and XMAQB differ; the generator draws them as mirror images")
    n = max(1, -int(-(w / cap - 1e-9) // 1))
    while abs(q5(w / n) * n - w) > 1e-6 or q5(w / n) < 0.42:
        if q5(w / n) < 0.42 or n > 16:
            sys.exit(f"bitcell: XMAQ w={w} does not split into fingers on the 5 nm grid")
        n += 1
    for name in ("XMAQ", "XMAQB"):
        for k in range(n):
            DEV[f"{name}.f{k}"] = dict(DEV[name], w=q5(w / n))
    return n


def bitcell_plan():
    """x of every contact and gate column, and y of every row, from the device sizes."""
    L = {n: DEV[n]["l"] for n in DEV}
    p = {}
    wide = 2 * (LI_ENC + CT / 2 + LI_SP + CT / 2)   # poly-contact li pad beside an li column
    step = CT / 2 + CT_GATE                          # contact centre to gate edge
    # read stack, RBL on the left
    p["rbl"] = 0.0
    p["r1"] = p["rbl"] + step + L["XMR1"] / 2
    p["a"] = p["r1"] + wide / 2                      # RWL's pad (x r1) and q's pad (x r2) beside a
    p["r2"] = p["a"] + wide / 2
    p["r3"] = p["r2"] + L["XMR2"] / 2 + POLY_SP + L["XMR3"] / 2
    p["vss_r"] = p["r3"] + L["XMR3"] / 2 + step
    # latch with its write access
    # access fingers from the outside in, nodes alternating WBL and q, the last q shared
    # with the pull-down; with an even count the strip starts on a q
    nf = access_fingers()
    la = L["XMAQ"]
    x = p["vss_r"] + 2 * (CT / 2 + DIFF_END) + DIFF_SP
    nodes, gates = [], []
    for k in range(nf):
        nodes.append((x, "wbl" if (nf - k) % 2 else "q"))
        gates.append(x + step + la / 2)
        x = gates[-1] + la / 2 + step
    lp = max(L["XMNQ"], L["XMPQ"])
    p["aq"] = gates[-1] if nf == 1 else gates[1]     # the finger with WWL's contact
    p["wbl"] = next(xn for xn, kind in nodes if kind == "wbl")     # the bitline's contact
    p["q"] = gates[-1] + max(la / 2 + step, wide / 2)
    p["g1"] = max(p["q"] + max(wide / 2, lp / 2 + step),
                  p["aq"] + L["XMAQ"] / 2 + 2 * LVT_ENC + lp / 2)
    # the two latch gates' poly pads sit on different tracks but nearly touch in y
    p["vss"] = p["g1"] + max(lp / 2 + step, (CT + 2 * PC_ENC + POLY_SP) / 2)
    p["g2"] = 2 * p["vss"] - p["g1"]
    p["qb"] = p["g2"] + max(wide / 2, lp / 2 + step)
    p["aqb"] = p["qb"] + (p["q"] - p["aq"])
    p["wblb"] = p["qb"] + (p["q"] - p["wbl"])
    # the rest of the access strips, left and right
    p["nodes_l"] = [(q5(xn), kind) for xn, kind in nodes]
    p["gates_l"] = [q5(xg) for xg in gates]
    p["nodes_r"] = [(q5(p["qb"] + p["q"] - xn), kind + "b") for xn, kind in nodes]
    p["gates_r"] = [q5(p["qb"] + p["q"] - xg) for xg in gates]
    # bitline tracks (met2) and the cell's edges
    # RBL runs straight over its contacts; RVDD beside the read stack, clear of RWL's via
    p["rbl_m2"] = p["rbl"]
    p["rvdd_m2"] = p["a"] + 0.3
    p["left"] = p["rbl"] - CT / 2 - DIFF_END - NW_ENC
    p["right"] = p["nodes_r"][0][0] + CT / 2 + DIFF_END + DIFF_SP / 2
    # rows
    wn = max(DEV[n + ".f0" if n in ("XMAQ", "XMAQB") else n]["w"] for n in BITCELL_N)
    wp = max(DEV[n]["w"] for n in DEV if n in BITCELL_P)
    p["yn"] = TAP_HALF + DIFF_SP
    p["yn_top"] = p["yn"] + wn
    p["t1"] = p["yn_top"] + PC_DIFF + CT / 2          # poly contacts, lower track (q)
    p["t2"] = p["t1"] + CT + LI_SP                     # upper track (qb, wordlines)
    p["yp"] = p["t2"] + CT / 2 + PC_PDIFF
    p["yp"] = max(p["yp"], p["yn_top"] + NW_NDIFF + NW_ENC)
    p["yp_top"] = p["yp"] + wp
    p["h"] = p["yp_top"] + DIFF_SP + TAP_HALF
    p["ywwl"] = p["yn"] + 0.2
    return {k: v if isinstance(v, list) else q5(v) for k, v in p.items()}


BITCELL_N = ["XMNQ", "XMNQB", "XMAQ", "XMAQB", "XMR1", "XMR2", "XMR3"]
BITCELL_P = ["XMPQ", "XMPQB", "XMP10"]


def rails(cell, p, x0, x1):
    """Tap strips, li and met1 rails: VSS on the bottom edge, VDD on the top edge, and wells."""
    h = p["h"]
    # taps stop short of the cell's sides, inside the well's enclosure
    t0, t1 = x0 + TAP_INSET, x1 - TAP_INSET
    for y in (0.0, h):
        rect(cell, L_TAP, t0, y - TAP_HALF, t1, y + TAP_HALF)
        rect(cell, L_LI, x0, y - TAP_HALF, x1, y + TAP_HALF)
        rect(cell, L_M1, x0, y - 0.145, x1, y + 0.145)
        n = int((t1 - t0 - 0.24 - CT) / 0.5)
        for i in range(n + 1):
            x = t0 + 0.12 + CT / 2 + i * (t1 - t0 - 0.24 - CT) / max(n, 1)
            box(cell, L_LICON, x, y, CT, CT)
            box(cell, L_MCON, x, y, CT, CT)
    # implants: the taps' own, meeting the device rows'
    rect(cell, L_PSDM, x0, -TAP_HALF - IMP_ENC, x1, p["yn"] - IMP_ENC)
    rect(cell, L_NSDM, x0, p["yp_top"] + IMP_ENC, x1, h + TAP_HALF + IMP_ENC)
    # device rows
    rect(cell, L_NSDM, x0, p["yn"] - IMP_ENC, x1, p["yn_top"] + IMP_ENC)
    rect(cell, L_PSDM, x0, p["yp"] - IMP_ENC, x1, p["yp_top"] + IMP_ENC)
    rect(cell, L_NWELL, x0, p["yp"] - NW_ENC, x1, h + TAP_HALF + NW_ENC)


def make_bitcell(lib, labels=True):
    p = bitcell_plan()
    c = lib.new_cell("bitcell")
    h = p["h"]
    x0, x1 = p["left"], p["right"]
    rails(c, p, x0, x1)
    yn, yp = p["yn"], p["yp"]

    # read stack: RBL | MR1 (RWL) | a | MR2 (q) | b | MR3 (RWL) | VSS, all read stacks face this way
    read = Strip(c, yn, [("c", p["rbl"]), ("g", p["r1"], "XMR1"), ("c", p["a"]),
                         ("g", p["r2"], "XMR2"), ("n", p["r2"] + (p["r3"] - p["r2"]) / 2),
                         ("g", p["r3"], "XMR3"), ("c", p["vss_r"])], pmos=False)
    # latch and write access: WBL | MAQ | q | MNQ | VSS | MNQB | qb | MAQB | WBLB, each access
    # device in fingers with WBL and q nodes alternating
    nf = len(p["gates_l"])
    left, right = [], []
    for k in range(nf):
        left += [("c", p["nodes_l"][k][0]), ("g", p["gates_l"][k], f"XMAQ.f{k}")]
        right = [("g", p["gates_r"][k], f"XMAQB.f{k}"), ("c", p["nodes_r"][k][0])] + right
    latch_n = Strip(c, yn, left + [("c", p["q"]), ("g", p["g1"], "XMNQ"), ("c", p["vss"]),
                                   ("g", p["g2"], "XMNQB"), ("c", p["qb"])] + right,
                    pmos=False)
    # pull-ups: q | MPQ | VDD | MPQB | qb, under the same gates as the pull-downs
    latch_p = Strip(c, yp, [("c", p["q"]), ("g", p["g1"], "XMPQ"), ("c", p["vss"]),
                            ("g", p["g2"], "XMPQB"), ("c", p["qb"])], pmos=True)
    # idle-port keeper: RVDD | MP10 (RWL) | a, on MR1's gate
    keep = Strip(c, yp, [("c", p["rbl"]), ("g", p["r1"], "XMP10"), ("c", p["a"])], pmos=True)

    lvt_implant(c, [read, latch_n, keep, latch_p])

    # diffusion contacts, one line each
    ny = read.node_y
    diff_contact(c, p["rbl"], ny(p["rbl"]))           # read stack: RBL (MR1 drain)
    diff_contact(c, p["a"], ny(p["a"]))               # read stack: a (MR1 source, MR2 drain)
    diff_contact(c, p["vss_r"], ny(p["vss_r"]))       # read stack: VSS (MR3 source)
    diff_contact(c, p["q"], latch_n.node_y(p["q"]))
    diff_contact(c, p["vss"], latch_n.node_y(p["vss"]))
    diff_contact(c, p["qb"], latch_n.node_y(p["qb"]))
    # access fingers: bitline contacts low, joined by an li bar under the storage node's
    # contacts, which sit high and go up to the q and qb tracks
    wf = DEV["XMAQ.f0"]["w"]
    y_bl = yn + 0.04 + CT / 2 if nf > 1 else latch_n.node_y(p["wbl"])
    y_st = yn + wf - 0.04 - CT / 2
    for nodes in (p["nodes_l"], p["nodes_r"]):
        bls = [xn for xn, kind in nodes if kind.startswith("wbl")]
        for xn, kind in nodes:
            if kind.startswith("wbl"):
                diff_contact(c, xn, y_bl)
            else:
                box(c, L_LICON, xn, y_st, CT, CT)
                box(c, L_LI, xn, y_st, CT + 2 * LI_ENC, CT)
                rect(c, L_LI, xn - CT / 2, y_st, xn + CT / 2, p["t1"] + CT / 2)
        if len(bls) > 1:
            y_top = y_st - CT / 2 - LI_SP
            if y_top - CT < TAP_HALF + LI_SP:
                sys.exit(f"bitcell: access fingers of W {wf} leave no room for the WBL li bar")
            rect(c, L_LI, min(bls) - CT / 2, y_top - CT, max(bls) + CT / 2, y_top)
    diff_contact(c, p["q"], latch_p.node_y(p["q"]))
    diff_contact(c, p["vss"], latch_p.node_y(p["vss"]))
    diff_contact(c, p["qb"], latch_p.node_y(p["qb"]))
    diff_contact(c, p["rbl"], keep.node_y(p["rbl"]))
    diff_contact(c, p["a"], keep.node_y(p["a"]))

    # gates: poly lines and their contacts in the gap between the rows
    t1, t2 = p["t1"], p["t2"]
    pad_lo, pad_hi = t1 - CT / 2 - PC_ENC2, t2 + CT / 2 + PC_ENC2
    step_y = pad_hi + 0.005                          # poly narrows to the PMOS length above
    read.gate(c, "XMR1", y_to=step_y)
    keep.gate(c, "XMP10", y_from=step_y)
    read.gate(c, "XMR2", y_to=t1)
    read.gate(c, "XMR3", y_to=t2)
    for side, gates, x_wwl in (("XMAQ", p["gates_l"], p["aq"]),
                               ("XMAQB", p["gates_r"], p["aqb"])):
        for k, xg in enumerate(gates):
            latch_n.gate(c, f"{side}.f{k}", y_to=t2 if xg == x_wwl else None)
    if nf > 1:
        # the fingers' gates joined by a poly bar just over their endcaps
        la = DEV["XMAQ"]["l"]
        yb = yn + wf + ENDCAP
        for gates in (p["gates_l"], p["gates_r"]):
            rect(c, L_POLY, min(gates) - la / 2, yb, max(gates) + la / 2, yb + 0.15)
    latch_n.gate(c, "XMNQ", y_to=step_y)
    latch_n.gate(c, "XMNQB", y_to=step_y)
    latch_p.gate(c, "XMPQ", y_from=step_y)
    latch_p.gate(c, "XMPQB", y_from=step_y)
    # through the gap, a shared gate is as wide as its longer device, so it has no neck
    for xg, n_dev, p_dev in (("r1", "XMR1", "XMP10"), ("g1", "XMNQ", "XMPQ"),
                             ("g2", "XMNQB", "XMPQB")):
        wl = max(DEV[n_dev]["l"], DEV[p_dev]["l"])
        rect(c, L_POLY, p[xg] - wl / 2, pad_lo, p[xg] + wl / 2, step_y)
    poly_contact(c, p["r1"], t2)                      # RWL
    poly_contact(c, p["r3"], t2)                      # RWL
    poly_contact(c, p["r2"], t1)                      # q to MR2
    poly_contact(c, p["g2"], t1)                      # q to MNQB, MPQB
    poly_contact(c, p["g1"], t2)                      # qb to MNQ, MPQ
    poly_contact(c, p["aq"], t2)                      # WWL
    poly_contact(c, p["aqb"], t2)                     # WWL
    rect(c, L_NPC, x0, t1 - CT / 2 - NPC_ENC, x1, t2 + CT / 2 + NPC_ENC)

    # li: supplies to the rails, node columns through the gap, cross-coupling tracks
    li_half = CT / 2
    rect(c, L_LI, p["vss_r"] - li_half, 0, p["vss_r"] + li_half, ny(p["vss_r"]))
    rect(c, L_LI, p["vss"] - li_half, 0, p["vss"] + li_half, latch_n.node_y(p["vss"]))
    rect(c, L_LI, p["vss"] - li_half, latch_p.node_y(p["vss"]), p["vss"] + li_half, h)
    for x, strip in (("a", read), ("q", latch_n), ("qb", latch_n)):
        top = keep if x == "a" else latch_p
        rect(c, L_LI, p[x] - li_half, strip.node_y(p[x]), p[x] + li_half, top.node_y(p[x]))
    ext = CT / 2 + LI_ENC
    rect(c, L_LI, p["r2"] - ext, t1 - li_half, p["g2"] + ext, t1 + li_half)     # q track
    rect(c, L_LI, p["g1"] - ext, t2 - li_half, p["qb"], t2 + li_half)           # qb track
    far_qb = max(xn for xn, kind in p["nodes_r"] + [(p["qb"], "qb")] if kind == "qb")
    if far_qb > p["qb"]:
        rect(c, L_LI, p["qb"] - li_half, t1 - li_half, far_qb + li_half, t1 + li_half)

    # RBL: contact, met1 jog left, met2 bitline
    y = ny(p["rbl"])
    mcon(c, p["rbl"], y)
    via1(c, p["rbl_m2"], y)
    rect(c, L_M2, p["rbl_m2"] - M2_W / 2, 0, p["rbl_m2"] + M2_W / 2, h)
    # RVDD: keeper source by a met1 jog to its met2 line
    y = keep.node_y(p["rbl"])
    mcon(c, p["rbl"], y)
    rect(c, L_M1, p["rbl"], y - M1_PAD / 2, p["rvdd_m2"], y + M1_PAD / 2)
    via1(c, p["rvdd_m2"], y)
    rect(c, L_M2, p["rvdd_m2"] - M2_W / 2, 0, p["rvdd_m2"] + M2_W / 2, h)
    # WBL, WBLB
    for x in ("wbl", "wblb"):
        y = y_bl
        mcon(c, p[x], y)
        via1(c, p[x], y)
        rect(c, L_M2, p[x] - M2_W / 2, 0, p[x] + M2_W / 2, h)
    # RWL: both pads to met1, up to the met3 wordline beside the RBL contact
    x_rwl = q5(p["r1"] + 0.15)
    mcon(c, p["r1"], t2)
    mcon(c, p["r3"], t2)
    rect(c, L_M1, p["r1"] - M1_PAD / 2, t2 - M1_PAD / 2, p["r3"] + M1_PAD / 2, t2 + M1_PAD / 2)
    stack_to_m3(c, x_rwl, t2)
    rect(c, L_M3, x0, t2 - M3_W / 2, x1, t2 + M3_W / 2)
    # WWL: pads down to the met3 wordline over the NMOS row
    yw = p["ywwl"]
    # (the via stack keeps clear of the bitline's via beside a short access device)
    for x, xs in (("aq", max(p["aq"], p["wbl"] + M1_PAD + 0.14)),
                  ("aqb", min(p["aqb"], p["wblb"] - M1_PAD - 0.14))):
        xs = q5(xs)
        mcon(c, p[x], t2)
        rect(c, L_M1, min(p[x], xs) - M1_PAD / 2, t2 - M1_PAD / 2, max(p[x], xs) + M1_PAD / 2,
             t2 + M1_PAD / 2)
        rect(c, L_M1, xs - M1_PAD / 2, yw - M1_PAD / 2, xs + M1_PAD / 2, t2 + M1_PAD / 2)
        stack_to_m3(c, xs, yw)
    rect(c, L_M3, x0, yw - M3_W / 2, x1, yw + M3_W / 2)

    if not labels:
        return c, p
    # ports
    label(c, L_M3, "WWL", x0 + 0.2, yw)
    label(c, L_M3, "RWL", x0 + 0.2, t2)
    label(c, L_M2, "RBL", p["rbl_m2"], h / 2)
    label(c, L_M2, "RVDD", p["rvdd_m2"], h / 2)
    label(c, L_M2, "WBL", p["wbl"], h / 2)
    label(c, L_M2, "WBLB", p["wblb"], h / 2)
    label(c, L_M1, "VSS", x0 + 0.2, 0)
    label(c, L_M1, "VDD", x0 + 0.2, h)
    return c, p


# ---- dummy row, precharge and park, array ------------------------------------------------------
def make_dummy(lib, cell, p):
    """The bitcell's poly, wells, implants, taps, rails and bitlines, without diffusion: the
    cells at the array's ends see the same poly and wells as the inner ones, and no device."""
    d = lib.new_cell("bitcell_dummy")
    h, width = p["h"], p["right"] - p["left"]

    def on_rail(poly):
        (ax, ay), (bx, by) = poly.bounding_box()
        return any(ay >= y - 0.2 and by <= y + 0.2 for y in (0.0, h)) and \
            (bx - ax > 0.9 * width or bx - ax < 0.2)

    for poly in cell.polygons:
        layer = (poly.layer, poly.datatype)
        (ax, ay), (bx, by) = poly.bounding_box()
        keep = layer in (L_POLY, L_NPC, L_NWELL, L_TAP, L_NSDM, L_PSDM, L_LVTN) or \
            (layer in (L_LICON, L_MCON, L_LI, L_M1) and on_rail(poly)) or \
            (layer == L_M2 and by - ay >= h - 1e-6)
        if keep:
            d.add(poly.copy())
    return d


def make_periphery(lib, p):
    """Precharge (XMPRE, from RVDD) and park (XMPARK, to VSS) of RBL, in a row of the bitcell's
    height: VSS on the bottom edge, VDD on the top edge."""
    c = lib.new_cell("prepark")
    # the bitcell's rows, the PMOS row as tall as the precharge device
    p = dict(p)
    p["yp_top"] = q5(p["yp"] + DEV["XMPRE"]["w"])
    p["h"] = q5(max(p["h"], p["yp_top"] + DIFF_SP + TAP_HALF))
    h, x0, x1 = p["h"], p["left"], p["right"]
    rails(c, p, x0, x1)
    yn, yp, t1, t2 = p["yn"], p["yp"], p["t1"], p["t2"]
    step = CT / 2 + CT_GATE
    wide = 2 * (LI_ENC + CT / 2 + LI_SP + CT / 2)
    lpre, lpark = DEV["XMPRE"]["l"], DEV["XMPARK"]["l"]
    # RBL on the left under its bitline, gates clear of its li column; the two gates' poly
    # pads sit on different tracks, so they are kept a pad and a space apart
    x_rbl = p["rbl"]
    x_pre = x_rbl + max(wide / 2, step + lpre / 2)
    x_rvdd = x_pre + lpre / 2 + step
    x_park = x_pre + 0.6
    x_vss = x_park + lpark / 2 + step
    pre = Strip(c, yp, [("c", x_rbl), ("g", x_pre, "XMPRE"), ("c", x_rvdd)], pmos=True)
    park = Strip(c, yn, [("c", x_rbl), ("g", x_park, "XMPARK"), ("c", x_vss)], pmos=False)
    lvt_implant(c, [pre, park])
    diff_contact(c, x_rvdd, pre.node_y(x_rvdd))
    diff_contact(c, x_rbl, pre.node_y(x_rbl))
    diff_contact(c, x_rbl, park.node_y(x_rbl))
    diff_contact(c, x_vss, park.node_y(x_vss))
    pre.gate(c, "XMPRE", y_from=t2)
    park.gate(c, "XMPARK", y_to=t1)
    poly_contact(c, x_pre, t2)                         # PRE_N
    poly_contact(c, x_park, t1)                        # PARK
    rect(c, L_NPC, x0, t1 - CT / 2 - NPC_ENC, x1, t2 + CT / 2 + NPC_ENC)
    # li: RBL column, VSS down to the rail
    rect(c, L_LI, x_rbl - CT / 2, park.node_y(x_rbl), x_rbl + CT / 2, pre.node_y(x_rbl))
    rect(c, L_LI, x_vss - CT / 2, 0, x_vss + CT / 2, park.node_y(x_vss))
    # RBL straight down from its bitline, RVDD by a met1 jog to its line
    y = park.node_y(x_rbl)
    mcon(c, x_rbl, y)
    via1(c, p["rbl_m2"], y)
    rect(c, L_M2, p["rbl_m2"] - M2_W / 2, 0, p["rbl_m2"] + M2_W / 2, h)
    y = pre.node_y(x_rvdd)
    mcon(c, x_rvdd, y)
    rect(c, L_M1, x_rvdd, y - M1_PAD / 2, p["rvdd_m2"], y + M1_PAD / 2)
    via1(c, p["rvdd_m2"], y)
    rect(c, L_M2, p["rvdd_m2"] - M2_W / 2, 0, p["rvdd_m2"] + M2_W / 2, h)
    # PRE_N and PARK to their met3 lines, their vias clear of the two met2 lines
    x_s = q5((p["rbl_m2"] + p["rvdd_m2"]) / 2)
    mcon(c, x_pre, t2)
    rect(c, L_M1, min(x_pre, x_s) - M1_PAD / 2, t2 - M1_PAD / 2, max(x_pre, x_s) + M1_PAD / 2,
         t2 + M1_PAD / 2)
    stack_to_m3(c, x_s, t2)
    rect(c, L_M3, x0, t2 - M3_W / 2, x1, t2 + M3_W / 2)
    x_k, yk = q5(p["rvdd_m2"] + 0.6), p["ywwl"]
    mcon(c, x_park, t1)
    rect(c, L_M1, x_park - M1_PAD / 2, t1 - M1_PAD / 2, x_k + M1_PAD / 2, t1 + M1_PAD / 2)
    rect(c, L_M1, x_k - M1_PAD / 2, yk - M1_PAD / 2, x_k + M1_PAD / 2, t1 + M1_PAD / 2)
    stack_to_m3(c, x_k, yk)
    rect(c, L_M3, x0, yk - M3_W / 2, x1, yk + M3_W / 2)
    return c, {"PRE_N": t2, "PARK": yk, "h": h}


ROWS = 16


def column_edge(p):
    """x of the column's right side: the next column starts here, at its own left side."""
    return q5(p["right"] + 1.2)


def make_array(lib, top_name="array"):
    """16 bitcells mirrored in pairs (every read stack faces the same way: RBL on the left),
    a dummy row at each end, precharge and park below, and the supply straps."""
    bit, p = make_bitcell(lib, labels=False)
    dummy = make_dummy(lib, bit, p)
    peri, peri_y = make_periphery(lib, p)
    top = lib.new_cell(top_name)
    h, x0, x1 = p["h"], p["left"], p["right"]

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
        label(top, L_M3, f"RWL{row}", x0 + 0.2, row_y(row, p["t2"]))
        label(top, L_M3, f"WWL{row}", x0 + 0.2, row_y(row, p["ywwl"]))
    place(dummy, -1)
    place(dummy, ROWS)
    y_peri = -h - peri_y.pop("h")
    y_pre_n = y_peri + peri_y["PRE_N"]
    top.add(gdstk.Reference(peri, (0, y_peri)))
    for name, y in peri_y.items():
        label(top, L_M3, name, x0 + 0.2, y + y_peri)

    # supply straps on the right: VSS on even rail rows, VDD on odd ones; rails and wells run
    # on to the column's edge, to meet the next column's
    x_vss, x_vdd, x_edge = x1 + 0.35, x1 + 0.85, column_edge(p)
    for j in range(-2, ROWS + 2):
        y = j * h if j > -2 else y_peri
        rect(top, L_M1, x1 - 0.2, y - 0.145, x_edge, y + 0.145)
        via1(top, x_vss if j % 2 == 0 else x_vdd, y)
    # wordlines, PRE_N and PARK run on over the straps (met3 over met2) to the next column
    lines = [row_y(row, p[k]) for row in range(ROWS) for k in ("t2", "ywwl")]
    lines += [y + y_peri for y in peri_y.values()]
    for y in lines:
        rect(top, L_M3, x1 - 0.2, y - M3_W / 2, x_edge, y + M3_W / 2)
    for poly in top.get_polygons(layer=L_NWELL[0], datatype=L_NWELL[1]):
        (ax, ay), (bx, by) = poly.bounding_box()
        if bx >= x1 - 1e-6:
            rect(top, L_NWELL, x1 - 0.2, ay, x_edge, by)
    for x in (x_vss, x_vdd):
        rect(top, L_M2, x - M2_W / 2, y_peri, x + M2_W / 2, (ROWS + 1) * h)
    ymid = ROWS * h / 2
    label(top, L_M2, "VSS", x_vss, ymid)
    label(top, L_M2, "VDD", x_vdd, ymid)
    label(top, L_M2, "RBL", p["rbl_m2"], ymid)
    label(top, L_M2, "RVDD", p["rvdd_m2"], ymid)
    label(top, L_M2, "WBL", p["wbl"], ymid)
    label(top, L_M2, "WBLB", p["wblb"], ymid)
    return top, p, {"y_peri": y_peri, "PRE_N": y_pre_n}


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


def make_readbuf(lib, p):
    """The read buffer under the array; returns the cell and where its ports are."""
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
    xt0 = q5(max(x_pn + 0.35, p["rvdd_m2"] + M2_PAD + 0.14))    # clear of RVDD's line above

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
    # left-edge track assignment; PRE_N goes up beside the precharge, clear of its vias
    first = {"PRE_N": int(-(-(2.1 - xt0) // TRACK))}
    tracks, track_of = [], {}
    for net, (lo, hi) in sorted(spans.items(), key=lambda kv: kv[1][0]):
        t = first.get(net, 0)
        while t < len(tracks) and any(not (lo - 0.45 > b or hi + 0.45 < a)
                                      for a, b in tracks[t]):
            t += 1
        while len(tracks) <= t:
            tracks.append([])
        tracks[t].append((lo, hi))
        track_of[net] = t
    xt = lambda net: q5(xt0 + track_of[net] * TRACK)
    x_last = xt0 + (len(tracks) - 1) * TRACK
    x_pp = q5(x_last + 0.51)
    xp = q5(x_pp + CT / 2 + PC_PDIFF)
    x_tap = q5(xp + wp + DIFF_SP + TAP_HALF)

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
    x_strap = p["right"] + 0.85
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
    for net, x_line, yj in (("RBL", p["rbl_m2"], j1), ("RVDD", p["rvdd_m2"], j2)):
        via2(c, x_line, yj)
        rect(c, L_M2, x_line - M2_W / 2, yj, x_line + M2_W / 2, h)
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
    rb, info = make_readbuf(lib, p)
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
    ap.add_argument("--cells", default=os.path.join(ROOT, "cells"), help="folder of the cells' SPICE (to try a resize)")
    args = ap.parse_args()
    global CELLS, DEV
    CELLS = os.path.abspath(args.cells)
    DEV = device_table()
    if gdstk is None:
        sys.exit("layout/column.py needs gdstk: python3 -m pip install gdstk")
    os.makedirs(args.out, exist_ok=True)
    os.makedirs(args.lvs, exist_ok=True)

    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    cell, plan = make_bitcell(lib)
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
