#!/usr/bin/env python3
"""Device tables of the kit's core devices and standard cells near threshold, from plain ngspice runs."""

import argparse
import concurrent.futures
import csv
import datetime
import math
import os
import pathlib
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "sky130A/libs.tech/combined/sky130.lib.spice"
KIT_CELLS = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
TABLES = ROOT / "char/tables"
DOC = ROOT / "docs/device-tables.md"

# name, model section, temperature (C)
CORNERS = [("tt", "tt", 27), ("ss_cold", "ss", 0), ("ff_hot", "ff", 70), ("sf_cold", "sf", 0), ("fs_cold", "fs", 0)]
VDDS = [0.55, 0.60, 0.65]
LENGTHS = [0.15, 0.18, 0.25, 0.35, 0.5, 0.8, 1.0]
# name, polarity, short tag, shortest length the kit bins
DEVICES = [("nfet_01v8", "n", "n", 0.15), ("nfet_01v8_lvt", "n", "nl", 0.15),
           ("pfet_01v8", "p", "p", 0.15), ("pfet_01v8_lvt", "p", "pl", 0.35)]
DIFFUSION = 0.29  # contacted source/drain length (um)
STEP = 0.005  # gate sweep step (V)
CAP_BIASES = [round(0.05 * index, 2) for index in range(14)]
CAP_FREQUENCY = 1e6
CAP_LENGTHS = [0.15, 0.35]
GMID_GRID = [1e-11, 3e-11, 1e-10, 3e-10, 1e-9, 3e-9, 1e-8, 3e-8, 1e-7, 3e-7, 1e-6, 3e-6, 1e-5]
SIZING_WIDTHS = [0.42, 0.55, 0.7, 1.0, 1.4, 2.0, 2.8, 3.4, 4.0, 5.0]
UNIT_WIDTH = 1.0  # second FO4 inverter, PMOS as wide as the NMOS
WIDTHS = [0.42, 0.55, 0.8, 1.0, 2.0, 4.0]  # width table, at the shortest length
SIZING_VDD = 0.60
# FO4 half period (s) a corner; the run fails where a stage has not settled within it
FO4_HALF = {"tt": 4e-6, "ss_cold": 40e-6, "ff_hot": 2e-6, "sf_cold": 40e-6, "fs_cold": 40e-6}
KIT_VDD = 0.55
KIT_CLOCK = 4e-6
KIT_DATA = [0, 1, 0, 1, 1, 0, 0, 1]
KIT_SLOW_HALF = 1e-3  # half period of the slow clock, for clock-to-Q where 4 us is too short
KIT_SLOW_DATA = [0, 1, 0]


def areas(width):
    return f"as={width * DIFFUSION:.4g} ad={width * DIFFUSION:.4g} ps={2 * (width + DIFFUSION):.4g} pd={2 * (width + DIFFUSION):.4g}"


def tag(device, length):
    short = next(entry[2] for entry in DEVICES if entry[0] == device)
    return f"{short}_{round(length * 1000)}"


def lengths_of(device):
    shortest = next(entry[3] for entry in DEVICES if entry[0] == device)
    return [length for length in LENGTHS if length >= shortest - 1e-9]


def header(title, section, temp, options="klu gmin=1e-18 abstol=1e-16"):
    # gmin sits across every junction: the default 1e-12 S would add 0.6 pA to each off current
    return [title, f".lib {MODELS} {section}", f".temp {temp}", f".option {options}", ""]


# Decks

def dc_deck(corner, folder):
    """Vgs sweeps of every device and length at |Vds| = VDD and VDD/2; PMOS mirrored below ground."""
    name, section, temp = corner
    lines = header(f"Device tables: DC sweeps at {name}", section, temp)
    lines += ["vgn gn 0 0", "vdn dn 0 0.55", "vhn hn 0 0.275", "vgp gp 0 0", "vdp dp 0 -0.55", "vhp hp 0 -0.275", ""]
    columns = {"n": [], "p": []}
    for device, polarity, _, shortest in DEVICES:
        for length in lengths_of(device):
            label = tag(device, length)
            for rail, kind in (("d", "f"), ("h", "h")):
                lines.append(f"v{kind}_{label} {rail}{polarity} {kind}{label} 0")
                lines.append(f"x{kind}_{label} {kind}{label} g{polarity} 0 0 sky130_fd_pr__{device} w=1 l={length} {areas(1)}")
                columns[polarity].append(f"i(v{kind}_{label})")
        for width in WIDTHS:
            label = f"{tag(device, shortest)}_w{round(width * 100)}"
            lines.append(f"vw_{label} d{polarity} w{label} 0")
            lines.append(f"xw_{label} w{label} g{polarity} 0 0 sky130_fd_pr__{device} w={width} l={shortest} {areas(width)}")
            columns[polarity].append(f"i(vw_{label})")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for vdd in VDDS:
        code = f"{round(vdd * 100)}"
        lines += [f"alter vdn dc = {vdd}", f"alter vhn dc = {vdd / 2}", f"alter vdp dc = {-vdd}", f"alter vhp dc = {-vdd / 2}",
                  f"dc vgn 0 {vdd} {STEP}", f"wrdata {folder}/dc_n_{code}.txt {' '.join(columns['n'])}",
                  f"dc vgp 0 {-vdd} {-STEP}", f"wrdata {folder}/dc_p_{code}.txt {' '.join(columns['p'])}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def cap_deck(corner, folder):
    """Small-signal gate capacitance against Vgs at Vds = 0, and drain capacitance of an off device against Vdb."""
    name, section, temp = corner
    lines = header(f"Device tables: capacitances at {name}", section, temp)
    lines += [f"vgn gn 0 dc 0 ac 1", f"vgp gp 0 dc 0 ac 1", f"vjn jn 0 dc 0 ac 1", f"vjp jp 0 dc 0 ac 1", ""]
    names = []
    for device, polarity, _, shortest in DEVICES:
        for length in [length for length in CAP_LENGTHS if length >= shortest - 1e-9]:
            label = tag(device, length)
            lines.append(f"vg_{label} g{polarity} cg{label} 0")
            lines.append(f"xg_{label} 0 cg{label} 0 0 sky130_fd_pr__{device} w=1 l={length} {areas(1)}")
            lines.append(f"vd_{label} j{polarity} cd{label} 0")
            lines.append(f"vb_{label} cb{label} 0 0")
            lines.append(f"xj_{label} cd{label} 0 0 cb{label} sky130_fd_pr__{device} w=1 l={length} {areas(1)}")
            names += [f"imag(i(vg_{label}))", f"imag(i(vd_{label}))", f"imag(i(vb_{label}))"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, bias in enumerate(CAP_BIASES):
        lines += [f"alter vgn dc = {bias}", f"alter vjn dc = {bias}", f"alter vgp dc = {-bias}", f"alter vjp dc = {-bias}",
                  f"ac lin 1 {CAP_FREQUENCY:g} {CAP_FREQUENCY:g}", f"wrdata {folder}/cap_{index:02d}.txt {' '.join(names)}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


INVERTER = """.subckt inv a y vdd vss wp=1
* NMOS 1/0.15 as the unit; wp from the tt sizing for equal edges
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 {n_areas}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={{wp}} l=0.15 as={{wp*{d}}} ad={{wp*{d}}} ps={{2*(wp+{d})}} pd={{2*(wp+{d})}}
.ends
"""


def fo4_chain(index, vdd, width, half):
    """A shaping stage, a driver with fanout 4, the measured stage with fanout 4, and a stage that loads it as in a chain."""
    rise, fall = 0.1 * half, 1.1 * half
    supply = f"s{index}"
    lines = [f"vs{index} {supply} 0 {vdd}",
             f"vin{index} in{index} 0 pwl(0 0 {rise:g} 0 {rise + 1e-9:g} {vdd} {fall:g} {vdd} {fall + 1e-9:g} 0)"]
    stage = lambda name, a, y: f"x{name} {a} {y} {supply} 0 inv wp={width}"  # noqa: E731
    lines.append(stage(f"a{index}", f"in{index}", f"a{index}"))
    lines.append(stage(f"b{index}", f"a{index}", f"b{index}"))
    lines.append(stage(f"c{index}", f"b{index}", f"c{index}"))
    lines.append(stage(f"d{index}", f"c{index}", f"d{index}"))
    for node, count in ((f"b{index}", 3), (f"c{index}", 3), (f"d{index}", 4)):
        for load in range(count):
            lines.append(stage(f"l{node}_{load}", node, f"o{node}_{load}"))
    return lines, [f"v(b{index})", f"v(c{index})"]


def fo4_deck(title, section, temp, chains, half, out):
    lines = header(title, section, temp, "klu gmin=1e-18 reltol=1e-4")
    lines.append(INVERTER.format(n_areas=areas(1), d=DIFFUSION))
    saved = []
    for index, (vdd, width) in enumerate(chains):
        body, nodes = fo4_chain(index, vdd, width, half)
        lines += body + [""]
        saved += nodes
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(saved)}",
              f"tran {half / 2000:g} {2.2 * half:g} 0 {half / 400:g}", f"wrdata {out} {' '.join(saved)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def kit_cells(out):
    """The kit cells used, with junction areas of a 0.29 um contacted diffusion added, since the kit's netlist has none."""
    text = KIT_CELLS.read_text()
    cells = []
    for cell in ("inv_1", "buf_2", "dfxtp_1"):
        found = re.search(rf"(?ms)^\.subckt sky130_fd_sc_hd__{cell} .*?^\.ends", text)
        if not found:
            raise MeasureError(f"{KIT_CELLS}: no cell {cell}")
        cells.append(found.group(0))
    # No model of special_nfet_01v8 here: its pass devices (0.36 um) become nfet_01v8 at its narrowest bin, 0.42 um
    body = re.sub(r"sky130_fd_pr__special_nfet_01v8 w=360000u", "sky130_fd_pr__nfet_01v8 w=420000u", "\n".join(cells))
    if "special_" in body:
        raise MeasureError("a special device of an unexpected size is left in the kit cells")

    def add(match):
        width = float(match.group(2)) * 1e-6
        return f"{match.group(0)} {areas(width)}"

    body, count = re.subn(r"(?m)^(X\S+ .* sky130_fd_pr__\w+) w=([\d.e+]+)u l=[\d.e+]+u", add, body)
    if count != body.count("\nX") + body.startswith("X"):
        raise MeasureError("a kit device line did not take junction areas")
    out.write_text("* The kit's inv_1, buf_2 and dfxtp_1, with junction areas added\n" + body + "\n")


def kit_deck(corner, cells, out):
    """At 0.55 V: inv_1 loaded with four inv_1, and dfxtp_1 at a 4 us clock and at a slow clock, inputs through buf_2."""
    name, section, temp = corner
    vdd = KIT_VDD
    lines = header(f"Device tables: kit cells at {name}, {vdd} V", section, temp, "klu gmin=1e-18 reltol=1e-4")
    lines += [f".include {cells}", f"vk k 0 {vdd}", ""]
    cell = lambda kind, name, *pins: f"x{name} {pins[0]} 0 0 k k {' '.join(pins[1:])} sky130_fd_sc_hd__{kind}"  # noqa: E731

    def pulses(half, data, start):
        """A clock with edges every half period and data changing at each clock fall."""
        clock, value = [(0.0, 0.0)], [(0.0, data[0] * vdd)]
        for index, bit in enumerate(data):
            low = start + 2 * index * half
            clock += [(low + half, 0.0), (low + half + 10e-9, vdd), (low + 2 * half, vdd), (low + 2 * half + 10e-9, 0.0)]
            if index:
                previous = data[index - 1] * vdd
                value += [(low, previous), (low + 10e-9, bit * vdd)]
        return clock, value

    def pwl(points):
        return "pwl(" + " ".join(f"{moment:.9g} {level:g}" for moment, level in points) + ")"

    # inverter: shaping stage, driver with fanout 4, measured stage loaded with four inv_1
    slow_clock, slow_data = pulses(KIT_SLOW_HALF, KIT_SLOW_DATA, 0.0)
    fast_clock, fast_data = pulses(KIT_CLOCK / 2, KIT_DATA, 0.0)
    lines += [f"vinv vi 0 {pwl(slow_clock)}", cell("inv_1", "ia", "vi", "ia"), cell("inv_1", "ib", "ia", "ib"),
              cell("inv_1", "ic", "ib", "ic")]
    lines += [cell("inv_1", f"lb{load}", "ib", f"olb{load}") for load in range(3)]
    lines += [cell("inv_1", f"lc{load}", "ic", f"olc{load}") for load in range(4)]
    # flops: clock and data through buf_2, Q loaded with four inv_1
    for label, clock, data in (("f", fast_clock, fast_data), ("s", slow_clock, slow_data)):
        lines += [f"vc{label} c{label}i 0 {pwl(clock)}", f"vd{label} d{label}i 0 {pwl(data)}",
                  cell("buf_2", f"bc{label}", f"c{label}i", f"c{label}"), cell("buf_2", f"bd{label}", f"d{label}i", f"d{label}"),
                  f"xff{label} c{label} d{label} 0 0 k k q{label} sky130_fd_sc_hd__dfxtp_1"]
        lines += [cell("inv_1", f"lq{label}{load}", f"q{label}", f"oq{label}{load}") for load in range(4)]
    nodes = ["v(ib)", "v(ic)", "v(cf)", "v(df)", "v(qf)", "v(cs)", "v(ds)", "v(qs)"]
    stop = 2 * KIT_SLOW_HALF * len(KIT_SLOW_DATA) + KIT_SLOW_HALF
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(nodes)}",
              f"tran 10n {stop:g} 0 {KIT_CLOCK / 40:g}", f"wrdata {out} {' '.join(nodes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# Runs

def run(deck_path, outputs):
    """One ngspice run on one thread; fails on a non-zero exit, an error line or a missing output."""
    log, start = deck_path.with_suffix(".log"), datetime.datetime.now()
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "OMP_NUM_THREADS": "1"}, cwd=deck_path.parent)
    text = log.read_text(errors="replace")
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if done.returncode or errors:
        raise MeasureError(f"{deck_path}: ngspice failed (exit {done.returncode}): {'; '.join(errors[:3])}")
    for output in outputs:
        if not pathlib.Path(output).is_file():
            raise MeasureError(f"{deck_path}: no output {output}")
    seconds = (datetime.datetime.now() - start).total_seconds()
    print(f"{deck_path.relative_to(deck_path.parent.parent)}: {seconds:.0f} s", flush=True)
    return deck_path


# Results

def dc_results(folder):
    """{(device, corner, vdd, length): (vgs, |Id| at Vds=VDD, |Id| at Vds=VDD/2)} at W = 1 um, and
    {(device, corner, vdd, width): |Id|/W at |Vgs| = |Vds| = VDD} at the shortest length."""
    results, widths = {}, {}
    for corner, _, _ in CORNERS:
        for vdd in VDDS:
            code = f"{round(vdd * 100)}"
            for polarity in "np":
                data = measure.read_wrdata(folder / corner / f"dc_{polarity}_{code}.txt")
                vgs = np.abs(data["v-sweep"])
                if abs(vgs[0]) > 1e-9 or abs(vgs[-1] - vdd) > 1e-6 or len(vgs) < round(vdd / STEP):
                    raise MeasureError(f"{corner} {vdd} V: the {polarity} sweep does not run from 0 to VDD")
                for device, device_polarity, _, _ in DEVICES:
                    if device_polarity != polarity:
                        continue
                    for length in lengths_of(device):
                        label = tag(device, length)
                        full, half = data[f"i(vf_{label})"], data[f"i(vh_{label})"]
                        sign = 1 if polarity == "n" else -1
                        if np.any(sign * full[1:] <= 0) or np.any(sign * half[1:] <= 0):
                            raise MeasureError(f"{corner} {vdd} V {device} L={length}: drain current of the wrong sign")
                        results[(device, corner, vdd, length)] = (vgs, np.abs(full), np.abs(half))
                    for width in WIDTHS:
                        current = data[f"i(vw_{tag(device, next(e[3] for e in DEVICES if e[0] == device))}_w{round(width * 100)})"][-1]
                        if (current <= 0) if polarity == "n" else (current >= 0):
                            raise MeasureError(f"{corner} {vdd} V {device} W={width}: drain current of the wrong sign")
                        widths[(device, corner, vdd, width)] = abs(float(current)) / width
    return results, widths


def cap_results(folder):
    """{(device, corner, length): dict of arrays against bias}, in F per um of width."""
    results = {}
    for corner, _, _ in CORNERS:
        rows = [measure.read_wrdata(folder / corner / f"cap_{index:02d}.txt") for index in range(len(CAP_BIASES))]
        for device, _, _, shortest in DEVICES:
            for length in [length for length in CAP_LENGTHS if length >= shortest - 1e-9]:
                label = tag(device, length)
                pick = lambda kind: np.array([measure.capacitance(row[f"imag(i(v{kind}_{label}))"][0], CAP_FREQUENCY) for row in rows])  # noqa: E731,B023
                results[(device, corner, length)] = {"bias": np.array(CAP_BIASES), "cgg": pick("g"), "cdd": pick("d"), "cdb": pick("b")}
    return results


def fo4_results(path, chains, half):
    """(tpHL, tpLH) of the measured stage of every chain, checking that each edge settles before the next."""
    data = measure.read_wrdata(path)
    time, out = data["time"], []
    for index, (vdd, _) in enumerate(chains):
        vin, vout = data[f"v(b{index})"], data[f"v(c{index})"]
        rise, fall = 0.1 * half, 1.1 * half
        if not (measure.settled(time, vout, fall, 0.0, vdd) and measure.settled(time, vout, time[-1], vdd, vdd)):
            raise MeasureError(f"{path}: chain {index} at {vdd} V has not settled within {half:g} s")
        falling = measure.stage_delay(time, vin, vout, vdd, "rise", rise)
        rising = measure.stage_delay(time, vin, vout, vdd, "fall", fall)
        out.append((falling, rising))
    return out


def equal_edges_width(widths, delays):
    """The smallest PMOS width where tpLH = tpHL, interpolated in log width between the widths tried."""
    if len(widths) != len(delays) or len(widths) < 2:
        raise MeasureError("widths and delays must be equal, two or more")
    if any(not (falling > 0 and rising > 0) for falling, rising in delays):
        raise MeasureError("delays must be positive")
    skew = [math.log(rising / falling) for falling, rising in delays]
    for index in range(1, len(widths)):
        if skew[index] == 0:
            return widths[index]
        if (skew[index - 1] > 0) != (skew[index] > 0):
            x0, x1 = math.log(widths[index - 1]), math.log(widths[index])
            return math.exp(x0 + skew[index - 1] * (x1 - x0) / (skew[index - 1] - skew[index]))
    raise MeasureError(f"no PMOS width in {widths} gives equal edges (log tpLH/tpHL {skew})")


def kit_results(path):
    data = measure.read_wrdata(path)
    time, vdd = data["time"], KIT_VDD
    out = {}
    # inverter: input rises and falls with the slow clock
    rise, fall = KIT_SLOW_HALF, 2 * KIT_SLOW_HALF
    for edge, start, final in (("fall", rise, 0.0), ("rise", fall, vdd)):
        if not measure.settled(time, data["v(ic)"], start + KIT_SLOW_HALF - 20e-9, final, vdd):
            raise MeasureError(f"{path}: inv_1 has not settled within {KIT_SLOW_HALF:g} s")
        out[f"inv_{edge}"] = measure.stage_delay(time, data["v(ib)"], data["v(ic)"], vdd, "rise" if edge == "fall" else "fall", start)
    # slow-clock flop: clock-to-Q at edge 1 (Q rises) and edge 2 (Q falls)
    for label, bits, half in (("s", KIT_SLOW_DATA, KIT_SLOW_HALF), ("f", KIT_DATA, KIT_CLOCK / 2)):
        result = measure.flop_captures(time, data[f"v(c{label})"], data[f"v(q{label})"], bits, half, vdd)
        out[f"{label}_correct"], out[f"{label}_pulses"], out[f"{label}_count"] = result["captures"], result["pulses"], len(bits) - 1
        if label == "s" and result["captures"] != len(bits) - 1:
            raise MeasureError(f"{path}: dfxtp_1 misses edges of the {2 * half:g} s clock, so clock-to-Q is not measured")
        out[f"{label}_clk_q_rise"], out[f"{label}_clk_q_fall"] = result["rise"], result["fall"]
    return out


# Writing

def write_csv(name, fields, rows, when):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / name
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by char/tables.py (make tables) on {when}; schematic-level ngspice runs, do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(fields)
        for row in rows:
            writer.writerow([_cell(value) for value in row])
    return path


def _cell(value):
    if isinstance(value, float):
        return "" if math.isnan(value) else f"{value:.4g}"
    return value


def plain(value):
    """Three significant digits without an exponent, for table cells."""
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def si(value, unit):
    """A value with an SI prefix, three significant digits."""
    if value is None or (isinstance(value, float) and math.isnan(value)):
        return "n/a"
    if value == 0:
        return f"0 {unit}"
    for scale, prefix in ((1e-18, "a"), (1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


# Main

def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once, each on one thread")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build/char")
    parser.add_argument("--reuse", action="store_true", help="write the tables from the results already in the build folder")
    arguments = parser.parse_args()
    runner = (lambda deck_path, outputs: deck_path) if arguments.reuse else run
    build = arguments.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    cells = build / "kit_cells.spice"
    kit_cells(cells)

    def deck(path, text):
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        return path

    sizing_chains = [(SIZING_VDD, width) for width in SIZING_WIDTHS]
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        sizing = pool.submit(runner, deck(build / "sizing/fo4.sp", fo4_deck("Device tables: FO4 PMOS sizing at tt", "tt", 27, sizing_chains,
                                                                         FO4_HALF["tt"], build / "sizing/fo4.txt")), [build / "sizing/fo4.txt"])
        jobs = []
        for corner in CORNERS:
            folder = build / corner[0]
            jobs.append(pool.submit(runner, deck(folder / "dc.sp", dc_deck(corner, folder)),
                                    [folder / f"dc_{p}_{round(v * 100)}.txt" for p in "np" for v in VDDS]))
        for corner in CORNERS:
            folder = build / corner[0]
            jobs.append(pool.submit(runner, deck(folder / "kit.sp", kit_deck(corner, cells, folder / "kit.txt")), [folder / "kit.txt"]))
            jobs.append(pool.submit(runner, deck(folder / "cap.sp", cap_deck(corner, folder)),
                                    [folder / f"cap_{index:02d}.txt" for index in range(len(CAP_BIASES))]))
        sizing.result()
        sizing_delays = fo4_results(build / "sizing/fo4.txt", sizing_chains, FO4_HALF["tt"])
        width = round(equal_edges_width(SIZING_WIDTHS, sizing_delays), 2)
        fo4_chains = [(vdd, value) for vdd in VDDS for value in (width, UNIT_WIDTH)]
        for corner in CORNERS:
            folder = build / corner[0]
            jobs.append(pool.submit(runner, deck(folder / "fo4.sp", fo4_deck(f"Device tables: FO4 at {corner[0]}", corner[1], corner[2], fo4_chains,
                                                                          FO4_HALF[corner[0]], folder / "fo4.txt")), [folder / "fo4.txt"]))
        for job in jobs:
            job.result()
    when = datetime.datetime.fromtimestamp(max(path.stat().st_mtime for path in build.rglob("*.txt"))).astimezone().strftime("%Y-%m-%d %H:%M %Z")

    dc, widths = dc_results(build)
    caps = cap_results(build)
    fo4 = {corner: fo4_results(build / corner / "fo4.txt", fo4_chains, FO4_HALF[corner]) for corner, _, _ in CORNERS}
    kit = {corner: kit_results(build / corner / "kit.txt") for corner, _, _ in CORNERS}
    report(dc, widths, caps, fo4, fo4_chains, sizing_delays, kit, width, when)


def report(dc, widths, caps, fo4, fo4_chains, sizing_delays, kit, width, when):
    temps = {name: temp for name, _, temp in CORNERS}

    # current density and off current
    on, off = {}, {}
    for device, _, _, _ in DEVICES:
        for corner, _, _ in CORNERS:
            for vdd in VDDS:
                for length in lengths_of(device):
                    _, full, _ = dc[(device, corner, vdd, length)]
                    on[(device, corner, vdd, length)], off[(device, corner, vdd, length)] = float(full[-1]), float(full[0])
    keys = [(device, corner, vdd) for device, _, _, _ in DEVICES for corner, _, _ in CORNERS for vdd in VDDS]
    fields = ["device", "corner", "temp_c", "vdd_v"]
    for name, table in (("id_vs_l.csv", on), ("ioff_vs_l.csv", off)):
        write_csv(name, fields + [f"l_{length:g}_um_a_per_um" for length in LENGTHS],
                  [[*key[:2], temps[key[1]], key[2]] + [table.get((*key, length), math.nan) for length in LENGTHS] for key in keys], when)
    write_csv("id_vs_w.csv", fields + ["l_um"] + [f"w_{width:g}_um_a_per_um" for width in WIDTHS],
              [[*key[:2], temps[key[1]], key[2], lengths_of(key[0])[0]] + [widths[(*key, width)] for width in WIDTHS] for key in keys], when)

    # gm/ID at the shortest length and at the length of most current (ss_cold, 0.55 V)
    chosen, gmid_rows = {}, {}
    for device, _, _, shortest in DEVICES:
        lengths = lengths_of(device)
        best = measure.best_length(lengths, [on[(device, "ss_cold", 0.55, length)] for length in lengths])
        chosen[device] = sorted({shortest, best})
        rows = []
        for length in chosen[device]:
            for corner, _, temp in CORNERS:
                for vdd in VDDS:
                    vgs, _, half = dc[(device, corner, vdd, length)]
                    ratio = measure.gm_over_id(vgs[1:], half[1:])
                    rows.append([device, length, corner, temp, vdd, float(np.max(ratio)), float(ratio[-1]), float(half[-1])]
                                + measure.on_log_grid(GMID_GRID, half[1:], ratio))
        gmid_rows[device] = rows
        write_csv(f"gmid_{device}.csv", ["device", "l_um", "corner", "temp_c", "vdd_v", "gmid_peak_per_v", "gmid_at_vdd_per_v", "id_at_vdd_a_per_um"]
                  + [f"gmid_at_{value:.0e}_a_per_um" for value in GMID_GRID], rows, when)

    # capacitances
    cap_rows = []
    for (device, corner, length), entry in caps.items():
        for vdd in VDDS:
            index = CAP_BIASES.index(round(vdd, 2))
            average = measure.mean_over(entry["bias"], entry["cgg"], vdd)
            cap_rows.append([device, corner, temps[corner], vdd, length, entry["cgg"][0] * 1e15, entry["cgg"][index] * 1e15, average * 1e15,
                             entry["cdb"][0] * 1e15, entry["cdb"][index] * 1e15, entry["cdd"][0] * 1e15, entry["cdd"][index] * 1e15])
    write_csv("caps.csv", ["device", "corner", "temp_c", "vdd_v", "l_um", "cgg_off_ff_per_um", "cgg_on_ff_per_um", "cgg_mean_ff_per_um",
                           "cdb_0v_ff_per_um", "cdb_vdd_ff_per_um", "cdd_off_0v_ff_per_um", "cdd_off_vdd_ff_per_um"], cap_rows, when)
    cap = {(row[0], row[1], row[3], row[4]): row for row in cap_rows}

    # FO4
    sizing_rows = [["tt", 27, SIZING_VDD, 1.0, value, falling * 1e9, rising * 1e9, 0.5 * (falling + rising) * 1e9]
                   for value, (falling, rising) in zip(SIZING_WIDTHS, sizing_delays)]
    write_csv("fo4_sizing.csv", ["corner", "temp_c", "vdd_v", "wn_um", "wp_um", "tphl_ns", "tplh_ns", "fo4_ns"], sizing_rows, when)
    fo4_rows = []
    for corner, _, temp in CORNERS:
        for (vdd, value), (falling, rising) in zip(fo4_chains, fo4[corner]):
            fo4_rows.append([corner, temp, vdd, 1.0, value, falling * 1e9, rising * 1e9, 0.5 * (falling + rising) * 1e9])
    write_csv("fo4.csv", ["corner", "temp_c", "vdd_v", "wn_um", "wp_um", "tphl_ns", "tplh_ns", "fo4_ns"], fo4_rows, when)

    # kit cells
    kit_rows = []
    for corner, _, temp in CORNERS:
        result = kit[corner]
        kit_rows.append([corner, temp, KIT_VDD, result["inv_fall"] * 1e9, result["inv_rise"] * 1e9, result["s_clk_q_rise"] * 1e9,
                         result["s_clk_q_fall"] * 1e9, result["f_correct"], result["f_count"], result["f_clk_q_rise"] * 1e9,
                         result["f_clk_q_fall"] * 1e9, result["f_pulses"]])
    write_csv("kit_cells.csv", ["corner", "temp_c", "vdd_v", "inv_1_fall_ns", "inv_1_rise_ns", "dfxtp_1_clk_q_rise_ns", "dfxtp_1_clk_q_fall_ns",
                                "captures_at_4us", "edges_at_4us", "clk_q_rise_at_4us_ns", "clk_q_fall_at_4us_ns", "clock_pulses_at_4us"],
              kit_rows, when)

    write_doc(on, off, widths, chosen, gmid_rows, cap, sizing_rows, fo4_rows, kit_rows, width, when)


def write_doc(on, off, widths, chosen, gmid_rows, cap, sizing_rows, fo4_rows, kit_rows, width, when):
    corners = [name for name, _, _ in CORNERS]
    temps = {name: temp for name, _, temp in CORNERS}
    labels = {name: f"{section}, {temp} C" for name, section, temp in CORNERS}
    out = ["<!-- Generated by char/tables.py (make tables); do not edit. -->", "", "# Device tables", ""]
    out += [f"These tables come from schematic-level device simulations in ngspice with the kit's models "
            f"(`sky130A/libs.tech/combined/sky130.lib.spice`), run by `make tables` on {when}. "
            f"Every device is 1 um wide with the junctions of a {DIFFUSION} um contacted diffusion "
            f"(as = ad = {DIFFUSION} W, ps = pd = 2 (W + {DIFFUSION})) unless a table gives another width. "
            f"The corners are those of the sign-off (tt at 27 C, ss, sf and fs at 0 C, ff at 70 C); "
            f"in this kit sf is fast NMOS with slow PMOS, and fs the reverse. Mismatch, wiring and layout parasitics are not included. "
            f"The full tables, at 0.55, 0.60 and 0.65 V for every corner, are in `char/tables/`.", ""]

    # current density
    out += ["## Current density against length", "",
            "Drain current per um of width at |Vgs| = |Vds| = 0.55 V, in nA/um.", ""]
    out += ["| device | L (um) | " + " | ".join(labels[name] for name in corners) + " |", "|---|---|" + "---|" * len(corners)]
    for device, _, _, _ in DEVICES:
        for length in lengths_of(device):
            out.append(f"| {device} | {length} | " + " | ".join(plain(on[(device, name, 0.55, length)] * 1e9) for name in corners) + " |")
    out.append("")
    lines = []
    for device, _, _, shortest in DEVICES:
        lengths = lengths_of(device)
        currents = [on[(device, "ss_cold", 0.55, length)] for length in lengths]
        best = lengths[int(np.argmax(currents))]
        text = f"{device} at 0.55 V, ss, 0 C: {si(on[(device, 'ss_cold', 0.55, shortest)], 'A/um')} at L = {shortest}"
        if best != shortest:
            text += f", {si(on[(device, 'ss_cold', 0.55, best)], 'A/um')} at L = {best} (the most)"
        if best != 1.0:
            text += f", {si(on[(device, 'ss_cold', 0.55, 1.0)], 'A/um')} at L = 1.0"
        text += "."
        lines.append(text)
    out += ["For example:", ""] + [f"- {line}" for line in lines] + [""]
    ratio = {corner: on[("nfet_01v8", corner, 0.55, 0.15)] / on[("pfet_01v8", corner, 0.55, 0.15)] for corner in corners}
    gain = {corner: on[("nfet_01v8", corner, 0.55, 0.8)] / on[("nfet_01v8", corner, 0.55, 0.15)] for corner in corners}
    drop = {corner: on[("pfet_01v8", corner, 0.55, 0.35)] / on[("pfet_01v8", corner, 0.55, 0.15)] for corner in corners}
    out += ["Near 0.55 V the NMOS shows the reverse short-channel effect. The current of nfet_01v8 at L = 0.8 over that at L = 0.15 is "
            + ", ".join(f"{gain[name]:.2g} at {labels[name]}" for name in corners)
            + ". The pfet_01v8 falls steeply with length instead, and keeps "
            + ", ".join(f"{drop[name]:.2g}" for name in corners) + " of its L = 0.15 current at L = 0.35, in the same order. "
            "At L = 0.15 the nfet_01v8 to pfet_01v8 ratio is "
            + ", ".join(f"{ratio[name]:.2g} at {labels[name]}" for name in corners) + ".", ""]

    # width
    out += ["## Current density against width", "",
            "Near threshold the current per um is not constant with width, since the threshold of these models depends on W. "
            "A narrow nfet_01v8 is much weaker per um, and a wide pfet_01v8 gains much less than its width. Drain current per um at |Vgs| = |Vds| = 0.55 V and the shortest length, in nA/um, "
            "at ss, 0 C (tt, 27 C in brackets).", ""]
    out += ["| device | L (um) | " + " | ".join(f"W = {value}" for value in WIDTHS) + " |", "|---|---|" + "---|" * len(WIDTHS)]
    for device, _, _, shortest in DEVICES:
        out.append(f"| {device} | {shortest} | " + " | ".join(f"{plain(widths[(device, 'ss_cold', 0.55, value)] * 1e9)} "
                                                          f"({plain(widths[(device, 'tt', 0.55, value)] * 1e9)})" for value in WIDTHS) + " |")
    out.append("")

    # off current
    out += ["## Off current at ff, 70 C, 0.65 V", "",
            "Drain current per um of width at Vgs = 0, |Vds| = 0.65 V (channel, junction and GIDL), in pA/um.", ""]
    out += ["| device | " + " | ".join(f"L = {length}" for length in LENGTHS) + " |", "|---|" + "---|" * len(LENGTHS)]
    for device, _, _, _ in DEVICES:
        values = [plain(off[(device, 'ff_hot', 0.65, length)] * 1e12) if length in lengths_of(device) else "" for length in LENGTHS]
        out.append(f"| {device} | " + " | ".join(values) + " |")
    out.append("")

    # gm/ID
    out += ["## gm/ID", "",
            "From a Vgs sweep at |Vds| = VDD/2, at the shortest length and at the length of most current at ss, 0 C, 0.55 V. "
            "The peak is the weak-inversion value; the other column is at |Vgs| = VDD.", ""]
    out += ["| device | L (um) | peak at tt 0.60 V (1/V) | at Vgs = VDD, tt 0.60 V (1/V) | Id/W there (nA/um) | peak at ss 0.55 V | at Vgs = VDD, ss 0.55 V |",
            "|---|---|---|---|---|---|---|"]
    for device, _, _, _ in DEVICES:
        for length in chosen[device]:
            row_tt = next(row for row in gmid_rows[device] if row[1] == length and row[2] == "tt" and row[4] == 0.60)
            row_ss = next(row for row in gmid_rows[device] if row[1] == length and row[2] == "ss_cold" and row[4] == 0.55)
            out.append(f"| {device} | {length} | {row_tt[5]:.3g} | {row_tt[6]:.3g} | {plain(row_tt[7] * 1e9)} | {row_ss[5]:.3g} | {row_ss[6]:.3g} |")
    out.append("")

    # capacitance
    out += ["## Capacitance", "",
            f"Small-signal values at {CAP_FREQUENCY / 1e6:g} MHz, tt, 27 C, in fF per um of width. Cgg is the gate's total capacitance "
            "at Vds = 0, off (Vgs = 0), on (|Vgs| = 0.6 V) and averaged over 0 to 0.6 V (the switching charge over the swing). "
            "Cdb is the drain junction of an off device at 0 and 0.6 V of reverse bias; Cdd adds the gate overlap.", ""]
    out += ["| device | L (um) | Cgg off | Cgg on | Cgg mean | Cdb at 0 V | Cdb at 0.6 V | Cdd at 0.6 V |", "|---|---|---|---|---|---|---|---|"]
    for key, row in cap.items():
        if key[1] == "tt" and key[2] == 0.60:
            out.append(f"| {row[0]} | {row[4]} | {row[5]:.3g} | {row[6]:.3g} | {row[7]:.3g} | {row[8]:.3g} | {row[9]:.3g} | {row[11]:.3g} |")
    out.append("")

    # FO4
    unit = next(row for row in sizing_rows if row[4] == UNIT_WIDTH)
    faster, slower = ("rise", "fall") if sizing_rows[0][6] < sizing_rows[0][5] else ("fall", "rise")
    out += ["## FO4 delay", "",
            "An inverter of nfet_01v8 1/0.15 and a pfet_01v8 of width Wp and L = 0.15, driven by a like stage with fanout 4 and "
            f"loaded with four like inverters. At tt, 27 C, {SIZING_VDD} V the {faster} is faster than the {slower} for every Wp tried below "
            f"{width} um (with Wp = {UNIT_WIDTH:g}: fall {unit[5]:.3g} ns, rise {unit[6]:.3g} ns), because the PMOS current per um "
            f"drops with width; equal edges take Wp = {width} um. The table gives the average of the falling and rising delays in ns "
            f"(fall / rise in brackets) for that inverter and for Wp = {UNIT_WIDTH:g}.", ""]
    for value in (width, UNIT_WIDTH):
        out += [f"Wp = {value:g} um:", "", "| corner | " + " | ".join(f"{vdd:.2f} V" for vdd in VDDS) + " |", "|---|" + "---|" * len(VDDS)]
        for name in corners:
            rows = [row for row in fo4_rows if row[0] == name and row[4] == value]
            out.append(f"| {labels[name]} | " + " | ".join(f"{row[7]:.3g} ({row[5]:.3g} / {row[6]:.3g})" for row in rows) + " |")
        out.append("")

    # kit cells
    out += ["## Kit standard cells at 0.55 V", "",
            "sky130_fd_sc_hd__inv_1 loaded with four inv_1 and driven by an inv_1 with the same load; sky130_fd_sc_hd__dfxtp_1 with "
            "clock and data through buf_2 and Q loaded with four inv_1, every cell on 0.55 V. Clock-to-Q is taken at a "
            f"{2 * KIT_SLOW_HALF * 1e3:g} ms clock. At a 4 us clock (250 kHz, data changing at the clock's fall) the table gives "
            "the clock edges that reach the flop as a full pulse (through 50% up and down within the period) and the edges "
            "after which Q holds the new data by the next edge. Delays run from the 50% point of the driving cell's output, so a slow "
            "edge of the driver also lengthens the measured one. The cells pull up with pfet_01v8_hvt; junction areas of a "
            f"{DIFFUSION} um diffusion were added to the kit's netlist. The flop's four 0.36 um special_nfet_01v8 pass devices have no model "
            "in the kit's combined library and are simulated as nfet_01v8 at its narrowest bin, 0.42 um.", ""]
    out += ["| corner | inv_1 fall | inv_1 rise | dfxtp_1 clock-to-Q rise | dfxtp_1 clock-to-Q fall | clock pulses at 4 us | captures at 4 us |",
            "|---|---|---|---|---|---|---|"]
    for row in kit_rows:
        out.append(f"| {labels[row[0]]} | {si(row[3] * 1e-9, 's')} | {si(row[4] * 1e-9, 's')} | {si(row[5] * 1e-9, 's')} | "
                   f"{si(row[6] * 1e-9, 's')} | {row[11]} of {row[8]} | {row[7]} of {row[8]} |")
    out.append("")
    worst = max(kit_rows, key=lambda row: max(row[4], row[3]) if not math.isnan(row[4]) else math.inf)
    out += [f"The slowest inv_1 edge is {si(max(worst[3], worst[4]) * 1e-9, 's')} at {labels[worst[0]]}, so logic built from the kit's cells "
            "belongs on VDDD, not on the 0.55 V core supply.", ""]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(out))


if __name__ == "__main__":
    main()
