"""Closed forms of the all-pass section, numbered as in the paper (eqs. 5-21).

Circuit (Fig. 2/4): IN -C- Y ; Y -Rmos- X ; IVB: X = -k*Y behind RO ;
X -R2- OUT ; IN -R1- OUT ; load RL at OUT.  R1 = m*R2.
All functions take s = j*omega (scalar or numpy array) and return complex T(s).
"""
from __future__ import annotations

from dataclasses import dataclass, replace
import math

import numpy as np


def t_general(s, C, R1, R2, Rmos):
    """Eq. (5): ideal unity-gain IVB, any R1, R2."""
    return (-s * C * R1 * Rmos + R2 * (2 + s * C * Rmos)) / ((R1 + R2) * (2 + s * C * Rmos))


def t_matched(s, C, Rmos):
    """Eq. (6): R1 = 2 R2, ideal IVB."""
    a = s * C * Rmos / 2
    return (1 - a) / (1 + a) / 3


def phase_matched(w, C, Rmos):
    """Eq. (7): phase in radians."""
    return -2 * np.arctan(w * C * Rmos / 2)


def wp_ideal(C, Rmos):
    """Eq. (8): pole (= zero) angular frequency."""
    return 2 / (C * Rmos)


def t_single_pole(s, C, Rmos, tau):
    """Eq. (10): R1 = 2 R2, IVB beta(s) = 1/(1 + s tau) (beta0 = 1).

    As printed, (10) is not dimensionally consistent (C Rmos tau/(C Rmos - tau)
    is a time, used as a frequency).  This is the exact form of the same circuit:
      T = (1/3) (s^2 C Rmos tau + s (tau - C Rmos) + 2) / (s^2 C Rmos tau + s (tau + C Rmos) + 2)
    Its extra pole/zero pair sits near 1/tau, as the paper states.
    """
    CR = C * Rmos
    return (s * s * CR * tau + s * (tau - CR) + 2) / (s * s * CR * tau + s * (tau + CR) + 2) / 3


def t_load(s, C, R1, R2, Rmos, RO, RL):
    """Eq. (11): unity-gain IVB with output resistance RO, load RL."""
    num = s * C * (R1 * (Rmos - RO) - R2 * (Rmos + RO) - Rmos * RO) - 2 * R2 - RO
    den = (R1 / RL * (s * C * (R2 * (Rmos + RO) + Rmos * RO) + 2 * R2 + RO)
           + s * C * ((R1 + R2) * (Rmos + RO) + Rmos * RO) + 2 * R1 + 2 * R2 + RO)
    return -num / den


def t_load_approx(s, C, R, Rmos, RL):
    """Eq. (12): R1 = 2 R2 = R, RL >> RO (RO neglected)."""
    a = s * C * Rmos / 2
    return (1 - a) / (1 + a) / (R / RL + 3)


def t_kcomp(s, C, R2, Rmos, RO, k):
    """Eq. (13): R1 = 2 R2, IVB gain k, output resistance RO, no load."""
    num = RO * (1 + s * C * Rmos) + R2 * (1 + k + s * C * Rmos * (1 - 2 * k) + 3 * s * C * RO)
    den = RO * (1 + s * C * Rmos) + 3 * R2 * (1 + k + s * C * (Rmos + RO))
    return num / den


def k_flat(R2, Rmos, RO):
    """Eq. (14): IVB gain that makes (13) an all-pass (flat gain)."""
    root = math.sqrt(13 * RO**2 * Rmos**2 + 48 * RO * R2 * Rmos * (RO + Rmos)
                     + 36 * R2**2 * (RO + Rmos) ** 2)
    return RO / Rmos + RO / (6 * R2) + root / (6 * R2 * Rmos)


def t_mcomp(s, C, R2, Rmos, RO, m):
    """Eq. (15): R1 = m R2, unity-gain IVB with output resistance RO, no load."""
    num = RO + R2 * (2 + s * C * RO * (1 + m)) + s * C * Rmos * (R2 - m * R2 + RO)
    den = RO + R2 * (2 + s * C * RO) * (1 + m) + s * C * Rmos * (R2 + m * R2 + RO)
    return num / den


def m_flat(R2, Rmos, RO):
    """Eq. (16): resistor ratio that makes (15) an all-pass (flat gain)."""
    root = math.sqrt(RO**2 * (R2 + RO) ** 2
                     + Rmos * (6 * R2**2 * RO - 2 * RO**3 + (R2 + RO) * (9 * R2 + 5 * RO) * Rmos))
    return (3 * R2 * RO + RO**2 + (R2 + RO) * Rmos + root) / (2 * R2 * (Rmos - RO))


def vin_limit(w, C, Rmos, Vm):
    """Eq. (21): largest input amplitude keeping the VCR in triode."""
    x = (Rmos * C * w) ** 2
    return Vm * np.sqrt((4 + x) / x)


@dataclass(frozen=True)
class Section:
    """Small-signal parameters of one all-pass section.

    Beyond the paper: Cin (buffer input capacitance at Y, to ground, behind Rg: the
    gates' poly resistance),
    Cyx (capacitance Y-X, e.g. the VCR's and M2's gate-drain overlap),
    Cx (capacitance at X, the buffer's output pole RO*Cx), tau (the buffer's own
    delay, as the beta(s) = 1/(1 + s tau) of eq. (10): its gain is k/(1 + s tau);
    the weak-inversion stack's transit time), CL at OUT (the load), Cout (OUT's own
    wiring to ground) and Cio (IN-OUT coupling of the wiring),
    CR1 and CR2: the resistors' own capacitance to the substrate.  With n1, n2 = 0
    they are split as one pi (half at each end); with n1, n2 > 0 (the unit counts)
    transfer() treats each resistor as the ladder of its units, each a pi, as the
    kit's res_high_po model is.  Poles (fp) always use the one-pi form.
    """
    C: float
    R2: float
    m: float
    Rmos: float
    RO: float = 0.0
    k: float = 1.0
    Cin: float = 0.0
    Rg: float = 0.0
    Cyx: float = 0.0
    Cx: float = 0.0
    tau: float = 0.0
    RL: float = math.inf
    CL: float = 0.0
    Cout: float = 0.0
    Cio: float = 0.0
    CR1: float = 0.0
    CR2: float = 0.0
    n1: int = 0
    n2: int = 0

    @property
    def R1(self) -> float:
        return self.m * self.R2

    def with_(self, **kw) -> "Section":
        return replace(self, **kw)

    def transfer(self, f):
        from .nodal import transfer
        return transfer(self, np.asarray(f, dtype=float))

    def fp(self) -> float:
        """Pole frequency (Hz) of the section: its dominant pole."""
        from .nodal import poles
        p = poles(self)
        return float(np.min(np.abs(p)) / (2 * math.pi))
