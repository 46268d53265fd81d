"""Every planted fault is caught by the check named for it, for its stated reason, and the catch
rule holds at its edges: a verdict flip, a margin past a stated worse_by above the Monte-Carlo
spread, a lost figure (NoFigure); a failed simulation is never a catch, and a fault file whose
margin proves nothing is refused."""
import json

import pytest
import yaml

from conftest import needs_ngspice
from napto.blocks import apf
from napto.errors import NaptoError, NoFigure, SimulationError
from napto.faults import (HOWS, _row_check, _rows_blind, check_faults, check_margin, load_faults,
                          no_figure_in, refuse_unstated_margins, run_faults)
from napto.spec import PerVC

STEP = 1e-6
FLAT = {"id": "gain_flatness", "measure": "flat_dev", "unit": "dB", "limit": {"max": 0.5}}
LEVEL = {"id": "gain_level", "measure": "gain_dc", "unit": "dB", "limit": {"min": -10.0, "max": -9.0}}
FP_HIGH = {"id": "fp_high", "measure": "fp_max", "unit": "MHz", "limit": {"min": 20.0}, "over_vc": "max"}
ROWS = {r["id"]: r for r in (FLAT, LEVEL, FP_HIGH)}


def fault(**kw):
    f = {"id": "f", "kind": "netlist", "what": "a fault", "edits": [["a", "b"]], "caught_by": "gain_flatness"}
    f.update(kw)
    return f


def one_line(e):
    assert "\n" not in str(e.value) and str(e.value)


# ------------------------------------------------------------------ the catch rule (no ngspice)

def test_a_flip_is_a_catch():
    c = _row_check(FLAT, {"flat_dev": 0.4}, {"flat_dev": 0.5 + STEP})
    assert c.caught and c.how == "flip" and "flip" in c.why
    c = _row_check(FLAT, {"flat_dev": 0.4}, {"flat_dev": 0.5 - STEP})   # worse, still passing
    assert not c.caught and c.how == "flip"


def test_a_row_the_good_design_fails_needs_a_margin():
    good = {"flat_dev": 1.12}
    # worse_by 0: never a catch, however far the figure moves (and the fault file is refused)
    c = _row_check(FLAT, good, {"flat_dev": 9.0}, 0.0, 0.24)
    assert not c.caught and "refused" in c.why
    # worse by less than worse_by: a miss; just past it: a catch
    assert not _row_check(FLAT, good, {"flat_dev": 1.12 + 1.0 - STEP}, 1.0, 0.24).caught
    c = _row_check(FLAT, good, {"flat_dev": 1.12 + 1.0 + STEP}, 1.0, 0.24)
    assert c.caught and c.how == "margin" and "> worse_by 1 > spread 0.24" in c.why
    # the same figure, or a better one, is never a catch
    assert not _row_check(FLAT, good, {"flat_dev": 1.12}, 1.0, 0.24).caught
    assert not _row_check(FLAT, good, {"flat_dev": 0.9}, 1.0, 0.24).caught
    # a two-sided row: worse on the side it already fails
    c = _row_check(LEVEL, {"gain_dc": -16.77}, {"gain_dc": -18.91}, 1.0, 0.078)
    assert c.caught and c.how == "margin"
    assert not _row_check(LEVEL, {"gain_dc": -16.77}, {"gain_dc": -16.6}, 1.0, 0.078).caught


def test_a_margin_inside_the_spread_is_not_a_catch():
    c = _row_check(FLAT, {"flat_dev": 1.12}, {"flat_dev": 5.0}, 0.2, 0.24)
    assert not c.caught and "refused" in c.why
    c = _row_check(FLAT, {"flat_dev": 1.12}, {"flat_dev": 5.0}, 0.24, 0.24)
    assert not c.caught


@pytest.mark.parametrize("kw,match", [
    ({"worse_by": 0.0, "spread": 0.1, "spread_from": "mc"}, "worse_by must be a number > 0"),
    ({"worse_by": -1.0, "spread": 0.1, "spread_from": "mc"}, "worse_by must be a number > 0"),
    ({"worse_by": "1", "spread": 0.1, "spread_from": "mc"}, "worse_by must be a number > 0"),
    ({"worse_by": 1.0}, "no spread"),
    ({"worse_by": 1.0, "spread": 0.0, "spread_from": "mc"}, "spread must be a number > 0"),
    ({"worse_by": 0.24, "spread": 0.24, "spread_from": "mc"}, "not above its spread"),
    ({"worse_by": 0.1, "spread": 0.24, "spread_from": "mc"}, "not above its spread"),
    ({"worse_by": 1.0, "spread": 0.24}, "spread_from"),
    ({"spread": 0.24, "spread_from": "mc"}, "without worse_by"),
])
def test_a_margin_that_proves_nothing_is_refused(kw, match):
    with pytest.raises(NaptoError, match=match) as e:
        check_margin(fault(**kw))
    one_line(e)
    with pytest.raises(NaptoError, match=match):
        check_faults([fault(**kw)], ROWS)


def test_a_margin_catch_with_no_margin_stated_is_refused():
    """The good design fails the row the fault names: the file must state worse_by and spread."""
    faults = [fault()]
    with pytest.raises(NaptoError, match="rests on a margin") as e:
        refuse_unstated_margins(faults, ROWS, {"flat_dev": 1.12}, None)
    one_line(e)
    refuse_unstated_margins(faults, ROWS, {"flat_dev": 0.4}, None)        # a flip needs none
    stated = [fault(worse_by=1.0, spread=0.24, spread_from="napto mc")]
    refuse_unstated_margins(check_faults(stated, ROWS), ROWS, {"flat_dev": 1.12}, None)
    layout = [fault(kind="layout", tcl="", caught_by=["gain_flatness"])]
    with pytest.raises(NaptoError, match="extracted layout"):
        refuse_unstated_margins(layout, ROWS, {"flat_dev": 0.4}, {"flat_dev": 3.1})


def test_a_failed_simulation_is_not_a_catch_and_a_lost_figure_is():
    good = {"fp_max": PerVC({0.45: 0.27, 0.9: 24.3})}
    for bad in (SimulationError("no convergence"),
                [SimulationError("no convergence")],
                PerVC({0.45: 0.27, 0.85: SimulationError("ngspice: timestep too small")})):
        c = _row_check(FP_HIGH, good, {"fp_max": bad})
        assert not c.caught and "not a catch" in c.figure, c.figure
    for bad in (NoFigure("not an all-pass"), [0.3, NoFigure("not an all-pass")],
                PerVC({0.45: 0.27, 0.85: NoFigure("not an all-pass: the gain moves 20.8 dB"), 0.9: 30.0}),
                PerVC({0.45: SimulationError("no convergence"), 0.85: NoFigure("not an all-pass")})):
        c = _row_check(FP_HIGH, good, {"fp_max": bad})
        assert c.caught and c.how == "no figure" and "no figure: " in c.figure, c.figure
    c = _row_check(FP_HIGH, good, {"fp_max": PerVC({0.45: 0.27, 0.85: NoFigure("not an all-pass")})})
    assert c.figure.startswith("fp_high: no figure: VC 0.85: not an all-pass")
    # a lost figure on a row the good design fails is a catch too: the figure is gone
    c = _row_check(FLAT, {"flat_dev": 1.12}, {"flat_dev": PerVC({0.7: NoFigure("not an all-pass")})}, 1.0, 0.24)
    assert c.caught and c.how == "no figure"
    # but not when the good design has no number either: nothing to hold it against
    c = _row_check(FP_HIGH, {"fp_max": PerVC({0.9: NoFigure("x")})}, {"fp_max": NoFigure("y")})
    assert not c.caught


def test_no_figure_is_found_anywhere_inside():
    nf = NoFigure("x")
    assert no_figure_in(nf) is nf and no_figure_in([1.0, [2.0, nf]]) is nf
    assert no_figure_in(PerVC({0.5: None, 0.6: nf})) is nf
    for v in (SimulationError("x"), 1.0, None, [1.0, SimulationError("x")], PerVC({0.5: 1.0}), "NoFigure"):
        assert no_figure_in(v) is None


def test_a_blind_fault_is_held_to_its_statement():
    rows = {"gain_flatness": FLAT, "fp_high": FP_HIGH}
    good = {"flat_dev": 1.12, "fp_max": 24.3}
    assert _rows_blind(rows, good, {"flat_dev": 0.9, "fp_max": 36.0}).caught
    assert _rows_blind(rows, good, {"flat_dev": 1.12, "fp_max": 21.0}).caught
    for bad in ({"flat_dev": 1.2, "fp_max": 36.0}, {"flat_dev": 0.9, "fp_max": 19.9},
                {"flat_dev": 0.9, "fp_max": SimulationError("x")}):
        c = _rows_blind(rows, good, bad)
        assert not c.caught and c.stated


# ------------------------------------------------------------------ the fault file

def test_the_fault_file_states_its_margins():
    """Every fault loads; each one that states a margin has worse_by above its spread and says
    where its spread comes from; the new netlist faults are there."""
    spec = apf.load_spec()
    faults = load_faults()
    ids = [f["id"] for f in faults]
    assert {"r2_segment_shorted", "vcr_widened_netlist_only", "r2_unit_open"} <= set(ids)
    for f in faults:
        if "worse_by" in f:
            assert f["worse_by"] > f["spread"] > 0 and "napto mc" in f["spread_from"]
    short = next(f for f in faults if f["id"] == "r2_segment_shorted")
    assert short["caught_by"] == "gain_level" and short["worse_by"] >= 1.0
    wide = next(f for f in faults if f["id"] == "vcr_widened_netlist_only")
    assert wide["caught_by"] == ["lvs"] and wide["lvs_why"] == "property" and wide["rows_expected"] == "blind"
    # LVS alone: a W just past the netgen setup's 1 % tolerance, and two ports swapped in order
    past = next(f for f in faults if f["id"] == "vcr_w_just_past_tolerance")
    assert past["caught_by"] == ["lvs"] and past["lvs_why"] == "property"
    assert any("W='1.02*apf_wr'" in replace for _, replace in past["edits"])
    swap = next(f for f in faults if f["id"] == "ports_in_vc_swapped")
    assert swap["caught_by"] == ["lvs"] and swap["lvs_why"] == "pins"
    assert swap["edits"] == [[".subckt apf VDD VSS IN VC OUT", ".subckt apf VDD VSS VC IN OUT"]]
    assert any(r["id"] == "fp_high" for r in spec["rows"])


@pytest.mark.parametrize("text,match", [
    ("faults: []", "no faults"),
    ("faults: [{id: a, kind: netlist, what: x, edits: [[a, b]], caught_by: nothing}]", "not a spec row"),
    ("faults: [{id: a, kind: wire, what: x, caught_by: lvs}]", "unknown kind"),
    ("faults: [{id: a, kind: netlist, what: x, edits: [[a, b]], caught_by: 'drc:m1'}]", "needs a layout"),
    ("faults: [{id: a, kind: layout, what: x, tcl: '', caught_by: 'drc:('}]", "bad DRC rule"),
    ("faults: [{id: a, kind: netlist, what: x, edits: [[a, b]], caught_by: lvs, lvs_why: shape}]", "lvs_why"),
    ("faults: [{id: a, kind: netlist, what: x, edits: [[a, b]], caught_by: lvs},"
     " {id: a, kind: netlist, what: x, edits: [[a, b]], caught_by: lvs}]", "listed twice"),
    ("faults: [{id: a, kind: netlist, what: x, edits: [[a, b]], caught_by: gain_flatness, worse_by: 0.0}]",
     "worse_by must be"),
    ("faults: [{", "faults.yaml"),
])
def test_a_bad_fault_file_is_one_line(tmp_path, text, match):
    p = tmp_path / "faults.yaml"
    p.write_text(text)
    with pytest.raises(NaptoError, match=match) as e:
        load_faults(p, ROWS)
    one_line(e)


def test_unknown_block():
    with pytest.raises(NaptoError, match="no planted faults"):
        run_faults("osc")


# ------------------------------------------------------------------ the faults built (ngspice, Magic, netgen)

@needs_ngspice
def test_every_fault_caught(tmp_path):
    """Every fault of faults.yaml is caught, and the JSON lists each of them, whole."""
    from napto.keys import design_key
    report, results = tmp_path / "faults.md", tmp_path / "apf.json"
    assert run_faults("apf", report, results) == 0
    text = report.read_text()
    faults = yaml.safe_load((apf.BLOCK / "faults.yaml").read_text())["faults"]
    assert text.count("| caught |") == len(faults) and "MISSED" not in text
    data = json.loads(results.read_text())
    assert data["block"] == "apf" and data["design"] == design_key("faults") and data["all_caught"] is True
    assert [e["id"] for e in data["faults"]] == [f["id"] for f in faults]
    for e, f in zip(data["faults"], faults):
        assert e["kind"] == f["kind"] and e["caught"] is True and e["figure"]
        assert e["caught_by"] == ([f["caught_by"]] if isinstance(f["caught_by"], str) else f["caught_by"])
        assert e["how"] and all(h in HOWS for h in e["how"].split(", ")), e["how"]
    how = {e["id"]: e["how"] for e in data["faults"]}
    assert how["r2_segment_shorted"] == "margin" and how["r2_unit_open"] == "no figure"
    assert how["vcr_widened_netlist_only"] == how["vcr_w_just_past_tolerance"] == how["ports_in_vc_swapped"] == "lvs"
    why = {e["id"]: e["checks"][-1]["why"] for e in data["faults"]}
    assert why["vcr_w_just_past_tolerance"] == "LVS: property" and why["ports_in_vc_swapped"] == "LVS: pins"
    assert [p.name for p in tmp_path.iterdir() if p.name.startswith(".")] == []   # no temporary left


@needs_ngspice
def test_the_stated_spreads_cover_the_monte_carlo(monkeypatch):
    """Each stated spread is at least 3 sigma of `napto mc` with the spec's runs and seed (the
    layout faults state the schematic's: the only Monte Carlo there is)."""
    from napto import montecarlo
    monkeypatch.setattr(montecarlo, "_write", lambda out, attempt=None: None)    # no Monte-Carlo report is written
    d = montecarlo.defaults()
    stats = montecarlo.run_mc(d["runs"], d["seed"], d["corner"], None, quiet=True)["rows"]
    checked = 0
    for f in load_faults():
        for rid in ([f["caught_by"]] if isinstance(f["caught_by"], str) else f["caught_by"]):
            if "spread" in f and rid in stats:
                assert stats[rid]["errors"] == 0
                assert f["spread"] >= 3 * stats[rid]["sigma"], (f["id"], rid, stats[rid]["sigma"])
                checked += 1
    assert checked >= 4


@needs_ngspice
def test_a_harmless_netlist_edit_is_reported_missed():
    """An edit that changes nothing is not a fault: the row it names must report it missed,
    even when the good design already fails that row."""
    from napto.conditions import parse_list
    from napto.faults import _netlist_fault
    spec = apf.load_spec()
    rows = {r["id"]: r for r in spec["rows"]}
    conds = parse_list("tt", spec["conditions"]["vdd"])
    nominal = apf.characterise(conds, spec, short=True)["tt"]
    for rid in ("gain_flatness", "fp_high"):
        f = {"id": f"harmless_{rid}", "edits": [["XM2 X Y VSS VSS", "XM2 X Y VSS VSS"]],
             "caught_by": rid, "worse_by": 0.3, "spread": 0.24, "spread_from": "napto mc"}
        (caught, figure), = _netlist_fault(f, apf.NETLIST.read_text(), conds, spec, rows, nominal)
        assert caught is False, figure


@needs_ngspice
def test_a_harmless_netlist_edit_is_not_caught_by_lvs():
    """LVS of the good layout against a netlist edit that changes nothing is clean: missed."""
    from napto import layout
    from napto.faults import _netlist_fault
    from napto.files import run_folder
    good = run_folder("fault_layout_good")
    layout.gds(good)
    f = {"id": "harmless_lvs", "edits": [["XM2 X Y VSS VSS", "XM2 X Y VSS VSS"]], "caught_by": ["lvs"],
         "lvs_why": "property"}
    (caught, figure), = _netlist_fault(f, apf.NETLIST.read_text(), None, None, {}, None, good)
    assert caught is False and "clean" in figure


@needs_ngspice
def test_a_harmless_layout_edit_is_not_reported_caught():
    """The layout fault frame must not call a clean layout caught: an edit that changes
    nothing passes DRC and LVS, so both checks report 'missed'."""
    from napto.faults import _layout_fault
    spec = apf.load_spec()
    f = {"id": "harmless_edit", "tcl": "# nothing drawn\n", "caught_by": ["lvs", "drc:.*"]}
    results = _layout_fault(f, None, spec, {r["id"]: r for r in spec["rows"]}, None)
    assert [c for c, _ in results] == [False, False]
