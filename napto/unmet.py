"""`napto unmet`: the one list of what is not met yet.

Judged against the specification, never against what a results file says of itself. Every spec
row at every condition the spec names (`corners_ci` from this run's check in the results folder,
build/ unless NAPTO_RESULTS names another (napto/files.py), and
`corners_full` from the full corner set's committed reports in docs/reports/), at every VC of the
spec's grid, in every view; every agreement quantity at every corner its limit names (this run's
and the committed full agreement); every Monte-Carlo row with the spec's runs, seed and corner;
DRC, LVS, the LEF view's check against the GDS and the planted faults from their JSON results. Values are judged again here against
the spec's limits, so a report cannot carry an eased verdict, and whether a row is judged at a
condition (or a VC) is the spec's to say, not the file's.

What is absent, made for another design (its design key differs: napto/keys.py), dropped or not
judged is an entry of the list ("not run", "stale", "VC 0.85: not an all-pass"), never a pass
and never a note. A results file that exists but is not whole is an error (exit 2).

Besides, every item of the manifest of deliverables (MANIFEST: blocks, cells, views, benches,
faults, commands) that is not built, and the design attempts recorded for each failing row
(blocks/<block>/attempts.yaml).

Every figure judged on the way (a row, an agreement quantity or a Monte-Carlo row of a block's
view at one condition, from this run or from the committed full reports) is also kept as a Cell,
which the ledger of what is met (napto/met.py) holds against: a cell met at the last landing and
missed now, or not run now, is the list's section "met at the last landing, missed now", and
`napto unmet --gate` fails on it.
"""
from __future__ import annotations

import json
import math
import os
import re
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .conditions import parse
from .errors import NaptoError, NoFigure
from .files import RESULTS_VARIABLE, rel, results_folder
from .keys import design_key
from .pdk import REPO
from .spec import PerVC, applies, judge, limit_text, vc_key

MANIFEST = REPO / "brief.yaml"


@dataclass
class Entry:
    """One line of the list: a failing row (fails non-empty) or an item not built, not run or
    stale (missing)."""
    block: str
    view: str
    row: str
    limit: str = ""
    what: str = ""        # the specification's figure of the row, or what the item is
    unit: str = ""
    fails: list = field(default_factory=list)      # [(condition, figure text)]
    worst: str = ""
    attempts: str = ""
    missing: str = ""

    def as_dict(self) -> dict:
        return dict(self.__dict__)


# where a judged figure comes from: this run's results (build/, what CI runs) or the committed
# full corner set's reports (docs/reports/); the ledger of what is met keeps the two apart, as
# their benches differ (CI's short VC grid and cycles, the full set's full ones)
CI, FULL = "ci", "full"


@dataclass(frozen=True)
class Cell:
    """One judged figure: *row* (a spec row, an agreement quantity, a Monte-Carlo row) of
    *block*'s *view* at the condition *cond* from *source* (CI or FULL); *label* is the condition
    as the list prints it, *fig* the figure, *ok* whether it is met, *stale* the results file
    when it was made on another design ("" when on today's): such a cell judges nothing (the
    gate counts it as not judged)."""
    block: str
    view: str
    row: str
    source: str
    cond: str
    label: str
    fig: str
    ok: bool
    limit: str = ""
    stale: str = ""

    @property
    def key(self) -> tuple:
        return (self.block, self.view, self.row, self.source, self.cond)


def keep(cells, *args, **kw) -> None:
    """Add a Cell to *cells* (None: the caller keeps none)."""
    if cells is not None:
        cells.append(Cell(*args, **kw))


# ---------------------------------------------------------------------- reading results

def read_json(path: Path) -> dict | None:
    """A results file, whole; None when it is absent (the list says "not run"). A file that is
    not complete JSON is an error."""
    if not path.is_file():
        return None
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise NaptoError(f"results file {rel(path)} is not whole JSON ({e.msg if hasattr(e, 'msg') else e})")
    if not isinstance(data, dict):
        raise NaptoError(f"results file {rel(path)} is not a results object")
    return data


_KEYS: dict = {}   # today's design keys, computed once per list


def stale(block, view, what, path, data, kind) -> list:
    """A "stale" entry when *data* was made on another design than today's (key of *kind*)."""
    if kind not in _KEYS:
        _KEYS[kind] = design_key(kind)
    key = _KEYS[kind]
    if data.get("design") == key:
        return []
    return [Entry(block, view, what, missing=f"stale: {rel(path)} was made for another design "
                                             f"(key {data.get('design')}, now {key}): rerun it")]


def _cut(why: str) -> str:
    """A reason, without the run's name before it (apf_ac_tt: ...), cut at 90 characters (marked)."""
    why = re.sub(r"^\w+_\w+: ", "", str(why))
    return why if len(why) <= 90 else why[:87] + "..."


def labels_of(names, vdd: float) -> list:
    """Condition labels as napto writes them (ss@-40C, tt@0.855V) from a spec's list."""
    return [parse(str(n), vdd).label for n in names]


def pervc_from(cell: dict):
    """The PerVC a report cell holds, or None when it holds no per-VC figures."""
    pv = cell.get("per_vc")
    if not isinstance(pv, dict):
        return None
    out = PerVC()
    for k, v in pv.items():
        if isinstance(v, dict):
            out[float(k)] = NoFigure(v.get("error", "no figure"))
        elif v is None:
            out[float(k)] = None
        else:
            out[float(k)] = float(v)
    return out


def judge_cell(srow: dict, cell, grid: list, fp_at: dict | None, band) -> tuple[str, bool]:
    """(figure text, ok) of one row at one condition from its report cell, judged here."""
    if cell is None:
        return "no result", False
    if cell.get("ok") is None and cell.get("error") == "not judged here":
        return "not judged, though the spec judges the row here", False
    if "over_vc" in srow:
        pv = pervc_from(cell)
        if pv is None:
            return ("failed (" + _cut(cell["error"]) + ")" if cell.get("error")
                    else "no per-VC figures in the report"), False
        want = {vc_key(v) for v in grid}
        have = {vc_key(v) for v in pv}
        if want - have:
            return f"VC {', '.join(sorted(want - have, key=float))}: not run", False
        if have - want:
            return f"VC {', '.join(sorted(have - want, key=float))}: not on the spec's grid", False
        if srow["over_vc"] == "band":
            for vc, v in sorted(pv.items()):
                if v is None and not _outside_band((fp_at or {}).get(vc_key(vc)), band):
                    return f"VC {vc_key(vc)}: not judged, though its fp is not outside the band", False
        v = judge(srow, pv)
    elif cell.get("error"):
        return f"failed ({_cut(cell['error'])})", False
    else:
        v = judge(srow, cell.get("value"))
    if v.error:
        return f"no number ({_cut(v.error)})", False
    return f"{v.value:.4g}", v.ok


def _outside_band(fp, band) -> bool:
    return isinstance(fp, (int, float)) and band is not None and not band[0] <= fp * 1e6 <= band[1]


# ---------------------------------------------------------------------- attempts

def attempts(block: str) -> dict:
    """{row id: (count, link, out_of_reach)} from blocks/<block>/attempts.yaml (absent: none)."""
    path = REPO / "blocks" / block / "attempts.yaml"
    if not path.is_file():
        return {}
    try:
        rows = (yaml.safe_load(path.read_text()) or {}).get("rows") or {}
    except yaml.YAMLError as e:
        raise NaptoError(f"{rel(path)}: not valid YAML ({str(e).splitlines()[0]})")
    out = {}
    for rid, r in rows.items():
        tries = r.get("attempts") or []
        if r.get("out_of_reach") and (len(tries) < 3 or not r.get("analysis")):
            raise NaptoError(f"{rel(path)}: row {rid} is marked out of reach without an analysis "
                             f"and three recorded attempts ({len(tries)})")
        link = tries[-1]["doc"] if tries else r.get("analysis", "")
        out[rid] = (len(tries), link, bool(r.get("out_of_reach")))
    return out


def attempts_text(att: dict, rid: str) -> str:
    n, link, oor = att.get(rid, (0, "", False))
    return f"{n}" + (f" ({link})" if link else "") + (" OUT OF REACH" if oor else "")


# ---------------------------------------------------------------------- items of the manifest

def _napto_resolves(args: str) -> str | None:
    """None when `napto ARGS` parses and names things napto has; else why not."""
    import shlex
    from .check import BLOCKS, VIEWS
    from .cli import build_parser
    try:
        a = build_parser().parse_args(shlex.split(args))
    except NaptoError as e:
        return f"`napto {args}`: {e}"
    block = getattr(a, "block", None)
    if block is not None:
        if block not in BLOCKS:
            return f"`napto {args}`: no block {block}"
        view = getattr(a, "view", "sch")
        if view not in VIEWS[block]:
            return f"`napto {args}`: {block} has no {view} view"
        if a.cmd == "faults" and not (REPO / "blocks" / block / "faults.yaml").is_file():
            return f"`napto {args}`: no planted faults for {block}"
        if a.cmd == "datasheet" and block != "apf":
            return f"`napto {args}`: no datasheet for {block}"
    return None


def _make_resolves(target: str) -> str | None:
    p = subprocess.run(["make", "-n", "-s", "-C", str(REPO), target], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    return None if p.returncode == 0 else f"no make target `{target}`"


def resolve(need: dict) -> str | None:
    """None when the need is met; else a short reason."""
    if "file" in need:
        return None if (REPO / need["file"]).exists() else f"{need['file']} does not exist"
    if "napto" in need:
        return _napto_resolves(need["napto"])
    if "make" in need:
        return _make_resolves(need["make"])
    raise NaptoError(f"{rel(MANIFEST)}: a need must be file, napto or make ({need})")


def unbuilt(manifest: Path = MANIFEST) -> list:
    try:
        items = yaml.safe_load(manifest.read_text())["items"]
    except (OSError, yaml.YAMLError, KeyError, TypeError) as e:
        raise NaptoError(f"{rel(manifest)}: not a valid manifest of deliverables ({e})")
    out = []
    for it in items:
        why = [w for w in (resolve(n) for n in it["needs"]) if w]
        if why:
            out.append(Entry(it["block"], it["view"], it["id"], what=it["what"],
                             missing="not built: " + "; ".join(why)))
    return out


# ---------------------------------------------------------------------- the list

def spec_entries(block: str, build: Path, reports: Path, cells: list | None = None) -> list:
    """Failing rows and missing, stale or incomplete reports of one block over its views: this
    run's check at the spec's CI conditions, the committed full corner set's at its full ones.
    Every judged cell is added to *cells*."""
    from .check import VIEWS, block_module, report_name
    from .spec import load
    mod = block_module(block)
    spec = load(mod.SPEC)
    c = spec["conditions"]
    att = attempts(block)
    entries = []
    for view in VIEWS[block]:
        per = {r["id"]: [] for r in spec["rows"]}
        sources = [("this run", labels_of(c["corners_ci"], c["vdd"]),
                    [build / "check" / report_name(block, view, short) for short in (False, True)],
                    f"napto check --block {block} --short{' --view ' + view if view != 'sch' else ''}"),
                   ("full corner set", labels_of(c["corners_full"], c["vdd"]), [reports / report_name(block, view, name="full")],
                    "make check-full")]
        for what, want, paths, cmd in sources:
            found = [(p, read_json(p)) for p in paths]
            found = [(p, d) for p, d in found if d is not None]
            if not found:
                entries.append(Entry(block, view, what, what=f"spec rows at {', '.join(want)}",
                                     missing=f"not run: {' or '.join(rel(p) for p in paths)} does not exist (`{cmd}`)"))
                continue
            for path, data in found:
                old = stale(block, view, what, path, data, block)
                entries += old
                entries += judge_report(block, view, what, spec, mod, path, data, want, per, cells,
                                        rel(path) if old else "")
        for srow in spec["rows"]:
            bad = per[srow["id"]]
            if bad:
                entries.append(row_entry(block, view, srow, bad, _worst(srow, bad), att))
    return entries


def row_entry(block, view, srow, fails, worst, att, limit_note="") -> Entry:
    """The list's line for a spec row that fails: its limit, the specification's figure as the
    spec row states it, its unit, where it fails, its worst figure and its recorded attempts."""
    return Entry(block, view, srow["id"], limit_text(srow) + limit_note, srow["brief"], srow["unit"],
                 fails, worst, attempts_text(att, srow["id"]))


def judge_report(block, view, what, spec, mod, path, data, want, per, cells=None, is_stale="") -> list:
    """Judge one check report against the spec: its conditions, rows and VCs. Adds failures to
    *per* ({row id: [(condition, figure)]}) and every judged cell to *cells*; returns entries for
    what the report lacks."""
    # where a failing condition comes from: this run's short benches (no tag), this run's full
    # benches, or the committed full corner set
    tag = " [full]" if what != "this run" else ("" if data.get("short") else " [full benches]")
    conds = data.get("conditions") if isinstance(data.get("conditions"), list) else []
    rows = {r["id"]: r for r in data.get("rows", []) if isinstance(r, dict) and "id" in r}
    out = []
    missing = [lab for lab in want if lab not in conds]
    if missing:
        out.append(Entry(block, view, what, what=f"spec rows at {', '.join(want)}",
                         missing=f"not run at {', '.join(missing)} ({rel(path)})"))
    grid = mod.vc_grid(spec, bool(data.get("short")))
    band = spec["conditions"].get("fp_band")
    fp_rows = [r["id"] for r in spec["rows"] if r.get("over_vc") in ("min", "max") and r["measure"].startswith("fp")]
    for lab in want:
        if lab not in conds:
            continue
        fp_at = None
        if fp_rows:
            fp_at = (rows.get(fp_rows[0], {}).get("results", {}).get(lab) or {}).get("per_vc") or {}
        for srow in spec["rows"]:
            if not applies(srow, lab):
                continue
            cell = rows.get(srow["id"], {}).get("results", {}).get(lab)
            fig, ok = judge_cell(srow, cell, grid, fp_at, band)
            keep(cells, block, view, srow["id"], CI if what == "this run" else FULL, lab, lab + tag, fig, ok,
                 f"{limit_text(srow)} {srow['unit']}", is_stale)
            if not ok:
                per[srow["id"]].append((lab + tag, fig))
    return out


def _worst(srow, bad) -> str:
    """The worst of a row's failing figures *bad* [(condition, figure text)]: the number
    furthest past the row's limit (least margin, as the spec's judge reckons it: below a min,
    above a max, past either side of a two-sided limit), with its condition; then the
    conditions that have no number."""
    nums = []
    for lab, fig in bad:
        try:
            x = float(fig)
        except ValueError:
            continue
        if math.isfinite(x):
            nums.append((lab, x))
    text = ""
    if nums:
        lab, v = min(nums, key=lambda lv: judge(srow, lv[1]).margin)
        text = f"{v:.4g} ({lab})"
    if len(nums) < len(bad):
        labs = dict.fromkeys(lab for lab, fig in bad if (lab, _num(fig)) not in nums)
        text += ("; " if text else "") + "no number at " + ", ".join(labs)
    return text


def _num(fig):
    try:
        return float(fig)
    except ValueError:
        return None


def mc_entries(build: Path, cells: list | None = None) -> list:
    """Monte-Carlo rows of the apf: run with the spec's runs, seed and corner on today's design,
    every row the spec names present, and every run inside the row's limit. Each row judged is a
    cell at the spec's Monte-Carlo corner (missed when the run is not the spec's)."""
    from .blocks import apf
    from .montecarlo import ACROSS, judge_across, row_stats
    spec = apf.load_spec()
    want = spec["conditions"]["mc"]
    rows = {r["id"]: r for r in spec["rows"]}
    path = build / "mc" / "apf_mc.json"
    data = read_json(path)
    if data is None:
        return [Entry("apf", "sch mc", "Monte Carlo", what=f"{', '.join(want['rows'])} over {want['runs']} runs",
                      missing=f"not run: {rel(path)} does not exist (`napto mc`)")]
    out = stale("apf", "sch mc", "Monte Carlo", path, data, "mc")
    got = {k: data.get(k) for k in ("runs", "seed", "corner")}
    spec_run = got == {k: want[k] for k in ("runs", "seed", "corner")}
    is_stale = rel(path) if out else ""
    label = lambda n: f"{data.get('corner')} x{n} (seed {data.get('seed')})"  # noqa: E731

    def cell(srow, fig, ok, n):
        keep(cells, "apf", "sch mc", srow["id"], CI, want["corner"], label(n),
             fig if spec_run else f"{fig}; not the spec's run", ok and spec_run,
             f"{limit_text(srow)} {srow['unit']}", is_stale)
    if not spec_run:
        out.append(Entry("apf", "sch mc", "Monte Carlo", what="the spec's runs, seed and corner",
                         missing=f"run with {got['runs']} runs, seed {got['seed']} at {got['corner']}; the spec "
                                 f"states {want['runs']} runs, seed {want['seed']} at {want['corner']}"))
    att = attempts("apf")
    have = data.get("rows") or {}
    for rid in want["rows"]:
        srow = rows[rid]
        s = have.get(rid)
        if srow["measure"] in ACROSS:   # judged across the runs (fp_match): again from the runs' fp
            if not isinstance(s, dict) or not isinstance(s.get("fp_runs"), dict):
                out.append(Entry("apf", "sch mc", rid, what=f"{rid} over {want['runs']} runs",
                                 missing=f"not run: {rel(path)} has no {rid} row"))
                continue
            short = [k for k, v in s["fp_runs"].items() if not isinstance(v, list) or len(v) != want["runs"]]
            if short:
                out.append(Entry("apf", "sch mc", rid, what=f"{rid} over {want['runs']} runs",
                                 missing=f"{rid} holds another number of runs than {want['runs']} at VC {short[0]}"))
            v = judge_across(srow, s, spec["conditions"]["fp_band"])
            fig = f"{v.value:.4g}" if v.error == "" else f"no number ({_cut(v.error)})"
            held = max((len(v) for v in s["fp_runs"].values() if isinstance(v, list)), default=0)
            cell(srow, fig + (f"; runs other than {want['runs']} at VC {short[0]}" if short else ""),
                 v.ok and not short, held)
            if not v.ok:
                out.append(row_entry("apf", "sch mc", srow, [(label(held), fig)], fig, att, " (worst VC in band)"))
            continue
        if not isinstance(s, dict) or not isinstance(s.get("values"), list):
            out.append(Entry("apf", "sch mc", rid, what=f"{rid} over {want['runs']} runs",
                             missing=f"not run: {rel(path)} has no {rid} row"))
            continue
        n = int(s.get("n", 0))
        vals = s["values"]
        if n != want["runs"] or len(vals) > n:
            out.append(Entry("apf", "sch mc", rid, what=f"{rid} over {want['runs']} runs",
                             missing=f"{rid} holds {n} runs ({len(vals)} values); the spec states {want['runs']}"))
        runs = [{srow["measure"]: v} for v in vals] + [NaptoError("run failed")] * max(0, n - len(vals))
        st = row_stats(srow, runs)
        fig = f"yield {st['yield'] * 100:.0f} %, worst {st['worst']:.4g}" if vals else "every run failed"
        cell(srow, fig + (f"; {n} runs, not {want['runs']}" if n != want["runs"] or len(vals) > n else ""),
             st["yield"] == 1.0 and n == want["runs"] and len(vals) <= n, n)
        if st["yield"] == 1.0:
            continue
        out.append(row_entry("apf", "sch mc", srow, [(label(n), fig)], fig, att, " in 100 % of runs"))
    return out


def agreement_name(name: str, view: str) -> str:
    """The committed full agreement report's file name (docs/reports/)."""
    return f"agree_{name}_{view}_full.json"


def agree_entries(build: Path, reports: Path, names=("apf", "osc"), cells: list | None = None) -> list:
    """Agreement quantities at every corner their limit names (a list of corners, or all: the
    apf spec's CI corners), from this run's agreement and the committed full one; and the
    oscillator's frequency rows judged on the oscillator with extracted sections. Every quantity
    judged at a corner is added to *cells*."""
    from .agree import load_limits
    from .blocks import apf
    from .check import VIEWS
    lim = load_limits(apf.BLOCK)
    c = apf.load_spec()["conditions"]
    ci = labels_of(c["corners_ci"], c["vdd"])
    out = []
    for view in VIEWS["apf"]:
        for name in names:
            block = "apf" if name == "apf" else "osc"
            where = f"{view} agree"
            files = [(build / "agree" / f"{name}_{view}.json", "this run"),
                     (reports / agreement_name(name, view), "full")]
            found = []
            for path, what in files:
                data = read_json(path)
                if data is None:
                    continue
                old = stale(block, where, f"agreement ({what})", path, data, "agree")
                out += old
                found.append((path, what, data, rel(path) if old else ""))
            quantities = ["osc_freq_error"] if name == "osc" else \
                [q for q in lim["limits"] if q != "osc_freq_error"]
            for q in quantities:
                L = lim["limits"][q]
                want = ci if L["corners"] == "all" else labels_of(L["corners"], c["vdd"])
                bad, seen = [], set()
                for path, what, data, is_stale in found:
                    verdict = data.get("verdict") or {}
                    per_c = verdict if name == "osc" else verdict.get(q) or {}
                    for lab in want:
                        r = per_c.get(lab)
                        if not isinstance(r, dict):
                            continue
                        seen.add(lab)
                        w = r.get("worst")
                        ok = isinstance(w, (int, float)) and math.isfinite(w) and w <= L["max"]
                        fig = f"{w:.3g}" if isinstance(w, (int, float)) else "no number"
                        src = CI if what == "this run" else FULL
                        keep(cells, block, where, q, src, lab, lab + ("" if src == CI else " [full]"), fig, ok,
                             f"<= {L['max']:g} {L['unit']}", is_stale)
                        if not ok:
                            bad.append((lab + ("" if src == CI else " [full]"), fig))
                unseen = [lab for lab in want if lab not in seen]
                if unseen:
                    out.append(Entry(block, where, q, what=f"{q} at {', '.join(want)}",
                                     missing=f"not run at {', '.join(unseen)} (`napto agree --view {view}`; "
                                             f"committed: {rel(files[1][0])})"))
                if bad:
                    out.append(Entry(block, where, q, f"<= {L['max']:g}",
                                     "model and Verilog-A within the limit of the transistor view",
                                     L["unit"], bad, _worst({"limit": {"max": L["max"]}}, bad)))
            if name == "osc" and view != "sch":
                out += osc_sections_entries(found, view, cells)
    return out


def osc_sections_entries(found: list, view: str, cells: list | None = None) -> list:
    """The oscillator's frequency rows (f_low, f_high) judged on the transistor oscillator with
    the extracted sections, which the agreement runs (its f_tr per VC and corner)."""
    from .blocks import osc
    spec = osc.load_spec()
    rows = [r for r in spec["rows"] if r["measure"] in ("f_min", "f_max")]
    per = {r["id"]: [] for r in rows}
    for path, what, data, is_stale in found:
        grid = osc.vc_grid(spec, bool(data.get("short", True)))
        for lab, rs in (data.get("rows") or {}).items():
            # each VC's frequency in MHz, or why the oscillator has none there (a report cell's form)
            cell = {"per_vc": {vc_key(r["vc"]): r["f_tr"] / 1e6 if isinstance(r.get("f_tr"), (int, float))
                               and r["f_tr"] > 0 else {"error": "; ".join(r.get("errors") or ["no oscillation"])}
                               for r in rs}}
            for srow in rows:
                fig, ok = judge_cell(srow, cell, grid, None, None)
                src = CI if what == "this run" else FULL
                keep(cells, "osc", f"{view} sections", srow["id"], src, lab,
                     lab + ("" if src == CI else " [full]"), fig, ok, f"{limit_text(srow)} {srow['unit']}", is_stale)
                if not ok:
                    per[srow["id"]].append((lab + ("" if what == "this run" else " [full]"), fig))
    att = attempts("osc")
    return [row_entry("osc", f"{view} sections", srow, per[srow["id"]], _worst(srow, per[srow["id"]]), att)
            for srow in rows if per[srow["id"]]]


LAYOUT_CHECKS = (("drc", "napto layout drc", "apf DRC clean"), ("lvs", "napto layout lvs", "apf LVS clean"),
                 ("lef", "napto layout lef", "apf LEF written from the layout and matching its GDS"))


def layout_entries(build: Path) -> list:
    """DRC, LVS, the LEF view and the planted faults of the apf, from their JSON results."""
    from .blocks import apf
    out = []
    lay = build / "layout" / "apf"
    for name, cmd, title in LAYOUT_CHECKS:
        path = lay / f"{name}.json"
        data = read_json(path)
        what = name.upper()
        if data is None:
            out.append(Entry("apf", "layout", what, what=title,
                             missing=f"not run: {rel(path)} does not exist (`{cmd}`)"))
            continue
        out += stale("apf", "layout", what, path, data, "layout")
        if data.get("clean") is not True:
            worst = None
            if name == "lef":
                figs = [("GDS", _cut(f)) for f in (data.get("findings") or [])
                        if isinstance(f, str)][:4]
            elif name == "drc":
                decks = [d for d in ("magic", "klayout") if data.get(d + "_total")]
                figs = [(deck, f"{data.get(deck + '_total')} error(s): " +
                         ", ".join(f"{k} ({v})" for k, v in sorted((data.get(deck) or {}).items())))
                        for deck in decks]
                # the worst: the deck that finds the most errors (a count that is not a number first)
                count = {deck: _num(str(data.get(deck + "_total"))) for deck in decks}
                worst = max(figs, key=lambda f: math.inf if count[f[0]] is None else count[f[0]],
                            default=None)
            else:
                figs = [("netgen", ", ".join(k for k in ("mismatch", "property_errors", "pin_mismatch")
                                             if data.get(k)) + ("" if data.get("match") else " no unique match")
                         + (f" black boxes {data['black_boxes']}" if data.get("black_boxes") else ""))]
                worst = figs[0]
            figs = figs or [("?", "not clean")]
            worst = worst or figs[0]
            out.append(Entry("apf", "layout", what, "clean", title, "", figs, worst[1]))
    path = build / "faults" / "apf.json"
    data = read_json(path)
    if data is None:
        return out + [Entry("apf", "sch", "planted faults", what="every planted fault caught",
                            missing=f"not run: {rel(path)} does not exist (`napto faults --block apf`)")]
    out += stale("apf", "sch", "planted faults", path, data, "faults")
    want = [f["id"] for f in yaml.safe_load((apf.BLOCK / "faults.yaml").read_text())["faults"]]
    got = {f.get("id"): f for f in data.get("faults") or [] if isinstance(f, dict)}
    notrun = [i for i in want if i not in got]
    if notrun:
        out.append(Entry("apf", "sch", "planted faults", what="every planted fault caught",
                         missing=f"not run: {', '.join(notrun)} ({rel(path)})"))
    missed = [(i, got[i].get("figure", "")) for i in want if i in got and got[i].get("caught") is not True]
    if missed:
        out.append(Entry("apf", "sch", "planted faults", "caught", "every planted fault caught", "",
                         [(i, _cut(fig)) for i, fig in missed], f"{len(missed)} missed"))
    return out


def judged(build: Path, reports: Path, blocks: list, cells: list | None = None) -> list:
    """The entries of the blocks' results (spec rows, Monte Carlo, layout, agreement); every
    figure judged on the way is added to *cells*."""
    _KEYS.clear()
    entries = []
    for b in blocks:
        entries += spec_entries(b, build, reports, cells)
    if "apf" in blocks:
        entries += mc_entries(build, cells)
        entries += layout_entries(build)
    entries += agree_entries(build, reports, [n for n in ("apf", "osc") if n in blocks], cells)
    return entries


def blocks_of(blocks: list | None) -> list:
    from .check import BLOCKS
    blocks = blocks or list(BLOCKS)
    for b in blocks:
        if b not in BLOCKS:
            raise NaptoError(f"unknown block '{b}' (known: {', '.join(BLOCKS)})")
    return blocks


def collect(build: Path | None = None, reports: Path | None = None, manifest: Path = MANIFEST,
            blocks: list | None = None, cells: list | None = None) -> tuple[list, list]:
    """(entries, notes): the whole list, read from the results folder *build* (default: the one
    napto writes to, results_folder()); every figure judged on the way is added to *cells*."""
    from .check import BLOCKS, REPORTS
    build = build or results_folder()
    reports = reports or REPORTS
    blocks = blocks_of(blocks)
    entries = judged(build, reports, blocks, cells)
    items = unbuilt(manifest)
    entries += [e for e in items if e.block in blocks or e.block not in BLOCKS]
    notes = [f"this run's results: {rel(build)}; the full corner set's: {rel(reports)}"]
    return entries, notes


def render(entries: list, notes: list, lost: str = "") -> str:
    """The list as text; *lost*: the section of the cells met at the last landing and missed now
    (napto/met.py), printed first when there is one."""
    rows = [e for e in entries if not e.missing]
    items = [e for e in entries if e.missing]
    L = [f"UNMET: {len(entries)} row(s): {len(rows)} figure(s) not met, {len(items)} item(s) not built, not run or stale"]
    if lost:
        L += ["", lost]
    if rows:
        L += ["", "figures not met (block, view, row: limit [as specified]; where it fails; worst; recorded attempts)"]
        for e in rows:
            where = ", ".join(f"{lab} {fig}" for lab, fig in e.fails)
            L.append(f"  {e.block:4s} {e.view:10s} {e.row:16s} {e.limit} {e.unit} [{e.what}]")
            L.append(f"       fails at {len(e.fails)}: {where}")
            L.append(f"       worst {e.worst or '-'}; attempts {e.attempts or '0'}")
    if items:
        L += ["", "not built, not run or stale (block, view, item: what; why)"]
        for e in items:
            L.append(f"  {e.block:5s} {e.view:7s} {e.row:18s} {e.what}; {e.missing}")
    if notes:
        L += ["", "read from:"] + [f"  {n}" for n in notes]
    return "\n".join(L)


def run_unmet(blocks: str | None = None, build: Path | None = None, gate: bool = False,
              add_met: bool = False, reports: Path | None = None, ledgers: Path | None = None) -> int:
    """The list (exit 0 when it is empty, 1 when not); with *gate*, only the cells of the ledger
    of what is met (napto/met.py) that are missed or not run now (exit 1 when there is one, 0
    when none); with *add_met*, every cell met now added to the ledger (exit 0). 2: an error."""
    from . import met
    from .check import REPORTS
    sel = blocks_of([b.strip() for b in (blocks or "").split(",") if b.strip()] or None)
    # a folder named (--results, or NAPTO_RESULTS) must exist; build/ may not yet (all "not run")
    named = "--results" if build is not None else \
        (RESULTS_VARIABLE if os.environ.get(RESULTS_VARIABLE, "").strip() else None)
    build, reports = build or results_folder(), reports or REPORTS
    if named and not build.is_dir():
        raise NaptoError(f"no results folder {build} (named by {named})")
    ledgers_now = {b: met.load(b, ledgers) for b in sel}
    cells = []
    if gate or add_met:
        judged(build, reports, sel, cells)
    if add_met:
        added = met.add(cells, sel, ledgers)
        skipped = {c.key for c in cells if c.stale}
        for b, v, r, src, cond in added:
            print(f"added to {rel(met.path_of(b, ledgers))}: {v} / {r} / {src}: {cond}")
        print(f"ledger: {len(added)} cell(s) added, none removed"
              + (f"; {len(skipped)} cell(s) not added: their results were made on another design (rerun them)"
                 if skipped else ""))
        return 0
    if gate:
        lost = met.lost(cells, ledgers_now)
        print(met.render(lost, ledgers_now, ledgers, cells))
        return 1 if lost else 0
    entries, notes = collect(build, reports, blocks=sel, cells=cells)
    lost = met.lost(cells, ledgers_now)
    text = render(entries, notes, met.render(lost, ledgers_now, ledgers, cells) if lost else "")
    print(text)
    out = build / "unmet"
    out.mkdir(parents=True, exist_ok=True)
    from .files import write_whole
    write_whole(out / "unmet.txt", text + "\n")
    write_whole(out / "unmet.json", json.dumps([e.as_dict() for e in entries], indent=1))
    return 1 if entries or lost else 0
