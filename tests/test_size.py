"""`napto size`: reproducible with any --jobs, survives a killed worker, refuses bad input."""
import os
import signal
import subprocess
import sys
import threading
import time

import pytest

from conftest import needs_ngspice
from napto.blocks import apf
from napto.conditions import parse
from napto.engine import Pool
from napto.files import results_folder
from napto.pdk import REPO


def size(*args, env=None):
    e = dict(os.environ, **(env or {}))
    return subprocess.run([sys.executable, "-m", "napto", "size", *args], capture_output=True,
                          text=True, cwd=REPO, env=e)


def best_block(out):
    return out.split("best design:", 1)[1].split("wrote", 1)[0]


@needs_ngspice
def test_same_seed_same_design_any_jobs():
    a = size("--trials", "10", "--seed", "7", "--jobs", "1")
    b = size("--trials", "10", "--seed", "7", "--jobs", "3")
    assert a.returncode == 0 and b.returncode == 0, a.stderr + b.stderr
    assert best_block(a.stdout) == best_block(b.stdout)
    assert (results_folder() / "size" / "apf_params.spice").is_file()
    assert (results_folder() / "size" / "history.png").stat().st_size > 1000


@needs_ngspice
def test_moo_runs_and_writes_pareto():
    p = size("--trials", "12", "--seed", "1", "--moo", "--jobs", "2")
    assert p.returncode == 0, p.stderr
    assert (results_folder() / "size" / "pareto.png").is_file()


@needs_ngspice
def test_killed_worker_is_restarted_and_task_retried():
    spec = apf.load_spec()
    tt = parse("tt", 0.9)
    cmds = apf.engine_commands(spec, apf.vc_grid(spec, True))
    tasks = [("tt", {"apf_wb": 600.0 + 50 * i, "apf_nfb": 12.0 + i}, cmds,
              lambda r: [x.get("idd") for x in r.records if "idd" in x][0], f"t{i}") for i in range(12)]
    ref_pool = Pool(lambda k: apf.engine_deck(tt, spec), jobs=2)
    ref = ref_pool.map(tasks)
    ref_pool.close()

    pool = Pool(lambda k: apf.engine_deck(tt, spec), jobs=2)
    killed = []

    def killer():
        for _ in range(400):
            w = pool.workers[0]
            if w is not None and w.proc is not None and w.proc.poll() is None:
                time.sleep(0.05)
                os.kill(w.proc.pid, signal.SIGKILL)
                killed.append(w.proc.pid)
                return
            time.sleep(0.01)
    th = threading.Thread(target=killer)
    th.start()
    got = pool.map(tasks)
    th.join()
    pool.close()
    assert killed, "the test did not kill a worker"
    assert pool.restarts >= 1
    assert got == ref


@needs_ngspice
def test_a_worker_that_exits_fails_the_task_not_the_batch(tmp_path):
    """A worker whose ngspice exits at once (here a stand-in that quits) is restarted, the task
    retried once and then reported failed; the pool and the other tasks go on. No clock."""
    fake = tmp_path / "exits"
    fake.write_text("#!/bin/sh\nexit 3\n")
    fake.chmod(0o755)
    spec = apf.load_spec()
    tt = parse("tt", 0.9)
    pool = Pool(lambda k: apf.engine_deck(tt, spec), jobs=1, exe=str(fake))
    res = pool.map([("tt", {}, "op", lambda r: r.records, "exits")])
    pool.close()
    assert isinstance(res[0], Exception) and "failed twice" in str(res[0]) and pool.restarts == 2


@needs_ngspice
def test_a_worker_that_answers_garbage_fails_the_task_not_the_batch(tmp_path):
    """A worker answering with what is no bench output: the task is reported failed (never read
    as a number); the tasks before and after it, answered properly, are read."""
    spec = apf.load_spec()
    tt = parse("tt", 0.9)
    pool = Pool(lambda k: apf.engine_deck(tt, spec), jobs=1)

    def numbers(run):
        return {k: float(v) for r in run.records for k, v in r.items()}
    ok = ("tt", {}, "op\necho \"RES a=1\"", numbers, "fine")
    garbage = ("tt", {}, "echo \"RES a=#garbage#\"", numbers, "garbage")
    res = pool.map([ok, garbage, ok])
    pool.close()
    assert res[0] == res[2] == {"a": 1.0}
    assert isinstance(res[1], Exception) and "could not read" in str(res[1])


@pytest.mark.parametrize("args,words", [
    (["--trials", "0"], "--trials must be at least 1"),
    (["--seed", "-1"], "--seed must not be negative"),
    (["--jobs", "0"], "--jobs must be at least 1"),
    (["--trails", "5"], "unrecognized arguments"),
    (["--trials", "many"], "invalid int value"),
])
def test_bad_input(args, words):
    p = size(*args)
    assert p.returncode == 2 and words in p.stderr and len(p.stderr.strip().splitlines()) == 1
    assert "Traceback" not in p.stderr


def test_spec_with_missing_row(tmp_path):
    text = apf.SPEC.read_text()
    start = text.index("  - id: gain_flatness")
    end = text.index("  - id: phase_fp")
    bad = tmp_path / "spec.yaml"
    bad.write_text(text[:start] + text[end:])
    out = results_folder() / "size" / "apf_params.spice"
    before = out.stat().st_mtime if out.exists() else None
    p = size("--trials", "4", "--spec", str(bad))
    assert p.returncode == 2 and "lacks row(s) gain_flatness" in p.stderr
    assert (out.stat().st_mtime if out.exists() else None) == before  # nothing half-written


def test_ngspice_missing(tmp_path):
    p = size("--trials", "4", env={"PATH": str(tmp_path)})
    assert p.returncode == 2 and "ngspice is not on PATH" in p.stderr
