"""The quadrature oscillator: benches, measurements and the model's prediction."""
from __future__ import annotations

import math

import numpy as np

from ..errors import NaptoError, SimulationError
from ..measure import thd
from ..ngspice import Run, compose, run_many
from ..pdk import REPO
from . import apf

BLOCK = REPO / "blocks" / "osc"
NETLIST = BLOCK / "osc.spice"
BENCH = BLOCK / "bench"
SPEC = BLOCK / "spec.yaml"
MIN_CYCLES = 5  # settled cycles needed for frequency, quadrature and THD


def load_spec() -> dict:
    from ..spec import load
    return load(SPEC)


def _params(cond, spec, vc):
    c = spec["conditions"]
    return {"vdd_v": cond.vdd, "vcm": cond.vdd / 2, "vc_v": vc, "cl": c["load_cap"],
            "t_ramp": c["supply_ramp"]}


def tran_deck(cond, spec, vc, tstop, tstep) -> str:
    return compose(NETLIST, BENCH / "tran.spice", cond.proc, cond.temp, _params(cond, spec, vc),
                   {"tstep": tstep, "tstop": tstop}, BENCH / "tb_osc.spice", apf.PARAMS)


def loop_deck(cond, spec, vc) -> str:
    a = spec["conditions"]["ac"]
    return compose(NETLIST, BENCH / "loop.spice", cond.proc, cond.temp, _params(cond, spec, vc),
                   {"ppd": a["points_per_decade"], "fstart": a["fstart"], "fstop": a["fstop"]},
                   BENCH / "tb_loop.spice", apf.PARAMS)


# ----------------------------------------------------------------------------------
# the model: the sections from the apf fit, the two osc_amp copies (B, G) from their AC bench

def predict(section, loop_run: Run) -> dict:
    """Oscillation frequency where the loop phase is 0 (mod 360 deg), and the loop gain there.

    Loop = T(S1, loaded by B) * H(B) * T(S2, loaded by G) * H(G).
    """
    d = loop_run.data("loop_ac")
    f = d[:, 0]
    hb, hg = d[:, 1] + 1j * d[:, 2], d[:, 3] + 1j * d[:, 4]
    # each section is loaded by its amplifier's input: the effective capacitance at each
    # frequency (the coupling capacitor at low frequency, the pair's gates above its corner)
    cinb, cing = d[:, 5], d[:, 6]
    t1 = np.array([section.with_(CL=float(c)).transfer([fi])[0] for fi, c in zip(f, cinb)])
    t2 = np.array([section.with_(CL=float(c)).transfer([fi])[0] for fi, c in zip(f, cing)])
    loop = t1 * hb * t2 * hg
    ph = np.angle(loop)  # wrapped to (-pi, pi]: the loop phase is 0 mod 360 where it crosses 0
    cross = np.nonzero((np.sign(ph[:-1]) != np.sign(ph[1:])) & (np.abs(ph[:-1]) < math.pi / 2))[0]
    if len(cross) == 0:
        raise SimulationError("the model's loop phase never reaches 360 deg: no oscillation predicted")
    cands = []
    for i in cross:
        x = ph[i] / (ph[i] - ph[i + 1])
        f0 = 10 ** (math.log10(f[i]) + x * (math.log10(f[i + 1]) - math.log10(f[i])))
        cands.append((float(np.interp(math.log10(f0), np.log10(f), np.abs(loop))), f0))
    # the intended mode is the crossing nearest the sections' fp (each near -90 deg); another
    # crossing with loop gain above one is a possible parasitic mode, reported beside it
    fp = section.fp()
    gain, f0 = min(cands, key=lambda c: abs(math.log(c[1] / fp)))
    others = [(g, f) for g, f in cands if f != f0 and g > 1.0]
    return {"f0": f0, "loop_gain": gain, "starts": gain > 1.0,
            "parasitic": [{"f0": f, "loop_gain": g} for g, f in others]}


def model_run(cond, spec, vc, short=True):
    """(prediction dict, fitted section) at one VC."""
    design = apf.read_design()
    aspec = apf.load_spec()
    pas, op, loop = run_many([
        (f"osc_passives_{cond.label}", apf.passives_deck(cond, aspec, design)),
        (f"osc_fitop_{cond.label}_{vc:g}", apf.op_deck(cond, aspec, apf.fit_vcs(aspec, [vc]), design)),
        (f"osc_loop_{cond.label}_{vc:g}", loop_deck(cond, spec, vc))])
    for r in (pas, op, loop):
        if isinstance(r, Exception):
            raise r
    sec = apf.points_at(apf.fit_points(op, apf.passives_from(pas), design, aspec), [vc])[0].section
    return predict(sec, loop), sec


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
        raise SimulationError(f"{run.name}: the oscillator did not start "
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
    tstop, tstep = _tran_times(spec, cycles, f_guess)
    run = run_many([(f"osc_tran_{cond.label}_{vc:g}", tran_deck(cond, spec, vc, tstop, tstep))])[0]
    if isinstance(run, Exception):
        raise run
    return run


def check_vc(vc: float) -> float:
    if not 0.0 <= vc <= 1.8:
        raise NaptoError(f"VC {vc:g} V outside 0..1.8 V")
    return vc


# ----------------------------------------------------------------------------------
# characterisation for `napto check --block osc`

def characterise(conds, spec, short, progress=None, params_file=None) -> dict:
    from ..measure import crossing
    c = spec["conditions"]
    vcs = c["vc_points_short" if short else "vc_points"]
    cycles = c["cycles_short" if short else "cycles"]
    design = apf.read_design(params_file)
    aspec = apf.load_spec()
    jobs, index = [], {}
    for cond in conds:
        lab = cond.label
        index[lab] = len(jobs)
        jobs += [(f"osc_passives_{lab}", apf.passives_deck(cond, aspec, design)),
                 (f"osc_fitop_{lab}", apf.op_deck(cond, aspec, apf.fit_vcs(aspec, vcs), design)),
                 (f"osc_slave_{lab}", apf.ac_deck(cond, aspec, vcs, design))]
        jobs += [(f"osc_loop_{lab}_{v:g}", loop_deck(cond, spec, v)) for v in vcs]
    runs = run_many(jobs, progress=progress)
    results, per_vc, tran_jobs = {}, {}, []
    for cond in conds:
        lab = cond.label
        i = index[lab]
        pas, op, slave = runs[i:i + 3]
        loops = runs[i + 3:i + 3 + len(vcs)]
        res = results.setdefault(lab, {})
        bad = next((r for r in (pas, op, slave) if isinstance(r, Exception)), None)
        if bad:
            res.update({k: bad for k in MEASURES})
            continue
        pts = {round(p.vc, 4): p for p in apf.fit_points(op, apf.passives_from(pas), design, aspec)}
        for v, lr in zip(vcs, loops):
            entry = per_vc.setdefault(lab, {}).setdefault(v, {})
            d = slave.data(f"ac_vc{v:g}")
            entry["fp_slave"] = crossing(d[:, 0], d[:, 2], -90.0)
            if isinstance(lr, Exception):
                entry["error"] = lr
                continue
            try:
                entry["pred"] = predict(pts[round(v, 4)].section, lr)
            except SimulationError as e:
                entry["error"] = e
                continue
            tran_jobs.append(((lab, v), (f"osc_tran_{lab}_{v:g}",
                                         tran_deck(cond, spec, v, *_tran_times(spec, cycles, entry["pred"]["f0"])))))
    truns = run_many([j for _, j in tran_jobs], progress=progress)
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
    results["_per_vc"] = per_vc
    return results


MEASURES = ("f_min", "f_max", "qerr", "t_start_us", "amp_q_mv", "idd_ua", "thd_i", "track_err",
            "model_err")


def _tran_times(spec, cycles, f_guess):
    c = spec["conditions"]
    tstop = c["supply_ramp"] * 2 + c["startup_allowance"] + 1.5 * (cycles + c["settle_cycles"] + 5) / f_guess
    return tstop, 1.0 / (f_guess * c["samples_per_cycle"])


def _summarise(entries: dict, tt_entries) -> dict:
    errs = [e["error"] for e in entries.values() if "error" in e]
    ok = {v: e for v, e in entries.items() if "m" in e}
    if errs and not ok:
        return {k: errs[0] for k in MEASURES}
    res = {}
    if errs:  # some VC did not oscillate: the rows that need every VC report it
        for k in ("f_min", "qerr", "t_start_us", "amp_q_mv", "thd_i"):
            res[k] = errs[0]
    m = {v: e["m"] for v, e in ok.items()}
    res.setdefault("f_min", min(x["f0"] for x in m.values()) / 1e6)
    res["f_max"] = max(x["f0"] for x in m.values()) / 1e6
    res.setdefault("qerr", [x["qerr"] for x in m.values()])
    res.setdefault("t_start_us", [x["t_start"] * 1e6 for x in m.values()])
    res.setdefault("amp_q_mv", [x["amp_q"] * 1e3 for x in m.values()])
    res["idd_ua"] = [x["idd"] * 1e6 for x in m.values()]
    res.setdefault("thd_i", [x["thd_i"] for x in m.values()])
    res["model_err"] = [abs(ok[v]["pred"]["f0"] / m[v]["f0"] - 1) * 100 for v in m]
    if tt_entries:
        tr = []
        for v, x in m.items():
            t = tt_entries.get(v, {})
            if "m" in t and t.get("fp_slave") and ok[v].get("fp_slave"):
                r_here = ok[v]["fp_slave"] / x["f0"]
                r_tt = t["fp_slave"] / t["m"]["f0"]
                tr.append(abs(r_here / r_tt - 1) * 100)
        res["track_err"] = tr if tr else SimulationError("no VC oscillates at both this corner and tt")
    else:
        res["track_err"] = SimulationError("tracking is judged against tt: include tt in the corners")
    return res
