#!/usr/bin/env python3
"""The datasheet's plots: runs the benches they need, then draws small PNGs in doc/.

    python3 tools/datasheet_plots.py simulate     # signoff sim runs under build/datasheet
    $PYTHON_EXE tools/datasheet_plots.py plot     # doc/plot_*.png from those runs

simulate runs, two ngspice runs at a time, schematic-level blocks with the drawn column
extracted: the read slice (benches/swing.sp) at the five corners and VDD 0.55, 0.6 and 0.65 V;
a copy of it with the trim code as a parameter (codes 1 to 7 at tt), which also prints VGND at
SENSE; a copy of the hold bench (benches/snm.sp) that writes its butterfly, nominal and ten
mismatch samples at 0.55 V, tt, 70 C; and the standby bench (benches/standby.sp, about five
minutes a run) at ff, 0.65 V and 0, 27 and 70 C. The copies and their development
configuration are written under build/datasheet.

plot draws with KLayout (klayout.lay, which the project imports for its layout pictures), since
matplotlib is not installed on this machine: each plot is a small layout of lines and text,
rendered to PNG. KLayout's text generator has capitals only, so units are spelled out.
"""
import argparse
import glob
import math
import os
import re
import subprocess
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
OUT = os.path.join(ROOT, "build", "datasheet")
DOC = os.path.join(ROOT, "doc")
CORNERS = ["tt", "ss_cold", "ff_hot", "sf_cold", "fs_cold"]
VDDS = [0.55, 0.6, 0.65]
CODES = [1, 2, 3, 4, 5, 6, 7]
STANDBY_TEMPS = [0, 27, 70]
SAMPLES = 10
SCRIPT = "tools/datasheet_plots.py"


class PlotError(Exception):
    pass


# ---- development decks and configuration ----

def butterfly_deck(snm):
    """benches/snm.sp that also writes both curves (c, q of curve A, c, q of curve B)."""
    old = "print snm0_mv snm1_mv snm_mv"
    if old not in snm:
        raise PlotError("benches/snm.sp no longer prints its margin as expected")
    return ("butterfly: the hold butterfly of benches/snm.sp, written to butterfly.dat\n"
            + snm.split("\n", 1)[1].replace(old, "wrdata butterfly.dat dc1.qa qb\n" + old))


def trim_deck(swing):
    """benches/swing.sp with the trim code from parameter code, printing VGND at SENSE too."""
    edits = [
        ("XN0 p_clk p_lo p_hi p_lo p_hi p_lo p_lo p_hi nb0", "XN0 p_clk p_lo p_hi p_lo p_hi p_t0 p_t1 p_t2 nb0"),
        ("XN1 p_clk p_lo p_hi p_lo p_hi p_lo p_lo p_hi nb1", "XN1 p_clk p_lo p_hi p_lo p_hi p_t0 p_t1 p_t2 nb1"),
        ("* off ports' data at VDD level",
         "* trim code from parameter code, each bit through a kit buffer\n"
         "VS_T0 s_t0 0 {vddd*(code-2*floor(code/2))}\n"
         "XB_T0 s_t0 0 0 vddd vddd p_t0 sky130_fd_sc_hd__buf_2\n"
         "VS_T1 s_t1 0 {vddd*(floor(code/2)-2*floor(code/4))}\n"
         "XB_T1 s_t1 0 0 vddd vddd p_t1 sky130_fd_sc_hd__buf_2\n"
         "VS_T2 s_t2 0 {vddd*floor(code/4)}\n"
         "XB_T2 s_t2 0 0 vddd vddd p_t2 sky130_fd_sc_hd__buf_2\n"
         "* off ports' data at VDD level"),
        ("save p_clk", "save xn0.vgnd xn1.vgnd p_clk"),
        ("meas tran vh1 find v(xn1.rblb) at=t_s1",
         "meas tran vh1 find v(xn1.rblb) at=t_s1\n"
         "meas tran vg0 find v(xn0.vgnd) at=t_s0\nmeas tran vg1 find v(xn1.vgnd) at=t_s1"),
        ("print swing_pct v_high v_low level_shift_pct sense_ns slice_errors q_dip_mv vh0 vh1 vl0 vl1",
         "print swing_pct v_high v_low level_shift_pct sense_ns slice_errors q_dip_mv vh0 vh1 vl0 vl1 vg0 vg1"),
    ]
    text = "trim: the read slice of benches/swing.sp at the trim code of parameter code\n" + swing.split("\n", 1)[1]
    for old, new in edits:
        if text.count(old) != 1:
            raise PlotError(f"benches/swing.sp has changed: {old!r} is not there once")
        text = text.replace(old, new)
    return text


CONFIG = """# development configuration of the datasheet's plots (written by tools/datasheet_plots.py)
include = "signoff/sram.limits.toml"

[library]
cells = ["bitcell", "offcells", "readbuf", "replica", "rowdec", "wldrv", "dummyrow", "wdrv",
         "inlatch", "timing", "rvdd", "lvlup"]
schematic = "cells/{cell}.spice"
reason = "the blocks are judged by the transistor-level benches, not by a Liberty view"

[[cell]]
name = "column"
layout = "build/gds/column.gds"
schematic = "build/lvs/column.spice"

[spice]
options = "klu"

[[bench]]
name = "butterfly"
deck = "build/datasheet/butterfly.sp"

[[bench]]
name = "trim"
deck = "build/datasheet/trim.sp"
"""


def simulate(only=None):
    os.makedirs(OUT, exist_ok=True)
    with open(os.path.join(ROOT, "benches/snm.sp")) as f:
        butterfly = butterfly_deck(f.read())
    with open(os.path.join(ROOT, "benches/swing.sp")) as f:
        trim = trim_deck(f.read())
    for name, text in (("butterfly.sp", butterfly), ("trim.sp", trim), ("plots.toml", CONFIG)):
        with open(os.path.join(OUT, name), "w") as f:
            f.write(text)
    dev = "build/datasheet/plots.toml"
    runs = [
        ("swing", "signoff/sram.toml", ["swing", "--corner", ",".join(CORNERS), "--at",
                                        "vdd=" + ",".join(map(str, VDDS)), "--samples", "0"]),
        ("trim", dev, ["trim", "--corner", "tt", "--at", "code=" + ",".join(map(str, CODES))]),
        ("butterfly", dev, ["butterfly", "--corner", "tt", "--at", "vdd=0.55", "--at", "temp=70",
                            "--samples", "0"]),
        ("butterfly_mismatch", dev, ["butterfly", "--corner", "tt", "--at", "vdd=0.55", "--at", "temp=70",
                                     "--samples", str(SAMPLES)]),
        ("standby", "signoff/sram.toml", ["standby", "--corner", "ff_hot", "--at",
                                          "temp=" + ",".join(map(str, STANDBY_TEMPS))]),
    ]
    failed = []
    for name, config, args in runs:
        if only and name not in only:
            continue
        command = ["signoff", "sim", "-j", "2", "--out", f"build/datasheet/{name}", config] + args
        print(" ".join(command), flush=True)
        with open(os.path.join(OUT, name + ".log"), "w") as log:
            if subprocess.run(command, cwd=ROOT, stdout=log, stderr=subprocess.STDOUT).returncode:
                failed.append(name)
    if failed:
        raise PlotError(f"runs failed: {', '.join(failed)} (logs in build/datasheet)")


# ---- reading the runs ----

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(text, names):
    """The last value printed as 'name = number' for each name; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError:
                raise PlotError(f"{match.group(1)} = {match.group(2)} is not a number")
    missing = [name for name in names if name not in found or not math.isfinite(found[name])]
    if missing:
        raise PlotError(f"no {', '.join(missing)} in the log")
    return found


def runs(folder, bench, key, names):
    """{(corner, key value): figures} from each run folder of a signoff sim output."""
    pattern = re.compile(rf"^(\w+?)_{key}_(-?[0-9.]+)$")
    found = {}
    for path in sorted(glob.glob(os.path.join(folder, "spec", bench, "*"))):
        match = pattern.match(os.path.basename(path))
        if not match:
            raise PlotError(f"run folder {os.path.basename(path)} is not CORNER_{key}_VALUE")
        try:
            with open(os.path.join(path, "run.log"), errors="replace") as f:
                text = f.read()
        except FileNotFoundError:
            raise PlotError(f"no run.log in {path}")
        try:
            found[(match.group(1), float(match.group(2)))] = figures(text, names)
        except PlotError as error:
            raise PlotError(f"{path}: {error}")
    if not found:
        raise PlotError(f"no run of {bench} in {folder}")
    return found


def complete(found, corners, values, what):
    """Fails unless every corner has every value."""
    missing = [f"{corner} {value:g}" for corner in corners for value in values if (corner, value) not in found]
    if missing:
        raise PlotError(f"{what}: no run at {', '.join(missing)}")


def butterfly(text):
    """(c, curve A's q, curve B's q) from the wrdata file: columns c, qA, c, qB."""
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            c, qa, c2, qb = (float(word) for word in words)
        except ValueError:
            raise PlotError(f"butterfly.dat line {number}: {line!r}")
        if abs(c - c2) > 1e-9:
            raise PlotError(f"butterfly.dat line {number}: the two curves' sweeps differ")
        rows.append((c, qa, qb))
    if len(rows) < 3:
        raise PlotError("butterfly.dat holds no curves")
    return rows


def squares(rows):
    """Each lobe's largest square: (side, q of curve B, q of curve A, c) for d = qA - qB > 0, then < 0."""
    lobes = []
    for sign in (1, -1):
        c, qa, qb = max(rows, key=lambda row: sign * (row[1] - row[2]))
        if sign * (qa - qb) <= 0:
            raise PlotError("a lobe of the butterfly is lost")
        lobes.append((sign * (qa - qb), qb, qa, c))
    return lobes


# ---- drawing with KLayout ----

COLOURS = [0x1f5fa8, 0xd0641e, 0x2e8b3a, 0xb8282e, 0x7a4fa3, 0x777777, 0xbbbbbb, 0x000000]
WIDE, HIGH = 600.0, 380.0


class Plot:
    """Axes of WIDE by HIGH units with lines, markers and text, rendered by KLayout."""

    def __init__(self, title, xlabel, ylabel, xlim, ylim, xticks, yticks, note, wide=WIDE, ylog=False):
        import klayout.db as db
        self.wide, self.ylog = wide, ylog
        self.db = db
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell("plot")
        self.layers = {}
        self.xlim, self.ylim = xlim, ylim
        self.legend = []
        ink = COLOURS[-1]
        self.path([(0, 0), (wide, 0), (wide, HIGH), (0, HIGH), (0, 0)], ink, 1.5)
        for x in xticks:
            px = self.x(x)
            self.path([(px, 0), (px, HIGH)], COLOURS[-2], 0.5)
            self.text(f"{x:g}", px, -24, ink, 14, "centre")
        for y in yticks:
            py = self.y(y)
            self.path([(0, py), (wide, py)], COLOURS[-2], 0.5)
            self.text(f"{y:g}", -8, py - 7, ink, 14, "right")
        self.text(title, 0, HIGH + 16, ink, 18, "left")
        self.text(xlabel, wide / 2, -54, ink, 14, "centre")
        self.text(ylabel, -64, HIGH / 2, ink, 14, "centre", turned=True)
        for index, words in enumerate(note):
            self.text(words, -80, -84 - 16 * index, COLOURS[-3], 11, "left")

    def x(self, value):
        low, high = self.xlim
        return (value - low) / (high - low) * self.wide

    def y(self, value):
        low, high = self.ylim
        if self.ylog:
            return math.log10(value / low) / math.log10(high / low) * HIGH
        return (value - low) / (high - low) * HIGH

    def layer(self, colour):
        if colour not in self.layers:
            self.layers[colour] = self.layout.layer(len(self.layers) + 1, 0)
        return self.layers[colour]

    def path(self, points, colour, width):
        db = self.db
        self.top.shapes(self.layer(colour)).insert(db.DPath([db.DPoint(x, y) for x, y in points], width))

    def text(self, words, x, y, colour, height, align, turned=False):
        db = self.db
        region = db.TextGenerator.default_generator().text(words.upper(), self.layout.dbu, height)
        box = region.bbox()
        dx = {"left": -box.left, "centre": -box.center().x, "right": -box.right}[align]
        region = region.moved(db.Vector(dx, -box.bottom))
        if turned:
            region = region.transformed(db.ICplxTrans(1, 90, False, 0, 0))
        self.top.shapes(self.layer(colour)).insert(region.moved(db.Vector(int(x / self.layout.dbu),
                                                                          int(y / self.layout.dbu))))

    def line(self, xs, ys, colour, label=None, width=2.0, marks=True):
        points = [(self.x(x), self.y(y)) for x, y in zip(xs, ys)]
        self.path(points, colour, width)
        if marks:
            db = self.db
            for px, py in points:
                self.top.shapes(self.layer(colour)).insert(db.DBox(px - 3.5, py - 3.5, px + 3.5, py + 3.5))
        if label:
            self.legend.append((label, colour))

    def save(self, png):
        import klayout.lay as lay
        db = self.db
        for index, (label, colour) in enumerate(self.legend):
            y = HIGH - 14 - index * 24
            self.path([(self.wide + 16, y + 5), (self.wide + 40, y + 5)], colour, 2.0)
            self.text(label, self.wide + 48, y, colour, 13, "left")
        view = lay.LayoutView()
        view.show_layout(self.layout, False)
        for colour, index in self.layers.items():
            info = self.layout.get_info(index)
            node = lay.LayerPropertiesNode()
            node.source = f"{info.layer}/{info.datatype}@1"
            node.fill_color = node.frame_color = colour
            node.dither_pattern = 0
            view.insert_layer(view.end_layers(), node)
        view.set_config("background-color", "#ffffff")
        view.set_config("grid-visible", "false")
        view.max_hier()
        view.zoom_box(db.DBox(-90, -112, WIDE + 210, HIGH + 45))
        view.save_image(png, 1200, 800)
        print(f"wrote {os.path.relpath(png, ROOT)}")


def note(what, column=True):
    return [f"generated by {SCRIPT}; schematic-level" + ", the column extracted" * column, what]


def plot_sense(folder):
    found = runs(folder, "swing", "vdd", ["sense_ns", "v_high", "v_low"])
    complete(found, CORNERS, VDDS, "swing")
    top = max(value["sense_ns"] for value in found.values())
    plot = Plot("Read slice: CLK rise to SENSE", "VDD, volts", "nanoseconds", (0.54, 0.66),
                (0, 100 * math.ceil(top / 100)), VDDS, range(0, int(100 * math.ceil(top / 100)) + 1, 100),
                note("signoff sim signoff/sram.toml swing, at each corner's own temperature"))
    for colour, corner in zip(COLOURS, CORNERS):
        plot.line(VDDS, [found[(corner, vdd)]["sense_ns"] for vdd in VDDS], colour, corner)
    plot.save(os.path.join(DOC, "plot_sense_vdd.png"))
    return found


def plot_trim(folder):
    found = runs(folder, "trim", "code", ["v_high", "v_low", "vg0", "vg1", "slice_errors"])
    complete(found, ["tt"], CODES, "trim")
    plot = Plot("Read slice at tt, 0.6 V: levels at SENSE", "trim code", "millivolts", (0.5, 7.5),
                (0, 650), CODES, range(0, 601, 100),
                note("a copy of benches/swing.sp at each trim code; x: the slice reads a bit wrong"))
    series = [("RBL high, a zero", lambda f: f["v_high"]), ("RBL low, a one", lambda f: f["v_low"]),
              ("VGND", lambda f: max(f["vg0"], f["vg1"]))]
    for colour, (label, pick) in zip(COLOURS, series):
        plot.line(CODES, [1000 * pick(found[("tt", code)]) for code in CODES], colour, label)
    for code in CODES:
        if found[("tt", code)]["slice_errors"]:
            plot.text("x", plot.x(code), plot.y(625), COLOURS[3], 16, "centre")
    plot.save(os.path.join(DOC, "plot_trim_levels.png"))
    return found


def read_butterfly(folder):
    paths = sorted(glob.glob(os.path.join(folder, "spec", "butterfly", "*", "butterfly.dat")))
    if not paths:
        raise PlotError(f"no butterfly.dat in {folder}")
    curves = []
    for path in paths:
        with open(path) as f:
            curves.append(butterfly(f.read()))
    return curves


def plot_butterfly(nominal_folder, mismatch_folder):
    [nominal] = read_butterfly(nominal_folder)
    samples = read_butterfly(mismatch_folder)
    lobes = squares(nominal)
    plot = Plot("Hold butterfly at tt, 0.55 V, 70 C", "Q, millivolts", "QB, millivolts", (0, 560), (0, 560),
                range(0, 501, 100), range(0, 501, 100),
                note(f"a copy of benches/snm.sp; grey: {len(samples)} mismatch samples (fixed seeds)", False), HIGH)
    for rows in samples:
        for pick in (1, 2):
            plot.line([1000 * row[pick] for row in rows], [1000 * (row[pick] + row[0]) for row in rows],
                      COLOURS[-3], None, 0.8, False)
    for pick, label in ((1, "Q forced, QB follows"), (2, "QB forced, Q follows")):
        plot.line([1000 * row[pick] for row in nominal], [1000 * (row[pick] + row[0]) for row in nominal],
                  COLOURS[pick - 1], label, 2.0, False)
    for side, qb_, qa_, c in lobes:
        corners = [(qb_, qb_ + c), (qa_, qb_ + c), (qa_, qa_ + c), (qb_, qa_ + c), (qb_, qb_ + c)]
        plot.line([1000 * x for x, _ in corners], [1000 * y for _, y in corners], COLOURS[2], None, 1.2, False)
        plot.text(f"{1000 * side:.0f}", plot.x(1000 * (qa_ + qb_) / 2), plot.y(1000 * (qa_ + qb_ + 2 * c) / 2) - 5,
                  COLOURS[2], 11, "centre")
    plot.legend.append(("nominal squares", COLOURS[2]))
    plot.save(os.path.join(DOC, "plot_butterfly.png"))
    return lobes


def plot_standby(folder):
    found = runs(folder, "standby", "temp", ["standby_ua", "standby_total_ua"])
    complete(found, ["ff_hot"], STANDBY_TEMPS, "standby")
    values = [value for run in found.values() for value in run.values()]
    if min(values) <= 0:
        raise PlotError("a standby current is not positive")
    low = 10 ** math.floor(math.log10(min(values)))
    high = max(3.0, 10 ** math.ceil(math.log10(max(values))))
    ticks = [tick for power in range(round(math.log10(low)), round(math.log10(high)) + 1)
             for tick in (10 ** power, 3 * 10 ** power) if tick <= high]
    plot = Plot("Standby at ff, 0.65 V", "temperature, C", "microamperes", (-5, 75), (low, high),
                STANDBY_TEMPS, ticks, note("signoff sim signoff/sram.toml standby at ff_hot"), ylog=True)
    plot.line(STANDBY_TEMPS, [found[("ff_hot", t)]["standby_ua"] for t in STANDBY_TEMPS], COLOURS[0], "VDD")
    plot.line(STANDBY_TEMPS, [found[("ff_hot", t)]["standby_total_ua"] for t in STANDBY_TEMPS], COLOURS[1],
              "VDD and VDDD")
    plot.line([-5, 75], [1, 1], COLOURS[3], "limit", 1.0, False)
    plot.save(os.path.join(DOC, "plot_standby_temp.png"))
    return found


def plot_all():
    found = {}
    found["sense"] = plot_sense(os.path.join(OUT, "swing"))
    found["trim"] = plot_trim(os.path.join(OUT, "trim"))
    found["butterfly"] = plot_butterfly(os.path.join(OUT, "butterfly"), os.path.join(OUT, "butterfly_mismatch"))
    found["standby"] = plot_standby(os.path.join(OUT, "standby"))
    for key, rows in found["sense"].items():
        print("sense", *key, " ".join(f"{name}={value:.6g}" for name, value in rows.items()))
    for key, rows in found["trim"].items():
        print("trim", *key, " ".join(f"{name}={value:.6g}" for name, value in rows.items()))
    for side, qb_, qa_, c in found["butterfly"]:
        print(f"butterfly square {1000 * side:.2f} mV at c = {c:.4f} V")
    for key, rows in found["standby"].items():
        print("standby", *key, " ".join(f"{name}={value:.6g}" for name, value in rows.items()))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("step", choices=["simulate", "plot"])
    parser.add_argument("--only", nargs="+", metavar="RUN",
                        help="simulate only these: swing trim butterfly butterfly_mismatch standby")
    args = parser.parse_args(argv)
    try:
        simulate(args.only) if args.step == "simulate" else plot_all()
    except PlotError as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
