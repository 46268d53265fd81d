"""The ledger of what is met, and the gate that holds it.

blocks/<block>/met.yaml holds, for each view of the block (as the unmet list names them: sch,
pex, sch mc, sch agree, pex agree, pex sections), each row (a spec row, an agreement quantity, a
Monte-Carlo row) and each source, the conditions where the row was met at the last landing:

    sch:
      idd:
        ci: [tt, ss, ff]
        full: [tt, ss, ff, ll, hh, ...]

`ci` is this run's results (build/: what CI runs, short benches at the spec's CI corners, the
Monte Carlo at the spec's corner, the agreement at tt); `full` is the committed full corner set's
reports (docs/reports/*_full.json). The two are kept apart: their benches differ (CI's short VC
grid and cycles), so one is never read for the other.

The gate: every cell of the ledger must be met now, in every results file that judges it (this
run's check with short and with full benches, say), and judged by at least one: a cell missed now
or not run now (a results file, a condition, a row or a VC absent) is lost. A results file made on
another design (its design key is not today's: "stale" in the unmet list) judges nothing: its
figures are of a design that is not the one under test, so a cell that only such a file holds
is lost too, as not judged. A change of the design (netlist, sizes, benches, the code that
measures: napto/keys.py) therefore fails the gate until the committed full reports are made
again on it (`make check-full`), and then every cell is judged on the new figures.

The ledger only grows by `napto unmet --add-met` (`make ledger`), which adds every cell met now
(only from results made on today's design) and never removes one; a cell leaves
it only by an edit of the file, which the diff shows. A test holds that the ledger is not behind
the committed full reports.
"""
from __future__ import annotations

from pathlib import Path

import yaml

from .errors import NaptoError
from .files import rel, write_whole
from .pdk import REPO

NAME = "met.yaml"
SOURCES = ("ci", "full")
HEADER = """\
# What {block} met at the last landing: view -> row -> source -> the conditions where it was met.
# ci: this run's results (CI: short benches at the spec's CI corners, the Monte Carlo at the
# spec's corner, the agreement at tt); full: the committed full corner set's reports
# (docs/reports/*_full.json). A cell here that is missed now, not run now, or held only by a
# report made on another design, fails CI (`napto unmet --gate`). Cells are added by
# `make ledger` (napto unmet --add-met), which never removes one; a cell leaves only by an edit
# of this file.
"""


def path_of(block: str, folder: Path | None = None) -> Path:
    return (folder or REPO / "blocks") / block / NAME


def load(block: str, folder: Path | None = None) -> dict:
    """{(view, row, source): [conditions]} of a block's ledger; an absent ledger holds nothing.
    A ledger that is not of this form is an error."""
    path = path_of(block, folder)
    if not path.is_file():
        return {}
    try:
        data = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise NaptoError(f"{rel(path)}: not valid YAML ({str(e).splitlines()[0]})")
    data = data or {}
    bad = f"{rel(path)}: a ledger is view -> row -> source (ci or full) -> a list of conditions"
    if not isinstance(data, dict):
        raise NaptoError(bad)
    out = {}
    for view, rows in data.items():
        if not isinstance(rows, dict):
            raise NaptoError(f"{bad} (view {view})")
        for row, per in rows.items():
            if not isinstance(per, dict) or set(per) - set(SOURCES):
                raise NaptoError(f"{bad} (view {view}, row {row})")
            for src, conds in per.items():
                if not isinstance(conds, list) or not all(isinstance(c, str) and c for c in conds):
                    raise NaptoError(f"{bad} (view {view}, row {row}, {src})")
                if len(set(conds)) != len(conds):
                    raise NaptoError(f"{rel(path)}: view {view}, row {row}, {src} names a condition twice")
                out[(str(view), str(row), src)] = list(conds)
    return out


def held_keys(ledgers: dict) -> list:
    """[(block, view, row, source, condition)] of {block: ledger}, in the ledgers' order."""
    return [(b, v, r, s, c) for b, led in ledgers.items() for (v, r, s), conds in led.items() for c in conds]


def lost(cells: list, ledgers: dict) -> list:
    """[(key, [cells])] of every ledger cell missed now (the cells of today's design that miss
    it), not judged now (only cells of results made on another design: those cells, each with
    its file in .stale) or not run now (no cell), in the ledgers' order."""
    by = {}
    for c in cells:
        by.setdefault(c.key, []).append(c)
    out = []
    for key in held_keys(ledgers):
        got = by.get(key, [])
        now = [c for c in got if not c.stale]
        if not now:
            out.append((key, got))
        elif not all(c.ok for c in now):
            out.append((key, [c for c in now if not c.ok]))
    return out


def render(lost_cells: list, ledgers: dict, folder: Path | None = None, cells: list = ()) -> str:
    """The section "met at the last landing, missed now": one line per row (block, view, row:
    limit: each condition lost with its figure, or "not run", then the conditions held only by
    results of another design, with the file), or one line saying none is. *cells*: this run's
    judged cells, which give the limit of a row lost only as not run."""
    limits = {(c.block, c.row): c.limit for c in cells}   # a row's limit is the same in every view
    n = len(held_keys(ledgers))
    where = ", ".join(rel(path_of(b, folder)) for b in ledgers)
    if not lost_cells:
        return f"met at the last landing, missed now: none ({n} cell(s) of the ledger held: {where})"
    rows = {}
    for (b, v, r, s, cond), bad in lost_cells:
        line = rows.setdefault((b, v, r), {"limit": limits.get((b, r), ""), "where": [], "other": {}})
        if bad:
            line["limit"] = line["limit"] or bad[0].limit
        if bad and all(c.stale for c in bad):
            for f in dict.fromkeys(c.stale for c in bad):
                line["other"].setdefault(f, []).append(f"{cond}{'' if s == 'ci' else ' [full]'}")
        elif bad:
            line["where"] += [f"{c.label} {c.fig}" for c in bad]
        else:
            line["where"].append(f"{cond}{'' if s == 'ci' else ' [full]'} not run")
    L = [f"met at the last landing, missed now: {len(lost_cells)} cell(s) of {len(rows)} row(s), "
         f"of {n} in the ledger ({where})",
         "  (block, view, row: limit: each condition lost, with its figure now; [full]: the committed full reports;"
         " not judged: held only by results made on another design)"]
    for (b, v, r), line in rows.items():
        where = [", ".join(line["where"])] if line["where"] else []
        where += [f"not judged, {f} made on another design: {', '.join(conds)}" for f, conds in line["other"].items()]
        L.append(f"  {b:4s} {v:12s} {r:16s} {line['limit'] or '-'}: {'; '.join(where)}")
    return "\n".join(L)


def _ordered(conds: list, order: list) -> list:
    """*conds* in the order the cells came (the spec's), then any others as they were."""
    return [c for c in order if c in conds] + [c for c in conds if c not in order]


def add(cells: list, blocks: list, folder: Path | None = None) -> list:
    """Add every cell met now to the ledgers of *blocks* (a cell of this run only from results
    made on today's design; a cell judged in two files only where both meet it); never removes
    one. Returns the keys added, and writes each ledger that grew."""
    met, missed, order = [], set(), {}
    for c in cells:
        if c.stale:         # a figure of another design is no evidence of this one
            continue
        if c.ok:
            met.append(c.key)
        else:
            missed.add(c.key)
        conds = order.setdefault((c.block, c.view, c.row, c.source), [])
        if c.cond not in conds:
            conds.append(c.cond)
    added = []
    for block in blocks:
        led = load(block, folder)
        new = [k for k in dict.fromkeys(met) if k[0] == block and k not in missed
               and k[4] not in led.get(k[1:4], [])]
        if not new:
            continue
        for k in new:
            led.setdefault(k[1:4], []).append(k[4])
        added += new
        write(block, led, {k[1:]: v for k, v in order.items() if k[0] == block}, folder)
    return added


def write(block: str, led: dict, order: dict, folder: Path | None = None) -> Path:
    """The ledger as YAML, whole: views, rows and sources in the order the cells came (the
    spec's), conditions likewise, any the cells do not name kept after them."""
    views = {}
    for (v, r, s) in list(order) + list(led):
        if (v, r, s) in led:
            views.setdefault(v, {}).setdefault(r, {})[s] = None
    out = [HEADER.format(block=block)]
    for v, rows in views.items():
        out.append(f"{_scalar(v)}:")
        for r, srcs in rows.items():
            out.append(f"  {_scalar(r)}:")
            for s in SOURCES:
                if s in srcs:
                    conds = _ordered(led[(v, r, s)], order.get((v, r, s), []))
                    out.append(f"    {s}: [{', '.join(_scalar(c) for c in conds)}]")
    text = "\n".join(out) + "\n"
    if load_text(text) != {k: sorted(c) for k, c in led.items()}:
        raise NaptoError(f"the ledger of {block} does not read back as written")
    return write_whole(path_of(block, folder), text)


def _scalar(x: str) -> str:
    """A plain YAML scalar where it reads back as the same string, else a quoted one."""
    try:
        plain = yaml.safe_load(f"[{x}]") == [x]
    except yaml.YAMLError:
        plain = False
    return x if plain else '"' + x.replace("\\", "\\\\").replace('"', '\\"') + '"'


def load_text(text: str) -> dict:
    data = yaml.safe_load(text) or {}
    return {(v, r, s): sorted(c) for v, rows in data.items() for r, per in rows.items() for s, c in per.items()}
