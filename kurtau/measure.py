# ==============================================================================
# measure.py : waveform measurements for the kurtau testbenches
# ==============================================================================
"""Crossings, periods, amplitudes and settling, read from ngspice's wrdata files."""

import math
import re
from pathlib import Path

import numpy as np


class MeasureError(ValueError):
    """The waveform does not hold what the measurement needs."""


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise MeasureError(f"{path} holds no data")
    names = lines[0].split()
    try:
        table = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise MeasureError(f"{path} has a line that is not numbers: {error}") from None
    if table.ndim != 2 or table.shape[1] != len(names):
        raise MeasureError(f"{path} has rows of another width than its {len(names)} names")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise MeasureError(f"{path} has a time column that runs backwards")
    return {name.lower(): table[:, index] for index, name in enumerate(names)}


def read_printed(path):
    """The 'name = number' lines of an ngspice log, last value of each."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    found = {}
    for match in re.finditer(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", path.read_text(errors="replace")):
        try:
            found[match[1].lower()] = float(match[2])
        except ValueError:
            continue
    return found


def read_run(folder):
    """The figures that one testbench run printed, from ngspice and from its post script."""
    folder = Path(folder)
    return read_printed(folder / "run.log") | read_printed(folder / "post.log")


def column(columns, name):
    try:
        return columns[name.lower()]
    except KeyError:
        raise MeasureError(f"no column {name} (there are {', '.join(columns)})") from None


def phasor(columns, stem):
    """A complex vector written as the two columns STEMr and STEMi."""
    return column(columns, f"{stem}r") + 1j * column(columns, f"{stem}i")


# ------------------------------------------------------------------------------
# Edges and windows
# ------------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Interpolated times at which value crosses level in one direction."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("a crossing needs two equal columns of two or more points")
    below = value < level
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_after(times, moment):
    later = np.asarray(times)[np.asarray(times) > moment]
    if later.size == 0:
        raise MeasureError(f"no edge after {moment:.4g} s")
    return float(later[0])


def last_before(times, moment):
    earlier = np.asarray(times)[np.asarray(times) < moment]
    if earlier.size == 0:
        raise MeasureError(f"no edge before {moment:.4g} s")
    return float(earlier[-1])


def _window(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    if not stop > start:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s is empty")
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s lies outside the run")
    inside = (time > start) & (time < stop)
    if np.count_nonzero(inside) < 8:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s holds too few points")
    grid = np.concatenate(([start], time[inside], [stop]))
    return grid, np.interp(grid, time, value)


def amplitude(time, value, start, stop):
    """Half the peak-to-peak swing within the window."""
    _, values = _window(time, value, start, stop)
    return float(values.max() - values.min()) / 2


def mean(time, value, start, stop):
    """Time average within the window (trapezoidal)."""
    grid, values = _window(time, value, start, stop)
    return float(np.trapezoid(values, grid) / (stop - start))


def capacitance(time, current, amplitude, frequency, start, stop):
    """Capacitance from the current that a sine of this amplitude drives, by its quadrature part.

    The drive is amplitude sin(2 pi f t), so a capacitor draws amplitude 2 pi f C cos(2 pi f t).
    The window must hold whole periods.
    """
    periods = (stop - start) * frequency
    if abs(periods - round(periods)) > 1e-6 or round(periods) < 1:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s holds no whole number of periods")
    grid, values = _window(time, current, start, stop)
    omega = 2 * np.pi * frequency
    inphase = np.trapezoid(values * np.cos(omega * grid), grid)
    return float(2 * inphase / (amplitude * omega * (stop - start)))


def at(time, value, moment):
    time = np.asarray(time, float)
    if not time[0] <= moment <= time[-1]:
        raise MeasureError(f"{moment:.4g} s lies outside the run")
    return float(np.interp(moment, time, value))


def settling(time, value, start, final, fraction):
    """Time after start from which value stays within fraction of final."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if final == 0 or not math.isfinite(final):
        raise MeasureError("settling needs a final value that is finite and not zero")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value - final) > abs(final) * fraction))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise MeasureError("the value never settles within the run")
    return float(time[outside[-1] + 1] - start)


def decode(levels, supply):
    """A word from its bit voltages, least significant first."""
    word = 0
    for bit, volts in enumerate(levels):
        if 0.2 * supply < volts < 0.8 * supply:
            raise MeasureError(f"bit {bit} sits at {volts:.3g} V, neither 0 nor 1")
        word |= (volts >= 0.5 * supply) << bit
    return word
