"""Design keys: a short content key of everything that decides a reported figure.

A report (check, Monte Carlo, agreement, DRC, LVS, LEF, planted faults) carries the key of what it
was made on: the netlists and sizes, the benches, the spec's conditions and the code that
measures. `napto unmet` recomputes the key and lists a report whose key differs as stale, so a
figure made on another design, bench, condition set or measurement never counts. SPICE comment
lines are left out (a regenerated netlist whose comments moved is the same design); any other
change, code included, makes a new key.
"""
from __future__ import annotations

import hashlib
import json

import yaml

from .errors import NaptoError
from .pdk import REPO

APF = ["blocks/apf/apf.spice", "blocks/apf/apf_params.spice", "blocks/apf/bench",
       "blocks/apf/layout", "blocks/.spiceinit",
       "napto/blocks/apf.py", "napto/measure.py", "napto/ngspice.py", "napto/pdk.py", "napto/netlist.py",
       "napto/params.py", "napto/layout.py"]
OSC = ["blocks/osc/osc.spice", "blocks/osc/bench", "napto/blocks/osc.py", "napto/blocks/osc_model.py"]
LAYOUT = ["blocks/apf/apf.spice", "blocks/apf/apf_params.spice", "blocks/apf/layout", "napto/layout.py",
          "napto/params.py"]
# what decides each kind of report: files and folders of the tree, and the blocks whose spec
# conditions it runs under
WHAT = {
    "apf": (APF, ("apf",)),
    "osc": (APF + OSC, ("apf", "osc")),
    "mc": (APF + ["napto/montecarlo.py", "napto/engine.py"], ("apf",)),
    "agree": (APF + OSC + ["napto/agree.py", "napto/osc_agree.py", "napto/veriloga.py",
                           "blocks/apf/veriloga", "blocks/osc/veriloga", "blocks/apf/agree.yaml",
                           "napto/model"], ("apf", "osc")),
    "layout": (LAYOUT, ()),
    "faults": (APF + ["blocks/apf/faults.yaml", "napto/faults.py"], ("apf",)),
}


def _files(paths) -> list:
    out = []
    for p in paths:
        path = REPO / p
        if path.is_dir():
            out += sorted(f for f in path.rglob("*") if f.is_file() and "__pycache__" not in f.parts)
        elif path.is_file():
            out.append(path)
    return out


def _text(path) -> str:
    text = path.read_text()
    if path.suffix == ".spice" or path.name == ".spiceinit":
        text = "\n".join(ln for ln in text.splitlines() if not ln.startswith("*"))
    return text


def design_key(kind: str) -> str:
    """The key of one kind of report (apf, osc, mc, agree, layout, faults)."""
    if kind not in WHAT:
        raise NaptoError(f"no design key for '{kind}' (known: {', '.join(WHAT)})")
    paths, blocks = WHAT[kind]
    h = hashlib.sha256()
    for f in _files(sorted(set(paths))):
        h.update(str(f.relative_to(REPO)).encode() + b"\0" + _text(f).encode() + b"\0")
    for b in blocks:
        spec = yaml.safe_load((REPO / "blocks" / b / "spec.yaml").read_text())
        h.update(json.dumps(spec.get("conditions"), sort_keys=True).encode())
        # how each row reads its figure (measure, over_vc, corners) decides it too; limits do not
        h.update(json.dumps([{k: r.get(k) for k in ("id", "measure", "over_vc", "corners")}
                             for r in spec.get("rows", [])], sort_keys=True).encode())
    return h.hexdigest()[:12]
