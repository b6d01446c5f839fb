"""Tests of benches/window.py's log reader and window figures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import window  # noqa: E402


def test_parse_log_reads_both_counts():
    text = "Circuit: x\nerrors_ones = 3\nerrors_zeros = 0\nDone\n"
    assert window.parse_log(text) == (3, 0)
    text = "errors_zeros = 1.0000000000e+01\nerrors_ones = 0\n"
    assert window.parse_log(text) == (0, 10)


@pytest.mark.parametrize("text", [
    "errors_ones = 0\n",                                   # one missing
    "errors_ones = 0\nerrors_zeros = x\n",                 # not a number
    "errors_ones = 0\nerrors_zeros = 1\nerrors_zeros = 0\n",  # repeated
    "errors_ones = -1\nerrors_zeros = 0\n",                # negative
    "",                                                    # empty log
])
def test_parse_log_rejects_bad_logs(text):
    with pytest.raises(ValueError):
        window.parse_log(text)


def res(ones_fail, zeros_fail):
    return {c: (1 if c in ones_fail else 0, 2 if c in zeros_fail else 0) for c in range(8)}


def test_window_with_both_edges():
    # zeros fail at weak codes 0..2, ones at strong codes 6, 7: window 3..5
    f = window.window(res({6, 7}, {0, 1, 2}))
    assert f == {"window_codes": 3, "window_lo": 3, "window_hi": 5,
                 "ones_fail_codes": 2, "zeros_fail_codes": 3}


def test_window_ignores_code_0_and_takes_longest_run():
    # code 0 passes but is never used; 1 and 2 pass, 3 fails, 4..7 pass
    f = window.window(res({3}, set()))
    assert f["window_codes"] == 4 and f["window_lo"] == 4 and f["window_hi"] == 7
    f = window.window(res(set(), {0}))
    assert f["window_codes"] == 7 and f["window_lo"] == 1


def test_window_empty_and_missing():
    f = window.window(res(set(range(8)), set()))
    assert f == {"window_codes": 0, "ones_fail_codes": 8, "zeros_fail_codes": 0}
    r = res(set(), set())
    del r[5]
    with pytest.raises(ValueError):
        window.window(r)
