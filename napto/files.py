"""Where a napto process writes.

Runs: each process owns one folder under build/run/ (made once, named by a fresh temporary
name, never shared by name) and each run (an ngspice deck, an engine worker, a planted fault)
gets its own new folder inside it, so two napto commands in one checkout never touch each
other's decks. Shared products (reports, the trimmed model include, compiled Verilog-A, plots)
are written to a unique temporary file beside their place and renamed: whole or not at all,
and two writers never share a temporary name.
"""
from __future__ import annotations

import os
import re
import tempfile
import threading
from pathlib import Path

from .pdk import BUILD

_root: Path | None = None
_lock = threading.Lock()


def run_root() -> Path:
    """This process's own folder under build/run/."""
    global _root
    with _lock:
        if _root is None or not _root.is_dir():
            base = BUILD / "run"
            base.mkdir(parents=True, exist_ok=True)
            _root = Path(tempfile.mkdtemp(prefix=f"p{os.getpid()}-", dir=base))
        return _root


def run_folder(name: str) -> Path:
    """A new folder for one run, inside this process's run root."""
    safe = re.sub(r"[^\w.@+-]", "_", name)[:80]
    return Path(tempfile.mkdtemp(prefix=safe + "-", dir=run_root()))


def write_whole(path, data) -> Path:
    """Write *data* (str or bytes) to *path* whole: a unique temporary file beside it, then a rename."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(fd, "wb") as f:
            f.write(data.encode() if isinstance(data, str) else data)
        os.replace(tmp, path)
    except BaseException:
        Path(tmp).unlink(missing_ok=True)
        raise
    return path


def temp_beside(path) -> Path:
    """A unique temporary name beside *path* with the same suffix (for tools that write a file
    themselves); rename it into place with os.replace when it is complete."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fd, tmp = tempfile.mkstemp(prefix=f".{path.stem}.", suffix=path.suffix, dir=path.parent)
    os.close(fd)
    return Path(tmp)
