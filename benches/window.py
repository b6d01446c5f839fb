#!/usr/bin/env python3
"""Trim window: the whole core read at each trim code 0 to 7 (design review R2).

A command bench. For each code it writes a deck into the run folder ($SIGNOFF_DIR) that includes
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice on it (one thread), and reads back the
deck's "errors_ones = N" and "errors_zeros = N" lines. Each deck holds the core at the corner's
supplies with row 2 at 0x0000 and row 3 at 0xFFFF (by .ic; every other row 0x0000) and reads
row 2, row 3 and row 2 again, so all 16 stage-1 buffers carry the same word in each read and
every bit toggles (the second review's case on VGND with the number of zeros). Q is taken from
the user's port at each CLK fall.

Prints per code: errors_ones_c<N>, errors_zeros_c<N>; then
  window_codes  the longest run of adjacent passing codes among 1 to 7 (code 0 is never used:
                the search sets the lower bound to 1 when no zero fails)
  window_lo, window_hi  that run's ends (printed only when a code passes)
  ones_fail_codes, zeros_fail_codes   how many codes fail each way (R2: both should appear)
Exits non-zero if a deck fails to run or prints no result.
"""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from corestim import PERIOD_NS, core_deck, cycle_rise_ns  # noqa: E402

ROWS = (2, 3)
SEQ_WORDS = [(2, 0x0000), (3, 0xFFFF), (2, 0x0000)]
SPICEINIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
             "set ngbehavior=hsa"]


def deck_for(code, root):
    seq = [{"a": a, "re": 1, "trim": code} for a, _ in SEQ_WORDS]
    ic = []
    for col in range(16):
        for row in range(16):
            q = 1 if row == 3 else 0
            ic.append(f".ic v(xcore.xcol{col}.xc{row}.q)={{{q}*vdd}} "
                      f"v(xcore.xcol{col}.xc{row}.qb)={{{1 - q}*vdd}}")
    ctl = ["* cell data, and the measurement at each CLK fall"] + ic + [".control"]
    ctl.append("save p_clk " + " ".join(f"uq{i}" for i in range(16)))
    t_end = cycle_rise_ns(len(seq) - 1, PERIOD_NS, 0.0) + 0.6 * PERIOD_NS
    ctl.append(f"tran 10n {t_end:.0f}n 0 20n")
    ctl.append("let halfd = vdddc/2")
    ctl.append("let errors_ones = 0")
    ctl.append("let errors_zeros = 0")
    for k, (_, word) in enumerate(SEQ_WORDS):
        t_fall = cycle_rise_ns(k, PERIOD_NS, 0.0) + PERIOD_NS / 2 - 5.0
        for i in range(16):
            ctl.append(f"meas tran q{k}_{i} find v(uq{i}) at={t_fall:.0f}n")
            if (word >> i) & 1:
                ctl.append(f"let errors_ones = errors_ones + (q{k}_{i} lt halfd)")
            else:
                ctl.append(f"let errors_zeros = errors_zeros + (q{k}_{i} gt halfd)")
    ctl.append('echo "errors_ones = $&errors_ones"')
    ctl.append('echo "errors_zeros = $&errors_zeros"')
    ctl += [".endc", ".end"]
    includes = [".include $SIGNOFF_HEADER", ".include $SIGNOFF_NETLIST"]
    text = core_deck(f"window: trim code {code}", seq, root=root, extra="\n".join(ctl),
                     includes=includes, ramp=False)
    return text


def parse_log(text):
    """(errors_ones, errors_zeros) from an ngspice log; raises ValueError if either is missing,
    repeated or not a number."""
    found = {}
    for name in ("errors_ones", "errors_zeros"):
        hits = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if len(hits) != 1:
            raise ValueError(f"{name}: {len(hits)} lines")
        value = float(hits[0])
        if value < 0 or value != int(value):
            raise ValueError(f"{name}: {hits[0]}")
        found[name] = int(value)
    return found["errors_ones"], found["errors_zeros"]


def window(results):
    """results: {code: (errors_ones, errors_zeros)} for codes 0 to 7. Returns the figures."""
    for c in range(8):
        if c not in results:
            raise ValueError(f"no result for code {c}")
    passing = [c for c in range(1, 8) if results[c] == (0, 0)]
    best = (0, None, None)
    run_start = None
    for c in range(1, 9):
        ok = c in passing
        if ok and run_start is None:
            run_start = c
        if not ok and run_start is not None:
            length = c - run_start
            if length > best[0]:
                best = (length, run_start, c - 1)
            run_start = None
    fig = {"window_codes": best[0]}
    if best[0]:
        fig["window_lo"] = best[1]
        fig["window_hi"] = best[2]
    fig["ones_fail_codes"] = sum(1 for c in range(8) if results[c][0] > 0)
    fig["zeros_fail_codes"] = sum(1 for c in range(8) if results[c][1] > 0)
    return fig


def main():
    run_dir = os.environ.get("SIGNOFF_DIR")
    for var in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(var):
            print(f"window: {var} is not set", file=sys.stderr)
            return 1
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    with open(os.path.join(run_dir, ".spiceinit"), "w") as f:
        f.write("\n".join(SPICEINIT) + "\n")
    results = {}
    for code in range(8):
        deck = os.path.join(run_dir, f"window_c{code}.sp")
        log = os.path.join(run_dir, f"window_c{code}.log")
        with open(deck, "w") as f:
            f.write(os.path.expandvars(deck_for(code, root)))
        with open(log, "w") as f:
            rc = subprocess.call(["ngspice", "-b", deck], stdout=f, stderr=subprocess.STDOUT,
                                 cwd=run_dir)
        with open(log) as f:
            text = f.read()
        if rc != 0:
            print(f"window: ngspice failed on code {code} (exit {rc}), see {log}", file=sys.stderr)
            return 1
        if re.search(r"^Error", text, re.M):
            print(f"window: ngspice reported an error on code {code}, see {log}", file=sys.stderr)
            return 1
        try:
            results[code] = parse_log(text)
        except ValueError as e:
            print(f"window: code {code}: {e}, see {log}", file=sys.stderr)
            return 1
        print(f"errors_ones_c{code} = {results[code][0]}")
        print(f"errors_zeros_c{code} = {results[code][1]}")
        sys.stdout.flush()
    for name, value in window(results).items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
