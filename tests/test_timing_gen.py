"""Tests of benches/timing_gen.py: the deck is current, and its measures, run in ngspice on a
stand-in core of PWL sources, give the known answers."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import timing_gen  # noqa: E402
from corestim import cycle_rise_ns  # noqa: E402
from deckrun import run  # noqa: E402

VDD = 0.6
VDDD = 1.8
HALF = 2000.0
EDGE = 0.2


def pwl(points):
    return "PWL(" + " ".join(f"{t:.3f}n {v:g}" for t, v in points) + ")"


def pulses(spans, high, idle=0.0):
    """idle to the span's level and back with 0.2 ns edges, at absolute times (ns); spans are
    (start, end) at level high, or (start, end, level)."""
    points = [(0.0, idle)]
    for span in sorted(spans):
        t_on, t_off = span[0], span[1]
        level = span[2] if len(span) > 2 else high
        points += [(t_on, idle), (t_on + EDGE, level), (t_off, level), (t_off + EDGE, idle)]
    return pwl(points)


def fake_deck(cycles, glitches, q_words):
    """A deck with the bench's .control and PWL sources in place of the core. cycles[k] gives,
    in ns from CLK rise k (up) or CLK fall k (down), each access's edges; glitches maps a write
    wordline WWLB to (start, end, level), a dip from VDDD; q_words gives the word on uq at each
    read's CLK fall. A write wordline WWLB idles at VDDD and falls to 0 while it writes."""
    rise = [cycle_rise_ns(k) for k in range(len(timing_gen.SEQUENCE))]
    fall = [t + HALF for t in rise]
    nodes = {}

    def add(node, t_up, t_down):
        nodes.setdefault(node, []).append((t_up, t_down))

    for k, c in enumerate(cycles):
        r, f = rise[k], fall[k]
        add("pre_n", r + c.get("pre_up", 10.0), f + c.get("pre_down", 50.0))
        if "kind" not in c:
            continue
        wl = ("wwlb" if c["kind"] == "w" else "rwl") + str(c["row"])
        down = f if c["kind"] == "w" else r
        if c.get("wlen") is not None:
            add("wlenw" if c["kind"] == "w" else "wlenr", r + c["wlen"], down + c["wl_down"])
        add(wl, r + c["wl_up"], down + c["wl_down"])
        add("rwld", r + c["dw_up"], down + c["dw_down"])
        if c["kind"] == "r":
            add("sense", r + c["sense"], f + 60.0)

    lines = ["stand-in core for the timing bench's measures", ".param vdd=0.6 vddd=1.8",
             ".csparam vddc={vdd}", ".csparam vdddc={vddd}"]
    clock = [(0.0, 0.0)]
    for r, f in zip(rise, fall):
        clock += [(r, 0.0), (r + 1.0, VDDD), (f, VDDD), (f + 1.0, 0.0)]
    lines.append("VCLK p_clk 0 " + pwl(clock))
    lines.append(".subckt fakecore vss")
    names = ["pre_n", "wlenw", "wlenr", "sense", "rwld", "rwl0", "rwl5"] + \
        [f"wwlb{r}" for r in range(16)]
    for n in names:
        spans = list(nodes.get(n, []))
        if n.startswith("wwlb"):
            if n in glitches:
                spans.append(glitches[n])
            lines.append(f"V{n} {n} vss " + pulses(spans, 0.0, idle=VDDD))
        elif spans:
            lines.append(f"V{n} {n} vss " + pulses(spans, VDD))
        else:
            lines.append(f"V{n} {n} vss 0")
    # detector outputs, TBL and one read buffer's register clock, for the trip and margin figures
    tbl = [(0.0, VDD)]
    tdet = [(0.0, 0.0)]
    rwldn = [(0.0, VDD)]
    ck = [(0.0, 0.0)]
    for k, c in enumerate(cycles):
        if "kind" not in c:
            continue
        r, f = rise[k], fall[k]
        down = f if c["kind"] == "w" else r
        t_rwld_fall = down + c["dw_down"]
        t50 = t_rwld_fall + c.get("rwd_frac", 0.5) * EDGE
        rwldn += [(r + c["dw_up"] + 1.0, VDD), (r + c["dw_up"] + 1.0 + EDGE, 0.0),
                  (t50 - EDGE / 2, 0.0), (t50 + EDGE / 2, VDD)]
        if c["kind"] == "r":
            t0 = r + c["dw_up"]
            tbl += [(t0, VDD), (t0 + c["tbl_fall"], 0.0), (f + 100.0, 0.0), (f + 100.0 + EDGE, VDD)]
            t_det = r + c["tdet"]
            tdet += [(t_det, 0.0), (t_det + EDGE, VDD), (f + 120.0, VDD), (f + 120.0 + EDGE, 0.0)]
            t_ck = r + c["sense"] + 50.0
            t_ckf = f + c.get("pre_down", 50.0) + c["ck_low"]
            ck += [(t_ck, 0.0), (t_ck + EDGE, VDD), (t_ckf, VDD), (t_ckf + EDGE, 0.0)]
    lines.append("V_tbl tbl vss " + pwl(tbl))
    lines.append("XTM vss faketm")
    lines.append("XCOL0 vss fakecol")
    lines.append(".ends fakecore")
    lines.append(".subckt faketm vss")
    lines.append("V_tdet tdet vss " + pwl(tdet))
    lines.append("V_rwldn rwldn vss " + pwl(rwldn))
    lines.append(".ends faketm")
    # the column is extracted flat, so the read buffer's clock is the net xrb_ck
    lines.append(".subckt fakecol vss")
    lines.append("V_ck xrb_ck vss " + pwl(ck))
    lines.append(".ends fakecol")
    lines.append("XCORE 0 fakecore")
    reads = [k for k, c in enumerate(cycles) if c.get("kind") == "r"]
    for i in range(16):
        pts = [(0.0, 0.0)]
        level = 0.0
        for k in reads:
            new = VDDD * ((q_words[k] >> i) & 1)
            t = rise[k] + 600.0
            pts += [(t, level), (t + 1.0, new)]
            level = new
        lines.append(f"VQ{i} uq{i} 0 " + pwl(pts))
    return "\n".join(lines) + "\n" + timing_gen.control(timing_gen.SEQUENCE) + ".end\n"




# case A: worst WLEN and SENSE in the second access of each kind, PRE_N falls 7.04 ns into the
# tail of WWLB0 (cycle 0; WWLB0 back above 90% of VDD 0.3 into its 0.2 ns rise to VDDD), RWL5
# rises 3.16 ns before PRE_N is at 90% (cycle 3), WWLB5 dips to 1.2 V during the row-0 write,
# and bit 3 of the row-5 read is wrong
# The detectors: TBL falls over 400 ns from RWLD's rise; tdet is at 50% 300.1 ns into that
# (TBL at 24.975% of VDD) in read 2 and 340.1 ns (14.975%) in read 3; rwldn is at 50% a quarter,
# half, three quarters and half into RWLD's 0.2 ns fall (75, 50, 25, 50%). The register clock is
# below 10% 980.16 ns into a precharge of 1960.16 ns after read 2 (margin 2.0) and 490.16 ns
# after read 3 (4.0).
CASE_A = [
    {"kind": "w", "row": 0, "wlen": 40, "wl_up": 45, "wl_down": 57, "dw_up": 45, "dw_down": 30,
     "rwd_frac": 0.25},
    {"kind": "w", "row": 5, "wlen": 60, "wl_up": 65, "wl_down": 20, "dw_up": 65, "dw_down": 30},
    {"kind": "r", "row": 0, "wlen": 30, "wl_up": 35, "wl_down": 510, "dw_up": 35,
     "dw_down": 520, "sense": 400, "tbl_fall": 400, "tdet": 335.0, "rwd_frac": 0.75,
     "ck_low": 980.0},
    {"kind": "r", "row": 5, "wlen": 50, "wl_up": 7, "wl_down": 510, "dw_up": 55,
     "dw_down": 520, "sense": 420, "tbl_fall": 400, "tdet": 395.0, "ck_low": 490.0},
    {},
]
GLITCH_A = {"wwlb5": (cycle_rise_ns(0) + HALF + 2, cycle_rise_ns(0) + HALF + 10, 1.2)}
Q_A = {2: 0xAAAA, 3: 0x5555 ^ 0x0008}

# case B: the worst WLEN, SENSE and smallest gap in the first access of each kind instead, no
# overlap, WWLB0 dips to 0.9 V during the row-5 write, every bit right
# The same figures with the worst in the other access: TBL at 14.975% in read 2 and 24.975% in
# read 3, rwldn's trip 25, 50, 50 and 75%, the clock's margin 4.0 after read 2 and 3.0 after read 3
# (below 10% 653.227 + 0.16 ns into 1960.16 ns).
CASE_B = [
    {"kind": "w", "row": 0, "wlen": 70, "wl_up": 75, "wl_down": 20, "dw_up": 75, "dw_down": 30,
     "pre_down": 60, "rwd_frac": 0.75},
    {"kind": "w", "row": 5, "wlen": 40, "wl_up": 45, "wl_down": 20, "dw_up": 45, "dw_down": 25,
     "pre_down": 37},
    {"kind": "r", "row": 0, "wlen": 30, "wl_up": 35, "wl_down": 510, "dw_up": 35,
     "dw_down": 520, "sense": 450, "tbl_fall": 400, "tdet": 375.0, "ck_low": 490.0},
    {"kind": "r", "row": 5, "wlen": 50, "wl_up": 55, "wl_down": 510, "dw_up": 55,
     "dw_down": 520, "sense": 420, "tbl_fall": 400, "tdet": 355.0, "rwd_frac": 0.25,
     "ck_low": 653.227},
    {},
]
GLITCH_B = {"wwlb0": (cycle_rise_ns(1) + HALF + 2, cycle_rise_ns(1) + HALF + 10, 0.9)}
Q_B = {2: 0xAAAA, 3: 0x5555}

FIGURES = ["clk_wlen_ns", "overlap_ns", "pre_wl_gap_ns", "pre_wl_rise_gap_ns",
           "wwlb_low_unsel_pct", "timing_errors", "sense_ns", "sense_trip_pct", "rwld_trip_pct",
           "ck_return_margin"]


def test_deck_is_current():
    with open(os.path.join(ROOT, "benches", "timing.sp")) as f:
        assert f.read() == timing_gen.deck()


def test_accesses_expect_last_written_word():
    acc = timing_gen.accesses(timing_gen.SEQUENCE)
    assert acc == [(0, "w", 0, 0xAAAA), (1, "w", 5, 0x5555), (2, "r", 0, 0xAAAA),
                   (3, "r", 5, 0x5555)]
    with pytest.raises(ValueError):
        timing_gen.accesses([{"a": 3, "re": 1}])


def test_unselected_windows_leave_out_own_write():
    win = timing_gen.unselected_windows(timing_gen.SEQUENCE)
    assert win[0] == [(timing_gen.T0_NS, cycle_rise_ns(0)), (cycle_rise_ns(1), 25000.0)]
    assert win[5] == [(timing_gen.T0_NS, cycle_rise_ns(1)), (cycle_rise_ns(2), 25000.0)]
    assert win[7] == [(timing_gen.T0_NS, 25000.0)]


def test_case_a(tmp_path):
    out, fig = run(tmp_path, fake_deck(CASE_A, GLITCH_A, Q_A))
    assert "Error" not in out, out
    # CLK at 50% 0.5 ns into its 1 ns edge, WLEN 0.1 ns into its 0.2 ns edge
    assert fig["clk_wlen_ns"] == pytest.approx(59.6, abs=0.05)
    assert fig["sense_ns"] == pytest.approx(419.6, abs=0.05)
    # 57.06 - 50.02 after the fall, 10.18 - 7.02 at the rise
    assert fig["pre_wl_gap_ns"] == pytest.approx(-7.04, abs=0.05)
    assert fig["pre_wl_rise_gap_ns"] == pytest.approx(-3.16, abs=0.05)
    assert fig["overlap_ns"] == pytest.approx(10.2, abs=1.0)
    assert fig["wwlb_low_unsel_pct"] == pytest.approx(100 * 1.2 / 0.6, abs=0.1)
    assert fig["timing_errors"] == 1
    assert fig["sense_trip_pct"] == pytest.approx(24.975, abs=0.01)
    assert fig["rwld_trip_pct"] == pytest.approx(75.0, abs=0.5)
    assert fig["ck_return_margin"] == pytest.approx(2.0, abs=0.005)


def test_case_b(tmp_path):
    out, fig = run(tmp_path, fake_deck(CASE_B, GLITCH_B, Q_B))
    assert "Error" not in out, out
    assert fig["clk_wlen_ns"] == pytest.approx(69.6, abs=0.05)
    assert fig["sense_ns"] == pytest.approx(449.6, abs=0.05)
    # cycle 1: PRE_N at 90% 37.02 ns after CLK fall, RWLD at 10% 25.18 ns after it
    assert fig["pre_wl_gap_ns"] == pytest.approx(11.84, abs=0.05)
    # cycle 2: RWL0 and RWLD at 10% 35.02 ns after CLK rise, PRE_N at 90% 10.18 ns after it
    assert fig["pre_wl_rise_gap_ns"] == pytest.approx(24.84, abs=0.05)
    assert fig["overlap_ns"] == 0
    # WWLB0's own write (cycle 0) at 0 V is not counted, its dip in cycle 1 is
    assert fig["wwlb_low_unsel_pct"] == pytest.approx(100 * 0.9 / 0.6, abs=0.1)
    assert fig["timing_errors"] == 0
    assert fig["sense_trip_pct"] == pytest.approx(24.975, abs=0.01)
    assert fig["rwld_trip_pct"] == pytest.approx(75.0, abs=0.5)
    assert fig["ck_return_margin"] == pytest.approx(3.0, abs=0.005)


def test_detector_that_never_fires_prints_no_figure(tmp_path):
    cycles = [dict(c) for c in CASE_B]
    cycles[3]["tdet"] = 5000.0
    out, fig = run(tmp_path, fake_deck(cycles, GLITCH_B, Q_B))
    assert "Error" in out
    for name in FIGURES:
        assert name not in fig


def test_missing_edge_prints_no_figure(tmp_path):
    cycles = [dict(c) for c in CASE_B]
    cycles[1]["wlen"] = None
    out, fig = run(tmp_path, fake_deck(cycles, GLITCH_B, Q_B))
    assert "Error" in out
    for name in FIGURES:
        assert name not in fig
