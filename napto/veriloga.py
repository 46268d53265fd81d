"""Compile a block's Verilog-A view with OpenVAF and wrap it as the block's subcircuit."""
from __future__ import annotations

import re
import shutil
import subprocess
from pathlib import Path

from .errors import NaptoError
from .pdk import BUILD


def compile_va(source: Path) -> Path:
    """source.va -> build/veriloga/source.osdi (recompiled when the source is newer)."""
    exe = shutil.which("openvaf")
    if not exe:
        raise NaptoError("openvaf is not on PATH")
    if not source.is_file():
        raise NaptoError(f"Verilog-A source {source} not found")
    out = BUILD / "veriloga" / (source.stem + ".osdi")
    if out.is_file() and out.stat().st_mtime >= source.stat().st_mtime:
        return out
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_suffix(".tmp.osdi")
    p = subprocess.run([exe, str(source), "-o", str(tmp)], capture_output=True, text=True)
    if p.returncode != 0 or not tmp.is_file():
        text = re.sub(r"\x1b\[[0-9;]*m", "", p.stderr + p.stdout)   # no colour codes
        msg = [ln for ln in text.splitlines() if "error" in ln.lower()]
        raise NaptoError(f"OpenVAF could not compile {source.name}: "
                         f"{msg[0].strip() if msg else 'exit ' + str(p.returncode)}")
    tmp.replace(out)
    return out


def wrapper(name: str, ports: list, module: str, params: dict, path: Path) -> Path:
    """A subcircuit *name* with *ports* holding one OSDI instance of *module* (ports in the
    module's order are given by the caller)."""
    card = " ".join(f"{k}={v:.9g}" for k, v in params.items())
    text = (f"* behavioural view of {name}: OSDI module {module} (napto)\n"
            f".model {name}_va_model {module} {card}\n"
            f".subckt {name} {' '.join(ports[0])}\n"
            f"N1 {' '.join(ports[1])} {name}_va_model\n"
            f".ends {name}\n")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path
