"""Bench sanity: the short benches at tt give physical numbers that agree with independent checks."""
import json
import math

import numpy as np
import pytest

from conftest import needs_ngspice
from napto.blocks import apf
from napto.conditions import parse
from napto.errors import SimulationError
from napto.measure import crossing, thd
from napto.ngspice import run_deck
from napto.spec import judge, table

K_B = 1.380649e-23


@pytest.fixture(scope="module")
def tt():
    spec = apf.load_spec()
    res = apf.characterise([parse("tt", 0.9)], spec, short=True)
    return spec, {**res["tt"], "_ac": res["_ac"]["tt"]}, res["_fits"]["tt"]


@needs_ngspice
def test_every_row_measured(tt):
    spec, res, _ = tt
    for row in spec["rows"]:
        v = judge(row, res.get(row["measure"]))
        assert not v.error, (row["id"], v.error)
        assert math.isfinite(v.value)


@needs_ngspice
def test_dc_gain_matches_resistor_divider(tt):
    # at DC, C blocks and the gate draws nothing, so the VCR ties Y to X: the buffer then
    # holds X with the feedback resistance RO/(1+k), and gain = R2'/(R1 + R2'), R2' = R2 + RO/(1+k)
    _, res, pts = tt
    s = pts[0].section
    r2 = s.R2 + s.RO / (1 + s.k)
    expect = 20 * math.log10(r2 / (s.R1 + r2))
    assert res["gain_dc"][0] == pytest.approx(expect, abs=0.05)


@needs_ngspice
def test_fit_is_physical(tt):
    _, _, pts = tt
    rmos = [p.section.Rmos for p in pts]
    assert all(a > b for a, b in zip(rmos, rmos[1:])), "Rmos must fall as VC rises"
    fps = [p.fp for p in pts]
    assert all(a < b for a, b in zip(fps, fps[1:]))
    for p in pts:
        s = p.section
        assert 50 < s.RO < 5e3 and 0.8 < s.k < 1.1
        assert 0.1e-12 < s.Cin < 10e-12 and 0.1e-12 < s.Cx < 10e-12
        assert p.op["vx"] == pytest.approx(0.45, abs=0.05)


@needs_ngspice
def test_model_phase_tracks_transistor(tt):
    # the fitted model and the transistor AC agree on the -90 degree frequency within 10 %
    from napto.measure import crossing
    _, res, pts = tt
    f90 = {round(a.vc, 4): a.f90 for a in res["_ac"]}
    for p in pts:
        if not 2e6 <= p.fp <= 20e6:
            continue
        f = np.logspace(3, 9, 601)
        t = p.section.transfer(f)
        f90_model = crossing(f, np.degrees(np.unwrap(np.angle(t))), -90)
        assert f90[round(p.vc, 4)] == pytest.approx(f90_model, rel=0.10)


@needs_ngspice
def test_dominant_pole_is_ngspice_pole_zero(tt):
    """The phase row reads the phase at the transistor's dominant pole, fitted from its own AC
    response; ngspice's pole-zero analysis of the same netlist finds the same pole (0.5 %),
    and the -90 degree frequency it is not (a swapped definition would fail)."""
    spec, res, _ = tt
    pz = apf.pz_poles(run_deck("pz_tt", apf.pz_deck(parse("tt", 0.9), spec, apf.vc_grid(spec, True),
                                                    apf.read_design())))
    checked = 0
    for a in res["_ac"]:
        real = [p for p in pz[a.vc] if p.real < 0 and abs(p.imag) <= 1e-3 * abs(p)]
        dom = min(abs(p) for p in real) / (2 * math.pi)
        assert a.pole == pytest.approx(dom, rel=0.005), a.vc
        if 2e6 <= a.f90 <= 20e6:
            assert abs(a.pole / a.f90 - 1) > 0.02        # the pole is not the -90 degree point here
            checked += 1
    assert checked >= 3


@needs_ngspice
def test_noise_above_resistor_floor(tt):
    _, res, pts = tt
    s = pts[0].section
    floor = math.sqrt(4 * K_B * 300 * (s.R1 * s.R2 / (s.R1 + s.R2))) * 1e9
    assert all(floor < v < 3 * floor for v in res["onoise"])   # every VC in the band


def test_thd_of_known_signal():
    n, spc = 13, 64
    t = np.arange(n * spc) / spc
    y = np.sin(2 * np.pi * t) + 0.01 * np.sin(3 * 2 * np.pi * t) + 0.005 * np.cos(2 * 2 * np.pi * t)
    ratio, _ = thd(y, n, spc)
    assert ratio == pytest.approx(math.hypot(0.01, 0.005), rel=1e-9)
    with pytest.raises(SimulationError):
        thd(y[:-1], n, spc)


@needs_ngspice
def test_failed_simulation_is_an_error_not_a_number():
    bad = "* bad\nV1 a 0 1\nX1 a 0 no_such_subckt\n.control\nop\necho \"RES v=$&v(a)\"\n.endc\n.end\n"
    with pytest.raises(SimulationError):
        run_deck("bad_deck", bad)
    empty = "* empty measure\nV1 a 0 1\nR1 a 0 1k\n.control\nop\necho \"RES v=\"\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="failed"):
        run_deck("empty_measure", empty)


def test_failed_row_prints_failed_not_a_value():
    spec = {"rows": [{"id": "x", "name": "x", "brief": "b", "measure": "m", "unit": "u",
                      "limit": {"max": 1.0}, "bench": "b", "corners": "all"}], "conditions": {}}
    text, ok = table(spec, {"tt": {"m": SimulationError("did not converge")}}, ["tt"])
    assert not ok and "FAILED" in text and "did not converge" in text


@needs_ngspice
def test_fit_writes_table_json_and_png():
    from napto.fit import run_fit
    from napto.pdk import BUILD
    assert run_fit("tt", "0.5:0.9:5") == 0
    data = json.loads((BUILD / "fit" / "apf_tt.json").read_text())
    assert [p["vc"] for p in data["points"]] == [0.5, 0.6, 0.7, 0.8, 0.9]
    assert (BUILD / "fit" / "apf_tt.png").stat().st_size > 1000


def test_minus90_reads_a_crossing_or_the_sweep_end_it_lies_beyond():
    f = np.logspace(3, 9, 241)
    for fp in (1e5, 2e7):
        ph = -2 * np.degrees(np.arctan(f / fp))                     # an all-pass's phase
        assert apf.minus90(f, ph) == pytest.approx(fp, rel=1e-3)
    assert apf.minus90(f, -2 * np.degrees(np.arctan(f / 10.0))) == f[0]     # fp below the sweep
    assert apf.minus90(f, -2 * np.degrees(np.arctan(f / 1e11))) == f[-1]    # fp above the sweep
    assert apf.minus90(f, 30 * np.sin(np.log(f))) is None                  # no all-pass at all
    # the zero leaves the right half plane (a notch, as at tt@-40C, VC 0.9): the phase falls to
    # about -77 degrees, turns back up through the notch and only then falls through -90 degrees
    # near the sweep's end; that late crossing is no fp
    notch = -2 * np.degrees(np.arctan(f / 5e7)) * (f < 4e7) + (60 - 1.6e-7 * f) * (f >= 4e7)
    assert crossing(f, notch, -90.0) is not None and apf.minus90(f, notch) is None
    steady = -2 * np.degrees(np.arctan(f / 2e7)) + 0.5 * np.sin(np.log(f))   # ripple under 1 degree
    assert apf.minus90(f, steady) == pytest.approx(2e7, rel=0.02)
