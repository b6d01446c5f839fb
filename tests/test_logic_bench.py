"""The logic bench (make logic-bench) around variants of the behavioural core of tests/rtl."""
import pathlib
import re
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
CORE = (ROOT / "tests/rtl/core_model.sv").read_text()
READ = "if (re) q <= read_at(mem[a], trim);"
WINDOWS = "lo[i]  = 0;\n      hi[i]  = 7;"


def variant(tmp_path, name, *edits):
    text = CORE.replace("module core_model", f"module {name}")
    for old, new in edits:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / f"{name}.sv"
    path.write_text(text)
    return path


def run_bench(tmp_path, source, module):
    run = tmp_path / "run"
    result = subprocess.run(
        ["make", "-s", "--no-print-directory", "logic-bench", f"LOGIC_MODEL={source}",
         f"LOGIC_MODEL_MODULE={module}", "LOGIC_MODEL_ARGS=", f"LOGIC_DIR={run}"],
        cwd=ROOT, capture_output=True, text=True, timeout=600)
    figures = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.M))
    return result, figures


def test_behavioural_core_passes(tmp_path):
    result, figures = run_bench(tmp_path, ROOT / "tests/rtl/core_model.sv", "core_model")
    assert result.returncode == 0, result.stderr
    assert figures == {"failures": "0", "reset_unknown": "0"}
    assert "give U 7, L 1; found hi 7, lo 1, code 4, flag 0" in result.stdout


def test_search_checked_against_reads_of_each_code(tmp_path):
    # zeros read right from code 3, ones up to 5 but bit 6's only up to 4: U 4, L 3, code 3
    source = variant(tmp_path, "narrow_core",
                     (WINDOWS, "lo[i]  = 3;\n      hi[i]  = (i == 6) ? 4 : 5;"))
    result, figures = run_bench(tmp_path, source, "narrow_core")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == "0"
    assert result.stdout.count("give U 4, L 3; found hi 4, lo 3, code 3, flag 0") == 4


def test_wrong_bit_counted_at_every_read(tmp_path):
    # word 3 is read back seven times in the bench; one wrong bit fails each of them
    source = variant(tmp_path, "wrong_bit_core",
                     (READ, "if (re) q <= read_at(mem[a], trim) ^ ((a == 4'd3) ? 16'h0100 : 16'h0);"))
    result, figures = run_bench(tmp_path, source, "wrong_bit_core")
    assert result.returncode == 0, result.stderr
    assert figures["failures"] == "7"


def test_late_read_fails(tmp_path):
    # Q moving in the low phase, past the controller's sample, is a failure
    source = variant(tmp_path, "late_core", (READ, "if (re) q <= #2500 read_at(mem[a], trim);"))
    result, figures = run_bench(tmp_path, source, "late_core")
    assert result.returncode == 0, result.stderr
    assert int(figures["failures"]) > 0


@pytest.mark.parametrize("edit", [
    ("initial begin", "initial begin\n    $fatal(1, \"no parameter file\");"),
    ("always @(posedge clk)", "initial #100000 $finish;\n  always @(posedge clk)"),
])
def test_model_that_stops_gives_no_figure(tmp_path, edit):
    source = variant(tmp_path, "stopping_core", edit)
    result, figures = run_bench(tmp_path, source, "stopping_core")
    assert result.returncode != 0
    assert "failures" not in figures


def test_missing_model_fails(tmp_path):
    result, figures = run_bench(tmp_path, tmp_path / "absent.sv", "absent")
    assert result.returncode != 0
    assert figures == {}
