#!/usr/bin/env python3
"""Runs a whole-core bench under mismatch (fixed seeds) and writes a table of its figures per
sample, failures included.

  macro   five samples and the nominal at each corner (make macro-mismatch: ss_cold, fs_cold):
          the trim code found and the window it came from,
          its flag, the search's cycles, the bit errors and the access of each sample
          (docs/macro_mismatch.md)
  window  the trim window bench: the longest run of good codes, its ends and how many codes fail
          each way (docs/window_mismatch.md)

`signoff sim --samples N` runs the nominal devices as well as the N samples; the nominal run is
listed first, as such. A sample whose run gave no figures, or lacks one that the bench always
prints, is a failure and is listed as such; the command then exits 1.

Usage: python3 tools/macro_mismatch.py [--bench macro|window] [-j JOBS] [--samples 5]
           [--corners tt,ss_cold] [--no-run [--commit REV]]
"""

import argparse
import datetime
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")

# bench: (title, figures it always prints, figures it prints only sometimes, the document)
BENCHES = {
    "macro": ("The macro under mismatch",
              ["cal_code", "cal_lo", "cal_hi", "cal_flag", "cal_cycles", "errors", "access_ns"], [],
              "docs/macro_mismatch.md"),
    "window": ("The trim window under mismatch",
               ["window_codes", "ones_fail_codes", "zeros_fail_codes"],
               ["window_lo", "window_hi"], "docs/window_mismatch.md"),
}


def figures(text):
    """name = number lines of a post script's output, the last of each name."""
    out = {}
    for line in text.splitlines():
        m = LINE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def sample_rows(folder, bench="macro"):
    """(sample, {figure: value}) for every run folder of the bench under folder, the nominal
    run (a folder name without '_sample_') first."""
    rows = []
    runs = sorted(r for r in glob.glob(os.path.join(folder, "spec", bench, "*")) if os.path.isdir(r))
    runs.sort(key=lambda r: ("_sample_" in os.path.basename(r), sample_number(r)))
    for run in runs:
        post = os.path.join(run, "post.log")
        text = open(post).read() if os.path.exists(post) else ""
        rows.append((os.path.basename(run), figures(text)))
    return rows


def sample_number(run):
    m = re.search(r"_sample_(\d+)$", os.path.basename(run))
    return int(m.group(1)) if m else 0


def label(sample):
    return sample if "_sample_" in sample else f"{sample} (nominal, no mismatch)"


def table(rows, required, optional):
    """Markdown lines for one corner and the number of failed samples."""
    names = required + optional
    lines = ["| sample | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    bad = 0
    if not rows:
        bad += 1
        lines.append("| no run folder | " + " | ".join("-" for _ in names) + " |")
    for sample, fig in rows:
        if not all(k in fig for k in required):
            bad += 1
        lines.append(f"| {label(sample)} | " + " | ".join(
            f"{fig[k]:g}" if k in fig else ("no figure" if k in required else "-")
            for k in names) + " |")
    return lines, bad


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--bench", default="macro", choices=sorted(BENCHES))
    ap.add_argument("-j", type=int, default=6)
    ap.add_argument("--samples", type=int, default=5)
    ap.add_argument("--corners", default="tt,ss_cold")
    ap.add_argument("--out", default=None)
    ap.add_argument("--doc", default=None)
    ap.add_argument("--no-run", action="store_true",
                    help="write the document from the run folders already under --out")
    ap.add_argument("--commit", default=None,
                    help="with --no-run: the commit those runs were made on (default HEAD)")
    ap.add_argument("--note", default=None,
                    help="a paragraph set under the header: what changed since, causes found")
    args = ap.parse_args(argv)
    title, required, optional, doc = BENCHES[args.bench]
    out_root = args.out or os.path.join("build", "mismatch", args.bench)
    doc = args.doc or doc

    if args.commit and not args.no_run:
        ap.error("--commit names earlier runs, so it goes with --no-run")
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                           capture_output=True, text=True).stdout.strip()
    commit = commit or "unknown"
    lines = [f"# {title}", "",
             f"tools/macro_mismatch.py ran the {args.bench} bench with {args.samples} fixed-seed "
             f"mismatch samples and the nominal devices at each corner below on commit {commit}, "
             f"{datetime.date.today().isoformat()}: schematic-level blocks with the drawn column "
             "extracted. Each line is one run; a sample whose run gave no figures is a failure "
             "and is listed as such.", ""]
    if args.note:
        lines += [args.note, ""]
    bad = 0
    for corner in args.corners.split(","):
        out = os.path.join(out_root, corner)
        if not args.no_run:
            subprocess.run(["signoff", "sim", "-j", str(args.j), "signoff/sram.toml", args.bench,
                            "--corner", corner, "--samples", str(args.samples), "--out", out],
                           cwd=ROOT)
        rows, n_bad = table(sample_rows(os.path.join(ROOT, out), args.bench), required,
                            optional)
        bad += n_bad
        lines += [f"## {corner}", ""] + rows + [""]
    with open(os.path.join(ROOT, doc), "w") as f:
        f.write("\n".join(lines))
    print(f"{args.bench} mismatch: {bad} samples without all figures; see {doc}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
