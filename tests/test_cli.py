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
    (["check", "--netlist", "tests/cases/no_such_attempt.spice"], "not found"),
    (["check", "--block", "osc", "--netlist", "blocks/apf/apf.spice"], "apf attempts only"),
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


def test_a_space_naming_a_missing_netlist_is_one_line(tmp_path):
    space = (REPO / "blocks" / "apf" / "size.yaml").read_text() + "netlist: attempts/no_such_attempt.spice\n"
    (tmp_path / "space.yaml").write_text(space)
    p = napto("size", "--trials", "1", "--space", str(tmp_path / "space.yaml"))
    assert p.returncode == 2 and "Traceback" not in p.stderr
    err = p.stderr.strip().splitlines()
    assert len(err) == 1 and "no_such_attempt.spice, which does not exist" in err[0]


def test_an_attempt_s_report_is_its_own(tmp_path, tools):
    """`check --netlist` on a copy of the block's own netlist gives the block's figures, and its
    report goes to the results folder's check/attempts/ under the netlist's name, never over the
    block's."""
    import json
    from napto.check import report_name
    from napto.files import results_folder
    block_report = results_folder() / "check" / report_name("apf", short=True)
    before = block_report.read_bytes() if block_report.is_file() else None
    net = tmp_path / "attempt_same.spice"
    net.write_text((REPO / "blocks" / "apf" / "apf.spice").read_text())
    p = napto("check", "--corners", "tt", "--short", "--netlist", str(net))
    assert p.returncode in (0, 1), p.stderr
    assert "an attempt's report" in p.stdout
    mine = json.loads((results_folder() / "check" / "attempts" / "apf_attempt_same_short.json").read_text())
    assert (block_report.read_bytes() if block_report.is_file() else None) == before
    q = napto("check", "--corners", "tt", "--short")
    assert q.returncode in (0, 1), q.stderr
    own = json.loads(block_report.read_text())
    got = {r["id"]: r["results"]["tt"]["value"] for r in mine["rows"]}
    ref = {r["id"]: r["results"]["tt"]["value"] for r in own["rows"]}
    assert got.keys() == ref.keys()
    for k in ref:
        assert got[k] == ref[k], k
