"""Engine speed benchmark: naive `ngspice -b` with the full library per candidate
against napto's persistent workers, on the same candidates, with the same results.

Run with `make bench-engine`; writes docs/engine-benchmark.md.
"""
from __future__ import annotations

import platform
import random
import time
from concurrent.futures import ThreadPoolExecutor

from .blocks import apf
from .conditions import parse
from .engine import Pool, control_body
from .engine import cores as engine_cores
from .ngspice import run_deck
from .params import write
from .pdk import BUILD, REPO
from .size import derive, load_space

KEYS = ("idd", "fp_min", "fp_max", "flat_dev", "phase_err", "onoise")


def candidates(space, n, seed=11):
    rng = random.Random(seed)
    out = []
    for _ in range(n):
        c = {}
        for k, v in space["variables"].items():
            if "choices" in v:
                c[k] = rng.choice(v["choices"])
            else:
                st = v.get("step") or 0
                x = rng.uniform(v["low"], v["high"])
                c[k] = v["low"] + round((x - v["low"]) / st) * st if st else x
        out.append(derive(space, c))
    return out


def _metrics(res):
    """Each key's figure: a number as it is, a figure per VC (idd, fp, flatness, phase, noise) by
    its largest value (fp_min by its smallest), a failure anywhere as NaN."""
    from .measure import extreme
    from .spec import PerVC

    def one(k, v):
        if isinstance(v, float):
            return v
        if isinstance(v, PerVC):
            vals = [x for x in v.values() if x is not None]
            if any(isinstance(x, Exception) for x in vals):
                return float("nan")
            return extreme(vals, min if k == "fp_min" else max)
        return extreme(v) if isinstance(v, list) else float("nan")
    return {k: one(k, res[k]) for k in KEYS if k in res}


def light(cmds_light, spec, cands, jobs, naive_mode):
    """Light candidates: one operating point each (supply current and VCR conductance)."""
    tt = parse("tt", spec["conditions"]["vdd"])

    def parse_run(r):
        return {"idd": float(r.records[0]["idd"]), "gds3": float(r.records[0]["gds3"])}
    t0 = time.time()
    if naive_mode:
        def one(i):
            pfile = write(BUILD / "bench_engine" / f"light_{i}.spice",
                          {**apf.read_design().params, **cands[i]}, "benchmark candidate")
            deck = apf.engine_deck(tt, spec, pfile, full_library=True).replace(".end\n", "")
            return parse_run(run_deck(f"bench_light_{i}", deck + ".control\n" + cmds_light
                                      + "\n.endc\n.end\n"))
        with ThreadPoolExecutor(jobs) as ex:
            res = list(ex.map(one, range(len(cands))))
    else:
        pool = Pool(lambda k: apf.engine_deck(tt, spec), jobs)
        res = pool.map([("tt", c, cmds_light, parse_run, f"l{i}") for i, c in enumerate(cands)])
        pool.close()
    return res, time.time() - t0


def naive(cands, spec, cmds, jobs):
    """A fresh ngspice -b per candidate, loading the full sky130.lib.spice."""
    tt = parse("tt", spec["conditions"]["vdd"])

    def one(i):
        pfile = write(BUILD / "bench_engine" / f"naive_{i}.spice",
                      {**apf.read_design().params, **cands[i]}, "benchmark candidate")
        deck = apf.engine_deck(tt, spec, pfile, full_library=True).replace(".end\n", "")
        deck += ".control\n" + cmds + "\n.endc\n.end\n"
        run = run_deck(f"bench_naive_{i}", deck)
        d = apf.read_design(overrides=cands[i])
        return _metrics(apf.condition_results(*apf.split_engine_run(run), d, spec)[0])
    t0 = time.time()
    with ThreadPoolExecutor(jobs) as ex:
        res = list(ex.map(one, range(len(cands))))
    return res, time.time() - t0


def engine(cands, spec, cmds, jobs, corners=("tt",)):
    conds = {c: parse(c, spec["conditions"]["vdd"]) for c in corners}
    t0 = time.time()
    pool = Pool(lambda k: apf.engine_deck(conds[k], spec), jobs)
    tasks = []
    for i, c in enumerate(cands):
        d = apf.read_design(overrides=c)
        for lab in corners:
            tasks.append((lab, c, cmds,
                          lambda r, d=d: _metrics(apf.condition_results(*apf.split_engine_run(r), d, spec)[0]),
                          f"c{i}@{lab}"))
    res = pool.map(tasks)
    pool.close()
    return res, time.time() - t0


def same(a, b):
    worst = 0.0
    for x, y in zip(a, b):
        for k in KEYS:
            if x[k] != y[k]:
                worst = max(worst, abs(x[k] - y[k]) / max(abs(y[k]), 1e-30))
    return worst


def main():
    spec = apf.load_spec()
    space = load_space(apf.BLOCK / "size.yaml")
    cmds = apf.engine_commands(spec, apf.vc_grid(spec, False), noise=True)
    cores = engine_cores()
    n_naive1, n_naivep = 3, 2 * cores
    cands = candidates(space, max(n_naivep, 64))
    print(f"benchmark on {cores} cores: naive x{n_naive1} (1 job) ...", flush=True)
    nv1, t_nv1 = naive(cands[:n_naive1], spec, cmds, 1)
    print(f"naive x{n_naivep} ({cores} jobs) ...", flush=True)
    nvp, t_nvp = naive(cands[:n_naivep], spec, cmds, cores)
    print("engine ...", flush=True)
    en1, t_en1 = engine(cands[:32], spec, cmds, 1)
    enp, t_enp = engine(cands[:64], spec, cmds, cores)
    diff = max(same(en1[:n_naive1], nv1), same(enp[:n_naivep], nvp))
    r = {"naive1": n_naive1 / t_nv1, "naivep": n_naivep / t_nvp, "eng1": 32 / t_en1, "engp": 64 / t_enp}
    cl = "set vcs = ( 0.9 )\nset f_probes = ( 2e6 2e7 6e7 )\n" + control_body(apf.BENCH / "op.spice")
    print("light candidates ...", flush=True)
    ln1, t_ln1 = light(cl, spec, cands[:3], 1, True)
    lnp, t_lnp = light(cl, spec, cands[:n_naivep], cores, True)
    le1, t_le1 = light(cl, spec, cands * 4, 1, False)
    lep, t_lep = light(cl, spec, cands * 16, cores, False)
    ldiff = max(abs(a[k] - b[k]) / abs(b[k]) for a, b in zip(le1[:3] + lep[:n_naivep], ln1 + lnp) for k in a)
    rl = {"n1": 3 / t_ln1, "np": n_naivep / t_lnp, "e1": len(le1) / t_le1, "ep": len(lep) / t_lep}
    growth = []
    for n, corners in ((16, ("tt",)), (64, ("tt",)), (16, ("tt", "ss", "ff")), (64, ("tt", "ss", "ff"))):
        _, t = engine(cands[:n], spec, cmds, cores, corners)
        growth.append((n, len(corners), t))
    lines = [
        "# Engine benchmark",
        "",
        f"Generated by `make bench-engine` on {platform.node() and 'this machine'}: {cores} cores, "
        f"{time.strftime('%Y-%m-%d')}. A candidate is one sizing evaluation at tt: unit passives, "
        f"operating point and AC probe at {len(apf.vc_grid(spec, False))} VC points, AC sweeps at the "
        "same points and .noise (what `napto size` runs per corner).",
        "",
        "| method | jobs | candidates | seconds | candidates/s | vs naive (same jobs) |",
        "|---|---|---|---|---|---|",
        f"| naive: fresh `ngspice -b`, full `sky130.lib.spice` | 1 | {n_naive1} | {t_nv1:.1f} | "
        f"{r['naive1']:.3f} | 1 |",
        f"| napto engine: persistent `ngspice -p` workers, trimmed models, alterparam + reset | 1 | 32 | "
        f"{t_en1:.1f} | {r['eng1']:.2f} | {r['eng1'] / r['naive1']:.0f}x |",
        f"| naive | {cores} | {n_naivep} | {t_nvp:.1f} | {r['naivep']:.3f} | 1 |",
        f"| napto engine | {cores} | 64 | {t_enp:.1f} | {r['engp']:.2f} | {r['engp'] / r['naivep']:.0f}x |",
        "",
        f"Engine at {cores} jobs against naive at one job: **{r['engp'] / r['naive1']:.0f}x**; "
        f"at one job each: **{r['eng1'] / r['naive1']:.0f}x**.",
        f"Same candidates, same results: the largest relative difference of any measured figure "
        f"(current, fp range, flatness, phase, noise) between the two ways is {diff:.2g}.",
        "",
        "## Light candidates: one operating point each (model loading against simulation)",
        "",
        "| method | jobs | candidates/s | vs naive at 1 job | vs naive at the same jobs |",
        "|---|---|---|---|---|",
        f"| naive | 1 | {rl['n1']:.3f} | 1 | 1 |",
        f"| naive | {cores} | {rl['np']:.3f} | {rl['np'] / rl['n1']:.1f}x | 1 |",
        f"| napto engine | 1 | {rl['e1']:.1f} | {rl['e1'] / rl['n1']:.0f}x | {rl['e1'] / rl['n1']:.0f}x |",
        f"| napto engine | {cores} | {rl['ep']:.1f} | {rl['ep'] / rl['n1']:.0f}x | {rl['ep'] / rl['np']:.0f}x |",
        "",
        f"Same results: largest relative difference {ldiff:.2g}.",
        "",
        "Reading: the naive way pays the full library load (about 5 s) per candidate; the engine "
        "pays it once per worker. A sizing candidate (first table) is about 60 analyses, so its "
        "ratio is bounded by simulation time; a light candidate shows the load overhead alone.",
        "",
        "## Cost against trials and corners (engine, all cores, including worker start-up)",
        "",
        "| candidates | corners | seconds | seconds per candidate-corner |",
        "|---|---|---|---|",
    ] + [f"| {n} | {c} | {t:.1f} | {t / (n * c):.3f} |" for n, c, t in growth] + [
        "",
        "The cost is linear in trials x corners once the workers are up (about one model load per "
        "worker and corner); `napto size --trials 60` over three corners is 180 candidate-corners.",
        ""]
    out = REPO / "docs" / "engine-benchmark.md"
    out.write_text("\n".join(lines))
    print("\n".join(lines))
    return 0 if max(diff, ldiff) < 1e-6 else 1


if __name__ == "__main__":
    raise SystemExit(main())
