#!/usr/bin/env python3
"""The model bench: block decks give the real-number model its figures, the read slice on
transistors gives the access it is held to, and Icarus runs the model.

    python3 model/model_bench.py           the command bench of signoff/sram.toml (one corner)
    python3 model/model_bench.py --params  the same block decks, then only the parameter file

At the corner that signoff sets ($SIGNOFF_*), in $SIGNOFF_DIR:
  currents.sp  DC sweeps: a reading one and zero, 48 idle ports (both data), the four timing
               lines, the trim replica at each code (each line held by a swept source), and the
               read buffer's output against its RBL with VGND held at five levels
  caps.sp      a 200 ns ramp on RBL (extracted column, off ports), TBL and VGND (trim replica,
               decap and 16 read buffers reading ones, then zeros): C = charge over swing
  stages.sp    the read's path on blocks (timing, row and dummy-row drivers, replicas, two
               extracted columns with 48 off ports each and their registers holding the
               opposite of what they read, level shifters with their kit-cell load): CLK to
               WLEN, WLEN to RWLD, the timing line's trip and SENSE, SENSE to Q and the level
               shifter, each edge of a read of 1 and of 0. The capture is taken here, with
               SENSE's own edge and each master still following its stage 2: a separate deck
               with a bench SENSE edge ran 4 ns fast at ff_hot (docs/failures.md entry 55)
  slice.sp     the read slice of benches/slice_gen.py (extracted columns), one copy with the
               other 63 cells at 0 and each read buffer's register holding the opposite of
               what it reads: CLK rise to each Q (the level shifter's output, 50% of VDDD)
  params.txt   the model's parameter file
Icarus then runs the model (model/sram_model.sv, model/tb_model_bench.sv) on the slice's read,
over the 15 words with fixed-seed random data and their complements at every trim code, and on
a bitline of 128 cells.

Figures (model.*): access_error_pct (the worse of a read of 1 and of 0, |model - slice| /
slice), access_ns and slice_access_ns (the slower edge), their rise and fall, window_codes
(with window_lo, window_hi), swing_pct (model, the macro's bitline), and for a bitline of
128 cells swing128_pct, access128_ns and window128_codes. Any failed simulation or unreadable figure exits non-zero.
"""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))
import slice_gen  # noqa: E402
import window  # noqa: E402


class BenchError(Exception):
    pass


# ---- parsing and measurement ----------------------------------------------------------------

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def figures(text, needed=()):
    """{name: value} from "name = number" lines; raises BenchError if a needed name is
    missing or a needed line is garbled."""
    out = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    missing = [n for n in needed if n not in out]
    if missing:
        raise BenchError("missing figures: " + ", ".join(missing))
    for n in needed:
        if not math.isfinite(out[n]):
            raise BenchError(f"figure {n} is not finite")
    return out


def read_columns(text, ncols):
    """Rows of floats from a wrdata file (x y pairs); raises BenchError on a garbled row."""
    rows = []
    for n, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(x) for x in line.split()]
        except ValueError:
            raise BenchError(f"line {n}: can't read '{line.strip()}'")
        if len(row) != ncols:
            raise BenchError(f"line {n}: {len(row)} columns, expected {ncols}")
        rows.append(row)
    if len(rows) < 2:
        raise BenchError("fewer than two rows")
    return rows


def effective_current(v, i, v_from, v_to):
    """The constant current that moves a fixed capacitance from v_from to v_to in the same time
    as the current i(v) does: |v_to - v_from| over the integral of dv / i(v) (trapezoids on
    the sweep). i must keep one sign over the span."""
    lo, hi = min(v_from, v_to), max(v_from, v_to)
    if lo < min(v) or hi > max(v):
        raise BenchError(f"span {lo:.3g} to {hi:.3g} V is outside the sweep")
    pts = sorted(zip(v, i))
    xs = [lo] + [x for x, _ in pts if lo < x < hi] + [hi]
    ys = [interp(pts, x) for x in xs]
    if any(y <= 0 for y in ys):
        raise BenchError("the current is not positive over the span")
    integral = sum((xs[k + 1] - xs[k]) * (1 / ys[k] + 1 / ys[k + 1]) / 2
                   for k in range(len(xs) - 1))
    return (hi - lo) / integral


def interp(pts, x):
    """Linear interpolation in sorted (x, y) points."""
    for k in range(1, len(pts)):
        x0, y0 = pts[k - 1]
        x1, y1 = pts[k]
        if x0 <= x <= x1:
            return y0 if x1 == x0 else y0 + (y1 - y0) * (x - x0) / (x1 - x0)
    raise BenchError(f"{x:.4g} is outside the points")


def first_rising_crossing(x, y, level):
    """The first x where y rises through level (linear interpolation), or None."""
    for k in range(1, len(x)):
        if y[k - 1] < level <= y[k]:
            return x[k - 1] + (x[k] - x[k - 1]) * (level - y[k - 1]) / (y[k] - y[k - 1])
    return None


def line_fit(points):
    """Least-squares (offset, slope) of y on x; needs two distinct x."""
    if len(points) < 2:
        raise BenchError("a fit needs two points")
    n = len(points)
    mx = sum(x for x, _ in points) / n
    my = sum(y for _, y in points) / n
    sxx = sum((x - mx) ** 2 for x, _ in points)
    if sxx == 0:
        raise BenchError("a fit needs two distinct points")
    slope = sum((x - mx) * (y - my) for x, y in points) / sxx
    return my - slope * mx, slope


def access_error_pct(model, slice_):
    """model, slice_: {"rise": s, "fall": s}. The worse relative error of the two edges, %."""
    worst = None
    for edge in ("rise", "fall"):
        if edge not in model or edge not in slice_:
            raise BenchError(f"no {edge} access")
        if slice_[edge] <= 0:
            raise BenchError(f"the slice's {edge} access is not positive")
        err = abs(model[edge] - slice_[edge]) / slice_[edge] * 100
        worst = err if worst is None else max(worst, err)
    return worst


# ---- decks ----------------------------------------------------------------------------------

KIT_CELLS = "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
VGND_LEVELS = [0, 1, 2, 3, 4]          # eighths of VDD
CODES = range(8)


def preamble(title, header, netlist, kit=False, supply=True):
    lines = [title, f".include {header}", f".include {netlist}"]
    if kit:
        lines.append(f".include {os.path.expandvars(KIT_CELLS)}")
    lines += [".csparam vddc={vdd}", ".csparam vdddc={vddd}"]
    if supply:
        lines.append("VVDD vdd 0 {vdd}")
    return "\n".join(lines) + "\n"


def currents_deck(header, netlist):
    """DC: every held line on its own 0 V ammeter from the swept source VS."""
    d = [preamble("currents: read ports, idle ports, timing lines, trim replica, read buffer trip",
                  header, netlist)]
    d.append("VS vs 0 0")
    d.append("* a reading one and a reading zero, the state held through the write port")
    d.append("XC1 0 vdd vdd 0 l_one vdd vdd 0 bitcell")
    d.append("XC0 0 vdd 0 vdd l_zero vdd vdd 0 bitcell")
    d.append("VA_one vs l_one 0")
    d.append("VA_zero vs l_zero 0")
    d.append("* 48 idle ports with each data")
    d.append("XO0 l_off0 vdd 0 vdd 0 offcells")
    d.append("XO1 l_off1 vdd vdd vdd 0 offcells")
    d.append("VA_off0 vs l_off0 0")
    d.append("VA_off1 vs l_off1 0")
    d.append("* the four timing lines at their fixed code 2, RWLD high, precharge off")
    for k in range(4):
        d.append(f"XT{k} vdd vdd 0 0 vdd 0 vdd l_tbl vdd 0 replica scale=1 pitches=84")
    d.append("VA_tbl vs l_tbl 0")
    d.append("* the trim replica at each code (TRIM2 TRIM1 TRIM0)")
    for c in CODES:
        bits = " ".join("vdd" if (c >> b) & 1 else "0" for b in (2, 1, 0))
        d.append(f"XR{c} vdd vdd 0 {bits} vdd l_vg{c} vdd 0 replica scale=2")
        d.append(f"VA_vg{c} vs l_vg{c} 0")
    d.append("* the read buffer against its RBL with VGND held, precharge off, SENSE low")
    for k in VGND_LEVELS:
        d.append(f"VG{k} g{k} 0 {{vdd*{k}/8}}")
        d.append(f"XB{k} vs g{k} vdd 0 bq{k} bqb{k} vdd vdd 0 readbuf")
    names = (["i(va_one)", "i(va_zero)", "i(va_off0)", "i(va_off1)", "i(va_tbl)"]
             + [f"i(va_vg{c})" for c in CODES] + [f"v(xb{k}.o2)" for k in VGND_LEVELS])
    d += [".control", "set num_threads=1", "dc VS 0 $&vddc 2m",
          "wrdata currents.txt " + " ".join(names), ".endc", ".end"]
    return "\n".join(d) + "\n", names


def caps_deck(header, netlist):
    """Tran: each node is swept from 95% to 10% of VDD, the read's swing, in 200 ns through a
    0 V ammeter, slow enough for a zero's stage-1 output to follow VGND, and back up."""
    d = [preamble("caps: RBL, TBL and VGND capacitance from a ramp", header, netlist)]
    d.append("VS vs 0 PWL(0 {0.95*vdd} 50n {0.95*vdd} 250n {0.1*vdd} 350n {0.1*vdd} 550n {0.95*vdd} 600n {0.95*vdd})")
    d.append("* the extracted column, every port idle (WWLB at VDDD), precharge off")
    d.append("VVDDD vddd 0 {vddd}")
    rows = " ".join(["0"] * 16 + ["vddd"] * 16)
    d.append(f"XCOL {rows} vdd vdd n_col vdd 0 0 0 cq cqb vdd vdd 0 column")
    d.append("VA_col vs n_col 0")
    d.append("XO n_off vdd 0 vdd 0 offcells")
    d.append("VA_off vs n_off 0")
    d.append("* the timing lines with RWLD high, so the ports' inner nodes join the line as in a")
    d.append("* read: the line's current is the same at each level down and up, so the charge of")
    d.append("* the rise less that of the fall is twice the capacitance's")
    for k in range(4):
        d.append(f"XT{k} vdd vdd 0 0 vdd 0 vdd n_tbl vdd 0 replica scale=1 pitches=84")
    d.append("VA_tbl vs n_tbl 0")
    d.append("* VGND with 16 buffers reading ones (RBL low), then zeros (RBL high)")
    for tag, rbl in (("one", "0"), ("zero", "vdd")):
        d.append(f"XR{tag} 0 vdd 0 vdd 0 0 vdd n_{tag} vdd 0 replica scale=2")
        d.append(f"XCV{tag} n_{tag} 0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5")
        d.append(f"Cw{tag} n_{tag} 0 {{cwire*0.2f*100}}")
        for b in range(16):
            d.append(f"XB{tag}{b} {rbl} n_{tag} vdd 0 q{tag}{b} qb{tag}{b} vdd vdd 0 readbuf")
        d.append(f"VA_{tag} vs n_{tag} 0")
    d += [".control", "set num_threads=1", "tran 1n 600n",
          "let dv = 0.85*vddc"]
    d.append("* the static current at each end, taken as linear in the level over the ramp, is")
    d.append("* not charge (leakage at ff_hot would add tens of fF)")
    d.append("meas tran qdown_tbl integ i(va_tbl) from=50n to=250n")
    d.append("meas tran qup_tbl integ i(va_tbl) from=350n to=550n")
    d.append("let c_tbl = (qup_tbl - qdown_tbl)/(2*dv)")
    for n in ("col", "off", "one"):
        d.append(f"meas tran q_{n} integ i(va_{n}) from=50n to=350n")
        d.append(f"meas tran ihi_{n} find i(va_{n}) at=45n")
        d.append(f"meas tran ilo_{n} find i(va_{n}) at=345n")
        d.append(f"let c_{n} = abs(q_{n} - (ihi_{n} + ilo_{n})/2*200e-9 - ilo_{n}*100e-9)/dv")
    d.append("* the zeros' stage-1 outputs are still following VGND at the end at fs_cold, so their")
    d.append("* share is the plain difference of the two charges (the replica's leakage cancels)")
    d.append("meas tran q_zero integ i(va_zero) from=50n to=350n")
    d.append("let c_o1_all = (q_one - q_zero)/dv")
    d += ["print c_col c_off c_tbl c_one c_o1_all", ".endc", ".end"]
    return "\n".join(d) + "\n"


STAGES_PATH = """
* clock and inputs through kit buffers on VDDD, CLK rises at 2 us
VVDDD vddd 0 {vddd}
VS_CLK s_clk 0 PWL(0 0 2u 0 2.002u {vddd} 4u {vddd} 4.002u 0)
XB_CLK s_clk 0 0 vddd vddd p_clk sky130_fd_sc_hd__buf_2
XB_HI vddd 0 0 vddd vddd p_hi sky130_fd_sc_hd__buf_2
XB_LO 0 0 0 vddd vddd p_lo sky130_fd_sc_hd__buf_2
* the read's control path, trim code 4; the timing lines at their fixed code 2
XRV p_lo rvdd vdd 0 rvdd
XLRE p_hi pre_n lre lre_n vdd 0 inlatch
XLWE p_lo pre_n lwe lwe_n vdd 0 inlatch
XLSEL p_hi pre_n lsel lsel_n vdd 0 inlatch
XTM p_clk p_lo lre lwe pre_n rwld tbl pre_n wlenr wlenw sense park rvdd vdd 0 timing
XWL0 lsel wlenr wlenw rwl0 wwlb0 rvdd vdd vddd 0 wldrv
XDR wlenr wlenw rwld drwl rvdd vdd vddd 0 dummyrow
XRPT drwl pre_n park vdd 0 0 rvdd vgnd vdd 0 replica scale=2
XRPS0 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS1 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS2 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XRPS3 rwld pre_n park 0 vdd 0 rvdd tbl vdd 0 replica scale=1 pitches=84
XCVG vgnd 0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5
* two extracted columns, each with its 48 off ports (data 0), and their level shifters with
* the user's kit buffer; row 0 holds 1 in column A and 0 in column B, the other rows 0
XCA rwl0 ROWS vdd vdd rbla pre_n park vgnd sense cqa cqab rvdd vdd 0 column
XCB rwl0 ROWS vdd vdd rblb pre_n park vgnd sense cqb cqbb rvdd vdd 0 column
XOA rbla rvdd 0 vdd 0 offcells
XOB rblb rvdd 0 vdd 0 offcells
XLA cqa cqab qa vdd vddd 0 lvlup
XLB cqb cqbb qb vdd vddd 0 lvlup
XQA qa 0 0 vddd vddd uqa sky130_fd_sc_hd__buf_2
XQB qb 0 0 vddd vddd uqb sky130_fd_sc_hd__buf_2
* the core's wires that this path carries, as the read slice's
Cwpre pre_n 0 {cwire*0.2f*300}
Cwsense sense 0 {cwire*0.2f*100}
Cwvgnd vgnd 0 {cwire*0.2f*100}
Cwwlr wlenr 0 {cwire*0.2f*50}
Cwwlw wlenw 0 {cwire*0.2f*50}
Cwpark park 0 {cwire*0.2f*150}
* each register (its slave's nodes are Q and QB) holding the opposite of what it reads
.ic v(cqa)=0 v(cqab)={vdd}
.ic v(cqb)={vdd} v(cqbb)=0
""".replace("ROWS", " ".join(["0"] * 15 + ["vddd"] * 16))

STAGE_MEASURES = ["t_clk", "t_wlen", "t_rwl", "t_rwld", "t_tdet", "v_trip", "t_sense"]


def stages_deck(header, netlist):
    d = [preamble("stages: the read's path on blocks, each stage's delay", header, netlist,
                  kit=True), STAGES_PATH, cell_ics()]
    d += [".control", "set num_threads=1",
          "save p_clk wlenr rwl0 rwld tbl xtm.tdet sense cqa cqb qa qb",
          "tran 10n 4u 0 10n",
          "let half = vddc/2", "let halfd = vdddc/2", "let high90 = 0.9*vddc",
          "meas tran t_clk when v(p_clk)=$&halfd rise=1 td=1.9u",
          "meas tran t_wlen when v(wlenr)=$&half rise=1 td=1.9u",
          "* the ports conduct fully once RWLD is up",
          "meas tran t_rwl when v(rwl0)=$&high90 rise=1 td=1.9u",
          "meas tran t_rwld when v(rwld)=$&high90 rise=1 td=1.9u",
          "meas tran t_tdet when v(xtm.tdet)=$&half rise=1 td=1.9u",
          "meas tran v_trip find v(tbl) at=t_tdet",
          "meas tran t_sense when v(sense)=$&half rise=1 td=1.9u",
          "* SENSE to each register's output and to its level shifter's, a read of 1 (A) and of 0",
          "* (B), with SENSE's own edge and each master still following its stage 2",
          "meas tran t_cqa when v(cqa)=$&half rise=1 td=1.9u",
          "meas tran t_cqb when v(cqb)=$&half fall=1 td=1.9u",
          "meas tran t_qa when v(qa)=$&halfd rise=1 td=1.9u",
          "meas tran t_qb when v(qb)=$&halfd fall=1 td=1.9u",
          "print " + " ".join(STAGE_MEASURES + CAPTURE_MEASURES[1:]), ".endc", ".end"]
    return "\n".join(d) + "\n"


CAPTURE_MEASURES = ["t_sense", "t_cqa", "t_cqb", "t_qa", "t_qb"]


def cell_ics():
    """.ic lines for the stages deck's cells: row 0 holds 1 in column A and 0 in column B."""
    out = []
    for col, d0 in (("xca", 1), ("xcb", 0)):
        for r in range(16):
            q = d0 if r == 0 else 0
            out.append(f".ic v({col}.xc{r}_q)={{{q}*vdd}} v({col}.xc{r}_qb)={{{1 - q}*vdd}}")
    return "\n".join(out)


def slice_deck(header, netlist):
    """One copy of the read slice (benches/slice_gen.py) with the other 63 cells at 0."""
    stim = slice_gen.STIM
    # one copy: drop the all-ones copy and its loads
    stim = "\n".join(line for line in stim.splitlines()
                     if not re.match(r"^(XN1|XQA1|XQB1|XNB1P|XNB1N) ", line)) + "\n"
    ics = [line for line in slice_gen.ic_lines().splitlines() if "xn1." not in line]
    # the register's slave nodes are Q and QB themselves
    ics += [".ic v(xn0.cqa)=0 v(xn0.cqab)={vdd}",
            ".ic v(xn0.cqb)={vdd} v(xn0.cqbb)=0"]
    d = [preamble("slice: the read slice on transistors, CLK rise to Q", header, netlist,
                  kit=True, supply=False), slice_gen.SLICE, stim, "\n".join(ics)]
    d += [".control", "set num_threads=1", "save p_clk qa0 qb0 xn0.sense",
          "tran 10n 4u 0 10n", "let halfd = vdddc/2",
          "meas tran t_clk when v(p_clk)=$&halfd rise=1 td=1.9u",
          "meas tran t_qa when v(qa0)=$&halfd rise=1 td=1.9u",
          "meas tran t_qb when v(qb0)=$&halfd fall=1 td=1.9u",
          "let slice_rise_ns = (t_qa - t_clk)*1e9",
          "let slice_fall_ns = (t_qb - t_clk)*1e9",
          "print slice_rise_ns slice_fall_ns", ".endc", ".end"]
    return "\n".join(d) + "\n"


# ---- the parameter file ---------------------------------------------------------------------

def params_from(vdd, vddd, cur_rows, cur_names, caps, stages, capture):
    """The model's figures from the block decks' results."""
    col = {n: [r[2 * k + 1] for r in cur_rows] for k, n in enumerate(cur_names)}
    v = [r[0] for r in cur_rows]
    # currents out of each held line (the ammeters run from the swept source into the line)
    i_of = {n: col[n] for n in cur_names if n.startswith("i(")}
    half = vdd / 2
    p = {"vdd": vdd, "vddd": vddd, "columns": 16, "bitline_cells": 16, "off_ports": 48,
         "timing_cells": 16}
    p["c_port"] = caps["c_off"] / 48
    p["c_rbl_fixed"] = caps["c_col"] - 16 * p["c_port"]
    p["i_cell"] = effective_current(v, i_of["i(va_one)"], vdd, half)
    p["i_cell_zero"] = interp(sorted(zip(v, i_of["i(va_zero)"])), vdd)
    off = [(a + b) / 2 / 48 for a, b in zip(i_of["i(va_off0)"], i_of["i(va_off1)"])]
    p["i_leak_mid"] = interp(sorted(zip(v, off)), half)
    p["i_leak_high"] = interp(sorted(zip(v, off)), vdd)
    p["c_timing"] = caps["c_tbl"]
    p["v_timing_trip"] = stages["v_trip"]
    p["i_timing"] = effective_current(v, i_of["i(va_tbl)"], vdd, stages["v_trip"])
    p["t_detect"] = stages["t_sense"] - stages["t_tdet"]
    p["c_vgnd"] = caps["c_one"]
    p["c_o1"] = caps["c_o1_all"] / 16
    if p["c_o1"] < 0:
        raise BenchError("the zeros' stage-1 outputs add no charge to VGND")
    for c in CODES:
        p[f"i_vgnd_{c}"] = effective_current(v, i_of[f"i(va_vg{c})"], vdd, half)
    # trip: the RBL where o2 rises through mid-supply, against VGND
    pts = []
    for k in VGND_LEVELS:
        x = first_rising_crossing(v, col[f"v(xb{k}.o2)"], half)
        if x is not None:
            pts.append((vdd * k / 8, x))
    p["trip_base"], p["trip_slope"] = line_fit(pts)
    p["t_clk_wlen"] = stages["t_wlen"] - stages["t_clk"]
    p["t_wordline"] = stages["t_rwld"] - stages["t_wlen"]
    p["t_row_lead"] = stages["t_rwld"] - stages["t_rwl"]
    p["t_capture_rise"] = capture["t_cqa"] - capture["t_sense"]
    p["t_capture_fall"] = capture["t_cqb"] - capture["t_sense"]
    p["t_lvlup_rise"] = capture["t_qa"] - capture["t_cqa"]
    p["t_lvlup_fall"] = capture["t_qb"] - capture["t_cqb"]
    for name, value in p.items():
        if not math.isfinite(value):
            raise BenchError(f"parameter {name} is not finite")
    return p


def write_params(path, p, first_line):
    with open(path, "w") as f:
        f.write(f"# {first_line}\n")
        for name, value in p.items():
            f.write(f"{name} {value:.6g}\n")


# ---- running --------------------------------------------------------------------------------

def ngspice(workdir, name, text):
    path = os.path.join(workdir, name)
    with open(path, "w") as f:
        f.write(text)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    res = subprocess.run(["ngspice", "-b", name], cwd=workdir, capture_output=True, text=True,
                         env=env)
    log = res.stdout + res.stderr
    with open(path[:-3] + ".log", "w") as f:
        f.write(log)
    if res.returncode != 0 or ngspice_failed(log):
        raise BenchError(f"{name} failed in ngspice (see {name[:-3]}.log)")
    return log


def ngspice_failed(log):
    """An error, an aborted analysis or a failed measure in an ngspice log; a warning that
    gmin or source stepping failed on the way to an operating point is none."""
    return bool(re.search(r"^\s*Error|simulation\(s\) aborted|^\s*meas\b.*\bfailed!",
                          log, re.M | re.I))


def compile_model(workdir):
    exe = os.path.join(workdir, "model_tb.vvp")
    if os.path.exists(exe):
        os.remove(exe)
    res = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", exe,
                          os.path.join(HERE, "tb_model_bench.sv"),
                          os.path.join(HERE, "sram_model.sv")], capture_output=True, text=True)
    if res.returncode != 0:
        raise BenchError("iverilog failed:\n" + res.stdout + res.stderr)
    return exe


def icarus(exe, workdir, params, mode, extra=()):
    res = subprocess.run(["vvp", "-n", exe, f"+params={params}", f"+mode={mode}", *extra],
                         cwd=workdir, capture_output=True, text=True)
    out = res.stdout + res.stderr
    if res.returncode != 0 or "FATAL" in out or "ERROR" in out:
        raise BenchError(f"the model failed ({mode}):\n{out}")
    return out


def measure(workdir, header, netlist, vdd, vddd):
    """Runs the block decks (two at a time) and the slice; returns params, the slice's access."""
    cur_text, cur_names = currents_deck(header, netlist)
    jobs = [("stages.sp", stages_deck(header, netlist)), ("slice.sp", slice_deck(header, netlist)),
            ("currents.sp", cur_text), ("caps.sp", caps_deck(header, netlist))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = {name: pool.submit(ngspice, workdir, name, text) for name, text in jobs}
        logs = {name: fut.result() for name, fut in futures.items()}
    stages = figures(logs["stages.sp"], STAGE_MEASURES)
    caps = figures(logs["caps.sp"], ["c_col", "c_off", "c_tbl", "c_one", "c_o1_all"])
    capture = figures(logs["stages.sp"], CAPTURE_MEASURES)
    sl = figures(logs["slice.sp"], ["slice_rise_ns", "slice_fall_ns"])
    with open(os.path.join(workdir, "currents.txt")) as f:
        rows = read_columns(f.read(), 2 * len(cur_names))
    p = params_from(vdd, vddd, rows, cur_names, caps, stages, capture)
    return p, {"rise": sl["slice_rise_ns"], "fall": sl["slice_fall_ns"]}


def env(name):
    value = os.environ.get(name, "")
    if not value:
        raise BenchError(f"${name} is not set")
    return value


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        workdir = env("SIGNOFF_DIR")
        header, netlist = env("SIGNOFF_HEADER"), env("SIGNOFF_NETLIST")
        vdd, vddd = float(env("SIGNOFF_VDD")), float(env("SIGNOFF_VDDD"))
        corner = env("SIGNOFF_CORNER")
        p, slice_access = measure(workdir, header, netlist, vdd, vddd)
        params = os.path.join(workdir, "params.txt")
        write_params(params, p, f"generated by python3 model/model_bench.py (signoff sim "
                                f"signoff/sram.toml model --corner {corner}); do not edit")
        for name, value in p.items():
            print(f"param_{name} = {value:.6g}")
        if "--params" in argv:
            return 0
        exe = compile_model(workdir)
        out = icarus(exe, workdir, params, "access")
        m = figures(out, ["access_rise_ns", "access_fall_ns", "swing_pct"])
        model_access = {"rise": m["access_rise_ns"], "fall": m["access_fall_ns"]}
        fig = {"access_error_pct": access_error_pct(model_access, slice_access),
               "access_ns": max(model_access.values()),
               "access_rise_ns": model_access["rise"], "access_fall_ns": model_access["fall"],
               "slice_access_ns": max(slice_access.values()),
               "slice_rise_ns": slice_access["rise"], "slice_fall_ns": slice_access["fall"],
               "swing_pct": m["swing_pct"]}
        out = icarus(exe, workdir, params, "window")
        fig.update(window.window(window.parse(
            "\n".join(line for line in out.splitlines() if line.startswith("errors_")))))
        # a bitline of 128 cells: the model's own access and swing, and its trim window
        p128 = dict(p, bitline_cells=128)
        params128 = os.path.join(workdir, "params128.txt")
        write_params(params128, p128, "the model's figures with 128 cells on a bitline")
        m128 = figures(icarus(exe, workdir, params128, "figures"),
                       ["access_rise_ns", "access_fall_ns", "swing_pct"])
        fig["swing128_pct"] = m128["swing_pct"]
        fig["access128_ns"] = max(m128["access_rise_ns"], m128["access_fall_ns"])
        out = icarus(exe, workdir, params128, "window")
        w128 = window.window(window.parse(
            "\n".join(line for line in out.splitlines() if line.startswith("errors_"))))
        fig["window128_codes"] = w128["window_codes"]
    except (BenchError, OSError, ValueError) as e:
        print(f"model_bench: {e}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
