"""The agreement's figures (`napto agree`), held against an independent simulation.

The agreement holds the section's behavioural model and its Verilog-A view against a transistor
view, and the oscillator's model and Verilog-A view against the transistor oscillator. Its
figures, at each corner and VC: the model's fp error (% of the transistor's -90 degree
frequency), the Verilog-A view's gain and phase errors (the largest |VA - transistor| over the
agreement spec's band, 0.1 fp .. 3 fp) and the oscillator's model and Verilog-A frequency errors
(% of the transistor oscillator's frequency); per corner, the worst over VC.

The product's figures are what `napto agree --short` reports: its own path (run_agree), once for
the module, into a results folder of the module's own. The section at tt, ss and ff on the
schematic and at tt on the extracted layout; the oscillator on the schematic at tt, ss and ff at
VC 0.5 (the cheapest transient; there every error of both views is 0.6 % or more). While it runs,
what the figures are computed from is recorded (not recomputed): the sections the model was
fitted to, the Verilog-A parameters of the oscillator's cells and the model's oscillator
prediction; the section's Verilog-A parameters are those the agreement reports it used
(`va_parameters`). The independent figures come from decks this module writes itself:

  transistor section   the kit's full model library (sky130.lib.spice, not the trimmed include the
                       product reads), the committed netlist or the extraction the product read,
                       a bench of its own (tests/cases/independent/agree_ac.spice: the spec's
                       supply, an input bias of half of it, the spec's load) and an AC sweep of
                       200 points per decade (the product's: 40)
  Verilog-A section    blocks/apf/veriloga/apf.va compiled here by OpenVAF, one instance wrapped
                       here as the section, on the same bench and sweep
  fp                   where the transistor response's real part changes sign with its imaginary
                       part negative (the product: the phase's -90 degree crossing)
  gain/phase errors    |20 log10 |H_va / H_tr|| and |arg(H_va / H_tr)| at every sweep point
                       inside [0.1 fp, 3 fp] and at both ends (interpolated); the largest
  model fp             the root of the real part of the model's transfer (Section.transfer of the
                       sections the agreement fitted: the model under test), solved exactly
                       (brentq), against the independent transistor fp
  oscillator           the transistor oscillator on the full library and the oscillator's
                       Verilog-A view as written here (tests/cases/independent/osc_va.spice:
                       osc.sch's wiring, held to osc.spice below), both from the spec's supply
                       ramp on a bench of their own; the frequency is the peak of the periodogram
                       of OUTI over the record after OSC_SETTLE (the product counts mid-level
                       crossings over the last half of its record)

Every figure is compared at every VC and the corner's worst (the verdict) against the worst of
the independent ones, within tolerances stated in TOL; each tolerance lies inside half of every
figure it holds here, so a figure doubled or halved at any VC, corner or view that is run here
fails (a test below shows that on the measured figures themselves).
"""
from __future__ import annotations

import copy
import json
import math
import re
import shutil
import subprocess
import threading
from pathlib import Path

import numpy as np
import pytest
import yaml
from scipy.optimize import brentq

from independent import (fp_by_real_part, kit_header, osc_bench, outside, peak_frequency, tolerance_text,
                         vc_disagreements)
from napto.blocks import apf, osc
from napto.conditions import parse_list
from napto.files import RESULTS_VARIABLE
from napto.ngspice import run_many

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "independent"
APF = apf.load_spec()["conditions"]
APF_VA = apf.BLOCK / "veriloga" / "apf.va"
AMP_VA = osc.BLOCK / "veriloga" / "osc_amp.va"
AGREE = yaml.safe_load((apf.BLOCK / "agree.yaml").read_text())
VIEWS = {"sch": ("tt", "ss", "ff"), "pex": ("tt",)}   # the section's agreement run here
OSC_CORNERS = ("tt", "ss", "ff")                      # the oscillator's (schematic)
OSC_VCS = (0.5,)
AC_PPD, AC_START, AC_STOP = 200, 1.0e3, 1.0e9
OSC_SETTLE = 10.0e-6    # s after the supply ramp before the independent frequency is read
OSC_CYCLES = 16         # at least this many periods read
OSC_SPC = 128           # the transient's largest step: 1 / (OSC_SPC x the frequency it is sized
                        # from). The transistor oscillator's is sized from the section's fp, which
                        # it runs 1.2 to 1.7 times above at VC 0.5 (75 to 110 steps a period;
                        # measured at tt: 128 steps a period read 0.025 % below 256, 64 0.08 %
                        # below); the Verilog-A view's from the transistor oscillator's frequency

SECTION_ERRORS = ("fp_model_error", "va_gain_error", "va_phase_error")
OSC_ERRORS = ("model_error", "va_error")


def vc_grid() -> list:
    """The spec's short VC grid (the agreement's with --short)."""
    g = APF["vc_sweep"]
    return [round(float(v), 4) for v in np.linspace(g["from"], g["to"], g["points_short"])]


# ----------------------------------------------------------------------------------------------
# the product's run, and what its figures were computed from

class Inputs:
    """What the product's agreement computed its figures from, recorded as it ran: the fitted
    sections behind the model's fp ({(view, corner): {VC: Section}}), the Verilog-A parameters
    of the oscillator's cells and the model's oscillator prediction ({(corner, VC): ...})."""

    def __init__(self):
        self.view = None
        self.sections, self.osc_cells, self.osc_predicted = {}, {}, {}
        self._points, self._predictions = None, []

    def install(self, mp, pex_work: Path):
        from napto import agree, osc_agree
        from napto.blocks import osc_model
        real = {"vap": apf.va_parameters, "corner": agree.compare_corner, "net": osc_agree.va_netlist,
                "predict": osc_model.predict, "extracted": apf.use_extracted, "spec": osc.load_spec}

        def va_parameters(points, law):
            self._points = list(points)
            return real["vap"](points, law)

        def compare_corner(cond, *a, **k):
            self._points = None
            out = real["corner"](cond, *a, **k)
            assert self._points, "the agreement fitted no Verilog-A parameters"
            self.sections[(self.view, cond.label)] = {round(p.vc, 4): p.section for p in self._points}
            return out

        def predict(*a, **k):
            out = real["predict"](*a, **k)
            self._predictions.append(out["f0"])
            return out

        def va_netlist(lab, vc, apf_params, amp_params):
            # called once a corner and VC, in the order the predictions were made
            self.osc_cells[(lab, round(vc, 4))] = (dict(apf_params), dict(amp_params))
            self.osc_predicted[(lab, round(vc, 4))] = self._predictions[len(self.osc_cells) - 1]
            return real["net"](lab, vc, apf_params, amp_params)

        def osc_spec():
            spec = copy.deepcopy(real["spec"]())
            spec["conditions"]["vc_points_short"] = list(OSC_VCS)
            return spec

        mp.setattr(apf, "va_parameters", va_parameters)
        mp.setattr(agree, "compare_corner", compare_corner)
        mp.setattr(osc_model, "predict", predict)
        mp.setattr(osc_agree, "va_netlist", va_netlist)
        mp.setattr(osc, "load_spec", osc_spec)     # the oscillator at OSC_VCS only
        mp.setattr(apf, "use_extracted", lambda design, work=None: real["extracted"](design, pex_work))


def run_product(results: Path, pex_work: Path, inputs: Inputs) -> dict:
    """`napto agree --short` on the schematic (with the oscillator) and on the extraction in
    *pex_work*; its JSON reports, read from *results*."""
    from napto.agree import run_agree
    with pytest.MonkeyPatch.context() as mp:
        mp.setenv(RESULTS_VARIABLE, str(results))
        inputs.install(mp, pex_work)
        out = {}
        for view, corners in VIEWS.items():
            inputs.view = view
            run_agree(",".join(corners), view, short=True, quiet=True, with_osc=view == "sch")
            out[view] = json.loads((results / "agree" / f"apf_{view}.json").read_text())
        out["osc"] = json.loads((results / "agree" / "osc_sch.json").read_text())
    return out


def extraction(drawn: Path, work: Path) -> Path:
    """The drawn layout's R+C extraction in *work* (the layout step's, as `make pex` runs it)."""
    from napto import layout
    from napto.faults import _layout_copy
    work.mkdir(parents=True)
    _layout_copy(drawn, work)
    return Path(layout.pex(work)["netlist"])


# ----------------------------------------------------------------------------------------------
# the independent decks: written, run and read here

def compile_view(source: Path, folder: Path) -> Path:
    """A Verilog-A source compiled here by OpenVAF (not the product's cached library)."""
    folder.mkdir(parents=True, exist_ok=True)
    out = folder / f"{source.stem}.osdi"
    p = subprocess.run([shutil.which("openvaf"), str(source), "-o", str(out)], capture_output=True,
                       text=True, stdin=subprocess.DEVNULL)
    assert p.returncode == 0 and out.is_file(), f"OpenVAF did not compile {source}: {p.stderr[-400:]}"
    return out


def card(model: str, source: Path, params: dict) -> str:
    """A .model card of the Verilog-A module in *source*: each parameter the module declares that
    *params* holds (the others keep the module's defaults, as in the agreement's own view; what
    else *params* holds, such as a fit's own error, is no parameter)."""
    text = source.read_text()
    module = re.search(r"^\s*module\s+(\w+)", text, re.M).group(1)
    names = [n for n in re.findall(r"^\s*parameter\s+real\s+(\w+)", text, re.M) if n in params]
    assert names, f"no parameter of {source.name} in {sorted(params)}"
    return f".model {model} {module} " + " ".join(f"{n}={params[n]:.12g}" for n in names) + "\n"


def ac_deck(head: str, pre: str = "") -> str:
    """The section's bench (agree_ac.spice) below *head* (which defines the subcircuit apf) at
    every VC of the short grid."""
    lst = "( " + " ".join(f"{v:g}" for v in vc_grid()) + " )"
    return (head + f".param vdd_v={APF['vdd']:.6g} vcm={APF['vdd'] / 2:.6g} cl={APF['load_cap']:.6g}\n"
            f".control\n{pre}set vcs = {lst}\nset ppd = {AC_PPD}\nset fstart = {AC_START:g}\n"
            f"set fstop = {AC_STOP:g}\n.endc\n" + (CASES / "agree_ac.spice").read_text() + ".end\n")


def transistor_ac_deck(cond, netlist: Path) -> str:
    return ac_deck(kit_header(cond.proc, cond.temp, [apf.PARAMS, netlist]))


def va_ac_deck(cond, params: dict, osdi: Path) -> str:
    head = (f"* independent bench (test): the section's Verilog-A view\n{card('apf_va_ind', APF_VA, params)}"
            ".subckt apf VDD VSS IN VC OUT\nN1 VDD VSS IN OUT VC apf_va_ind\n.ends apf\n"
            f".temp {cond.temp:g}\n")
    return ac_deck(head, pre=f"pre_osdi {osdi}\n")


def responses(run) -> dict:
    """{VC: columns f, real part, imaginary part} of one AC deck, at every VC of the grid."""
    out = {}
    for rec in run.records:
        out[round(float(rec["vc"]), 4)] = run.data(rec["file"])
    assert sorted(out) == vc_grid(), f"{run.name}: VCs {sorted(out)}"
    return out


def transistor_osc_deck(cond, vc, f_guess, spec) -> str:
    return osc_bench(kit_header(cond.proc, cond.temp, [apf.PARAMS, osc.NETLIST]), cond, vc, f_guess, spec,
                     OSC_SETTLE, OSC_CYCLES, OSC_SPC)


def va_osc_deck(cond, vc, f_guess, spec, apf_params, amp_params, osdi: dict) -> str:
    head = (f"* independent bench (test): the oscillator's Verilog-A view\n"
            f"{card('apf_va_ind', APF_VA, apf_params)}{card('osc_amp_va_ind', AMP_VA, amp_params)}"
            f'.include "{CASES / "osc_va.spice"}"\n.temp {cond.temp:g}\n')
    pre = "".join(f"pre_osdi {p}\n" for p in osdi.values())
    return osc_bench(head, cond, vc, f_guess, spec, OSC_SETTLE, OSC_CYCLES, OSC_SPC, pre=pre)


def osc_frequency(run, spec) -> float:
    """The periodogram's peak of OUTI over the record after the ramp and OSC_SETTLE."""
    d = run.data("wave")
    t, vi = d[:, 0], d[:, 1]
    late = t >= spec["conditions"]["supply_ramp"] + OSC_SETTLE
    f = peak_frequency(t[late], vi[late])
    assert (t[-1] - t[late][0]) * f >= OSC_CYCLES, f"{run.name}: fewer than {OSC_CYCLES} periods read"
    return f


def ok_runs(runs):
    for r in runs:
        if isinstance(r, Exception):
            raise r
    return runs


# ----------------------------------------------------------------------------------------------
# the independent readings

def interp_log(f, y, f0):
    assert f[0] <= f0 <= f[-1], f"{f0:.4g} Hz is outside the independent sweep"
    return float(np.interp(math.log(f0), np.log(f), y))


def section_figures(d_tr, d_va) -> dict:
    """fp and the Verilog-A view's errors of one VC from the two views' responses (columns f,
    real, imaginary; the same sweep)."""
    f = d_tr[:, 0]
    assert np.array_equal(f, d_va[:, 0])
    fp = fp_by_real_part(d_tr)
    ratio = (d_va[:, 1] + 1j * d_va[:, 2]) / (d_tr[:, 1] + 1j * d_tr[:, 2])
    gain, phase = 20 * np.log10(np.abs(ratio)), np.degrees(np.angle(ratio))
    lo, hi = AGREE["band_low"] * fp, AGREE["band_high"] * fp
    inside = (f >= lo) & (f <= hi)

    def worst(y):
        return max([float(np.max(np.abs(y[inside])))] + [abs(interp_log(f, y, e)) for e in (lo, hi)])
    return {"fp": fp, "va_gain_error": worst(gain), "va_phase_error": worst(phase)}


def model_fp(section, fp_tr: float) -> float:
    """The -90 degree frequency of the model's transfer: the root of its real part (imaginary
    part negative), bracketed on a grid of 200 points per decade over a decade either side of the
    transistor's fp."""
    f = np.logspace(math.log10(fp_tr / 10), math.log10(fp_tr * 10), 401)
    t = section.transfer(f)
    k = np.nonzero((t.real[:-1] > 0) & (t.real[1:] <= 0) & (t.imag[:-1] < 0))[0]
    assert len(k), "the model's response does not reach -90 degrees within a decade of fp"
    return float(brentq(lambda x: float(np.real(section.transfer(np.array([x]))[0])), f[k[0]], f[k[0] + 1],
                        xtol=1e-9 * fp_tr))


def in_band(fp: float) -> bool:
    lo, hi = APF["fp_band"]
    return lo <= fp <= hi


# ----------------------------------------------------------------------------------------------
# the module's one run of both sides

def collect(folder: Path, drawn: Path) -> dict:
    """Both sides' figures. The transistor decks (they need nothing of the product's) run in a
    thread beside the product's agreement; the Verilog-A decks, which take the parameters the
    agreement fitted, after it."""
    for tool in ("ngspice", "openvaf", "magic"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    pex_netlist = extraction(drawn, folder / "layout")
    netlists = {"sch": apf.NETLIST, "pex": pex_netlist}
    spec = osc.load_spec()
    conds = {c: parse_list(c, APF["vdd"])[0] for c in ("tt", "ss", "ff")}
    box = {}

    def transistors():
        try:
            keys = [(v, c) for v, cs in VIEWS.items() for c in cs]
            runs = ok_runs(run_many([(f"ind_ac_{v}_{c}", transistor_ac_deck(conds[c], netlists[v])) for v, c in keys]))
            box["tr"] = {k: responses(r) for k, r in zip(keys, runs)}
            # each transient sized from the section's own fp at its VC (the oscillator runs near it)
            okeys = [(c, v) for c in OSC_CORNERS for v in OSC_VCS]
            guess = {(c, v): fp_by_real_part(box["tr"][("sch", c)][v]) for c, v in okeys}
            runs = ok_runs(run_many([(f"ind_osc_{c}_{v:g}", transistor_osc_deck(conds[c], v, guess[(c, v)], spec))
                                     for c, v in okeys]))
            box["osc"] = {k: osc_frequency(r, spec) for k, r in zip(okeys, runs)}
        except Exception as e:   # noqa: BLE001  (raised again below, in the test's own thread)
            box["error"] = e

    side = threading.Thread(target=transistors)
    side.start()
    inputs = Inputs()
    try:
        product = run_product(folder / "results", pex_netlist.parent, inputs)
    finally:
        side.join()
    if "error" in box:
        raise box["error"]
    # the Verilog-A views with the parameters the agreement used
    osdi = {"apf": compile_view(APF_VA, folder / "osdi"), "amp": compile_view(AMP_VA, folder / "osdi")}
    keys = [(v, c) for v, cs in VIEWS.items() for c in cs]
    okeys = [(c, v) for c in OSC_CORNERS for v in OSC_VCS]
    jobs = [(f"ind_va_ac_{v}_{c}", va_ac_deck(conds[c], product[v]["va_parameters"][c], osdi["apf"])) for v, c in keys]
    jobs += [(f"ind_va_osc_{c}_{v:g}", va_osc_deck(conds[c], v, box["osc"][(c, v)], spec, *inputs.osc_cells[(c, v)], osdi))
             for c, v in okeys]
    runs = ok_runs(run_many(jobs))
    va_ac = {k: responses(r) for k, r in zip(keys, runs)}
    va_f = {k: osc_frequency(r, spec) for k, r in zip(okeys, runs[len(keys):])}
    # the independent figures
    sections = {}
    for v, c in keys:
        per = {}
        for vc in vc_grid():
            fig = section_figures(box["tr"][(v, c)][vc], va_ac[(v, c)][vc])
            sec = inputs.sections[(v, c)].get(vc)
            if sec is not None:
                fig["fp_model"] = model_fp(sec, fig["fp"])
                fig["fp_model_error"] = abs(fig["fp_model"] / fig["fp"] - 1) * 100
            per[vc] = fig
        sections[(v, c)] = per
    oscs = {}
    for c, vc in okeys:
        f_tr, f_va, f_m = box["osc"][(c, vc)], va_f[(c, vc)], inputs.osc_predicted[(c, vc)]
        oscs[(c, vc)] = {"f_tr": f_tr, "f_va": f_va, "f_model": f_m,
                         "model_error": abs(f_m / f_tr - 1) * 100, "va_error": abs(f_va / f_tr - 1) * 100}
    return {"product": product, "inputs": inputs, "sections": sections, "osc": oscs}


@pytest.fixture(scope="module")
def figures(drawn_layout, tmp_path_factory):
    return collect(tmp_path_factory.mktemp("figures_agree"), drawn_layout)


# ----------------------------------------------------------------------------------------------
# agreement: each tolerance (relative to the independent figure, plus an absolute part) and why.
# Each lies inside half of the smallest figure it holds here (0.013 dB, 0.12 deg, 0.14 % and
# 0.6 %), so a figure doubled or halved fails at any VC (test_each_figure_doubled_or_halved_...).

TOL = {
    # the transistor's -90 degree frequency on the product's 40 and this module's 200 points per
    # decade, the trimmed and the full library: measured within 0.02 %
    "fp": (0.002, 0.0),
    # the model's fp against the transistor's: measured within 0.015 percentage points (figures
    # 0.14 to 2.9 %)
    "fp_model_error": (0.02, 0.03),
    # both read the band's ends themselves (the product between its 40 points per decade, this
    # module between its 200): measured within 1 % + 0.0005 dB (figures 0.013 to 0.19 dB)
    "va_gain_error": (0.03, 0.001),
    # measured within 0.015 deg (figures 0.12 to 2.7 deg)
    "va_phase_error": (0.05, 0.01),
    # the oscillator's frequency read here (periodogram, steps of a period / 128) and by the
    # product (crossings, a period / 100): measured within 0.03 %
    "f_osc": (0.002, 0.0),
    # the errors of the oscillator's frequencies: measured within 0.05 percentage points; the
    # transistor oscillator's frequency wanders by up to 0.2 % over a few cycles at ss and ff
    # (its amplitude control), so each side's record reads its own part of that (figures 0.6 to
    # 2.2 %)
    "model_error": (0.05, 0.15),
    "va_error": (0.05, 0.15),
}


def section_cases():
    return [(v, c) for v, cs in VIEWS.items() for c in cs]


def near_band_edge(fp: float) -> bool:
    return any(abs(fp / e - 1) <= TOL["fp"][0] for e in APF["fp_band"])


def section_problems(product: dict, ind: dict, view: str, corner: str, key: str) -> list:
    """Where the agreement's *key* (per VC and the corner's worst) is off the independent one;
    the band's VCs (every VC whose independent fp is in the spec's band) judged on both sides."""
    rows = {round(r["vc"], 4): r for r in product[view]["rows"][corner]}
    per = ind[(view, corner)]
    got = {vc: r[key] for vc, r in rows.items()}
    ref = {vc: (f.get(key) if in_band(f["fp"]) else None) for vc, f in per.items()}
    for vc in [vc for vc, f in per.items() if near_band_edge(f["fp"])]:   # either side may judge it
        got.pop(vc, None), ref.pop(vc, None)
    bad = vc_disagreements(got, ref, TOL[key], "agreement")
    worst = product[view]["verdict"][key][corner]["worst"]
    mine = max(v for v in ref.values() if v is not None)
    if outside(worst, mine, TOL[key]):
        bad.append(f"worst over VC: agreement {worst:.5g}, independent {mine:.5g} ({tolerance_text(TOL[key])})")
    return [f"{key} @ {view} {corner}, {b}" for b in bad]


def osc_problems(product: dict, ind: dict, corner: str, key: str) -> list:
    """Where the oscillator's *key* is off the independent one at a VC, and where the corner's
    verdict (the worst of both views' errors over VC) is off the worst of the independent ones."""
    rows = {round(r["vc"], 4): r for r in product["osc"]["rows"][corner]}
    got = {vc: r[key] for vc, r in rows.items()}
    ref = {vc: f[key] for (c, vc), f in ind.items() if c == corner}
    bad = vc_disagreements(got, ref, TOL[key], "agreement")
    worst = product["osc"]["verdict"][corner]["worst"]
    mine = max(f[k] for (c, _), f in ind.items() if c == corner for k in OSC_ERRORS)
    if outside(worst, mine, TOL[key]):
        bad.append(f"worst over VC and views: agreement {worst:.5g}, independent {mine:.5g} "
                   f"({tolerance_text(TOL[key])})")
    return [f"oscillator {key} @ {corner}, {b}" for b in bad]


def planted(product: dict, where, change, vc=None, worst=True) -> dict:
    """A copy of the agreement's reports with one figure changed (*change*: old value -> new):
    *where* is (view, corner, key) of the section or ("osc", corner, key); at the VC *vc* only, or
    at every VC; the corner's worst too when *worst*."""
    out = copy.deepcopy(product)
    view, corner, key = where
    for r in out[view]["rows"][corner]:
        if vc is None or round(r["vc"], 4) == vc:
            r[key] = change(r[key])
    if worst:
        v = out[view]["verdict"]
        w = v[corner] if view == "osc" else v[key][corner]
        w["worst"] = change(w["worst"])
    return out


def problems(product: dict, figures: dict, where) -> list:
    view, corner, key = where
    if view == "osc":
        return osc_problems(product, figures["osc"], corner, key)
    return section_problems(product, figures["sections"], view, corner, key)


def every_figure():
    return [(v, c, k) for v, c in section_cases() for k in SECTION_ERRORS] + \
        [("osc", c, k) for c in OSC_CORNERS for k in OSC_ERRORS]


# ----------------------------------------------------------------------------------------------
# the figures

@pytest.mark.parametrize("view,corner", section_cases())
def test_the_band_is_the_vcs_whose_independent_fp_is_in_it(figures, view, corner):
    """The agreement judges the VCs whose transistor fp lies in the spec's band, each with a
    figure (none lost), at the fp read here."""
    rows = {round(r["vc"], 4): r for r in figures["product"][view]["rows"][corner]}
    per = figures["sections"][(view, corner)]
    lost = [vc for vc, r in rows.items() if r["fp_tr"] is None]
    assert not lost, f"{view} {corner}: no transistor fp at VC {lost}: {[rows[v].get('why') for v in lost]}"
    band = {vc for vc, f in per.items() if in_band(f["fp"]) and not near_band_edge(f["fp"])}
    assert band <= set(rows) <= band | {vc for vc, f in per.items() if near_band_edge(f["fp"])}, \
        f"{view} {corner}: the agreement judges VCs {sorted(rows)}, the band holds {sorted(band)}"
    bad = vc_disagreements({vc: r["fp_tr"] for vc, r in rows.items()}, {vc: per[vc]["fp"] for vc in rows},
                           TOL["fp"], "agreement")
    assert not bad, f"transistor fp @ {view} {corner}:\n  " + "\n  ".join(bad)


@pytest.mark.parametrize("key", SECTION_ERRORS)
@pytest.mark.parametrize("view,corner", section_cases())
def test_section_figures_at_every_vc_and_the_worst(figures, view, corner, key):
    """The model's fp error and the Verilog-A view's gain and phase errors at each VC of the band,
    and the corner's worst, against the independent figures."""
    bad = section_problems(figures["product"], figures["sections"], view, corner, key)
    assert not bad, "\n  ".join(["the agreement's figures are off the independent ones:"] + bad)


@pytest.mark.parametrize("corner", OSC_CORNERS)
def test_oscillator_frequencies_are_the_independent_ones(figures, corner):
    """The transistor oscillator's and its Verilog-A view's frequency (the errors' operands)."""
    rows = {round(r["vc"], 4): r for r in figures["product"]["osc"]["rows"][corner]}
    assert sorted(rows) == sorted(OSC_VCS), rows
    for what in ("f_tr", "f_va"):
        bad = vc_disagreements({vc: r[what] for vc, r in rows.items()},
                               {vc: figures["osc"][(corner, vc)][what] for vc in OSC_VCS}, TOL["f_osc"], "agreement")
        assert not bad, f"{what} @ {corner}:\n  " + "\n  ".join(bad)


@pytest.mark.parametrize("key", OSC_ERRORS)
@pytest.mark.parametrize("corner", OSC_CORNERS)
def test_oscillator_errors_at_every_vc_and_the_worst(figures, corner, key):
    bad = osc_problems(figures["product"], figures["osc"], corner, key)
    assert not bad, "\n  ".join(["the agreement's figures are off the independent ones:"] + bad)


def test_the_inputs_recorded_are_those_the_agreement_reports(figures):
    """The model's oscillator prediction and the amplifier's parameters recorded as the agreement
    ran are those its report holds (so the independent figures start from the same inputs)."""
    inputs = figures["inputs"]
    for corner in OSC_CORNERS:
        for r in figures["product"]["osc"]["rows"][corner]:
            key = (corner, round(r["vc"], 4))
            assert r["f_model"] == inputs.osc_predicted[key], (key, r["f_model"], inputs.osc_predicted[key])
            assert r["amp"] == inputs.osc_cells[key][1], key
    for view, corner in section_cases():
        rows = figures["product"][view]["rows"][corner]
        assert sorted(round(r["vc"], 4) for r in rows) == sorted(inputs.sections[(view, corner)])


def osc_cells(path: Path, ports: dict) -> list:
    """The instances of subcircuit osc in *path*: (cell, {pin: net}) for each whose cell *ports*
    names (by that cell's pin order), sorted."""
    body = re.search(r"^\.subckt\s+osc\s.*?^\.ends", path.read_text(), re.M | re.S | re.I).group(0)
    out = []
    for ln in body.splitlines()[1:]:
        tok = ln.split()
        if tok and tok[0][0] in "XN" and tok[-1] in ports:
            cell, pins = ports[tok[-1]]
            out.append((cell, dict(zip(pins, tok[1:-1]))))
    return sorted(out, key=lambda x: (x[0], sorted(x[1].items())))


def test_the_verilog_a_oscillator_is_wired_as_osc_sch():
    """tests/cases/independent/osc_va.spice connects its cells' pins to the nets the committed
    osc.spice connects the transistor cells' pins to (the amplifier's VC and AGC pins have no
    counterpart in its view)."""
    tr = osc_cells(osc.NETLIST, {"apf": ("section", "VDD VSS IN VC OUT".split()),
                                 "osc_amp": ("amplifier", "VDD VSS INP INN OUT REF VC AGC".split())})
    va = osc_cells(CASES / "osc_va.spice", {"apf_va_ind": ("section", "VDD VSS IN OUT VC".split()),
                                            "osc_amp_va_ind": ("amplifier", "VDD VSS INP INN OUT REF".split())})
    tr = [(c, {p: n for p, n in pins.items() if c == "section" or p not in ("VC", "AGC")}) for c, pins in tr]
    assert [c for c, _ in tr] == ["amplifier", "amplifier", "section", "section"], tr
    key = lambda x: (x[0], sorted(x[1].items()))  # noqa: E731
    assert sorted(va, key=key) == sorted(tr, key=key), f"osc_va.spice: {va}\nosc.spice:    {tr}"


# ----------------------------------------------------------------------------------------------
# the comparison itself, on the measured figures: each figure doubled or halved fails at every
# VC it is run at, alone or with the corner's worst; one just inside its tolerance passes

def vcs_of(product: dict, where) -> list:
    view, corner, _ = where
    return [round(r["vc"], 4) for r in product[view]["rows"][corner]]


def independent_of(figures: dict, where, vc: float) -> float:
    view, corner, key = where
    return (figures["osc"][(corner, vc)] if view == "osc" else figures["sections"][(view, corner)][vc])[key]


@pytest.mark.parametrize("factor", (2.0, 0.5))
def test_each_figure_doubled_or_halved_fails_at_every_vc(figures, factor):
    product = figures["product"]
    for where in every_figure():
        for vc in vcs_of(product, where):
            bad = problems(planted(product, where, lambda x: x * factor, vc=vc, worst=False), figures, where)
            assert any(f"VC {vc:g}:" in b for b in bad), (where, vc, factor)
        bad = problems(planted(product, where, lambda x: x * factor), figures, where)
        assert len([b for b in bad if ", VC " in b]) == len(vcs_of(product, where)), (where, factor, bad)
        assert any("worst over VC" in b for b in bad), (where, factor, bad)


def test_the_worst_alone_scaled_fails(figures):
    """The corner's verdict doubled or halved, its per-VC figures kept."""
    product = figures["product"]
    for where in every_figure():
        for factor in (2.0, 0.5):
            bad = problems(planted(product, where, lambda x: x * factor, vc=-1.0), figures, where)
            assert [b for b in bad if "worst over VC" in b] and not [b for b in bad if ", VC " in b], (where, bad)


def test_a_figure_just_inside_its_tolerance_passes_and_just_past_fails(figures):
    product = figures["product"]
    for where in every_figure():
        rel, absolute = TOL[where[2]]
        for vc in vcs_of(product, where):
            ref = independent_of(figures, where, vc)
            band = absolute + rel * abs(ref)
            for sign in (1, -1):
                near = problems(planted(product, where, lambda x: ref + sign * 0.99 * band, vc=vc, worst=False),
                                figures, where)
                assert not [b for b in near if f"VC {vc:g}:" in b], (where, vc, near)
                far = problems(planted(product, where, lambda x: ref + sign * 1.01 * band, vc=vc, worst=False),
                               figures, where)
                assert [b for b in far if f"VC {vc:g}:" in b], (where, vc, sign)


def test_a_figure_that_is_no_number_or_missing_fails(figures):
    product = figures["product"]
    for where in every_figure():
        vc = vcs_of(product, where)[0]
        for value in (float("inf"), float("nan"), None):
            bad = problems(planted(product, where, lambda x: value, vc=vc, worst=False), figures, where)
            assert any(f"VC {vc:g}:" in b for b in bad), (where, value)
