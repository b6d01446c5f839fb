"""Tests of tools/datasheet_plots.py: its development decks and its reading of the runs."""
import os
import sys

import pytest

HERE = os.path.dirname(__file__)
ROOT = os.path.join(HERE, "..")
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet_plots as plots  # noqa: E402

LOG = """Circuit: swing
qa1                 =  1.800000e+00
swing_pct = 5.0870236364e+01
v_high = 5.4760760000e-01
sense_ns = 1.4888200000e+02
"""


def deck(name):
    with open(os.path.join(ROOT, "benches", name)) as f:
        return f.read()


# ---- decks ----

def test_butterfly_deck_writes_the_curves():
    text = plots.butterfly_deck(deck("snm.sp"))
    assert text.startswith("butterfly:")
    assert "wrdata butterfly.dat dc1.qa qb\nprint snm0_mv snm1_mv snm_mv" in text


def test_trim_deck_takes_the_code():
    text = plots.trim_deck(deck("swing.sp"))
    assert text.count(" p_t0 p_t1 p_t2 nb") == 2
    assert "VS_T2 s_t2 0 {vddd*floor(code/4)}" in text
    assert "vg0 vg1" in text


def test_decks_fail_when_the_benches_change():
    with pytest.raises(plots.PlotError):
        plots.trim_deck(deck("swing.sp").replace("p_lo p_lo p_hi nb0", "p_lo p_hi p_hi nb0"))
    with pytest.raises(plots.PlotError):
        plots.butterfly_deck(deck("snm.sp").replace("print snm0_mv", "print snm0"))


# ---- figures from logs ----

def test_figures_known_values():
    found = plots.figures(LOG, ["sense_ns", "v_high", "qa1"])
    assert found == {"sense_ns": 148.882, "v_high": 0.5476076, "qa1": 1.8}


@pytest.mark.parametrize("text", [LOG.replace("sense_ns", "sense"), LOG.replace("1.4888200000e+02", "x"),
                                  LOG.replace("1.4888200000e+02", "nan"), ""])
def test_figures_missing_or_garbled_fail(text):
    with pytest.raises(plots.PlotError):
        plots.figures(text, ["sense_ns", "v_high"])


def make_runs(folder, names, text=LOG):
    for name in names:
        os.makedirs(folder / "spec" / "swing" / name)
        (folder / "spec" / "swing" / name / "run.log").write_text(text)


def test_runs_by_corner_and_value(tmp_path):
    make_runs(tmp_path, ["ss_cold_vdd_0.55", "tt_vdd_0.6"])
    (tmp_path / "spec" / "swing" / "tt_vdd_0.6" / "run.log").write_text(LOG.replace("1.48882", "0.83145"))
    found = plots.runs(str(tmp_path), "swing", "vdd", ["sense_ns"])
    assert found == {("ss_cold", 0.55): {"sense_ns": 148.882}, ("tt", 0.6): {"sense_ns": 83.145}}
    plots.complete(found, ["ss_cold"], [0.55], "swing")
    with pytest.raises(plots.PlotError, match="tt 0.55"):
        plots.complete(found, ["tt"], [0.55, 0.6], "swing")


@pytest.mark.parametrize("names", [["tt_0.6"], ["tt_vdd_"], []])
def test_runs_with_odd_or_no_folders_fail(tmp_path, names):
    make_runs(tmp_path, names)
    with pytest.raises(plots.PlotError):
        plots.runs(str(tmp_path), "swing", "vdd", ["sense_ns"])


def test_runs_without_a_log_fail(tmp_path):
    os.makedirs(tmp_path / "spec" / "swing" / "tt_vdd_0.6")
    with pytest.raises(plots.PlotError, match="run.log"):
        plots.runs(str(tmp_path), "swing", "vdd", ["sense_ns"])


# ---- butterfly ----

def curves(reverse=False):
    # d = qA - qB: +0.2 at c = 0.1 (the stored 0's lobe), -0.15 at c = -0.2, smaller elsewhere
    rows = [(-0.3, 0.50, 0.55), (-0.2, 0.45, 0.60), (-0.1, 0.40, 0.45), (0.0, 0.30, 0.30),
            (0.1, 0.25, 0.05), (0.2, 0.10, 0.02)]
    rows = rows[::-1] if reverse else rows
    return "".join(f" {c:.6e}  {qa:.6e}  {c:.6e}  {qb:.6e}\n" for c, qa, qb in rows)


@pytest.mark.parametrize("reverse", [False, True])
def test_squares_of_both_lobes(reverse):
    lobes = plots.squares(plots.butterfly(curves(reverse)))
    assert [round(side, 9) for side, _, _, _ in lobes] == [0.2, 0.15]
    assert lobes[0][1:] == (0.05, 0.25, 0.1)
    assert lobes[1][1:] == (0.60, 0.45, -0.2)


def test_lost_lobe_fails():
    # curve B below curve A everywhere: a monostable cell
    rows = [(c, qa, min(qa - 0.01, qb)) for c, qa, qb in plots.butterfly(curves())]
    with pytest.raises(plots.PlotError, match="lobe"):
        plots.squares(rows)


@pytest.mark.parametrize("text", [curves().replace("2.500000e-01", "x"), " 1 2 3\n" + curves(),
                                  curves().replace(" 1.000000e-01  2.500000e-01  1.000000e-01",
                                                   " 1.000000e-01  2.500000e-01  1.100000e-01"), ""])
def test_garbled_butterfly_fails(text):
    with pytest.raises(plots.PlotError):
        plots.butterfly(text)
