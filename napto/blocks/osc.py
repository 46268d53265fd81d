"""The quadrature oscillator: benches, measurements and the model's prediction."""
from __future__ import annotations

import math
import re
from pathlib import Path

import numpy as np

from ..errors import NaptoError, NoFigure, SimulationError
from ..measure import thd
from ..ngspice import Run, compose, run_many
from ..pdk import REPO
from ..spec import PerVC
from . import apf

BLOCK = REPO / "blocks" / "osc"
NETLIST = BLOCK / "osc.spice"
BENCH = BLOCK / "bench"
SPEC = BLOCK / "spec.yaml"
MIN_CYCLES = 5  # settled cycles needed for frequency, quadrature and THD


def load_spec() -> dict:
    from ..spec import load
    return load(SPEC)


def vc_grid(spec: dict, short: bool) -> list:
    """The VCs every per-VC row is measured at (short: CI's benches)."""
    return list(spec["conditions"]["vc_points_short" if short else "vc_points"])


def bench_params(cond, spec, vc):
    c = spec["conditions"]
    return {"vdd_v": cond.vdd, "vcm": cond.vdd / 2, "vc_v": vc, "cl": c["load_cap"],
            "t_ramp": c["supply_ramp"]}


def tran_deck(cond, spec, vc, tstop, tstep, netlist=NETLIST, mismatch_seed=None) -> str:
    """The start-up transient; with *mismatch_seed*, on the corner's local-mismatch models
    (<proc>_mm), the circuit re-read with that seed before the run (a _mm corner given as the
    condition itself takes the spec's stated mm_seed)."""
    proc = cond.proc + "_mm" if mismatch_seed is not None else cond.proc
    seed = mismatch_seed if mismatch_seed is not None else spec["conditions"].get("mm_seed")
    return compose(netlist, BENCH / "tran.spice", proc, cond.temp, bench_params(cond, spec, vc),
                   {"tstep": tstep, "tstop": tstop}, BENCH / "tb_osc.spice", apf.PARAMS, seed=seed)


def loop_deck(cond, spec, vc, netlist=NETLIST) -> str:
    a = spec["conditions"]["ac"]
    return compose(netlist, BENCH / "loop.spice", cond.proc, cond.temp, bench_params(cond, spec, vc),
                   {"ppd": a["points_per_decade"], "fstart": a["fstart"], "fstop": a["fstop"],
                    "agc_levels": list(spec["conditions"]["agc_levels"])},
                   BENCH / "tb_loop.spice", apf.PARAMS, seed=spec["conditions"].get("mm_seed"))


def model_run(cond, spec, vc, short=True):
    """(prediction dict, fitted section) at one VC."""
    from .osc_model import predict, sat_deck
    design = apf.read_design()
    aspec = apf.load_spec()
    fvcs = apf.fit_vcs(aspec, [vc])
    pas, op, vcr, loop, sat = run_many([
        (f"osc_passives_{cond.label}", apf.passives_deck(cond, aspec, design)),
        (f"osc_fitop_{cond.label}_{vc:g}", apf.op_deck(cond, aspec, fvcs, design)),
        (f"osc_vcr_{cond.label}_{vc:g}", apf.vcr_deck(cond, aspec, fvcs, design)),
        (f"osc_loop_{cond.label}_{vc:g}", loop_deck(cond, spec, vc)),
        (f"osc_sat_{cond.label}_{vc:g}", sat_deck(cond, spec, vc))])
    for r in (pas, op, vcr, loop, sat):
        if isinstance(r, Exception):
            raise r
    pts = apf.fit_points(op, apf.passives_from(pas), design, aspec)
    sec = apf.points_at(pts, [vc])[0].section
    return predict(sec, loop, sat, apf.vcr_law_with_dibl(pts, vcr, cond.temp), vc, cond.temp), sec


# ----------------------------------------------------------------------------------
# measurements on the transient

def measure(run: Run, spec: dict, cycles: int | None = None) -> dict:
    d = run.data("osc_tran")
    t, vi, vq, idd = d[:, 0], d[:, 1], d[:, 2], -d[:, 3]
    c = spec["conditions"]
    t0 = c["supply_ramp"] * 2
    sel = t > t0
    t, vi, vq, idd = t[sel], vi[sel], vq[sel], idd[sel]
    if len(t) < 10:
        raise SimulationError(f"{run.name}: transient too short")
    # crossings of the mid level of the last half of the record
    half = t > t[0] + (t[-1] - t[0]) / 2
    mid = 0.5 * (vi[half].max() + vi[half].min())
    pp_last = vi[half].max() - vi[half].min()
    if pp_last < c["min_amplitude"] * 2:
        raise NoFigure(f"{run.name}: the oscillator did not start "
                              f"(output swing {pp_last * 1e3:.3g} mV peak-to-peak)")
    up = np.nonzero((vi[:-1] < mid) & (vi[1:] >= mid))[0]
    tc = t[up] + (mid - vi[up]) / (vi[up + 1] - vi[up]) * (t[1] - t[0])
    if len(tc) < 8:
        raise SimulationError(f"{run.name}: only {len(tc)} cycles in the record")
    # per-cycle amplitude envelope and start-up (90 % of the final amplitude)
    amps = np.array([np.ptp(vi[(t >= a) & (t < b)]) / 2 for a, b in zip(tc[:-1], tc[1:])])
    final = float(np.mean(amps[-max(3, len(amps) // 4):]))
    # start-up: the first cycle from which every later cycle holds 90 % of the final amplitude
    # (the supply ramp's own transient can be large, so the first 90 % crossing is not it)
    low = np.nonzero(amps < 0.9 * final)[0]
    start = int(low[-1]) + 1 if len(low) else 0
    t_start = float(tc[start] - c["supply_ramp"]) if start < len(amps) else float("nan")
    # settled window: the last n full cycles after start-up + settle
    first = start + c["settle_cycles"] if start < len(amps) else len(tc)
    n_avail = len(tc) - 1 - first
    n = min(cycles or n_avail, n_avail)
    if n < MIN_CYCLES or (cycles and n < cycles):
        raise SimulationError(f"{run.name}: {max(n, 0)} settled cycles in the record"
                              + (f", fewer than the {cycles} asked" if cycles else ""))
    ta, tb = tc[-1 - n], tc[-1]
    f0 = n / (tb - ta)
    w = (t >= ta) & (t < tb)
    ph = lambda y: np.angle(np.sum((y[w] - y[w].mean()) * np.exp(-2j * math.pi * f0 * t[w])))  # noqa: E731
    dphi = math.degrees(ph(vq) - ph(vi))
    dphi = (dphi + 180) % 360 - 180
    qerr = abs(abs(dphi) - 90.0)
    # THD of each output: resample the n cycles to spc samples per cycle (coherent by construction)
    spc = 64
    tt = ta + np.arange(n * spc) / (spc * f0)
    thd_i, _ = thd(np.interp(tt, t, vi), n, spc)
    thd_q, _ = thd(np.interp(tt, t, vq), n, spc)
    return {"f0": f0, "amp_i": final, "amp_q": float(np.ptp(vq[w]) / 2), "qerr": qerr, "dphi": dphi,
            "t_start": t_start, "idd": float(np.mean(idd[w])), "thd_i": thd_i * 100, "thd_q": thd_q * 100,
            "cycles": n, "t": t, "vi": vi, "vq": vq}


def simulate(cond, spec, vc, cycles: int, f_guess: float):
    tstop, tstep = tran_times(spec, cycles, f_guess)
    run = run_many([(f"osc_tran_{cond.label}_{vc:g}", tran_deck(cond, spec, vc, tstop, tstep))])[0]
    if isinstance(run, Exception):
        raise run
    return run


def with_sections(section_netlist: Path, path: Path) -> Path:
    """osc.spice with its apf cells taken from *section_netlist* (the extracted layout):
    the schematic's apf subcircuit removed, the other one included."""
    text = re.sub(r"^\.subckt\s+apf\s.*?^\.ends\s*$", "", NETLIST.read_text(), flags=re.M | re.S | re.I)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f'* osc with the apf cells of {section_netlist} (napto)\n.include "{section_netlist}"\n{text}')
    return path


def check_vc(vc: float) -> float:
    if not 0.0 <= vc <= 1.8:
        raise NaptoError(f"VC {vc:g} V outside 0..1.8 V")
    return vc


# ----------------------------------------------------------------------------------
# characterisation for `napto check --block osc`

def characterise(conds, spec, short, progress=None, params_file=None) -> dict:
    """Every bench at every VC of the grid and every condition: the slave section's AC (its fp by
    the all-pass reading), the model's prediction, and the transistor oscillator's transient,
    which runs at every VC whatever the model predicts (its length and step sized from the
    prediction, else from the slave's fp, else from the tuning band's ends)."""
    from .osc_model import predict, sat_deck
    c = spec["conditions"]
    vcs = vc_grid(spec, short)
    cycles = c["cycles_short" if short else "cycles"]
    design = apf.read_design(params_file)
    aspec = apf.load_spec()
    a = aspec["conditions"]
    jobs, index = [], {}
    for cond in conds:
        lab = cond.label
        index[lab] = len(jobs)
        jobs += [(f"osc_passives_{lab}", apf.passives_deck(cond, aspec, design)),
                 (f"osc_fitop_{lab}", apf.op_deck(cond, aspec, apf.fit_vcs(aspec, vcs), design)),
                 (f"osc_slave_{lab}", apf.ac_deck(cond, aspec, vcs, design)),
                 (f"osc_vcr_{lab}", apf.vcr_deck(cond, aspec, apf.fit_vcs(aspec, vcs), design))]
        jobs += [(f"osc_loop_{lab}_{v:g}", loop_deck(cond, spec, v)) for v in vcs]
        jobs += [(f"osc_sat_{lab}_{v:g}", sat_deck(cond, spec, v)) for v in vcs]
    runs = run_many(jobs, progress=progress)
    results, per_vc, tran_jobs, guesses = {}, {}, [], {}
    for cond in conds:
        lab = cond.label
        i = index[lab]
        pas, op, slave, vcr = runs[i:i + 4]
        loops = runs[i + 4:i + 4 + len(vcs)]
        sats = runs[i + 4 + len(vcs):i + 4 + 2 * len(vcs)]
        entries = per_vc.setdefault(lab, {})
        law, pts, model_error = None, {}, None
        try:
            for r in (pas, op, vcr):
                if isinstance(r, Exception):
                    raise r
            fitted = apf.fit_points(op, apf.passives_from(pas), design, aspec)
            law = apf.vcr_law_with_dibl(fitted, vcr, cond.temp)
            pts = {round(p.vc, 4): p for p in fitted}
        except SimulationError as e:
            model_error = e
        for v, lr, sr in zip(vcs, loops, sats):
            entry = entries.setdefault(v, {})
            if isinstance(slave, Exception):
                entry["fp_slave"], entry["fp_slave_why"] = None, f"slave AC: {slave}"
            else:
                d = slave.data(f"ac_vc{v:g}")
                entry["fp_slave"], entry["fp_slave_why"] = apf.allpass_fp(
                    d[:, 0], d[:, 1], d[:, 2], a["flatness_band"], a["allpass_window_db"])
            try:
                if law is None:
                    raise model_error
                for r in (lr, sr):
                    if isinstance(r, Exception):
                        raise r
                entry["pred"] = predict(pts[round(v, 4)].section, lr, sr, law, v, cond.temp)
            except SimulationError as e:
                entry["pred_error"] = e
        guesses[lab] = {v: _f_guess(entries, v, a["fp_band"]) for v in vcs}
        for v in vcs:
            tran_jobs.append(((lab, v), (f"osc_tran_{lab}_{v:g}",
                                         tran_deck(cond, spec, v, *tran_times(spec, cycles, *guesses[lab][v])))))
    # local mismatch: does the oscillator still start?  N seeded samples at one VC per corner
    mm_vc, n_mm = c["mismatch_vc"], c["mismatch_samples_short" if short else "mismatch_samples"]
    mm_jobs = []
    for cond in conds:
        times = tran_times(spec, MIN_CYCLES, *guesses[cond.label][mm_vc], allowance=c["mismatch_allowance"])
        mm_jobs += [(cond.label, (f"osc_mm_{cond.label}_{k}", tran_deck(cond, spec, mm_vc, *times, mismatch_seed=k)))
                    for k in range(1, n_mm + 1)]
    truns = run_many([j for _, j in tran_jobs] + [j for _, j in mm_jobs], progress=progress)
    mm_runs, truns = truns[len(tran_jobs):], truns[:len(tran_jobs)]
    mm = {}
    for (lab, _), r in zip(mm_jobs, mm_runs):
        try:
            if isinstance(r, Exception):
                raise r
            measure(r, spec, MIN_CYCLES)
            mm.setdefault(lab, []).append(True)
        except SimulationError:
            mm.setdefault(lab, []).append(False)
    for ((lab, v), _), r in zip(tran_jobs, truns):
        entry = per_vc[lab][v]
        try:
            if isinstance(r, Exception):
                raise r
            entry["m"] = measure(r, spec, cycles)
        except SimulationError as e:
            entry["error"] = e
    for lab, entries in per_vc.items():
        results[lab] = _summarise(entries, per_vc.get("tt"))
        results[lab]["mm_yield"] = 100.0 * sum(mm[lab]) / len(mm[lab])
    results["_per_vc"] = per_vc
    return results


def _f_guess(entries: dict, v: float, band) -> tuple:
    """(frequency that sets the transient's length, frequency that sets its step) at VC *v*: the
    model's prediction; where the model has none, the slave section's fp; where that is missing
    too, the highest fp of the condition for the step and the tuning band's low end for the
    length (a long, fine record that any frequency in the band fits)."""
    e = entries[v]
    if e.get("pred"):
        return e["pred"]["f0"], e["pred"]["f0"]
    if e.get("fp_slave"):
        return e["fp_slave"], e["fp_slave"]
    fps = [x["fp_slave"] for x in entries.values() if x.get("fp_slave")]
    return band[0], max(fps + [band[1]])


MEASURES = ("f_min", "f_max", "qerr", "t_start_us", "amp_q_mv", "idd_ua", "thd_i", "track_err",
            "track_lock_err", "model_err", "mm_yield")


def tran_times(spec, cycles, f_guess, f_step=None, allowance=None):
    """(tstop, tstep) of a transient that holds *cycles* settled cycles at f_guess, sampled for
    f_step (f_guess unless given)."""
    c = spec["conditions"]
    allowance = c["startup_allowance"] if allowance is None else allowance
    tstop = c["supply_ramp"] * 2 + allowance + 1.5 * (cycles + c["settle_cycles"] + 5) / f_guess
    return tstop, 1.0 / ((f_step or f_guess) * c["samples_per_cycle"])


def _summarise(entries: dict, tt_entries) -> dict:
    """The rows' figures at one condition, each per VC (spec over_vc): a VC whose oscillator did
    not start (or whose transient failed) is a failure of every row judged at that VC; the model
    row fails where the model has no prediction; the tracking rows where the slave section has no
    fp or tt has no oscillation at that VC."""
    def per(fig):
        out = PerVC()
        for v, e in sorted(entries.items()):
            if "m" not in e:
                out[v] = e.get("error", SimulationError("no transient"))
                continue
            try:
                out[v] = fig(v, e)
            except SimulationError as x:
                out[v] = x
        return out

    def model(v, e):
        if "pred" not in e:
            raise SimulationError(f"model: {e.get('pred_error', 'no prediction')}")
        return abs(e["pred"]["f0"] / e["m"]["f0"] - 1) * 100

    res = {"f_min": per(lambda v, e: e["m"]["f0"] / 1e6)}
    res["f_max"] = res["f_min"]
    res["qerr"] = per(lambda v, e: e["m"]["qerr"])
    res["t_start_us"] = per(lambda v, e: e["m"]["t_start"] * 1e6)
    res["amp_q_mv"] = per(lambda v, e: e["m"]["amp_q"] * 1e3)
    res["idd_ua"] = per(lambda v, e: e["m"]["idd"] * 1e6)
    res["thd_i"] = per(lambda v, e: e["m"]["thd_i"])
    res["model_err"] = per(model)
    if not tt_entries:
        res["track_err"] = res["track_lock_err"] = SimulationError(
            "tracking is judged against tt: include tt in the corners")
        return res

    def ratio(e, where):
        if "m" not in e:
            raise SimulationError(f"{where}: {e.get('error', 'no transient')}")
        if not e.get("fp_slave"):
            raise NoFigure(f"{where}: slave section {e.get('fp_slave_why') or 'has no fp'}")
        return e["fp_slave"] / e["m"]["f0"]

    res["track_err"] = per(lambda v, e: abs(ratio(e, "here") / ratio(tt_entries.get(v, {}), "at tt") - 1) * 100)
    # a master locked to a frequency: both sweeps whole (every VC oscillates, every slave has fp)
    try:
        def pair(e, where):
            r = ratio(e, where)
            return e["m"]["f0"], r * e["m"]["f0"]
        here = {v: pair(e, f"VC {v:g}") for v, e in entries.items()}
        ref = {v: pair(e, f"VC {v:g} at tt") for v, e in tt_entries.items()}
        res["track_lock_err"] = locked_tracking(here, ref)
    except SimulationError as x:
        res["track_lock_err"] = x
    return res


def per_vc_table(per_vc: dict) -> str:
    """The benches' figures at each VC and corner, beside the model's frequency: what the rows take
    their worst of. *per_vc*: {corner: {vc: entry}} as `characterise` leaves it."""
    head = (f"{'VC':>5} {'f osc':>8} {'f model':>8} {'err %':>6} {'fp slave':>8} {'fp/f':>6} {'amp I':>6} "
            f"{'amp Q':>6} {'quad':>6} {'start':>6} {'THD I':>6} {'idd':>6}")
    unit = (f"{'[V]':>5} {'[MHz]':>8} {'[MHz]':>8} {'':>6} {'[MHz]':>8} {'':>6} {'[mV]':>6} "
            f"{'[mV]':>6} {'[deg]':>6} {'[us]':>6} {'[%]':>6} {'[uA]':>6}")
    out = []
    for lab, entries in per_vc.items():
        out += [f"{lab}:", head, unit]
        for v in sorted(entries):
            e = entries[v]
            fps = e.get("fp_slave")
            fp_txt = f"{fps / 1e6:8.3f}" if fps else f"{'-':>8}"
            pred = e.get("pred")
            fm = f"{pred['f0'] / 1e6:8.3f}" if pred else f"{'-':>8}"
            if "m" not in e:
                why = str(e.get("error", "no transient")).split(": ", 1)[-1]
                out.append(f"{v:5.2f} {'-':>8} {fm} {'':>6} {fp_txt}  {why}")
                continue
            m = e["m"]
            err = f"{(pred['f0'] / m['f0'] - 1) * 100:+6.2f}" if pred else f"{'-':>6}"
            ratio = f"{fps / m['f0']:6.3f}" if fps else f"{'-':>6}"
            out.append(f"{v:5.2f} {m['f0'] / 1e6:8.3f} {fm} {err} {fp_txt} {ratio} {m['amp_i'] * 1e3:6.2f} "
                       f"{m['amp_q'] * 1e3:6.2f} {m['qerr']:6.2f} {m['t_start'] * 1e6:6.2f} {m['thd_i']:6.2f} "
                       f"{m['idd'] * 1e6:6.0f}")
        out.append("")
    return "\n".join(out)


def per_vc_plot(per_vc: dict, path: Path):
    """Frequency (transistor, model, slave fp), amplitude, quadrature error and THD against VC."""
    from ..plots import _plt, _save
    plt = _plt()
    fig, ax = plt.subplots(2, 2, figsize=(8, 5.6), sharex=True)
    for lab, entries in per_vc.items():
        vs = sorted(v for v in entries if "m" in entries[v])
        if not vs:
            continue
        m = [entries[v]["m"] for v in vs]
        ln, = ax[0, 0].plot(vs, [x["f0"] / 1e6 for x in m], "o-", ms=3, label=f"{lab} transistor")
        col = ln.get_color()
        pv = [v for v in vs if entries[v].get("pred")]
        ax[0, 0].plot(pv, [entries[v]["pred"]["f0"] / 1e6 for v in pv], "x:", color=col, label=f"{lab} model")
        sv = [v for v in vs if entries[v].get("fp_slave")]
        ax[0, 0].plot(sv, [entries[v]["fp_slave"] / 1e6 for v in sv], "s--", mfc="none", ms=3, color=col,
                      label=f"{lab} slave fp")
        ax[0, 1].plot(vs, [x["amp_q"] * 1e3 for x in m], "o-", ms=3, color=col, label=lab)
        ax[1, 0].plot(vs, [x["qerr"] for x in m], "o-", ms=3, color=col, label=lab)
        ax[1, 1].plot(vs, [x["thd_i"] for x in m], "o-", ms=3, color=col, label=lab)
    ax[0, 0].set_yscale("log"); ax[0, 0].set_ylabel("frequency [MHz]"); ax[0, 0].legend(fontsize=5, ncol=3)
    ax[0, 1].set_ylabel("amplitude at OUTQ [mV]")
    ax[1, 0].set_ylabel("quadrature error [deg]"); ax[1, 0].set_xlabel("VC [V]")
    ax[1, 1].set_ylabel("THD at OUTI [%]"); ax[1, 1].set_xlabel("VC [V]")
    for a in ax.flat:
        a.grid(alpha=.3, which="both")
    ax[0, 1].legend(fontsize=6)
    fig.tight_layout()
    return _save(fig, path)


def locked_tracking(here: dict, tt: dict):
    """Tracking of a master locked to a frequency: at each tt oscillation frequency inside this
    corner's range, |r / r_tt - 1| in %, where r = fp_slave / f_osc and this corner's r is
    interpolated (PCHIP over log f) between its VC points. *here*, *tt*: {vc: (f_osc, fp_slave)}."""
    from scipy.interpolate import PchipInterpolator
    pts = [(f, fp / f) for _, (f, fp) in sorted(here.items()) if fp]  # in VC order
    ref = [(f, fp / f) for f, fp in tt.values() if fp]
    if len(pts) < 2 or not ref:
        return SimulationError("locked tracking needs two VCs that oscillate here and one at tt")
    f = np.array([p[0] for p in pts])
    if np.any(np.diff(f) <= 0):
        return SimulationError("oscillation frequency does not rise with VC: no locked tracking")
    interp = PchipInterpolator(np.log(f), [p[1] for p in pts])
    errs = [abs(float(interp(math.log(ft))) / rt - 1) * 100 for ft, rt in ref if f[0] <= ft <= f[-1]]
    return errs if errs else SimulationError("no tt frequency inside this corner's range")
