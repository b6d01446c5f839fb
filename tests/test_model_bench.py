"""Tests of the model bench's measurements and parsing (model/model_bench.py) and of the
real-number model's parameter file (model/sram_model.sv in Icarus)."""
import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
MODEL = os.path.join(HERE, "..", "model")
sys.path.insert(0, MODEL)
import model_bench as mb  # noqa: E402


# ---- figures and data files ------------------------------------------------------------------

def test_figures_reads_numbers():
    text = "junk line\nc_col = 1.5e-14\n  t_qa = 2.0e-06 \nother = -3\n"
    f = mb.figures(text, ["c_col", "t_qa"])
    assert f["c_col"] == 1.5e-14 and f["t_qa"] == 2e-6 and f["other"] == -3


@pytest.mark.parametrize("text", [
    "c_col = 1e-14\n",                       # t_qa missing
    "c_col = 1e-14\nt_qa = failed\n",        # a failed measure
    "c_col = 1e-14\nt_qa = 2e-06 s\n",       # garbled
    "",
])
def test_figures_rejects_missing_or_garbled(text):
    with pytest.raises(mb.BenchError):
        mb.figures(text, ["c_col", "t_qa"])


def test_read_columns():
    rows = mb.read_columns(" 0 1e-6 0 2\n 0.1 2e-6 0.1 3\n", 4)
    assert rows == [[0, 1e-6, 0, 2], [0.1, 2e-6, 0.1, 3]]


@pytest.mark.parametrize("text", ["0 1 0 2\n0.1 x 0.1 3\n", "0 1 0 2\n0.1 2 0.1\n", "0 1 0 2\n",
                                  ""])
def test_read_columns_rejects_bad_files(text):
    with pytest.raises(mb.BenchError):
        mb.read_columns(text, 4)


def test_ngspice_failed():
    ok = "Warning: Dynamic gmin stepping failed\nNote: Transient op finished successfully\nt = 1\n"
    assert not mb.ngspice_failed(ok)
    assert mb.ngspice_failed(ok + " meas tran t_qa when v(qa)=8e-01 rise=1 td=1.5u failed!\n")
    assert mb.ngspice_failed(ok + "Error: measure  t_qa  when(WHEN) : out of interval\n")
    assert mb.ngspice_failed(ok + "doAnalyses: TRAN:  Timestep too small\nsimulation(s) aborted\n")


# ---- currents, crossings, fits ---------------------------------------------------------------

def sweep(fn, v_max=0.6, n=601):
    v = [v_max * k / (n - 1) for k in range(n)]
    return v, [fn(x) for x in v]


def test_effective_current_constant():
    v, i = sweep(lambda x: 2e-6)
    assert mb.effective_current(v, i, 0.6, 0.3) == pytest.approx(2e-6, rel=1e-9)


def test_effective_current_linear_known_answer():
    # i = k v: t = C ln(v1/v2)/k, so the effective current is k (v1 - v2)/ln(v1/v2)
    k = 5e-6
    v, i = sweep(lambda x: k * x)
    want = k * 0.3 / math.log(2)
    assert mb.effective_current(v, i, 0.6, 0.3) == pytest.approx(want, rel=1e-4)
    assert mb.effective_current(v, i, 0.3, 0.6) == pytest.approx(want, rel=1e-4)
    # not the plain mean of the ends (0.75 k 0.6 would be 8% high)
    assert abs(mb.effective_current(v, i, 0.6, 0.3) - k * 0.45) > 0.03 * want


def test_effective_current_rejects_bad_spans():
    v, i = sweep(lambda x: 1e-6 * (x - 0.4))
    with pytest.raises(mb.BenchError):
        mb.effective_current(v, i, 0.6, 0.3)        # changes sign
    v, i = sweep(lambda x: 1e-6)
    with pytest.raises(mb.BenchError):
        mb.effective_current(v, i, 0.7, 0.3)        # outside the sweep


def test_first_rising_crossing():
    x = [0, 1, 2, 3]
    assert mb.first_rising_crossing(x, [0, 0.2, 0.6, 0.6], 0.3) == pytest.approx(1.25)
    assert mb.first_rising_crossing(x, [0.6, 0.6, 0.2, 0], 0.3) is None   # falling only
    assert mb.first_rising_crossing(x, [0, 0.1, 0.2, 0.25], 0.3) is None


def test_line_fit():
    pts = [(x, 0.1 + 0.8 * x) for x in (0, 0.1, 0.2, 0.3)]
    base, slope = mb.line_fit(pts)
    assert base == pytest.approx(0.1) and slope == pytest.approx(0.8)
    with pytest.raises(mb.BenchError):
        mb.line_fit(pts[:1])
    with pytest.raises(mb.BenchError):
        mb.line_fit([(0.1, 0.2), (0.1, 0.3)])


def test_access_error_worst_in_both_orders():
    sl = {"rise": 100.0, "fall": 200.0}
    assert mb.access_error_pct({"rise": 110.0, "fall": 200.0}, sl) == pytest.approx(10)
    assert mb.access_error_pct({"rise": 100.0, "fall": 220.0}, sl) == pytest.approx(10)
    assert mb.access_error_pct({"rise": 90.0, "fall": 230.0}, sl) == pytest.approx(15)
    assert mb.access_error_pct({"rise": 130.0, "fall": 210.0}, sl) == pytest.approx(30)
    with pytest.raises(mb.BenchError):
        mb.access_error_pct({"rise": 100.0}, sl)
    with pytest.raises(mb.BenchError):
        mb.access_error_pct({"rise": 1.0, "fall": 1.0}, {"rise": 0.0, "fall": 1.0})


# ---- the parameter file from the decks' results ----------------------------------------------

def synthetic(vdd=0.6):
    """Block-deck results with known answers: constant currents, a readbuf trip of
    0.2 + 0.5 VGND, and stage times."""
    names = ["i(va_one)", "i(va_zero)", "i(va_off0)", "i(va_off1)", "i(va_tbl)"] \
        + [f"i(va_vg{c})" for c in range(8)] + [f"v(xb{k}.o2)" for k in mb.VGND_LEVELS]
    v = [vdd * k / 600 for k in range(601)]
    rows = []
    for x in v:
        vals = {"i(va_one)": 1e-6, "i(va_zero)": 1e-10 * x / vdd, "i(va_off0)": 48e-12,
                "i(va_off1)": 96e-12, "i(va_tbl)": 4e-6}
        for c in range(8):
            vals[f"i(va_vg{c})"] = (1 + c) * 1e-6
        for k in mb.VGND_LEVELS:
            vals[f"v(xb{k}.o2)"] = vdd if x > 0.2 + 0.5 * vdd * k / 8 else 0.0
        row = []
        for n in names:
            row += [x, vals[n]]
        rows.append(row)
    caps = {"c_col": 30e-15, "c_off": 24e-15, "c_tbl": 200e-15, "c_one": 400e-15,
            "c_o1_all": 48e-15}
    stages = {"t_clk": 2.0e-6, "t_wlen": 2.05e-6, "t_rwl": 2.057e-6, "t_rwld": 2.06e-6,
              "t_tdet": 2.09e-6, "v_trip": 0.4, "t_sense": 2.095e-6}
    capture = {"t_sense": 1.6e-6, "t_cqa": 1.645e-6, "t_cqb": 1.655e-6, "t_qa": 1.665e-6,
               "t_qb": 1.68e-6}
    return rows, names, caps, stages, capture


def test_params_from_known_answers():
    rows, names, caps, stages, capture = synthetic()
    p = mb.params_from(0.6, 1.8, rows, names, caps, stages, capture)
    assert p["c_port"] == pytest.approx(0.5e-15)
    assert p["c_rbl_fixed"] == pytest.approx(22e-15)
    assert p["i_cell"] == pytest.approx(1e-6)
    assert p["i_cell_zero"] == pytest.approx(1e-10)
    assert p["i_leak_high"] == pytest.approx(1.5e-12)
    assert p["i_timing"] == pytest.approx(4e-6)
    assert p["c_o1"] == pytest.approx(3e-15)
    assert p["i_vgnd_0"] == pytest.approx(1e-6) and p["i_vgnd_7"] == pytest.approx(8e-6)
    assert p["trip_base"] == pytest.approx(0.2, abs=2e-3)
    assert p["trip_slope"] == pytest.approx(0.5, abs=2e-2)
    assert p["t_clk_wlen"] == pytest.approx(50e-9)
    assert p["t_wordline"] == pytest.approx(10e-9)
    assert p["t_row_lead"] == pytest.approx(3e-9)
    assert p["t_detect"] == pytest.approx(5e-9)
    assert p["t_capture_rise"] == pytest.approx(45e-9)
    assert p["t_capture_fall"] == pytest.approx(55e-9)
    assert p["t_lvlup_rise"] == pytest.approx(20e-9)
    assert p["t_lvlup_fall"] == pytest.approx(25e-9)


def test_params_from_fails_on_negative_charge():
    rows, names, caps, stages, capture = synthetic()
    with pytest.raises(mb.BenchError):
        mb.params_from(0.6, 1.8, rows, names, dict(caps, c_o1_all=-1e-15), stages, capture)


def test_params_from_fails_without_a_trip():
    rows, names, caps, stages, capture = synthetic()
    flat = [[x if k % 2 == 0 or k < 2 * names.index("v(xb0.o2)") else 0.0
             for k, x in enumerate(r)] for r in rows]
    with pytest.raises(mb.BenchError):
        mb.params_from(0.6, 1.8, flat, names, caps, stages, capture)


def test_slice_deck_is_one_copy_with_opposite_registers():
    deck = mb.slice_deck("h.spice", "n.spice")
    assert "XN0 " in deck and "XN1 " not in deck and "xn1." not in deck
    assert "v(xn0.cqab)={vdd}" in deck and "v(xn0.cqbb)=0" in deck
    assert "when v(qa0)=$&halfd rise=1" in deck and "when v(qb0)=$&halfd fall=1" in deck


# ---- the model in Icarus ---------------------------------------------------------------------

GOOD = {
    "vdd": 0.6, "vddd": 1.8, "columns": 16, "bitline_cells": 16, "off_ports": 48,
    "timing_cells": 16, "c_port": 1e-15, "c_rbl_fixed": 6e-15, "i_cell": 1e-6,
    "i_cell_zero": 1e-10, "i_leak_mid": 1e-12, "i_leak_high": 1e-12, "c_timing": 2e-13,
    "i_timing": 4e-6, "v_timing_trip": 0.4, "t_detect": 5e-9, "c_vgnd": 4e-13, "c_o1": 3e-15,
    **{f"i_vgnd_{c}": (1 + c) * 0.5e-6 for c in range(8)},
    "trip_base": 0.15, "trip_slope": 0.8, "t_clk_wlen": 50e-9, "t_wordline": 10e-9,
    "t_row_lead": 5e-9,
    "t_capture_rise": 40e-9, "t_capture_fall": 45e-9, "t_lvlup_rise": 20e-9,
    "t_lvlup_fall": 25e-9}


@pytest.fixture(scope="module")
def model_exe(tmp_path_factory):
    exe = tmp_path_factory.mktemp("model") / "tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(exe),
                    os.path.join(MODEL, "tb_model_bench.sv"),
                    os.path.join(MODEL, "sram_model.sv")], check=True)
    return exe


def run_model(exe, tmp_path, text, mode="access"):
    path = tmp_path / "params.txt"
    path.write_text(text)
    return subprocess.run(["vvp", "-n", str(exe), f"+params={path}", f"+mode={mode}"],
                          capture_output=True, text=True, cwd=tmp_path)


def text_of(p):
    return "# generated for a test\n" + "".join(f"{k} {v}\n" for k, v in p.items())


def test_model_access_known_answer(model_exe, tmp_path):
    res = run_model(model_exe, tmp_path, text_of(GOOD) + "# a comment line\n")
    assert res.returncode == 0, res.stdout + res.stderr
    f = mb.figures(res.stdout, ["access_rise_ns", "access_fall_ns", "swing_pct"])
    # t_eval = 2e-13 (0.6 - 0.4) / 4e-6 + 5 ns = 15 ns
    assert f["access_rise_ns"] == pytest.approx(50 + 10 + 15 + 40 + 20)
    assert f["access_fall_ns"] == pytest.approx(50 + 10 + 15 + 45 + 25)
    # swing: (i_cell - i_cell_zero) (15 + 5) ns / (6 + 64) fF, the leakage equal on both sides
    assert f["swing_pct"] == pytest.approx(100 * (1e-6 - 1e-10) * 20e-9 / 70e-15 / 0.6,
                                           rel=1e-4)


def test_model_longer_bitline_keeps_swing_and_slows(model_exe, tmp_path):
    res = run_model(model_exe, tmp_path, text_of(dict(GOOD, bitline_cells=128)))
    f = mb.figures(res.stdout, ["access_rise_ns", "swing_pct"])
    ratio = (6 + 176) / 70
    assert f["access_rise_ns"] == pytest.approx(50 + 10 + 10 * ratio + 5 + 40 + 20)


def test_model_window(model_exe, tmp_path):
    res = run_model(model_exe, tmp_path, text_of(GOOD), mode="window")
    assert res.returncode == 0, res.stdout + res.stderr
    errors = mb.window.parse("\n".join(x for x in res.stdout.splitlines()
                                       if x.startswith("errors_")))
    # with these figures, code 0 leaves VGND too high for zeros and code 7 too low for ones
    assert errors[0][1] > 0 and errors[0][0] == 0
    assert errors[3] == (0, 0)


def test_model_vgnd_falls_from_the_rows_wordline(model_exe, tmp_path):
    # the trim replica's wordline rises as a row's, so VGND falls for t_cell = t_eval +
    # t_row_lead: 100 ns of lead takes code 0's VGND down to 0.472 V, and its zeros read right
    res = run_model(model_exe, tmp_path, text_of(dict(GOOD, t_row_lead=100e-9)), mode="window")
    assert res.returncode == 0, res.stdout + res.stderr
    errors = mb.window.parse("\n".join(x for x in res.stdout.splitlines()
                                       if x.startswith("errors_")))
    assert errors[0] == (0, 0)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("t_lvlup_fall 2.5e-08\n", ""),          # a name missing
    lambda t: t + "i_cell_typo 1e-6\n",                         # an unknown name
    lambda t: t.replace("vdd 0.6\n", "vdd 0.6V\n"),             # not a number
    lambda t: t.replace("vdd 0.6\n", "vdd 1e\n"),               # not a number
    lambda t: t.replace("vdd 0.6\n", "vdd\n"),                  # no value
    lambda t: t.replace("vdd 0.6\n", "vdd 0.6 0.7\n"),          # two values
    lambda t: t + "vdd 0.6\n",                                  # repeated
])
def test_model_stops_on_a_bad_parameter_file(model_exe, tmp_path, edit):
    good = text_of(GOOD)
    assert "t_lvlup_fall 2.5e-08\n" in good and "vdd 0.6\n" in good
    res = run_model(model_exe, tmp_path, edit(good))
    assert res.returncode != 0
    assert "FATAL" in res.stdout + res.stderr and "sram_model" in res.stdout + res.stderr


def test_model_stops_without_its_file(model_exe, tmp_path):
    res = subprocess.run(["vvp", "-n", str(model_exe), f"+params={tmp_path}/none.txt",
                          "+mode=access"], capture_output=True, text=True)
    assert res.returncode != 0 and "can't open" in res.stdout + res.stderr
    res = subprocess.run(["vvp", "-n", str(model_exe), "+mode=access"], capture_output=True,
                         text=True)
    assert res.returncode != 0 and "no parameter file" in res.stdout + res.stderr


def test_committed_tt_file_runs_the_model(model_exe, tmp_path):
    path = os.path.join(MODEL, "params_tt.txt")
    with open(path) as f:
        first = f.readline()
    assert first.startswith("# generated by python3 model/model_bench.py")
    assert "--corner tt" in first
    res = subprocess.run(["vvp", "-n", str(model_exe), f"+params={path}", "+mode=access"],
                         capture_output=True, text=True, cwd=tmp_path)
    assert res.returncode == 0, res.stdout + res.stderr
    f = mb.figures(res.stdout, ["access_rise_ns", "access_fall_ns"])
    assert 50 < f["access_rise_ns"] < 500 and 50 < f["access_fall_ns"] < 500
