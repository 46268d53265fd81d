"""The paper's closed forms (eqs. 5-21) against an independent nodal solve of the same circuit."""
import math

import numpy as np
import pytest

from napto.model import allpass as ap
from napto.model.allpass import Section
from napto.model.nodal import node_voltages

F = np.logspace(3, 9, 61)
S = 2j * np.pi * F
C, R2, RMOS = 2e-12, 20e3, 10e3


def close(a, b, tol=1e-9):
    return np.max(np.abs(np.asarray(a) - np.asarray(b)) / np.maximum(np.abs(b), 1e-12)) < tol


@pytest.mark.parametrize("m", [1.5, 2.0, 2.5])
def test_eq5_general_ratio(m):
    sec = Section(C=C, R2=R2, m=m, Rmos=RMOS)
    assert close(sec.transfer(F), ap.t_general(S, C, m * R2, R2, RMOS))


def test_eq6_to_8_matched_all_pass():
    sec = Section(C=C, R2=R2, m=2, Rmos=RMOS)
    t = sec.transfer(F)
    assert close(t, ap.t_matched(S, C, RMOS))
    assert np.allclose(np.abs(t), 1 / 3, rtol=1e-9)
    assert np.allclose(np.unwrap(np.angle(t)), ap.phase_matched(2 * np.pi * F, C, RMOS), atol=1e-9)
    assert sec.fp() == pytest.approx(ap.wp_ideal(C, RMOS) / (2 * math.pi), rel=1e-9)
    wp = ap.wp_ideal(C, RMOS)
    assert np.angle(sec.transfer([wp / (2 * math.pi)])[0]) == pytest.approx(-math.pi / 2, abs=1e-9)


def test_eq10_single_pole_buffer():
    tau = 0.2e-9
    ro = 1e-3  # a near-ideal source: the pole is the buffer's own, RO*Cx = tau
    sec = Section(C=C, R2=R2, m=2, Rmos=RMOS, RO=ro, Cx=tau / ro)
    assert close(sec.transfer(F), ap.t_single_pole(S, C, RMOS, tau), tol=1e-5)


def test_eq10_buffer_delay_tau():
    """The buffer's own delay (Section.tau, k/(1 + s tau)) is eq. (10)'s beta(s) too."""
    tau = 0.3e-9
    sec = Section(C=C, R2=R2, m=2, Rmos=RMOS, RO=1e-3, tau=tau)
    assert close(sec.transfer(F), ap.t_single_pole(S, C, RMOS, tau), tol=1e-5)


def test_gate_resistance_is_cin_behind_rg():
    """Cin behind Rg: Y sees the admittance s Cin/(1 + s Rg Cin); checked by KCL at Y
    from the solved node voltages."""
    cin, rg = 1.5e-12, 120.0
    sec = Section(C=C, R2=R2, m=3, Rmos=RMOS, RO=250.0, k=0.96, Cin=cin, Rg=rg, Cx=1e-12)
    v = node_voltages(sec, F)
    vy, vx = v[:, 0], v[:, 1]
    lhs = S * C * (1 - vy) - (vy - vx) / RMOS
    assert close(lhs, S * cin / (1 + S * rg * cin) * vy, tol=1e-6)
    # a vanishing Rg is the plain Cin at Y
    a = Section(C=C, R2=R2, m=3, Rmos=RMOS, RO=250.0, Cin=cin, Rg=1e-3).transfer(F)
    b = Section(C=C, R2=R2, m=3, Rmos=RMOS, RO=250.0, Cin=cin).transfer(F)
    assert close(a, b, tol=1e-4)   # w Rg Cin = 1e-5 at 1 GHz


def test_output_wiring():
    """Cout adds to the load; Cio is a capacitor from IN to OUT: at low frequency its
    effect on T grows as s (one decade of f, ten times the change)."""
    base = Section(C=C, R2=R2, m=3, Rmos=RMOS, RO=250.0, CL=50e-15)
    assert close(base.with_(Cout=20e-15).transfer(F), base.with_(CL=70e-15).transfer(F))
    t0, t1 = base.transfer(F), base.with_(Cio=5e-15).transfer(F)
    assert np.max(np.abs(t1 - t0)) > 1e-4
    d = np.abs(t1 - t0)
    assert d[10] / d[0] == pytest.approx(10.0, rel=0.01)


@pytest.mark.parametrize("RO,RL", [(150.0, math.inf), (150.0, 50e3), (800.0, 5e3)])
def test_eq11_output_resistance_and_load(RO, RL):
    sec = Section(C=C, R2=R2, m=2.3, Rmos=RMOS, RO=RO, RL=RL)
    assert close(sec.transfer(F), ap.t_load(S, C, 2.3 * R2, R2, RMOS, RO, RL))


def test_eq12_load_sets_level_not_pole():
    RL = 30e3
    sec = Section(C=C, R2=R2, m=2, Rmos=RMOS, RL=RL)
    assert close(sec.transfer(F), ap.t_load_approx(S, C, 2 * R2, RMOS, RL))
    assert sec.fp() == pytest.approx(ap.wp_ideal(C, RMOS) / (2 * math.pi), rel=1e-9)


@pytest.mark.parametrize("k", [0.9, 1.0, 1.08])
def test_eq13_gain_compensation(k):
    sec = Section(C=C, R2=R2, m=2, Rmos=RMOS, RO=300.0, k=k)
    assert close(sec.transfer(F), ap.t_kcomp(S, C, R2, RMOS, 300.0, k))


@pytest.mark.parametrize("RO,R2v,Rm", [(145.74, 20e3, 10e3), (300.0, 1e3, 5e3), (50.0, 20e3, 40e3)])
def test_eq14_flat_k_makes_all_pass(RO, R2v, Rm):
    k = ap.k_flat(R2v, Rm, RO)
    g = np.abs(Section(C=C, R2=R2v, m=2, Rmos=Rm, RO=RO, k=k).transfer(F))
    assert np.ptp(g) / g.mean() < 1e-9
    g0 = np.abs(Section(C=C, R2=R2v, m=2, Rmos=Rm, RO=RO).transfer(F))
    assert np.ptp(g0) / g0.mean() > 1e-4  # and without it the gain is not flat


@pytest.mark.parametrize("m", [2.0, 2.185, 3.0])
def test_eq15_ratio_compensation(m):
    sec = Section(C=C, R2=R2, m=m, Rmos=RMOS, RO=145.74)
    assert close(sec.transfer(F), ap.t_mcomp(S, C, R2, RMOS, 145.74, m))


@pytest.mark.parametrize("RO,R2v,Rm", [(145.74, 20e3, 10e3), (300.0, 1e3, 5e3), (50.0, 20e3, 40e3)])
def test_eq16_flat_m_makes_all_pass(RO, R2v, Rm):
    m = ap.m_flat(R2v, Rm, RO)
    g = np.abs(Section(C=C, R2=R2v, m=m, Rmos=Rm, RO=RO).transfer(F))
    assert np.ptp(g) / g.mean() < 1e-9


def test_eq21_input_limit_keeps_vy_at_vm():
    Vm = 0.2
    sec = Section(C=C, R2=R2, m=2, Rmos=RMOS)
    vy = node_voltages(sec, F)[:, 0]
    vin_max = ap.vin_limit(2 * np.pi * F, C, RMOS, Vm)
    assert np.allclose(np.abs(vy) * vin_max, Vm, rtol=1e-9)


def test_input_capacitance_moves_pole_and_divides_hf_gain():
    cin = 0.5e-12
    sec = Section(C=C, R2=R2, m=2, Rmos=RMOS, Cin=cin)
    # pole (1 + k) / (Rmos (C + Cin)); HF gain (R2 - k R1 C/(C + Cin)) / (R1 + R2)
    assert sec.fp() == pytest.approx(2 / (RMOS * (C + cin)) / (2 * math.pi), rel=1e-9)
    hf = sec.transfer([1e12])[0].real
    assert hf == pytest.approx((1 - 2 * C / (C + cin)) / 3, rel=1e-6)


def test_one_unit_ladder_is_the_pi():
    base = Section(C=C, R2=R2, m=3, Rmos=RMOS, RO=200.0, Cin=0.3e-12, Cx=0.5e-12,
                   CR1=60e-15, CR2=20e-15)
    assert close(base.with_(n1=1, n2=1).transfer(F), base.transfer(F), tol=1e-9)


def test_long_ladder_approaches_the_distributed_line():
    from napto.model.nodal import ladder_y
    R, Cl, s = 50e3, 40e-15, 2j * np.pi * 80e6
    gamma = np.sqrt(s * R * Cl)  # RC line, length 1: y11 = coth(g)/Z0 ...
    y11_line = gamma / (R * np.tanh(gamma))
    y11, y12, _ = ladder_y(R, Cl, 400, s)
    assert abs(y11 / y11_line - 1) < 1e-4
    assert abs(y12 / (-gamma / (R * np.sinh(gamma))) - 1) < 1e-4
