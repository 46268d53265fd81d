"""Every gate has a case just past its limit that must fail and one just inside that must pass,
through the code path the tables use: each spec row of apf and osc on each side it has, each
agreement limit, the planted-fault threshold, the Monte-Carlo yield. (DRC and LVS verdicts:
tests/test_gates_layout.py.)"""
import math

import pytest

from napto import agree, faults, osc_agree
from napto.blocks import apf, osc
from napto.montecarlo import all_inside, row_stats
from napto.ngspice import Run
from napto.spec import judge, table

from synthetic import STEP, sides


def every_side():
    for mod in (apf, osc):
        spec = mod.load_spec()
        for row in spec["rows"]:
            if row["corners"] == "mc":     # judged by the Monte Carlo only: test_fp_match_gate
                continue
            for side, inside, past in sides(row):
                yield pytest.param(spec, row, inside, past, id=f"{spec['block']}-{row['id']}-{side}")


def verdict_in_table(spec, row, value, label="tt"):
    """pass/FAIL of *row* in the spec table for one measured value (the same path as napto check)."""
    text, _ = table({**spec, "rows": [row]}, {label: {row["measure"]: value}}, [label])
    line = next(ln for ln in text.splitlines() if ln.startswith(row["id"] + " "))
    return line.rstrip().endswith("pass")


@pytest.mark.parametrize("spec,row,inside,past", list(every_side()))
def test_spec_row_just_inside_passes_just_past_fails(spec, row, inside, past):
    assert verdict_in_table(spec, row, inside)
    assert not verdict_in_table(spec, row, past)
    # the worst of a list: one value past the limit among values inside fails the row
    assert not verdict_in_table(spec, row, [inside, past, inside])
    assert verdict_in_table(spec, row, [inside, inside])
    assert judge(row, [inside]).ok and not judge(row, [past]).ok


def test_the_supply_row_reads_the_supply_each_deck_reported():
    """The supply row judges the supply every bench deck reported (its vsup records): one deck
    just past the limit among decks at it fails the row; a deck that reported no supply, or
    failed, leaves the row no figure (it fails, never passes)."""
    from napto.errors import SimulationError
    spec = apf.load_spec()
    row = next(r for r in spec["rows"] if r["id"] == "supply")

    def run(name, *vsups):
        return Run(name, None, [{"vc": "0.6", "vsup": f"{v:g}"} for v in vsups] + [{"vc": "0.6", "idd": "1e-4"}])
    good = [run("op", 0.9, 0.9), run("ac", 0.9), None]       # None: a bench not run (no noise)
    vals = apf.supplies(good)
    assert vals == [0.9, 0.9, 0.9] and judge(row, vals).ok
    assert apf.supplies([run("thd", 0.9, 0.9)], vals) == [0.9] * 5
    for off in (0.9 * 1.001, 0.9 * 0.999):
        vals = apf.supplies(good + [run("noise", 0.9, off)])
        assert vals[-1] == pytest.approx(off) and not judge(row, vals).ok
    for bad, words in ((Run("noise", None, [{"vc": "0.6", "onoise": "1e-8"}]), "noise: the bench reported no supply"),
                       (SimulationError("apf_ac_tt: simulation failed"), "no supply voltage: apf_ac_tt")):
        got = apf.supplies(good + [bad])
        assert isinstance(got, SimulationError) and words in str(got)
        v = judge(row, got)
        assert not v.ok and v.value is None and words in v.error
        assert apf.supplies([run("thd", 0.9)], got) is got     # a later deck never clears it
    # the row is judged at nominal conditions only; its n/a never hides a failure elsewhere
    text, ok = table({**spec, "rows": [row]}, {"tt": {"vdd": [0.9, 0.9001]}, "tt@0.855V": {"vdd": [0.855]}},
                     ["tt", "tt@0.855V"])
    assert not ok and "n/a" in text


def test_fp_match_gate_just_inside_passes_just_past_fails_at_any_one_vc():
    """The matching row, judged across the Monte-Carlo runs as napto mc and napto unmet judge it:
    every in-band VC just inside passes; one VC just past (the others inside) fails, at each VC."""
    from synthetic import match_row
    from napto.montecarlo import judge_across
    row = next(r for r in apf.load_spec()["rows"] if r["id"] == "fp_match")
    band = apf.load_spec()["conditions"]["fp_band"]
    (_, inside, past), = sides(row)
    assert judge_across(row, match_row(), band).ok
    for vc in apf.vc_grid(apf.load_spec(), True)[1:-1]:
        v = judge_across(row, match_row({vc: past}), band)
        assert not v.ok and v.value == pytest.approx(past, rel=1e-9), vc
    assert all_inside({"fp_match": {"across": True, "ok": True, "errors": 0}})
    assert not all_inside({"fp_match": {"across": True, "ok": False, "errors": 0}})


# ------------------------------------------------------------------ agreement limits

LIM = agree.load_limits(apf.BLOCK)


@pytest.mark.parametrize("q", ["fp_model_error", "va_gain_error", "va_phase_error"])
def test_agreement_limit_edges(q):
    L = LIM["limits"][q]["max"]
    at = "tt"
    for value, ok in ((L * (1 - STEP), True), (L * (1 + STEP), False), (math.nan, False)):
        zero = {k: 0.0 for k in ("fp_model_error", "va_gain_error", "va_phase_error")}
        rows = [zero, {**zero, q: value}, zero]
        verdict, ok_all = agree.judge(LIM, {at: rows})
        assert verdict[q][at][1] is ok and ok_all is ok


def test_fp_model_error_only_judged_at_its_corners():
    verdict, ok_all = agree.judge(LIM, {"ss": [{"fp_model_error": 50.0, "va_gain_error": 0.0,
                                               "va_phase_error": 0.0}]})
    assert verdict["fp_model_error"]["ss"][1] is None and ok_all


def test_oscillator_agreement_limit_edges():
    L = LIM["limits"]["osc_freq_error"]
    for model, va, ok in ((L["max"] * (1 - STEP), 0.0, True), (0.0, L["max"] * (1 + STEP), False),
                          (math.inf, 0.0, False), (math.nan, 0.0, False)):
        verdict, ok_all = osc_agree.judge(L, {"tt": [{"model_error": 1.0, "va_error": 1.0},
                                                     {"model_error": model, "va_error": va}]})
        assert verdict["tt"][1] is ok and ok_all is ok


# ------------------------------------------------------------------ planted faults

ROW = {"id": "r", "measure": "x", "unit": "dB", "limit": {"max": 1.0}}


@pytest.mark.parametrize("good,bad,worse_by,caught", [
    (0.5, 1.0 + STEP, 0.0, True),          # the good design passes: just past the limit is a catch
    (0.5, 1.0 - STEP, 0.0, False),         # just inside is a miss
    (2.0, 2.3 + STEP, 0.3, True),          # the good design fails: worse by more than worse_by
    (2.0, 2.3 - STEP, 0.3, False),         # worse, but by less than worse_by: a miss
    (2.0, 2.0, 0.0, False),                # the same figure is never a catch
])
def test_fault_threshold(good, bad, worse_by, caught):
    assert faults._row_check(ROW, {"x": good}, {"x": bad}, worse_by)[0] is caught


def test_a_failed_simulation_is_not_a_catch():
    from napto.errors import SimulationError
    c, fig = faults._row_check(ROW, {"x": 0.5}, {"x": SimulationError("no convergence")}, 0.0)
    assert c is False and "not a catch" in fig
    c, _ = faults._row_check(ROW, {"x": 0.5}, {"x": [0.2, math.nan]}, 0.0)
    assert c is False


@pytest.mark.parametrize("res,why,caught", [
    ({"clean": True}, "mismatch", False),
    ({"clean": False, "match": False, "mismatch": True, "property_errors": False, "pin_mismatch": False},
     "mismatch", True),
    ({"clean": False, "match": True, "mismatch": False, "property_errors": True, "pin_mismatch": False},
     "mismatch", False),    # LVS fails, but not for the reason the fault states
    ({"clean": False, "match": True, "mismatch": False, "property_errors": True, "pin_mismatch": False},
     "property", True),
    ({"clean": False, "match": True, "mismatch": False, "property_errors": False, "pin_mismatch": True},
     "pins", True),         # the same pins in another order: a unique match, pins out of order
    ({"clean": False, "match": True, "mismatch": False, "property_errors": False, "pin_mismatch": True},
     "property", False),
])
def test_lvs_fault_caught_for_its_reason(res, why, caught):
    assert faults._lvs_check(res, why)[0] is caught


# ------------------------------------------------------------------ Monte-Carlo yield

def test_twenty_nine_of_thirty_fails_a_hundred_percent_row():
    row = {"id": "gain_level", "measure": "g", "unit": "dB", "limit": {"min": -10.0, "max": -9.0}}
    runs = [{"g": -9.5}] * 29
    assert all_inside({"gain_level": row_stats(row, runs + [{"g": -9.5}])})
    for last in ({"g": -9.0 + STEP}, {"g": math.nan}, ValueError("run failed")):
        s = row_stats(row, runs + [last])
        assert s["yield"] == pytest.approx(29 / 30) and not all_inside({"gain_level": s})


def test_oscillator_mismatch_row_needs_every_sample():
    row = next(r for r in osc.load_spec()["rows"] if r["id"] == "mismatch")
    assert judge(row, 100.0).ok
    assert not judge(row, 100.0 * 29 / 30).ok
