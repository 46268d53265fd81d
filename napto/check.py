"""`napto check`: run a block's benches at the given conditions and judge its spec."""
from __future__ import annotations

import json
import time

from .conditions import parse_list
from .errors import NaptoError
from .pdk import BUILD, pdk_root
from .spec import judge, load, table

BLOCKS = ("apf", "osc")


def block_module(block):
    if block not in BLOCKS:
        raise NaptoError(f"unknown block '{block}' (known: {', '.join(BLOCKS)})")
    import importlib
    return importlib.import_module(f".blocks.{block}", __package__)


def characterise_block(block: str, corners: str | None, short: bool, full: bool = False,
                       params_file=None, view: str = "sch"):
    """(module, spec, condition labels, results) for a block at the given conditions."""
    from .cli import progress
    from .ngspice import ngspice_exe
    mod = block_module(block)
    pdk_root()
    ngspice_exe()
    spec = load(mod.SPEC)
    c = spec["conditions"]
    names = corners or ",".join(c["corners_full"] if full else c["corners_ci"])
    conds = parse_list(names, c["vdd"])
    labels = [k.full_label(c["vdd"]) for k in conds]
    print(f"napto: {block} ({view}), {len(conds)} condition(s), {'short' if short else 'full'} benches")
    kw = {"view": view} if view != "sch" else {}
    if kw and block != "apf":
        raise NaptoError(f"block {block} has no {view} view (only apf is laid out)")
    results = mod.characterise(conds, spec, short, progress=progress, params_file=params_file, **kw)
    return mod, spec, conds, labels, results


def run_check(block: str, corners: str | None, short: bool, full: bool, params_file=None,
              view: str = "sch") -> int:
    t0 = time.time()
    if view not in ("sch", "pex"):
        raise NaptoError(f"unknown view '{view}' (sch or pex)")
    _, spec, _, labels, results = characterise_block(block, corners, short, full, params_file, view)
    text, ok = table(spec, results, labels)
    detail = per_vc_report(block, results, short, view)
    if detail:
        print(detail)
    print(text)
    print(f"{'PASS' if ok else 'FAIL'}: {block} ({view}) in {time.time() - t0:.1f} s")
    write_report(block, spec, results, labels, short, view)
    return 0 if ok else 1


def per_vc_report(block, results, short, view="sch") -> str:
    """A block that characterises per VC (osc) leaves `_per_vc`: its table is printed above the
    spec table and written, with a PNG, beside the JSON report."""
    per_vc = results.get("_per_vc")
    if not per_vc:
        return ""
    mod = block_module(block)
    stem = f"{block}{'_' + view if view != 'sch' else ''}{'_short' if short else ''}_per_vc"
    text = mod.per_vc_table(per_vc)
    out = _write_whole(BUILD / "check" / f"{stem}.txt", text + "\n")
    png = mod.per_vc_plot(per_vc, BUILD / "check" / f"{stem}.png")
    return f"per VC (worst of these in the table below; also {out.relative_to(BUILD.parent)}, {png.name}):\n{text}"


def write_report(block, spec, results, labels, short, view="sch"):
    rows = []
    for row in spec["rows"]:
        per = {}
        for lab in labels:
            v = judge(row, results.get(lab, {}).get(row["measure"]))
            per[lab] = {"value": None if v.value is None else float(v.value),
                        "margin": None if v.margin is None else float(v.margin),
                        "ok": bool(v.ok), "error": v.error}
        rows.append({"id": row["id"], "brief": row["brief"], "limit": row["limit"],
                     "unit": row["unit"], "results": per})
    out = BUILD / "check" / f"{block}{'_' + view if view != 'sch' else ''}{'_short' if short else ''}.json"
    return _write_whole(out, json.dumps({"block": block, "view": view, "short": short, "conditions": labels,
                                         "rows": rows}, indent=1))


def _write_whole(path, text: str):
    """Write *text* to *path* whole or not at all (a temporary file, then a rename)."""
    path.parent.mkdir(parents=True, exist_ok=True)
    tmp = path.with_suffix(".tmp")
    tmp.write_text(text)
    tmp.replace(path)
    return path
