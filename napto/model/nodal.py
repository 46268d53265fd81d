"""Nodal (MNA) solve of the all-pass section's small-signal circuit.

Independent of the closed forms in allpass.py: the tests hold each closed form
against this solve with the same simplifications.  Unknowns: v(Y), v(X), v(OUT),
v(Z), the buffer's delayed copy of v(Y): v(Z) (1 + s tau) = v(Y), and v(G), the far
side of the gates' resistance Rg where Cin sits; the input is
a unit source at IN.  The IVB is a Norton source (k/RO)*v(Z) into X with
conductance 1/RO (RO = 0 is taken as 1 micro-ohm).
"""
from __future__ import annotations

import math

import numpy as np
import scipy.linalg


def _matrices(sec):
    RO = max(sec.RO, 1e-6)
    gL = 0.0 if math.isinf(sec.RL) else 1.0 / sec.RL
    gm, g2, g1, gr = sec.k / RO, 1.0 / sec.R2, 1.0 / sec.R1, 1.0 / sec.Rmos
    # rows: KCL at Y, X, OUT, the delay of Z, the gate node G (Cin behind Rg);
    # columns: v(Y), v(X), v(OUT), v(Z), v(G).  With Rg = 0, G is Y and Cin sits at Y.
    G = np.array([[gr, -gr, 0.0, 0.0, 0.0],
                  [-gr, gr + 1.0 / RO + g2, -g2, gm, 0.0],
                  [0.0, -g2, g2 + g1 + gL, 0.0, 0.0],
                  [-1.0, 0.0, 0.0, 1.0, 0.0],
                  [-1.0, 0.0, 0.0, 0.0, 1.0]])
    Cm = np.array([[sec.C + sec.Cyx, -sec.Cyx, 0.0, 0.0, 0.0],
                   [-sec.Cyx, sec.Cyx + sec.Cx + sec.CR2 / 2, 0.0, 0.0, 0.0],
                   [0.0, 0.0, sec.CL + sec.Cout + sec.Cio + (sec.CR1 + sec.CR2) / 2, 0.0, 0.0],
                   [0.0, 0.0, 0.0, sec.tau, 0.0],
                   [0.0, 0.0, 0.0, 0.0, 0.0]])
    if sec.Rg > 0:
        gg = 1.0 / sec.Rg
        G[0, 0] += gg; G[0, 4] -= gg
        G[4] = [-gg, 0.0, 0.0, 0.0, gg]
        Cm[4, 4] = sec.Cin
    else:
        Cm[0, 0] += sec.Cin
    # right-hand side from the unit input: b0 + s*b1
    b0 = np.array([0.0, 0.0, g1, 0.0, 0.0])
    b1 = np.array([sec.C, 0.0, sec.Cio, 0.0, 0.0])
    return G, Cm, b0, b1


def ladder_y(R, Ctot, n, s):
    """Y-parameters (y11, y12, y22) of n series units R/n, each a pi with Ctot/(2n) at each end."""
    Y, Z = s * Ctot / (2 * n), R / n
    unit = np.array([[1, 0], [Y, 1]]) @ np.array([[1, Z], [0, 1]]) @ np.array([[1, 0], [Y, 1]])
    A, B, _, D = np.linalg.matrix_power(unit, n).ravel()
    return D / B, -1 / B, A / B


def node_voltages(sec, f):
    """Complex v(Y), v(X), v(OUT), v(Z) per frequency (rows) for a unit input."""
    G, Cm, b0, b1 = _matrices(sec)
    ladders = sec.n1 > 0 and sec.n2 > 0
    if ladders:  # take the resistors (and their pi capacitances) out; add the ladders per frequency
        G = G.copy(); Cm = Cm.copy(); b0 = b0.copy()
        g2, g1 = 1.0 / sec.R2, 1.0 / sec.R1
        G[1, 1] -= g2; G[1, 2] += g2; G[2, 1] += g2; G[2, 2] -= g2 + g1; b0[2] -= g1
        Cm[1, 1] -= sec.CR2 / 2; Cm[2, 2] -= (sec.CR1 + sec.CR2) / 2
    out = []
    for fi in np.atleast_1d(f):
        s = 2j * math.pi * fi
        A, b = G + s * Cm, b0 + s * b1
        if ladders:
            A = A.astype(complex); b = b.astype(complex)
            y11, y12, y22 = ladder_y(sec.R2, sec.CR2, sec.n2, s)   # X (port 1) - OUT (port 2)
            A[1, 1] += y11; A[1, 2] += y12; A[2, 1] += y12; A[2, 2] += y22
            z11, z12, z22 = ladder_y(sec.R1, sec.CR1, sec.n1, s)   # IN (port 1) - OUT (port 2)
            A[2, 2] += z22; b[2] -= z12
        out.append(np.linalg.solve(A, b))
    return np.array(out)


def transfer(sec, f):
    return node_voltages(sec, f)[:, 2]


def poles(sec):
    """Finite poles (rad/s, complex) of the section."""
    G, Cm, _, _ = _matrices(sec)
    w = scipy.linalg.eigvals(G, -Cm)
    return w[np.isfinite(w)]
