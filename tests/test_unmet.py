"""`napto unmet`: the one list, built from the checks' JSON and the brief's manifest.

Synthetic results written by the checks' own writer (napto.check.write_report) in a folder of
the test's: a row just past its limit is listed, just inside is not; the full corner set's report
adds its conditions; Monte-Carlo and agreement rows; items of the brief not built; bad input."""
import json
import os
import re
import subprocess
import sys

import pytest
import yaml

from napto import check, unmet
from napto.blocks import apf, osc
from napto.errors import NaptoError
from napto.pdk import REPO

STEP = 1e-6


def inside(row):
    lim = row["limit"]
    if "min" in lim and "max" in lim:
        return (lim["min"] + lim["max"]) / 2
    return lim["min"] * (1 + STEP) + STEP if "min" in lim else lim["max"] * (1 - STEP) - STEP


def past(row):
    lim = row["limit"]
    return lim["max"] + STEP * max(1, abs(lim["max"])) if "max" in lim else lim["min"] - STEP * max(1, abs(lim["min"]))


def passing(spec):
    return {r["measure"]: inside(r) for r in spec["rows"]}


def write_checks(build, values=None, labels=("tt", "ss", "ff"), folder=None, name=None):
    """Check results of apf (sch, pex) and osc (sch), every row just inside unless *values*
    {(block, view, label): {measure: value}} says otherwise."""
    values = values or {}
    for block, mod in (("apf", apf), ("osc", osc)):
        spec = mod.load_spec()
        for view in check.VIEWS[block]:
            res = {lab: {**passing(spec), **values.get((block, view, lab), {})} for lab in labels}
            check.write_report(block, spec, res, list(labels), short=name is None, view=view,
                               folder=folder or build / "check", name=name)


def write_mc(build, values, corner="tt_mm"):
    spec = {r["id"]: r for r in apf.load_spec()["rows"]}
    rows = {rid: {"n": len(values), "values": values, "unit": spec[rid]["unit"], "limit": spec[rid]["limit"]}
            for rid in ("gain_level",)}
    (build / "mc").mkdir(parents=True, exist_ok=True)
    (build / "mc" / "apf_mc.json").write_text(json.dumps({"corner": corner, "seed": 1, "runs": len(values),
                                                          "rows": rows}))


def write_agree(build, worst=1.0, osc_worst=1.0):
    """Agreement results: fp_model_error at *worst*, the Verilog-A quantities well inside."""
    (build / "agree").mkdir(parents=True, exist_ok=True)
    for view in check.VIEWS["apf"]:
        v = {q: {"tt": {"worst": w, "ok": True}}
             for q, w in (("fp_model_error", worst), ("va_gain_error", 0.1), ("va_phase_error", 0.1))}
        (build / "agree" / f"apf_{view}.json").write_text(json.dumps({"verdict": v}))
        (build / "agree" / f"osc_{view}.json").write_text(json.dumps({"verdict": {"tt": {"worst": osc_worst}}}))


@pytest.fixture
def build(tmp_path):
    b = tmp_path / "build"
    write_checks(b)
    gl = next(r for r in apf.load_spec()["rows"] if r["id"] == "gain_level")
    write_mc(b, [inside(gl)] * 30)
    write_agree(b)
    write_checks(b, folder=tmp_path / "reports", name="full", labels=("tt", "ss", "ff", "hh"))
    return b


def rows_of(entries):
    return {(e.block, e.view, e.row): e for e in entries if not e.missing}


def test_all_inside_lists_only_unbuilt_items(build):
    entries, _ = unmet.collect(build, build.parent / "reports")
    assert rows_of(entries) == {}
    items = {e.row for e in entries if e.missing}
    assert {"osc.layout.amp", "osc.pex", "bpf.schematic", "lock.rtl"} <= items
    assert not {"apf.schematic", "apf.layout", "apf.pex", "napto.unmet"} & items


@pytest.mark.parametrize("block,view,rid", [("apf", "sch", "gain_level"), ("apf", "pex", "gain_flatness"),
                                            ("apf", "sch", "supply"), ("osc", "sch", "idd"),
                                            ("osc", "sch", "mismatch"), ("osc", "sch", "f_high")])
def test_a_row_just_past_its_limit_is_listed(build, block, view, rid):
    mod = apf if block == "apf" else osc
    row = next(r for r in mod.load_spec()["rows"] if r["id"] == rid)
    write_checks(build, {(block, view, "ss"): {row["measure"]: past(row)}})
    entries, _ = unmet.collect(build, build.parent / "reports")
    got = rows_of(entries)
    assert list(got) == [(block, view, rid)]
    e = got[(block, view, rid)]
    assert [lab for lab, _ in e.fails] == ["ss"] and "(ss)" in e.worst
    assert e.limit == unmet.limit_text(row)


def test_no_number_is_listed(build):
    write_checks(build, {("apf", "sch", "tt"): {"onoise": float("nan")}})
    e = rows_of(unmet.collect(build, build.parent / "reports")[0])[("apf", "sch", "noise")]
    assert "no number" in e.worst


def test_full_corner_report_adds_its_conditions(build, tmp_path):
    row = next(r for r in apf.load_spec()["rows"] if r["id"] == "idd")
    write_checks(build, {("apf", "sch", "hh"): {"idd": past(row)}}, folder=tmp_path / "reports", name="full",
                 labels=("tt", "ss", "ff", "hh"))
    e = rows_of(unmet.collect(build, tmp_path / "reports")[0])[("apf", "sch", "idd")]
    assert [lab for lab, _ in e.fails] == ["hh"]
    # without the report the full corner set is listed as not run
    for f in (tmp_path / "reports").glob("*_full.json"):
        f.unlink()
    entries, _ = unmet.collect(build, tmp_path / "reports")
    assert sum(e.row == "full corner set" for e in entries) == 3


def test_monte_carlo_and_agreement_rows(build):
    gl = next(r for r in apf.load_spec()["rows"] if r["id"] == "gain_level")
    write_mc(build, [inside(gl)] * 29 + [past(gl)])
    lim = yaml.safe_load((apf.BLOCK / "agree.yaml").read_text())["limits"]
    write_agree(build, worst=lim["fp_model_error"]["max"] * (1 + STEP), osc_worst=lim["osc_freq_error"]["max"] * (1 - STEP))
    got = rows_of(unmet.collect(build, build.parent / "reports")[0])
    assert set(got) == {("apf", "sch mc", "gain_level"), ("apf", "sch agree", "fp_model_error"),
                        ("apf", "pex agree", "fp_model_error")}
    assert "yield 97 %" in got[("apf", "sch mc", "gain_level")].worst
    write_agree(build, worst=1.0, osc_worst=lim["osc_freq_error"]["max"] * (1 + STEP))
    got = rows_of(unmet.collect(build, build.parent / "reports")[0])
    assert ("osc", "sch agree", "osc_freq_error") in got


def test_missing_or_half_written_results_are_errors(build):
    (build / "check" / "osc_short.json").unlink()
    with pytest.raises(NaptoError, match="osc_short.json is missing"):
        unmet.collect(build, build.parent / "reports")
    write_checks(build)
    text = (build / "mc" / "apf_mc.json").read_text()
    (build / "mc" / "apf_mc.json").write_text(text[: len(text) // 2])
    with pytest.raises(NaptoError, match="not whole JSON"):
        unmet.collect(build, build.parent / "reports")


def napto(*args):
    env = {**os.environ, "MPLBACKEND": "Agg"}
    return subprocess.run([sys.executable, "-m", "napto", *args], capture_output=True, text=True, cwd=REPO,
                          env=env, stdin=subprocess.DEVNULL)


@pytest.mark.parametrize("args,words", [(["--block", "nope"], "unknown block 'nope'"),
                                        (["--results", "/nonexistent/napto"], "no results folder")])
def test_bad_input_one_line(args, words):
    p = napto("unmet", *args)
    assert p.returncode == 2 and p.stderr.count("\n") == 1 and words in p.stderr and "Traceback" not in p.stderr


def test_cli_on_half_written_file_is_one_line(build):
    (build / "check" / "apf_short.json").write_text('{"block": "apf", "rows": [')
    p = napto("unmet", "--results", str(build))
    assert p.returncode == 2 and "not whole JSON" in p.stderr and p.stderr.count("\n") == 1


def test_cli_prints_the_list_with_its_count(build):
    p = napto("unmet", "--results", str(build))
    assert p.returncode == 1, p.stderr          # the list is not empty (items of the brief not built)
    m = re.match(r"UNMET: (\d+) row\(s\): (\d+) figure\(s\) not met, (\d+) item\(s\)", p.stdout)
    assert m and int(m.group(1)) == int(m.group(2)) + int(m.group(3)) and int(m.group(3)) > 0
    assert (build / "unmet" / "unmet.json").is_file()


# ------------------------------------------------------------------ the manifest and the attempts

def test_manifest_needs_resolve(tmp_path):
    man = tmp_path / "brief.yaml"
    man.write_text(yaml.safe_dump({"items": [
        {"id": "a", "block": "apf", "view": "sch", "what": "x", "needs": [{"file": "blocks/apf/apf.sch"}]},
        {"id": "b", "block": "apf", "view": "sch", "what": "x", "needs": [{"file": "blocks/apf/nothing.sch"}]},
        {"id": "c", "block": "apf", "view": "sch", "what": "x", "needs": [{"napto": "frobnicate"}]},
        {"id": "d", "block": "osc", "view": "pex", "what": "x", "needs": [{"napto": "check --block osc --view pex"}]},
        {"id": "e", "block": "apf", "view": "sch", "what": "x", "needs": [{"make": "no-such-target"}]},
        {"id": "f", "block": "apf", "view": "sch", "what": "x", "needs": [{"make": "gds"}, {"napto": "layout gds"}]},
        {"id": "g", "block": "osc", "view": "sch", "what": "x", "needs": [{"napto": "faults --block osc"}]},
    ]}))
    got = {e.row: e.missing for e in unmet.unbuilt(man)}
    assert set(got) == {"b", "c", "d", "e", "g"}
    assert "nothing.sch" in got["b"] and "no pex view" in got["d"] and "no-such-target" in got["e"]


def test_out_of_reach_needs_analysis_and_three_attempts(tmp_path, monkeypatch):
    blocks = tmp_path / "blocks" / "apf"
    blocks.mkdir(parents=True)
    monkeypatch.setattr(unmet, "REPO", tmp_path)
    (blocks / "attempts.yaml").write_text(yaml.safe_dump({"rows": {"gain_level": {
        "analysis": "docs/a.md#x", "out_of_reach": True, "attempts": [{"doc": "docs/a.md#1"}] * 2}}}))
    with pytest.raises(NaptoError, match="out of reach without"):
        unmet.attempts("apf")
    (blocks / "attempts.yaml").write_text(yaml.safe_dump({"rows": {"gain_level": {
        "analysis": "docs/a.md#x", "out_of_reach": True, "attempts": [{"doc": "docs/a.md#1"}] * 3}}}))
    assert unmet.attempts("apf")["gain_level"] == (3, "docs/a.md#1", True)


def slug(heading: str) -> str:
    text = re.sub(r"[^\w\- ]", "", heading.strip().lower())
    return text.replace(" ", "-")


@pytest.mark.parametrize("block", ["apf", "osc"])
def test_attempt_links_name_real_sections_and_rows(block):
    mod = apf if block == "apf" else osc
    reg = yaml.safe_load((REPO / "blocks" / block / "attempts.yaml").read_text())["rows"]
    ids = {r["id"] for r in mod.load_spec()["rows"]}
    assert set(reg) <= ids
    for rid, r in reg.items():
        links = [a["doc"] for a in r.get("attempts") or []] + ([r["analysis"]] if r.get("analysis") else [])
        for link in links:
            path, _, anchor = link.partition("#")
            heads = [slug(m.group(1)) for m in re.finditer(r"^#+\s+(.*)$", (REPO / path).read_text(), re.M)]
            assert anchor in heads, (rid, link)
        assert not r.get("out_of_reach") or (len(r["attempts"]) >= 3 and r.get("analysis"))
