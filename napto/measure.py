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


def complex_response(gdb, phdeg):
    """The complex transfer from its gain in dB and phase in degrees."""
    return 10 ** (np.asarray(gdb) / 20) * np.exp(1j * np.radians(np.asarray(phdeg)))


def dominant_pole(f, H, f_lo, f_hi, order=3, iterations=8) -> float:
    """The dominant (lowest) pole frequency in Hz of a measured response H(f), from a rational
    fit of *order* over f_lo..f_hi (Sanathanan-Koerner iterations of Levy's linear least squares,
    frequency scaled to the band's centre). The transistor's own pole: no model is assumed
    beyond a rational transfer of that order. Raises SimulationError when the fit's lowest
    pole is not a real pole in the left half plane inside ten times the band."""
    f = np.asarray(f, dtype=float)
    sel = (f >= f_lo) & (f <= f_hi)
    if sel.sum() < 4 * (order + 1):
        raise SimulationError(f"too few points ({sel.sum()}) between {f_lo:.3g} and {f_hi:.3g} Hz for a pole fit")
    h = np.asarray(H)[sel]
    w0 = 2 * np.pi * np.sqrt(f_lo * f_hi)
    x = 2j * np.pi * f[sel] / w0
    weight = np.ones(len(x))
    for _ in range(iterations):
        cols = [x ** k for k in range(order + 1)] + [-h * x ** k for k in range(1, order + 1)]
        A = np.array(cols).T * weight[:, None]
        b = h * weight
        sol = np.linalg.lstsq(np.vstack([A.real, A.imag]), np.concatenate([b.real, b.imag]), rcond=None)[0]
        den = np.concatenate([[1.0], sol[order + 1:]])
        weight = 1 / np.maximum(np.abs(np.polyval(den[::-1], x)), 1e-30)
    roots = np.roots(den[::-1]) * w0
    p = min(roots, key=abs)
    if not (p.real < 0 and abs(p.imag) <= 1e-3 * abs(p) and abs(p) / (2 * np.pi) <= 10 * f_hi):
        raise SimulationError(f"no real dominant pole in the fit between {f_lo:.3g} and {f_hi:.3g} Hz "
                              f"(lowest root {p:.4g} rad/s)")
    return float(abs(p) / (2 * np.pi))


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
