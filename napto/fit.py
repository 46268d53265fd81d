"""`napto fit`: Rmos(VC), RO, k and parasitics of the section from ngspice operating points."""
from __future__ import annotations

import json
import math

import numpy as np

from .conditions import parse
from .errors import NaptoError
from .pdk import pdk_root

VC_MIN, VC_MAX = 0.0, 1.8


def parse_vc_range(text: str) -> list:
    parts = text.split(":")
    try:
        start, stop, n = float(parts[0]), float(parts[1]), int(parts[2])
        if len(parts) != 3:
            raise ValueError
    except (ValueError, IndexError):
        raise NaptoError(f"bad VC range '{text}': use START:STOP:POINTS, e.g. 0.45:0.9:10")
    if n < 2:
        raise NaptoError(f"VC range '{text}' needs at least 2 points")
    if not start < stop:
        raise NaptoError(f"VC range '{text}': START must be below STOP")
    for v in (start, stop):
        if not VC_MIN <= v <= VC_MAX:
            raise NaptoError(f"VC {v:g} V outside {VC_MIN:g}..{VC_MAX:g} V")
    return [round(x, 6) for x in np.linspace(start, stop, n)]


def fit(cond, vcs):
    """Fit points for *vcs* at condition *cond* (runs the passives and op benches)."""
    from .blocks import apf
    from .ngspice import run_many
    spec = apf.load_spec()
    design = apf.read_design()
    lab = cond.label
    pas, op = run_many([(f"fit_passives_{lab}", apf.passives_deck(cond, spec, design)),
                        (f"fit_op_{lab}", apf.op_deck(cond, spec, apf.fit_vcs(spec, vcs), design))])
    for r in (pas, op):
        if isinstance(r, Exception):
            raise r
    return apf.points_at(apf.fit_points(op, apf.passives_from(pas), design, spec), vcs)


COLUMNS = [("VC", "V", 1, "vc"), ("Rmos", "kohm", 1e-3, "Rmos"), ("RO", "ohm", 1, "RO"),
           ("k", "", 1, "k"), ("Cin", "fF", 1e15, "Cin"), ("Rg", "ohm", 1, "Rg"),
           ("Cyx", "fF", 1e15, "Cyx"), ("tau", "ps", 1e12, "tau"), ("Cx", "fF", 1e15, "Cx"),
           ("fp", "MHz", 1e-6, "fp"), ("fp_ideal", "MHz", 1e-6, "fp_ideal"), ("Idd", "uA", 1e6, "idd")]


def point_row(p) -> dict:
    s = p.section
    return {"vc": p.vc, "Rmos": s.Rmos, "RO": s.RO, "k": s.k, "Cin": s.Cin, "Rg": s.Rg, "Cyx": s.Cyx,
            "tau": s.tau, "Cx": s.Cx, "fp": p.fp, "fp_ideal": 2 / (s.C * s.Rmos) / (2 * math.pi),
            "idd": p.op["idd"], "C": s.C, "R2": s.R2, "m": s.m, "CL": s.CL}


def run_fit(corner: str, vc: str) -> int:
    from .blocks import apf
    vcs = parse_vc_range(vc)
    pdk_root()
    spec = apf.load_spec()
    cond = parse(corner, spec["conditions"]["vdd"])
    pts = fit(cond, vcs)
    rows = [point_row(p) for p in pts]
    s0 = pts[0].section
    print(f"napto fit apf @ {cond.label}: C = {s0.C * 1e12:.4g} pF, R2 = {s0.R2 / 1e3:.4g} kohm, "
          f"m = {s0.m:.4g}, CL = {s0.CL * 1e15:.3g} fF")
    head = [f"{n}[{u}]" if u else n for n, u, _, _ in COLUMNS]
    print("  ".join(f"{h:>10}" for h in head))
    for r in rows:
        print("  ".join(f"{r[key] * sc:>10.4g}" for _, _, sc, key in COLUMNS))
    from .files import results_folder
    out = results_folder() / "fit" / f"apf_{cond.label}.json"
    out.parent.mkdir(parents=True, exist_ok=True)
    from .files import write_whole
    write_whole(out, json.dumps({"block": "apf", "corner": cond.label, "points": rows}, indent=1))
    png = _plot(rows, cond.label, out.with_suffix(".png"))
    print(f"wrote {out} and {png}")
    return 0


def _plot(rows, label, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    vc = [r["vc"] for r in rows]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4))
    a1.semilogy(vc, [r["Rmos"] / 1e3 for r in rows], "o-")
    a1.set_xlabel("VC [V]"); a1.set_ylabel("Rmos [kohm]"); a1.grid(True, which="both", alpha=.3)
    a2.semilogy(vc, [r["fp"] / 1e6 for r in rows], "o-", label="model (fitted RO, k, C's)")
    a2.semilogy(vc, [r["fp_ideal"] / 1e6 for r in rows], "--", label="ideal 2/(C Rmos)")
    a2.axhspan(2, 20, color="g", alpha=.1, label="2-20 MHz band")
    a2.set_xlabel("VC [V]"); a2.set_ylabel("fp [MHz]"); a2.legend(fontsize=7)
    a2.grid(True, which="both", alpha=.3)
    fig.suptitle(f"apf fit @ {label}")
    fig.tight_layout()
    from .plots import _save
    return _save(fig, path, dpi=90)
