"""Monte Carlo: reproducible for a seed with any --jobs; the matched ratio moves the level by
hundredths of a dB; the yield is the share of runs the spec's judge passes."""
import pytest

from conftest import needs_ngspice
from napto.errors import NaptoError
from napto.montecarlo import defaults, run_mc
from napto.spec import judge


@needs_ngspice
def test_same_seed_same_numbers_any_jobs():
    a = run_mc(8, 5, "tt_mm", 1, quiet=True)
    b = run_mc(8, 5, "tt_mm", 3, quiet=True)
    for rid in a["rows"]:
        assert a["rows"][rid]["values"] == b["rows"][rid]["values"]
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
