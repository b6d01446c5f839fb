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
