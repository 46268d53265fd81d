"""`napto faults`: build each planted fault of a block and show that its check catches it.

The catch rule of a spec row (_row_check). A fault is caught on a row only
  flip       when the row passes on the good design and fails on the faulty one, or
  margin     when the good design already fails the row and the faulty figure is worse by more
             than the fault's stated `worse_by`, which must be > 0 and above the fault's stated
             `spread` (the Monte-Carlo spread of that figure, 3 sigma, with where it comes from
             in `spread_from`): a change inside the spread is not a fault's doing, or
  no figure  when the faulty circuit no longer has the figure at all (a NoFigure: the response
             is not an all-pass at some VC), while the good design has a number.
A simulation that fails (a plain SimulationError) is never a catch: it says nothing about the row.
A fault file whose catch on a row the good design fails states no such margin is refused.
"""
from __future__ import annotations

import json
import re
import shutil
import time
from pathlib import Path

import yaml

from .conditions import parse_list
from .errors import NaptoError, NoFigure, SimulationError
from .files import results_folder, run_folder, write_whole
from .pdk import pdk_root
from .spec import judge, limit_text

HOWS = ("flip", "margin", "no figure", "lvs", "drc")
LVS_WHY = ("mismatch", "property", "pins")
KINDS = ("netlist", "layout")


class Catch(tuple):
    """One check's verdict on a fault: unpacks as (caught, figure); .how is the rule it was
    judged by (one of HOWS), .why says how in words, with its numbers."""

    def __new__(cls, caught: bool, figure: str, how: str, why: str = "", stated: bool = False):
        t = super().__new__(cls, (bool(caught), figure))
        t.how, t.why, t.stated = how, why or how, stated   # stated: a stated fact checked to hold,
        return t                                            # not a catch (lvs_expected, rows_expected)

    @property
    def caught(self) -> bool:
        return self[0]

    @property
    def figure(self) -> str:
        return self[1]


def no_figure_in(measured) -> NoFigure | None:
    """The first NoFigure anywhere inside a measured value (an exception, a number, a list, or a
    per-VC dict {vc: number | None | exception}), or None. A NoFigure is a measured failure of
    the circuit; a plain SimulationError (a run that failed) is not."""
    if isinstance(measured, NoFigure):
        return measured
    if isinstance(measured, Exception) or isinstance(measured, (str, bytes)):
        return None
    if isinstance(measured, dict):
        items = [measured[k] for k in sorted(measured, key=str)]
    elif isinstance(measured, (list, tuple)):
        items = measured
    else:
        return None
    for x in items:
        got = no_figure_in(x)
        if got is not None:
            return got
    return None


def _num(x: float) -> str:
    return f"{x:.4g}"


def _row_check(row, good, bad_res, worse_by=0.0, spread=None) -> Catch:
    """One spec row's verdict on a fault: caught by a flip, by a margin, or by a lost figure
    (module docstring). *good* and *bad_res* are the measured results ({measure: value}) of the
    good and the faulty design. A margin catch needs worse_by > 0 and, where the spread is
    given, worse_by > spread (run_faults gives it always: a fault file stating no spread for a
    margin catch is refused before any fault is built)."""
    rid, unit = row["id"], row["unit"]
    g_meas, b_meas = good.get(row["measure"]), bad_res.get(row["measure"])
    g, b = judge(row, g_meas), judge(row, b_meas)
    lim = f"limit {limit_text(row)} {unit}"
    how = "flip" if g.ok else "margin"
    if g.error:
        return Catch(False, f"{rid}: the good design has no number ({g.error}), so nothing to hold the "
                     "fault against", how)
    lost = no_figure_in(b_meas) if (b.error or not b.ok) else None
    if lost is not None:
        text = b.error if str(lost) in b.error else f"{b.error} ({lost})"
        return Catch(True, f"{rid}: no figure: {text} (good {_num(g.value)} {unit}, {lim})", "no figure",
                     f"no figure: the faulty circuit has no {rid} figure (the good design's is "
                     f"{_num(g.value)} {unit})")
    if b.error:
        return Catch(False, f"{rid}: no number, so not a catch ({b.error})", how)
    figure = f"{rid} = {_num(b.value)} {unit} (good {_num(g.value)}, {lim})"
    if g.ok:
        return Catch(not b.ok, figure, "flip",
                     f"flip: passes on the good design (margin {g.margin:+.3g} {unit}), "
                     + (f"fails on the fault (margin {b.margin:+.3g} {unit})" if not b.ok
                        else f"passes on the fault too (margin {b.margin:+.3g} {unit}): missed"))
    worse = g.margin - b.margin
    if not worse_by or worse_by <= 0:
        return Catch(False, figure, "margin",
                     f"the good design fails {rid}: a catch needs a stated worse_by > 0 above the "
                     f"Monte-Carlo spread, and none is stated (refused)")
    if spread is not None and worse_by <= spread:
        return Catch(False, figure, "margin",
                     f"worse_by {worse_by:g} {unit} is not above the spread {spread:g} {unit} (refused)")
    sp = "" if spread is None else f" > spread {spread:g}"
    caught = (not b.ok) and worse > worse_by
    return Catch(caught, figure, "margin",
                 f"margin: worse by {worse:.3g} {unit} > worse_by {worse_by:g}{sp} {unit}" if caught
                 else f"worse by {worse:.3g} {unit}, not more than worse_by {worse_by:g} {unit}: missed")


def lvs_reason(res: dict) -> str | None:
    """Why LVS failed, in the faults' words (None when it is clean)."""
    if res["clean"]:
        return None
    if res["property_errors"]:
        return "property"
    if res["pin_mismatch"] and res["match"]:
        return "pins"
    return "mismatch" if not res["match"] or res["mismatch"] else "pins"


def _rows_blind(rows: dict, good: dict, bad: dict) -> Catch:
    """The stated fact `rows_expected: blind`: no spec row sees the fault. Every row that passes
    on the good design passes on the faulty one, and every row the good design fails has a
    number on the faulty one that is no worse; a row with no number cannot show it."""
    seen = []
    for rid, row in rows.items():
        g, b = judge(row, good.get(row["measure"])), judge(row, bad.get(row["measure"]))
        if g.error:
            continue
        if b.error:
            seen.append(f"{rid}: no number ({b.error})")
        elif g.ok and not b.ok:
            seen.append(f"{rid} fails ({_num(b.value)} {row['unit']})")
        elif not g.ok and b.margin < g.margin - 1e-9 * max(1.0, abs(g.margin)):
            seen.append(f"{rid} worse ({_num(b.value)} against {_num(g.value)} {row['unit']})")
    if seen:
        return Catch(False, "spec rows see it, not as stated: " + "; ".join(seen), "rows",
                     "spec rows see it: not as stated", stated=True)
    return Catch(True, "no spec row sees it, as stated (passing rows pass, failing rows are no worse)",
                 "rows", "no spec row sees it, as stated", stated=True)


def _lvs_detail(res: dict, why: str) -> str:
    """The netgen lines that say what LVS saw for *why* (at most two)."""
    pat = {"property": r"circuit1:.*circuit2:", "pins": r"pin",
           "mismatch": r"mismatch|do not match|no matching"}[why]
    got = list(dict.fromkeys(" ".join(ln.split()) for ln in res.get("detail", []) if re.search(pat, ln, re.I)))
    return "; ".join(got[:2])


def _lvs_check(res: dict, why: str) -> Catch:
    """(caught, figure): LVS fails, and for the fault's stated reason."""
    if why not in LVS_WHY:
        raise NaptoError(f"lvs_why '{why}' is not one of {', '.join(LVS_WHY)}")
    got = lvs_reason(res)
    if got is None:
        return Catch(False, "LVS: clean (missed)", "lvs", "LVS clean: missed")
    detail = _lvs_detail(res, got)
    fig = f"LVS: {got}" + (f" ({detail})" if detail else "")
    if got != why:
        return Catch(False, fig + f" (the fault states {why}: not its reason)", "lvs",
                     f"LVS fails for {got}, not the stated {why}: missed")
    return Catch(True, fig, "lvs", f"LVS: {got}")


def _drc_check(res: dict, chk: str) -> Catch:
    pat = re.compile(chk[4:])
    hits = {k: v for deck in ("magic", "klayout") for k, v in res[deck].items() if pat.search(k) and v}
    rules = sorted({re.search(r"\(([^()]+)\)\s*$", k).group(1) if re.search(r"\(([^()]+)\)\s*$", k) else k
                    for k in hits})
    return Catch(bool(hits), "DRC: " + (", ".join(f"{k} ({v})" for k, v in sorted(hits.items()))
                                        or f"no rule matching {chk[4:]}"), "drc",
                 f"DRC rules: {', '.join(rules)}" if hits else "DRC: no rule matching: missed")


# ---------------------------------------------------------------------- the fault file

def _checks(f) -> list:
    by = f.get("caught_by")
    return [by] if isinstance(by, str) else list(by or [])


def _positive(f, key):
    v = f.get(key)
    if isinstance(v, bool) or not isinstance(v, (int, float)) or not v > 0:
        return None
    return float(v)


def check_margin(f: dict):
    """Refuse a fault whose stated margin cannot prove a catch: worse_by, where stated, must be
    > 0 with its Monte-Carlo spread (> 0, and below worse_by) and where the spread comes from."""
    fid = f.get("id", "?")
    if "worse_by" not in f:
        if "spread" in f:
            raise NaptoError(f"fault {fid}: spread is stated without worse_by")
        return
    wb, sp = _positive(f, "worse_by"), _positive(f, "spread")
    if wb is None:
        raise NaptoError(f"fault {fid}: worse_by must be a number > 0 (got {f.get('worse_by')!r}): "
                         "a change of 0 proves nothing on a row the good design already fails")
    if "spread" not in f:
        raise NaptoError(f"fault {fid}: worse_by {wb:g} states no spread (the Monte-Carlo spread of "
                         "the figure, 3 sigma) for it to exceed")
    if sp is None:
        raise NaptoError(f"fault {fid}: spread must be a number > 0 (got {f.get('spread')!r})")
    if wb <= sp:
        raise NaptoError(f"fault {fid}: worse_by {wb:g} is not above its spread {sp:g}: a change inside "
                         "the Monte-Carlo spread is not the fault's doing")
    if not str(f.get("spread_from") or "").strip():
        raise NaptoError(f"fault {fid}: spread {sp:g} does not say where it comes from (spread_from)")


def check_faults(faults, rows: dict) -> list:
    """The fault file's faults, each refused with a one-line error when it is malformed."""
    if not isinstance(faults, list) or not faults:
        raise NaptoError("faults.yaml: no faults listed")
    seen = set()
    for f in faults:
        if not isinstance(f, dict) or not f.get("id"):
            raise NaptoError(f"faults.yaml: a fault without an id ({f!r:.60})")
        fid = f["id"]
        if fid in seen:
            raise NaptoError(f"fault {fid}: listed twice")
        seen.add(fid)
        if f.get("kind") not in KINDS:
            raise NaptoError(f"fault {fid}: unknown kind {f.get('kind')!r} (one of {', '.join(KINDS)})")
        for key in ("what", "caught_by"):
            if not f.get(key):
                raise NaptoError(f"fault {fid}: no '{key}'")
        if f["kind"] == "netlist" and not f.get("edits"):
            raise NaptoError(f"fault {fid}: a netlist fault needs edits")
        if f["kind"] == "layout" and not isinstance(f.get("tcl"), str):
            raise NaptoError(f"fault {fid}: a layout fault needs tcl")
        for chk in _checks(f):
            if not isinstance(chk, str):
                raise NaptoError(f"fault {fid}: check {chk!r} is not a name")
            if chk.startswith("drc:"):
                if f["kind"] != "layout":
                    raise NaptoError(f"fault {fid}: a DRC check needs a layout fault")
                try:
                    re.compile(chk[4:])
                except re.error as e:
                    raise NaptoError(f"fault {fid}: bad DRC rule pattern {chk[4:]!r}: {e}")
            elif chk == "lvs":
                if f.get("lvs_why", "mismatch") not in LVS_WHY:
                    raise NaptoError(f"fault {fid}: lvs_why {f.get('lvs_why')!r} is not one of {', '.join(LVS_WHY)}")
            elif chk not in rows:
                raise NaptoError(f"fault {fid}: caught_by '{chk}' is not a spec row, lvs or drc:<rule>")
        if f.get("lvs_expected") not in (None, "pass"):
            raise NaptoError(f"fault {fid}: lvs_expected may only be 'pass'")
        if f.get("rows_expected") not in (None, "blind"):
            raise NaptoError(f"fault {fid}: rows_expected may only be 'blind'")
        if f.get("rows_expected") == "blind" and (f["kind"] != "netlist" or any(c in rows for c in _checks(f))):
            raise NaptoError(f"fault {fid}: rows_expected: blind is for a netlist fault no spec row names")
        check_margin(f)
    return faults


def load_faults(path=None, rows: dict | None = None) -> list:
    from .blocks import apf
    path = path or apf.BLOCK / "faults.yaml"
    try:
        data = yaml.safe_load(path.read_text())
    except (OSError, yaml.YAMLError) as e:
        raise NaptoError(f"{path}: {str(e).splitlines()[0] if str(e) else type(e).__name__}")
    if rows is None:
        rows = {r["id"]: r for r in apf.load_spec()["rows"]}
    return check_faults((data or {}).get("faults"), rows)


def refuse_unstated_margins(faults, rows: dict, good: dict | None, good_pex: dict | None):
    """A fault whose catch on a row rests on a margin (the good design already fails the row on
    a number) must state worse_by and spread (check_margin holds them against each other)."""
    for f in faults:
        ref = good if f["kind"] == "netlist" else good_pex
        if ref is None:
            continue
        for chk in _checks(f):
            if chk not in rows:
                continue
            g = judge(rows[chk], ref.get(rows[chk]["measure"]))
            if not g.error and not g.ok and "worse_by" not in f:
                view = "schematic" if f["kind"] == "netlist" else "extracted layout"
                raise NaptoError(f"fault {f['id']}: the good design ({view}) fails {chk} "
                                 f"({_num(g.value)} {rows[chk]['unit']}, limit {limit_text(rows[chk])}), "
                                 "so its catch rests on a margin: state worse_by > 0 above the "
                                 "Monte-Carlo spread (spread, spread_from)")


# ---------------------------------------------------------------------- building the faults

def _row_catch(f, rows, chk, good, bad, prefix="") -> Catch:
    sp = f.get("spread")
    c = _row_check(rows[chk], good, bad, f.get("worse_by", 0.0), None if sp is None else float(sp))
    return Catch(c.caught, prefix + c.figure, c.how, c.why)


def _layout_copy(good, work):
    """The good layout's drawn products in a new folder (LVS extracts there, not in *good*)."""
    for p in list(good.glob("*.mag")) + [good / "apf.gds", good / "layout.json"]:
        if p.is_file():
            shutil.copy2(p, work / p.name)


def _netlist_fault(f, text, conds, spec, rows, nominal, good_layout=None) -> list:
    from . import layout
    from .blocks import apf
    faulty = text
    for find, replace in f["edits"]:
        if faulty.count(find) != 1:
            raise NaptoError(f"fault {f['id']}: the edit '{find}' does not match apf.spice exactly once")
        faulty = faulty.replace(find, replace)
    work = run_folder(f"fault_{f['id']}")
    path = work / f"apf_{f['id']}.spice"
    path.write_text(faulty)
    out, res = [], None
    if f.get("rows_expected") == "blind":
        res = apf.characterise(conds, spec, short=True, netlist=path)["tt"]
        out.append(_rows_blind(rows, nominal, res))
    for chk in _checks(f):
        if chk == "lvs":
            if good_layout is None:
                raise NaptoError(f"fault {f['id']}: LVS needs the good layout")
            lw = work / "layout"
            lw.mkdir()
            _layout_copy(good_layout, lw)
            out.append(_lvs_check(layout.lvs(lw, netlist=path), f.get("lvs_why", "mismatch")))
        else:
            if res is None:
                res = apf.characterise(conds, spec, short=True, netlist=path)["tt"]
            out.append(_row_catch(f, rows, chk, nominal, res))
    return out


def _layout_fault(f, conds, spec, rows, nominal_pex) -> list:
    """Draw the fault over the layout in its own folder and run each named check."""
    from . import layout
    from .blocks import apf
    work = run_folder(f"fault_{f['id']}")
    tcl = work / "fault.tcl"
    tcl.write_text(f["tcl"])
    layout.gds(work, fault_tcl=tcl)
    out, pex_res = [], None
    if f.get("lvs_expected") == "pass":
        res = layout.lvs(work)
        out.append(Catch(res["clean"], "LVS clean, as stated: the substrate joins the nets, only the "
                         "extracted netlist sees the fault" if res["clean"] else "LVS failed, unexpectedly",
                         "lvs", "LVS clean, as stated" if res["clean"] else "LVS not clean: not as stated",
                         stated=True))
    for chk in _checks(f):
        if chk.startswith("drc:"):
            out.append(_drc_check(layout.drc(work), chk))
        elif chk == "lvs":
            out.append(_lvs_check(layout.lvs(work), f.get("lvs_why", "mismatch")))
        else:
            if pex_res is None:
                try:   # an extraction that fails is reported, and is not a catch (_row_check)
                    layout.pex(work)
                    pex_res = apf.characterise(conds, spec, short=True, view="pex", layout_work=work)["tt"]
                except (NaptoError, SimulationError) as e:
                    pex_res = {rows[c]["measure"]: SimulationError(f"extraction: {e}")
                               for c in _checks(f) if c in rows}
            out.append(_row_catch(f, rows, chk, nominal_pex, pex_res, "extracted: "))
    return out


def _cell(s: str) -> str:
    return str(s).replace("|", "\\|").replace("\n", " ")


def run_faults(block: str = "apf", report=None, results=None) -> int:
    """Build every planted fault and judge it; *report*: the Markdown page, *results*: the JSON
    (both written whole). Exit 0 when every fault is caught, 1 when one is missed."""
    from . import layout
    from .blocks import apf
    from .keys import design_key
    if block != "apf":
        raise NaptoError(f"no planted faults for block '{block}'")
    if results:     # a run that stops (a check whose tool did not run) leaves no old verdict behind
        Path(results).unlink(missing_ok=True)
    pdk_root()
    spec = apf.load_spec()
    rows = {r["id"]: r for r in spec["rows"]}
    faults = load_faults(apf.BLOCK / "faults.yaml", rows)
    key = design_key("faults")
    conds = parse_list("tt", spec["conditions"]["vdd"])
    t0 = time.time()
    nominal = apf.characterise(conds, spec, short=True)["tt"]
    nominal_pex, good = None, None
    if any(f["kind"] == "layout" or "lvs" in _checks(f) for f in faults):
        good = run_folder("fault_layout_good")
        layout.gds(good)
    if any(f["kind"] == "layout" for f in faults):
        layout.pex(good)
        nominal_pex = apf.characterise(conds, spec, short=True, view="pex", layout_work=good)["tt"]
    refuse_unstated_margins(faults, rows, nominal, nominal_pex)
    text = apf.NETLIST.read_text()
    lines, entries, all_caught = [], [], True
    for i, f in enumerate(faults, 1):
        print(f"  [{i}/{len(faults)}] {f['id']} ...", flush=True)
        if f["kind"] == "netlist":
            got = _netlist_fault(f, text, conds, spec, rows, nominal, good)
        else:
            got = _layout_fault(f, conds, spec, rows, nominal_pex)
        caught = all(c.caught for c in got)
        all_caught &= caught
        figure = "; ".join(c.figure for c in got)
        hows = [c.how for c in got if not c.stated]
        how = ", ".join(dict.fromkeys(hows))
        why = "; ".join(c.why for c in got)
        by = ", ".join(_checks(f))
        entries.append({"id": f["id"], "kind": f["kind"], "caught_by": _checks(f), "caught": caught,
                        "how": how, "figure": figure,
                        "checks": [{"caught": c.caught, "how": c.how, "why": c.why, "figure": c.figure,
                                    "stated": c.stated} for c in got]})
        lines.append(f"| {f['id']} | {f['kind']} | {_cell(f['what'])} | {_cell(by)} | "
                     f"{'caught' if caught else 'MISSED'} | {_cell(why)} | {_cell(figure)} |")
        print(f"  {f['id']:28s} {'caught' if caught else 'MISSED':7s} {figure}")
    spreads = sorted({(f["spread"], f["spread_from"].strip()) for f in faults if "spread" in f})
    md = ["# Planted faults (apf)", "",
          "Generated by `make faults` (`napto faults`): each fault is built in a run folder of its own under "
          "build/run/ (netlist faults: the schematic netlist edited, judged by `napto check` short benches at tt, "
          "or by LVS of the good layout, drawn from the committed sizes, against the edited netlist; layout "
          "faults: Magic Tcl drawn over the layout, then DRC, LVS and extraction as named, the rows judged on "
          "the extracted netlist against the good layout's). Definitions: `blocks/apf/faults.yaml`; results as "
          "JSON: `build/faults/apf.json`.", "",
          "A fault is caught on a spec row only by a **flip** (the row passes on the good design and fails on "
          "the faulty one), by a **margin** (the good design already fails the row, and the faulty figure is "
          "worse by more than the fault's stated `worse_by`, which lies above the stated spread of that figure, "
          "3 sigma of the Monte Carlo), or by **no figure** (the faulty circuit no longer has the figure: its "
          "response is not an all-pass at some VC, while the good design has a number). A simulation that "
          "fails is never a catch. LVS catches a fault only for the reason it states, DRC only by the rules "
          "it names.", "",
          "| fault | kind | what | caught by | result | how caught | figure |",
          "|---|---|---|---|---|---|---|"] + lines + [
          "", f"{'All faults caught' if all_caught else 'SOME FAULTS MISSED'}.", ""]
    if spreads:
        md += ["Spreads the margins are held above (from `faults.yaml`):", ""]
        md += [f"- {sp:g}: {_cell(src)}" for sp, src in spreads] + [""]
    if report:
        write_whole(report, "\n".join(md))
    if results:
        write_whole(results, json.dumps({"block": block, "design": key, "faults": entries,
                                         "all_caught": all_caught}, indent=1) + "\n")
    n = sum(e["caught"] for e in entries)
    print(f"{'PASS' if all_caught else 'FAIL'}: {n}/{len(entries)} faults caught in {time.time() - t0:.1f} s")
    return 0 if all_caught else 1


def results_path(block: str = "apf"):
    """Where `napto faults` writes its JSON: the results folder's faults/."""
    return results_folder() / "faults" / f"{block}.json"

