#!/usr/bin/env python3
"""Monte Carlo tables of the cell's read port and of the read buffer's first stage, from plain ngspice runs."""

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
BITCELL = ROOT / "cells/bitcell.spice"
READBUF = ROOT / "cells/readbuf.spice"
TABLES = ROOT / "char/tables"
DOC = ROOT / "docs/read-port.md"
GENERATOR = "char/readport.py (make readport)"

# name, model section, temperature (C), VDD, cwire, VDDD, as in the sign-off's corners
CORNERS = [("tt", "tt", 27, 0.60, 1.0, 1.8), ("ss_cold", "ss", 0, 0.55, 1.11, 1.6), ("ff_hot", "ff", 70, 0.65, 0.89, 1.95),
           ("sf_cold", "sf", 0, 0.55, 1.0, 1.6), ("fs_cold", "fs", 0, 0.55, 1.0, 1.95)]
PORT_SIZES = [(0.6, 0.35), (1.2, 0.35), (1.2, 0.5), (2.0, 0.5), (3.0, 0.5), (2.0, 0.8)]  # W/L of MR1, MR2 and MR3 (um)
STAGE_SIZES = [(0.42, 0.35), (0.84, 0.35), (1.0, 0.5), (2.0, 0.5)]  # W/L of the first stage's XMN1 (um)
STACK = ("XMR1", "XMR3", "XMR2")
STAGE_DEVICES = ("XMN1", "XMP1", "XMR", "Co1", "XMP2", "XMN2")
SAMPLES = 150
PORT_SEED = 11
STAGE_SEED = 23
REPEAT_SAMPLES = 12
SIGMAS = 4.0
PORTS = 64  # read ports on a bitline
WIRE = 0.6e-15  # bitline wire a cell (F)
SWING = 0.4  # bitline swing over VDD
SWING_POINTS = 5  # RBL biases from VDD down to (1 - SWING) VDD for the charge-averaged port load
VGND_LEVELS = [0.0, 0.1, 0.2]
SWEEP_STEP = 0.001  # RBL sweep step of the stage (V)
FREQUENCY = 1e6
HELD = 0.9  # q at least this share of VDD, and qb at most 1 - HELD of it, in every sample
OPTIONS = "klu gmin=1e-18 abstol=1e-16"


# Subcircuits from the project's cells

def _block(text, name, path):
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text)
    if not found:
        raise MeasureError(f"{path}: no subcircuit {name}")
    return found.group(0)


def _device(lines, name, path):
    found = [index for index, line in enumerate(lines) if line.split() and line.split()[0].lower() == name.lower()]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} lines of {name}, one expected")
    return found[0]


def _values(line):
    return {key.lower(): float(value) for key, value in re.findall(r"\b(w|l|as|ad|ps|pd)=([\d.eE+-]+)", line)}


def resize(line, width, length):
    """A device line at a new W/L; each junction keeps the diffusion length of the line's own as/ps (ad/pd), and its
    perimeter the same count of gate-width edges, so a shared diffusion stays shared."""
    old = _values(line)
    if not all(key in old for key in ("w", "l", "as", "ad", "ps", "pd")):
        raise MeasureError(f"device without w, l, as, ad, ps and pd: {line.strip()}")
    new = {"w": width, "l": length}
    for area, perimeter in (("as", "ps"), ("ad", "pd")):
        depth = old[area] / old["w"]
        edges = (old[perimeter] - 2 * depth) / old["w"]
        new[area], new[perimeter] = depth * width, edges * width + 2 * depth
    for key, value in new.items():
        line = re.sub(rf"\b{key}=[\d.eE+-]+", f"{key}={value:.6g}", line)
    return line


def port_cell(width, length, path=BITCELL):
    """The bitcell's subcircuit text, named readcell, with the read stack at W/L."""
    block = _block(pathlib.Path(path).read_text(), "bitcell", path)
    lines = block.splitlines()
    lines[0] = re.sub(r"(?i)^\.subckt\s+bitcell\b", ".subckt readcell", lines[0])
    lines[-1] = ".ends readcell"
    for name in STACK:
        index = _device(lines, name, path)
        if "sky130_fd_pr__nfet_01v8_lvt" not in lines[index]:
            raise MeasureError(f"{path}: {name} is not an nfet_01v8_lvt")
        lines[index] = resize(lines[index], width, length)
    return "\n".join(lines)


def stage_cell(width, length, path=READBUF):
    """The read buffer's first stage and the inverter it drives, copied from its subcircuit, XMN1 at W/L."""
    block = _block(pathlib.Path(path).read_text(), "readbuf", path)
    lines = block.splitlines()
    body = []
    for name in STAGE_DEVICES:
        line = lines[_device(lines, name, path)]
        body.append(resize(line, width, length) if name == "XMN1" else line)
    nodes = {node.lower() for line in body for node in line.split()[1:3 if line[0] in "Cc" else 5]}
    if nodes - {"rbl", "vgnd", "pre_n", "o1", "o2", "rvdd", "vdd", "vss"}:
        raise MeasureError(f"{path}: the first stage reaches nodes {sorted(nodes)} beyond its own")
    return "\n".join([".subckt stage RBL VGND PRE_N o2 RVDD VDD VSS"] + body + [".ends stage"])


# Decks

def header(title, section, temp, cwire, seed, mismatch=True):
    lines = [title, f".lib {MODELS} {section}"]
    if mismatch:
        lines.append(".param mc_mm_switch=1")
    # gmin sits across every junction: the default 1e-12 S would add 0.6 pA to each off current
    return lines + [f".param cwire={cwire}", f".temp {temp}", f".option {OPTIONS} seed={seed}", ""]


def swing_biases(vdd):
    return [vdd * (1 - SWING * index / (SWING_POINTS - 1)) for index in range(SWING_POINTS)]


def port_deck(corner, size, folder, samples=SAMPLES, seed=PORT_SEED, mismatch=True):
    """Every sample is its own instance of the cell, holding q = 1, RWL at VDD, its RBL at VDD/2 through its own
    source. Then the RWL load (small signal at VDD, all cells) and one idle port's RBL load over the swing."""
    name, section, temp, vdd, cwire, vddd = corner
    width, length = size
    lines = header(f"Read port Monte Carlo: stack {width:g}/{length:g} at {name}", section, temp, cwire, seed, mismatch)
    lines += [port_cell(width, length), ""]
    lines += [f"vvdd vdd 0 {vdd}", f"vrvdd rvdd 0 {vdd}", f"vwwlb wwlb 0 {vddd}", f"vwbl wbl 0 {vdd}",
              f"vrwl rwl 0 dc {vdd} ac 0", f"vrblc rblc 0 dc {vdd / 2:g} ac 0", ""]
    currents, states = [], []
    for index in range(samples):
        lines += [f"vrbl{index} rblc rbl{index} 0", f"xc{index} wwlb rwl wbl wbl rbl{index} rvdd vdd 0 readcell",
                  f".nodeset v(xc{index}.q)={vdd} v(xc{index}.qb)=0"]
        currents.append(f"i(vrbl{index})")
        states += [f"v(xc{index}.q)", f"v(xc{index}.qb)"]
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              f"wrdata {folder}/port_op.txt {' '.join(currents + states)}",
              "alter @vrwl[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata {folder}/port_rwl.txt imag(i(vrwl))",
              "alter @vrwl[acmag] = 0", "alter vrwl dc = 0", "alter @vrblc[acmag] = 1"]
    for index, bias in enumerate(swing_biases(vdd)):
        lines += [f"alter vrblc dc = {bias:.6g}", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"wrdata {folder}/port_rbl_{index}.txt imag(i(vrblc))"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def port_outputs(folder):
    return [folder / "port_op.txt", folder / "port_rwl.txt"] + [folder / f"port_rbl_{index}.txt" for index in range(SWING_POINTS)]


def stage_deck(corner, size, folder, samples=SAMPLES, seed=STAGE_SEED):
    """Every sample is its own copy of the stage and of stage 2, all on one RBL and VGND; RBL swept from 0 to VDD at
    each VGND level, then the input load on RBL at VDD with VGND at 0 (all copies)."""
    name, section, temp, vdd, cwire, _ = corner
    width, length = size
    lines = header(f"Read buffer stage 1 Monte Carlo: XMN1 {width:g}/{length:g} at {name}", section, temp, cwire, seed)
    lines += [stage_cell(width, length), ""]
    lines += [f"vvdd vdd 0 {vdd}", f"vrvdd rvdd 0 {vdd}", f"vpre pre_n 0 {vdd}", "vvgnd vgnd 0 0", "vrbl rbl 0 dc 0 ac 0", ""]
    outputs = []
    for index in range(samples):
        lines.append(f"xs{index} rbl vgnd pre_n o2_{index} rvdd vdd 0 stage")
        outputs.append(f"v(o2_{index})")
    lines += ["", ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames"]
    for index, level in enumerate(VGND_LEVELS):
        lines += [f"alter vvgnd dc = {level}", f"dc vrbl 0 {vdd} {SWEEP_STEP}", f"wrdata {folder}/stage_vgnd_{index}.txt {' '.join(outputs)}"]
    lines += ["alter vvgnd dc = 0", f"alter vrbl dc = {vdd}", "alter @vrbl[acmag] = 1", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}",
              f"wrdata {folder}/stage_cin.txt imag(i(vrbl))", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stage_outputs(folder):
    return [folder / f"stage_vgnd_{index}.txt" for index in range(len(VGND_LEVELS))] + [folder / "stage_cin.txt"]


# Runs

def run(deck_path, outputs):
    """One ngspice run on one thread; fails on a non-zero exit, an error line, an operating point that fell back to a
    transient, or a missing output."""
    log, start = deck_path.with_suffix(".log"), datetime.datetime.now()
    for output in outputs:
        pathlib.Path(output).unlink(missing_ok=True)
    with open(log, "w") as handle:
        done = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=handle, stderr=subprocess.STDOUT,
                              env={**os.environ, "OMP_NUM_THREADS": "1"}, cwd=deck_path.parent)
    check_log(log.read_text(errors="replace"), done.returncode, deck_path)
    for output in outputs:
        if not pathlib.Path(output).is_file():
            raise MeasureError(f"{deck_path}: no output {output}")
    seconds = (datetime.datetime.now() - start).total_seconds()
    with open(log, "a") as handle:
        handle.write(f"Wall time of the run: {seconds:.1f} s\n")
    print(f"{deck_path.parent.name}/{deck_path.name}: {seconds:.0f} s", flush=True)
    return seconds


def logged_seconds(deck_path, outputs):
    """The wall time that an earlier run wrote at the end of its log, for tables written again from its results."""
    found = re.search(r"Wall time of the run: ([\d.]+) s", deck_path.with_suffix(".log").read_text(errors="replace"))
    if not found:
        raise MeasureError(f"{deck_path}: no finished run in its log")
    return float(found.group(1))


def check_log(text, code, deck_path):
    errors = [line for line in text.splitlines() if re.match(r"\s*(Error|ERROR)\b", line)]
    if code or errors:
        raise MeasureError(f"{deck_path}: ngspice failed (exit {code}): {'; '.join(errors[:3])}")
    if re.search(r"(?i)transient op|gmin stepping failed|source stepping failed|timestep too small", text):
        raise MeasureError(f"{deck_path}: the operating point did not converge directly")


# Measurements

def spread(values, sigmas=SIGMAS):
    """Mean, sample sigma, sigma over mean and mean minus `sigmas` sigma of a set of positive samples."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2:
        raise MeasureError("a spread needs two samples or more")
    if not np.all(np.isfinite(values)):
        raise MeasureError("a sample is not finite")
    mean, sigma = float(np.mean(values)), float(np.std(values, ddof=1))
    if mean <= 0:
        raise MeasureError(f"mean {mean:g} is not positive")
    return {"mean": mean, "sigma": sigma, "ratio": sigma / mean, "low": mean - sigmas * sigma}


def distinct(values, relative=1e-9):
    """Fails where two samples agree within `relative`: instances that share one mismatch draw."""
    ordered = np.sort(np.asarray(values, dtype=float))
    gaps = np.diff(ordered) <= relative * np.maximum(np.abs(ordered[1:]), 1e-30)
    if np.any(gaps):
        raise MeasureError(f"{int(np.sum(gaps))} pairs of samples are equal: the instances share a mismatch draw")


def lowest(values):
    """(index, value) of the smallest sample."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or not len(values) or not np.all(np.isfinite(values)):
        raise MeasureError("lowest needs finite samples")
    index = int(np.argmin(values))
    return index, float(values[index])


def worst_corner(entries):
    """The (corner, value) of the largest value, the first such corner where two are equal."""
    if not entries or any(not math.isfinite(value) for _, value in entries):
        raise MeasureError("worst corner needs finite values")
    top = max(value for _, value in entries)
    return next((corner, value) for corner, value in entries if value == top)


def swing_time(capacitance, vdd, current, swing=SWING):
    """Time for a current to move a capacitance by `swing` of VDD."""
    if not (capacitance > 0 and vdd > 0 and 0 < swing <= 1):
        raise MeasureError("capacitance, VDD and swing must be positive")
    if not current > 0:
        raise MeasureError(f"current {current:g} A does not discharge the line")
    return capacitance * swing * vdd / current


def bitline_load(port, ports=PORTS, wire=WIRE):
    if not port > 0:
        raise MeasureError(f"port load {port:g} F is not positive")
    return ports * (port + wire)


def held(q, qb, vdd, share=HELD):
    """Indices of the samples whose latch does not hold q = 1: q below share * VDD or qb above (1 - share) * VDD."""
    q, qb = np.asarray(q, dtype=float), np.asarray(qb, dtype=float)
    if q.shape != qb.shape or not len(q) or not (np.all(np.isfinite(q)) and np.all(np.isfinite(qb))):
        raise MeasureError("q and qb must be equal finite sets")
    return [int(index) for index in np.nonzero((q < share * vdd) | (qb > (1 - share) * vdd))[0]]


def ac_capacitance(path, vector, count=1):
    """Capacitance per copy from one AC point's imaginary current in a wrdata file."""
    data = measure.read_wrdata(path)
    if vector not in data or len(data[vector]) != 1:
        raise MeasureError(f"{path}: no single value of {vector}")
    return measure.capacitance(float(data[vector][0]), FREQUENCY) / count


def port_currents(folder, vdd, samples):
    """Each sample's RBL current, failing where a latch does not hold q = 1 or a current flows out of the cell."""
    data = measure.read_wrdata(folder / "port_op.txt")
    names = [f"i(vrbl{index})" for index in range(samples)]
    missing = [name for name in names + [f"v(xc{index}.{node})" for index in range(samples) for node in ("q", "qb")] if name not in data]
    if missing:
        raise MeasureError(f"{folder}: port_op.txt lacks {missing[:3]}")
    currents = np.array([float(data[name][-1]) for name in names])
    q = np.array([float(data[f"v(xc{index}.q)"][-1]) for index in range(samples)])
    qb = np.array([float(data[f"v(xc{index}.qb)"][-1]) for index in range(samples)])
    flipped = held(q, qb, vdd)
    if flipped:
        raise MeasureError(f"{folder}: samples {flipped[:10]} do not hold q = 1 (q {q[flipped[0]]:.3f} V)")
    if np.any(currents <= 0):
        raise MeasureError(f"{folder}: a sample's read current does not flow into the cell")
    return currents, q, qb


def port_results(folder, vdd, samples=SAMPLES):
    """Currents of every sample with its latch checked, the RWL load a cell and one idle port's RBL load."""
    currents, q, qb = port_currents(folder, vdd, samples)
    distinct(currents)
    loads = [ac_capacitance(folder / f"port_rbl_{index}.txt", "imag(i(vrblc))", samples) for index in range(SWING_POINTS)]
    biases = swing_biases(vdd)[::-1]
    return {"currents": currents, "q_low": float(np.min(q)), "qb_high": float(np.max(qb)),
            "rwl": ac_capacitance(folder / "port_rwl.txt", "imag(i(vrwl))", samples),
            "rbl_vdd": loads[0], "rbl": measure.mean_over(biases, loads[::-1], biases[-1])}


def trip_offsets(path, vgnd, vdd, samples=SAMPLES):
    """RBL minus VGND where each copy's stage-2 output rises through VDD/2 (o1 through stage 2's trip) as RBL rises;
    a copy that does not cross exactly once, rising, fails."""
    data = measure.read_wrdata(path)
    if "v-sweep" not in data:
        raise MeasureError(f"{path}: no sweep column")
    sweep = data["v-sweep"]
    if abs(sweep[0]) > 1e-9 or abs(sweep[-1] - vdd) > 1e-6:
        raise MeasureError(f"{path}: the RBL sweep does not run from 0 to VDD")
    out = []
    for index in range(samples):
        name = f"v(o2_{index})"
        if name not in data:
            raise MeasureError(f"{path}: no column {name}")
        wave = data[name]
        above = wave > vdd / 2
        if above[0] or not above[-1] or np.count_nonzero(np.diff(above)) != 1:
            raise MeasureError(f"{path}: copy {index} does not rise once through VDD/2 over the sweep (o2 {wave[0]:.3f} to {wave[-1]:.3f} V)")
        out.append(measure.crossing(sweep, wave, vdd / 2, "rise") - vgnd)
    return np.array(out)


# Checks of the mismatch draws

def repeat_check(build, runner, deck):
    """The same seed twice gives the same currents, another seed others, and the nominal devices one current for all."""
    corner = CORNERS[0]
    size = (2.0, 0.5)
    runs = {}
    for name, seed, mismatch in (("first", PORT_SEED, True), ("again", PORT_SEED, True), ("other", PORT_SEED + 1, True),
                                 ("nominal", PORT_SEED, False)):
        folder = build / "repeat" / name
        runner(deck(folder / "port.sp", port_deck(corner, size, folder, REPEAT_SAMPLES, seed, mismatch)), port_outputs(folder))
        runs[name] = port_currents(folder, corner[3], REPEAT_SAMPLES)[0]
    return compare_repeats(runs["first"], runs["again"], runs["other"], runs["nominal"])


def compare_repeats(first, again, other, nominal):
    first, again, other, nominal = (np.asarray(values, dtype=float) for values in (first, again, other, nominal))
    if not (first.shape == again.shape == other.shape == nominal.shape):
        raise MeasureError("repeat runs of unequal size")
    if not np.array_equal(first, again):
        raise MeasureError("the same seed gave other currents")
    if np.allclose(first, other, rtol=1e-6):
        raise MeasureError("another seed gave the same currents")
    if np.ptp(nominal) > 1e-9 * np.max(np.abs(nominal)):
        raise MeasureError("the nominal devices gave unequal currents")
    return {"samples": len(first), "same": True, "other_change": float(np.max(np.abs(other / first - 1))),
            "nominal": float(nominal[0]), "mean": float(np.mean(first))}


# Writing

def write_csv(name, fields, rows, when):
    TABLES.mkdir(parents=True, exist_ok=True)
    path = TABLES / name
    with open(path, "w", newline="") as handle:
        handle.write(f"# Generated by {GENERATOR} on {when}; schematic-level ngspice Monte Carlo, do not edit\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(fields)
        for row in rows:
            writer.writerow([f"{value:.4g}" if isinstance(value, float) else value for value in row])
    return path


# Main

def label(size):
    return f"w{round(size[0] * 1000)}_l{round(size[1] * 1000)}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, each on one thread")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build/readport")
    parser.add_argument("--reuse", action="store_true", help="write the tables from the results already in the build folder")
    arguments = parser.parse_args()
    build = arguments.build.resolve()
    build.mkdir(parents=True, exist_ok=True)
    runner = logged_seconds if arguments.reuse else run

    def deck(path, text):
        if not arguments.reuse:
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(text)
        return path

    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        repeat = pool.submit(repeat_check, build, runner, deck)
        for corner in CORNERS:
            for size in PORT_SIZES:
                folder = build / "port" / f"{corner[0]}_{label(size)}"
                jobs[("port", corner[0], size)] = pool.submit(runner, deck(folder / "port.sp", port_deck(corner, size, folder)),
                                                              port_outputs(folder))
            for size in STAGE_SIZES:
                folder = build / "stage" / f"{corner[0]}_{label(size)}"
                jobs[("stage", corner[0], size)] = pool.submit(runner, deck(folder / "stage.sp", stage_deck(corner, size, folder)),
                                                               stage_outputs(folder))
        checks = repeat.result()
        seconds = {key: job.result() for key, job in jobs.items()}
    results = [path for path in build.rglob("*.txt")]
    when = datetime.datetime.fromtimestamp(max(path.stat().st_mtime for path in results)).astimezone().strftime("%Y-%m-%d %H:%M %Z")

    port, stage = {}, {}
    for corner in CORNERS:
        for size in PORT_SIZES:
            port[(corner[0], size)] = port_results(build / "port" / f"{corner[0]}_{label(size)}", corner[3])
        for size in STAGE_SIZES:
            folder = build / "stage" / f"{corner[0]}_{label(size)}"
            offsets = [trip_offsets(folder / f"stage_vgnd_{index}.txt", level, corner[3]) for index, level in enumerate(VGND_LEVELS)]
            stage[(corner[0], size)] = {"offsets": offsets, "cin": ac_capacitance(folder / "stage_cin.txt", "imag(i(vrbl))", SAMPLES)}
    report(port, stage, checks, seconds, when)


def report(port, stage, checks, seconds, when):
    port_rows, summary = [], {}
    for corner, _, temp, vdd, _, _ in CORNERS:
        for size in PORT_SIZES:
            entry = port[(corner, size)]
            figures = spread(entry["currents"])
            _, smallest = lowest(entry["currents"])
            load = bitline_load(entry["rbl"])
            t40 = swing_time(load, vdd, figures["low"]) if figures["low"] > 0 else math.inf
            summary[(corner, size)] = {**figures, "smallest": smallest, "rwl": entry["rwl"], "rbl": entry["rbl"], "t40": t40,
                                       "q_low": entry["q_low"], "qb_high": entry["qb_high"]}
            port_rows.append([corner, temp, vdd, size[0], size[1], SAMPLES, figures["mean"] * 1e9, figures["ratio"] * 100,
                              figures["low"] * 1e9, smallest * 1e9, entry["rwl"] * 1e15, entry["rbl_vdd"] * 1e15, entry["rbl"] * 1e15,
                              load * 1e15, t40 * 1e9, entry["q_low"], entry["qb_high"]])
    write_csv("readport_mc.csv", ["corner", "temp_c", "vdd_v", "w_um", "l_um", "samples", "mean_na", "sigma_over_mean_pct",
                                  "mean_minus_4sigma_na", "lowest_sample_na", "rwl_load_ff", "rbl_port_at_vdd_ff", "rbl_port_ff",
                                  "rbl_line_ff", "t40_ns", "lowest_q_v", "highest_qb_v"], port_rows, when)

    stage_rows, offsets = [], {}
    for corner, _, temp, vdd, _, _ in CORNERS:
        for size in STAGE_SIZES:
            entry = stage[(corner, size)]
            for level, values in zip(VGND_LEVELS, entry["offsets"]):
                distinct(values)
                figures = spread(values)
                mean, sigma = figures["mean"], figures["sigma"]
                offsets[(corner, size, level)] = (mean, sigma)
                stage_rows.append([corner, temp, vdd, size[0], size[1], level, SAMPLES, mean * 1e3, sigma * 1e3,
                                   float(np.min(values)) * 1e3, float(np.max(values)) * 1e3, entry["cin"] * 1e15])
    write_csv("stage1_mc.csv", ["corner", "temp_c", "vdd_v", "w_um", "l_um", "vgnd_v", "samples", "offset_mean_mv", "offset_sigma_mv",
                                "offset_lowest_mv", "offset_highest_mv", "cin_ff"], stage_rows, when)
    write_doc(summary, offsets, stage, checks, seconds, when)


def write_doc(summary, offsets, stage, checks, seconds, when):
    labels = {name: f"{name} ({section}, {vdd:.2f} V, {temp} C)" for name, section, temp, vdd, _, _ in CORNERS}
    block = _block(BITCELL.read_text(), "bitcell", BITCELL).splitlines()
    drain = _values(block[_device(block, "XMR1", BITCELL)])
    port_minutes = sum(value for key, value in seconds.items() if key[0] == "port") / 60
    stage_minutes = sum(value for key, value in seconds.items() if key[0] == "stage") / 60
    out = [f"<!-- Generated by {GENERATOR}; do not edit. -->", "", "# Read port and read buffer under mismatch", ""]
    out += [f"These tables come from schematic-level Monte Carlo runs in ngspice with the kit's models, made by `char/readport.py` "
            f"(`make readport`) on {when}. Each sample is its own instance in one deck, so each gets its own mismatch draw "
            f"(`.param mc_mm_switch=1`, fixed seed {PORT_SEED} for the read port and {STAGE_SEED} for the stage). The kit's "
            "mismatch in these models is a threshold shift that scales with one over the root of the gate area. "
            f"Process corners are those of the sign-off, with {SAMPLES} samples at each. Layout parasitics are not included. "
            f"The full tables are in `char/tables/readport_mc.csv` and `char/tables/stage1_mc.csv`.", ""]
    out += [f"Before the tables the run checks its draws. At tt with the 2/0.5 stack, {checks['samples']} cells gave the same "
            f"currents twice with the same seed, and another seed moved them by up to {checks['other_change'] * 100:.0f}%. "
            f"With mismatch off, every cell gave {si(checks['nominal'], 'A')}, against a mean of "
            f"{si(checks['mean'], 'A')} with it. Every table below also checks that no two of its samples are equal.", ""]

    # read port
    out += ["## Read port", "",
            "The cell is the project's bitcell with its three read-stack devices at the W/L of the row, each junction keeping "
            f"the diffusion length that the cell's netlist gives it. There MR1's drain on RBL has ad = {drain['ad']:g} um2 and "
            f"pd = {drain['pd']:g} um at {drain['w']:g}/{drain['l']:g}, a diffusion {drain['ad'] / drain['w']:.2g} um long. "
            "Its latch holds q = 1 and drives MR2, RWL and RVDD are at VDD, WWLB at VDDD and both write bitlines at VDD, and "
            "RBL is held at VDD/2. The current is that of RBL. Every sample's latch was checked to hold q within 10% of VDD "
            "and qb within 10% of ground. Mean minus 4 sigma comes from the samples' sigma as if the spread were normal; "
            "the lowest sample is given beside it.", "",
            "The RWL load is the small-signal capacitance of the gates of MR1, MR3 and MP10 on RWL at VDD in that read state, "
            f"at {FREQUENCY / 1e6:g} MHz, a cell. The RBL load is that of one idle port (RWL at ground), averaged over the "
            f"bitline's swing from VDD to {1 - SWING:g} VDD. t40 is the time for the cell at mean minus {SIGMAS:g} sigma to swing "
            f"RBL by {SWING * 100:.0f}% of VDD on a bitline of {PORTS} such ports and {WIRE * 1e15:g} fF of wire a cell at every corner, "
            f"C {SWING:g} VDD / I, with its current held at its value at VDD/2. The read buffer, the precharge and the "
            "idle ports' leakage are not in it.", ""]
    for corner in ("ss_cold", "fs_cold", "tt", "sf_cold", "ff_hot"):
        out += [f"At {labels[corner]}:", "",
                "| W/L (um) | mean (nA) | sigma/mean | mean - 4 sigma (nA) | lowest sample (nA) | RWL load (fF) | RBL port (fF) | t40 (ns) |",
                "|---|---|---|---|---|---|---|---|"]
        for size in PORT_SIZES:
            entry = summary[(corner, size)]
            out.append(f"| {size[0]:g}/{size[1]:g} | {plain(entry['mean'] * 1e9)} | {entry['ratio'] * 100:.1f}% | {plain(entry['low'] * 1e9)} | "
                       f"{plain(entry['smallest'] * 1e9)} | {plain(entry['rwl'] * 1e15)} | {plain(entry['rbl'] * 1e15)} | {plain(entry['t40'] * 1e9)} |")
        out.append("")
    out += ["The slowest corner of each size, by t40:", "", "| W/L (um) | corner | t40 (ns) | RWL load of 16 cells (fF) |", "|---|---|---|---|"]
    for size in PORT_SIZES:
        corner, value = worst_corner([(name, summary[(name, size)]["t40"]) for name, *_ in CORNERS])
        rwl = max(summary[(name, size)]["rwl"] for name, *_ in CORNERS)
        out.append(f"| {size[0]:g}/{size[1]:g} | {corner} | {plain(value * 1e9)} | {plain(16 * rwl * 1e15)} |")
    q_low = min(entry["q_low"] for entry in summary.values())
    qb_high = max(entry["qb_high"] for entry in summary.values())
    out += ["", f"The lowest q of any sample at any corner and size was {q_low:.3f} V, and the highest qb {si(qb_high, 'V')}.", ""]

    # stage 1
    out += ["## Read buffer, first stage", "",
            "The first stage (XMN1 gate RBL, source VGND, with its keeper XMP1 and the reset XMR off) and the stage-2 inverter "
            "it drives, copied from the read buffer's subcircuit with XMN1 at the W/L of the row, its junctions keeping "
            "the diffusion length of the read buffer's netlist. Each sample is its own copy of both stages, so stage 2's mismatch moves its trip too. "
            "The offset is RBL minus VGND at which o1 falls through stage 2's trip, taken where stage 2's output rises through "
            f"VDD/2 as RBL is swept up from ground in {SWEEP_STEP * 1e3:g} mV steps (DC). The input load is the small-signal "
            "capacitance on RBL at VDD with VGND at ground, the state at a read's start, a stage.", ""]
    out += ["| W/L (um) | corner | " + " | ".join(f"VGND {level:g} V: mean, sigma (mV)" for level in VGND_LEVELS) + " | input load (fF) |",
            "|---|---|" + "---|" * len(VGND_LEVELS) + "---|"]
    for size in STAGE_SIZES:
        for corner, *_ in CORNERS:
            cells = [f"{offsets[(corner, size, level)][0] * 1e3:.0f}, {offsets[(corner, size, level)][1] * 1e3:.1f}" for level in VGND_LEVELS]
            out.append(f"| {size[0]:g}/{size[1]:g} | {corner} | " + " | ".join(cells) + f" | {plain(stage[(corner, size)]['cin'] * 1e15)} |")
    out += ["", f"The runs took {port_minutes:.0f} minutes of one thread for the read port and {stage_minutes:.0f} for the stage.", ""]
    DOC.parent.mkdir(parents=True, exist_ok=True)
    DOC.write_text("\n".join(out))


def plain(value):
    """Three significant digits without an exponent, for table cells."""
    return f"{value:.0f}" if abs(value) >= 100 else f"{value:.3g}"


def si(value, unit):
    for scale, prefix in ((1e-15, "f"), (1e-12, "p"), (1e-9, "n"), (1e-6, "u"), (1e-3, "m"), (1, "")):
        if abs(value) < scale * 1000:
            return f"{value / scale:.3g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


if __name__ == "__main__":
    main()
