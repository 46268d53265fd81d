"""Nodal (MNA) solve of the all-pass section's small-signal circuit.

Independent of the closed forms in allpass.py: the tests hold each closed form
against this solve with the same simplifications.  Unknowns: v(Y), v(X), v(OUT);
the input is a unit source at IN.  The IVB is a Norton source (k/RO)*v(Y)
into X with conductance 1/RO (RO = 0 is taken as 1 micro-ohm).
"""
from __future__ import annotations

import math

import numpy as np
import scipy.linalg


def _matrices(sec):
    RO = max(sec.RO, 1e-6)
    gL = 0.0 if math.isinf(sec.RL) else 1.0 / sec.RL
    gm, g2, g1, gr = sec.k / RO, 1.0 / sec.R2, 1.0 / sec.R1, 1.0 / sec.Rmos
    # rows: KCL at Y, X, OUT; columns: v(Y), v(X), v(OUT)
    G = np.array([[gr, -gr, 0.0],
                  [-gr + gm, gr + 1.0 / RO + g2, -g2],
                  [0.0, -g2, g2 + g1 + gL]])
    Cm = np.array([[sec.C + sec.Cin + sec.Cyx, -sec.Cyx, 0.0],
                   [-sec.Cyx, sec.Cyx + sec.Cx + sec.CR2 / 2, 0.0],
                   [0.0, 0.0, sec.CL + (sec.CR1 + sec.CR2) / 2]])
    # right-hand side from the unit input: b0 + s*b1
    b0 = np.array([0.0, 0.0, g1])
    b1 = np.array([sec.C, 0.0, 0.0])
    return G, Cm, b0, b1


def node_voltages(sec, f):
    """Complex v(Y), v(X), v(OUT) per frequency (rows) for a unit input."""
    G, Cm, b0, b1 = _matrices(sec)
    out = []
    for fi in np.atleast_1d(f):
        s = 2j * math.pi * fi
        out.append(np.linalg.solve(G + s * Cm, b0 + s * b1))
    return np.array(out)


def transfer(sec, f):
    return node_voltages(sec, f)[:, 2]


def poles(sec):
    """Finite poles (rad/s, complex) of the section."""
    G, Cm, _, _ = _matrices(sec)
    w = scipy.linalg.eigvals(G, -Cm)
    return w[np.isfinite(w)]
