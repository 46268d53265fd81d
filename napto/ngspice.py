"""Run ngspice decks in batch and read back their results.

One runner for every command: a deck is composed from the trimmed model include,
the block netlist, a settings block and a bench file, written into a new folder of
this process's own (napto.files.run_folder), and run as `ngspice -b` with one thread
and the iteration limits of LIMITS: a run is bounded by counts (iterations, steps,
the transient's simulated length), never by seconds.  Benches report scalars as lines
``RES key=value key=value ...`` and curves with ``wrdata``.  Anything that is
not a clean run (non-zero exit, an error line, a convergence failure, a
missing RES line) raises SimulationError: it is never read as a number.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .errors import NaptoError, SimulationError
from .files import run_folder
from .pdk import BUILD, REPO, trimmed_include

SPICEINIT = REPO / "blocks" / ".spiceinit"
# ngspice's own count limits, stated in every deck: Newton iterations of an operating point
# (itl1), of a DC sweep point (itl2) and of a transient time point (itl4); gmin and source
# stepping (1: ngspice's adaptive stepping, itself bounded). A run that exceeds them stops with
# "no convergence" or "timestep too small", which the runner reports as a failed simulation.
LIMITS = {"itl1": 100, "itl2": 50, "itl4": 10, "gminsteps": 1, "srcsteps": 1}
# the seed of a deck on a local-mismatch corner (<proc>_mm) unless the caller states another
# (the spec files state it too: conditions.mm_seed); without it ngspice seeds from its process id
MM_SEED = 1
FATAL = re.compile(r"(no convergence|timestep too small|singular matrix|"
                   r"simulation\(s\) aborted|fatal error|out of bounds|could not find|unknown subckt|"
                   r"^error|\berror:)", re.I | re.M)
HARMLESS = re.compile(r"(warning|error on line 0|Note:)", re.I)


@dataclass
class Run:
    """One finished simulation: its folder, its RES records and its log."""
    name: str
    folder: Path
    records: list = field(default_factory=list)
    log: str = ""
    seconds: float = 0.0

    def data(self, fname: str):
        """Columns of a wrdata file (with vector names on the first line)."""
        import numpy as np
        path = self.folder / fname
        if not path.is_file():
            raise SimulationError(f"{self.name}: the bench wrote no {fname}")
        return np.loadtxt(path, skiprows=1, ndmin=2)


def ngspice_exe() -> str:
    exe = shutil.which("ngspice")
    if not exe:
        raise NaptoError("ngspice is not on PATH")
    return exe


def _fmt(v) -> str:
    if isinstance(v, (list, tuple)):
        return "( " + " ".join(_fmt(x) for x in v) + " )"
    if isinstance(v, float):
        return f"{v:.6g}"
    return str(v)


def header(block_netlist: Path, title: str, corner: str, temp: float, params: dict,
           sizes: Path | None = None, full_library: bool = False) -> list:
    """Title, models, block sizes and netlist, temperature and bench parameters.

    full_library: load the kit's whole sky130.lib.spice section instead of the
    trimmed include (the slow, naive way; used by the engine benchmark)."""
    from .pdk import full_library as _full
    models = f'.lib "{_full()}" {corner}' if full_library else f'.include "{trimmed_include(corner)}"'
    lines = [f"* napto: {title}, corner {corner}, {temp} C", models,
             ".options " + " ".join(f"{k}={v}" for k, v in LIMITS.items())]
    if sizes is not None:
        lines.append(f'.include "{sizes}"')
    lines += [f'.include "{block_netlist}"', f".temp {temp}"]
    lines += [f".param {k}={_fmt(v)}" for k, v in params.items()]
    return lines


def compose(block_netlist: Path, bench: Path, corner: str, temp: float,
            params: dict, settings: dict, fixture: Path | None = None,
            sizes: Path | None = None, pre: list | None = None, bench_edit=None,
            seed: int | None = None) -> str:
    """The text of a runnable deck (*pre*: control commands run first, e.g. pre_osdi). On a
    local-mismatch corner the circuit is re-read with a stated seed (*seed*, else MM_SEED)
    before any analysis, so the sample is the same on every run."""
    lines = header(block_netlist, f"{bench.stem} of {block_netlist.stem}", corner, temp, params, sizes)
    if fixture is not None:
        lines.append(f'.include "{fixture}"')
    lines.append(".control")
    lines += list(pre or [])
    if corner.endswith("_mm"):
        lines += [f"setseed {MM_SEED if seed is None else seed}", "mc_source"]
    lines += [f"set {k} = {_fmt(v)}" for k, v in settings.items()]
    lines.append(".endc")
    text = bench.read_text()
    lines.append(bench_edit(text) if bench_edit else text)
    lines.append(".end")
    return "\n".join(lines) + "\n"


PARAM = re.compile(r"([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?=\s|$)")


def deck_params(text: str) -> dict:
    """The numeric `.param name=value` assignments of a deck (expressions are left out);
    a later assignment of a name wins, as in ngspice."""
    out = {}
    for line in text.splitlines():
        if line[:7].lower() == ".param ":
            out.update({k: float(v) for k, v in PARAM.findall(line[7:])})
    return out


def _parse_records(log: str) -> list:
    recs = []
    for line in log.splitlines():
        if line.startswith("RES "):
            rec = {}
            for tok in line[4:].split():
                if "=" in tok:
                    k, v = tok.split("=", 1)
                    rec[k] = v
            recs.append(rec)
    return recs


def tool_env() -> dict:
    """The environment napto's tools run in: HOME is a folder of napto's own under build/, so no
    tool reads or writes the user's dotfiles (ngspice's ~/.spiceinit, xschem's ~/.xschem, ...)."""
    home = BUILD / "home"
    (home / ".xschem").mkdir(parents=True, exist_ok=True)
    return {**os.environ, "HOME": str(home), "OMP_NUM_THREADS": "1"}


def run_deck(name: str, text: str) -> Run:
    """Write *text* to a new run folder (deck.spice, beside the shared .spiceinit), run it,
    check it, parse it."""
    folder = run_folder(name)
    (folder / "deck.spice").write_text(text)
    shutil.copy(SPICEINIT, folder / ".spiceinit")
    t0 = time.time()
    p = subprocess.run([ngspice_exe(), "-b", "deck.spice"], cwd=folder, capture_output=True,
                       text=True, stdin=subprocess.DEVNULL, env=tool_env())
    log = p.stdout + p.stderr
    (folder / "ngspice.log").write_text(log)
    run = Run(name, folder, _parse_records(log), log, time.time() - t0)
    bad = [ln for ln in log.splitlines() if FATAL.search(ln) and not HARMLESS.search(ln)]
    if p.returncode != 0 or bad:
        why = bad[0].strip() if bad else f"exit code {p.returncode}"
        raise SimulationError(f"{name}: simulation failed ({why}); log in {folder / 'ngspice.log'}")
    for rec in run.records:
        for k, v in rec.items():
            if v == "" or v.lower() in ("nan", "inf", "-inf"):
                raise SimulationError(f"{name}: measurement '{k}' failed (no value); "
                                      f"log in {folder / 'ngspice.log'}")
    return run


def run_many(jobs: list, workers: int | None = None, progress=None) -> list:
    """Run (name, text) pairs in parallel; results in the order given.

    A failed deck is returned as its SimulationError, so the caller reports it
    against the rows it feeds instead of losing the other corners.
    """
    from .engine import cores
    workers = workers or max(1, min(len(jobs), cores()))

    def one(job):
        try:
            return run_deck(*job)
        except SimulationError as e:
            return e

    out = []
    with ThreadPoolExecutor(workers) as ex:
        for i, r in enumerate(ex.map(one, jobs)):
            out.append(r)
            if progress:
                progress(i + 1, len(jobs), jobs[i][0])
    return out


def num(rec: dict, key: str, where: str = "") -> float:
    try:
        return float(rec[key])
    except (KeyError, ValueError):
        raise SimulationError(f"{where}: no numeric '{key}' in the bench output")
