"""Load a block's spec.yaml and judge measured values against it.

A row's limit is the specification's figure (or, for a project row, the figure it was first given):
it never changes, and there is no 'revised' escape.  Every value a row is judged on must be a
finite number: a NaN, an infinity or a missing value anywhere in a worst-of list fails the row
("no number"), it is never skipped.
"""
from __future__ import annotations

import math
from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import NaptoError

REQUIRED = ("id", "name", "brief", "measure", "unit", "limit", "bench", "corners")
# where a row is judged: at every condition, only where the supply is the nominal one (the
# supply row: the +-5 % supply corners are judged by every other row there), or only by the
# Monte Carlo at the spec's conditions.mc (a row judged across sections: fp_match)
ROW_CORNERS = ("all", "nominal_supply", "mc")
# how a row reads a figure measured at every VC of the spec's grid (over_vc):
#   min / max  the lowest / highest value over the grid (the tuning range's ends)
#   every      the worst value over the grid
#   band       the worst value over the VCs whose fp lies in the tuning band (the others are
#              not judged; which they are is held against the fp of the same report)
# A VC of the grid with no figure (not an all-pass, no oscillation) fails the row at that
# condition. A row without over_vc takes one value or a list that is not per VC.
OVER_VC = ("min", "max", "every", "band")


def load(path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise NaptoError(f"spec file {path} not found")
    try:
        spec = yaml.safe_load(path.read_text())
    except yaml.YAMLError as e:
        raise NaptoError(f"{path}: not valid YAML ({str(e).splitlines()[0]})")
    if not isinstance(spec, dict) or "rows" not in spec or "conditions" not in spec:
        raise NaptoError(f"{path}: needs 'conditions' and 'rows'")
    for i, row in enumerate(spec["rows"]):
        missing = [k for k in REQUIRED if k not in row]
        if missing:
            raise NaptoError(f"{path}: row {row.get('id', i + 1)} lacks {', '.join(missing)}")
        lim = row["limit"]
        if not isinstance(lim, dict) or not ({"min", "max"} & set(lim)) or set(lim) - {"min", "max"}:
            raise NaptoError(f"{path}: row {row['id']} limit needs min and/or max (and nothing else)")
        if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in lim.values()):
            raise NaptoError(f"{path}: row {row['id']} limit is not a number")
        if "revised" in row:
            raise NaptoError(f"{path}: row {row['id']} carries 'revised': a limit never changes "
                             "(the specification's figure, or a project row's first figure, is the limit)")
        if row["corners"] not in ROW_CORNERS:
            raise NaptoError(f"{path}: row {row['id']} corners must be one of {', '.join(ROW_CORNERS)}")
        if row.get("over_vc", "every") not in OVER_VC:
            raise NaptoError(f"{path}: row {row['id']} over_vc must be one of {', '.join(OVER_VC)}")
    return spec


class PerVC(dict):
    """A figure measured at each VC of the grid: {vc: number, None (not judged there: the VC's
    fp lies outside the tuning band) or the exception that says why that VC has no figure}."""

    def failures(self) -> list:
        return [(vc, v) for vc, v in sorted(self.items()) if isinstance(v, Exception)]


def vc_key(vc) -> str:
    """A VC as a report's key: '0.5', '0.525' (four decimals at most)."""
    return f"{round(float(vc), 4):g}"


def per_vc_values(row: dict, pv: PerVC):
    """The values of a per-VC figure that *row* judges, or the Verdict that fails it: a VC with
    no figure, a VC left unjudged by a row that is not a band row, or no VC at all."""
    bad = pv.failures()
    if bad:
        vc, e = bad[0]
        more = f" (and {len(bad) - 1} more VC)" if len(bad) > 1 else ""
        return Verdict(None, None, False, f"VC {vc_key(vc)}: {e}{more}")
    way = row.get("over_vc", "every")
    unjudged = [vc for vc, v in sorted(pv.items()) if v is None]
    if unjudged and way != "band":
        return Verdict(None, None, False, f"VC {vc_key(unjudged[0])}: not measured")
    vals = [v for _, v in sorted(pv.items()) if v is not None]
    if not vals:
        return Verdict(None, None, False, "no VC of the grid has fp inside the tuning band"
                       if way == "band" else "not measured at any VC")
    nums = [_number(v) for v in vals]
    if any(x is None for x in nums):
        return vals   # judged below: a value that is not a number fails the row
    if way == "min":
        return [min(nums)]
    if way == "max":
        return [max(nums)]
    return nums


@dataclass
class Verdict:
    value: float | None
    margin: float | None
    ok: bool
    error: str = ""


def _number(v) -> float | None:
    try:
        x = float(v)
    except (TypeError, ValueError):
        return None
    return x if math.isfinite(x) else None


def judge(row: dict, measured) -> Verdict:
    """Worst value of *measured* (a number, a list, or an exception) against the row's limit.
    Any value that is not a finite number (NaN, inf, None, anything else) fails the row."""
    if isinstance(measured, Exception):
        return Verdict(None, None, False, str(measured))
    if isinstance(measured, PerVC):
        measured = per_vc_values(row, measured)
        if isinstance(measured, Verdict):
            return measured
    if measured is None:
        return Verdict(None, None, False, "not measured")
    vals = list(measured) if isinstance(measured, (list, tuple)) else [measured]
    if not vals:
        return Verdict(None, None, False, "not measured (empty list)")
    nums = [_number(v) for v in vals]
    if any(x is None for x in nums):
        bad = next(v for v, x in zip(vals, nums) if x is None)
        return Verdict(None, None, False, f"no number ({bad!r} among {len(vals)} value(s))")
    lim = row["limit"]
    best = None
    for v in nums:
        margins = []
        if "min" in lim:
            margins.append(v - lim["min"])
        if "max" in lim:
            margins.append(lim["max"] - v)
        m = min(margins)
        if best is None or m < best[1]:
            best = (v, m)
    v, m = best
    return Verdict(v, m, m >= 0)


def applies(row: dict, label: str) -> bool:
    """Whether *row* is judged at the condition *label* (proc[@TEMPC][@VDDV]) by napto check."""
    if row["corners"] == "mc":
        return False
    return row["corners"] == "all" or not label.endswith("V")


def limit_text(row: dict) -> str:
    lim = row["limit"]
    if "min" in lim and "max" in lim:
        return f"= {lim['min']:g}" if lim["min"] == lim["max"] else f"{lim['min']:g} .. {lim['max']:g}"
    if "min" in lim:
        return f">= {lim['min']:g}"
    return f"<= {lim['max']:g}"


def row_verdicts(row: dict, results: dict, labels: list) -> dict:
    """{label: Verdict or None} of one row at each condition (None: the row is not judged there)."""
    return {lab: judge(row, results.get(lab, {}).get(row["measure"])) if applies(row, lab) else None
            for lab in labels}


def table(spec: dict, results: dict, labels: list) -> tuple[str, bool]:
    """The specification table as text, and whether every row passed at every corner."""
    head = ["row", "brief", "limit", "unit"] + labels + ["margin", "result"]
    lines, all_ok, notes = [], True, []
    for row in spec["rows"]:
        cells, worst, ok = [], None, True
        for lab, v in row_verdicts(row, results, labels).items():
            if v is None:
                cells.append("n/a")
                continue
            if v.error:
                cells.append("FAILED*")
                notes.append(f"  {row['id']} @ {lab}: {v.error}")
            else:
                cells.append(f"{v.value:.4g}{'' if v.ok else ' !'}")
                worst = v.margin if worst is None else min(worst, v.margin)
            ok &= v.ok
        all_ok &= ok
        verdict = "napto mc" if row["corners"] == "mc" else "pass" if ok else "FAIL"
        lines.append([row["id"], row["brief"], limit_text(row), row["unit"]] + cells +
                     ["-" if worst is None else f"{worst:+.3g}", verdict])
    widths = [max(len(str(r[i])) for r in [head] + lines) for i in range(len(head))]
    fmt = lambda r: "  ".join(str(c).ljust(w) for c, w in zip(r, widths))  # noqa: E731
    out = [fmt(head), fmt(["-" * w for w in widths])] + [fmt(r) for r in lines]
    if any(r["corners"] == "nominal_supply" for r in spec["rows"]) and any(lab.endswith("V") for lab in labels):
        out.append("n/a: a nominal-supply row at a supply corner (every other row is judged there)")
    if notes:
        out.append("simulations that failed (not read as numbers):")
        out += notes
    return "\n".join(out), all_ok
