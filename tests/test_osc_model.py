"""The oscillator model's large-signal pieces, against closed forms (no simulator)."""
import math

import numpy as np
import pytest

from napto.blocks.apf import thermal_voltage, vcr_current
from napto.blocks.osc_model import (amp_transfer, drive_for_gain, inner_hp, section_swing, tanh_gain,
                                    vcr_conductance, vcr_small)
from napto.model import Section

LAW = {"is": 1.4e-6, "vt": 0.534, "n": 1.3}
UT = thermal_voltage(27.0)


def test_tanh_describing_function():
    assert tanh_gain(1e-4) == pytest.approx(1.0, abs=1e-6)
    # a hard-driven tanh is a square wave: fundamental 4/pi, gain 4/(pi a)
    assert tanh_gain(200.0) == pytest.approx(4 / (math.pi * 200.0), rel=0.02)
    for n in (0.9, 0.5, 1 / 3, 0.1):
        assert tanh_gain(drive_for_gain(n)) == pytest.approx(n, rel=1e-4)


def test_vcr_law_small_signal_and_growth():
    for vc in (0.45, 0.5, 0.7, 0.9):
        g0 = vcr_small(LAW, vc, UT)
        dv = 1e-5
        assert vcr_current(LAW, vc, UT, dv / 2, -dv / 2) / dv == pytest.approx(g0, rel=1e-3)
    # weak inversion: symmetric drive grows as sinh(v/2Ut) / (v/2Ut) without DIBL
    deep = {**LAW, "vt": 0.9}
    v = 0.04
    g = vcr_current(deep, 0.45, UT, v / 2, -v / 2) / v / vcr_small(deep, 0.45, UT)
    assert g == pytest.approx(math.sinh(v / (2 * UT)) / (v / (2 * UT)), rel=0.01)
    # the threshold's fall with |Vds| adds conductance, more in weak inversion
    with_eta = {**LAW, "eta": 0.1}
    r_lo = vcr_current(with_eta, 0.5, UT, 0.015, -0.015) / vcr_current(LAW, 0.5, UT, 0.015, -0.015)
    r_hi = vcr_current(with_eta, 0.9, UT, 0.015, -0.015) / vcr_current(LAW, 0.9, UT, 0.015, -0.015)
    assert r_lo > r_hi > 1.0


def test_vcr_fundamental_conductance():
    th = 2 * math.pi * np.arange(256) / 256
    tiny = 1e-5 * np.sin(th)
    assert vcr_conductance(LAW, 0.5, UT, tiny, -tiny) == pytest.approx(vcr_small(LAW, 0.5, UT), rel=1e-3)
    big = 0.015 * np.sin(th)
    assert vcr_conductance(LAW, 0.5, UT, big, -big) > vcr_small(LAW, 0.5, UT)


def test_section_swing_is_the_linear_response_for_a_small_drive():
    """With the limiter linear (small a) the swing at Y is the fundamental through the poles and
    the section: a0-free check against the nodal solve."""
    sec = Section(C=1.2e-12, R2=9e3, m=6, Rmos=100e3, RO=300.0, k=0.96, Cin=1.4e-12, Cx=1.6e-12)
    amp = {"vlim": 0.04, "t1": 2.6e-9, "t2": 2.6e-9}
    a, f0 = 1e-3, 1.4e6
    y, x = section_swing(sec, amp, a, f0)
    from napto.model.nodal import node_voltages
    vy = node_voltages(sec, [f0])[0][0]
    w = 2 * math.pi * f0
    expect = amp["vlim"] * a * abs(vy) / abs((1 + 1j * w * amp["t1"]) * (1 + 1j * w * amp["t2"]))
    assert (y.max() - y.min()) / 2 == pytest.approx(expect, rel=1e-3)


def test_amplifier_structure():
    q = {"cc": 200e-15, "cg": 30e-15, "rg": 1e6, "a0": 15.0, "t1": 2e-9, "t2": 2e-9, "t3": 1.6e-6}
    f = np.array([1e3, 5e6, 1e9, 2e3])
    h = amp_transfer(f, q)
    assert abs(h[0]) < 0.05                                             # blocked at DC
    assert abs(h[1]) == pytest.approx(15.0 * 200 / 230, rel=0.05)       # mid-band: a0 cc/(cc+cg)
    assert abs(h[2]) < 0.1                                              # the two poles
    # two couplings in series: far below both corners the gain rises as f^2 (12 dB per octave)
    assert abs(h[3] / h[0]) == pytest.approx(4.0, rel=0.01)
    # the second coupling alone: -3 dB at 1 / (2 pi t3)
    fc = 1 / (2 * np.pi * q["t3"])
    assert abs(inner_hp(fc, q)) == pytest.approx(2 ** -0.5, rel=1e-6)


def test_reset_release_finds_when_the_gate_follows():
    """The reset's release time from a held-then-free sine (as the large-signal bench sees GA)."""
    from napto.blocks.osc_model import reset_release
    t = np.linspace(0, 6e-6, 60001)
    held = np.where(t < 0.35e-6, 0.03, 1.0)
    v = 0.09 * held * np.sin(2 * np.pi * 2e6 * t)
    assert reset_release(t, v, "synthetic") == pytest.approx(0.35e-6, abs=0.03e-6)


def test_reset_release_refuses_a_gate_that_never_moves():
    from napto.blocks.osc_model import reset_release
    from napto.errors import SimulationError
    t = np.linspace(0, 6e-6, 1001)
    with pytest.raises(SimulationError):
        reset_release(t, np.zeros_like(t), "flat")


class _FlatSection:
    """A stand-in for the section: unit gain, phase -s(f) given as a table."""

    def __init__(self, f, s_deg):
        self.f, self.s = f, np.radians(s_deg)

    def with_(self, **_):
        return self

    def transfer(self, fs):
        return np.exp(-1j * np.interp(np.log10(fs), np.log10(self.f), self.s))


class _LoopRun:
    name = "synthetic"

    def __init__(self, table):
        self.table = table

    def data(self, _):
        return self.table


def test_loop_crossing_takes_the_mode_the_sections_set():
    """Two zero-phase crossings, one where the amplifier's own phase is -10 deg (the sections set
    it) and one where it lags 90 deg (a parasitic mode above the band): the model must take the
    first, and report the second (loop gain 9) as a possible parasitic mode."""
    from napto.blocks.osc_model import loop_crossing
    f = np.logspace(6, 9, 3001)
    f1, f2 = 10e6, 40e6
    u = (np.log10(f) - np.log10(f1)) / (np.log10(f2) - np.log10(f1))
    a = -10.0 - 80.0 * np.clip(u, 0, 1)                   # the amplifier's phase, deg
    s = a - 20.0 * np.sin(np.pi * np.clip(u, -0.5, 1.5))  # loop phase 2 (a - s) is 0 at f1 and f2
    hb = 3.0 * np.exp(1j * np.radians(a))
    table = np.column_stack([f, hb.real, hb.imag, hb.real, hb.imag, np.full_like(f, 1e-13),
                             np.full_like(f, 1e-13), np.zeros_like(f), np.zeros_like(f)])
    res = loop_crossing(_FlatSection(f, s), _LoopRun(table))
    assert res["f0"] == pytest.approx(f1, rel=0.01)
    assert [p["f0"] for p in res["parasitic"]] == [pytest.approx(f2, rel=0.01)]


def test_regulated_crossing_follows_the_amplitude_control(tmp_path):
    """The loop bench's control levels (files loop_ac_<A>): loop gain 3 at rest, 1.5 and 0.5 as
    the control draws more, each level with its own crossing (the amplifier's phase moves with its
    operating point). The model must interpolate the frequency where the gain is one, over log
    gain, and fit the Verilog-A view at the strongest level still above VA_MARGIN."""
    import math
    from napto.blocks.osc_model import control_levels, regulated, VA_MARGIN
    from napto.ngspice import Run
    f = np.logspace(6, 8, 2001)
    s = 45.0 * np.log10(f / 1e6)                 # the section's phase; 0 loop phase where a = s
    levels = {"loop_ac_0": (3.0, 10.0), "loop_ac_1E-07": (1.5, 20.0), "loop_ac_2E-07": (0.5, 30.0)}
    for name, (gain, lag) in levels.items():
        hb = gain * np.exp(1j * np.radians(lag)) * np.ones_like(f)  # loop (T hb)^2: phase 2 (lag - s), 0 at s = lag
        np.savetxt(tmp_path / name, np.column_stack([f, hb.real, hb.imag, hb.real, hb.imag,
                                                     np.full_like(f, 1e-13), np.full_like(f, 1e-13),
                                                     np.zeros_like(f), np.zeros_like(f)]), header="x")
    run = Run("synthetic", tmp_path)
    assert [n for _, n in control_levels(run)] == ["loop_ac_0", "loop_ac_1E-07", "loop_ac_2E-07"]
    res = regulated(_FlatSection(f, s), run)
    f1, f2 = 10 ** (20 / 45) * 1e6, 10 ** (30 / 45) * 1e6      # the crossings at 1.5 and 0.5
    x = math.log(1.5 ** 2) / (math.log(1.5 ** 2) - math.log(0.5 ** 2))
    assert res["f0"] == pytest.approx(f1 * (f2 / f1) ** x, rel=0.01)
    assert VA_MARGIN < 1.5 ** 2 and res["file"] == "loop_ac_1E-07"


def test_control_levels_refuse_a_bench_without_them(tmp_path):
    from napto.blocks.osc_model import control_levels
    from napto.errors import SimulationError
    from napto.ngspice import Run
    with pytest.raises(SimulationError, match="no amplitude-control levels"):
        control_levels(Run("empty", tmp_path))
