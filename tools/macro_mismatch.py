#!/usr/bin/env python3
"""Runs the whole macro under mismatch (fixed seeds, five samples at tt and at ss_cold) and writes
docs/macro_mismatch.md: the trim code found, its flag, the search's cycles, the bit errors and
the access of each sample, failures included.

Usage: python3 tools/macro_mismatch.py [-j JOBS] [--samples 5] [--corners tt,ss_cold]
"""

import argparse
import datetime
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FIGURES = ["cal_code", "cal_flag", "cal_cycles", "errors", "access_ns"]
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def figures(text):
    """name = number lines of a post script's output, the last of each name."""
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def sample_rows(folder):
    """(sample, {figure: value}) for every run folder of the macro under folder."""
    rows = []
    for run in sorted(glob.glob(os.path.join(folder, "spec", "macro", "*"))):
        if not os.path.isdir(run):
            continue
        post = os.path.join(run, "post.log")
        text = open(post).read() if os.path.exists(post) else ""
        rows.append((os.path.basename(run), figures(text)))
    return rows


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("-j", type=int, default=5)
    ap.add_argument("--samples", type=int, default=5)
    ap.add_argument("--corners", default="tt,ss_cold")
    ap.add_argument("--out", default="build/mismatch")
    ap.add_argument("--doc", default="docs/macro_mismatch.md")
    args = ap.parse_args()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    lines = ["# The macro under mismatch", "",
             f"`make macro-mismatch` (tools/macro_mismatch.py) ran the macro bench with "
             f"{args.samples} fixed-seed mismatch samples at each corner below on commit {commit}, "
             f"{datetime.date.today().isoformat()}: schematic-level blocks with the drawn column "
             "extracted. Each line is one sample; a sample whose run gave no figures is a failure "
             "and is listed as such.", ""]
    bad = 0
    for corner in args.corners.split(","):
        out = os.path.join(args.out, corner)
        subprocess.run(["signoff", "sim", "-j", str(args.j), "signoff/sram.toml", "macro",
                        "--corner", corner, "--samples", str(args.samples), "--out", out],
                       cwd=ROOT)
        lines += [f"## {corner}", "", "| sample | " + " | ".join(FIGURES) + " |",
                  "|---" * (len(FIGURES) + 1) + "|"]
        rows = sample_rows(os.path.join(ROOT, out))
        if not rows:
            bad += 1
            lines.append("| no run folder | " + " | ".join("-" for _ in FIGURES) + " |")
        for sample, fig in rows:
            if not all(k in fig for k in FIGURES):
                bad += 1
            lines.append(f"| {sample} | " + " | ".join(
                f"{fig[k]:g}" if k in fig else "no figure" for k in FIGURES) + " |")
        lines.append("")
    with open(os.path.join(ROOT, args.doc), "w") as f:
        f.write("\n".join(lines))
    print(f"macro mismatch: {bad} samples without all figures; see {args.doc}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
