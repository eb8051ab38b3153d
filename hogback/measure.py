# ----------------------------------------------------------------------------
# measure.py : waveform measurements behind the transient testbenches
# ----------------------------------------------------------------------------
"""Single-bin DFTs, intermodulation, settling and overlap from ngspice wrdata files."""

import math
import os
import sys

import numpy as np


class MeasureError(Exception):
    pass


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, columns):
    """Read a wrdata file of `columns` vectors: returns time and a list of value arrays."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * columns:
        raise MeasureError(f"{path}: expected {columns} time/value pairs, found {data.shape[1]} columns")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return time, [data[:, 2 * k + 1] for k in range(columns)]


def read_columns(path):
    """Read a wrdata file written with wr_vecnames and wr_singlescale: {name: values}."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    lines = [line.split() for line in open(path, errors="replace") if line.strip()]
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data under the names")
    names = lines[0]
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}: a name appears twice")
    rows = []
    for number, words in enumerate(lines[1:], 2):
        if len(words) != len(names):
            raise MeasureError(f"{path}: line {number} holds {len(words)} values for {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}: line {number} is not numeric") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: non-finite values")
    return {name: data[:, k] for k, name in enumerate(names)}


def log_figure(path, name):
    """The number of the last line `name = number` in a simulator log."""
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    value = None
    for line in open(path, errors="replace"):
        words = line.split()
        if len(words) >= 3 and words[0] == name and words[1] == "=":
            try:
                value = float(words[2])
            except ValueError:
                raise MeasureError(f"{path}: garbled line: {line.strip()}") from None
    if value is None or not math.isfinite(value):
        raise MeasureError(f"{path}: no line '{name} = number'")
    return value


def window(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 16:
        raise MeasureError(f"window {start:g} to {stop:g} s holds {keep.sum()} points")
    return time[keep], values[keep]


# ----------------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------------

def tone(time, values, frequency):
    """Amplitude of one tone by a single-bin DFT on a uniform grid (whole periods in the window)."""
    step = np.diff(time)
    if np.ptp(step) > 1e-3 * step.mean():
        raise MeasureError("the time grid is not uniform: linearize before wrdata")
    phasor = np.mean(values * np.exp(-2j * math.pi * frequency * time))
    return 2 * abs(phasor)


def gain_db(time, vin, vout, frequency):
    return 20 * math.log10(tone(time, vout, frequency) / tone(time, vin, frequency))


def im3_dbc(time, vout, f1, f2):
    """Worse third-order product against the weaker fundamental, in dBc."""
    fundamental = min(tone(time, vout, f1), tone(time, vout, f2))
    product = max(tone(time, vout, 2 * f1 - f2), tone(time, vout, 2 * f2 - f1))
    if fundamental <= 0:
        raise MeasureError("no fundamental at the output")
    return 20 * math.log10(max(product, 1e-30) / fundamental)


# ----------------------------------------------------------------------------
# Settling and overlap
# ----------------------------------------------------------------------------

def settle_time(time, values, final, band, start):
    """Time from `start` to the last exit of `values` from final +/- band (0 if never out)."""
    outside = np.abs(values - final) > band
    outside &= time >= start
    if outside[-1]:
        raise MeasureError("the waveform is still outside its band at the end of the run")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    return time[last + 1] - start


def crossing(time, values, level, rising=True):
    """First time `values` crosses `level` in the given direction, linearly interpolated."""
    above = values >= level
    edges = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    if edges.size == 0:
        raise MeasureError(f"no {'rising' if rising else 'falling'} crossing of {level:g}")
    k = edges[0]
    return time[k] + (level - values[k]) * (time[k + 1] - time[k]) / (values[k + 1] - values[k])


def overlap(time, first, second, level):
    """Total time during which both signals are above `level`."""
    both = (first > level) & (second > level)
    step = np.diff(time)
    return float(np.sum(step[both[:-1] & both[1:]]))
