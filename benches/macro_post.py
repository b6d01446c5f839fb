#!/usr/bin/env python3
"""Figures of the macro and wake benches from the driver's ops.txt and the deck's waveforms.

Reads, in the run folder ($SIGNOFF_DIR, or --dir):
  ops.txt           the driver's record (benches/drv/drv_cosim.sv): write, read, refused-expected,
                    cal_done, end, error lines
  macro_waves.txt   wrdata of the deck, one time scale (wr_singlescale) with a header of names
                    (wr_vecnames), at the simulator's own time points

Prints "name = number" for:
  errors            bits read back wrong, summed over every read of ops.txt, sampled at the CLK
                    fall that ends the read (where the controller samples)
  access_ns         CLK rise at the macro to the last 50%-of-VDDD crossing of the slowest user Q
                    bit, over every read and either direction; access_rise_ns and access_fall_ns
                    apart, each printed only where some bit moved that way
  q_extra_edges     Q crossings beyond one per bit per read, and any crossing outside the user's
                    reads while CAL_DONE is high (the search's own reads move Q while it is low)
  cal_cycles        CLK rises between reset release and the first CAL_DONE rise
  cal_flag, cal_code, cal_lo, cal_hi   read just after that CAL_DONE rise
  refused_missed    refused-expected requests without ERR high at their CLK rise
  wake_errors       (with --wake) errors + refused_missed + a missing second calibration + its flag

With --stages (the macro deck, which also writes the core's WLENR, SENSE, VGND and the 16 read
bitlines), for the marked read (MARK high from its CLK rise to the next; the 0xFFFF read after
0x0000) it prints the stages of the plan's read budget (architecture, Budgets) and the restore
that design review R9 asks:
  clk_wlen_ns       CLK rise (50% of VDDD) to WLENR rising through 50% of VDD
  wlen_sense_ns     WLENR to SENSE rising through 50% of VDD (the wordline and the bitline)
  sense_q_ns        SENSE to the last 50%-of-VDDD crossing of the slowest user Q bit
  restore_pct       the lowest of the 16 read bitlines and VGND at the next CLK rise, % of VDD
A stage whose edge is missing is not printed (its row then has no value and fails).

It exits non-zero, printing nothing more, when an input is missing or garbled, or when the driver
gave up or never ended. When no read moved a Q bit, access is not printed (so its row has no
value and fails) and the other figures are.
"""
import argparse
import os
import sys


class PostError(Exception):
    pass


def read_ops(path):
    if not os.path.isfile(path):
        raise PostError(f"missing {path}")
    ops = []
    ended = False
    with open(path) as f:
        for n, line in enumerate(f, 1):
            parts = line.split()
            if not parts:
                continue
            kind = parts[0]
            try:
                if kind in ("write", "read", "refused-expected"):
                    if len(parts) != 4:
                        raise ValueError
                    ops.append((kind, int(parts[1]), int(parts[2], 16), float(parts[3]) * 1e-9))
                elif kind == "cal_done":
                    if len(parts) != 2:
                        raise ValueError
                    ops.append((kind, 0, 0, float(parts[1]) * 1e-9))
                elif kind == "end":
                    if len(parts) != 2:
                        raise ValueError
                    float(parts[1])
                    ended = True
                elif kind == "error":
                    raise PostError(f"the driver gave up: {line.strip()}")
                else:
                    raise ValueError
            except ValueError:
                raise PostError(f"{path}:{n}: can't read '{line.strip()}'")
    if not ended:
        raise PostError(f"{path}: no end line, the sequence did not finish")
    return ops


def read_waves(path, needed):
    if not os.path.isfile(path):
        raise PostError(f"missing {path}")
    with open(path) as f:
        header = f.readline().split()
        if not header:
            raise PostError(f"{path}: empty")
        cols = {name: i for i, name in enumerate(header)}
        for name in needed:
            if name not in cols:
                raise PostError(f"{path}: no column {name}")
        rows = []
        for n, line in enumerate(f, 2):
            parts = line.split()
            if not parts:
                continue
            if len(parts) != len(header):
                raise PostError(f"{path}:{n}: {len(parts)} fields, header has {len(header)}")
            try:
                rows.append([float(x) for x in parts])
            except ValueError:
                raise PostError(f"{path}:{n}: not a number")
    if len(rows) < 2:
        raise PostError(f"{path}: fewer than two samples")
    time_col = cols.get("time", 0)
    t = [r[time_col] for r in rows]
    for a, b in zip(t, t[1:]):
        if b < a:
            raise PostError(f"{path}: time goes back at {b}")
    return t, {name: [r[cols[name]] for r in rows] for name in needed}


def crossings(t, v, level, t0, t1, direction=0):
    """Times where v crosses level within [t0, t1], linearly interpolated. direction +1 rising,
    -1 falling, 0 both. Returns a list of (time, +1 or -1)."""
    out = []
    for i in range(1, len(t)):
        if t[i] < t0:
            continue
        if t[i - 1] > t1:
            break
        a, b = v[i - 1] - level, v[i] - level
        if a < 0 <= b:
            sense = 1
        elif a >= 0 > b:
            sense = -1
        else:
            continue
        tc = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b)
        if t0 <= tc <= t1 and (direction == 0 or direction == sense):
            out.append((tc, sense))
    return out


def value_at(t, v, tx):
    if tx < t[0] or tx > t[-1]:
        raise PostError(f"time {tx * 1e9:.1f} ns is outside the waveforms")
    lo, hi = 0, len(t) - 1
    while hi - lo > 1:
        mid = (lo + hi) // 2
        if t[mid] <= tx:
            lo = mid
        else:
            hi = mid
    if t[hi] == t[lo]:
        return v[lo]
    return v[lo] + (v[hi] - v[lo]) * (tx - t[lo]) / (t[hi] - t[lo])


def nearest(times, tx, tol):
    best = None
    for x in times:
        if abs(x - tx) <= tol and (best is None or abs(x - tx) < abs(best - tx)):
            best = x
    return best


def bits_at(t, w, names, tx, level):
    word = 0
    for i, name in enumerate(names):
        if value_at(t, w[name], tx) > level:
            word |= 1 << i
    return word


def analyse(ops, t, w, vddd, period, nbits=16, wake=False):
    half = vddd / 2
    qn = [f"uq{i}" for i in range(nbits)]
    clk_rise = [x for x, _ in crossings(t, w["p_clk"], half, t[0], t[-1], 1)]
    clk_fall = [x for x, _ in crossings(t, w["p_clk"], half, t[0], t[-1], -1)]
    if not clk_rise or not clk_fall:
        raise PostError("no clock edges in the waveforms")
    tol = period / 8

    fig = {}
    errors = 0
    extra = 0
    acc_rise = []
    acc_fall = []
    read_windows = []
    refused_missed = 0
    for kind, addr, word, t_op in ops:
        if kind not in ("read", "refused-expected"):
            continue
        tr = nearest(clk_rise, t_op, tol)
        if tr is None:
            raise PostError(f"no CLK rise near {kind} at {t_op * 1e9:.1f} ns")
        tf = next((x for x in clk_fall if x > tr), None)
        if tf is None:
            raise PostError(f"no CLK fall after {kind} at {tr * 1e9:.1f} ns")
        if kind == "refused-expected":
            if value_at(t, w["s_err"], tr + period / 4) <= half:
                refused_missed += 1
            continue
        read_windows.append((tr, tf))
        got = bits_at(t, w, qn, tf, half)
        errors += bin(got ^ word).count("1")
        for name in qn:
            cr = crossings(t, w[name], half, tr, tf)
            if len(cr) > 1:
                extra += len(cr) - 1
            if cr:
                tc, sense = cr[-1]
                (acc_rise if sense > 0 else acc_fall).append(tc - tr)

    # Q must not move outside the user's reads while CAL_DONE is high (from a period after each
    # rise, when the search's last read is over, to its fall, when a search after a wake starts)
    cal_rises = [x for x, _ in crossings(t, w["s_cal_done"], half, t[0], t[-1], 1)]
    cal_falls = [x for x, _ in crossings(t, w["s_cal_done"], half, t[0], t[-1], -1)]
    if not cal_rises:
        raise PostError("CAL_DONE never rose")
    t_cal = cal_rises[0]
    done_spans = []
    for r in cal_rises:
        f = next((x for x in cal_falls if x > r), t[-1])
        done_spans.append((r + period, f))
    for name in qn:
        for a_span, b_span in done_spans:
            for tc, _ in crossings(t, w[name], half, a_span, b_span):
                if not any(a <= tc <= b for a, b in read_windows):
                    extra += 1

    fig["errors"] = errors
    if acc_rise or acc_fall:
        fig["access_ns"] = max(acc_rise + acc_fall) * 1e9
    else:
        print("macro_post: no read moved a Q bit, so access is not measured", file=sys.stderr)
    if acc_rise:
        fig["access_rise_ns"] = max(acc_rise) * 1e9
    if acc_fall:
        fig["access_fall_ns"] = max(acc_fall) * 1e9
    fig["q_extra_edges"] = extra

    rst = crossings(t, w["p_rst_n"], half, t[0], t[-1], 1)
    if not rst:
        raise PostError("reset was never released")
    t_rst = rst[0][0]
    fig["cal_cycles"] = sum(1 for x in clk_rise if t_rst < x < t_cal)
    ts = t_cal + period / 8

    def code(prefix):
        return sum(1 << b for b in range(3) if value_at(t, w[f"{prefix}{b}"], ts) > half)

    fig["cal_flag"] = 1 if value_at(t, w["s_cal_flag"], ts) > half else 0
    fig["cal_code"] = code("k_core_trim")
    fig["cal_lo"] = code("vcal_lo")
    fig["cal_hi"] = code("vcal_hi")
    fig["refused_missed"] = refused_missed
    if wake:
        missing = 0
        flag2 = 0
        if len(cal_rises) < 2:
            missing = 1
        else:
            flag2 = 1 if value_at(t, w["s_cal_flag"], cal_rises[1] + period / 8) > half else 0
        fig["wake_errors"] = errors + refused_missed + missing + flag2
    return fig


NEEDED = (["p_clk", "p_rst_n", "s_cal_done", "s_cal_flag", "s_err"]
          + [f"k_core_trim{b}" for b in range(3)] + [f"vcal_lo{b}" for b in range(3)]
          + [f"vcal_hi{b}" for b in range(3)] + [f"uq{i}" for i in range(16)])


STAGE_NODES = (["vmark", "xcore.wlenr", "xcore.sense", "xcore.vgnd"]
               + [f"xcore.rbl{i}" for i in range(16)])


def stages(t, w, vdd, vddd, period, nbits=16):
    """Stage delays of the marked read and the bitlines' restore after it (see the notes)."""
    half, halfd = vdd / 2, vddd / 2
    marks = crossings(t, w["vmark"], halfd, t[0], t[-1])
    on = next((x for x, s in marks if s > 0), None)
    if on is None:
        raise PostError("no marked read: MARK never rose")
    off = next((x for x, s in marks if s < 0 and x > on), None)
    if off is None:
        raise PostError("MARK never fell after the marked read")
    clk_rise = [x for x, _ in crossings(t, w["p_clk"], halfd, t[0], t[-1], 1)]
    clk_fall = [x for x, _ in crossings(t, w["p_clk"], halfd, t[0], t[-1], -1)]
    tol = period / 8
    tr = nearest(clk_rise, on, tol)
    tn = nearest(clk_rise, off, tol)
    if tr is None or tn is None:
        raise PostError("no CLK rise at the marked read's ends")
    tf = next((x for x in clk_fall if x > tr), None)
    if tf is None:
        raise PostError("no CLK fall after the marked read")
    fig = {}
    wlen = crossings(t, w["xcore.wlenr"], half, tr, tf, 1)
    sense = crossings(t, w["xcore.sense"], half, tr, tf, 1)
    last_q = []
    for i in range(nbits):
        cr = crossings(t, w[f"uq{i}"], halfd, tr, tf)
        if cr:
            last_q.append(cr[-1][0])
    if wlen:
        fig["clk_wlen_ns"] = (wlen[0][0] - tr) * 1e9
    if wlen and sense:
        fig["wlen_sense_ns"] = (sense[0][0] - wlen[0][0]) * 1e9
    if sense and last_q:
        fig["sense_q_ns"] = (max(last_q) - sense[0][0]) * 1e9
    for name in ("clk_wlen_ns", "wlen_sense_ns", "sense_q_ns"):
        if name not in fig:
            print(f"macro_post: the marked read has no edge for {name}", file=sys.stderr)
    levels = [value_at(t, w[f"xcore.rbl{i}"], tn) for i in range(16)]
    levels.append(value_at(t, w["xcore.vgnd"], tn))
    fig["restore_pct"] = 100.0 * min(levels) / vdd
    return fig


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    ap.add_argument("--vddd", type=float, default=None)
    ap.add_argument("--period-ns", type=float, default=4000.0)
    ap.add_argument("--wake", action="store_true")
    ap.add_argument("--stages", action="store_true")
    ap.add_argument("--vdd", type=float, default=None)
    args = ap.parse_args(argv)
    try:
        if not args.dir:
            raise PostError("no run folder: set SIGNOFF_DIR or give --dir")
        vddd = args.vddd
        if vddd is None:
            env = os.environ.get("SIGNOFF_VDDD")
            if env is None:
                raise PostError("no VDDD level: set SIGNOFF_VDDD or give --vddd")
            vddd = float(env)
        vdd = args.vdd
        if args.stages and vdd is None:
            env = os.environ.get("SIGNOFF_VDD")
            if env is None:
                raise PostError("no VDD level: set SIGNOFF_VDD or give --vdd")
            vdd = float(env)
        ops = read_ops(os.path.join(args.dir, "ops.txt"))
        needed = NEEDED + (STAGE_NODES if args.stages else [])
        t, w = read_waves(os.path.join(args.dir, "macro_waves.txt"), needed)
        fig = analyse(ops, t, w, vddd, args.period_ns * 1e-9, wake=args.wake)
        if args.stages:
            fig.update(stages(t, w, vdd, vddd, args.period_ns * 1e-9))
    except PostError as e:
        print(f"macro_post: {e}", file=sys.stderr)
        return 1
    for name, value in fig.items():
        if isinstance(value, int):
            print(f"{name} = {value}")
        else:
            print(f"{name} = {value:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
