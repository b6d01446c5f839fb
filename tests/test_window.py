"""Tests of benches/window.py's reader of window.txt and its window figures."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import window  # noqa: E402


def lines(pairs):
    return "".join(f"errors_ones_c{c} = {o}\nerrors_zeros_c{c} = {z}\n" for c, (o, z) in pairs)


def test_parse_reads_every_code():
    pairs = [(c, (c, 7 - c)) for c in range(8)]
    assert window.parse(lines(pairs)) == dict(pairs)
    text = lines(pairs).replace("errors_ones_c3 = 3", "errors_ones_c3 = 3.0000000000e+00")
    assert window.parse(text)[3] == (3, 4)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("errors_zeros_c5 = 2\n", ""),              # a code missing
    lambda t: t.replace("errors_zeros_c5 = 2", "errors_zeros_c5 = x"),  # not a number
    lambda t: t + "errors_zeros_c5 = 0\n",                          # repeated
    lambda t: t.replace("errors_ones_c1 = 1", "errors_ones_c1 = -1"),   # negative
    lambda t: t + "something else\n",                               # a line it can't read
    lambda t: "",                                                   # empty file
])
def test_parse_rejects_bad_files(edit):
    text = lines([(c, (c, 7 - c)) for c in range(8)])
    with pytest.raises(ValueError):
        window.parse(edit(text))


def test_post_fails_without_file(tmp_path):
    assert window.post(str(tmp_path)) == 1
    assert window.post("") == 1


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
