"""The tests' results are kept apart from the design's.

napto writes every result (check, agreement, Monte Carlo, planted faults, DRC and LVS verdicts,
the unmet list, fit, oscillator and sizing reports) to one folder, NAPTO_RESULTS or else build/,
and `napto unmet` reads the same folder; the test run points it at a folder of its own. The
guard in conftest.py fails a test run whose tests wrote into the design's results under build/,
naming the files: here a planted test that writes there (a new file, a changed one, a layout
verdict, a removed one) fails its test run, and one that writes only to its own results folder
and to build/'s products passes."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from napto import agree, check, faults, layout
from napto.blocks import apf
from napto.files import RESULT_FOLDERS, RESULTS_VARIABLE, results_folder
from napto.pdk import BUILD, REPO
from synthetic import condition, labels, write_everything, write_layout


def test_the_session_has_a_results_folder_of_its_own():
    own = results_folder()
    assert os.environ[RESULTS_VARIABLE] == str(own) and own.is_dir()
    assert not own.is_relative_to(BUILD) and not own.is_relative_to(REPO)
    p = subprocess.run([sys.executable, "-c", "from napto.files import results_folder; print(results_folder())"],
                       capture_output=True, text=True, cwd=REPO, stdin=subprocess.DEVNULL)
    assert p.stdout.strip() == str(own), p.stderr      # the commands a test starts inherit it


def test_the_variable_names_the_folder(monkeypatch, tmp_path):
    monkeypatch.delenv(RESULTS_VARIABLE)
    assert results_folder() == BUILD
    monkeypatch.setenv(RESULTS_VARIABLE, " ")
    assert results_folder() == BUILD
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv(RESULTS_VARIABLE, "mine")          # relative: from the current folder
    assert results_folder() == tmp_path.resolve() / "mine"


def test_every_writer_writes_to_the_results_folder(monkeypatch, tmp_path):
    """The check report, the agreement, the planted faults' JSON and the block's DRC/LVS verdicts
    go to the results folder; a layout drawn elsewhere (a fault's, a test's) keeps its verdicts
    beside it; the block's drawn layout stays a product under build/."""
    mine = tmp_path / "results"
    monkeypatch.setenv(RESULTS_VARIABLE, str(mine))
    spec = apf.load_spec()
    lab = labels("apf", "corners_ci")[0]
    out = check.write_report("apf", spec, {lab: condition("apf", True)}, [lab], short=True)
    assert out == mine / "check" / "apf_short.json"
    assert agree.outputs("apf", "sch")[0] == mine / "agree" / "apf_sch.json"
    assert faults.results_path("apf") == mine / "faults" / "apf.json"
    assert layout.workdir() == BUILD / "layout" / "apf"
    assert layout.verdict_folder(layout.workdir()) == mine / "layout" / "apf"
    assert layout.verdict_folder(tmp_path / "fault") == tmp_path / "fault"
    log = (REPO / "tests" / "cases" / "lvs_clean.log").read_text()
    same = (list(layout.PORTS), list(layout.PORTS))
    assert layout.judge_lvs("", log, same, layout.workdir())["clean"]
    assert (mine / "layout" / "apf" / "lvs.json").is_file()


def test_no_module_names_a_results_folder_under_build():
    """A result's place comes from results_folder() alone: no module joins build/ (BUILD) with the
    name of a results folder."""
    pattern = re.compile(r'BUILD\s*/\s*"(\w+)"')
    hits = [f"{p.relative_to(REPO)}: BUILD / {m.group(1)!r}" for p in sorted((REPO / "napto").rglob("*.py"))
            for m in pattern.finditer(p.read_text()) if m.group(1) in RESULT_FOLDERS]
    assert hits == []


def napto(*args, env):
    return subprocess.run([sys.executable, "-m", "napto", *args], capture_output=True, text=True, cwd=REPO,
                          env={**os.environ, "MPLBACKEND": "Agg", **env}, stdin=subprocess.DEVNULL)


def test_unmet_reads_the_folder_the_variable_names(tmp_path):
    """`napto unmet` reads (and writes its list to) the results folder NAPTO_RESULTS names, as
    `--results` does; a folder it names that does not exist is a one-line error."""
    build = tmp_path / "build"
    write_everything(build, tmp_path / "reports")
    write_layout(build, drc={"clean": False, "magic_total": 1, "magic": {"planted.rule": 1}})
    by_var = napto("unmet", env={RESULTS_VARIABLE: str(build)})
    by_arg = napto("unmet", "--results", str(build), env={RESULTS_VARIABLE: str(tmp_path / "elsewhere")})
    assert by_var.returncode == 1 and by_var.stdout == by_arg.stdout, by_var.stderr
    assert "planted.rule (1)" in by_var.stdout and f"this run's results: {build}" in by_var.stdout
    assert (build / "unmet" / "unmet.txt").read_text() == by_var.stdout
    p = napto("unmet", env={RESULTS_VARIABLE: str(tmp_path / "nothing")})
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and "no results folder" in p.stderr
    assert RESULTS_VARIABLE in p.stderr and "Traceback" not in p.stderr


# ------------------------------------------------------------------ the guard, on a planted test

HEAD = """from pathlib import Path
from napto.files import results_folder, write_whole
from napto.pdk import BUILD, REPO


def test_planted(monkeypatch):
    assert REPO == Path(__file__).resolve().parents[1]     # the copy's napto is what runs
"""

PLANTED = {
    # the test run's own results folder, and build/'s products (a run folder, the drawn layout)
    "own folder only": ("""    write_whole(results_folder() / "agree" / "apf_sch.json", "{}")
    write_whole(results_folder() / "layout" / "apf" / "drc.json", "{}")
    write_whole(BUILD / "run" / "planted" / "deck.spice", "* a deck")
    write_whole(BUILD / "layout" / "apf" / "apf.gds", "drawn")
""", None),
    # napto's own place for a result, the test run's folder dropped: the default, build/
    "a new result under build/": ("""    monkeypatch.delenv("NAPTO_RESULTS")
    write_whole(results_folder() / "agree" / "apf_sch.json", "{}")
""", "added: build/agree/apf_sch.json"),
    "a result changed by one byte": ("""    write_whole(BUILD / "check" / "apf_short.json", '{"block": "apf"} ')
""", "changed: build/check/apf_short.json"),
    "a layout verdict": ("""    write_whole(BUILD / "layout" / "apf" / "lvs.json", "{}")
""", "added: build/layout/apf/lvs.json"),
    "a result removed": ("""    (BUILD / "check" / "apf_short.json").unlink()
""", "removed: build/check/apf_short.json"),
}


@pytest.mark.parametrize("case", list(PLANTED))
def test_a_session_that_writes_the_design_s_results_fails(tmp_path, case):
    """A test run on a copy of napto and this conftest, with one planted test that passes:
    the test run fails (exit 1) when the test wrote into the design's results under build/, naming
    the file, and passes when it wrote only to its own results folder and to build/'s products."""
    body, named = PLANTED[case]
    proj = tmp_path / "proj"
    shutil.copytree(REPO / "napto", proj / "napto", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(REPO / "pyproject.toml", proj)
    (proj / "tests").mkdir()
    shutil.copy(REPO / "tests" / "conftest.py", proj / "tests")
    (proj / "tests" / "test_planted.py").write_text(HEAD + body)
    there = proj / "build" / "check" / "apf_short.json"        # a result of the design's, there before
    there.parent.mkdir(parents=True)
    there.write_text('{"block": "apf"}')
    env = {k: v for k, v in os.environ.items() if k not in (RESULTS_VARIABLE, "PYTEST_ADDOPTS")}
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider",
                        f"--basetemp={tmp_path / 'inner'}", "tests/test_planted.py"],
                       capture_output=True, text=True, cwd=proj, stdin=subprocess.DEVNULL,
                       env={**env, "PYTHONPATH": str(proj)})
    out = p.stdout + p.stderr
    assert "1 passed" in out, out
    if named is None:
        assert p.returncode == 0 and "design's results" not in out, out
    else:
        assert p.returncode == 1 and "the tests wrote into the design's results" in out and named in out, out
