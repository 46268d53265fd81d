"""`napto faults`: build each planted fault of a block and show that its check catches it."""
from __future__ import annotations

import time

import yaml

from .conditions import parse_list
from .errors import NaptoError, SimulationError
from .files import run_folder
from .pdk import pdk_root
from .spec import judge


def _row_check(row, good, bad_res, worse_by):
    """(caught, figure) of one spec row: the fault fails it on a number, because of the fault
    (the good design passes the row, or the fault makes its margin worse by more than worse_by).
    A simulation or extraction that fails is not a catch: it says nothing about the row."""
    g, b = judge(row, good.get(row["measure"])), judge(row, bad_res.get(row["measure"]))
    if b.error:
        return False, f"{row['id']}: no number, so not a catch ({b.error})"
    if g.error:
        return False, f"{row['id']}: the good design could not be measured ({g.error})"
    caught = (not b.ok) and (g.ok or b.margin < g.margin - worse_by)
    return caught, (f"{row['id']} = {b.value:.4g} {row['unit']} (good {g.value:.4g}, "
                    f"limit {row['limit']})")


LVS_WHY = ("mismatch", "property", "pins")


def lvs_reason(res: dict) -> str | None:
    """Why LVS failed, in the faults' words (None when it is clean)."""
    if res["clean"]:
        return None
    if res["property_errors"]:
        return "property"
    if res["pin_mismatch"] and res["match"]:
        return "pins"
    return "mismatch" if not res["match"] or res["mismatch"] else "pins"


def _lvs_check(res: dict, why: str):
    """(caught, figure): LVS fails, and for the fault's stated reason."""
    if why not in LVS_WHY:
        raise NaptoError(f"lvs_why '{why}' is not one of {', '.join(LVS_WHY)}")
    got = lvs_reason(res)
    if got is None:
        return False, "LVS: clean (missed)"
    return got == why, f"LVS: {got}" + ("" if got == why else f" (the fault states {why}: not its reason)")


def _netlist_fault(f, text, conds, spec, rows, nominal):
    from .blocks import apf
    faulty = text
    for find, replace in f["edits"]:
        if faulty.count(find) != 1:
            raise NaptoError(f"fault {f['id']}: the edit '{find}' does not match apf.spice exactly once")
        faulty = faulty.replace(find, replace)
    path = run_folder(f"fault_{f['id']}") / f"apf_{f['id']}.spice"
    path.write_text(faulty)
    res = apf.characterise(conds, spec, short=True, netlist=path)["tt"]
    return [_row_check(rows[f["caught_by"]], nominal, res, f["worse_by"])]


def _layout_fault(f, conds, spec, rows, nominal_pex):
    """Draw the fault over the layout in its own folder and run each named check."""
    import re
    from . import layout
    from .blocks import apf
    work = run_folder(f"fault_{f['id']}")
    tcl = work / "fault.tcl"
    tcl.write_text(f["tcl"])
    layout.gds(work, fault_tcl=tcl)
    out, pex_res = [], None
    checks = list(f["caught_by"])
    if f.get("lvs_expected") == "pass":
        res = layout.lvs(work)
        out.append((res["clean"], "LVS clean, as stated: the substrate joins the nets, only the "
                    "extracted netlist sees the fault" if res["clean"] else "LVS failed, unexpectedly"))
    for chk in checks:
        if chk.startswith("drc:"):
            res = layout.drc(work)
            pat = re.compile(chk[4:])
            hits = {k: v for deck in ("magic", "klayout") for k, v in res[deck].items() if pat.search(k)}
            out.append((bool(hits), "DRC: " + (", ".join(f"{k} ({v})" for k, v in sorted(hits.items()))
                                               or f"no rule matching {chk[4:]}")))
        elif chk == "lvs":
            out.append(_lvs_check(layout.lvs(work), f.get("lvs_why", "mismatch")))
        else:
            if pex_res is None:
                try:   # an extraction that fails is reported, and is not a catch (_row_check)
                    layout.pex(work)
                    pex_res = apf.characterise(conds, spec, short=True, view="pex", layout_work=work)["tt"]
                except (NaptoError, SimulationError) as e:
                    pex_res = {rows[chk]["measure"]: SimulationError(f"extraction: {e}")}
            c, fig = _row_check(rows[chk], nominal_pex, pex_res, f.get("worse_by", 0.0))
            out.append((c, "extracted: " + fig))
    return out


def run_faults(block: str = "apf", report=None) -> int:
    from .blocks import apf
    from . import layout
    if block != "apf":
        raise NaptoError(f"no planted faults for block '{block}'")
    pdk_root()
    spec = apf.load_spec()
    faults = yaml.safe_load((apf.BLOCK / "faults.yaml").read_text())["faults"]
    rows = {r["id"]: r for r in spec["rows"]}
    conds = parse_list("tt", spec["conditions"]["vdd"])
    t0 = time.time()
    nominal = apf.characterise(conds, spec, short=True)["tt"]
    nominal_pex = None
    if any(f["kind"] == "layout" for f in faults):
        good = run_folder("fault_layout_good")
        layout.gds(good)
        layout.pex(good)
        nominal_pex = apf.characterise(conds, spec, short=True, view="pex", layout_work=good)["tt"]
    text = apf.NETLIST.read_text()
    lines, all_caught = [], True
    for i, f in enumerate(faults, 1):
        print(f"  [{i}/{len(faults)}] {f['id']} ...", flush=True)
        if f["kind"] == "netlist":
            results = _netlist_fault(f, text, conds, spec, rows, nominal)
        elif f["kind"] == "layout":
            results = _layout_fault(f, conds, spec, rows, nominal_pex)
        else:
            raise NaptoError(f"fault {f['id']}: unknown kind {f['kind']}")
        caught = all(c for c, _ in results)
        all_caught &= caught
        figure = "; ".join(fig for _, fig in results)
        by = ", ".join(f["caught_by"]) if isinstance(f["caught_by"], list) else f["caught_by"]
        lines.append(f"| {f['id']} | {f['kind']} | {f['what']} | {by} | {'caught' if caught else 'MISSED'} "
                     f"| {figure} |")
        print(f"  {f['id']:28s} {'caught' if caught else 'MISSED':7s} {figure}")
    md = ["# Planted faults (apf)", "",
          "Generated by `make faults` (`napto faults`): each fault is built in a run folder of its own under build/run/ "
          "(netlist faults: the schematic netlist edited; layout faults: Magic Tcl drawn over the "
          "layout, then DRC, LVS and extraction as named) and checked with `napto check` short "
          "benches at tt (layout faults: on their extracted netlist, against the good layout's). "
          "Definitions: `blocks/apf/faults.yaml`.", "",
          "| fault | kind | what | caught by | result | figure |", "|---|---|---|---|---|---|"] + lines + [
          "", f"{'All faults caught' if all_caught else 'SOME FAULTS MISSED'}.", ""]
    if report:
        from .files import write_whole
        write_whole(report, "\n".join(md))
    n = sum("| caught |" in ln for ln in lines)
    print(f"{'PASS' if all_caught else 'FAIL'}: {n}/{len(lines)} faults caught in {time.time() - t0:.1f} s")
    return 0 if all_caught else 1
