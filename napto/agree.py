"""`napto agree`: the behavioural model, the Verilog-A view and a transistor view
(schematic netlist or extracted layout) held against each other over corners."""
from __future__ import annotations

import json
import math
import sys
import time
from pathlib import Path

import numpy as np
import yaml

from .conditions import parse_list
from .errors import NaptoError, SimulationError
from .files import results_folder, run_folder, write_whole
from .measure import crossing
from .ngspice import Run, compose, run_many
from .pdk import pdk_root
from .veriloga import compile_va, wrapper
from . import osc_agree

VIEWS = ("sch", "pex")


def load_limits(block_dir: Path) -> dict:
    path = block_dir / "agree.yaml"
    try:
        spec = yaml.safe_load(path.read_text())
        assert isinstance(spec["limits"], dict)
    except Exception:
        raise NaptoError(f"{path}: not a valid agreement spec")
    return spec


def transistor_design(view: str):
    """The section's design pointed at the chosen transistor view (the fit, and so
    the model and the Verilog-A parameters, come from that same view)."""
    from .blocks import apf
    if view not in VIEWS:
        raise NaptoError(f"unknown view '{view}' (known: {', '.join(VIEWS)})")
    design = apf.read_design()
    if view == "pex":
        apf.use_extracted(design)
    return design


def curves(run: Run, vcs) -> dict:
    out = {}
    for v in vcs:
        d = run.data(f"ac_vc{v:g}")
        out[v] = (d[:, 0], d[:, 1], d[:, 2])
    return out


def compare_corner(cond, spec, lim, design, short, model_scale=None, va_scale=None):
    """Per-VC agreement rows at one condition."""
    from .blocks import apf
    vcs = apf.vc_grid(spec, short)
    lab = cond.label
    ac_settings = apf.ac_settings(spec, vcs)
    decks = [(f"agree_passives_{lab}", apf.passives_deck(cond, spec, design)),
             (f"agree_op_{lab}", apf.op_deck(cond, spec, vcs, design)),
             (f"agree_ac_{lab}", apf.ac_deck(cond, spec, vcs, design)),
             (f"agree_vcr_{lab}", apf.vcr_deck(cond, spec, vcs, design))]
    pas, op, ac, vcr = run_many(decks)
    for r in (pas, op, ac, vcr):
        if isinstance(r, Exception):
            raise r
    pts = apf.fit_points(op, apf.passives_from(pas), design, spec)
    tr = curves(ac, vcs)
    lo, hi = spec["conditions"]["fp_band"]
    c = spec["conditions"]
    read = {v: apf.allpass_fp(*tr[v], c["flatness_band"], c["allpass_window_db"]) for v in vcs}
    f90_tr = {v: fp for v, (fp, _) in read.items()}
    band = [p for p in pts if f90_tr[p.vc] and lo <= f90_tr[p.vc] <= hi]
    # a VC whose transistor response is not an all-pass has no fp to agree with: it fails every
    # quantity there, unless its -90 degree crossing (read plainly) lies outside the band
    def outside(x):
        return x is not None and not lo <= x <= hi
    lost = [p.vc for p in pts if f90_tr[p.vc] is None and not outside(crossing(tr[p.vc][0], tr[p.vc][2], -90.0))]
    if len(band) < 2:
        raise SimulationError(f"{lab}: fewer than two VC points with the transistor fp in the band")
    # behavioural model (optionally with a deliberately wrong parameter)
    for p in band:
        if model_scale:
            p.section = p.section.with_(**{k: getattr(p.section, k) * f for k, f in model_scale.items()})
    # Verilog-A view, parameters from the fit over the band
    vap = apf.va_parameters(band, apf.vcr_law_with_dibl(band, vcr, cond.temp))
    for k, f in (va_scale or {}).items():
        vap[k] *= f
    osdi = compile_va(apf.BLOCK / "veriloga" / "apf.va")
    wrap = wrapper("apf", [["VDD", "VSS", "IN", "VC", "OUT"], ["VDD", "VSS", "IN", "OUT", "VC"]],
                   "apf_va", vap, run_folder(f"apf_va_{lab}") / "apf_va.spice")
    va_run = run_many([(f"agree_va_{lab}", compose(wrap, apf.BENCH / "ac.spice", cond.proc, cond.temp,
                                                    _bench_params(cond, spec),
                                                    {**ac_settings, "vcs": [p.vc for p in band]},
                                                    apf.BENCH / "tb_apf.spice", None,
                                                    pre=[f"pre_osdi {osdi}"]))])[0]
    if isinstance(va_run, Exception):
        raise va_run
    va = curves(va_run, [p.vc for p in band])
    rows = []
    for p in band:
        f90 = f90_tr[p.vc]
        edges = (lim["band_low"] * f90, lim["band_high"] * f90)
        # the transistor's and the VA view's responses on one sweep, with the band's ends added
        f, (g_t, ph_t, g_v, ph_v) = with_band_ends(tr[p.vc][0], [*tr[p.vc][1:], *va[p.vc][1:]], *edges)
        t_m = p.section.transfer(f)
        ph_m = np.degrees(np.unwrap(np.angle(t_m)))
        f90_m = crossing(f, ph_m, -90.0)
        sel = (f >= edges[0]) & (f <= edges[1])
        rows.append({"vc": p.vc, "fp_tr": f90, "fp_model": f90_m,
                     "fp_model_error": abs(f90_m / f90 - 1) * 100 if f90_m else float("inf"),
                     "fp_va": crossing(f, ph_v, -90.0),
                     "va_gain_error": worst_error(np.abs(g_v[sel] - g_t[sel])),
                     "va_phase_error": worst_error(np.abs(ph_v[sel] - ph_t[sel])),
                     "curves": (f, g_t, ph_t, 20 * np.log10(np.abs(t_m)), ph_m, g_v, ph_v)})
    rows += [{"vc": v, "fp_tr": None, "fp_model": None, "fp_model_error": float("inf"), "fp_va": None,
              "va_gain_error": float("inf"), "va_phase_error": float("inf"), "why": read[v][1]} for v in lost]
    return sorted(rows, key=lambda r: r["vc"]), vap


def _bench_params(cond, spec):
    c = spec["conditions"]
    return {"vdd_v": cond.vdd, "vcm": cond.vdd / 2, "cl": c["load_cap"],
            "vamp": c["thd_amplitude"], "fin": c["thd_frequency"]}


def judge(lim, rows_by_corner):
    """{quantity: {corner: (worst, ok or None when only reported)}} and overall ok."""
    out, ok_all = {}, True
    for q in ("fp_model_error", "va_gain_error", "va_phase_error"):
        L = lim["limits"][q]
        for lab, rows in rows_by_corner.items():
            worst = worst_error(r[q] for r in rows)
            judged = L["corners"] == "all" or lab in L["corners"]
            ok = worst <= L["max"] if judged else None
            out.setdefault(q, {})[lab] = (worst, ok)
            if ok is False:
                ok_all = False
    return out, ok_all


def with_band_ends(f, curves: list, lo: float, hi: float) -> tuple:
    """(f, curves) with the band's ends *lo* and *hi* added to the sweep *f* where it spans them,
    each curve read there between its sweep points (linear in log f). The largest error over
    the band then counts both ends, where it often grows (towards 3 fp) and which the sweep's
    own points seldom hit; an end outside the sweep adds nothing."""
    f = np.asarray(f, dtype=float)
    curves = [np.asarray(c, dtype=float) for c in curves]
    add = [x for x in (lo, hi) if f[0] <= x <= f[-1] and not np.any(f == x)]
    if not add:
        return f, curves
    fn = np.sort(np.concatenate([f, add]))
    return fn, [np.interp(np.log(fn), np.log(f), c) for c in curves]


def worst_error(values) -> float:
    """The largest of *values*; inf (a failure) when any is not a finite number or there are none."""
    vals = [float("nan") if v is None else float(v) for v in values]
    if not vals or not all(math.isfinite(v) for v in vals):
        return math.inf
    return max(vals)


def run_agree(corners: str, view: str, short: bool, model_scale=None, va_scale=None,
              quiet=False, with_osc=True) -> int:
    from .blocks import apf
    design = transistor_design(view)
    pdk_root()
    spec = apf.load_spec()
    lim = load_limits(apf.BLOCK)
    conds = parse_list(corners, spec["conditions"]["vdd"])
    t0 = time.time()
    per, vaps = {}, {}
    for c in conds:
        print(f"  agree {c.label} ...", file=sys.stderr, flush=True)
        per[c.label], vaps[c.label] = compare_corner(c, spec, lim, design, short, model_scale, va_scale)
    verdict, ok = judge(lim, per)
    text = table(per, verdict, lim, view)
    # the agreement at every corner CI does not run is committed (docs/reports/), made by a full
    # run at the spec's CI corners with no deliberate error (`make agree`, `make agree-pex`)
    committed = not short and not model_scale and not va_scale and \
        [c.label for c in conds] == [c.label for c in parse_list(",".join(spec["conditions"]["corners_ci"]),
                                                                  spec["conditions"]["vdd"])]
    write_outputs(per, vaps, verdict, ok, view, text, short, committed)
    if with_osc:
        print("  agree: oscillator ...", file=sys.stderr, flush=True)
        orows = osc_agree.compare(conds, short, design, model_scale=model_scale)
        overdict, ook = osc_agree.judge(lim["limits"]["osc_freq_error"], orows)
        otext = osc_agree.table(orows, overdict, lim["limits"]["osc_freq_error"], view)
        write_osc_outputs(orows, overdict, ook, view, otext, short, committed)
        text += "\n" + otext
        ok = ok and ook
    if not quiet:
        print(text)
        print(f"{'PASS' if ok else 'FAIL'}: model and Verilog-A against the {view} view "
              f"in {time.time() - t0:.1f} s")
    return 0 if ok else 1


def table(per, verdict, lim, view) -> str:
    L = [f"view: {view}; fp = -90 degree frequency of each view; VA errors over "
         f"{lim['band_low']:g} fp .. {lim['band_high']:g} fp"]
    for lab, rows in per.items():
        L.append(f"\n{lab}:")
        L.append(f"  {'VC':>6} {'fp ' + view:>10} {'fp model':>10} {'err %':>7} {'fp VA':>10} "
                 f"{'VA dB':>7} {'VA deg':>7}")
        for r in rows:
            if r["fp_tr"] is None:
                L.append(f"  {r['vc']:6.3f} {'-':>10}  no fp: {r.get('why', '')}")
                continue
            fva = f"{r['fp_va'] / 1e6:10.4g}" if r["fp_va"] else f"{'-':>10}"
            L.append(f"  {r['vc']:6.3f} {r['fp_tr'] / 1e6:10.4g} {r['fp_model'] / 1e6:10.4g} "
                     f"{r['fp_model_error']:7.2f} {fva} {r['va_gain_error']:7.3f} {r['va_phase_error']:7.2f}")
    L.append("\nsummary (worst over the band):")
    for q, per_c in verdict.items():
        Lq = lim["limits"][q]
        cells = "  ".join(f"{lab} {w:.3g}{'' if ok is None else (' ok' if ok else ' FAIL')}"
                          for lab, (w, ok) in per_c.items())
        L.append(f"  {q:16s} limit {Lq['max']:g} {Lq['unit']:4s} {cells}")
    return "\n".join(L)


def outputs(name: str, view: str) -> tuple:
    """(JSON, text) of one agreement (apf or osc) in one view, in the results folder's agree/."""
    out = results_folder() / "agree"
    return out / f"{name}_{view}.json", out / f"{name}_{view}.txt"


def _write_json(path: Path, data: dict):
    write_whole(path, json.dumps(data, indent=1))


def _write_results(name, view, data, short, committed):
    """This run's agreement JSON (the results folder's agree/), and the committed full one
    (docs/reports/)."""
    from .check import REPORTS
    from .keys import design_key
    from .unmet import agreement_name
    data = {"view": view, "short": short, "design": design_key("agree"), **data}
    js, _ = outputs(name, view)
    _write_json(js, data)
    if committed:
        _write_json(REPORTS / agreement_name(name, view), {k: v for k, v in data.items() if k != "seconds"})


def write_outputs(per, vaps, verdict, ok, view, text, short=True, committed=False):
    out = results_folder() / "agree"
    out.mkdir(parents=True, exist_ok=True)
    data = {"ok": ok, "va_parameters": vaps,
            "verdict": {q: {lab: {"worst": w, "ok": o} for lab, (w, o) in d.items()} for q, d in verdict.items()},
            "rows": {lab: [{k: v for k, v in r.items() if k != "curves"} for r in rows]
                     for lab, rows in per.items()}}
    js, txt = outputs("apf", view)
    _write_results("apf", view, data, short, committed)
    write_whole(txt, text + "\n")
    for lab, rows in per.items():
        _plot(rows, lab, view, out / f"apf_{view}_{lab}.png")


def write_osc_outputs(rows, verdict, ok, view, text, short=True, committed=False):
    out = results_folder() / "agree"
    data = {"ok": ok, "verdict": {lab: {"worst": w, "ok": o} for lab, (w, o) in verdict.items()}, "rows": rows}
    js, txt = outputs("osc", view)
    _write_results("osc", view, data, short, committed)
    write_whole(txt, text + "\n")
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6, 3.6))
    for lab, rs in rows.items():
        vc = [r["vc"] for r in rs]
        l, = ax.plot(vc, [(r["f_tr"] or np.nan) / 1e6 for r in rs], "o-", label=f"{lab} {view}")
        ax.plot(vc, [r["f_model"] / 1e6 for r in rs], "x:", color=l.get_color(), label=f"{lab} model")
        ax.plot(vc, [(r["f_va"] or np.nan) / 1e6 for r in rs], "s--", mfc="none", color=l.get_color(),
                label=f"{lab} Verilog-A")
    ax.set_xlabel("VC [V]"); ax.set_ylabel("oscillation frequency [MHz]"); ax.set_yscale("log")
    ax.grid(alpha=.3, which="both"); ax.legend(fontsize=6, ncol=3)
    fig.tight_layout()
    from .plots import _save
    _save(fig, out / f"osc_frequency_{view}.png", dpi=110)


def _plot(rows, lab, view, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    rows = [r for r in rows if r.get("curves")]
    pick = rows[:: max(1, len(rows) // 3)][:3]
    for r in pick:
        f, g_t, ph_t, g_m, ph_m, g_v, ph_v = r["curves"]
        l, = a1.semilogx(f, g_t, label=f"{view} VC={r['vc']:g}")
        a1.semilogx(f, g_v, "--", color=l.get_color(), label="Verilog-A")
        a1.semilogx(f, g_m, ":", color=l.get_color(), label="model")
        a2.semilogx(f, ph_t, color=l.get_color())
        a2.semilogx(f, ph_v, "--", color=l.get_color())
        a2.semilogx(f, ph_m, ":", color=l.get_color())
    a1.set_ylabel("gain [dB]"); a1.legend(fontsize=6, ncol=3); a1.grid(True, which="both", alpha=.3)
    a2.set_ylabel("phase [deg]"); a2.set_xlabel("f [Hz]"); a2.grid(True, which="both", alpha=.3)
    a1.set_xlim(1e5, 1e9)
    fig.suptitle(f"apf @ {lab}: {view} (solid), Verilog-A (dashed), model (dotted)", fontsize=9)
    fig.tight_layout()
    from .plots import _save
    _save(fig, path, dpi=80)
