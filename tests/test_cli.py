"""Bad input: one line on stderr, a non-zero exit, no traceback, nothing half-written."""
import os
import subprocess
import sys

import pytest

from napto.pdk import REPO


def napto(*args, env=None):
    e = dict(os.environ)
    e.update(env or {})
    e = {k: v for k, v in e.items() if v is not None}
    return subprocess.run([sys.executable, "-m", "napto", *args], capture_output=True, text=True,
                          cwd=REPO, env=e)


@pytest.mark.parametrize("args,words", [
    (["fit", "--vc", "0.9:0.45:0"], "VC range"),
    (["fit", "--vc", "0.9:0.45:10"], "START must be below STOP"),
    (["fit", "--vc", "0.45:2.5:10"], "outside 0..1.8"),
    (["fit", "--vc=-0.1:0.5:10"], "outside 0..1.8"),
    (["fit", "--vc", "abc"], "bad VC range"),
    (["fit", "--corner", "xx"], "unknown corner"),
    (["fit", "--corner", "tt@hot"], "bad condition"),
    (["check", "--block", "nope"], "unknown block"),
    (["check", "--corners", "tt,zz"], "unknown corner"),
    (["check", "--frobnicate"], "unrecognized arguments"),
    (["frobnicate"], "invalid choice"),
    ([], "give a command"),
])
def test_bad_input_one_line(args, words):
    p = napto(*args)
    assert p.returncode == 2
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and err[0].startswith("napto: error:"), p.stderr
    assert words in err[0]
    assert "Traceback" not in p.stderr + p.stdout


def test_missing_pdk_root():
    env = dict(os.environ)
    env.pop("PDK_ROOT", None)
    p = subprocess.run([sys.executable, "-m", "napto", "fit", "--corner", "tt"], capture_output=True,
                       text=True, cwd=REPO, env=env)
    assert p.returncode == 2 and "PDK_ROOT" in p.stderr and "Traceback" not in p.stderr


def test_wrong_pdk_root(tmp_path):
    p = napto("check", "--corners", "tt", env={"PDK_ROOT": str(tmp_path)})
    assert p.returncode == 2 and "no sky130A model library" in p.stderr


def test_missing_ngspice(tmp_path):
    p = napto("check", "--corners", "tt", "--short", env={"PATH": str(tmp_path)})
    assert p.returncode == 2 and "ngspice is not on PATH" in p.stderr
