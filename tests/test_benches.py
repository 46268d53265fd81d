"""Bench sanity: the short benches at tt give physical numbers that agree with independent checks."""
import json
import math
import re
import shutil

import numpy as np
import pytest

from conftest import needs_ngspice
from napto.blocks import apf
from napto.conditions import parse, parse_list
from napto.errors import SimulationError
from napto.measure import crossing, thd
from napto.ngspice import header, run_deck
from napto.spec import judge, row_verdicts, table

K_B = 1.380649e-23


@pytest.fixture(scope="module")
def tt():
    spec = apf.load_spec()
    res = apf.characterise([parse("tt", 0.9)], spec, short=True)
    return spec, {**res["tt"], "_ac": res["_ac"]["tt"]}, res["_fits"]["tt"]


@needs_ngspice
def test_every_row_measured(tt):
    """Every row napto check judges has a number (fp_match is the Monte Carlo's: tests/test_mc.py)."""
    spec, res, _ = tt
    for row in spec["rows"]:
        if row["corners"] == "mc":
            continue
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
    first = next(v for _, v in sorted(res["gain_dc"].items()) if v is not None)   # lowest VC in the band
    assert first == pytest.approx(expect, abs=0.05)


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
    band = [v for v in res["onoise"].values() if v is not None]         # every VC in the band
    assert band and all(floor < v < 3 * floor for v in band)


# ------------------------------------------------------------------ the supply the benches applied

BENCH = apf.BENCH                 # the project's benches (a test may point apf.BENCH at a copy)
VDD_LINE = "VDD vdd 0 {vdd_v}\n"


def planted_bench(tmp_path, factor):
    """A copy of the apf benches whose fixture drives the supply at *factor* x vdd_v."""
    dst = tmp_path / f"bench_{factor:g}"
    shutil.copytree(BENCH, dst)
    fx = dst / "tb_apf.spice"
    assert fx.read_text().count(VDD_LINE) == 1
    fx.write_text(fx.read_text().replace(VDD_LINE, f"VDD vdd 0 {{vdd_v*{factor:g}}}\n"))
    return dst


def supply_verdicts(labels="tt,ss,ff"):
    spec = apf.load_spec()
    row = next(r for r in spec["rows"] if r["id"] == "supply")
    conds = parse_list(labels, spec["conditions"]["vdd"])
    res = apf.characterise(conds, spec, short=True)
    return res, row_verdicts(row, res, [c.label for c in conds])


@needs_ngspice
@pytest.mark.parametrize("factor", [1.0, 1.1, 1.001, 0.999])
def test_supply_row_reads_the_supply_the_fixture_applied(tmp_path, monkeypatch, factor):
    """The fixture's supply source at factor x vdd_v: the supply row reads 0.9 x factor V at every
    condition, from every deck that powers the block (op, ac and noise at each VC, thd over its
    transient), and fails unless factor is 1 (1.001 and 0.999: just past the limit each side)."""
    monkeypatch.setattr(apf, "BENCH", planted_bench(tmp_path, factor))
    res, verdicts = supply_verdicts()
    n_vc = len(apf.vc_grid(apf.load_spec(), True))
    for lab, v in verdicts.items():
        assert not v.error, (lab, v.error)
        assert v.value == pytest.approx(0.9 * factor, abs=1e-9) and v.ok is (factor == 1.0), lab
        assert res[lab]["vdd"] == pytest.approx([0.9 * factor] * (3 * n_vc + 2), abs=1e-9), lab


@needs_ngspice
@pytest.mark.parametrize("bench,lab,factor", [("op", "tt", 0.999), ("ac", "ss", 1.001),
                                              ("noise", "ff", 0.999), ("thd", "ss", 1.001)])
def test_one_deck_of_one_condition_off_fails_that_condition_only(tmp_path, monkeypatch, bench, lab, factor):
    fixture = str(apf.BENCH / "tb_apf.spice")
    planted = str(planted_bench(tmp_path, factor) / "tb_apf.spice")
    make, done = getattr(apf, f"{bench}_deck"), []

    def deck(cond, *a, **k):
        text = make(cond, *a, **k)
        if cond.label != lab:
            return text
        done.append(text.count(fixture))
        return text.replace(fixture, planted)
    monkeypatch.setattr(apf, f"{bench}_deck", deck)
    _, verdicts = supply_verdicts()
    assert done == [1]
    for at, v in verdicts.items():
        want = 0.9 * factor if at == lab else 0.9
        assert not v.error and v.value == pytest.approx(want, abs=1e-9) and v.ok is (at != lab), at


@needs_ngspice
def test_a_bench_that_reports_no_supply_fails_the_row(tmp_path, monkeypatch):
    dst = tmp_path / "bench"
    shutil.copytree(BENCH, dst)
    noise = dst / "noise.spice"
    assert " vsup=$vsup_op" in noise.read_text()
    noise.write_text(noise.read_text().replace(" vsup=$vsup_op", ""))
    monkeypatch.setattr(apf, "BENCH", dst)
    _, verdicts = supply_verdicts("tt")
    v = verdicts["tt"]
    assert not v.ok and v.value is None and "apf_noise_tt: the bench reported no supply voltage" in v.error


def independent_op(vdds, vc=0.6, vcm=0.45):
    """{supply: (V(VDD) - V(VSS), supply current)} of the section at tt from one plain `.op` deck
    (the kit's full library, literal sources, no bench fixture, no control script): one section
    per supply, each on nodes of its own."""
    lines = header(apf.NETLIST, "independent op", "tt", 27.0, {}, apf.PARAMS, full_library=True)
    for i, v in enumerate(vdds):
        lines += [f"VDD{i} vdd{i} 0 {v!r}", f"VSS{i} vss{i} 0 0", f"VC{i} vc{i} 0 {vc}", f"VIN{i} in{i} 0 {vcm}",
                  f"XDUT{i} vdd{i} vss{i} in{i} vc{i} out{i} apf"]
    log = run_deck("independent_op", "\n".join(lines + [".op", ".end"]) + "\n").log
    got = {k.lower(): float(x) for k, x in re.findall(r"^\s*(\S+)\s+([-+]?\d\.\d+e[-+]\d+)\s*$", log, re.M)}
    return {v: (got[f"vdd{i}"] - got[f"vss{i}"], -got[f"vdd{i}#branch"]) for i, v in enumerate(vdds)}


@needs_ngspice
def test_the_supply_the_op_bench_reports_is_the_one_it_ran_at(tmp_path, monkeypatch):
    """The op bench's supply (vsup) and current, with the fixture as it is and with its source at
    1.1 x vdd_v, against an independent `.op` deck: the section at the reported supply draws the
    bench's current; at the spec's supply it does not where the fixture moved the supply
    (130.45 uA at 0.9 V, 382.1 uA at 0.99 V, the input at 0.45 V in both)."""
    spec = apf.load_spec()
    bench = {}
    for factor in (1.0, 1.1):
        monkeypatch.setattr(apf, "BENCH", planted_bench(tmp_path, factor))
        run = run_deck("op_tt", apf.op_deck(parse("tt", 0.9), spec, [0.6], apf.read_design()))
        rec = next(r for r in run.records if "idd" in r)
        bench[factor] = float(rec["vsup"]), float(rec["idd"])
    ind = independent_op([0.9, 0.99])
    for factor, (vsup, idd) in bench.items():
        assert vsup == pytest.approx(0.9 * factor, abs=1e-9)
        v, i = ind[round(vsup, 6)]
        assert v == pytest.approx(vsup, abs=1e-9) and idd == pytest.approx(i, rel=1e-3), factor
    assert ind[0.9][1] == pytest.approx(130.45e-6, rel=1e-3) and ind[0.99][1] == pytest.approx(382.1e-6, rel=1e-3)
    assert abs(bench[1.1][1] / ind[0.9][1] - 1) > 0.5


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
    from napto.files import results_folder
    assert run_fit("tt", "0.5:0.9:5") == 0
    data = json.loads((results_folder() / "fit" / "apf_tt.json").read_text())
    assert [p["vc"] for p in data["points"]] == [0.5, 0.6, 0.7, 0.8, 0.9]
    assert (results_folder() / "fit" / "apf_tt.png").stat().st_size > 1000


F = np.logspace(3, 9, 241)


def allpass(fp, gain_db=-16.8):
    """An ideal first-order all-pass: flat gain, phase -2 atan(f / fp)."""
    return np.full(len(F), gain_db), -2 * np.degrees(np.arctan(F / fp))


def fp_of(gdb, ph):
    return apf.allpass_fp(F, gdb, ph, 3, 6.0)


def test_fp_is_read_on_an_all_pass():
    for fp in (1e4, 1e5, 2e7, 1e8):
        assert fp_of(*allpass(fp))[0] == pytest.approx(fp, rel=1e-3)
    g, ph = allpass(2e7)
    assert fp_of(g, ph + 0.5 * np.sin(np.log(F)))[0] == pytest.approx(2e7, rel=0.02)   # ripple under 1 deg
    g = g + 5.9 * (F > 3e7)                                                              # 5.9 dB: inside the window
    assert fp_of(g, ph)[0] == pytest.approx(2e7, rel=1e-3)


@pytest.mark.parametrize("case,words", [
    ("below", "at the sweep's start"),            # fp below the sweep: no crossing read at its start
    ("above", "no -90 degree crossing"),          # fp above the sweep: never the sweep's end
    ("notch", "turns back up"),                   # the zero in the left half plane (tt@-40C, VC 0.9)
    ("late_rise", "below 3 fp"),                  # crosses -90, then turns back up before 3 fp
    ("lowpass", "the gain moves"),                # an R2 unit open: a low-pass whose phase crosses -90
    ("window", "the gain moves"),                 # an all-pass phase with 6.1 dB of gain change
    ("nothing", "turns back up"),                 # no all-pass response at all
])
def test_no_fp_where_the_response_is_not_an_all_pass(case, words):
    g, ph = allpass(2e7)
    if case == "below":
        g, ph = allpass(10.0)
    elif case == "above":
        g, ph = allpass(1e11)
    elif case == "notch":      # falls to about -77 deg, turns back up through the notch, crosses late
        ph = -2 * np.degrees(np.arctan(F / 5e7)) * (F < 4e7) + (60 - 1.6e-7 * F) * (F >= 4e7)
        assert crossing(F, ph, -90.0) is not None
    elif case == "late_rise":
        ph = np.where(F < 4e7, ph, ph[np.searchsorted(F, 4e7)] + 10 * np.log10(F / 4e7))
    elif case == "lowpass":    # two real poles at 30 MHz: the phase crosses -90 near 30 MHz, gain falls
        s = 1j * F / 3e7
        h = 0.14 / (1 + s) ** 2
        g, ph = 20 * np.log10(np.abs(h)), np.degrees(np.unwrap(np.angle(h)))
        assert crossing(F, ph, -90.0) == pytest.approx(3e7, rel=0.02)
    elif case == "window":
        g = g - 6.1 * (F > 3e7)
    else:
        ph = 30 * np.sin(np.log(F))
    fp, why = fp_of(g, ph)
    assert fp is None and words in why, why


def test_a_vc_with_no_fp_fails_the_fp_flatness_and_phase_rows():
    """One VC of the sweep not an all-pass, the others fine: the fp, gain, flatness and phase
    rows fail at that condition, naming the VC; noise and idd are untouched."""
    spec = apf.load_spec()
    vcs = [0.5, 0.6, 0.7]
    acp = []
    for vc, fp in zip(vcs, (1.5e6, 8e6, 15e6)):
        g, ph = allpass(fp)
        f90, why = fp_of(g, ph)
        acp.append(apf.AcPoint(vc, F, g, ph, f90, fp, why))
    res = apf._from_ac(acp, spec)
    rows = {r["id"]: r for r in spec["rows"]}
    assert all(judge(rows[k], res[rows[k]["measure"]]).ok is False for k in ("gain_level",))   # -16.8 dB
    for rid in ("fp_low", "gain_flatness", "phase_fp"):
        assert judge(rows[rid], res[rows[rid]["measure"]]).ok, rid
    g, ph = allpass(15e6)
    ph = np.where(F < 1e7, ph, ph[np.searchsorted(F, 1e7)] + 20 * np.log10(F / 1e7))   # turns back up
    f90, why = fp_of(g, ph)
    acp[2] = apf.AcPoint(0.7, F, g, ph, f90, None, why)
    res = apf._from_ac(acp, spec)
    for rid in ("fp_low", "fp_high", "gain_level", "gain_flatness", "phase_fp"):
        v = judge(rows[rid], res[rows[rid]["measure"]])
        assert not v.ok and v.error.startswith("VC 0.7: not an all-pass"), (rid, v.error)
