"""`napto size`: size the section with Optuna (TPE) or pymoo (NSGA-II) over the engine.

Objective and constraints come from the block's spec.yaml: every row the search can
measure is turned into a normalised violation max(0, -margin)/|limit| per corner.
Optuna minimises the sum (ties broken toward more margin); with --moo, NSGA-II
minimises worst flatness, worst supply current and area, with the other rows as
constraints.  Candidates are asked in fixed batches and evaluated in parallel, then
told in order, so a seed gives the same result with any --jobs.
"""
from __future__ import annotations

import json
import math
import sys
import time

import numpy as np
import yaml

from .conditions import parse_list
from .engine import Pool
from .errors import NaptoError, SimulationError
from .pdk import pdk_root
from .spec import judge, load

SEARCHED_ROWS = ("supply", "fp_low", "fp_high", "gain_level", "gain_flatness", "phase_fp",
                 "noise", "idd", "area")
MOO_OBJECTIVES = ("gain_flatness", "idd", "area")


def load_space(path):
    try:
        space = yaml.safe_load(path.read_text())
        assert isinstance(space["variables"], dict) and space["corners"]
    except Exception:
        raise NaptoError(f"{path}: not a valid design space (needs corners and variables)")
    return space


def check_rows(spec: dict, spec_path):
    have = {r["id"]: r for r in spec["rows"]}
    missing = [r for r in SEARCHED_ROWS if r not in have]
    if missing:
        raise NaptoError(f"{spec_path}: spec lacks row(s) {', '.join(missing)} that sizing optimises")
    return [have[r] for r in SEARCHED_ROWS]


def space_design(space: dict):
    """(netlist, parameter file) the space sizes: the block's own, or the ones it names
    (`netlist:`, `params:`, relative to blocks/apf/), e.g. a design attempt's topology."""
    from .blocks import apf
    net = apf.BLOCK / space["netlist"] if space.get("netlist") else apf.NETLIST
    prm = apf.BLOCK / space["params"] if space.get("params") else apf.PARAMS
    for f in (net, prm):
        if not f.is_file():
            raise NaptoError(f"the design space names {f}, which does not exist")
    return net.resolve(), prm.resolve()


def derive(space: dict, values: dict) -> dict:
    out = dict(values)
    for k, expr in (space.get("derived") or {}).items():
        out[k] = float(round(eval(expr, {"__builtins__": {}}, dict(values))))
    return out


def violations(rows, results: dict) -> tuple[float, float, dict]:
    """(sum of weighted normalised violations, smallest normalised margin, worst value per row).

    A row's violation is max(0, -margin)/|limit| times its spec weight."""
    total, least, worst = 0.0, math.inf, {}
    for row in rows:
        scale = (max(abs(v) for v in row["limit"].values()) or 1.0) / float(row.get("weight", 1.0))
        for lab, res in results.items():
            v = judge(row, res.get(row["measure"]))
            if v.error:
                total += 10.0  # a failed simulation counts as a large violation
                least = min(least, -10.0)
                continue
            m = v.margin / scale
            total += max(0.0, -m)
            least = min(least, m)
            w = worst.get(row["id"])
            if w is None or v.margin < w[1]:
                worst[row["id"]] = (v.value, v.margin)
    return total, least, worst


def objective(row, results: dict) -> float:
    """A sizing objective (rows with a max limit: flatness, current, area): the row's worst value
    over the conditions, the largest; 1e3 where a condition has no number."""
    vals = [judge(row, res.get(row["measure"])) for res in results.values()]
    return max(1e3 if v.error else v.value for v in vals)


def best_of(history: list) -> dict:
    """The trial of least score (the sum of violations: 0 when every searched row is met)."""
    return min(history, key=lambda h: h["score"])


def best_margin(rid: str, history: list) -> float:
    """A row's best worst-corner margin over the trials: the largest of the trials' worst margins."""
    return max(h["worst"].get(rid, (0, -math.inf))[1] for h in history)


class Evaluator:
    def __init__(self, spec, space, conds, jobs, short_vcs):
        from .blocks import apf
        self.apf, self.spec, self.space = apf, spec, space
        self.netlist, self.params = space_design(space)
        self.conds = {c.label: c for c in conds}
        self.vcs = apf.vc_grid(spec, short_vcs)
        self.cmds = apf.engine_commands(spec, self.vcs, noise=True)
        self.pool = Pool(lambda key: apf.engine_deck(self.conds[key], spec, self.params, netlist=self.netlist),
                         jobs)
        self.rows = check_rows(spec, apf.SPEC)
        self.count = 0

    def design(self, overrides=None):
        return self.apf.read_design(self.params, overrides=overrides, netlist=self.netlist)

    def batch(self, candidates: list, progress=None) -> list:
        tasks = []
        for i, cand in enumerate(candidates):
            params = derive(self.space, cand)
            design = self.design(params)

            def parse_run(run, design=design):
                return self.apf.condition_results(*self.apf.split_engine_run(run), design, self.spec)[0]
            for lab in self.conds:
                tasks.append((lab, params, self.cmds, parse_run, f"cand{self.count + i}@{lab}"))
        res = self.pool.map(tasks, progress)
        out = []
        n = len(self.conds)
        for i, cand in enumerate(candidates):
            per = {}
            for j, lab in enumerate(self.conds):
                r = res[i * n + j]
                per[lab] = {k: r for k in self.apf.MEASURES} if isinstance(r, Exception) else r
            out.append(per)
        self.count += len(candidates)
        return out

    def close(self):
        self.pool.close()


def _distributions(space):
    import optuna
    d = {}
    for k, v in space["variables"].items():
        if "choices" in v:
            d[k] = optuna.distributions.CategoricalDistribution(v["choices"])
        else:
            d[k] = optuna.distributions.FloatDistribution(v["low"], v["high"], step=v.get("step"))
    return d


def _bar(done, total, best, t0):
    rate = done / max(time.time() - t0, 1e-9)
    print(f"\r  trials {done}/{total}  best {best:.4g}  {rate:.1f} trials/s", end="",
          file=sys.stderr, flush=True)


def seed_candidates(ev, space) -> list:
    """Two starting points: the committed sizes, and the model's flat-gain sizes.

    From a tt fit of the committed design: C for k m C/(C + Cin) = 2 at mid band, and
    the VCR width that puts the model's fp at VC = 0.9 V, ss, at 1.1 x the band top.
    """
    from scipy.optimize import brentq
    apf, spec = ev.apf, ev.spec
    base = {k: ev.design().params[k] for k in space["variables"]}
    cands = [base]
    try:
        d = ev.design()
        fits = {}
        for lab in ("tt", "ss"):
            if lab not in ev.conds:
                continue
            run = ev.pool.map([(lab, {}, ev.cmds, lambda r: r, f"seed@{lab}")])[0]
            if isinstance(run, Exception):
                return cands
            pas, op, _, _ = apf.split_engine_run(run)
            fits[lab] = apf.fit_points(op, apf.passives_from(pas), d, spec)
        mid = fits["tt"][len(fits["tt"]) // 2].section
        x = 2.0 / (mid.k * mid.m)
        c_new = mid.Cin * x / (1 - x)
        cw = math.sqrt(c_new / mid.C) * base["apf_cw"]
        top = fits.get("ss", fits["tt"])[-1].section.with_(C=c_new)
        f_target = 1.1 * spec["conditions"]["fp_band"][1]
        r_need = math.exp(brentq(lambda lr: math.log(top.with_(Rmos=math.exp(lr)).fp() / f_target),
                                 math.log(10.0), math.log(1e7)))
        wr = base["apf_wr"] * top.Rmos / r_need
        seed = dict(base, apf_cw=cw, apf_wr=wr)
        for k, v in space["variables"].items():
            if "low" in v:
                seed[k] = float(min(max(seed[k], v["low"]), v["high"]))
                if v.get("step"):
                    seed[k] = v["low"] + round((seed[k] - v["low"]) / v["step"]) * v["step"]
        cands.append(seed)
    except (SimulationError, ValueError, KeyError, ZeroDivisionError):
        pass
    return cands


def run_size(trials: int, seed: int, jobs: int | None, moo: bool, spec_path=None, quiet=False,
             space_path=None) -> int:
    from .blocks import apf
    if trials < 1:
        raise NaptoError("--trials must be at least 1")
    if seed < 0:
        raise NaptoError("--seed must not be negative")
    if jobs is not None and jobs < 1:
        raise NaptoError("--jobs must be at least 1")
    pdk_root()
    from .ngspice import ngspice_exe
    ngspice_exe()
    from pathlib import Path
    spec_path = Path(spec_path) if spec_path else apf.SPEC
    spec = load(spec_path)
    check_rows(spec, spec_path)
    space = load_space(Path(space_path) if space_path else apf.BLOCK / "size.yaml")
    conds = parse_list(",".join(space["corners"]), spec["conditions"]["vdd"])
    ev = Evaluator(spec, space, conds, jobs, short_vcs=False)
    t0 = time.time()
    try:
        if moo:
            history, best = _run_pymoo(ev, space, trials, seed, t0)
        else:
            history, best = _run_optuna(ev, space, trials, seed, t0)
    finally:
        ev.close()
    print(file=sys.stderr)
    return _report(ev, space, history, best, moo, time.time() - t0, seed)


def _score(ev, results):
    total, least, worst = violations(ev.rows, results)
    return total - 1e-3 * max(min(least, 10.0), -10.0), worst


def _run_optuna(ev, space, trials, seed, t0):
    import optuna
    optuna.logging.set_verbosity(optuna.logging.WARNING)
    dists = _distributions(space)
    study = optuna.create_study(direction="minimize",
                                sampler=optuna.samplers.TPESampler(seed=seed, n_startup_trials=8))
    for c in seed_candidates(ev, space):
        study.enqueue_trial(c)
    history, best = [], None
    bsize = int(space.get("batch", 8))
    while len(history) < trials:
        n = min(bsize, trials - len(history))
        asked = [study.ask(dists) for _ in range(n)]
        results = ev.batch([t.params for t in asked])
        for t, res in zip(asked, results):
            score, worst = _score(ev, res)
            study.tell(t, score)
            history.append({"params": dict(t.params), "score": score, "worst": worst, "results": res})
        best = best_of(history)
        _bar(len(history), trials, best["score"], t0)
    return history, best


def _run_pymoo(ev, space, trials, seed, t0):
    from pymoo.algorithms.moo.nsga2 import NSGA2
    from pymoo.core.problem import Problem
    from pymoo.optimize import minimize

    names = list(space["variables"])
    lows, highs = [], []
    for k in names:
        v = space["variables"][k]
        lows.append(0 if "choices" in v else v["low"])
        highs.append(len(v["choices"]) - 1e-9 if "choices" in v else v["high"])
    history = []
    obj_rows = [r for r in ev.rows if r["id"] in MOO_OBJECTIVES]
    con_rows = [r for r in ev.rows if r["id"] not in MOO_OBJECTIVES]

    def decode(x):
        out = {}
        for k, xi in zip(names, x):
            v = space["variables"][k]
            if "choices" in v:
                out[k] = v["choices"][int(xi)]
            else:
                st = v.get("step")
                out[k] = float(v["low"] + round((xi - v["low"]) / st) * st) if st else float(xi)
        return out

    class P(Problem):
        def __init__(self):
            super().__init__(n_var=len(names), n_obj=len(obj_rows), n_ieq_constr=1,
                             xl=np.array(lows), xu=np.array(highs))

        def _evaluate(self, X, out, *args, **kwargs):
            cands = [decode(x) for x in X]
            results = ev.batch(cands)
            F, G = [], []
            for c, res in zip(cands, results):
                objs = [objective(r, res) for r in obj_rows]
                viol, _, worst = violations(con_rows, res)
                F.append(objs)
                G.append([viol])
                score, worst_all = _score(ev, res)
                history.append({"params": c, "score": score, "worst": worst_all, "results": res,
                                "objectives": dict(zip([r["id"] for r in obj_rows], objs)),
                                "constraint": viol})
            out["F"], out["G"] = np.array(F), np.array(G)
            _bar(len(history), trials, best_of(history)["score"], t0)

    pop = int(space.get("population", 12))
    gens = max(1, trials // pop)
    minimize(P(), NSGA2(pop_size=pop), ("n_gen", gens), seed=seed, verbose=False)
    return history, best_of(history)


def _report(ev, space, history, best, moo, seconds, seed) -> int:
    from .params import write
    from .files import results_folder
    out = results_folder() / "size"
    params = derive(space, best["params"])
    full = {**ev.design().params, **params}
    pfile = write(out / "apf_params.spice", full,
                  f"apf sizes chosen by napto size ({'pymoo NSGA-II' if moo else 'Optuna TPE'}, seed {seed}, "
                  f"{len(history)} trials)\nuse: napto check --params {out / 'apf_params.spice'}")
    print(f"napto size: {len(history)} trials in {seconds:.1f} s "
          f"({len(history) / seconds:.1f} trials/s, {ev.pool.restarts} worker restarts)")
    print("best design:")
    for k, v in full.items():
        print(f"  {k:10s} {v:.6g}")
    print(f"score {best['score']:.4g} (sum of normalised spec violations over "
          f"{', '.join(ev.conds)}; 0 = every searched row met)")
    print(f"  {'row':14s} {'worst value':>12s} {'margin':>10s}")
    for r in ev.rows:
        w = best["worst"].get(r["id"])
        if w:
            print(f"  {r['id']:14s} {w[0]:>12.4g} {w[1]:>+10.3g} {'' if w[1] >= 0 else 'not met'}")
    unmet = sorted({rid for h in [best] for rid, w in h["worst"].items() if w[1] < 0})
    never = [r["id"] for r in ev.rows
             if all(h["worst"].get(r["id"], (0, -1))[1] < 0 for h in history)]
    if never:
        print("rows no design in the search met at every corner: " + ", ".join(
            f"{rid} (best worst-corner margin {best_margin(rid, history):+.3g})" for rid in never))
    summary = {"trials": len(history), "seed": seed, "moo": moo, "seconds": seconds,
               "best": {"params": full, "score": best["score"], "worst": best["worst"]},
               "unmet": unmet, "never_met": never,
               "history": [{"params": h["params"], "score": h["score"], **({"objectives": h["objectives"]}
                            if "objectives" in h else {})} for h in history]}
    from .files import write_whole
    write_whole(out / "size.json", json.dumps(summary, indent=1, default=float))
    png = _plot(history, moo, out / ("pareto.png" if moo else "history.png"))
    print(f"wrote {pfile}, {out / 'size.json'} and {png}")
    return 0


def _plot(history, moo, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, a = plt.subplots(figsize=(5.5, 3.6))
    if moo:
        fl = [h["objectives"]["gain_flatness"] for h in history]
        idd = [h["objectives"]["idd"] for h in history]
        ok = [h["constraint"] <= 0 for h in history]
        a.scatter(fl, idd, c=["tab:green" if o else "tab:gray" for o in ok], s=12)
        a.set_xlabel("worst gain flatness [dB]"); a.set_ylabel("worst supply current [uA]")
        a.set_title("NSGA-II candidates (green: other rows met)", fontsize=9)
        a.set_xscale("log")
    else:
        s = [h["score"] for h in history]
        a.semilogy(range(1, len(s) + 1), np.maximum(s, 1e-4), ".", ms=4, label="trial")
        a.semilogy(range(1, len(s) + 1), np.maximum(np.minimum.accumulate(s), 1e-4), "-", label="best")
        a.set_xlabel("trial"); a.set_ylabel("spec violation score"); a.legend(fontsize=7)
    a.grid(True, which="both", alpha=.3)
    fig.tight_layout()
    from .plots import _save
    return _save(fig, path, dpi=80)
