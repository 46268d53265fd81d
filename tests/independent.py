"""What the modules that hold the product's figures against independent simulations share: the
kit's full model library, the oscillator's bench, and readings of their own (the -90 degree
point of a complex response, the frequency of a waveform).

Nothing here calls the product's benches or readings: these are the tests' own."""
from __future__ import annotations

import math
import os
from pathlib import Path

import numpy as np
from scipy.optimize import minimize_scalar


def kit_library() -> Path:
    """The kit's full model library (sky130.lib.spice, every section), not the trimmed include
    the product's benches read."""
    assert os.environ.get("PDK_ROOT"), "PDK_ROOT is not set"
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    assert lib.is_file(), f"the kit's model library is not at {lib}"
    return lib


def kit_header(corner: str, temp: float, includes) -> str:
    """A deck's first lines: the full library's *corner* section, each file of *includes*, the
    temperature."""
    inc = "\n".join(f'.include "{p}"' for p in includes)
    return f'* independent bench (test)\n.lib "{kit_library()}" {corner}\n{inc}\n.temp {temp:g}\n'


def osc_bench(head: str, cond, vc: float, f: float, spec: dict, settle: float, cycles: int,
              spc: int, pre: str = "") -> str:
    """The oscillator (a subcircuit `osc VDD VSS VC OUTI OUTQ` that *head* defines) started by the
    spec's supply ramp, each output loaded by the spec's load; the raw time points of OUTI, OUTQ
    and the supply current written as `wave`. Sized from a frequency *f*: *settle* s after the
    ramp, then 1.5 x *cycles* periods, a step of at most a period / *spc*. *pre*: control lines
    run before the transient (a seed, an OSDI library)."""
    c = spec["conditions"]
    ramp, tmax = c["supply_ramp"], 1 / (f * spc)
    tstop = ramp + settle + 1.5 * cycles / f
    return (head +
            f"Vsup vdd 0 pwl(0 0 {ramp:.6g} {cond.vdd:.6g})\nVtune vc 0 dc {vc:.6g}\n"
            f"Xosc vdd 0 vc i q osc\nCi i 0 {c['load_cap']:.6g}\nCq q 0 {c['load_cap']:.6g}\n"
            f".control\n{pre}tran {tmax:.6g} {tstop:.6g} 0 {tmax:.6g}\n"
            "set wr_singlescale\nset wr_vecnames\nwrdata wave v(i) v(q) i(vsup)\n.endc\n.end\n")


def fp_by_real_part(d) -> float:
    """Where a response (columns f, real part, imaginary part) goes from a positive to a negative
    real part with its imaginary part negative (the -90 degree point), interpolated linearly in
    frequency."""
    f, re_, im = d[:, 0], d[:, 1], d[:, 2]
    k = np.nonzero((re_[:-1] > 0) & (re_[1:] <= 0) & (im[:-1] < 0))[0]
    assert len(k), "the response never reaches -90 degrees"
    i = k[0]
    return float(f[i] + re_[i] / (re_[i] - re_[i + 1]) * (f[i + 1] - f[i]))


def trapz(t, y):
    return np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(t))


def peak_frequency(t, y) -> float:
    """The frequency of the periodogram's peak of *y* (raw, non-uniform time points *t*; its mean
    removed), bracketed around the count of its sign changes."""
    y = y - y.mean()
    span = t[-1] - t[0]
    f_c = np.count_nonzero(np.diff(np.sign(y)) != 0) / 2 / span
    power = lambda f: -abs(trapz(t, y * np.exp(-2j * math.pi * f * t)))  # noqa: E731
    return float(minimize_scalar(power, bounds=(f_c - 0.6 / span, f_c + 0.6 / span), method="bounded",
                                 options={"xatol": 1e-7 * f_c}).x)


# ----------------------------------------------------------------------------------------------
# a figure against its independent value: a tolerance (relative to the independent figure, plus
# an absolute part) as a pair (rel, abs)

def tolerance_text(tol) -> str:
    rel, absolute = tol
    return "tolerance " + " + ".join(([f"{rel:.3%}"] if rel else []) + ([f"{absolute:g}"] if absolute else []))


def outside(got: float, ref: float, tol) -> bool:
    """Whether *got* lies outside the tolerance *tol* around *ref* (a figure that is not a finite
    number always does)."""
    rel, absolute = tol
    return not (math.isfinite(got) and abs(got - ref) <= absolute + rel * abs(ref))


def vc_disagreements(got: dict, ref: dict, tol, who: str) -> list:
    """The VCs where *who*'s figures *got* ({vc: number or None}) are off the independent ones
    *ref* ({vc: number or None, None where that VC is not judged}), as lines."""
    bad = []
    for vc in sorted(set(got) | set(ref)):
        g, r = got.get(vc), ref.get(vc)
        if g is None and r is None:
            continue
        if g is None or r is None:
            bad.append(f"VC {vc:g}: {who} {g}, independent {r} (judged by one side only)")
        elif outside(g, r, tol):
            bad.append(f"VC {vc:g}: {who} {g:.5g}, independent {r:.5g} ({tolerance_text(tol)})")
    return bad
