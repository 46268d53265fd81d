"""Monte Carlo: reproducible for a seed with any --jobs; the matched ratio moves the level by
hundredths of a dB; the yield is the share of runs the spec's judge passes; fp_match is the spread
of fp between two sections, held against a second estimate made from each run's operating point;
a design attempt's Monte Carlo is written apart from the block's."""
import json
import math

import pytest

from conftest import needs_ngspice
from napto.errors import NaptoError
from napto.montecarlo import defaults, run_mc, spread_pct, threshold_estimate
from napto.spec import judge


@needs_ngspice
def test_same_seed_same_numbers_any_jobs():
    a = run_mc(8, 5, "tt_mm", 1, quiet=True)
    b = run_mc(8, 5, "tt_mm", 3, quiet=True)
    for rid in a["rows"]:
        key = "per_vc" if a["rows"][rid].get("across") else "values"
        assert a["rows"][rid][key] == b["rows"][rid][key]
    c = run_mc(8, 6, "tt_mm", 3, quiet=True)
    assert c["rows"]["gain_level"]["values"] != a["rows"]["gain_level"]["values"]


@needs_ngspice
def test_spec_runs_matched_level_and_yield_as_judged():
    from napto.blocks import apf
    d = defaults()
    out = run_mc(d["runs"], d["seed"], d["corner"], None, quiet=True)
    assert out["runs"] == 30 and out["seed"] == 1
    s = out["rows"]["gain_level"]
    assert s["errors"] == 0 and len(s["values"]) == 30
    assert 0 < s["sigma"] < 0.2  # the ratio is matched: mismatch moves the level by hundredths of a dB
    row = next(r for r in apf.load_spec()["rows"] if r["id"] == "gain_level")
    assert s["yield"] == sum(judge(row, v).ok for v in s["values"]) / 30


def test_bad_input():
    with pytest.raises(NaptoError, match="_mm corner"):
        run_mc(10, 1, "tt", 1, quiet=True)
    with pytest.raises(NaptoError, match="--runs"):
        run_mc(1, 1, "tt_mm", 1, quiet=True)


def test_spread_between_two_sections_is_sqrt2_sigma():
    """Two sections drawn from one population differ by sqrt(2) times one section's sigma."""
    assert spread_pct([9.0, 11.0]) == pytest.approx(100 * math.sqrt(2) * math.sqrt(2) / 10)
    assert spread_pct([5.0, 5.0, 5.0]) == 0.0
    # the estimate: sqrt(2) sigma(V(X) + vth) |d ln fp / dVC|, over the in-band VCs only
    nom = {0.5: 1.0, 0.6: math.e * 1.0, 0.7: math.e ** 2, 0.8: 100.0}   # d ln fp/dVC = 10 /V at 0.6
    ops = [{0.6: (0.45 + dv, 0.1), 0.7: (0.45, 0.1 + dv)} for dv in (-0.001, 0.001)]
    est = threshold_estimate(nom, ops, (2e6, 20e6), 1)
    assert list(est) == [0.6, 0.7]
    assert est[0.6] == pytest.approx(100 * math.sqrt(2) * 0.002 / math.sqrt(2) * 10, rel=1e-6)


@needs_ngspice
def test_fp_match_agrees_with_the_threshold_estimate_and_attempts_are_apart(monkeypatch):
    """The Monte Carlo's fp spread (each run's own AC response) and the estimate from each run's
    operating point (the VCR's effective threshold times the nominal slope of ln fp over VC) agree
    within 30 % at every in-band VC: a factor of 2, a dropped sqrt(2) or a slope read on the wrong
    side would not. An attempt's Monte Carlo (here the block's own files named as an attempt, by paths
relative to the caller's folder) gives
    the same numbers and is written under the results folder's mc/attempts, not over the block's
    report."""
    from napto.blocks import apf
    from napto.files import results_folder
    d = defaults()
    out = run_mc(d["runs"], d["seed"], d["corner"], None, quiet=True)
    s = out["rows"]["fp_match"]
    vals = {k: v for k, v in s["per_vc"].items() if isinstance(v, (int, float))}
    assert len(vals) >= 4 and set(vals) == set(s["estimate"])
    for k, v in vals.items():
        assert 0.77 < s["estimate"][k] / v < 1.3, (k, v, s["estimate"][k])
    # the low end of the band, nearer the VCR's threshold, matches worse than the top
    ks = sorted(vals, key=float)
    assert vals[ks[0]] > 2 * vals[ks[-1]]
    block = json.loads((results_folder() / "mc" / "apf_mc.json").read_text())
    monkeypatch.chdir(apf.BLOCK)          # paths relative to the caller's folder, as typed
    att = run_mc(d["runs"], d["seed"], d["corner"], None, quiet=True, netlist="apf.spice", params_file="apf_params.spice")
    assert att["rows"]["fp_match"]["per_vc"] == s["per_vc"]
    assert att["attempt"] == ["blocks/apf/apf.spice", "blocks/apf/apf_params.spice"]
    assert (results_folder() / "mc" / "attempts" / "apf_mc_apf_apf_params.json").is_file()
    assert json.loads((results_folder() / "mc" / "apf_mc.json").read_text()) == block
