"""Layout glue for the apf block: GDS (Magic), DRC (Magic full + KLayout deck),
LVS (Magic extraction + netgen), the LEF view (Magic, checked against the GDS by KLayout),
parasitic extraction for the benches.

Every product goes under build/layout/<block>/ (or a fault's own folder): GDS,
.mag, extraction, reports.  Each step writes a small JSON summary beside them.

A step whose tool did not run fails: each step removes its old products (report, verdict
JSON, extracted netlist) before its tool runs, checks the tool's exit status, and reads only
a report this run wrote, whole, with its final line (netgen's final result, Magic's end
marker, KLayout's whole report database, the GDS stream's end record); anything less is a
one-line error saying the step did not run, and no verdict is written. A check that checked
nothing did not run either: a Magic step that could not read a cell it loads (Magic then makes
an empty one and carries on), a Magic DRC of a cell other than the drawn layout (its bounding
box), a KLayout DRC whose report lacks a rule of any of the deck's groups (FEOL, BEOL, off-grid:
a report with no rule category checked nothing). The DRC, LVS and LEF
verdicts of the block's own layout are results, not products: they go to the results folder
(verdict_folder), where `napto unmet` reads them.
"""
from __future__ import annotations

import ast
import json
import math
import operator
import os
import re
import shutil
import subprocess
import xml.etree.ElementTree as ET
from collections import Counter
from pathlib import Path

from .errors import NaptoError
from .pdk import BUILD, REPO, pdk_root

SRC = REPO / "blocks" / "apf" / "layout"
NETLIST = REPO / "blocks" / "apf" / "apf.spice"
PARAMS = REPO / "blocks" / "apf" / "apf_params.spice"
# the cell's interface: the schematic's `.subckt apf` line, in its order (benches, the oscillator
# and the Verilog-A view connect by position); the layout defines its ports in this order
PORTS = ["VDD", "VSS", "IN", "VC", "OUT"]


def workdir(name: str = "apf") -> Path:
    return BUILD / "layout" / name


def verdict_folder(work: Path) -> Path:
    """Where the verdicts (drc.json, lvs.json, lef.json) of the layout drawn in *work* go. The
    block's own layout (build/layout/<block>, a product every run reads) has its verdicts in the
    results folder (napto/files.py: build/ unless NAPTO_RESULTS names another), beside the other
    results `napto unmet` reads; any other layout (a planted fault's, a test's) keeps them beside
    itself, where no list reads them."""
    from .files import results_folder
    work = Path(work)
    if work.resolve() == workdir(work.name).resolve():
        return results_folder() / "layout" / work.name
    return work


def _clear_verdict(work: Path, name: str):
    """Remove the old verdict *name* of the layout in *work*, wherever it was written."""
    (work / name).unlink(missing_ok=True)
    (verdict_folder(work) / name).unlink(missing_ok=True)


def did_not_run(step: str, why: str) -> NaptoError:
    """The one-line error of a step whose tool did not run (or wrote no whole report)."""
    return NaptoError(f"{step} did not run: {why}")


def _tool(exe: str, step: str | None = None) -> str:
    path = shutil.which(exe)
    if not path:
        raise did_not_run(step, f"{exe} not found on PATH") if step else NaptoError(f"{exe} not found on PATH")
    return path


def _clear(work: Path, *names: str):
    """Remove a step's old products from *work* before its tool runs (files or folders, glob
    patterns): a report this run did not write is no evidence."""
    for name in names:
        for p in work.glob(name):
            if p.is_dir() and not p.is_symlink():
                shutil.rmtree(p)
            else:
                p.unlink(missing_ok=True)


def _status(rc: int) -> str:
    return f"killed by signal {-rc}" if rc < 0 else f"exit status {rc}"


def _last_line(out: str) -> str:
    return ([ln.strip() for ln in out.splitlines() if ln.strip()][-1:] or ["no output"])[0][:200]


def _run(step: str, exe: str, args: list, work: Path, log: str, env: dict | None = None) -> str:
    """Run a tool for *step* in *work*, its output kept in work/log; a non-zero exit status (a
    crash, a signal) is a step that did not run. Returns stdout + stderr."""
    p = subprocess.run([_tool(exe, step)] + args, cwd=work, env={**_env(), **(env or {})},
                       capture_output=True, text=True, stdin=subprocess.DEVNULL)
    out = p.stdout + p.stderr
    (work / log).write_text(out)
    if p.returncode != 0:
        raise did_not_run(step, f"{exe} ended with {_status(p.returncode)} ({work / log}): {_last_line(out)}")
    return out


def _magic(step: str, script: Path, work: Path, env: dict, marker: str, log: str, draws: bool = False) -> str:
    """Magic in batch on *script*; the script ends by printing *marker* at the start of a line.
    Magic exits 0 even when its script stops on an error, so the marker is the evidence that
    the script ran to its end. A script that works on the drawn layout (all but the one that
    *draws* it, which starts from a new cell) must have read every cell it loaded."""
    rc = pdk_root() / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    out = _run(step, "magic", ["-dnull", "-noconsole", "-rcfile", str(rc), str(script)], work, log, env)
    if not re.search(rf"^{re.escape(marker)}\b", out, re.M):
        raise did_not_run(step, f"magic stopped before the end of {script.name} ({work / log}): {_last_line(out)}")
    unread = re.search(r"^Cell (\S+) couldn't be read", out, re.M)
    if unread and not draws:   # Magic then makes a new, empty cell of that name and runs the script on it
        raise did_not_run(step, f"magic could not read the cell {unread.group(1)} ({work / log})")
    return out


def _env() -> dict:
    from .ngspice import tool_env
    return tool_env()


def cores() -> int:
    from .engine import cores as _cores
    return _cores()


def _write_json(path: Path, data: dict):
    from .files import write_whole
    write_whole(path, json.dumps(data, indent=1))


def _write_verdict(path: Path, res: dict):
    """A DRC, LVS or LEF verdict as its JSON: the verdict, with the block and the content key of the
    layout design it was made on (napto unmet lists a verdict of another design as stale)."""
    from .keys import design_key
    _write_json(path, {"block": "apf", "design": design_key("layout"), **res})


# ---------------------------------------------------------------------- gds

def gds(work: Path | None = None, fault_tcl: Path | None = None, params: Path = PARAMS,
        netlist: Path = NETLIST) -> dict:
    """Draw the layout; returns {gds, design (the layout design key), bbox, area_mm2, pwell_area,
    pwell_perim}, also written to work/layout.json. A Magic that fails, or a GDS not written whole,
    is a GDS step that did not run (old products removed first)."""
    work = work or workdir()
    work.mkdir(parents=True, exist_ok=True)
    _clear(work, "*.mag", "apf.gds", "layout.json", "gds.log", "apf.png")
    env = {"APF_PARAMS": str(params), "APF_NETLIST": str(netlist), "APF_OUT": "apf",
           "APF_FAULT": str(fault_tcl or ""), "APF_PORTS": " ".join(PORTS)}
    out = _magic("GDS", SRC / "apf.tcl", work, env, "APF_LAYOUT_OK", "gds.log", draws=True)
    bb = re.search(r"^APF_BBOX (\S+) (\S+) (\S+) (\S+)$", out, re.M)
    pw = re.search(r"^APF_PWELL (\S+) (\S+)$", out, re.M)
    if not bb or not pw:
        raise did_not_run("GDS", f"magic printed no bounding box or p-well ({work / 'gds.log'})")
    gds_whole(work / "apf.gds", "GDS")
    x1, y1, x2, y2 = (float(v) for v in bb.groups())
    from .keys import design_key
    info = {"gds": str(work / "apf.gds"), "design": design_key("layout"), "bbox_um": [x1, y1, x2, y2],
            "area_mm2": (x2 - x1) * (y2 - y1) * 1e-6,
            "pwell_area_um2": float(pw.group(1)), "pwell_perim_um": float(pw.group(2))}
    _write_json(work / "layout.json", info)
    return info


def gds_whole(path: Path, step: str):
    """A GDS stream written whole: it ends with its ENDLIB record (00 04 04 00), zero padding
    allowed after it; else the step did not run."""
    data = path.read_bytes() if path.is_file() else b""
    if not data:
        raise did_not_run(step, f"magic wrote no {path.name} ({path.parent})")
    body = data.rstrip(b"\0")
    if not (body.endswith(b"\x00\x04\x04") and len(data) > len(body)):
        raise did_not_run(step, f"{path} does not end with its end-of-library record (cut short)")


def layout_info(work: Path | None = None) -> dict:
    f = (work or workdir()) / "layout.json"
    if not f.is_file():
        raise NaptoError(f"no layout in {f.parent}: run `make gds` first")
    return json.loads(f.read_text())


def render(work: Path | None = None, png: Path | None = None, width: int = 900) -> Path:
    from .files import temp_beside
    work = work or workdir()
    png = png or work / "apf.png"
    tmp = temp_beside(png)       # the picture of this run, renamed into place only when written
    tmp.unlink()
    try:
        _run("GDS picture", "klayout", ["-zz", "-rd", f"gds={work / 'apf.gds'}", "-rd", f"png={tmp}",
                                        "-rd", f"width={width}", "-r", str(SRC / "render.py")], work,
             "render.log")
        if not tmp.is_file() or tmp.stat().st_size == 0:
            raise did_not_run("GDS picture", f"klayout wrote no picture of {work / 'apf.gds'}")
        os.replace(tmp, png)
    finally:
        tmp.unlink(missing_ok=True)
    return png


# ---------------------------------------------------------------------- drc

def drc(work: Path | None = None) -> dict:
    """Magic drc(full) and the KLayout deck (FEOL, BEOL, off-grid): counts per rule."""
    work = work or workdir()
    info = layout_info(work)
    rep = work / "drc_klayout.lyrdb"
    _clear_verdict(work, "drc.json")
    _clear(work, "drc_magic.log", rep.name, "drc_klayout.log")
    out = _magic("DRC (Magic)", SRC / "drc.tcl", work, {}, "DRC_TOTAL", "drc_magic.log")
    magic = magic_counts(out)
    magic_cell(out, info["bbox_um"])
    deck = klayout_deck()
    _run("DRC (KLayout)", "klayout",
         ["-b", "-r", str(deck), "-rd", f"input={work / 'apf.gds'}", "-rd", "top_cell=apf",
          "-rd", f"report={rep}", "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1",
          "-rd", f"thr={cores()}"], work, "drc_klayout.log")   # threads: this run's core budget
    if not rep.is_file():
        raise did_not_run("DRC (KLayout)", f"klayout wrote no report {rep} ({work / 'drc_klayout.log'})")
    res = judge_drc(magic, klayout_counts(rep, top="apf", deck=deck))
    _write_verdict(verdict_folder(work) / "drc.json", res)
    return res


def klayout_deck() -> Path:
    """The kit's KLayout DRC deck."""
    return pdk_root() / "sky130A" / "libs.tech" / "klayout" / "drc" / "sky130A_mr.drc"


BBOX_TOLERANCE_UM = 0.005    # one Magic internal unit of the sky130A tech (0.005 um)


def magic_cell(out: str, bbox_um: list):
    """The cell the Magic DRC script checked (its "DRC_CELL x1 y1 x2 y2" line, um) must be the
    drawn layout: the bounding box the GDS step reported, to one internal unit. Else Magic
    checked another cell (an empty one made where the layout could not be read) and the DRC
    did not run."""
    got = re.findall(r"^DRC_CELL (\S+) (\S+) (\S+) (\S+)\s*$", out, re.M)
    if len(got) != 1:
        raise did_not_run("DRC (Magic)", "its output names no cell it checked (no DRC_CELL line)")
    try:
        box = [float(v) for v in got[0]]
    except ValueError:
        raise did_not_run("DRC (Magic)", f"the bounding box it printed is not a number ({' '.join(got[0])})")
    if any(abs(a - b) > BBOX_TOLERANCE_UM + 1e-9 for a, b in zip(box, bbox_um)):   # 1e-9: decimal rounding
        size = f"{box[2] - box[0]:.3f} x {box[3] - box[1]:.3f} um"
        want = f"{bbox_um[2] - bbox_um[0]:.3f} x {bbox_um[3] - bbox_um[1]:.3f} um"
        raise did_not_run("DRC (Magic)", f"the cell it checked ({size} at {box[0]:g}, {box[1]:g}) is not "
                          f"the drawn layout ({want} at {bbox_um[0]:g}, {bbox_um[1]:g})")


def magic_counts(out: str) -> dict:
    """Errors per rule in the Magic DRC script's output ("DRC <count> <rule>" lines), which
    must end with its total ("DRC_TOTAL <n>", the sum of the counts); else the DRC did not run."""
    total = re.findall(r"^DRC_TOTAL (\d+)\s*$", out, re.M)
    if len(total) != 1:
        raise did_not_run("DRC (Magic)", "its output has no final DRC_TOTAL line")
    magic = {}
    for m in re.finditer(r"^DRC (\d+) (.+)$", out, re.M):
        magic[m.group(2).strip()] = magic.get(m.group(2).strip(), 0) + int(m.group(1))
    if sum(magic.values()) != int(total[0]):
        raise did_not_run("DRC (Magic)", f"its counts per rule add up to {sum(magic.values())}, "
                          f"not its total {total[0]} (output cut short)")
    return magic


# the deck's rule groups, as its switches name them, and as the README names them
RULE_GROUPS = {"FEOL": "FEOL", "BEOL": "BEOL", "OFFGRID": "off-grid"}
_OPENS = re.compile(r"^(if|unless|case|while|until|def|class|module|begin)\b|\bdo\s*(\|[^|]*\|)?$")


def _ruby_code(line: str) -> str:
    """A line of the deck without its comment (a '#' outside quotes) and outer blanks."""
    out, quote = [], None
    for ch in line:
        if quote:
            quote = None if ch == quote else quote
        elif ch in "\"'":
            quote = ch
        elif ch == "#":
            break
        out.append(ch)
    return "".join(out).strip()


def deck_rule_groups(deck: Path) -> dict:
    """{group: {rule categories}} that the KLayout deck writes whenever that group runs: the
    `.output("name", ...)` calls directly inside its `if FEOL` / `if BEOL` / `if OFFGRID` blocks
    (not those under a further condition, which need not run). A deck whose blocks do not
    balance, or that has no rule in a group, cannot say what a whole run checks: the DRC did not run."""
    try:
        text = deck.read_text()
    except OSError as e:
        raise did_not_run("DRC (KLayout)", f"its deck {deck} cannot be read ({e.strerror})")
    stack, groups = [], {g: set() for g in RULE_GROUPS.values()}
    for ln in text.splitlines():
        code = _ruby_code(ln)
        if not code:
            continue
        if code == "end" or code.startswith("end "):
            if not stack:
                raise did_not_run("DRC (KLayout)", f"the blocks of its deck {deck.name} do not balance")
            stack.pop()
        elif _OPENS.search(code):
            m = re.match(r"^if\s+(\w+)$", code)
            stack.append(RULE_GROUPS.get(m.group(1)) if m else None)
        elif re.match(r"^(else|elsif)\b", code) and stack:
            stack[-1] = None            # the other branch of a condition does not run with the group
        elif len(stack) == 1 and stack[0]:
            groups[stack[0]] |= set(re.findall(r"\.output\(\s*[\"']([^\"']+)[\"']", code))
    empty = [g for g, rules in groups.items() if not rules]
    if stack or empty:
        raise did_not_run("DRC (KLayout)", f"its deck {deck.name} does not say which rules its groups run "
                          f"({'unbalanced blocks' if stack else 'no rule in ' + ', '.join(empty)})")
    return groups


def klayout_counts(lyrdb_path: Path, top: str | None = None, deck: Path | None = None) -> dict:
    """Errors per rule (category) in a KLayout report database (.lyrdb): one per item. The
    report must be whole (parsed to its closing tag) with its item list, name *top* as its top
    cell where given, and list every rule category the deck (*deck*, else the kit's) writes in
    each of its groups (FEOL, BEOL, off-grid: the deck lists each rule it ran, with or without
    an error); else the DRC did not run."""
    try:
        root = ET.parse(lyrdb_path).getroot()
    except (OSError, ET.ParseError) as e:
        raise did_not_run("DRC (KLayout)", f"its report {lyrdb_path} is not a whole report database ({e})")
    if root.tag != "report-database" or root.find("items") is None:
        raise did_not_run("DRC (KLayout)", f"its report {lyrdb_path} holds no item list")
    if top is not None and (root.findtext("top-cell") or "").strip() != top:
        raise did_not_run("DRC (KLayout)", f"its report {lyrdb_path} is not of the cell {top} "
                          f"(top cell {(root.findtext('top-cell') or '').strip() or 'none'})")
    ran = {(c.findtext("name") or "").strip().strip("'") for c in root.iter("category")} - {""}
    if not ran:
        raise did_not_run("DRC (KLayout)", f"its report {lyrdb_path} holds no rule category: the deck checked no rule")
    lost = {g: sorted(rules - ran) for g, rules in deck_rule_groups(deck or klayout_deck()).items() if rules - ran}
    if lost:
        raise did_not_run("DRC (KLayout)", f"the deck did not run all its rules (report {lyrdb_path.name}): "
                          + "; ".join(f"{g}: {len(r)} rule(s) absent, e.g. {', '.join(r[:3])}"
                                      for g, r in lost.items()))
    return dict(Counter((i.findtext("category") or "?").strip("'") for i in root.iter("item")))


def judge_drc(magic: dict, klayout: dict) -> dict:
    """DRC passes only when neither deck (Magic, KLayout) reports an error; in: counts per rule."""
    res = {"magic": dict(magic), "klayout": dict(klayout), "magic_total": sum(magic.values()),
           "klayout_total": sum(klayout.values())}
    res["clean"] = res["magic_total"] == 0 and res["klayout_total"] == 0
    return res


def print_drc(res: dict):
    for deck in ("magic", "klayout"):
        print(f"  {deck:8s} {res[deck + '_total']} error(s)")
        for rule, n in sorted(res[deck].items()):
            print(f"    {n:6d}  {rule}")


# ---------------------------------------------------------------------- lvs

_ARITH = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul, ast.Div: operator.truediv}
_EXPR_MAX = 200     # characters of one size expression


def size_expression(expr: str, prm: dict) -> float:
    """The value of a size expression of the netlist ('apf_wr', '2*apf_wr', '(apf_wb - 1)/2'):
    numbers, the size parameters (any case), + - * / and parentheses, nothing else (no names
    of Python, no calls, no attributes). Anything else is a one-line error."""
    text = expr.strip()
    if not text or len(text) > _EXPR_MAX:
        raise NaptoError(f"size expression '{expr}' is empty or longer than {_EXPR_MAX} characters")
    try:
        tree = ast.parse(text, mode="eval")
    except (SyntaxError, ValueError):
        raise NaptoError(f"size expression '{expr}' is not arithmetic")

    def ev(n) -> float:
        if isinstance(n, ast.Constant) and type(n.value) in (int, float):
            return float(n.value)
        if isinstance(n, ast.Name):
            if n.id.lower() not in prm:
                raise NaptoError(f"size expression '{expr}': no size parameter '{n.id}'")
            return float(prm[n.id.lower()])
        if isinstance(n, ast.BinOp) and type(n.op) in _ARITH:
            a, b = ev(n.left), ev(n.right)
            if isinstance(n.op, ast.Div) and b == 0:
                raise NaptoError(f"size expression '{expr}' divides by zero")
            return _ARITH[type(n.op)](a, b)
        if isinstance(n, ast.UnaryOp) and isinstance(n.op, (ast.UAdd, ast.USub)):
            v = ev(n.operand)
            return -v if isinstance(n.op, ast.USub) else v
        raise NaptoError(f"size expression '{expr}': only numbers, size parameters, + - * / and "
                         f"parentheses are resolved ({type(n).__name__} is not)")
    v = ev(tree.body)
    if not math.isfinite(v):
        raise NaptoError(f"size expression '{expr}' is not a finite number")
    return v


def reference_netlist(out: Path, netlist: Path = NETLIST, params: Path = PARAMS) -> Path:
    """The schematic netlist with its size expressions resolved to numbers (netgen compares
    numbers: W='apf_wr' and W='2*apf_wr' alike, size_expression) and the simulation-only
    geometry parameters dropped."""
    from .params import read as read_params
    prm = read_params(params)
    text = netlist.read_text()
    text = re.sub(r"\s(ad|as|pd|ps|nrd|nrs)='[^']*'", "", text)
    text = re.sub(r"\s(sa|sb|sd|mult)=\S+", "", text)

    def resolve(line: str) -> str:
        if line.lstrip().startswith("*"):
            return line
        try:
            return re.sub(r"'([^']*)'", lambda mo: f"{size_expression(mo.group(1), prm):.12g}", line)
        except NaptoError as e:
            raise NaptoError(f"{netlist}: unresolved parameter expression left for LVS: {e}")
    text = "\n".join(resolve(ln) for ln in text.split("\n"))
    if "'" in "\n".join(ln for ln in text.split(".subckt", 1)[-1].splitlines() if not ln.lstrip().startswith("*")):
        raise NaptoError(f"{netlist}: unresolved parameter expression left for LVS")
    out.write_text(text)
    return out


def subckt_ports(text: str, cell: str = "apf") -> list[str] | None:
    """The ports, in order, of subcircuit *cell* in a SPICE netlist (continuation lines joined),
    or None when the netlist holds no such subcircuit closed by its .ends."""
    body = re.sub(r"\n\+", " ", text)
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\b([^\n]*)$(.*?)^\.ends\b", body, re.M | re.S | re.I)
    if not m:
        return None
    return [t for t in m.group(1).split() if "=" not in t]


def extract(work: Path, mode: str) -> Path:
    """Magic's extraction of the layout in *work*, from scratch: mode lvs gives apf.lvs.spice
    (devices), pex apf.pex.spice (R and C, of the flattened copy apf_flat). The netlist must be
    this run's and hold the top cell's subcircuit whole (.subckt to .ends); else the extraction
    did not run."""
    name, top = {"lvs": ("apf.lvs.spice", "apf"), "pex": ("apf.pex.spice", "apf_flat")}[mode]
    step, out = f"extraction ({mode})", work / name
    _clear(work, name, f"ext_{mode}", f"extract_{mode}.log")
    (work / f"ext_{mode}").mkdir()
    _magic(step, SRC / "extract.tcl", work, {"APF_EXTRACT": mode}, "APF_EXTRACT_OK", f"extract_{mode}.log")
    if not out.is_file():
        raise did_not_run(step, f"magic wrote no {out} ({work / f'extract_{mode}.log'})")
    if subckt_ports(out.read_text(), top) is None:
        raise did_not_run(step, f"{out} holds no whole subcircuit {top} (.subckt to .ends)")
    return out


def lvs(work: Path | None = None, netlist: Path = NETLIST, params: Path = PARAMS) -> dict:
    """The layout in *work* extracted and compared by netgen (the kit's setup) with *netlist*;
    the verdict (judge_lvs) written to work/lvs.json. Old products are removed first, and a
    netgen that fails or writes no whole report of this run is an LVS that did not run."""
    work = work or workdir()
    layout_info(work)
    rpt = work / "lvs.rpt"
    _clear_verdict(work, "lvs.json")
    _clear(work, rpt.name, "netgen.log", "apf.ref.spice")
    ext = extract(work, "lvs")
    ref = reference_netlist(work / "apf.ref.spice", netlist, params)
    ref_ports = subckt_ports(ref.read_text(), "apf")
    if ref_ports is None:
        raise NaptoError(f"{netlist}: no subcircuit apf (.subckt apf ... .ends) to compare the layout with")
    setup = pdk_root() / "sky130A" / "libs.tech" / "netgen" / "sky130A_setup.tcl"
    log = _run("LVS", "netgen", ["-batch", "lvs", f"{ext} apf", f"{ref} apf", str(setup), str(rpt)],
               work, "netgen.log")
    if not rpt.is_file():
        raise did_not_run("LVS", f"netgen wrote no report {rpt} ({work / 'netgen.log'}: {_last_line(log)})")
    return judge_lvs(log, rpt.read_text(), (subckt_ports(ext.read_text(), "apf"), ref_ports), work)


def final_result(report: str) -> list[str] | None:
    """netgen's final comparison result: the lines of its report after the last "Final result:"
    (the first is the verdict), or None when the report has none (netgen stopped before it)."""
    if "Final result:" not in report:
        return None
    lines = [ln.strip() for ln in report.rsplit("Final result:", 1)[1].splitlines() if ln.strip()]
    return lines or None


def judge_lvs(log: str, report: str, ports: tuple, work: Path | None = None) -> dict:
    """LVS passes only on a unique match (netgen's final result) with no property errors, equal
    pins in the same order and no black box other than the kit's own devices. *report*: netgen's
    report of this run, which must hold its final result (else LVS did not run, and no verdict is
    written); *ports*: (the extracted subcircuit's ports, the reference netlist's), in order: the
    cell's interface is positional (benches, the oscillator and the Verilog-A view connect by
    position), while netgen matches pins by name."""
    final = final_result(report)
    if final is None:
        raise did_not_run("LVS", "netgen's report holds no final result (netgen stopped before its end)")
    lay, ref = (list(p) if p is not None else None for p in ports)
    text = log + "\n" + report
    boxes = set(re.findall(r"cell (\S+) is a placeholder", text))
    own_boxes = sorted(b for b in boxes if not b.startswith("sky130_fd_pr__"))
    order = lay is not None and lay == ref
    res = {"match": bool(re.fullmatch(r"Circuits match uniquely( with (port|property) errors)?\.", final[0])),
           "property_errors": "Property errors were found" in text or "with property errors" in text,
           "pin_mismatch": not order or bool(re.search(
               r"pin.*(mismatch|matching failed)|failed pin matching|Cell pin lists .*(altered|do not match)|"
               r"with port errors", text, re.I)),
           "black_boxes": own_boxes,
           "mismatch": "Netlists do not match" in text or "Circuits do not match" in text,
           "ports": {"layout": lay, "schematic": ref}}
    res["clean"] = (res["match"] and not res["property_errors"] and not res["pin_mismatch"]
                    and not res["black_boxes"] and not res["mismatch"])
    if not res["clean"]:
        lines = [ln for ln in text.splitlines()
                 if re.search(r"mismatch|do not match|property|circuit1:|Net:|Instance:|no matching|"
                              r"pin matching|port errors", ln, re.I)
                 and not ln.startswith("No property ")]      # netgen's setup notes, not findings
        first = [f"Final result: {final[0]}"] if not res["match"] else []
        if not order:
            first.append(f"pin order differs: layout {' '.join(lay or ['(no subcircuit)'])}, "
                         f"schematic {' '.join(ref or ['(no subcircuit)'])}")
        if own_boxes:
            first.append(f"black boxes of our own (cells netgen compared by their pins only): {', '.join(own_boxes)}")
        res["detail"] = list(dict.fromkeys(first + lines))[:12]
    if work is not None:
        _write_verdict(verdict_folder(work) / "lvs.json", res)
    return res


def print_lvs(res: dict):
    state = "clean" if res["clean"] else "FAIL"
    print(f"  LVS {state}: match={res['match']} property_errors={res['property_errors']} "
          f"pin_mismatch={res['pin_mismatch']} black_boxes={res['black_boxes'] or 'none'}")
    for ln in res.get("detail", []):
        print(f"    {ln.strip()}")


# ---------------------------------------------------------------------- lef

def lef(work: Path | None = None, ports: list = PORTS) -> dict:
    """Write the LEF view from the drawn layout (Magic, lef.tcl) and check it against the GDS
    (check_lef). The products of an earlier run are removed first: only this run's count."""
    work = work or workdir()
    layout_info(work)
    if not (work / "apf.gds").is_file():
        raise NaptoError(f"no GDS in {work}: run `make gds` first")
    out = work / "apf.lef"
    _clear_verdict(work, "lef.json")
    _clear(work, out.name, "lef_check.json")
    _magic("LEF", SRC / "lef.tcl", work, {"APF_LEF": out.name}, "APF_LEF_OK", "lef.log")
    if not out.is_file() or out.stat().st_size == 0:
        raise did_not_run("LEF", f"magic lef.tcl wrote no LEF ({work / 'lef.log'})")
    return check_lef(out, work / "apf.gds", work, ports)


def check_lef(lef_path: Path, gds_path: Path, work: Path | None = None, ports: list = PORTS) -> dict:
    """The LEF against the GDS, by KLayout (lef_check.py: the macro's size and place against the
    bounding box, each port's pin, layer and place against its label and shape, obstructions over
    every routing layer drawn). Clean only when KLayout ran, wrote its findings this run and found
    none. With *work*, the verdict is written to lef.json there."""
    facts = (work or lef_path.parent) / "lef_check.json"
    facts.unlink(missing_ok=True)
    kmap = pdk_root() / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.map"
    log = facts.with_suffix(".log")
    _run("LEF check (KLayout)", "klayout", ["-b", "-rd", f"gds={gds_path}", "-rd", f"lef={lef_path}",
                                           "-rd", f"ports={','.join(ports)}", "-rd", f"map={kmap}",
                                           "-rd", f"out={facts}", "-r", str(SRC / "lef_check.py")],
         facts.parent, log.name)
    if not facts.is_file():
        raise did_not_run("LEF check (KLayout)", f"klayout wrote no result checking {lef_path.name} "
                                                 f"against {gds_path.name} (see {log})")
    try:
        data = json.loads(facts.read_text())
    except json.JSONDecodeError:
        raise NaptoError(f"KLayout's LEF check wrote no whole result ({facts})")
    if not isinstance(data, dict) or not isinstance(data.get("findings"), list):
        raise NaptoError(f"KLayout's LEF check wrote no list of findings ({facts})")
    res = judge_lef(data, ports)
    if work is not None:
        _write_verdict(verdict_folder(work) / "lef.json", res)
    return res


def judge_lef(data: dict, ports: list = PORTS) -> dict:
    """The verdict on the check's result: clean only with no finding, every port a pin and a SIZE."""
    findings = [str(f) for f in data["findings"]]
    pins = data.get("pins") or {}
    if not findings and (sorted(pins) != sorted(ports) or not data.get("size_um")):
        findings.append("the check reports no finding but not every pin or no SIZE")
    res = {"lef": data.get("lef"), "macro": data.get("macro"), "size_um": data.get("size_um"),
           "bbox_um": data.get("bbox_um"),
           "pins": {k: {"layer": ",".join(v.get("layers", [])), "direction": v.get("direction"),
                        "use": v.get("use"), "rects": v.get("rects")} for k, v in pins.items()},
           "gds_ports": data.get("gds_ports"), "obs_layers": data.get("obs_layers"),
           "routing_layers": data.get("routing_layers"), "findings": findings}
    res["clean"] = not findings
    return res


def print_lef(res: dict) -> str:
    """One line: what the LEF holds when it matches the GDS, else what does not match."""
    if not res["clean"]:
        return f"apf LEF does not match the GDS: {'; '.join(res['findings'])}"
    w, h = res["size_um"]
    pins = " ".join(f"{k}({v['layer']})" for k, v in res["pins"].items())
    return (f"apf LEF matches the GDS: {res['lef']}  SIZE {w:.3f} BY {h:.3f} um, pins {pins}, "
            f"obstructions on {' '.join(res['obs_layers'])}")


# ---------------------------------------------------------------------- pex

def pex(work: Path | None = None) -> dict:
    """Extract R and C; write apf.pex.sim.spice: subcircuit `apf` with the
    interface's port order (the extraction's own, which must be the same), plus the
    isolated p-well / deep n-well junction (kit diode model pw2dn, area and perimeter
    from the layout)."""
    work = work or workdir()
    info = layout_info(work)
    _clear(work, "pex.json", "apf.pex.sim.spice")
    raw = extract(work, "pex").read_text()
    text, probes, stats = simulation_netlist(raw, info)
    from .files import write_whole
    out = write_whole(work / "apf.pex.sim.spice", text)
    res = {"netlist": str(out), "probes": probes, **stats}
    _write_json(work / "pex.json", res)
    return res


def _spice_number(tok: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", tok)
    if not m:
        raise NaptoError(f"not a number in the extraction: {tok}")
    scale = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "a": 1e-18, "k": 1e3}
    return float(m.group(1)) * scale[m.group(2).lower()[:1]]


def simulation_netlist(raw: str, info: dict) -> tuple[str, dict, dict]:
    body = re.sub(r"\n\+", " ", raw)
    m = re.search(r"^\.subckt\s+(\S+)\s+(.*?)$(.*?)^\.ends", body, re.M | re.S)
    if not m:
        raise NaptoError("extraction wrote no subcircuit")
    ports = m.group(2).split()
    if ports != PORTS:    # the layout defines its ports in the interface's order (port indices)
        raise NaptoError(f"extracted ports {' '.join(ports)} are not the interface's {' '.join(PORTS)}, "
                         "in that order")
    lines = [ln for ln in m.group(3).splitlines() if ln.strip()]
    nets = {t.split(".")[0] for ln in lines for t in ln.split()[1:3]}
    for need in ("X", "Y"):
        if need not in nets:
            raise NaptoError(f"net {need} is not in the extraction (merged into another net, or its label lost)")
    # fingers alternate source and drain: orient each so its drain is the node at
    # the higher potential (M1: VDD over X; M2: X over VSS), as in the schematic,
    # so the operating-point probes (gm, gds) read the same quantity per finger
    for k, ln in enumerate(lines):
        t = ln.split()
        if ln.startswith("X") and "sky130_fd_pr__nfet_01v8_lvt" in t:
            if (t[1].split(".")[0], t[3].split(".")[0]) in (("X", "VDD"), ("VSS", "X")):
                t[1], t[3] = t[3], t[1]
                lines[k] = " ".join(t)
    devs = [ln.split() for ln in lines if ln.startswith("X")]
    m1, m2, m3 = [], [], []
    caps = 0
    for d in devs:
        model = next(t for t in d if t.startswith("sky130_fd_pr__"))
        if model == "sky130_fd_pr__nfet_01v8_lvt":
            (m1 if d[2].split(".")[0] == "VDD" else m2).append(d[0].lower())
        elif model == "sky130_fd_pr__nfet_03v3_nvt":
            m3.append(d[0].lower())
        elif model.startswith("sky130_fd_pr__cap_mim"):
            caps += 1
    res = sum(1 for ln in lines if ln.startswith("R"))
    # wiring capacitance between IN and Y: in parallel with the MiM cell, part of the
    # section's C (the model's pole 2/(C Rmos) must see it)
    c_in_y = 0.0
    for ln in lines:
        t = ln.split()
        if ln.startswith("C") and len(t) >= 4 and {t[1].split(".")[0], t[2].split(".")[0]} == {"IN", "Y"}:
            c_in_y += _spice_number(t[3])
    ncap = sum(1 for ln in lines if ln.startswith("C"))
    if not m1 or not m2 or len(m3) != 1 or caps != 1:
        raise NaptoError(f"extracted devices not as drawn: {len(m1)} M1, {len(m2)} M2 fingers, "
                         f"{len(m3)} VCR, {caps} MiM")
    cj = pw2dn_capacitance(info["pwell_area_um2"], info["pwell_perim_um"])
    diode = f"CDPW X VDD {cj:.4g}"
    out = ["* apf extracted from the layout (Magic: R and C), for the benches",
           f".subckt apf {' '.join(PORTS)}"] + lines + [
           "* isolated p-well (M1 bulk, X) to deep n-well (VDD) junction: area and perimeter",
           "* from the layout, the kit's pw2dn junction parameters at 0.45 V reverse bias", diode,
           ".ends apf", ""]
    probes = {"M1": m1, "M2": m2, "M3": m3}
    return "\n".join(out), probes, {"parasitic_r": res, "parasitic_c": ncap, "c_in_y": c_in_y,
                                     "fingers_m1": len(m1), "fingers_m2": len(m2)}


# the kit's p-well / deep n-well junction (continuous/models_diodes.spice, pw2dn)
PW2DN = {"cj": 3.824e-4, "mj": 0.33982, "pb": 0.58758, "cjsw": 3.743e-10, "mjsw": 0.23357,
         "php": 0.5348}


def pw2dn_capacitance(area_um2: float, perim_um: float, vr: float = 0.45) -> float:
    """Small-signal capacitance (F) of the p-well / deep n-well junction at reverse bias vr.

    The kit's diode model (ngspice level 3) is not used as a device: in this
    ngspice it draws tens of microamps from its anode to ground at reverse bias
    (a model artefact; the junction's reverse current is picoamps), which would
    shift the buffer's bias.  Its capacitance law is used instead."""
    p = PW2DN
    return (area_um2 * 1e-12 * p["cj"] / (1 + vr / p["pb"]) ** p["mj"]
            + perim_um * 1e-6 * p["cjsw"] / (1 + vr / p["php"]) ** p["mjsw"])


ADDITIVE = {"gm", "gds", "gmbs", "id", "cgg", "cgs", "cgd"}


def retarget_probes(bench: str, probes: dict) -> str:
    """Rewrite the schematic's device probes (@m.xdut.xm1.<model>[gm]) as sums over
    the extracted fingers, so the same bench reads the extracted netlist."""
    def sub(mo):
        dev, model, par = mo.group(1).upper(), mo.group(2), mo.group(3)
        names = probes.get(dev)
        if not names:
            raise NaptoError(f"bench probes {dev}, which the extraction does not name")
        if par.lower() not in ADDITIVE:
            names = names[:1]
        return "(" + " + ".join(f"@m.xdut.{n}.m{model}[{par}]" for n in names) + ")"
    return re.sub(r"@m\.xdut\.x(m\d)\.m(sky130_fd_pr__\w+)\[(\w+)\]", sub, bench, flags=re.I)


def extracted_view(work: Path | None = None) -> tuple[Path, dict, float, float]:
    """(netlist, probes, layout area in mm2, IN-Y wiring capacitance) of the extracted view,
    or a clear error."""
    work = work or workdir()
    f = work / "pex.json"
    if not f.is_file():
        raise NaptoError(f"no extracted netlist in {work}: run `make pex` (layout not extracted yet)")
    data = json.loads(f.read_text())
    path = Path(data["netlist"])
    if not path.is_file():
        raise NaptoError(f"{path} is missing: run `make pex` again")
    return path, data["probes"], layout_info(work)["area_mm2"], data.get("c_in_y", 0.0)


def run_layout(step: str, work: Path | None = None) -> int:
    """`napto layout STEP`: one step, its summary printed, non-zero exit on a failure."""
    work = work or workdir()
    if step == "gds":
        info = gds(work)
        png = render(work)
        x1, y1, x2, y2 = info["bbox_um"]
        print(f"apf layout: {info['gds']}  {x2 - x1:.2f} x {y2 - y1:.2f} um = {info['area_mm2']:.5f} mm2"
              f"  (picture {png})")
        return 0
    if step == "drc":
        res = drc(work)
        print(f"apf DRC ({'clean' if res['clean'] else 'ERRORS'}):")
        print_drc(res)
        return 0 if res["clean"] else 1
    if step == "lvs":
        res = lvs(work)
        print_lvs(res)
        print(f"  report: {work / 'lvs.rpt'}")
        return 0 if res["clean"] else 1
    if step == "lef":
        res = lef(work)
        print(print_lef(res))
        return 0 if res["clean"] else 1
    res = pex(work)
    print(f"apf extracted: {res['netlist']}  ({res['parasitic_r']} R, {res['parasitic_c']} C, "
          f"M1 {res['fingers_m1']} and M2 {res['fingers_m2']} fingers)")
    return 0


# ---------------------------------------------------------------------- where the loss comes from

BUDGET_VARIANTS = (
    ("as extracted", lambda ln: ln),
    ("without the p-well / deep n-well junction", lambda ln: "" if ln.startswith("CDPW") else ln),
    ("without parasitic R (wires at 0.01 ohm)",
     lambda ln: " ".join(ln.split()[:3] + ["0.01"]) if ln.startswith("R") else ln),
    ("without parasitic C (junction kept)",
     lambda ln: "" if ln.startswith("C") and not ln.startswith("CDPW") else ln),
)


def parasitic_budget(rows=("gain_flatness", "phase_fp"), corner: str = "tt", work: Path | None = None):
    """The extracted view re-simulated with one class of parasitic removed at a time
    (short benches): which parasitic costs what.  Returns [(variant, {row: value})]."""
    from .blocks import apf
    from .conditions import parse_list
    from .spec import judge
    work = work or workdir()
    path = extracted_view(work)[0]
    spec = apf.load_spec()
    by_id = {r["id"]: r for r in spec["rows"]}
    conds = parse_list(corner, spec["conditions"]["vdd"])
    out = []
    sch = apf.characterise(conds, spec, short=True)[conds[0].label]
    out.append(("schematic netlist", {r: judge(by_id[r], sch.get(by_id[r]["measure"])).value for r in rows}))
    for name, edit in BUDGET_VARIANTS:
        vdir = BUILD / "layout" / "budget" / re.sub(r"\W+", "_", name).strip("_")
        vdir.mkdir(parents=True, exist_ok=True)
        text = "\n".join(edit(ln) for ln in path.read_text().splitlines()) + "\n"
        (vdir / "apf.pex.sim.spice").write_text(text)
        data = json.loads((work / "pex.json").read_text())
        data["netlist"] = str(vdir / "apf.pex.sim.spice")
        _write_json(vdir / "pex.json", data)
        shutil.copy(work / "layout.json", vdir / "layout.json")
        res = apf.characterise(conds, spec, short=True, view="pex", layout_work=vdir)[conds[0].label]
        out.append((name, {r: judge(by_id[r], res.get(by_id[r]["measure"])).value for r in rows}))
    return out
