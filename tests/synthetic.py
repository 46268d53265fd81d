"""Synthetic results written through the project's own writers, for the gate and list tests.

Every row of a block just inside its limit unless told otherwise: a figure measured per VC (a
row with over_vc) as a PerVC over the spec's grid, the others as one value. The check reports go
through napto.check.write_report, so the list reads what `napto check` would write."""
import json

from napto import check
from napto.blocks import apf, osc
from napto.conditions import parse
from napto.keys import design_key
from napto.spec import PerVC

STEP = 1e-6   # relative: "just" past / inside a limit
MODULES = {"apf": apf, "osc": osc}
_SPECS = {}


def spec_of(block):
    """The block's spec, read once (the tests plant values, never edit specs)."""
    if block not in _SPECS:
        _SPECS[block] = MODULES[block].load_spec()
    return _SPECS[block]


def d(x):
    return STEP * max(abs(x), 1.0)


def sides(row):
    """(side, value just inside, value just past) for each side of the row's limit."""
    lim = row["limit"]
    out = []
    if "min" in lim:
        inside = lim["min"] if lim.get("max") == lim["min"] else lim["min"] + d(lim["min"])
        out.append(("min", inside, lim["min"] - d(lim["min"])))
    if "max" in lim:
        inside = lim["max"] if lim.get("min") == lim["max"] else lim["max"] - d(lim["max"])
        out.append(("max", inside, lim["max"] + d(lim["max"])))
    return out


def inside(row):
    lim = row["limit"]
    if "min" in lim and "max" in lim:
        return (lim["min"] + lim["max"]) / 2
    return sides(row)[0][1]


def labels(block, which):
    c = spec_of(block)["conditions"]
    return [parse(n, c["vdd"]).label for n in c[which]]


def grid(block, short):
    return MODULES[block].vc_grid(spec_of(block), short)


def figure(block, row, short, value=None):
    """A row's figure at one condition: the value (default just inside) at every VC of the grid
    for a per-VC row, else the value itself."""
    v = inside(row) if value is None else value
    if "over_vc" in row:
        return PerVC({vc: v for vc in grid(block, short)})
    return v


def condition(block, short, **by_row):
    """{measure: figure} of one condition; by_row: {row id: figure} to plant."""
    spec = spec_of(block)
    out = {}
    for row in spec["rows"]:
        out[row["measure"]] = by_row.get(row["id"], figure(block, row, short))
    return out


def row(block, rid):
    return next(r for r in spec_of(block)["rows"] if r["id"] == rid)


def write_checks(build, plant=None, short=True, folder=None, name=None, which="corners_ci", only=None):
    """Check reports of apf (sch, pex) and osc (sch) at the spec's conditions (*which*), every
    row just inside unless *plant* {(block, view, label): {row id: figure}} says otherwise.
    only: the labels to write (default: all of *which*)."""
    plant = plant or {}
    for block, mod in MODULES.items():
        spec = spec_of(block)
        labs = only or labels(block, which)
        for view in check.VIEWS[block]:
            res = {lab: condition(block, short, **plant.get((block, view, lab), {})) for lab in labs}
            check.write_report(block, spec, res, labs, short=short, view=view,
                               folder=folder or build / "check", name=name)


def write_full(reports, plant=None, only=None):
    write_checks(None, plant, short=False, folder=reports, name="full", which="corners_full", only=only)


def match_row(spread=None, runs=None, nominal=None):
    """A row judged across the runs (fp_match) as napto mc stores it: the nominal fp per VC of the
    short grid (default: 1 MHz at the lowest VC, then in the band, 30 MHz at the highest) and each
    run's fp, made so that the spread at each in-band VC is spread[vc] (default: just inside)."""
    import math
    from napto.montecarlo import ACROSS
    mc = spec_of("apf")["conditions"]["mc"]
    n = runs or mc["runs"]
    r = next(x for x in spec_of("apf")["rows"] if x["measure"] in ACROSS)
    g = grid("apf", True)
    nominal = nominal or {vc: (1.0 if i == 0 else 30.0 if i == len(g) - 1 else 2.5 + 2 * i)
                          for i, vc in enumerate(g)}
    z = [(-1) ** i for i in range(n)]                       # mean 0 for even n
    mean = sum(z) / n
    sd = math.sqrt(sum((x - mean) ** 2 for x in z) / (n - 1))
    z = [(x - mean) / sd for x in z]                         # std 1 (ddof 1), mean 0
    runs_fp = {}
    for vc, f0 in nominal.items():
        target = (spread or {}).get(vc, inside(r))
        a = target / (100 * math.sqrt(2))
        runs_fp[vc] = [None if f0 is None else f0 * (1 + a * x) for x in z]
    from napto.spec import vc_key
    return {"n": n, "errors": 0, "across": True, "unit": r["unit"], "limit": r["limit"],
            "fp_nominal": {vc_key(v): f for v, f in nominal.items()},
            "fp_runs": {vc_key(v): f for v, f in runs_fp.items()}}


def mc_rows(values_by_row=None, runs=None):
    from napto.montecarlo import ACROSS
    mc = spec_of("apf")["conditions"]["mc"]
    n = runs or mc["runs"]
    out = {}
    for rid in mc["rows"]:
        r = row("apf", rid)
        if r["measure"] in ACROSS:
            out[rid] = (values_by_row or {}).get(rid) or match_row(runs=n)
            continue
        vals = (values_by_row or {}).get(rid, [inside(r)] * n)
        out[rid] = {"n": n, "values": vals, "unit": r["unit"], "limit": r["limit"]}
    return out


def write_mc(build, rows=None, **over):
    mc = spec_of("apf")["conditions"]["mc"]
    data = {"corner": mc["corner"], "seed": mc["seed"], "runs": mc["runs"], "design": design_key("mc"),
            "rows": rows if rows is not None else mc_rows()}
    data.update(over)
    (build / "mc").mkdir(parents=True, exist_ok=True)
    (build / "mc" / "apf_mc.json").write_text(json.dumps(data))


def agree_limits():
    from napto.agree import load_limits
    return load_limits(apf.BLOCK)["limits"]


def osc_rows(short, lo=None, hi=None):
    """Agreement rows of the oscillator: f_tr spread from just under f_low's limit to just over
    f_high's over the grid."""
    lo = lo if lo is not None else sides(row("osc", "f_low"))[0][1] * 1e6
    hi = hi if hi is not None else sides(row("osc", "f_high"))[0][1] * 1e6
    g = grid("osc", short)
    fs = [lo + (hi - lo) * i / (len(g) - 1) for i in range(len(g))]
    return [{"vc": v, "f_tr": f, "f_model": f, "f_va": f, "model_error": 1.0, "va_error": 1.0}
            for v, f in zip(g, fs)]


def write_agree(folder, short=True, corners=None, worst=None, osc_worst=None, osc_f=None, committed=False):
    """Agreement results of apf and osc in both views: each quantity just inside its limit at
    each corner (default: the spec's CI corners) unless *worst* {(quantity, label): value};
    osc_f {label: rows} replaces the oscillator's rows."""
    from napto.unmet import agreement_name
    lim = agree_limits()
    corners = corners or labels("apf", "corners_ci")
    worst = worst or {}
    for view in check.VIEWS["apf"]:
        v = {q: {lab: {"worst": worst.get((q, lab), L["max"] - d(L["max"])), "ok": True} for lab in corners}
             for q, L in lim.items() if q != "osc_freq_error"}
        L = lim["osc_freq_error"]
        ov = {lab: {"worst": (osc_worst or {}).get(lab, L["max"] - d(L["max"])), "ok": True} for lab in corners}
        rows = {lab: (osc_f or {}).get(lab, osc_rows(short)) for lab in corners}
        key = design_key("agree")
        for nm, data in (("apf", {"verdict": v}), ("osc", {"verdict": ov, "rows": rows})):
            data = {"view": view, "short": short, "design": key, **data}
            path = folder / agreement_name(nm, view) if committed else folder / "agree" / f"{nm}_{view}.json"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(json.dumps(data))


def write_layout(build, drc=None, lvs=None, faults=None, lef=None):
    """DRC, LVS, LEF and planted-fault results: clean, matching and every fault caught unless told
    otherwise."""
    import yaml
    lay = build / "layout" / "apf"
    lay.mkdir(parents=True, exist_ok=True)
    key = design_key("layout")
    dr = {"magic": {}, "klayout": {}, "magic_total": 0, "klayout_total": 0, "clean": True, "design": key}
    dr.update(drc or {})
    lv = {"match": True, "property_errors": False, "pin_mismatch": False, "black_boxes": [], "mismatch": False,
          "clean": True, "design": key}
    lv.update(lvs or {})
    (lay / "drc.json").write_text(json.dumps(dr))
    (lay / "lvs.json").write_text(json.dumps(lv))
    lf = {"macro": "apf", "size_um": [79.69, 81.83], "findings": [], "clean": True, "design": key}
    lf.update(lef or {})
    (lay / "lef.json").write_text(json.dumps(lf))
    ids = [f["id"] for f in yaml.safe_load((apf.BLOCK / "faults.yaml").read_text())["faults"]]
    fl = [{"id": i, "caught": True, "figure": "caught"} for i in ids]
    data = {"block": "apf", "design": design_key("faults"), "faults": fl, "all_caught": True}
    data.update(faults or {})
    (build / "faults").mkdir(parents=True, exist_ok=True)
    (build / "faults" / "apf.json").write_text(json.dumps(data))


def write_everything(build, reports):
    """Every result the list reads, every row just inside: this run's and the committed ones."""
    write_checks(build)
    write_full(reports)
    write_mc(build)
    write_agree(build, short=True, corners=["tt"])
    write_agree(reports, short=False, committed=True)
    write_layout(build)
