"""Measurements on ngspice results for the device tables."""

import math
import pathlib

import numpy as np


class MeasureError(ValueError):
    """A result file or waveform that cannot give the figure asked for."""


# ngspice wrdata files

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such result file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names, rows = lines[0], lines[1:]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: repeated column names")
    try:
        data = np.array([[float(value) for value in row] for row in rows if len(row) == len(names)])
    except ValueError as error:
        raise MeasureError(f"{path}: garbled value ({error})") from None
    if len(data) != len(rows):
        raise MeasureError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: value not finite")
    return {name: data[:, index] for index, name in enumerate(names)}


# Crossings and delays

def crossing(time, wave, level, direction, after=-math.inf):
    """First time after `after` at which wave crosses level going 'rise' or 'fall' (linear interpolation)."""
    time, wave = _pair(time, wave)
    if direction not in ("rise", "fall"):
        raise MeasureError(f"direction {direction!r} is neither rise nor fall")
    sign = 1.0 if direction == "rise" else -1.0
    above = sign * (wave - level) > 0
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        if above[index] and not above[index - 1]:
            t0, t1, v0, v1 = time[index - 1], time[index], wave[index - 1], wave[index]
            moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0) if v1 != v0 else t1
            if moment > after:
                return moment
    raise MeasureError(f"no {direction} through {level:g} after {after:g}")


def stage_delay(time, vin, vout, vdd, input_edge, after=-math.inf):
    """Delay of an inverting stage from the input's 50% crossing to the output's opposite one."""
    half = 0.5 * vdd
    output_edge = {"rise": "fall", "fall": "rise"}.get(input_edge)
    if output_edge is None:
        raise MeasureError(f"input edge {input_edge!r} is neither rise nor fall")
    start = crossing(time, vin, half, input_edge, after)
    return crossing(time, vout, half, output_edge, start) - start


def settled(time, wave, moment, target, vdd, tolerance=0.05):
    """True where the wave sits within tolerance*vdd of target at the given moment."""
    time, wave = _pair(time, wave)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"moment {moment:g} outside the run ({time[0]:g} to {time[-1]:g})")
    return abs(float(np.interp(moment, time, wave)) - target) <= tolerance * vdd


def value_at(time, wave, moment):
    time, wave = _pair(time, wave)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"moment {moment:g} outside the run ({time[0]:g} to {time[-1]:g})")
    return float(np.interp(moment, time, wave))


def flop_captures(time, clock, q, bits, half, vdd):
    """Edges of a flop's clock (rising at (2k+1)*half, bit k due there) that pulse and leave Q at bit k by the next edge.

    The first edge only sets a known state and is not counted. Clock-to-Q is taken where Q held the last bit and takes a new one."""
    if len(bits) < 2 or any(bit not in (0, 1) for bit in bits):
        raise MeasureError("bits must be two or more of 0 and 1")
    captures = pulses = 0
    delays, previous_good = {}, False
    for index, bit in enumerate(bits):
        edge = (2 * index + 1) * half
        sample = min(edge + 2 * half - 0.005 * half, float(np.asarray(time)[-1]))
        try:
            rise = crossing(time, clock, vdd / 2, "rise", edge)
            pulse = rise < sample and crossing(time, clock, vdd / 2, "fall", rise) < sample
        except MeasureError:
            pulse = False
        good = pulse and abs(value_at(time, q, sample) - bit * vdd) < 0.1 * vdd
        if index:
            pulses += pulse
            captures += good
            if good and previous_good and bit != bits[index - 1]:
                direction = "rise" if bit else "fall"
                delays.setdefault(direction, crossing(time, q, vdd / 2, direction, rise) - rise)
        previous_good = good
    return {"captures": captures, "pulses": pulses, "rise": delays.get("rise", math.nan), "fall": delays.get("fall", math.nan)}


def _pair(time, wave):
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or len(time) < 2:
        raise MeasureError("time and wave must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(wave))):
        raise MeasureError("waveform holds a value that is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")
    return time, wave


# Sweeps

def gm_over_id(vgs, current):
    """gm/ID = d ln|ID| / dVgs by central differences (one-sided at the ends), in 1/V."""
    vgs, current = np.asarray(vgs, dtype=float), np.abs(np.asarray(current, dtype=float))
    if vgs.ndim != 1 or vgs.shape != current.shape or len(vgs) < 3:
        raise MeasureError("gm/ID needs equal sweeps of three points or more")
    if not (np.all(np.isfinite(vgs)) and np.all(np.isfinite(current))):
        raise MeasureError("sweep holds a value that is not finite")
    if np.any(current <= 0):
        raise MeasureError("drain current is zero somewhere in the sweep")
    step = np.diff(vgs)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasureError("gate voltage is not monotonic")
    return np.gradient(np.log(current), vgs)


def on_log_grid(grid, x, y):
    """y against x read at the grid points by interpolation in log(x); NaN outside x's range."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2 or np.any(x <= 0):
        raise MeasureError("log-grid interpolation needs equal positive x and y")
    order = np.argsort(x)
    x, y = x[order], y[order]
    if np.any(np.diff(x) <= 0):
        raise MeasureError("x is not strictly monotonic")
    logx, out = np.log(x), []
    for point in grid:
        inside = x[0] <= point <= x[-1]
        out.append(float(np.interp(math.log(point), logx, y)) if inside else math.nan)
    return out


def best_length(lengths, currents):
    """The length of the largest current; the shortest such length where two are equal."""
    if len(lengths) != len(currents) or not lengths:
        raise MeasureError("lengths and currents must be equal and not empty")
    if any(not math.isfinite(value) for value in currents):
        raise MeasureError("current not finite")
    best = max(currents)
    return min(length for length, value in zip(lengths, currents) if value == best)


def capacitance(imag_current, frequency, amplitude=1.0):
    """Capacitance from the imaginary part of an AC current, |Im I| / (2 pi f V)."""
    if frequency <= 0 or amplitude <= 0:
        raise MeasureError("frequency and amplitude must be positive")
    if not math.isfinite(imag_current):
        raise MeasureError("current not finite")
    return abs(imag_current) / (2 * math.pi * frequency * amplitude)


def mean_over(x, y, upper):
    """The mean of y over x from x[0] to upper (trapezoid), for a charge-based average capacitance."""
    x, y = np.asarray(x, dtype=float), np.asarray(y, dtype=float)
    if x.shape != y.shape or len(x) < 2 or np.any(np.diff(x) <= 0):
        raise MeasureError("mean needs equal sweeps with rising x")
    if not x[0] < upper <= x[-1] + 1e-12:
        raise MeasureError(f"upper bound {upper:g} outside the sweep")
    keep = x <= upper + 1e-12
    xs, ys = x[keep], y[keep]
    area = float(np.sum(0.5 * (ys[1:] + ys[:-1]) * np.diff(xs)))
    return area / (xs[-1] - xs[0])
