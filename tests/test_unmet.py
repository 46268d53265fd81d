"""`napto unmet`: the one list, judged against the spec, never against what a file says of itself.

Synthetic results written by the checks' own writers (tests/synthetic.py) in a folder of the
test's. Every row just inside lists nothing but the items not built; one condition or one VC just
past (each side of each row of apf and osc) fails the row in `napto check`'s table and lists it;
and every hole a results file could hide a miss in is an entry: a missing condition or VC, a
stale design key, a cell marked "not judged here", a VC left unjudged though its fp is in the
band, a short or reseeded Monte Carlo, a tt-only agreement, the oscillator with extracted
sections, DRC, LVS and the planted faults."""
import json
import os
import re
import subprocess
import sys

import pytest
import yaml

from napto import check, unmet
from napto.blocks import apf, osc
from napto.errors import NaptoError, NoFigure
from napto.pdk import REPO
from napto.spec import PerVC, table, vc_key
from synthetic import (MODULES, agree_limits, condition, figure, grid, inside, labels, mc_rows, osc_rows, row,
                       sides, write_agree, write_checks, write_everything, write_full, write_layout, write_mc)


@pytest.fixture
def build(tmp_path):
    b = tmp_path / "build"
    write_everything(b, tmp_path / "reports")
    return b


def collect(build):
    return unmet.collect(build, build.parent / "reports")[0]


def rows_of(entries):
    return {(e.block, e.view, e.row): e for e in entries if not e.missing}


def items_of(entries):
    return [e for e in entries if e.missing]


def built_items(entries):
    """The entries other than the manifest's items not built."""
    return [e for e in items_of(entries) if not e.missing.startswith("not built")]


def test_all_inside_lists_only_unbuilt_items(build):
    entries = collect(build)
    assert rows_of(entries) == {} and built_items(entries) == []
    items = {e.row for e in entries if e.missing}
    assert {"osc.layout.amp", "osc.pex", "bpf.schematic", "lock.rtl"} <= items
    assert not {"apf.schematic", "apf.layout", "apf.pex", "napto.unmet"} & items


def table_verdicts(block, res, labs):
    text, _ = table(MODULES[block].load_spec(), res, labs)
    judged = {r["id"] for r in MODULES[block].load_spec()["rows"] if r["corners"] != "mc"}
    return {ln.split()[0]: ln.rstrip().endswith("pass") for ln in text.splitlines()[2:] if ln.split()
            and ln.split()[0] in judged}


def every_row_side():
    """Every row napto check judges (a row judged only by the Monte Carlo has its own test)."""
    for block, mod in MODULES.items():
        for r in mod.load_spec()["rows"]:
            if r["corners"] == "mc":
                continue
            for side, _, past in sides(r):
                yield pytest.param(block, r["id"], past, id=f"{block}-{r['id']}-{side}")


@pytest.mark.parametrize("block,rid,past", list(every_row_side()))
def test_one_condition_just_past_fails_the_row_in_the_table_and_the_list(build, block, rid, past):
    """The row's figure just past its limit at ss alone (every VC, for a per-VC figure): the
    table fails that row and no other, and the list names that row at ss alone; the same at a
    condition of the full corner set only."""
    r = row(block, rid)
    labs = labels(block, "corners_ci")
    res = {lab: condition(block, True) for lab in labs}
    res["ss"] = condition(block, True, **{rid: figure(block, r, True, past)})
    got = table_verdicts(block, res, labs)
    assert got.pop(rid) is False and all(got.values()), got
    view = check.VIEWS[block][-1]     # apf: the extracted view; osc: its schematic
    write_checks(build, {(block, view, "ss"): {rid: figure(block, r, True, past)}})
    e = rows_of(collect(build))
    assert list(e) == [(block, view, rid)]
    assert [lab for lab, _ in e[(block, view, rid)].fails] == ["ss"]
    assert e[(block, view, rid)].limit == unmet.limit_text(r)
    # a condition that only the full corner set has
    write_checks(build)
    full_only = next(lab for lab in labels(block, "corners_full") if lab not in labs and "V" not in lab)
    write_full(build.parent / "reports", {(block, "sch", full_only): {rid: figure(block, r, False, past)}})
    e = rows_of(collect(build))
    assert list(e) == [(block, "sch", rid)] and [lab for lab, _ in e[(block, "sch", rid)].fails] == [full_only + " [full]"]


def per_vc_rows():
    for block, mod in MODULES.items():
        for r in mod.load_spec()["rows"]:
            if "over_vc" not in r or r["corners"] == "mc":
                continue
            yield pytest.param(block, r["id"], None, id=f"{block}-{r['id']}-nofigure")
            if r["over_vc"] in ("every", "band"):
                for side, _, past in sides(r):
                    yield pytest.param(block, r["id"], past, id=f"{block}-{r['id']}-{side}")


@pytest.mark.parametrize("block,rid,past", list(per_vc_rows()))
def test_one_vc_fails_the_row_while_the_others_pass(build, block, rid, past):
    """One VC of the grid just past the limit (a worst-of row), or with no figure at all (any
    per-VC row: not an all-pass, no oscillation), the other VCs inside: the row fails in the
    table and the list, at that condition, naming the VC."""
    r = row(block, rid)
    g = grid(block, True)
    vc = g[len(g) // 2]
    pv = figure(block, r, True)
    pv[vc] = past if past is not None else NoFigure("not an all-pass: the phase turns back up")
    labs = labels(block, "corners_ci")
    res = {lab: condition(block, True) for lab in labs}
    res["tt"] = condition(block, True, **{rid: pv})
    got = table_verdicts(block, res, labs)
    assert got.pop(rid) is False and all(got.values())
    write_checks(build, {(block, "sch", "tt"): {rid: pv}})
    e = rows_of(collect(build))
    assert list(e) == [(block, "sch", rid)]
    (lab, fig), = e[(block, "sch", rid)].fails
    assert lab == "tt"
    if past is None:
        assert f"VC {vc:g}: not an all-pass" in fig


# ------------------------------------------------------------------ holes a file could hide a miss in

def missing(entries, words):
    return [e for e in built_items(entries) if words in e.missing]


def test_a_condition_the_spec_names_and_the_report_lacks_is_not_run(build):
    write_checks(build, only=["tt"])                       # a tt-only run
    got = missing(collect(build), "not run at ss, ff")
    assert {(e.block, e.view) for e in got} == {("apf", "sch"), ("apf", "pex"), ("osc", "sch")}
    write_checks(build)
    full = labels("apf", "corners_full")
    write_full(build.parent / "reports", only=[lab for lab in full if lab != "hh"])
    assert missing(collect(build), "not run at hh")


def test_absent_reports_are_not_run_entries(build):
    for f in list((build / "check").glob("osc*")) + list((build.parent / "reports").glob("apf_full.json")):
        f.unlink()
    got = {(e.block, e.view, e.row) for e in missing(collect(build), "not run:")}
    assert {("osc", "sch", "this run"), ("apf", "sch", "full corner set")} <= got


def test_a_foreign_design_key_is_stale(build):
    path = build / "check" / "apf_short.json"
    data = json.loads(path.read_text())
    data["design"] = "0123456789ab"
    path.write_text(json.dumps(data))
    got = missing(collect(build), "stale:")
    assert [(e.block, e.view) for e in got] == [("apf", "sch")] and "apf_short.json" in got[0].missing
    for p in build.parent.glob("reports/*.json"):
        p.write_text(p.read_text().replace(json.loads(p.read_text())["design"], "0123456789ab"))
    assert len(missing(collect(build), "stale:")) == 1 + len(list(build.parent.glob("reports/*.json")))


def test_the_key_covers_benches_conditions_and_code(tmp_path, monkeypatch):
    """A change to a bench, to the spec's conditions or to the code that measures makes a new key."""
    from napto import keys
    base = {k: keys.design_key(k) for k in keys.WHAT}
    for rel_path in ("blocks/apf/bench/ac.spice", "napto/measure.py", "blocks/apf/spec.yaml", "blocks/osc/bench/tran.spice"):
        src = REPO / rel_path
        copy = tmp_path / "repo"
        if not copy.exists():
            import shutil
            for part in ("blocks", "napto"):
                shutil.copytree(REPO / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
        target = copy / rel_path
        old = target.read_text()
        target.write_text(old.replace("vdd: 0.9", "vdd: 0.91") if rel_path.endswith(".yaml") else old + "\n* x\nx = 1\n")
        monkeypatch.setattr(keys, "REPO", copy)
        now = {k: keys.design_key(k) for k in keys.WHAT}
        monkeypatch.setattr(keys, "REPO", REPO)
        target.write_text(old)
        changed = {k for k in now if now[k] != base[k]}
        assert changed, rel_path
        if rel_path.startswith("blocks/apf/bench") or rel_path == "napto/measure.py":
            assert {"apf", "osc", "mc", "agree", "faults"} <= changed
        if src.suffix == ".yaml":
            assert "apf" in changed and "layout" not in changed


def test_a_cell_marked_not_judged_is_judged_by_the_spec(build):
    path = build / "check" / "osc_short.json"
    data = json.loads(path.read_text())
    idd = next(r for r in data["rows"] if r["id"] == "idd")
    idd["results"]["ss"] = {"value": None, "margin": None, "ok": None, "error": "not judged here"}
    path.write_text(json.dumps(data))
    e = rows_of(collect(build))
    assert list(e) == [("osc", "sch", "idd")] and "not judged" in e[("osc", "sch", "idd")].fails[0][1]


def test_a_vc_missing_from_the_grid_is_not_run(build):
    path = build / "check" / "apf_short.json"
    data = json.loads(path.read_text())
    last = f"{grid('apf', True)[-1]:g}"
    for r in data["rows"]:
        r["results"]["ff"].get("per_vc", {}).pop(last, None)
    path.write_text(json.dumps(data))
    e = rows_of(collect(build))
    per_vc = {r["id"] for r in apf.load_spec()["rows"] if "over_vc" in r and r["corners"] != "mc"}
    assert {k[2] for k in e} == per_vc
    assert all(f"VC {last}: not run" in x.fails[0][1] for x in e.values())


def test_a_band_row_may_leave_out_only_a_vc_whose_fp_is_outside_the_band(build):
    """A band row's VC with no value is accepted only where the same report's fp lies outside
    the tuning band."""
    g = grid("apf", True)
    lo, hi = apf.load_spec()["conditions"]["fp_band"]
    fp = PerVC({v: 1e-6 * (lo + (hi - lo) * (i + 0.5) / len(g)) for i, v in enumerate(g)})
    fp[g[0]] = 0.5 * lo * 1e-6                               # the lowest VC: fp below the band
    fl = figure("apf", row("apf", "gain_flatness"), True)
    fl[g[0]] = None
    plant = {"fp_low": fp, "fp_high": fp, "gain_flatness": fl}
    plant["fp_low"] = PerVC({**fp, g[1]: 1.9})               # the tuning range still met
    plant["fp_high"] = PerVC({**fp, g[-1]: 20.5})
    fp2 = PerVC(plant["fp_low"]); fp2[g[-1]] = 20.5          # noqa: E702
    plant["fp_low"] = plant["fp_high"] = fp2
    write_checks(build, {("apf", "sch", "tt"): plant})
    assert rows_of(collect(build)) == {}
    fl2 = PerVC(fl); fl2[g[3]] = None                        # noqa: E702   fp in the band, left out
    write_checks(build, {("apf", "sch", "tt"): {**plant, "gain_flatness": fl2}})
    e = rows_of(collect(build))
    assert list(e) == [("apf", "sch", "gain_flatness")]
    assert f"VC {g[3]:g}: not judged" in e[("apf", "sch", "gain_flatness")].fails[0][1]


def test_monte_carlo_is_held_against_the_spec(build):
    mc = apf.load_spec()["conditions"]["mc"]
    gl = row("apf", "gain_level")
    _, _, past = sides(gl)[0]
    write_mc(build, mc_rows({"gain_level": [inside(gl)] * (mc["runs"] - 1) + [past]}))   # one run of 30
    e = rows_of(collect(build))
    assert list(e) == [("apf", "sch mc", "gain_level")] and "yield 97 %" in e[("apf", "sch mc", "gain_level")].worst
    write_mc(build, mc_rows(runs=2), runs=2)                                                # a short run
    assert missing(collect(build), "run with 2 runs")
    write_mc(build, seed=99)                                                                # another seed
    assert missing(collect(build), "seed 99")
    write_mc(build, {k: v for k, v in mc_rows().items() if k != "phase_fp"})               # a row left out
    assert missing(collect(build), "no phase_fp row")
    write_mc(build, design="0123456789ab")
    assert missing(collect(build), "stale:")
    (build / "mc" / "apf_mc.json").unlink()
    assert missing(collect(build), "not run:")


def test_fp_match_one_vc_just_past_fails_the_rest_pass(build):
    """fp_match is judged again from the runs' fp: one in-band VC just past the limit fails the row
    while every other VC is just inside; just inside everywhere passes; a VC whose nominal fp lies
    outside the band is not judged, however wide its spread; a run with no fp at an in-band VC
    fails it (no number); a report holding another number of runs is an entry."""
    from synthetic import match_row
    fm = row("apf", "fp_match")
    g = grid("apf", True)
    (_, ok_v, past), = sides(fm)
    write_mc(build, mc_rows({"fp_match": match_row()}))
    assert rows_of(collect(build)) == {}
    for vc in g[1:-1]:                                         # every in-band VC in turn
        write_mc(build, mc_rows({"fp_match": match_row({vc: past})}))
        e = rows_of(collect(build))
        assert ("apf", "sch mc", "fp_match") in e, vc
        assert f"{past:.4g}" in e[("apf", "sch mc", "fp_match")].worst
    write_mc(build, mc_rows({"fp_match": match_row({g[0]: 50.0, g[-1]: 50.0})}))   # outside the band
    assert ("apf", "sch mc", "fp_match") not in rows_of(collect(build))
    m = match_row()
    m["fp_runs"][vc_key(g[3])][5] = None                       # one run without fp at one VC
    write_mc(build, mc_rows({"fp_match": m}))
    assert "no number" in rows_of(collect(build))[("apf", "sch mc", "fp_match")].worst
    m = match_row()
    m["fp_runs"][vc_key(g[2])] = m["fp_runs"][vc_key(g[2])][:-1]
    write_mc(build, mc_rows({"fp_match": m}))
    assert missing(collect(build), "another number of runs")
    write_mc(build, {k: v for k, v in mc_rows().items() if k != "fp_match"})
    assert missing(collect(build), "no fp_match row")


def test_agreement_every_quantity_at_every_corner_its_limit_names(build):
    lim = agree_limits()
    (build.parent / "reports" / "agree_apf_sch_full.json").unlink()        # CI's tt run alone
    got = missing(collect(build), "not run at ss, ff")
    assert {e.row for e in got} == {q for q, L in lim.items() if L["corners"] == "all" and q != "osc_freq_error"}
    write_agree(build.parent / "reports", short=False, committed=True)
    for p in list((build / "agree").glob("*.json")) + list((build.parent / "reports").glob("agree_*.json")):
        p.write_text(json.dumps({**json.loads(p.read_text()), "verdict": {}}))   # empty verdicts
    got = missing(collect(build), "not run at tt")
    assert {(e.view, e.row) for e in got} == {(f"{v} agree", q) for v in check.VIEWS["apf"] for q in lim}
    # one quantity at one corner just past, the rest inside
    for q, L in lim.items():
        write_agree(build, corners=["tt"])
        write_agree(build.parent / "reports", short=False, committed=True,
                    worst={(q, "ss"): L["max"] * (1 + 1e-6)}, osc_worst={"ss": L["max"] * (1 + 1e-6)}
                    if q == "osc_freq_error" else None)
        e = rows_of(collect(build))
        if L["corners"] != "all" and "ss" not in L["corners"]:
            assert e == {}, q
            continue
        assert {k[2] for k in e} == {q} and all(x.fails == [("ss [full]", x.fails[0][1])] for x in e.values())


def test_the_oscillator_with_extracted_sections_is_judged(build):
    """The oscillator's frequency range with the extracted sections (the agreement's transistor
    oscillator), at a corner of the committed agreement: f_high just short at ss."""
    _, _, past = sides(row("osc", "f_high"))[0]
    write_agree(build.parent / "reports", short=False, committed=True,
                osc_f={"ss": osc_rows(False, hi=past * 1e6)})
    e = rows_of(collect(build))
    assert list(e) == [("osc", "pex sections", "f_high")]
    assert e[("osc", "pex sections", "f_high")].fails[0][0] == "ss [full]"
    rows = osc_rows(True)
    rows[2] = {**rows[2], "f_tr": None, "errors": ["the oscillator did not start"]}
    write_agree(build.parent / "reports", short=False, committed=True)
    write_agree(build, corners=["tt"], osc_f={"tt": rows})
    e = rows_of(collect(build))
    assert set(e) == {("osc", "pex sections", "f_low"), ("osc", "pex sections", "f_high")}
    assert all("did not start" in x.fails[0][1] for x in e.values())


@pytest.mark.parametrize("drc,lvs,words", [
    ({"klayout": {"m1.1": 1}, "klayout_total": 1, "clean": False}, None, "DRC"),
    ({"magic": {"capm.11": 2}, "magic_total": 2, "clean": False}, None, "DRC"),
    (None, {"match": False, "mismatch": True, "clean": False}, "LVS"),
    (None, {"pin_mismatch": True, "clean": False}, "LVS"),
    (None, {"property_errors": True, "clean": False}, "LVS"),
])
def test_drc_and_lvs_results_are_read(build, drc, lvs, words):
    write_layout(build, drc=drc, lvs=lvs)
    e = rows_of(collect(build))
    assert list(e) == [("apf", "layout", words)]


def test_layout_and_faults_not_run_stale_or_missed(build):
    (build / "layout" / "apf" / "lvs.json").unlink()
    assert [e.row for e in missing(collect(build), "not run:")] == ["LVS"]
    write_layout(build, drc={"design": "0123456789ab"})
    assert [e.row for e in missing(collect(build), "stale:")] == ["DRC"]
    ids = [f["id"] for f in yaml.safe_load((apf.BLOCK / "faults.yaml").read_text())["faults"]]
    write_layout(build, faults={"faults": [{"id": i, "caught": i != ids[1], "figure": "x"} for i in ids]})
    e = rows_of(collect(build))
    assert list(e) == [("apf", "sch", "planted faults")] and e[("apf", "sch", "planted faults")].fails[0][0] == ids[1]
    write_layout(build, faults={"faults": [{"id": i, "caught": True} for i in ids[1:]]})
    assert missing(collect(build), f"not run: {ids[0]}")
    (build / "faults" / "apf.json").unlink()
    assert missing(collect(build), "not run:")


def test_manifest_names_the_lef_view_and_it_is_built():
    items = {i["id"]: i for i in yaml.safe_load(unmet.MANIFEST.read_text())["items"]}
    lef = items["apf.lef"]
    assert lef["block"] == "apf" and lef["view"] in ("lef", "layout")
    for need in ({"napto": "layout lef"}, {"make": "lef"}, {"file": "blocks/apf/layout/lef.tcl"},
                 {"file": "blocks/apf/layout/lef_check.py"}):
        assert need in lef["needs"], need
        assert unmet.resolve(need) is None, need
    assert "apf.lef" not in {e.row for e in unmet.unbuilt()}


def test_lef_not_run_stale_or_not_matching_is_listed(build):
    (build / "layout" / "apf" / "lef.json").unlink()
    e = missing(collect(build), "not run:")
    assert [x.row for x in e] == ["LEF"] and "napto layout lef" in e[0].missing
    write_layout(build, lef={"design": "0123456789ab"})
    assert [x.row for x in missing(collect(build), "stale:")] == ["LEF"]
    write_layout(build, lef={"clean": False, "findings": ["pin VC is missing from the LEF"]})
    e = rows_of(collect(build))
    assert list(e) == [("apf", "layout", "LEF")]
    assert e[("apf", "layout", "LEF")].fails == [("GDS", "pin VC is missing from the LEF")]
    write_layout(build, lef={"clean": None})                 # no verdict is not a match
    assert list(rows_of(collect(build))) == [("apf", "layout", "LEF")]


def test_half_written_results_are_errors(build):
    text = (build / "mc" / "apf_mc.json").read_text()
    (build / "mc" / "apf_mc.json").write_text(text[: len(text) // 2])
    with pytest.raises(NaptoError, match="not whole JSON"):
        collect(build)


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
    assert p.returncode == 1, p.stderr          # the list is not empty (items not built)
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
