"""Where a napto process writes.

Runs: each process owns one folder under build/run/ (made once, named by a fresh temporary
name, never shared by name) and each run (an ngspice deck, an engine worker, a planted fault)
gets its own new folder inside it, so two napto commands in one checkout never touch each
other's decks. Shared products (reports, the trimmed model include, compiled Verilog-A, plots)
are written to a unique temporary file beside their place and renamed: whole or not at all,
and two writers never share a temporary name.

Results and products. A result is what a command reports about the design: the check, agreement,
Monte-Carlo, planted-fault and layout (DRC, LVS) verdicts that `napto unmet` reads, the unmet list
itself, and the fit, oscillator and sizing reports with their plots. All of them go to one
folder, results_folder(): build/ unless the environment variable NAPTO_RESULTS names another.
A run that is not the design's own (the test suite, which plants wrong figures on purpose)
points it elsewhere, so the unmet list never takes that run's verdicts for the design's.
A product is what one command makes for another to read as its input, the same whoever asks for
it: the drawn layout and its extraction (build/layout/), the trimmed model include
(build/models/), the compiled Verilog-A (build/veriloga/), the run folders (build/run/) and the
tools' HOME (build/home/). Products stay under build/ for every run, the tests' too: they carry
no verdict, and each is content-keyed or written whole, so a reader never sees another's half.
"""
from __future__ import annotations

import os
import re
import tempfile
import threading
from pathlib import Path

from .pdk import BUILD, REPO

RESULTS_VARIABLE = "NAPTO_RESULTS"
# the folders of a results folder that hold results; the layout's verdicts are the files
# LAYOUT_VERDICTS in layout/<block>/ (the block's drawn layout itself is a product, under build/)
RESULT_FOLDERS = ("check", "agree", "mc", "faults", "unmet", "fit", "osc", "size")
LAYOUT_VERDICTS = ("drc.json", "lvs.json", "lef.json")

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


def results_folder() -> Path:
    """The folder every result is written to, and `napto unmet` reads: $NAPTO_RESULTS (a path,
    taken from the current folder when relative) or, when that is unset or empty, build/."""
    named = os.environ.get(RESULTS_VARIABLE, "").strip()
    return Path(named).expanduser().resolve() if named else BUILD


def rel(path) -> str:
    """A path as a message shows it: from the project's root when inside it, else whole."""
    try:
        return str(Path(path).resolve().relative_to(REPO))
    except ValueError:
        return str(path)


def result_files(root) -> list:
    """Every result file under the results folder *root*."""
    root = Path(root)
    files = [p for d in RESULT_FOLDERS for p in (root / d).rglob("*") if p.is_file()]
    files += [p for name in LAYOUT_VERDICTS for p in (root / "layout").glob(f"*/{name}") if p.is_file()]
    return sorted(files)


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
