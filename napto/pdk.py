"""Locate the SKY130 kit and build a trimmed, per-corner model include under build/.

The full ``sky130.lib.spice`` makes ngspice read the legacy includes of every
section; the trimmed include keeps only what the napto blocks instantiate:
the corner's parameter files, ``models_global``, the needed FET subcircuits,
the resistor, capacitor and diode model files, and the fixed-width
res_high_po wrappers.  It is generated from $PDK_ROOT at run time, never
committed.
"""
from __future__ import annotations

import hashlib
import os
import re
from pathlib import Path

from .errors import NaptoError

CORNERS = ("tt", "ss", "ff", "sf", "fs", "ll", "hh", "hl", "lh")
MM_CORNERS = tuple(c + "_mm" for c in CORNERS)
# What each condition label runs: the section of the kit's sky130.lib.spice of that name, whose
# (FET parameter set, resistor set, capacitor set) is this. ss/ff/sf/fs move the FETs only; the
# resistor/capacitor corners hh, ll, hl, lh (first letter: resistors, second: capacitors) keep tt
# FETs. A test reads the kit's sections and holds this table against them; `_mm` adds local
# mismatch to the same sets.
CORNER_MEANING = {
    "tt": ("tt", "nom", "nom"), "ss": ("ss", "nom", "nom"), "ff": ("ff", "nom", "nom"),
    "sf": ("sf", "nom", "nom"), "fs": ("fs", "nom", "nom"),
    "ll": ("tt", "low", "low"), "hh": ("tt", "high", "high"),
    "hl": ("tt", "high", "low"), "lh": ("tt", "low", "high"),
}
FETS = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt", "sky130_fd_pr__pfet_01v8_lvt",
        "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RES_WRAPPERS = ("0p35", "0p69", "1p41", "2p85", "5p73")

TRIM_VERSION = "2"   # what trimmed_include takes from the kit: change it when that changes

REPO = Path(__file__).resolve().parent.parent
BUILD = REPO / "build"


KIT = "sky130A"   # the one process kit napto's blocks are drawn on


def pdk_root() -> Path:
    kit = os.environ.get("PDK", KIT)
    if kit != KIT:
        raise NaptoError(f"PDK={kit}: napto's blocks are drawn on {KIT} only (unset PDK or set PDK={KIT})")
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise NaptoError("PDK_ROOT is not set: point it at the folder that holds sky130A")
    lib = Path(root) / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    if not lib.is_file():
        raise NaptoError(f"no sky130A model library under PDK_ROOT={root} (looked for {lib})")
    return Path(root)


def full_library() -> Path:
    return pdk_root() / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"


def check_corner(corner: str) -> str:
    if corner not in CORNERS + MM_CORNERS + ("mc",):
        raise NaptoError(f"unknown corner '{corner}' (known: {', '.join(CORNERS + MM_CORNERS)})")
    return corner


def _lib_section(text: str, corner: str) -> list[str]:
    m = re.search(rf"^\.lib {re.escape(corner)}\s*$(.*?)^\.endl {re.escape(corner)}\s*$",
                  text, re.M | re.S)
    if not m:
        raise NaptoError(f"section '{corner}' not found in {full_library()}")
    return m.group(1).splitlines()


def _subckt(text: str, name: str) -> str:
    m = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\s+{re.escape(name)}\s*$",
                  text, re.M | re.S | re.I)
    if not m:
        raise NaptoError(f"subcircuit {name} not found in the kit's models")
    return m.group(0)


_TRIMMED: dict = {}


def trimmed_include(corner: str) -> Path:
    """Return the path of the trimmed include for *corner*, generating it when its inputs changed.

    Its name carries a content key of what it is made from (the kit's library, FET and resistor
    model files, and what this generator takes from them), so a changed input makes a new file;
    it is written under a unique temporary name and renamed, so processes never collide."""
    check_corner(corner)
    if corner in _TRIMMED and _TRIMMED[corner].is_file():
        return _TRIMMED[corner]
    lib = full_library()
    cont = lib.parent / "continuous"
    res_path = lib.parent / "rescap" / "sky130_fd_pr__model__res.model.spice"
    lib_text, fet_text, res_model = lib.read_text(), (cont / "models_fet.spice").read_text(), res_path.read_text()
    key = hashlib.sha256("\0".join([lib_text, fet_text, res_model, corner, repr(FETS), repr(RES_WRAPPERS),
                                     TRIM_VERSION]).encode()).hexdigest()[:12]
    out = BUILD / "models" / f"sky130_{corner}_{key}.spice"
    if out.is_file():
        _TRIMMED[corner] = out
        return out
    lines = [f"* napto trimmed SKY130 model include, corner {corner}, generated from {lib} (key {key})"]
    for line in _lib_section(lib_text, corner):
        s = line.strip()
        if s.startswith(".param"):
            lines.append(s)
        elif s.startswith(".include continuous/"):
            fname = s.split()[1].split("/", 1)[1]
            if fname == "models_fet.spice":
                lines += [_subckt(fet_text, f) for f in FETS]
            elif fname == "models_bjt.spice":
                continue
            else:
                lines.append(f'.include "{cont / fname}"')
    lines += [_subckt(res_model, f"sky130_fd_pr__res_high_po_{w}") for w in RES_WRAPPERS]
    lines += [_subckt(res_model, f"sky130_fd_pr__res_xhigh_po_{w}") for w in RES_WRAPPERS]
    from .files import write_whole
    _TRIMMED[corner] = write_whole(out, "\n".join(lines) + "\n")
    return out
