"""Tests of the read port's and the first stage's Monte Carlo measurements, on inputs with known answers."""

import math
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import readport  # noqa: E402
from measure import MeasureError  # noqa: E402

VDD = 0.55


def standard(count):
    """A fixed set of `count` values with mean 0 and sample sigma 1."""
    values = np.sin(np.arange(1, count + 1) * 1.7)
    values = values - values.mean()
    return values / values.std(ddof=1)


def write_wrdata(path, names, columns):
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Spread

def test_spread_known_mean_and_sigma():
    currents = 250e-9 + 20e-9 * standard(150)
    figures = readport.spread(currents)
    assert figures["mean"] == pytest.approx(250e-9, rel=1e-9)
    assert figures["sigma"] == pytest.approx(20e-9, rel=1e-9)
    assert figures["ratio"] == pytest.approx(0.08, rel=1e-9)
    assert figures["low"] == pytest.approx(170e-9, rel=1e-9)
    assert readport.spread(currents, sigmas=3)["low"] == pytest.approx(190e-9, rel=1e-9)


def test_spread_garbled_fails():
    with pytest.raises(MeasureError):
        readport.spread([1e-7])
    with pytest.raises(MeasureError):
        readport.spread([1e-7, math.nan, 2e-7])
    with pytest.raises(MeasureError):
        readport.spread([-1e-7, -2e-7])


def test_distinct():
    readport.distinct([1e-7, 2e-7, 1.5e-7])
    with pytest.raises(MeasureError):
        readport.distinct([1e-7, 2e-7, 1e-7])


# Worst picks, each in both orders

def test_lowest_both_orders():
    assert readport.lowest([3e-7, 1e-7, 2e-7]) == (1, pytest.approx(1e-7))
    assert readport.lowest([1e-7, 3e-7, 2e-7]) == (0, pytest.approx(1e-7))
    assert readport.lowest([2e-7, 3e-7, 1e-7]) == (2, pytest.approx(1e-7))
    with pytest.raises(MeasureError):
        readport.lowest([])


def test_worst_corner_both_orders():
    assert readport.worst_corner([("tt", 50e-9), ("ss_cold", 150e-9), ("fs_cold", 120e-9)]) == ("ss_cold", 150e-9)
    assert readport.worst_corner([("fs_cold", 120e-9), ("ss_cold", 150e-9), ("tt", 50e-9)]) == ("ss_cold", 150e-9)
    assert readport.worst_corner([("ss_cold", 150e-9), ("fs_cold", 120e-9), ("tt", 50e-9)]) == ("ss_cold", 150e-9)
    with pytest.raises(MeasureError):
        readport.worst_corner([("tt", math.nan)])


def test_held_finds_flipped_samples():
    q = np.array([0.55, 0.549, 0.02, 0.55])
    qb = np.array([0.0, 0.001, 0.53, 0.06])
    assert readport.held(q, qb, VDD) == [2, 3]
    assert readport.held(q[:2], qb[:2], VDD) == []
    with pytest.raises(MeasureError):
        readport.held(q, qb[:3], VDD)


# Bitline

def test_swing_time():
    # 100 fF, 40% of 0.55 V at 100 nA: 220 ns
    assert readport.swing_time(100e-15, VDD, 100e-9) == pytest.approx(220e-9)
    assert readport.swing_time(100e-15, VDD, 200e-9) == pytest.approx(110e-9)
    with pytest.raises(MeasureError):
        readport.swing_time(100e-15, VDD, -1e-9)
    with pytest.raises(MeasureError):
        readport.swing_time(100e-15, VDD, 0.0)


def test_bitline_load():
    assert readport.bitline_load(1e-15) == pytest.approx(64 * 1.6e-15)
    with pytest.raises(MeasureError):
        readport.bitline_load(0.0)


# Subcircuits

def test_resize_keeps_each_diffusion():
    line = "XMR1 RBL RWL a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.28 ps=4.58 pd=2.28"
    values = readport._values(readport.resize(line, 1.2, 0.35))
    assert values == pytest.approx({"w": 1.2, "l": 0.35, "as": 0.348, "ps": 2.98, "ad": 0.168, "pd": 1.48})
    with pytest.raises(MeasureError):
        readport.resize("XMR1 RBL RWL a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.28", 1, 0.5)


CELL = """* a cell
.subckt bitcell WWLB RWL WBL WBLB RBL RVDD VDD VSS
XMNQ q qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 as=0.145 ad=0.145 ps=1.58 pd=1.58
XMR1 RBL RWL a VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.58 ad=0.28 ps=4.58 pd=2.28
XMR3 a RWL b VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.28 ad=0.28 ps=2.28 pd=2.28
XMR2 b q VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 as=0.28 ad=0.58 ps=2.28 pd=4.58
.ends bitcell
"""


def test_port_cell(tmp_path):
    path = tmp_path / "bitcell.spice"
    path.write_text(CELL)
    text = readport.port_cell(3.0, 0.5, path)
    assert text.startswith(".subckt readcell ") and text.endswith(".ends readcell")
    stack = [readport._values(line) for line in text.splitlines() if line.startswith("XMR")]
    assert [entry["w"] for entry in stack] == [3.0, 3.0, 3.0]
    assert stack[1]["as"] == pytest.approx(0.42) and stack[0]["as"] == pytest.approx(0.87)
    assert "w=0.5 l=0.5" in text
    path.write_text(CELL.replace("XMR2", "XMRX"))
    with pytest.raises(MeasureError):
        readport.port_cell(3.0, 0.5, path)


BUFFER = """.subckt readbuf RBL VGND PRE_N SENSE Q QB RVDD VDD VSS
XMN1 o1 RBL VGND VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMP1 o1 RBL VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMR o1 PRE_N VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 as=0.2436 ad=0.2436 ps=2.26 pd=2.26
Co1 o1 VSS {cwire*1f}
XMP2 o2 o1 RVDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMN2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8 as=0.1218 ad=0.1218 ps=1.42 pd=1.42
XMA4 mb o2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 as=0.1218 ad=0.063 ps=1.42 pd=0.3
.ends readbuf
"""


def test_stage_cell(tmp_path):
    path = tmp_path / "readbuf.spice"
    path.write_text(BUFFER)
    text = readport.stage_cell(2.0, 0.5, path)
    first = readport._values(next(line for line in text.splitlines() if line.startswith("XMN1")))
    assert first == pytest.approx({"w": 2.0, "l": 0.5, "as": 0.58, "ad": 0.58, "ps": 4.58, "pd": 4.58})
    assert "XMA4" not in text and "XMN2 o2 o1 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.8" in text
    # a stage device tied to a node of the register must fail
    path.write_text(BUFFER.replace("XMP2 o2 o1 RVDD", "XMP2 o2 ck RVDD"))
    with pytest.raises(MeasureError):
        readport.stage_cell(2.0, 0.5, path)


# Result files

def port_files(folder, currents, q, qb, rwl_total, rbl_totals):
    count = len(currents)
    names = ["vdd"] + [f"i(vrbl{index})" for index in range(count)] + [f"v(xc{index}.q)" for index in range(count)] + \
        [f"v(xc{index}.qb)" for index in range(count)]
    write_wrdata(folder / "port_op.txt", names, [[VDD]] + [[value] for value in [*currents, *q, *qb]])
    omega = 2 * math.pi * readport.FREQUENCY
    write_wrdata(folder / "port_rwl.txt", ["frequency", "imag(i(vrwl))"], [[readport.FREQUENCY], [-omega * rwl_total]])
    for index, total in enumerate(rbl_totals):
        write_wrdata(folder / f"port_rbl_{index}.txt", ["frequency", "imag(i(vrblc))"], [[readport.FREQUENCY], [-omega * total]])


def test_port_results(tmp_path):
    currents = 250e-9 + 20e-9 * standard(10)
    # port load falling linearly from 1.2 fF at VDD to 0.8 fF at 0.6 VDD: 1.0 fF on average
    loads = [10 * (1.2e-15 - 0.4e-15 * index / 4) for index in range(5)]
    port_files(tmp_path, currents, [VDD] * 10, [0.0] * 10, 10 * 8e-15, loads)
    result = readport.port_results(tmp_path, VDD, 10)
    assert np.allclose(result["currents"], currents)
    assert result["rwl"] == pytest.approx(8e-15, rel=1e-6)
    assert result["rbl_vdd"] == pytest.approx(1.2e-15, rel=1e-6)
    assert result["rbl"] == pytest.approx(1.0e-15, rel=1e-6)


def test_port_results_flipped_latch_fails(tmp_path):
    port_files(tmp_path, 250e-9 + 20e-9 * standard(4), [VDD, VDD, 0.01, VDD], [0, 0, VDD, 0], 4e-15, [4e-15] * 5)
    with pytest.raises(MeasureError, match="do not hold"):
        readport.port_results(tmp_path, VDD, 4)


def test_port_results_wrong_sign_fails(tmp_path):
    port_files(tmp_path, -(250e-9 + 20e-9 * standard(4)), [VDD] * 4, [0] * 4, 4e-15, [4e-15] * 5)
    with pytest.raises(MeasureError):
        readport.port_results(tmp_path, VDD, 4)


def test_port_results_shared_draw_fails(tmp_path):
    port_files(tmp_path, [2e-7, 2.1e-7, 2e-7, 1.9e-7], [VDD] * 4, [0] * 4, 4e-15, [4e-15] * 5)
    with pytest.raises(MeasureError, match="share"):
        readport.port_results(tmp_path, VDD, 4)


def test_port_results_missing_or_garbled_fails(tmp_path):
    with pytest.raises(MeasureError):
        readport.port_results(tmp_path, VDD, 4)
    port_files(tmp_path, 250e-9 + 20e-9 * standard(4), [VDD] * 4, [0] * 4, 4e-15, [4e-15] * 5)
    # a run that holds fewer samples than asked for
    with pytest.raises(MeasureError):
        readport.port_results(tmp_path, VDD, 5)
    text = (tmp_path / "port_op.txt").read_text().splitlines()
    (tmp_path / "port_op.txt").write_text(text[0] + "\n" + text[1].replace("e-07", "e-0x", 1) + "\n")
    with pytest.raises(MeasureError):
        readport.port_results(tmp_path, VDD, 4)
    port_files(tmp_path, 250e-9 + 20e-9 * standard(4), [VDD] * 4, [0] * 4, 4e-15, [4e-15] * 5)
    (tmp_path / "port_rbl_3.txt").unlink()
    with pytest.raises(MeasureError):
        readport.port_results(tmp_path, VDD, 4)


def sweep_file(path, trips, falling=False):
    """o2 of each copy stepping through VDD/2 (over 10 mV) where RBL passes its trip."""
    sweep = np.round(np.arange(0, VDD + 1e-9, 0.001), 6)
    waves = [VDD * np.clip((sweep - trip) / 0.01 + 0.5, 0, 1) for trip in trips]
    if falling:
        waves = [VDD - wave for wave in waves]
    return write_wrdata(path, ["v-sweep"] + [f"v(o2_{index})" for index in range(len(trips))], [sweep] + waves)


def test_trip_offsets(tmp_path):
    path = sweep_file(tmp_path / "stage.txt", [0.3, 0.25, 0.3125])
    assert readport.trip_offsets(path, 0.1, VDD, 3) == pytest.approx([0.2, 0.15, 0.2125], abs=1e-9)
    assert readport.trip_offsets(path, 0.0, VDD, 3) == pytest.approx([0.3, 0.25, 0.3125], abs=1e-9)


def test_trip_offsets_partial_low_level(tmp_path):
    # o2 resting at 64 mV, not at ground, still crosses once
    path = sweep_file(tmp_path / "stage.txt", [0.3, 0.25])
    data = readport.measure.read_wrdata(path)
    lifted = np.maximum(data["v(o2_0)"], 0.064)
    path = write_wrdata(tmp_path / "lifted.txt", ["v-sweep", "v(o2_0)", "v(o2_1)"], [data["v-sweep"], lifted, data["v(o2_1)"]])
    assert readport.trip_offsets(path, 0.0, VDD, 2) == pytest.approx([0.3, 0.25], abs=1e-9)


def test_trip_offsets_wrong_edge_or_missing_fails(tmp_path):
    with pytest.raises(MeasureError):
        readport.trip_offsets(sweep_file(tmp_path / "falling.txt", [0.3, 0.25], falling=True), 0.0, VDD, 2)
    with pytest.raises(MeasureError):
        readport.trip_offsets(sweep_file(tmp_path / "short.txt", [0.3]), 0.0, VDD, 2)
    with pytest.raises(MeasureError):
        readport.trip_offsets(sweep_file(tmp_path / "short.txt", [0.3, 0.25]), 0.0, 0.6, 2)
    with pytest.raises(MeasureError):
        readport.trip_offsets(tmp_path / "absent.txt", 0.0, VDD, 2)
    # a copy that rises, falls back and rises again
    path = sweep_file(tmp_path / "twice.txt", [0.2, 0.25])
    data = readport.measure.read_wrdata(path)
    bounce = data["v(o2_0)"] - VDD * ((data["v-sweep"] > 0.3) & (data["v-sweep"] < 0.35))
    path = write_wrdata(tmp_path / "bounce.txt", ["v-sweep", "v(o2_0)", "v(o2_1)"], [data["v-sweep"], bounce, data["v(o2_1)"]])
    with pytest.raises(MeasureError):
        readport.trip_offsets(path, 0.0, VDD, 2)


def test_ac_capacitance(tmp_path):
    path = write_wrdata(tmp_path / "cin.txt", ["frequency", "imag(i(vrbl))"], [[1e6], [-2 * math.pi * 1e6 * 150e-15]])
    assert readport.ac_capacitance(path, "imag(i(vrbl))", 150) == pytest.approx(1e-15)
    with pytest.raises(MeasureError):
        readport.ac_capacitance(path, "imag(i(vrwl))", 150)


# Runs

def test_check_log():
    readport.check_log("Doing analysis at TEMP = 0.000000\nNote: Simulation executed from .control section\n", 0, "deck")
    with pytest.raises(MeasureError):
        readport.check_log("Error: unknown subckt: xc0 wwlb rwl\n", 0, "deck")
    with pytest.raises(MeasureError):
        readport.check_log("Note: Transient op started\nNote: Transient op finished successfully\n", 0, "deck")
    with pytest.raises(MeasureError):
        readport.check_log("", 1, "deck")


def test_compare_repeats():
    first = 1.5e-6 + 0.1e-6 * standard(12)
    result = readport.compare_repeats(first, first.copy(), first * 1.05, np.full(12, 1.46e-6))
    assert result["other_change"] == pytest.approx(0.05) and result["nominal"] == pytest.approx(1.46e-6)
    with pytest.raises(MeasureError, match="same seed"):
        readport.compare_repeats(first, first * (1 + 1e-9), first * 1.05, np.full(12, 1.46e-6))
    with pytest.raises(MeasureError, match="another seed"):
        readport.compare_repeats(first, first, first, np.full(12, 1.46e-6))
    with pytest.raises(MeasureError, match="nominal"):
        readport.compare_repeats(first, first, first * 1.05, first)
