"""`napto mc`: local-mismatch Monte Carlo of the all-pass section (kit's `_mm` models).

Run r uses `setseed SEED + r` then `mc_source` in a persistent worker, so each run's
sample depends only on (seed, r): the same seed gives the same numbers with any --jobs.
Each run is characterised like `napto check` (operating point, fit, AC over the VC
sweep); the passives for the model's fp come from the nominal corner (the MiM's local
mismatch moves fp by far less than the rows' resolution).
"""
from __future__ import annotations

import json
import math
import sys
import time

import numpy as np

from .conditions import parse
from .engine import Pool
from .errors import NaptoError
from .pdk import BUILD, pdk_root
from .spec import judge

def defaults() -> dict:
    """runs, seed, corner and rows of the Monte Carlo as the spec states them (CI runs these)."""
    from .blocks import apf
    return dict(apf.load_spec()["conditions"]["mc"])


def run_mc(runs: int, seed: int, corner: str, jobs: int | None, quiet=False) -> dict:
    from .blocks import apf
    if runs < 2:
        raise NaptoError("--runs must be at least 2")
    if seed < 0:
        raise NaptoError("--seed must not be negative")
    if not corner.split("@")[0].endswith("_mm"):
        raise NaptoError(f"corner '{corner}' has no local mismatch: use a _mm corner, e.g. tt_mm")
    pdk_root()
    spec = apf.load_spec()
    cond = parse(corner, spec["conditions"]["vdd"])
    nominal = parse(corner.replace("_mm", ""), spec["conditions"]["vdd"])
    design = apf.read_design()
    vcs = apf.vc_grid(spec, True)
    cmds = apf.engine_commands(spec, vcs)
    rows = [r for r in spec["rows"] if r["id"] in spec["conditions"]["mc"]["rows"]]
    pool = Pool(lambda key: apf.engine_deck(cond if key == "mc" else nominal, spec), jobs)
    t0 = time.time()
    try:
        nom = pool.map([("nom", {}, cmds, lambda r: apf.split_engine_run(r)[0], "nominal passives")])[0]
        if isinstance(nom, Exception):
            raise nom

        def parse_run(run):
            _, op, ac, _ = apf.split_engine_run(run)
            return apf.condition_results(nom, op, ac, None, design, spec)[0]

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
    stats = {row["id"]: row_stats(row, results) for row in rows}
    from .keys import design_key
    out = {"corner": corner, "runs": runs, "seed": seed, "seconds": time.time() - t0,
           "design": design_key("mc"), "rows": stats}
    _write(out)
    return out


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


def all_inside(stats: dict) -> bool:
    """The Monte-Carlo gate: every run of every row inside its limit (yield exactly 100 %)."""
    return all(s["yield"] == 1.0 and s["errors"] == 0 for s in stats.values())


def _write(out):
    folder = BUILD / "mc"
    folder.mkdir(parents=True, exist_ok=True)
    from .files import write_whole
    write_whole(folder / "apf_mc.json", json.dumps(out, indent=1))
    from .plots import _save
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    for rid, s in out["rows"].items():
        fig, a = plt.subplots(figsize=(4.6, 3.0))
        if s["values"]:
            a.hist(s["values"], bins=max(5, min(30, len(s["values"]) // 3)), color="tab:blue", alpha=.8)
        for k, v in s["limit"].items():
            a.axvline(v, color="r", lw=1)
        a.set_xlabel(f"{rid} [{s['unit']}]")
        a.set_ylabel("runs")
        a.set_title(f"{out['corner']}, {out['runs']} runs, seed {out['seed']}: yield {s['yield'] * 100:.0f} %",
                    fontsize=8)
        fig.tight_layout()
        _save(fig, folder / f"apf_mc_{rid}.png", dpi=80)


def print_table(out) -> bool:
    print(f"napto mc apf @ {out['corner']}: {out['runs']} runs, seed {out['seed']}, "
          f"{out['seconds']:.1f} s")
    print(f"  {'row':14s} {'limit':>14s} {'mean':>9s} {'sigma':>9s} {'worst':>9s} {'yield':>7s}")
    for rid, s in out["rows"].items():
        lim = s["limit"]
        lt = f"{lim.get('min', '')}..{lim.get('max', '')}" if len(lim) == 2 else \
            (f">= {lim['min']}" if "min" in lim else f"<= {lim['max']}")
        print(f"  {rid:14s} {lt:>14s} {s['mean']:9.4g} {s['sigma']:9.3g} {s['worst']:9.4g} "
              f"{s['yield'] * 100:6.1f}%  {s['unit']}" + (f"  ({s['errors']} failed runs)" if s["errors"] else ""))
    ok = all_inside(out["rows"])
    print(f"{'PASS' if ok else 'FAIL'}: every run inside the limits" if ok else
          "FAIL: some runs outside the limits")
    return ok
