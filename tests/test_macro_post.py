"""Tests of benches/macro_post.py on synthetic waveforms with known answers."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro_post  # noqa: E402

T = 4000e-9
VDDD = 1.8
STEP = 2e-9


def ramp(t, t0, v0, v1, tr=4e-9):
    if t <= t0:
        return v0
    if t >= t0 + tr:
        return v1
    return v0 + (v1 - v0) * (t - t0) / tr


def make_case(tmp_path, reads, q_edges, cal_flag=0, trim=5, extra_ops=(), end=True,
              cal_done_at=3.5 * T, err_high=(), cal_low=()):
    """reads: list of (addr, expected, cycle); the read runs from CLK rise at cycle*T.
    q_edges: per bit, list of (time, level) steps of uq<bit>, starting low."""
    n = int(12 * T / STEP) + 1
    names = macro_post.NEEDED
    t = [i * STEP for i in range(n)]
    cols = {name: [0.0] * n for name in names}
    for i, x in enumerate(t):
        k = int(x // T)
        cols["p_clk"][i] = ramp(x, k * T, 0.0, VDDD) if x - k * T < T / 2 else \
            ramp(x, k * T + T / 2, VDDD, 0.0)
        cols["p_rst_n"][i] = VDDD if x > 0.75 * T else 0.0
        done = x > cal_done_at and not any(a <= x <= b for a, b in cal_low)
        cols["s_cal_done"][i] = VDDD if done else 0.0
        cols["s_cal_flag"][i] = VDDD if (cal_flag and x > cal_done_at) else 0.0
        cols["s_err"][i] = VDDD if any(a <= x <= b for a, b in err_high) else 0.0
        for b in range(3):
            cols[f"k_core_trim{b}"][i] = VDDD if (trim >> b) & 1 else 0.0
            cols[f"vcal_lo{b}"][i] = VDDD if (3 >> b) & 1 else 0.0
            cols[f"vcal_hi{b}"][i] = VDDD if (7 >> b) & 1 else 0.0
        for bit in range(16):
            level = 0.0
            for te, lv in q_edges.get(bit, []):
                level = ramp(x, te, level, lv)
            cols[f"uq{bit}"][i] = level
    with open(tmp_path / "macro_waves.txt", "w") as f:
        f.write(" ".join(["time"] + list(names)) + "\n")
        for i in range(n):
            f.write(" ".join([f"{t[i]:.6e}"] + [f"{cols[k][i]:.4f}" for k in names]) + "\n")
    with open(tmp_path / "ops.txt", "w") as f:
        f.write(f"cal_done {cal_done_at * 1e9:.3f}\n")
        for addr, exp, cyc in reads:
            f.write(f"read {addr} {exp:04x} {cyc * T * 1e9:.3f}\n")
        for line in extra_ops:
            f.write(line + "\n")
        if end:
            f.write(f"end {11 * T * 1e9:.3f}\n")
    return tmp_path


def run(tmp_path, capsys, *extra):
    rc = macro_post.main(["--dir", str(tmp_path), "--vddd", str(VDDD)] + list(extra))
    out = capsys.readouterr().out
    figs = {}
    for line in out.splitlines():
        k, v = line.split(" = ")
        figs[k] = float(v)
    return rc, figs


def test_known_access_and_no_errors(tmp_path, capsys):
    # bit 0 rises 500 ns after the CLK rise of cycle 5, bit 1 falls 300 ns after cycle 6's
    q = {0: [(5 * T + 500e-9, VDDD)], 1: [(5 * T - 1e-6, VDDD), (6 * T + 300e-9, 0.0)]}
    # bit 1 is high across the read of cycle 5: the word there is 0x0003
    make_case(tmp_path, [(0, 0x0003, 5), (0, 0x0001, 6)], q)
    rc, f = run(tmp_path, capsys)
    assert rc == 0
    assert f["errors"] == 0
    # both the clock and Q cross 50% halfway up 4 ns ramps, so access is the step's offset
    assert f["access_ns"] == pytest.approx(500, abs=1)
    assert f["access_rise_ns"] == pytest.approx(500, abs=1)
    assert f["access_fall_ns"] == pytest.approx(300, abs=1)
    assert f["cal_cycles"] == 3  # CLK rises at 1T, 2T, 3T after reset release at 0.75T
    assert f["cal_code"] == 5 and f["cal_lo"] == 3 and f["cal_hi"] == 7
    assert f["cal_flag"] == 0


def test_worst_access_in_both_orders(tmp_path, capsys):
    q = {0: [(5 * T + 700e-9, VDDD), (6 * T + 200e-9, 0.0)]}
    make_case(tmp_path, [(0, 0x0001, 5), (0, 0x0000, 6)], q)
    rc, f = run(tmp_path, capsys)
    assert rc == 0 and f["access_ns"] == pytest.approx(700, abs=1)
    q = {0: [(5 * T + 200e-9, VDDD), (6 * T + 700e-9, 0.0)]}
    make_case(tmp_path, [(0, 0x0001, 5), (0, 0x0000, 6)], q)
    rc, f = run(tmp_path, capsys)
    assert rc == 0 and f["access_ns"] == pytest.approx(700, abs=1)


def test_wrong_bits_and_late_bit_counted(tmp_path, capsys):
    # expected 0x0003, bit 1 never rises and bit 0 rises after the CLK fall: two errors
    # (bit 2 rises in the second read, so that access is defined)
    q = {0: [(5 * T + 2100e-9, VDDD)], 2: [(6 * T + 100e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0003, 5), (0, 0x0005, 6)], q)
    rc, f = run(tmp_path, capsys)
    assert rc == 0 and f["errors"] == 2 and f["q_extra_edges"] == 1


def test_glitch_counts_as_extra_edge(tmp_path, capsys):
    q = {0: [(5 * T + 100e-9, VDDD), (5 * T + 200e-9, 0.0), (5 * T + 300e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0001, 5)], q)
    rc, f = run(tmp_path, capsys)
    assert rc == 0 and f["q_extra_edges"] == 2
    # the last crossing sets the access
    assert f["access_ns"] == pytest.approx(300, abs=1)


def test_edge_outside_reads_counts(tmp_path, capsys):
    q = {0: [(5 * T + 100e-9, VDDD)], 3: [(8 * T + 100e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0001, 5)], q)
    rc, f = run(tmp_path, capsys)
    assert rc == 0 and f["q_extra_edges"] == 1


def test_flag_and_refused(tmp_path, capsys):
    q = {0: [(5 * T + 100e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0001, 5)], q, cal_flag=1,
              extra_ops=[f"refused-expected 3 0000 {7 * T * 1e9:.3f}",
                         f"refused-expected 3 0000 {8 * T * 1e9:.3f}"],
              err_high=[(6.5 * T, 7.5 * T)])
    rc, f = run(tmp_path, capsys, "--wake")
    assert rc == 0
    assert f["cal_flag"] == 1
    assert f["refused_missed"] == 1
    # one refused missed, no second calibration: 2
    assert f["wake_errors"] == 2


def test_missing_inputs_fail(tmp_path, capsys):
    assert macro_post.main(["--dir", str(tmp_path), "--vddd", "1.8"]) == 1
    q = {0: [(5 * T + 100e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0001, 5)], q)
    os.remove(tmp_path / "macro_waves.txt")
    assert macro_post.main(["--dir", str(tmp_path), "--vddd", "1.8"]) == 1


def test_garbled_inputs_fail(tmp_path, capsys):
    q = {0: [(5 * T + 100e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0001, 5)], q)
    with open(tmp_path / "ops.txt", "a") as f:
        f.write("read 3 zzzz 12\n")
    assert macro_post.main(["--dir", str(tmp_path), "--vddd", "1.8"]) == 1
    make_case(tmp_path, [(0, 0x0001, 5)], q)
    with open(tmp_path / "macro_waves.txt", "a") as f:
        f.write("1.0 2.0\n")
    assert macro_post.main(["--dir", str(tmp_path), "--vddd", "1.8"]) == 1


def test_unfinished_or_abandoned_sequence_fails(tmp_path, capsys):
    q = {0: [(5 * T + 100e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0001, 5)], q, end=False)
    assert macro_post.main(["--dir", str(tmp_path), "--vddd", "1.8"]) == 1
    make_case(tmp_path, [(0, 0x0001, 5)], q, extra_ops=["error no cal_done within 24 cycles"])
    assert macro_post.main(["--dir", str(tmp_path), "--vddd", "1.8"]) == 1


def test_no_moving_bit_leaves_access_out(tmp_path, capsys):
    # Q stuck low while 0x0003 is expected: two errors, and no access figure at all
    make_case(tmp_path, [(0, 0x0003, 5)], {})
    rc, f = run(tmp_path, capsys)
    assert rc == 0 and f["errors"] == 2
    assert "access_ns" not in f and "access_rise_ns" not in f and "access_fall_ns" not in f


def test_edges_during_a_search_after_wake_are_not_extra(tmp_path, capsys):
    # CAL_DONE low from 7.5T to 9.5T (a search after a wake): Q moves there without counting;
    # the same edge while CAL_DONE is high counts
    q = {0: [(5 * T + 100e-9, VDDD)], 3: [(8 * T + 100e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0001, 5)], q, cal_low=[(7.5 * T, 9.5 * T)])
    rc, f = run(tmp_path, capsys)
    assert rc == 0 and f["q_extra_edges"] == 0
    make_case(tmp_path, [(0, 0x0001, 5)], q)
    rc, f = run(tmp_path, capsys)
    assert rc == 0 and f["q_extra_edges"] == 1


# ---- --stages: the marked read's stages and the restore after it ----------------------------

VDD = 0.6


def add_stages(tmp_path, mark_cycle, t_wlen, t_sense, rbl_at_next, vgnd_at_next,
               wlen_falls=False, mark=True):
    """Adds the --stages columns to the case's waveforms. MARK is high from CLK rise of
    mark_cycle to the next; WLENR rises t_wlen after that rise (or, with wlen_falls, starts high
    and falls there) and falls again 20 ns after SENSE, which rises t_sense after the rise; every
    read bitline and VGND sit at VDD except across the next CLK rise, where they hold the levels
    given."""
    path = tmp_path / "macro_waves.txt"
    lines = open(path).read().splitlines()
    header = lines[0].split()
    out = [" ".join(header + macro_post.STAGE_NODES)]
    t0 = mark_cycle * T
    t_next = (mark_cycle + 1) * T
    for line in lines[1:]:
        x = float(line.split()[0])
        vm = ramp(x, t0, 0.0, VDDD) if x < t_next else ramp(x, t_next, VDDD, 0.0)
        if not mark:
            vm = 0.0
        if wlen_falls:
            wl = ramp(x, t0 + t_wlen, VDD, 0.0)
        else:
            wl = ramp(x, t0 + t_wlen, 0.0, VDD) if x < t0 + t_sense + 20e-9 else \
                ramp(x, t0 + t_sense + 20e-9, VDD, 0.0)
        se = ramp(x, t0 + t_sense, 0.0, VDD) if x < t0 + T / 2 else ramp(x, t0 + T / 2, VDD, 0.0)
        near = abs(x - t_next) < 200e-9
        rbl = [lv if near else VDD for lv in rbl_at_next]
        vg = vgnd_at_next if near else VDD
        vals = [vm, wl, se, vg] + rbl
        out.append(line + " " + " ".join(f"{v:.4f}" for v in vals))
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def stage_case(tmp_path, **kw):
    # the marked read of 0xFFFF at cycle 5: bit 0 rises at 900 ns, bit 1 at 700 ns
    q = {0: [(5 * T + 900e-9, VDDD)], 1: [(5 * T + 700e-9, VDDD)]}
    make_case(tmp_path, [(0, 0x0003, 5)], q)
    add_stages(tmp_path, 5, **kw)


def run_stages(tmp_path, capsys):
    return run(tmp_path, capsys, "--stages", "--vdd", str(VDD))


def test_stages_known_answer(tmp_path, capsys):
    stage_case(tmp_path, t_wlen=100e-9, t_sense=600e-9, rbl_at_next=[VDD] * 16,
               vgnd_at_next=0.57)
    rc, f = run_stages(tmp_path, capsys)
    assert rc == 0
    # every edge is a 4 ns ramp crossing 50% halfway, as the clock's
    assert f["clk_wlen_ns"] == pytest.approx(100, abs=1)
    assert f["wlen_sense_ns"] == pytest.approx(500, abs=1)
    assert f["sense_q_ns"] == pytest.approx(300, abs=1)
    assert f["restore_pct"] == pytest.approx(95, abs=0.2)


def test_stages_falling_wlen_is_no_rise(tmp_path, capsys):
    stage_case(tmp_path, t_wlen=100e-9, t_sense=600e-9, rbl_at_next=[VDD] * 16,
               vgnd_at_next=VDD, wlen_falls=True)
    rc, f = run_stages(tmp_path, capsys)
    assert rc == 0
    assert "clk_wlen_ns" not in f and "wlen_sense_ns" not in f
    assert f["sense_q_ns"] == pytest.approx(300, abs=1)


def test_restore_takes_the_lowest_in_either_order(tmp_path, capsys):
    for low_at in (0, 15):
        levels = [VDD] * 16
        levels[low_at] = 0.45
        stage_case(tmp_path, t_wlen=100e-9, t_sense=600e-9, rbl_at_next=levels,
                   vgnd_at_next=0.5)
        rc, f = run_stages(tmp_path, capsys)
        assert rc == 0 and f["restore_pct"] == pytest.approx(75, abs=0.2)
    # VGND lowest of all
    stage_case(tmp_path, t_wlen=100e-9, t_sense=600e-9, rbl_at_next=[0.58] * 16,
               vgnd_at_next=0.3)
    rc, f = run_stages(tmp_path, capsys)
    assert rc == 0 and f["restore_pct"] == pytest.approx(50, abs=0.2)


def test_stages_missing_or_garbled_input_fails(tmp_path, capsys):
    # no marked read
    stage_case(tmp_path, t_wlen=100e-9, t_sense=600e-9, rbl_at_next=[VDD] * 16,
               vgnd_at_next=VDD, mark=False)
    assert macro_post.main(["--dir", str(tmp_path), "--vddd", str(VDDD), "--stages",
                            "--vdd", str(VDD)]) == 1
    # the waveforms lack the stage columns
    make_case(tmp_path, [(0, 0x0003, 5)], {0: [(5 * T + 900e-9, VDDD)]})
    assert macro_post.main(["--dir", str(tmp_path), "--vddd", str(VDDD), "--stages",
                            "--vdd", str(VDD)]) == 1
    # no VDD level given
    stage_case(tmp_path, t_wlen=100e-9, t_sense=600e-9, rbl_at_next=[VDD] * 16,
               vgnd_at_next=VDD)
    env = os.environ.pop("SIGNOFF_VDD", None)
    try:
        assert macro_post.main(["--dir", str(tmp_path), "--vddd", str(VDDD), "--stages"]) == 1
    finally:
        if env is not None:
            os.environ["SIGNOFF_VDD"] = env
