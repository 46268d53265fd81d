"""`napto check`: run a block's benches at the given conditions and judge its spec."""
from __future__ import annotations

import json
import time
from pathlib import Path

from .conditions import parse_list
from .errors import NaptoError
from .files import rel, results_folder, write_whole as _write_whole
from .pdk import REPO, pdk_root
from .keys import design_key
from .spec import PerVC, load, row_verdicts, table, vc_key

BLOCKS = ("apf", "osc")
VIEWS = {"apf": ("sch", "pex"), "osc": ("sch",)}   # the views each block is judged in
# the committed short reports of the full corner set (`make check-full`), which `napto unmet`
# reads for the conditions CI does not run
REPORTS = REPO / "docs" / "reports"


def block_module(block):
    if block not in BLOCKS:
        raise NaptoError(f"unknown block '{block}' (known: {', '.join(BLOCKS)})")
    import importlib
    return importlib.import_module(f".blocks.{block}", __package__)


def characterise_block(block: str, corners: str | None, short: bool, full: bool = False,
                       params_file=None, view: str = "sch", netlist=None):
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
    labels = [k.label for k in conds]
    print(f"napto: {block} ({view}), {len(conds)} condition(s), {'short' if short else 'full'} benches")
    if view not in VIEWS[block]:
        raise NaptoError(f"block {block} has no {view} view (it has {', '.join(VIEWS[block])})")
    kw = {"view": view} if view != "sch" else {}
    if netlist is not None:
        if block != "apf":
            raise NaptoError(f"--netlist is for apf attempts only (not {block})")
        if not Path(netlist).is_file():
            raise NaptoError(f"netlist {netlist} not found")
        kw["netlist"] = Path(netlist).resolve()
    results = mod.characterise(conds, spec, short, progress=progress, params_file=params_file, **kw)
    return mod, spec, conds, labels, results


def run_check(block: str, corners: str | None, short: bool, full: bool, params_file=None,
              view: str = "sch", netlist=None) -> int:
    t0 = time.time()
    if view not in ("sch", "pex"):
        raise NaptoError(f"unknown view '{view}' (sch or pex)")
    _, spec, _, labels, results = characterise_block(block, corners, short, full, params_file, view, netlist)
    text, ok = table(spec, results, labels)
    detail = per_vc_report(block, results, short, view)
    if detail:
        print(detail)
    print(text)
    print(f"{'PASS' if ok else 'FAIL'}: {block} ({view}) in {time.time() - t0:.1f} s")
    if params_file is not None or netlist is not None:   # an attempt: its own report, never the block's
        tag = "_".join(Path(x).stem for x in (netlist, params_file) if x is not None)
        out = write_report(block, spec, results, labels, short, view,
                           folder=results_folder() / "check" / "attempts", name=tag)
        print(f"wrote {rel(out)} (an attempt's report: not read by napto unmet)")
        return 0 if ok else 1
    write_report(block, spec, results, labels, short, view)
    if full and not corners:
        out = write_report(block, spec, results, labels, short, view, folder=REPORTS, name="full")
        print(f"wrote {rel(out)} (the full corner set's report, committed; read by napto unmet)")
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
    out = _write_whole(results_folder() / "check" / f"{stem}.txt", text + "\n")
    png = mod.per_vc_plot(per_vc, results_folder() / "check" / f"{stem}.png")
    return f"per VC (worst of these in the table below; also {rel(out)}, {png.name}):\n{text}"


def report_name(block, view="sch", short=False, name=None) -> str:
    return f"{block}{'_' + view if view != 'sch' else ''}{'_' + name if name else ''}{'_short' if short else ''}.json"


def per_vc_json(pv: PerVC) -> dict:
    """A per-VC figure as a report holds it: {VC: number, null (not judged there) or
    {"error": why that VC has no figure}}."""
    def one(v):
        if isinstance(v, Exception):
            return {"error": str(v).replace(f"{REPO}/", "")}
        return None if v is None else float(v)
    return {vc_key(vc): one(v) for vc, v in sorted(pv.items())}


def write_report(block, spec, results, labels, short, view="sch", folder=None, name=None):
    """The judged rows as JSON, written whole: each row's value (the worst over its list),
    margin, verdict and error per condition (value None where the row is not judged there),
    and for a figure measured per VC its value at every VC (`napto unmet` judges these again
    and holds them against the spec's VC grid). No run time or host: a report rewritten on
    the same design is the same file."""
    rows = []
    for row in spec["rows"]:
        per = {}
        for lab, v in row_verdicts(row, results, labels).items():
            per[lab] = ({"value": None, "margin": None, "ok": None, "error": "not judged here"} if v is None else
                        {"value": None if v.value is None else float(v.value),
                         "margin": None if v.margin is None else float(v.margin),
                         "ok": bool(v.ok), "error": v.error.replace(f"{REPO}/", "")})
            got = results.get(lab, {}).get(row["measure"])
            if v is not None and isinstance(got, PerVC):
                per[lab]["per_vc"] = per_vc_json(got)
        rows.append({"id": row["id"], "brief": row["brief"], "limit": row["limit"],
                     "unit": row["unit"], "results": per})
    out = (folder or results_folder() / "check") / report_name(block, view, short, name)
    return _write_whole(out, json.dumps({"block": block, "view": view, "short": short,
                                         "design": design_key(block), "conditions": labels,
                                         "rows": rows}, indent=1) + "\n")

