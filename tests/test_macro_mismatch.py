"""Tests of tools/macro_mismatch.py's reading of the macro's post output."""

import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))

import macro_mismatch  # noqa: E402


def test_figures_known_values_last_wins():
    text = "errors = 3\ncal_code = 5\nnoise line\naccess_ns = 812.5\nerrors = 0\n"
    fig = macro_mismatch.figures(text)
    assert fig["cal_code"] == 5
    assert fig["access_ns"] == pytest.approx(812.5)
    assert fig["errors"] == 0


def test_garbled_lines_are_not_figures():
    fig = macro_mismatch.figures("errors = many\ncal_flag=\n= 3\naccess_ns 12\n")
    assert fig == {}


def test_sample_without_post_output_has_no_figures(tmp_path):
    good = tmp_path / "spec" / "macro" / "tt_1"
    bad = tmp_path / "spec" / "macro" / "tt_2"
    good.mkdir(parents=True)
    bad.mkdir(parents=True)
    (good / "post.log").write_text("cal_code = 4\ncal_flag = 0\n")
    rows = macro_mismatch.sample_rows(str(tmp_path))
    assert rows == [("tt_1", {"cal_code": 4.0, "cal_flag": 0.0}), ("tt_2", {})]


def test_nominal_first_then_samples_in_number_order(tmp_path):
    for name in ("tt_sample_10", "tt_sample_2", "tt", "tt_sample_1"):
        d = tmp_path / "spec" / "window" / name
        d.mkdir(parents=True)
        (d / "post.log").write_text("window_codes = 3\n")
    rows = macro_mismatch.sample_rows(str(tmp_path), "window")
    assert [r[0] for r in rows] == ["tt", "tt_sample_1", "tt_sample_2", "tt_sample_10"]


def test_table_counts_a_sample_missing_a_required_figure():
    req, opt = ["window_codes", "ones_fail_codes"], ["window_lo"]
    rows = [("tt", {"window_codes": 4, "ones_fail_codes": 2, "window_lo": 3}),
            ("tt_sample_1", {"window_codes": 0, "ones_fail_codes": 5}),
            ("tt_sample_2", {"window_codes": 3})]
    lines, bad = macro_mismatch.table(rows, req, opt)
    assert bad == 1
    assert "tt (nominal, no mismatch)" in lines[2]
    # an optional figure left out is a dash, a required one is named missing
    assert lines[3].endswith("| 0 | 5 | - |")
    assert "no figure" in lines[4]
    lines, bad = macro_mismatch.table([], req, opt)
    assert bad == 1 and "no run folder" in lines[2]


def test_document_from_earlier_runs_carries_the_note(tmp_path):
    run = tmp_path / "runs" / "tt" / "spec" / "macro" / "tt"
    run.mkdir(parents=True)
    (run / "post.log").write_text("cal_code = 4\ncal_lo = 3\ncal_hi = 6\ncal_flag = 0\n"
                                  "cal_cycles = 15\nerrors = 2\naccess_ns = 900\n")
    doc = tmp_path / "doc.md"
    code = macro_mismatch.main(["--no-run", "--out", str(tmp_path / "runs"), "--doc", str(doc),
                                "--corners", "tt", "--commit", "abc1234",
                                "--note", "The decoder changed after these runs."])
    text = doc.read_text()
    assert code == 0
    assert "on commit abc1234" in text
    assert text.index("The decoder changed after these runs.") < text.index("## tt")
    assert "| 4 | 3 | 6 | 0 | 15 | 2 | 900 |" in text
