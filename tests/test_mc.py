"""Monte Carlo: reproducible for a seed with any --jobs; the matched-ratio row holds in every run."""
import pytest

from conftest import needs_ngspice
from napto.errors import NaptoError
from napto.montecarlo import run_mc


@needs_ngspice
def test_same_seed_same_numbers_any_jobs():
    a = run_mc(8, 5, "tt_mm", 1, quiet=True)
    b = run_mc(8, 5, "tt_mm", 3, quiet=True)
    for rid in a["rows"]:
        assert a["rows"][rid]["values"] == b["rows"][rid]["values"]
    c = run_mc(8, 6, "tt_mm", 3, quiet=True)
    assert c["rows"]["gain_level"]["values"] != a["rows"]["gain_level"]["values"]


@needs_ngspice
def test_thirty_runs_gain_level_inside_limits():
    out = run_mc(30, 1, "tt_mm", None, quiet=True)
    s = out["rows"]["gain_level"]
    assert s["errors"] == 0 and s["yield"] == 1.0
    assert 0 < s["sigma"] < 0.2  # the ratio is matched: mismatch moves the level by hundredths of a dB


def test_bad_input():
    with pytest.raises(NaptoError, match="_mm corner"):
        run_mc(10, 1, "tt", 1, quiet=True)
    with pytest.raises(NaptoError, match="--runs"):
        run_mc(1, 1, "tt_mm", 1, quiet=True)
