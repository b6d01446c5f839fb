"""Tests of the device tables' own measurements, on signals with known answers."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
import tables  # noqa: E402
from measure import MeasureError  # noqa: E402


def ramp(time, points):
    """Piecewise-linear wave through (time, level) points."""
    moments, levels = zip(*points)
    return np.interp(time, moments, levels)


# An inverting stage: input rises at 10 ns and falls at 40 ns (50% points), output falls 3 ns and rises 5 ns later
TIME = np.linspace(0, 60e-9, 6001)
VDD = 0.6
VIN = ramp(TIME, [(0, 0), (9e-9, 0), (11e-9, VDD), (39e-9, VDD), (41e-9, 0), (60e-9, 0)])
VOUT = ramp(TIME, [(0, VDD), (12e-9, VDD), (14e-9, 0), (44e-9, 0), (46e-9, VDD), (60e-9, VDD)])


def write_wrdata(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Crossings and delays

def test_crossing_interpolates():
    assert measure.crossing(TIME, VIN, VDD / 2, "rise") == pytest.approx(10e-9, abs=1e-13)
    assert measure.crossing(TIME, VIN, VDD / 2, "fall") == pytest.approx(40e-9, abs=1e-13)
    assert measure.crossing(TIME, VIN, 0.25 * VDD, "rise") == pytest.approx(9.5e-9, abs=1e-13)


def test_stage_delay_each_edge():
    assert measure.stage_delay(TIME, VIN, VOUT, VDD, "rise") == pytest.approx(3e-9, abs=1e-13)
    assert measure.stage_delay(TIME, VIN, VOUT, VDD, "fall") == pytest.approx(5e-9, abs=1e-13)


def test_stage_delay_starts_after():
    # a second input pulse: the measure after 50 ns must not return the first edge
    vin = VIN + ramp(TIME, [(0, 0), (49e-9, 0), (51e-9, VDD), (60e-9, VDD)])
    vout = VOUT - ramp(TIME, [(0, 0), (54e-9, 0), (56e-9, VDD), (60e-9, VDD)])
    assert measure.stage_delay(TIME, vin, vout, VDD, "rise", 45e-9) == pytest.approx(5e-9, abs=1e-13)


def test_no_crossing_fails():
    with pytest.raises(MeasureError):
        measure.crossing(TIME, VIN, 0.7, "rise")
    with pytest.raises(MeasureError):
        measure.stage_delay(TIME, VIN, np.full_like(TIME, VDD), VDD, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(TIME, VIN, 0.3, "up")


def test_garbled_waveform_fails():
    with pytest.raises(MeasureError):
        measure.crossing(TIME[:-1], VIN, 0.3, "rise")
    with pytest.raises(MeasureError):
        measure.crossing(TIME[::-1], VIN, 0.3, "rise")
    broken = VIN.copy()
    broken[100] = math.nan
    with pytest.raises(MeasureError):
        measure.crossing(TIME, broken, 0.3, "rise")


def test_settled():
    assert measure.settled(TIME, VOUT, 30e-9, 0.0, VDD)
    assert not measure.settled(TIME, VOUT, 13e-9, 0.0, VDD)
    with pytest.raises(MeasureError):
        measure.settled(TIME, VOUT, 70e-9, 0.0, VDD)


# gm/ID

def test_gm_over_id_exponential():
    slope = 1 / (1.5 * 0.02585)
    vgs = np.arange(0.0, 0.6001, 0.005)
    current = 1e-12 * np.exp(slope * vgs)
    assert np.allclose(measure.gm_over_id(vgs, current), slope, rtol=1e-9)
    # PMOS: negative currents and a falling sweep give the same value
    assert np.allclose(measure.gm_over_id(vgs[::-1], -current[::-1]), slope, rtol=1e-9)


def test_gm_over_id_square_law():
    vgs = np.arange(0.5, 1.0001, 0.001)
    current = 1e-4 * (vgs - 0.4) ** 2
    ratio = measure.gm_over_id(vgs, current)
    middle = len(vgs) // 2
    assert ratio[middle] == pytest.approx(2 / (vgs[middle] - 0.4), rel=1e-3)


def test_gm_over_id_garbled_fails():
    vgs = np.linspace(0, 0.6, 7)
    with pytest.raises(MeasureError):
        measure.gm_over_id(vgs, np.zeros(7))
    with pytest.raises(MeasureError):
        measure.gm_over_id(vgs, np.ones(6))
    with pytest.raises(MeasureError):
        measure.gm_over_id(np.array([0, 0.1, 0.05, 0.2, 0.3, 0.4, 0.5]), np.ones(7))


def test_on_log_grid():
    x = np.array([1e-9, 1e-8, 1e-7])
    y = np.array([30.0, 20.0, 10.0])
    values = measure.on_log_grid([1e-10, 1e-9, math.sqrt(1e-9 * 1e-8), 1e-7, 1e-6], x, y)
    assert math.isnan(values[0]) and math.isnan(values[-1])
    assert values[1:4] == pytest.approx([30.0, 25.0, 10.0])
    # the same points in the other order
    assert measure.on_log_grid([1e-8], x[::-1], y[::-1]) == pytest.approx([20.0])


# Choices

def test_best_length_both_orders():
    assert measure.best_length([0.15, 0.35, 0.8], [15e-9, 32e-9, 40e-9]) == 0.8
    assert measure.best_length([0.15, 0.35, 0.8], [40e-9, 32e-9, 15e-9]) == 0.15
    assert measure.best_length([0.15, 0.35, 0.8], [10e-9, 40e-9, 40e-9]) == 0.35
    with pytest.raises(MeasureError):
        measure.best_length([0.15], [])
    with pytest.raises(MeasureError):
        measure.best_length([0.15, 0.35], [1e-9, math.nan])


def test_equal_edges_width_both_directions():
    widths = [0.5, 1.0, 2.0, 4.0]
    # tpLH/tpHL = 2/w, equal at w = 2
    falling_first = [(1e-9, 2 / w * 1e-9) for w in widths]
    assert tables.equal_edges_width(widths, falling_first) == pytest.approx(2.0)
    # tpLH/tpHL = w/1.5, equal at w = 1.5
    rising_first = [(1e-9, w / 1.5 * 1e-9) for w in widths]
    assert tables.equal_edges_width(widths, rising_first) == pytest.approx(1.5)
    with pytest.raises(MeasureError):
        tables.equal_edges_width(widths, [(1e-9, 2e-9)] * 4)
    with pytest.raises(MeasureError):
        tables.equal_edges_width(widths, [(1e-9, 0.0)] * 4)


# Capacitance

def test_capacitance():
    assert measure.capacitance(2 * math.pi * 1e6 * 1.5e-15, 1e6) == pytest.approx(1.5e-15)
    assert measure.capacitance(-2 * math.pi * 1e6 * 1.5e-15, 1e6) == pytest.approx(1.5e-15)
    with pytest.raises(MeasureError):
        measure.capacitance(1e-9, 0)


def test_mean_over():
    x = np.linspace(0, 0.65, 14)
    assert measure.mean_over(x, x, 0.6) == pytest.approx(0.3)
    assert measure.mean_over(x, np.full(14, 2.0), 0.65) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        measure.mean_over(x, x, 0.9)


# Result files

def test_read_wrdata(tmp_path):
    path = write_wrdata(tmp_path / "good.txt", ["v-sweep", "i(vf_n_150)"], [[0.0, 0.55], [1e-15, 1.5e-8]])
    data = measure.read_wrdata(path)
    assert data["i(vf_n_150)"][1] == pytest.approx(1.5e-8)


@pytest.mark.parametrize("text", ["", "v-sweep i(a)\n", "v-sweep i(a)\n0.0 1e-9\n0.1 abc\n", "v-sweep i(a)\n0.0 1e-9\n0.1\n",
                                  "v-sweep i(a)\n0.0 nan\n0.1 1e-9\n"])
def test_read_wrdata_garbled_fails(tmp_path, text):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        measure.read_wrdata(path)


def test_read_wrdata_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_fo4_results(tmp_path):
    half = 50e-9
    time = np.linspace(0, 2.2 * half, 11001)
    # chain 0: input rises at 0.1 half, falls at 1.1 half; output falls 2 ns and rises 3 ns later
    vin = ramp(time, [(0, 0), (6e-9, 0), (8e-9, VDD), (56e-9, VDD), (58e-9, 0), (110e-9, 0)])
    vout = ramp(time, [(0, VDD), (8e-9, VDD), (10e-9, 0), (59e-9, 0), (61e-9, VDD), (110e-9, VDD)])
    path = write_wrdata(tmp_path / "fo4.txt", ["time", "v(b0)", "v(c0)"], [time, vin, vout])
    (falling, rising), = tables.fo4_results(path, [(VDD, 1.0)], half)
    assert falling == pytest.approx(2e-9, abs=1e-12)
    assert rising == pytest.approx(3e-9, abs=1e-12)
    # an output that has not fallen by the input's fall must fail
    slow = ramp(time, [(0, VDD), (8e-9, VDD), (80e-9, 0), (110e-9, 0)])
    path = write_wrdata(tmp_path / "slow.txt", ["time", "v(b0)", "v(c0)"], [time, vin, slow])
    with pytest.raises(MeasureError):
        tables.fo4_results(path, [(VDD, 1.0)], half)


def test_kit_cells_get_junction_areas(tmp_path, monkeypatch):
    kit = tmp_path / "kit.spice"
    kit.write_text("\n".join([
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y",
        "X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u",
        "X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u",
        ".ends",
        ".subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X",
        "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u",
        ".ends",
        ".subckt sky130_fd_sc_hd__dfxtp_1 CLK D VGND VNB VPB VPWR Q",
        "X0 Q D VGND VNB sky130_fd_pr__special_nfet_01v8 w=360000u l=150000u",
        ".ends", ""]))
    monkeypatch.setattr(tables, "KIT_CELLS", kit)
    out = tmp_path / "cells.spice"
    tables.kit_cells(out)
    devices = [line for line in out.read_text().splitlines() if line.startswith("X")]
    assert len(devices) == 4
    assert "w=650000u l=150000u as=0.1885 ad=0.1885 ps=1.88 pd=1.88" in devices[0]
    assert "as=0.29 ad=0.29 ps=2.58 pd=2.58" in devices[1]
    assert "sky130_fd_pr__nfet_01v8 w=420000u" in devices[3] and "as=0.1218" in devices[3]
    # a cell that is not there must fail
    kit.write_text(kit.read_text().replace("sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"))
    with pytest.raises(MeasureError):
        tables.kit_cells(out)


def flop_waves(half, bits, delay, clock_ok=True):
    """A clock rising at (2k+1)*half, and a Q taking bit k `delay` after each rise."""
    time = np.linspace(0, 2 * half * (len(bits) + 1), 40001)
    clock_points, q_points, level = [(0, 0)], [(0, 0)], 0.0
    for index, bit in enumerate(bits):
        edge = (2 * index + 1) * half
        clock_points += [(edge, 0), (edge + 0.01 * half, VDD), (edge + half, VDD), (edge + 1.01 * half, 0)]
        q_points += [(edge + delay - 0.01 * half, level), (edge + delay + 0.01 * half, bit * VDD)]
        level = bit * VDD
    clock = ramp(time, clock_points) if clock_ok else ramp(time, [(0, 0), (half, 0), (3 * half, VDD), (time[-1], VDD)])
    return time, clock, ramp(time, q_points)


def test_flop_captures_good():
    half, bits = 2e-6, [0, 1, 0, 1, 1, 0]
    time, clock, q = flop_waves(half, bits, 0.5e-6)
    result = measure.flop_captures(time, clock, q, bits, half, VDD)
    assert result["captures"] == 5 and result["pulses"] == 5
    assert result["rise"] == pytest.approx(0.5e-6 - 0.005 * half, rel=1e-3)
    assert result["fall"] == pytest.approx(0.5e-6 - 0.005 * half, rel=1e-3)


def test_flop_captures_late_q():
    # Q follows each edge 1.5 periods late: every sample holds the wrong bit
    half, bits = 2e-6, [0, 1, 0, 1, 0, 1]
    time, clock, q = flop_waves(half, bits, 3 * half)
    result = measure.flop_captures(time, clock, q, bits, half, VDD)
    assert result["captures"] == 0 and result["pulses"] == 5
    assert math.isnan(result["rise"]) and math.isnan(result["fall"])


def test_flop_captures_stuck_clock():
    # a clock that rises once and never falls: Q low matches the zeros, yet nothing is captured
    half, bits = 2e-6, [0, 0, 1, 0, 0]
    time, clock, _ = flop_waves(half, bits, 0.5e-6, clock_ok=False)
    result = measure.flop_captures(time, clock, np.zeros_like(time), bits, half, VDD)
    assert result["captures"] == 0 and result["pulses"] == 0


def test_flop_captures_garbled_fails():
    with pytest.raises(MeasureError):
        measure.flop_captures(TIME, VIN, VOUT, [1], 1e-9, VDD)
    with pytest.raises(MeasureError):
        measure.flop_captures(TIME, VIN, VOUT, [0, 2], 1e-9, VDD)
