"""The measurements of the write and swing benches, run on signals with known answers.

Each test takes the bench's own .control block from benches/write.sp or benches/swing.sp and
runs it in ngspice on piecewise-linear stand-ins for the nets it reads, with the answer worked
out by hand from the ramps. Unequal values go in both orders where a figure picks the worst,
and a missing edge must leave the figure unprinted.
"""
import pathlib

import pytest

from deckrun import run

ROOT = pathlib.Path(__file__).resolve().parent.parent
VDD, VDDD = 0.6, 1.8


def control(bench):
    text = (ROOT / "benches" / bench).read_text()
    start = text.index("\n.control") + 1
    end = text.index("\n.endc", start) + len("\n.endc")
    return text[start:end]


# ---- write bench -----------------------------------------------------------------------------
# Access 1 (from 4.5 us) writes 1 over 0, access 2 (from 8.5 us) 0 over 1; each run (bg = 0, then
# bg = 1 after alterparam) has its own WWLB delay, node ramps and bitline sag. WWLB steps from
# VDDD to 0 in 1 ns at 4.58 us + w; its half crossing t0 is 0.5 ns later, and the nodes ramp
# linearly from t0: the rising one over tr, the falling one over tf. So the write (the later of the
# flip and both nodes within 10% of the rails) ends 0.9 * max(tr, tf) after t0.

def pick(a, b):
    """A run's value as an expression of bg: a for bg = 0, b for bg = 1."""
    return f"{{({a}+bg*({b}-({a})))}}"


def write_deck(run_a, run_b, wwlb_falls_in_b=True):
    """run_x: dict of w, tr1, tf1, tr0, tf0 (ns), sag1, sag0 (fraction of VDD)."""
    def p(key):
        return pick(f"{run_a[key]}n" if key[0] in "wt" else run_a[key],
                    f"{run_b[key]}n" if key[0] in "wt" else run_b[key])
    w = p("w")
    t1 = f"(4.5805u+{w[1:-1]})"        # WWLB's half crossing, access 1
    t2 = f"(8.5805u+{w[1:-1]})"        # access 2
    fall_b = "1" if wwlb_falls_in_b else "(1-bg)"
    wwlb = (f"PWL(0 {VDDD} {{4.58u+{w[1:-1]}}} {VDDD} {{4.581u+{w[1:-1]}}} {{{VDDD}*(1-{fall_b})}} "
            f"6.6u {{{VDDD}*(1-{fall_b})}} 6.601u {VDDD} "
            f"{{8.58u+{w[1:-1]}}} {VDDD} {{8.581u+{w[1:-1]}}} {{{VDDD}*(1-{fall_b})}} "
            f"10.6u {{{VDDD}*(1-{fall_b})}} 10.601u {VDDD} 11.5u {VDDD})")
    tr1, tf1, tr0, tf0 = (p(k)[1:-1] for k in ("tr1", "tf1", "tr0", "tf0"))
    # q rises over tr1 in access 1 and falls over tf0 in access 2; qb the other way
    q = (f"PWL(0 0 {{{t1}}} 0 {{{t1}+{tr1}}} {VDD} {{{t2}}} {VDD} {{{t2}+{tf0}}} 0 11.5u 0)")
    qb = (f"PWL(0 {VDD} {{{t1}}} {VDD} {{{t1}+{tf1}}} 0 {{{t2}}} 0 {{{t2}+{tr0}}} {VDD} 11.5u {VDD})")
    s1, s0 = p("sag1")[1:-1], p("sag0")[1:-1]
    # WBL sags in access 1, WBLB in access 2; each also dips deeper outside its WWLB window
    wbl = (f"PWL(0 {VDD} 3u {VDD} 3.1u 0.3 3.2u {VDD} 5.0u {VDD} 5.2u {{{VDD}*(1-{s1})}} "
           f"5.4u {VDD} 7.0u {VDD} 7.1u 0.2 7.2u {VDD} 11.5u {VDD})")
    wblb = (f"PWL(0 {VDD} 9.0u {VDD} 9.2u {{{VDD}*(1-{s0})}} 9.4u {VDD} 11.0u {VDD} 11.1u 0.25 "
            f"11.2u {VDD} 11.5u {VDD})")
    wlenw = (f"PWL(0 0 4.58u 0 4.581u {VDD} 6.58u {VDD} 6.581u 0 8.58u 0 8.581u {VDD} 10.58u {VDD} "
             f"10.581u 0 11.5u 0)")
    return f"""fake write bench
.param bg=0
.csparam vddc={VDD}
.csparam vdddc={VDDD}
.subckt fcell
VQ q 0 {q}
VQB qb 0 {qb}
.ends
XDUT fcell
VWL wlenw 0 {wlenw}
VWW wwlb 0 {wwlb}
VBL wbl 0 {wbl}
VBLB wblb 0 {wblb}
{control("write.sp")}
.end
"""


SLOW = dict(w=40, tr1=30, tf1=60, tr0=80, tf0=20, sag1=0.03, sag0=0.02)
FAST = dict(w=10, tr1=10, tf1=20, tr0=15, tf0=12, sag1=0.01, sag0=0.045)
# q itself the last node to settle, rising in access 1 and falling in access 2
QLAST = dict(w=20, tr1=90, tf1=30, tr0=20, tf0=95, sag1=0.02, sag0=0.01)


def expected_write(a, b):
    w1 = max(0.9 * max(r["tr1"], r["tf1"]) for r in (a, b))
    w0 = max(0.9 * max(r["tr0"], r["tf0"]) for r in (a, b))
    sag = 100 * max(r[k] for r in (a, b) for k in ("sag1", "sag0"))
    return dict(write1_ns=w1, write0_ns=w0, write_ns=max(w1, w0), wwl_ns=max(a["w"], b["w"]),
                wbl_sag_pct=sag)


@pytest.mark.parametrize("a,b", [(SLOW, FAST), (FAST, SLOW), (FAST, QLAST)],
                         ids=["slow_first", "slow_second", "q_last"])
def test_write_figures(tmp_path, a, b):
    out, fig = run(tmp_path, write_deck(a, b))
    want = expected_write(a, b)
    for key, value in want.items():
        assert key in fig, out[-2000:]
        assert fig[key] == pytest.approx(value, rel=0.02, abs=0.6), key


def test_write_sag_takes_the_deeper_line(tmp_path):
    # the deepest sag on WBLB in run a, then on WBL in run b
    a = dict(SLOW, sag1=0.01, sag0=0.07)
    b = dict(FAST, sag1=0.09, sag0=0.01)
    for x, y, want in ((a, b, 9.0), (b, a, 9.0), (a, dict(b, sag1=0.02), 7.0)):
        _, fig = run(tmp_path, write_deck(x, y))
        assert fig["wbl_sag_pct"] == pytest.approx(want, rel=0.02)


def test_write_without_wordline_edge_prints_nothing(tmp_path):
    out, fig = run(tmp_path, write_deck(SLOW, FAST, wwlb_falls_in_b=False))
    assert "write_ns" not in fig and "wbl_sag_pct" not in fig, out[-2000:]


# ---- swing bench -----------------------------------------------------------------------------
# CLK rises at 2 us; each copy's SENSE steps at ts (half crossing 0.5 ns later), its RBLA falls
# linearly from VDD at 2 us to 0 at 4 us and RBLB holds vh; the reading cell's q dips to qlow at
# 2.5 us and deeper (0.3 V) at 1 us, before CLK, which the figure must leave out.

def slice_text(name, ts, vh, qlow, sense=True):
    step = f"PWL(0 0 {ts} 0 {ts + 1e-9} {VDD} 5u {VDD})" if sense else "PWL(0 0 5u 0)"
    return f"""X{name} fslice_{name}
.subckt fcol_{name}
VQ xc0_q 0 PWL(0 {VDD} 0.9u {VDD} 1u 0.3 1.1u {VDD} 2.4u {VDD} 2.5u {qlow} 2.6u {VDD} 5u {VDD})
.ends
.subckt fslice_{name}
VS sense 0 {step}
VA rbla 0 PWL(0 {VDD} 2u {VDD} 4u 0 5u 0)
VB rblb 0 {vh}
Xca fcol_{name}
.ends
"""


def swing_deck(c0, c1, q_ok=True):
    q = (VDDD, 0.0) if q_ok else (0.0, 0.0)
    return f"""fake swing bench
.csparam vddc={VDD}
.csparam vdddc={VDDD}
VCK p_clk 0 PWL(0 0 2u 0 2.001u {VDDD} 4u {VDDD} 4.001u 0)
{slice_text("n0", **c0)}
{slice_text("n1", **c1)}
VQA0 uqa0 0 {q[0]}
VQB0 uqb0 0 {q[1]}
VQA1 uqa1 0 {VDDD}
VQB1 uqb1 0 0
{control("swing.sp")}
.end
"""


def rbla_at(ts):
    return VDD * (1 - (ts + 0.5e-9 - 2e-6) / 2e-6)


def expected_swing(c0, c1):
    vl0, vl1 = rbla_at(c0["ts"]), rbla_at(c1["ts"])
    vh0, vh1 = c0["vh"], c1["vh"]
    v_high, v_low = min(vh0, vh1), max(vl0, vl1)
    return dict(swing_pct=100 * (v_high - v_low) / VDD, v_high=v_high, v_low=v_low,
                level_shift_pct=100 * max(abs(vh0 - vh1), abs(vl0 - vl1)) / VDD,
                sense_ns=1e9 * (max(c0["ts"], c1["ts"]) + 0.5e-9 - 2.0005e-6),
                q_dip_mv=1000 * (VDD - min(c0["qlow"], c1["qlow"])))


EARLY = dict(ts=2.3e-6, vh=0.59, qlow=0.594)
LATE = dict(ts=2.5e-6, vh=0.58, qlow=0.585)


@pytest.mark.parametrize("c0,c1", [(EARLY, LATE), (LATE, EARLY)], ids=["late_second", "late_first"])
def test_swing_figures(tmp_path, c0, c1):
    out, fig = run(tmp_path, swing_deck(c0, c1))
    for key, value in expected_swing(c0, c1).items():
        assert key in fig, out[-2000:]
        assert fig[key] == pytest.approx(value, rel=0.01, abs=0.05), key
    assert fig["slice_errors"] == 0


def test_swing_counts_a_wrong_bit(tmp_path):
    _, fig = run(tmp_path, swing_deck(EARLY, LATE, q_ok=False))
    assert fig["slice_errors"] == 1


def test_swing_without_sense_prints_nothing(tmp_path):
    out, fig = run(tmp_path, swing_deck(EARLY, dict(LATE, sense=False)))
    assert "swing_pct" not in fig and "q_dip_mv" not in fig, out[-2000:]
