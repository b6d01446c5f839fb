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
