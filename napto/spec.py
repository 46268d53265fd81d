"""Load a block's spec.yaml and judge measured values against it."""
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import yaml

from .errors import NaptoError

REQUIRED = ("id", "name", "brief", "measure", "unit", "limit", "bench", "corners")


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
        if not isinstance(lim, dict) or not ({"min", "max"} & set(lim)):
            raise NaptoError(f"{path}: row {row['id']} limit needs min and/or max")
    return spec


@dataclass
class Verdict:
    value: float | None
    margin: float | None
    ok: bool
    error: str = ""


def judge(row: dict, measured) -> Verdict:
    """Worst value of *measured* (a number, a list, or an exception) against the row's limit."""
    if isinstance(measured, Exception):
        return Verdict(None, None, False, str(measured))
    if measured is None:
        return Verdict(None, None, False, "not measured")
    vals = measured if isinstance(measured, (list, tuple)) else [measured]
    lim = row["limit"]
    best = None
    for v in vals:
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


def limit_text(row: dict) -> str:
    lim = row["limit"]
    if "min" in lim and "max" in lim:
        s = f"{lim['min']:g} .. {lim['max']:g}"
    elif "min" in lim:
        s = f">= {lim['min']:g}"
    else:
        s = f"<= {lim['max']:g}"
    return s + (" *" if "revised" in row else "")


def table(spec: dict, results: dict, labels: list) -> tuple[str, bool]:
    """The specification table as text, and whether every row passed at every corner."""
    head = ["row", "brief", "limit", "unit"] + labels + ["margin", "result"]
    lines, all_ok, notes = [], True, []
    for row in spec["rows"]:
        cells, worst, ok = [], None, True
        for lab in labels:
            v = judge(row, results.get(lab, {}).get(row["measure"]))
            if v.error:
                cells.append("FAILED*")
                notes.append(f"  {row['id']} @ {lab}: {v.error}")
            else:
                cells.append(f"{v.value:.4g}{'' if v.ok else ' !'}")
                worst = v.margin if worst is None else min(worst, v.margin)
            ok &= v.ok
        all_ok &= ok
        lines.append([row["id"], row["brief"], limit_text(row), row["unit"]] + cells +
                     ["-" if worst is None else f"{worst:+.3g}", "pass" if ok else "FAIL"])
    widths = [max(len(str(r[i])) for r in [head] + lines) for i in range(len(head))]
    fmt = lambda r: "  ".join(str(c).ljust(w) for c, w in zip(r, widths))
    out = [fmt(head), fmt(["-" * w for w in widths])] + [fmt(r) for r in lines]
    if any("revised" in r for r in spec["rows"]):
        out.append("* limit revised from the brief's figure: see the row's 'revised' reason")
    if notes:
        out.append("simulations that failed (not read as numbers):")
        out += notes
    return "\n".join(out), all_ok
