"""Measurements on simulated curves: gain flatness, phase at a frequency, THD."""
from __future__ import annotations

import numpy as np

from .errors import SimulationError


def extreme(values, pick=max) -> float:
    """min or max of *values*, NaN when any of them is not a finite number (or there are none):
    a worst-of never skips a NaN, whose place in a list would otherwise decide the result."""
    vals = [float(v) for v in values]
    if not vals or not np.all(np.isfinite(vals)):
        return float("nan")
    return float(pick(vals))


def interp_log(f, y, f0):
    """y at f0, interpolated linearly in log(f)."""
    f = np.asarray(f)
    if not f[0] <= f0 <= f[-1]:
        raise SimulationError(f"{f0:.4g} Hz is outside the swept band {f[0]:.3g}..{f[-1]:.3g} Hz")
    return float(np.interp(np.log10(f0), np.log10(f), y))


def flatness(f, gdb, fmax):
    """(gain at the lowest frequency, largest |gain - that| for f <= fmax) in dB."""
    f = np.asarray(f)
    if fmax > f[-1]:
        raise SimulationError(f"flatness band up to {fmax:.4g} Hz exceeds the sweep")
    g0 = float(gdb[0])
    sel = f <= fmax
    return g0, float(np.max(np.abs(np.asarray(gdb)[sel] - g0)))


def crossing(f, y, level):
    """First frequency where y falls through *level* (log interpolation), or None."""
    y = np.asarray(y)
    idx = np.nonzero((y[:-1] > level) & (y[1:] <= level))[0]
    if len(idx) == 0:
        return None
    i = idx[0]
    lf = np.log10(f[i]) + (level - y[i]) / (y[i + 1] - y[i]) * (np.log10(f[i + 1]) - np.log10(f[i]))
    return float(10 ** lf)


def thd(samples, n_cycles, spc, harmonics=range(2, 10)):
    """THD (ratio) of a coherent record: n_cycles periods, spc samples per period, no window."""
    y = np.asarray(samples, dtype=float)
    if len(y) != n_cycles * spc:
        raise SimulationError(f"THD record has {len(y)} samples, expected {n_cycles * spc}")
    spec = np.abs(np.fft.rfft(y - y.mean()))
    fund = spec[n_cycles]
    bins = [h * n_cycles for h in harmonics if h * n_cycles < len(spec)]
    if fund <= 0 or len(bins) < len(list(harmonics)):
        raise SimulationError("THD record too short for the requested harmonics")
    return float(np.sqrt(np.sum(spec[bins] ** 2)) / fund), spec
