"""Tests of benches/standby_gen.py: the deck is current, and its measures, run in ngspice on a
stand-in core of sources, give the known answers."""

import os
import re
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import standby_gen  # noqa: E402
from corestim import cycle_rise_ns  # noqa: E402
from deckrun import run  # noqa: E402

VDD = 0.6
VDDD = 1.8
HALF = 2000.0
SEQ = standby_gen.SEQUENCE
T_START, T_END = standby_gen.window_ns(SEQ)
T_MID = (T_START + T_END) / 2
RATIO = standby_gen.CORE_PORTS / standby_gen.SAMPLE_PORTS


def pwl(points):
    return "PWL(" + " ".join(f"{t:.3f}n {v:g}" for t, v in points) + ")"


def steps(levels):
    """A waveform that holds each (t_ns, value) from t on, with 1 ns edges."""
    points = [(0.0, levels[0][1])]
    for t, v in levels[1:]:
        points += [(t, points[-1][1]), (t + 1.0, v)]
    return pwl(points)


def fake_deck(i_first, i_second, q_words, clock_cycles=None):
    """A deck with the bench's .control and sources in place of the core. VDD draws 50 uA while
    awake, i_first and i_second (uA) in the two halves of the window; VDDD of the level shifters
    40 nA in the window; RVDD sits at 20 mV; the unparked side ports draw 0.96 uA, the parked
    ones 4.8 nA from their n-well source and 4.8 nA into their parked RVDD, which costs nothing. q_words gives the word on uq after each read's CLK rise."""
    n = len(SEQ) if clock_cycles is None else clock_cycles
    lines = ["stand-in core for the standby bench's measures", f".param vdd={VDD} vddd={VDDD}",
             ".csparam vddc={vdd}", ".csparam vdddc={vddd}"]
    clock = [(0.0, 0.0)]
    for k in range(n):
        r = cycle_rise_ns(k)
        clock += [(r, 0.0), (r + 1.0, VDDD), (r + HALF, VDDD), (r + HALF + 1.0, 0.0)]
    lines.append("VCLK p_clk 0 " + pwl(clock))

    t_sleep, t_wake = standby_gen.sleep_span_ns(SEQ)
    lines.append(f"VVDD vdd 0 {VDD}")
    lines.append("ILVDD vdd 0 " + steps([(0.0, 50e-6), (t_sleep, 5e-6), (T_START, i_first * 1e-6),
                                          (T_MID, i_second * 1e-6), (T_END, 50e-6)]))
    lines.append(f"VVDDQ vdddq 0 {VDDD}")
    lines.append("ILVDDQ vdddq 0 " + steps([(0.0, 3e-6), (T_START, 40e-9), (T_END, 3e-6)]))
    lines.append(".subckt fakecore vss")
    lines.append("VR rvdd vss " + steps([(0.0, VDD), (t_sleep, 0.02), (t_wake, VDD)]))
    lines.append(".ends fakecore")
    lines.append("XCORE 0 fakecore")
    lines.append(f"VRPU rpu 0 {VDD}")
    lines.append("ILRPU rpu 0 0.96u")
    lines.append("VRPP rpp 0 0")
    lines.append("ILRPP 0 rpp 4.8n")
    lines.append(f"VRPW rpw 0 {VDD}")
    lines.append("ILRPW rpw 0 4.8n")

    reads = [k for k, kind, _, _ in standby_gen.accesses(SEQ) if kind == "r"]
    for i in range(16):
        pts = [(0.0, 0.0)]
        for k in reads:
            pts.append((cycle_rise_ns(k) + 600.0, VDDD * ((q_words[k] >> i) & 1)))
        lines.append(f"VQ{i} uq{i} 0 " + steps(pts))
    return "\n".join(lines) + "\n" + standby_gen.control(SEQ) + ".end\n"




FIGURES = ["standby_ua", "vddd_ua", "standby_total_ua", "standby_drift_pct", "rvdd_v",
           "rport_unparked_ua", "rport_parked_ua", "standby_errors"]
GOOD = {6: 0xAAAA, 7: 0x5555}


def test_deck_is_current():
    with open(os.path.join(ROOT, "benches", "standby.sp")) as f:
        assert f.read() == standby_gen.deck()


def test_sequence_and_window():
    acc = standby_gen.accesses(SEQ)
    assert acc == [(0, "w", 0, 0xAAAA), (1, "w", 1, 0x5555), (6, "r", 0, 0xAAAA),
                   (7, "r", 1, 0x5555)]
    # SLEEP from the CLK fall that ends the second write to the CLK fall before the idle cycle
    assert standby_gen.sleep_span_ns(SEQ) == (cycle_rise_ns(1) + HALF, cycle_rise_ns(5) - HALF)
    # two whole periods, ending 10 ns before the wake edge
    assert (T_START, T_END) == (cycle_rise_ns(5) - HALF - 8010.0, cycle_rise_ns(5) - HALF - 10.0)


def test_bad_sequences_raise():
    with pytest.raises(ValueError):
        standby_gen.accesses([{"a": 3, "re": 1}])
    with pytest.raises(ValueError):
        standby_gen.accesses([{"a": 3, "we": 1, "sleep": 1}])
    with pytest.raises(ValueError):
        standby_gen.sleep_span_ns([{}, {"sleep": 1}, {}, {"sleep": 1}, {}])
    with pytest.raises(ValueError):
        standby_gen.sleep_span_ns([{}, {"sleep": 1}])
    with pytest.raises(ValueError):
        standby_gen.sleep_span_ns([{}, {}])
    # one parked cycle leaves no room for two periods after settling
    with pytest.raises(ValueError):
        standby_gen.window_ns([{}, {"sleep": 1}, {}])


def test_currents_and_read_back(tmp_path):
    out, fig = run(tmp_path, fake_deck(0.5, 1.1, GOOD))
    assert "Error" not in out, out
    # 0.5 and 1.1 uA over the two halves; the 5 uA of the settling time and 50 uA awake are out
    assert fig["standby_ua"] == pytest.approx(0.8, abs=0.005)
    assert fig["vddd_ua"] == pytest.approx(0.04, abs=0.0005)
    assert fig["standby_total_ua"] == pytest.approx(0.84, abs=0.005)
    assert fig["standby_drift_pct"] == pytest.approx(75.0, abs=0.5)
    assert fig["rvdd_v"] == pytest.approx(0.02, abs=1e-4)
    assert fig["rport_unparked_ua"] == pytest.approx(0.96 * RATIO, rel=0.002)
    assert fig["rport_parked_ua"] == pytest.approx(0.0048 * RATIO, rel=0.002)
    assert fig["standby_errors"] == 0


def test_falling_current_and_wrong_bits(tmp_path):
    # the halves swapped turn the drift's sign; one bit wrong in each read
    out, fig = run(tmp_path, fake_deck(1.1, 0.5, {6: 0xAAAA ^ 0x0001, 7: 0x5555 ^ 0x8000}))
    assert "Error" not in out, out
    assert fig["standby_ua"] == pytest.approx(0.8, abs=0.005)
    assert fig["standby_drift_pct"] == pytest.approx(-75.0, abs=0.5)
    assert fig["standby_errors"] == 2


def test_rows_swapped_fail_every_bit(tmp_path):
    out, fig = run(tmp_path, fake_deck(0.5, 0.5, {6: 0x5555, 7: 0xAAAA}))
    assert "Error" not in out, out
    assert fig["standby_errors"] == 32


def test_missing_clock_prints_no_figure(tmp_path):
    # the clock stops before the last read's CLK fall: that read cannot be sampled
    out, fig = run(tmp_path, fake_deck(0.5, 0.5, GOOD, clock_cycles=len(SEQ) - 1))
    assert "Error" in out
    for name in FIGURES:
        assert name not in fig
