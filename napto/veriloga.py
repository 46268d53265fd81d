"""Compile a block's Verilog-A view with OpenVAF and wrap it as the block's subcircuit."""
from __future__ import annotations

import hashlib
import re
import shutil
import subprocess
from pathlib import Path

from .errors import NaptoError
from .files import temp_beside
from .pdk import BUILD


def compile_va(source: Path) -> Path:
    """source.va -> build/veriloga/source_<key>.osdi, the key a hash of the source and the
    compiler: a changed source or compiler makes a new file; compiled under a unique temporary
    name and renamed, so processes never collide."""
    exe = shutil.which("openvaf")
    if not exe:
        raise NaptoError("openvaf is not on PATH")
    if not source.is_file():
        raise NaptoError(f"Verilog-A source {source} not found")
    key = hashlib.sha256(source.read_bytes() + b"\0" + Path(exe).resolve().read_bytes()[:1 << 20]
                         ).hexdigest()[:12]
    out = BUILD / "veriloga" / f"{source.stem}_{key}.osdi"
    if out.is_file():
        return out
    tmp = temp_beside(out)
    p = subprocess.run([exe, str(source), "-o", str(tmp)], capture_output=True, text=True,
                       stdin=subprocess.DEVNULL)
    if p.returncode != 0 or not tmp.is_file() or tmp.stat().st_size == 0:
        tmp.unlink(missing_ok=True)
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
