# ==============================================================================
# meas/crossing.py     crossing times of erase waveforms
# ==============================================================================
"""Crossing times for the erase benches.

Waveforms come from ngspice's wrdata: a time column before every vector.
"""

import numpy as np


class WaveformError(ValueError):
    pass


def read_wrdata(path, names):
    """Reads a wrdata file into (time, {name: values}); names in the file's order."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveformError("cannot read {}: {}".format(path, error))
    if data.shape[0] < 3 or data.shape[1] != 2 * len(names):
        raise WaveformError("{}: {} columns for {} vectors".format(path, data.shape[1], len(names)))
    if not np.all(np.isfinite(data)):
        raise WaveformError("{}: values that are not finite".format(path))
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise WaveformError("{}: time runs backwards".format(path))
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], time):
            raise WaveformError("{}: vectors on different time points".format(path))
    return time, {name: data[:, 2 * k + 1] for k, name in enumerate(names)}


def first_crossing(time, value, level, rising=True, after=None):
    """First time at or after `after` where value crosses level in the given sense."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    start = 0 if after is None else int(np.searchsorted(time, after))
    above = value > level
    for k in range(max(start, 1), time.size):
        if rising and above[k] and not above[k - 1]:
            break
        if not rising and not above[k] and above[k - 1]:
            break
    else:
        raise WaveformError("no {} crossing of {} V".format("rising" if rising else "falling", level))
    t0, t1, v0, v1 = time[k - 1], time[k], value[k - 1], value[k]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def settle_time(time, value, level, start, end):
    """Time after which value stays above level up to `end`, from `start`.

    Raises when the value is below level at `end`, or when the waveform does
    not reach `end`.
    """
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time[-1] < end:
        raise WaveformError("waveform ends at {:.3g} s, before {:.3g} s".format(time[-1], end))
    window = (time >= start) & (time <= end)
    if not np.any(window):
        raise WaveformError("no samples between start and end")
    if float(np.interp(end, time, value)) <= level:
        raise WaveformError("still below {} V at the end of the window".format(level))
    low = np.nonzero(window & (value <= level))[0]
    if low.size == 0:
        return float(start)
    k = low[-1]
    t0, t1, v0, v1 = time[k], time[k + 1], value[k], value[k + 1]
    return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))


def erase_time(time, tamper, cells, vdd, end):
    """Tamper edge (50%) to the last cell settled past 90% of VDD.

    cells is a mapping of name to Q waveform. Returns (seconds, name of the
    last cell).
    """
    if not cells:
        raise WaveformError("no cell waveforms")
    edge = first_crossing(time, tamper, 0.5 * vdd, rising=True)
    worst_name, worst = None, -np.inf
    for name, value in cells.items():
        settled = settle_time(time, value, 0.9 * vdd, edge, end)
        if settled > worst:
            worst_name, worst = name, settled
    return worst - edge, worst_name


def cells_holding(values, vdd):
    """How many of the final Q values read as 1 (above VDD / 2)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise WaveformError("no final cell values")
    return int(np.count_nonzero(values > 0.5 * vdd))
