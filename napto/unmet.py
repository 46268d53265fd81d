"""`napto unmet`: the one list of what is not met yet.

Every spec row that fails at any condition or view, with its figure at each condition where it
fails, its limit, the brief's figure and the design attempts recorded for it
(blocks/<block>/attempts.yaml); every Monte-Carlo row under 100 % yield and every agreement
quantity past its limit; and every item of the brief (brief.yaml) that is not built.

Built from the results the checks wrote: this run's JSON under build/ (check, mc, agree) and, for
the conditions CI does not run, the full corner set's committed reports in docs/reports/
(`make check-full`). Values are judged again here against the spec's limits, so a report cannot
carry an eased verdict. A results file that is missing or not whole is an error (exit 2).
"""
from __future__ import annotations

import json
import math
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import yaml

from .errors import NaptoError
from .pdk import BUILD, REPO
from .spec import judge, limit_text

MANIFEST = REPO / "brief.yaml"


@dataclass
class Entry:
    """One line of the list: a failing row (fails non-empty) or an item not built (missing)."""
    block: str
    view: str
    row: str
    limit: str = ""
    brief: str = ""
    unit: str = ""
    fails: list = field(default_factory=list)      # [(condition, figure text)]
    worst: str = ""
    attempts: str = ""
    missing: str = ""

    def as_dict(self) -> dict:
        return dict(self.__dict__)


# ---------------------------------------------------------------------- reading results

def read_json(path: Path) -> dict:
    """A results file, whole: a missing file or one that is not complete JSON is an error."""
    if not path.is_file():
        raise NaptoError(f"results file {rel(path)} is missing")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as e:
        raise NaptoError(f"results file {rel(path)} is not whole JSON ({e.msg if hasattr(e, 'msg') else e})")
    if not isinstance(data, dict):
        raise NaptoError(f"results file {rel(path)} is not a results object")
    return data


def rel(path: Path) -> str:
    try:
        return str(Path(path).resolve().relative_to(REPO))
    except ValueError:
        return str(path)


def check_result(block: str, view: str, build: Path) -> Path:
    """This run's check result of (block, view): the newest of the full-bench and short files."""
    from .check import report_name
    cands = [build / "check" / report_name(block, view, short) for short in (False, True)]
    have = [p for p in cands if p.is_file()]
    if not have:
        raise NaptoError(f"results file {rel(cands[1])} is missing "
                         f"(run `napto check --block {block}{' --view ' + view if view != 'sch' else ''} --short`)")
    return max(have, key=lambda p: p.stat().st_mtime)


def rows_from_check(data: dict, spec: dict, where: str) -> dict:
    """{row id: {condition: (verdict, source)}} from one check report, judged against *spec*."""
    rows = {r["id"]: r for r in data.get("rows", []) if isinstance(r, dict) and "id" in r}
    conds = data.get("conditions")
    if not isinstance(conds, list) or not rows:
        raise NaptoError(f"results file {where} has no conditions or rows")
    out = {}
    for srow in spec["rows"]:
        got = rows.get(srow["id"], {}).get("results", {})
        per = {}
        for lab in conds:
            r = got.get(lab)
            if r is None:
                per[lab] = ("no result", None)
            elif r.get("ok") is None and r.get("error") == "not judged here":
                continue
            elif r.get("error"):
                why = r["error"].split(": ", 1)[-1]
                per[lab] = (f"failed ({why if len(why) <= 90 else why[:87] + '...'})", None)
            else:
                v = judge(srow, r.get("value"))
                per[lab] = (f"{v.value:.4g}" if v.value is not None else f"no number ({v.error})",
                            v.ok if not v.error else False)
        out[srow["id"]] = per
    return out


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


# ---------------------------------------------------------------------- items of the brief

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
        raise NaptoError(f"{rel(manifest)}: not a valid manifest of the brief's items ({e})")
    out = []
    for it in items:
        why = [w for w in (resolve(n) for n in it["needs"]) if w]
        if why:
            out.append(Entry(it["block"], it["view"], it["id"], brief=it["what"],
                             missing="not built: " + "; ".join(why)))
    return out


# ---------------------------------------------------------------------- the list

def spec_entries(block: str, build: Path, reports: Path) -> tuple[list, list]:
    """(failing rows, notes) of one block over its views: this run's results, then the full
    corner set's committed report for the conditions this run did not cover."""
    from .check import VIEWS, block_module, design_key, report_name
    from .spec import load
    spec = load(block_module(block).SPEC)
    att = attempts(block)
    key = design_key(block)
    entries, notes = [], []
    for view in VIEWS[block]:
        path = check_result(block, view, build)
        data = read_json(path)
        per = rows_from_check(data, spec, rel(path))
        sources = [rel(path)]
        if data.get("design") != key:
            notes.append(f"{rel(path)} was made on another design ({data.get('design')}, now {key}): rerun it")
        full = reports / report_name(block, view, name="full")
        if full.is_file():
            fdata = read_json(full)
            for rid, fper in rows_from_check(fdata, spec, rel(full)).items():
                for lab, v in fper.items():
                    per[rid].setdefault(lab, v)
            sources.append(rel(full))
            if fdata.get("design") != key:
                notes.append(f"{rel(full)} is of another design ({fdata.get('design')}, now {key}): "
                             "rerun `make check-full`")
        else:
            entries.append(Entry(block, view, "full corner set", brief="spec rows at every condition of corners_full",
                                 missing=f"not run: {rel(full)} does not exist (`make check-full`)"))
        for srow in spec["rows"]:
            bad = [(lab, fig) for lab, (fig, ok) in per[srow["id"]].items() if ok is not True]
            if not bad:
                continue
            nums = [(lab, float(fig)) for lab, fig in bad if _is_number(fig)]
            worst = ""
            if nums and len(nums) == len(bad):
                lab, v = min(nums, key=lambda lv: judge(srow, lv[1]).margin)
                worst = f"{v:.4g} ({lab})"
            elif len(nums) < len(bad):
                worst = "no number at " + ", ".join(lab for lab, fig in bad if not _is_number(fig))
            entries.append(Entry(block, view, srow["id"], limit_text(srow), srow["brief"], srow["unit"],
                                 bad, worst, attempts_text(att, srow["id"])))
        notes.append(f"{block} {view}: {', '.join(sources)}")
    return entries, notes


def _is_number(text: str) -> bool:
    try:
        return math.isfinite(float(text))
    except ValueError:
        return False


def mc_entries(build: Path) -> list:
    """Monte-Carlo rows of the apf under 100 % yield (each run judged again here)."""
    from .blocks import apf
    from .montecarlo import row_stats
    path = build / "mc" / "apf_mc.json"
    data = read_json(path)
    spec = {r["id"]: r for r in apf.load_spec()["rows"]}
    att = attempts("apf")
    out = []
    for rid, s in (data.get("rows") or {}).items():
        if rid not in spec:
            continue
        n = int(s["n"])
        runs = [{spec[rid]["measure"]: v} for v in s["values"]] + \
               [NaptoError("run failed")] * (n - len(s["values"]))
        st = row_stats(spec[rid], runs)
        if st["yield"] == 1.0:
            continue
        cond = f"{data['corner']} x{n} (seed {data['seed']})"
        fig = f"yield {st['yield'] * 100:.0f} %, worst {st['worst']:.4g}" if s["values"] else "every run failed"
        out.append(Entry("apf", "sch mc", rid, limit_text(spec[rid]) + " in 100 % of runs", spec[rid]["brief"],
                         spec[rid]["unit"], [(cond, fig)], fig, attempts_text(att, rid)))
    return out


def agree_entries(build: Path) -> list:
    """Agreement quantities past their limit at a judged corner (apf and osc, each view)."""
    from .agree import load_limits
    from .blocks import apf
    from .check import VIEWS
    lim = load_limits(apf.BLOCK)
    out = []
    for view in VIEWS["apf"]:
        for name in ("apf", "osc"):
            path = build / "agree" / f"{name}_{view}.json"
            data = read_json(path)
            verdict = data.get("verdict") or {}
            per_q = verdict.items() if name == "apf" else [("osc_freq_error", verdict)]
            for q, per_c in per_q:
                L = lim["limits"][q]
                bad = []
                for lab, r in per_c.items():
                    judged = L["corners"] == "all" or lab in L["corners"]
                    w = r.get("worst")
                    if judged and not (isinstance(w, (int, float)) and math.isfinite(w) and w <= L["max"]):
                        bad.append((lab, f"{w:.3g}" if isinstance(w, (int, float)) else "no number"))
                if bad:
                    out.append(Entry("apf" if name == "apf" else "osc", f"{view} agree", q,
                                     f"<= {L['max']:g}", "model and Verilog-A within the limit of the transistor view",
                                     L["unit"], bad, bad[0][1]))
    return out


def collect(build: Path = BUILD, reports: Path | None = None, manifest: Path = MANIFEST,
            blocks: list | None = None) -> tuple[list, list]:
    """(entries, notes): the whole list."""
    from .check import BLOCKS, REPORTS
    reports = reports or REPORTS
    blocks = blocks or list(BLOCKS)
    for b in blocks:
        if b not in BLOCKS:
            raise NaptoError(f"unknown block '{b}' (known: {', '.join(BLOCKS)})")
    entries, notes = [], []
    for b in blocks:
        e, n = spec_entries(b, build, reports)
        entries += e
        notes += n
    if "apf" in blocks:
        entries += mc_entries(build)
        entries += agree_entries(build)
    items = unbuilt(manifest)
    entries += [e for e in items if e.block in blocks or e.block not in BLOCKS]
    return entries, notes


def render(entries: list, notes: list) -> str:
    rows = [e for e in entries if not e.missing]
    items = [e for e in entries if e.missing]
    L = [f"UNMET: {len(entries)} row(s): {len(rows)} figure(s) not met, {len(items)} item(s) not built or not run"]
    if rows:
        L += ["", "figures not met (block, view, row: limit [brief]; where it fails; worst; recorded attempts)"]
        for e in rows:
            where = ", ".join(f"{lab} {fig}" for lab, fig in e.fails)
            L.append(f"  {e.block:4s} {e.view:10s} {e.row:16s} {e.limit} {e.unit} [brief {e.brief}]")
            L.append(f"       fails at {len(e.fails)}: {where}")
            L.append(f"       worst {e.worst or '-'}; attempts {e.attempts or '0'}")
    if items:
        L += ["", "not built or not run (block, view, item: what; why)"]
        for e in items:
            L.append(f"  {e.block:5s} {e.view:7s} {e.row:18s} {e.brief}; {e.missing}")
    if notes:
        L += ["", "read from:"] + [f"  {n}" for n in notes]
    return "\n".join(L)


def run_unmet(blocks: str | None = None, build: Path | None = None) -> int:
    sel = [b.strip() for b in (blocks or "").split(",") if b.strip()] or None
    if build is not None and not build.is_dir():
        raise NaptoError(f"no results folder {build}")
    entries, notes = collect(build or BUILD, blocks=sel)
    text = render(entries, notes)
    print(text)
    out = (build or BUILD) / "unmet"
    out.mkdir(parents=True, exist_ok=True)
    from .files import write_whole
    write_whole(out / "unmet.txt", text + "\n")
    write_whole(out / "unmet.json", json.dumps([e.as_dict() for e in entries], indent=1))
    return 1 if entries else 0
