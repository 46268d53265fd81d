"""`napto mc`: local-mismatch Monte Carlo of the all-pass section (kit's `_mm` models).

Run r uses `setseed SEED + r` then `mc_source` in a persistent worker, so each run's
sample depends only on (seed, r): the same seed gives the same numbers with any --jobs.
Each run is one section, characterised like `napto check` (operating point, AC over the VC
sweep); the passives for the model's fit come from the nominal corner (the MiM's local
mismatch moves fp by far less than the rows' resolution).

Two kinds of row: a row judged in each run (gain level, flatness, phase: every run must hold
it), and a row judged across the runs, fp_match: the 1-sigma spread of fp between two
sections. Two sections drawn from the same population differ by sqrt(2) times one section's
sigma, so at each VC fp_match = sqrt(2) std(fp) / mean(fp), over the VCs whose nominal fp
lies in the tuning band. Beside it `napto mc` prints a second estimate made another way:
the spread of the VCR's effective threshold (V(X) + vth of the VCR, read from each run's
operating point, not its AC response) times the nominal section's d ln(fp)/dVC (a threshold
shift of the VCR moves fp as an equal and opposite shift of VC would).
"""
from __future__ import annotations

import json
import math
import sys
import time
from pathlib import Path

import numpy as np

from .conditions import parse
from .engine import Pool
from .errors import NaptoError, NoFigure, SimulationError
from .pdk import REPO, pdk_root
from .spec import PerVC, judge, vc_key

# rows judged across the runs, by their measure (the others are judged in each run)
ACROSS = ("fp_match",)


def defaults() -> dict:
    """runs, seed, corner and rows of the Monte Carlo as the spec states them (CI runs these)."""
    from .blocks import apf
    return dict(apf.load_spec()["conditions"]["mc"])


def run_mc(runs: int, seed: int, corner: str, jobs: int | None, quiet=False,
           params_file=None, netlist=None) -> dict:
    """The Monte Carlo of the block's section, or of a design attempt (params_file and/or
    netlist), whose report is written apart from the block's and is never read by napto unmet."""
    from .blocks import apf
    if runs < 2:
        raise NaptoError("--runs must be at least 2")
    if seed < 0:
        raise NaptoError("--seed must not be negative")
    if not corner.split("@")[0].endswith("_mm"):
        raise NaptoError(f"corner '{corner}' has no local mismatch: use a _mm corner, e.g. tt_mm")
    for f, what in ((params_file, "parameter file"), (netlist, "netlist")):
        if f is not None and not Path(f).is_file():
            raise NaptoError(f"{what} {f} not found")
    pdk_root()
    # the workers' decks include the files by path from their own run folders: absolute paths
    params_file = Path(params_file).resolve() if params_file is not None else None
    spec = apf.load_spec()
    cond = parse(corner, spec["conditions"]["vdd"])
    nominal = parse(corner.replace("_mm", ""), spec["conditions"]["vdd"])
    net = Path(netlist).resolve() if netlist else apf.NETLIST
    design = apf.read_design(params_file, netlist=net)
    vcs = apf.vc_grid(spec, True)
    cmds = apf.engine_commands(spec, vcs)
    rows = [r for r in spec["rows"] if r["id"] in spec["conditions"]["mc"]["rows"]]
    pool = Pool(lambda key: apf.engine_deck(cond if key == "mc" else nominal, spec, params_file, netlist=net), jobs)
    t0 = time.time()
    try:
        nom = pool.map([("nom", {}, cmds, apf.split_engine_run, "nominal section")])[0]
        if isinstance(nom, Exception):
            raise nom
        nom_res = section(nom, nom[0], design, spec)

        def parse_run(run):
            return section(apf.split_engine_run(run), nom[0], design, spec)

        def progress(i, n):
            if not quiet:
                print(f"\r  mc runs {i}/{n}  {i / max(time.time() - t0, 1e-9):.1f} runs/s", end="",
                      file=sys.stderr, flush=True)
        tasks = [("mc", {}, f"setseed {seed + r}\nmc_source\n" + cmds, parse_run, f"mc run {r}")
                 for r in range(runs)]
        results = pool.map(tasks, progress)
    finally:
        pool.close()
    if not quiet:
        print(file=sys.stderr)
    band = spec["conditions"]["fp_band"]
    # the VCR: XM3 and the devices in series or parallel with it (XM3A, XM3_2, ...); another
    # native device (a second VCR elsewhere, XM4) is not part of it
    n_vcr = sum(1 for d in design.devices if "nfet_03v3_nvt" in d.model and d.name.upper().startswith("XM3"))
    stats = {row["id"]: (across_stats(row, results, nom_res, band, n_vcr) if row["measure"] in ACROSS
                         else row_stats(row, results)) for row in rows}
    from .keys import design_key
    attempt = [str(Path(x).resolve().relative_to(REPO)) if Path(x).resolve().is_relative_to(REPO) else str(x)
               for x in (netlist, params_file) if x is not None]
    out = {"corner": corner, "runs": runs, "seed": seed, "seconds": time.time() - t0,
           "design": design_key("mc"), "rows": stats}
    if attempt:
        out["attempt"] = attempt
    _write(out, "_".join(Path(x).stem for x in attempt) if attempt else None)
    return out


def section(parts, pas, design, spec) -> dict | Exception:
    """One section's figures (as napto check reads them) and, per VC, its operating point's
    V(X) and VCR threshold: {measure: figure, "_op": {vc: (vx, vth3)}}."""
    from .blocks import apf
    _, op, ac, _ = parts
    res = apf.condition_results(pas, op, ac, None, design, spec)[0]
    res["_op"] = {} if isinstance(op, Exception) else \
        {float(r["vc"]): (float(r["vx"]), float(r["vth3"])) for r in op.records if "idd" in r}
    return res


def row_stats(row: dict, results: list) -> dict:
    """One row over the runs: each run judged alone (a failed run, or one with no number,
    counts as a failing run); yield = share of runs inside the limit; worst = the value of
    least margin (judged as the spec table judges a list)."""
    vals, fails, errors = [], 0, 0
    for res in results:
        v = judge(row, res if isinstance(res, Exception) else res.get(row["measure"]))
        if v.error:
            errors += 1
            fails += 1
            continue
        vals.append(v.value)
        fails += 0 if v.ok else 1
    n = len(results)
    a = np.array(vals)
    return {"unit": row["unit"], "limit": row["limit"], "n": n, "errors": errors,
            "mean": float(a.mean()) if len(a) else math.nan,
            "sigma": float(a.std(ddof=1)) if len(a) > 1 else math.nan,
            "worst": judge(row, vals).value if vals else math.nan,
            "yield": (n - fails) / n if n else 0.0, "values": vals}


def _fp(res, vc):
    """A run's fp (MHz) at one VC, or None where the run failed or has no fp there."""
    if isinstance(res, Exception):
        return None
    fp = res.get("fp_min")
    v = fp.get(vc) if isinstance(fp, dict) else None
    return float(v) if isinstance(v, (int, float)) and math.isfinite(v) else None


def spread_pct(fps) -> float:
    """The 1-sigma spread of fp between two sections, in %: sqrt(2) std / mean over the runs."""
    a = np.asarray(fps, float)
    return float(100.0 * math.sqrt(2.0) * a.std(ddof=1) / a.mean())


def fp_match(fp_runs: dict, fp_nominal: dict, band) -> PerVC:
    """fp_match at each VC: None where the nominal section's fp lies outside the band, a NoFigure
    where the nominal section or any run has no fp, else the spread (%) over the runs.
    fp_runs: {vc: [fp or None per run]}, fp_nominal: {vc: fp or None} (MHz)."""
    out = PerVC()
    for vc, f0 in sorted(fp_nominal.items()):
        if f0 is None:
            out[vc] = NoFigure(f"the nominal section has no fp at VC {vc_key(vc)}")
            continue
        if not band[0] <= f0 * 1e6 <= band[1]:
            out[vc] = None
            continue
        got = fp_runs.get(vc) or []
        missing = sum(1 for f in got if f is None)
        if missing or len(got) < 2:
            out[vc] = NoFigure(f"{missing} of {len(got)} runs have no fp at VC {vc_key(vc)}")
            continue
        out[vc] = spread_pct(got)
    return out


def threshold_estimate(fp_nominal: dict, ops: list, band, n_vcr: int) -> dict:
    """The second estimate of fp_match at each in-band VC (%): sqrt(2) sigma(V(X) + vth of the
    VCR) over the runs, times |d ln fp / dVC| of the nominal section (central differences over
    the VC grid). A VCR of n equal devices (XM3 and its partners) averages their thresholds: the
    threshold's share of the spread is divided by sqrt(n), V(X)'s is not."""
    vcs = sorted(v for v, f in fp_nominal.items() if f is not None)
    if len(vcs) < 3:
        return {}
    slope = np.gradient(np.log([fp_nominal[v] for v in vcs]), vcs)
    out = {}
    for vc, s in zip(vcs, slope):
        if not band[0] <= fp_nominal[vc] * 1e6 <= band[1]:
            continue
        pts = [op.get(vc) for op in ops if isinstance(op, dict)]
        pts = np.array([p for p in pts if p is not None], float)
        if len(pts) < 2:
            continue
        vx, vth = pts[:, 0], pts[:, 1]
        sig = float(np.std(vx + vth, ddof=1)) if n_vcr <= 1 else \
            math.sqrt(np.var(vx, ddof=1) + np.var(vth, ddof=1) / n_vcr)
        out[vc] = 100.0 * math.sqrt(2.0) * sig * abs(float(s))
    return out


def across_stats(row: dict, results: list, nominal: dict, band, n_vcr: int) -> dict:
    """A row judged across the runs (fp_match): the runs' fp and the nominal fp per VC (kept
    in the report, so napto unmet judges the row again from them), the figure per VC, its worst
    and verdict, and the second estimate per VC."""
    vcs = sorted(nominal["fp_min"]) if isinstance(nominal, dict) and isinstance(nominal.get("fp_min"), dict) else []
    fp_nom = {vc: _fp(nominal, vc) for vc in vcs}
    fp_runs = {vc: [_fp(r, vc) for r in results] for vc in vcs}
    pv = fp_match(fp_runs, fp_nom, band)
    v = judge(row, pv)
    est = threshold_estimate(fp_nom, [r.get("_op") if isinstance(r, dict) else None for r in results],
                             band, n_vcr)
    errors = sum(1 for r in results if isinstance(r, Exception))
    return {"unit": row["unit"], "limit": row["limit"], "n": len(results), "errors": errors,
            "across": True, "worst": v.value if v.value is not None else math.nan, "ok": bool(v.ok),
            "error": v.error,
            "per_vc": {vc_key(vc): (None if x is None else str(x) if isinstance(x, Exception) else x)
                       for vc, x in sorted(pv.items())},
            "estimate": {vc_key(vc): x for vc, x in sorted(est.items())},
            "fp_nominal": {vc_key(vc): f for vc, f in fp_nom.items()},
            "fp_runs": {vc_key(vc): f for vc, f in fp_runs.items()}}


def judge_across(row: dict, s: dict, band):
    """Judge a stored fp_match row again from its runs' fp (as napto unmet does)."""
    nom = {float(k): v for k, v in (s.get("fp_nominal") or {}).items()}
    runs = {float(k): v for k, v in (s.get("fp_runs") or {}).items()}
    return judge(row, fp_match(runs, nom, band)) if nom else judge(row, SimulationError("no fp per VC stored"))


def all_inside(stats: dict) -> bool:
    """The Monte-Carlo gate: every run of every per-run row inside its limit (yield exactly
    100 %), and every row judged across the runs inside its limit."""
    return all((s["ok"] and s["errors"] == 0) if s.get("across") else (s["yield"] == 1.0 and s["errors"] == 0)
               for s in stats.values())


def _write(out, attempt=None):
    from .files import results_folder
    folder = results_folder() / "mc" / ("attempts" if attempt else "")
    folder.mkdir(parents=True, exist_ok=True)
    from .files import write_whole
    stem = f"apf_mc_{attempt}" if attempt else "apf_mc"
    write_whole(folder / f"{stem}.json", json.dumps(out, indent=1))
    from .plots import _save
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    for rid, s in out["rows"].items():
        fig, a = plt.subplots(figsize=(4.6, 3.0))
        if s.get("across"):
            xs = [(float(k), v) for k, v in s["per_vc"].items() if isinstance(v, (int, float))]
            if xs:
                a.plot(*zip(*xs), "o-", label="Monte Carlo")
            es = [(float(k), v) for k, v in s["estimate"].items()]
            if es:
                a.plot(*zip(*es), "x--", label="threshold estimate")
            a.set_xlabel("VC [V]")
            a.set_ylabel(f"{rid} [{s['unit']}]")
            a.legend(fontsize=7)
            title = f"{out['corner']}, {out['runs']} runs, seed {out['seed']}: {'pass' if s['ok'] else 'FAIL'}"
        else:
            if s["values"]:
                a.hist(s["values"], bins=max(5, min(30, len(s["values"]) // 3)), color="tab:blue", alpha=.8)
            a.set_xlabel(f"{rid} [{s['unit']}]")
            a.set_ylabel("runs")
            title = f"{out['corner']}, {out['runs']} runs, seed {out['seed']}: yield {s['yield'] * 100:.0f} %"
        for k, v in s["limit"].items():
            (a.axhline if s.get("across") else a.axvline)(v, color="r", lw=1)
        a.set_title(title, fontsize=8)
        fig.tight_layout()
        _save(fig, folder / f"{stem}_{rid}.png", dpi=80)


def _limit(lim) -> str:
    return f"{lim.get('min', '')}..{lim.get('max', '')}" if len(lim) == 2 else \
        (f">= {lim['min']}" if "min" in lim else f"<= {lim['max']}")


def print_table(out) -> bool:
    print(f"napto mc apf @ {out['corner']}: {out['runs']} runs, seed {out['seed']}, "
          f"{out['seconds']:.1f} s" + (f"  (attempt: {', '.join(out['attempt'])})" if out.get("attempt") else ""))
    print(f"  {'row':14s} {'limit':>14s} {'mean':>9s} {'sigma':>9s} {'worst':>9s} {'yield':>7s}")
    across = []
    for rid, s in out["rows"].items():
        if s.get("across"):
            across.append((rid, s))
            print(f"  {rid:14s} {_limit(s['limit']):>14s} {'':>9s} {'':>9s} {s['worst']:9.4g} "
                  f"{'pass' if s['ok'] else 'FAIL':>7s}  {s['unit']} (worst VC in band)"
                  + (f"  {s['error']}" if s.get("error") else ""))
            continue
        print(f"  {rid:14s} {_limit(s['limit']):>14s} {s['mean']:9.4g} {s['sigma']:9.3g} {s['worst']:9.4g} "
              f"{s['yield'] * 100:6.1f}%  {s['unit']}" + (f"  ({s['errors']} failed runs)" if s["errors"] else ""))
    for rid, s in across:
        print(f"  {rid} per VC (Monte Carlo | threshold estimate), {s['unit']}:")
        for k, v in s["per_vc"].items():
            if v is None:
                continue
            e = s["estimate"].get(k)
            mc = f"{v:.3g}" if isinstance(v, (int, float)) else f"no figure ({v})"
            print(f"    VC {k:6s} {mc:>8s} | {'-' if e is None else f'{e:.3g}'}")
    ok = all_inside(out["rows"])
    print("PASS: every row inside its limit" if ok else "FAIL: some runs or rows outside the limits")
    return ok
