"""Persistent ngspice workers for many candidates (sizing, Monte Carlo, benchmarks).

Each worker is one `ngspice -p` process holding a deck (trimmed models, block
netlist, fixtures) in memory.  A task sends `alterparam` lines, `reset` and the
body of one or more bench control scripts; the worker reads the output up to a
sentinel.  The caller's `parse` runs in the worker's thread right after its task
(the bench's wrdata files live in the worker's folder until the next task).

A worker that dies, or answers with something that is not a bench's output, is
restarted and its task retried once; a second failure is returned as a
SimulationError for that task, and the batch goes on. No limit is in seconds: each
worker's ngspice runs with its iteration limits (napto.ngspice.LIMITS), and each
worker has its own new run folder (napto.files.run_folder).
"""
from __future__ import annotations

import os
import queue
import shutil
import subprocess
import threading
import time
from pathlib import Path

from .errors import NaptoError, SimulationError
from .files import run_folder
from .ngspice import FATAL, HARMLESS, SPICEINIT, Run, _parse_records, ngspice_exe, tool_env

SENTINEL = "@@napto-done@@"


def control_body(bench: Path) -> str:
    """The commands between .control and .endc of a bench file."""
    text = bench.read_text()
    try:
        return text.split(".control", 1)[1].split(".endc", 1)[0]
    except IndexError:
        raise NaptoError(f"{bench}: no .control section")


def cores() -> int:
    """Cores this process may use (respects taskset / CPU affinity)."""
    try:
        return len(os.sched_getaffinity(0)) or 1
    except AttributeError:
        return os.cpu_count() or 1


class Worker:
    def __init__(self, name: str, deck: str, exe: str | None = None):
        self.name, self.deck, self.exe = name, deck, exe
        self.proc = None
        self.start()

    def start(self):
        self.close()
        self.folder = run_folder(f"engine_{self.name}")
        (self.folder / "deck.spice").write_text(self.deck)
        shutil.copy(SPICEINIT, self.folder / ".spiceinit")
        self.proc = subprocess.Popen([self.exe or ngspice_exe(), "-p", "deck.spice"], cwd=self.folder,
                                     stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                     stderr=subprocess.STDOUT, text=True, bufsize=1, env=tool_env())
        self.lines = queue.Queue()
        threading.Thread(target=self._pump, args=(self.proc, self.lines), daemon=True).start()
        self._exchange("", "load")  # wait for the deck to be parsed

    @staticmethod
    def _pump(proc, q):
        for line in proc.stdout:
            q.put(line.rstrip("\n"))
        q.put(None)

    def _exchange(self, commands: str, what: str) -> str:
        try:
            self.proc.stdin.write(commands + f"\necho {SENTINEL}\n")
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError):
            raise SimulationError(f"{self.name}: ngspice worker died before {what}")
        out = []
        while True:
            line = self.lines.get()   # ngspice ends every task: its own iteration limits bound it
            if line is None:
                raise SimulationError(f"{self.name}: ngspice worker died in {what}")
            if line.strip() == SENTINEL:
                return "\n".join(out)
            out.append(line)

    def run(self, params: dict, commands: str, what: str) -> Run:
        alter = "".join(f"alterparam {k}={v:.9g}\n" for k, v in params.items())
        t0 = time.time()
        log = self._exchange(alter + ("reset\n" if params else "") + commands, what)
        bad = [ln for ln in log.splitlines() if FATAL.search(ln) and not HARMLESS.search(ln)]
        if bad:
            raise SimulationError(f"{what}: simulation failed ({bad[0].strip()})")
        run = Run(what, self.folder, _parse_records(log), log, time.time() - t0)
        for rec in run.records:
            for k, v in rec.items():
                if v == "" or v.lower() in ("nan", "inf", "-inf"):
                    raise SimulationError(f"{what}: measurement '{k}' failed (no value)")
        return run

    def close(self):
        if self.proc and self.proc.poll() is None:
            try:
                self.proc.stdin.write("quit\n")
                self.proc.stdin.flush()
                self.proc.stdin.close()
                self.proc.wait()
            except Exception:
                self.proc.kill()
                self.proc.wait()
        self.proc = None


class Pool:
    """N workers; a task is (key, params, commands, parse).

    *deck_for(key)* gives the deck a worker must hold for a task's key (e.g. the
    corner); a worker whose deck differs is restarted with the new one.
    """

    def __init__(self, deck_for, jobs: int | None = None, exe: str | None = None):
        if jobs is not None and jobs < 1:
            raise NaptoError("--jobs must be at least 1")
        self.deck_for, self.exe = deck_for, exe
        self.jobs = jobs or cores()
        self.workers: list = [None] * self.jobs
        self.keys: list = [None] * self.jobs
        self.restarts = 0

    def _worker(self, slot: int, key) -> Worker:
        if self.workers[slot] is None or self.keys[slot] != key:
            if self.workers[slot] is not None:
                self.workers[slot].close()
            self.workers[slot] = Worker(f"w{slot}", self.deck_for(key), self.exe)
            self.keys[slot] = key
        return self.workers[slot]

    def _one(self, slot, task):
        key, params, commands, parse, what = task
        for attempt in (1, 2):
            try:
                w = self._worker(slot, key)
                run = w.run(params, commands, what)
            except SimulationError as e:
                if self.workers[slot] is not None and self.workers[slot].proc is not None \
                        and self.workers[slot].proc.poll() is None and "died" not in str(e) \
                        and "garbled" not in str(e):
                    return e  # the simulation itself failed: no retry, the worker is fine
                self.restarts += 1
                if self.workers[slot] is not None:
                    self.workers[slot].close()
                self.workers[slot] = None
                if attempt == 2:
                    return SimulationError(f"{what}: failed twice ({e})")
                continue
            try:
                return parse(run)
            except SimulationError as e:
                return e
            except Exception as e:  # a result the bench did not deliver in the expected form
                return SimulationError(f"{what}: could not read the result ({type(e).__name__}: {e})")

    def map(self, tasks: list, progress=None) -> list:
        """Results in task order (a failed task gives its SimulationError)."""
        results = [None] * len(tasks)
        todo = queue.Queue()
        for i, t in sorted(enumerate(tasks), key=lambda it: str(it[1][0])):
            todo.put(i)
        done = [0]
        lock = threading.Lock()

        def loop(slot):
            while True:
                try:
                    i = todo.get_nowait()
                except queue.Empty:
                    return
                try:
                    results[i] = self._one(slot, tasks[i])
                except Exception as e:  # never leave a hole: a task that broke is a failed task
                    results[i] = SimulationError(f"{tasks[i][4]}: {type(e).__name__}: {e}")
                with lock:
                    done[0] += 1
                    if progress:
                        progress(done[0], len(tasks))

        threads = [threading.Thread(target=loop, args=(s,)) for s in range(min(self.jobs, len(tasks)))]
        for t in threads:
            t.start()
        for t in threads:
            t.join()
        return results

    def close(self):
        for w in self.workers:
            if w is not None:
                w.close()
        self.workers = [None] * self.jobs
