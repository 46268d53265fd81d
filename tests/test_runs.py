"""Runs that never collide, limits by count, one thread, fixed seeds, and a wrong kit refused.

Two napto commands started at once in one checkout finish with the figures each gives alone; no
limit in napto or its tests is in seconds; every deck states ngspice's iteration limits and runs
one thread in a folder of its own; a local-mismatch corner has a stated seed; shared products
carry a content key."""
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from napto import ngspice, pdk
from napto.blocks import apf
from napto.conditions import parse
from napto.files import run_folder, run_root, write_whole
from napto.pdk import REPO


def napto_cmd(*args, env=None):
    return [sys.executable, "-m", "napto", *args]


def figures(text: str) -> list:
    """The lines of a command's output that carry figures (timings and progress left out)."""
    return [ln for ln in text.splitlines()
            if ln.strip() and not re.search(r"\bin \d+(\.\d+)? s\b|\[\d+/\d+\]|runs/s", ln)]


def test_two_commands_at_once_give_their_figures_alone():
    env = {**os.environ, "MPLBACKEND": "Agg"}
    check = napto_cmd("check", "--block", "apf", "--corners", "tt", "--short")
    faults = napto_cmd("faults", "--block", "apf")
    alone = [subprocess.run(c, capture_output=True, text=True, cwd=REPO, env=env, stdin=subprocess.DEVNULL)
             for c in (check, faults)]
    procs = [subprocess.Popen(c, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, cwd=REPO, env=env,
                              stdin=subprocess.DEVNULL) for c in (check, faults)]
    together = [p.communicate() for p in procs]
    assert [a.returncode for a in alone] == [1, 0]            # apf fails rows; every fault is caught
    assert [p.returncode for p in procs] == [1, 0], together[1][1]
    for a, (out, _) in zip(alone, together):
        assert figures(out) == figures(a.stdout)
        assert len(figures(out)) > 8


def test_run_folders_are_new_and_this_process_s_own():
    a, b = run_folder("same_name"), run_folder("same_name")
    assert a != b and a.parent == b.parent == run_root()
    assert run_root().parent == pdk.BUILD / "run" and f"p{os.getpid()}-" in run_root().name


def test_written_whole_or_not_at_all(tmp_path):
    target = tmp_path / "r.json"
    write_whole(target, "first")

    class Boom(str):
        def encode(self, *a):
            raise RuntimeError("interrupted")
    with pytest.raises(RuntimeError):
        write_whole(target, Boom("second"))
    assert target.read_text() == "first" and [p.name for p in tmp_path.iterdir()] == ["r.json"]


def test_no_limit_in_seconds():
    """Limits are counts (ngspice's iterations, steps, the simulated length), never seconds."""
    pattern = "time" + r"out\s*=|signal\.alarm|Time" + "outExpired"
    hits = [f"{p}:{i}" for p in list((REPO / "napto").rglob("*.py")) + list((REPO / "tests").glob("*.py"))
            for i, ln in enumerate(p.read_text().splitlines(), 1) if re.search(pattern, ln)]
    assert hits == []


def test_every_deck_states_its_iteration_limits_and_one_thread():
    spec = apf.load_spec()
    text = apf.op_deck(parse("tt", 0.9), spec, [0.7], apf.read_design())
    opts = re.search(r"^\.options (.*)$", text, re.M).group(1)
    assert dict(kv.split("=") for kv in opts.split()) == {k: str(v) for k, v in ngspice.LIMITS.items()}
    assert "set num_threads=1" in ngspice.SPICEINIT.read_text()
    run = ngspice.run_deck("limits", text)
    assert (run.folder / ".spiceinit").read_text() == ngspice.SPICEINIT.read_text()
    assert run.folder.parent == run_root()


def test_a_mismatch_corner_has_a_stated_seed():
    spec = apf.load_spec()
    assert spec["conditions"]["mm_seed"] == ngspice.MM_SEED
    design = apf.read_design()
    text = apf.op_deck(parse("tt_mm", 0.9), spec, [0.6, 0.9], design)
    assert f"setseed {ngspice.MM_SEED}\nmc_source" in text
    a, b = ngspice.run_deck("mm_a", text), ngspice.run_deck("mm_b", text)
    nominal = ngspice.run_deck("mm_nom", apf.op_deck(parse("tt", 0.9), spec, [0.6, 0.9], design))
    assert a.records == b.records and a.records != nominal.records


def test_shared_products_carry_a_content_key(monkeypatch, tmp_path):
    first = pdk.trimmed_include("tt")
    assert re.fullmatch(r"sky130_tt_[0-9a-f]{12}\.spice", first.name)
    monkeypatch.setattr(pdk, "TRIM_VERSION", "changed")
    monkeypatch.setattr(pdk, "_TRIMMED", {})
    second = pdk.trimmed_include("tt")
    assert second != first and second.read_text().split("\n", 1)[1] == first.read_text().split("\n", 1)[1]
    from napto.veriloga import compile_va
    src = tmp_path / "apf.va"
    src.write_text((apf.BLOCK / "veriloga" / "apf.va").read_text())
    one = compile_va(src)
    assert compile_va(src) == one
    src.write_text(src.read_text() + "\n// a change\n")
    assert compile_va(src) != one


@pytest.mark.parametrize("env,words", [({"PDK": "nokit"}, "PDK=nokit"),
                                       ({"PDK_ROOT": "/nonexistent/nokit"}, "no sky130A model library")])
def test_a_wrong_kit_is_one_line(env, words):
    p = subprocess.run(napto_cmd("check", "--corners", "tt", "--short"), capture_output=True, text=True,
                       cwd=REPO, env={**os.environ, **env}, stdin=subprocess.DEVNULL)
    assert p.returncode == 2 and words in p.stderr and p.stderr.count("\n") == 1


def test_tools_never_see_the_user_s_home():
    env = ngspice.tool_env()
    assert Path(env["HOME"]) == pdk.BUILD / "home" and (Path(env["HOME"]) / ".xschem").is_dir()
