"""`napto agree` passes on the real design at tt, and fails when it should."""
import json
import subprocess
import sys

import pytest

from conftest import needs_ngspice
from napto.agree import run_agree
from napto.errors import NaptoError
from napto.files import results_folder
from napto.pdk import REPO
from napto.veriloga import compile_va


@needs_ngspice
def test_real_design_agrees_at_tt():
    """Section and oscillator: model and Verilog-A within their limits of the schematic."""
    assert run_agree("tt", "sch", short=True, quiet=True) == 0
    assert (results_folder() / "agree" / "apf_sch_tt.png").stat().st_size > 1000
    osc = json.loads((results_folder() / "agree" / "osc_sch.json").read_text())
    from napto.blocks.osc import load_spec
    assert osc["ok"] and len(osc["rows"]["tt"]) == len(load_spec()["conditions"]["vc_points_short"])
    for r in osc["rows"]["tt"]:
        assert r["model_error"] < 5 and r["va_error"] < 5
        assert 0.5e6 < r["f_tr"] < 30e6
    assert (results_folder() / "agree" / "osc_frequency_sch.png").stat().st_size > 1000


@needs_ngspice
def test_model_with_wrong_capacitance_fails():
    assert run_agree("tt", "sch", short=True, model_scale={"C": 1.1}, quiet=True, with_osc=False) == 1


@needs_ngspice
def test_veriloga_with_wrong_ro_fails():
    assert run_agree("tt", "sch", short=True, va_scale={"ro": 3.0}, quiet=True, with_osc=False) == 1


@needs_ngspice
def test_a_vc_that_is_not_an_all_pass_fails_the_agreement(monkeypatch):
    """A VC of the grid whose transistor response has no fp (planted here at VC 0.8 V, fp 17.9 MHz,
    inside the band) is not dropped from the band: it fails every agreement quantity there."""
    from napto.blocks import apf
    real = apf.allpass_fp

    def planted(f, g, ph, mult, win):
        fp, why = real(f, g, ph, mult, win)
        return (None, "planted: not an all-pass") if fp and 15e6 < fp < 20e6 else (fp, why)
    monkeypatch.setattr(apf, "allpass_fp", planted)
    assert run_agree("tt", "sch", short=True, quiet=True, with_osc=False) == 1
    data = json.loads((results_folder() / "agree" / "apf_sch.json").read_text())
    lost = [r for r in data["rows"]["tt"] if r["fp_tr"] is None]
    assert [r["vc"] for r in lost] == [0.8] and "planted" in lost[0]["why"]
    assert all(not data["verdict"][q]["tt"]["ok"] for q in ("fp_model_error", "va_gain_error", "va_phase_error"))


@needs_ngspice
def test_oscillator_views_fail_when_wrong():
    """The oscillator's model with C 10 % high, and its Verilog-A view with the amplifier's
    output poles 4x slower, each miss the transistor oscillator by more than the 5 % limit;
    the same run without them is within it."""
    from napto.agree import transistor_design
    from napto.conditions import parse_list
    from napto.osc_agree import compare
    tt = parse_list("tt", 0.9)
    good = compare(tt, True, transistor_design("sch"), vcs=[0.7])["tt"][0]
    assert good["model_error"] < 5 and good["va_error"] < 5
    bad = compare(tt, True, transistor_design("sch"), vcs=[0.7], model_scale={"C": 1.1},
                  amp_scale={"t1": 4.0, "t2": 4.0})["tt"][0]
    assert bad["model_error"] > 5 and bad["va_error"] > 5


def test_openvaf_error_is_one_line(tmp_path):
    bad = tmp_path / "bad.va"
    bad.write_text('`include "disciplines.vams"\nmodule bad(a); inout a; electrical a;\n'
                   'analog begin I(a) <+ undefined_thing; end\nendmodule\n')
    with pytest.raises(NaptoError, match="OpenVAF could not compile bad.va"):
        compile_va(bad)


@pytest.mark.parametrize("args,words", [
    (["--view", "layout"], "unknown view"),
    (["--corners", "qq"], "unknown corner"),
])
def test_bad_input(args, words):
    p = subprocess.run([sys.executable, "-m", "napto", "agree", *args], capture_output=True,
                       text=True, cwd=REPO)
    assert p.returncode == 2 and words in p.stderr and "Traceback" not in p.stderr


def test_a_band_error_is_read_over_the_closed_band_ends_included():
    """The Verilog-A view's gain and phase errors: the largest |a - b| over [lo, hi] of the sweep
    with the band's ends added (read between sweep points). An error that grows towards the
    band's top end is read there, not at the last sweep point below it; either sense of the
    difference gives the same; an end outside the sweep adds nothing."""
    import math
    import numpy as np
    from napto.agree import with_band_ends, worst_error
    f = np.logspace(5, 8, 3 * 40 + 1)                      # 40 points per decade, as the benches
    lo, hi = 1.3e5, 3.37e7                                  # ends between sweep points
    err = 0.1 * np.log10(f / 1e5)                           # grows with log f: 0.2527 at hi
    want = 0.1 * math.log10(hi / 1e5)

    def band(a, b, lo=lo, hi=hi):
        fn, (an, bn) = with_band_ends(f, [a, b], lo, hi)
        sel = (fn >= lo) & (fn <= hi)
        return worst_error(np.abs(an[sel] - bn[sel])), fn

    for a, b in ((err, 0 * f), (0 * f, err)):
        got, fn = band(a, b)
        assert abs(got - want) < 1e-9                       # the end itself, not the point below
        assert len(fn) == len(f) + 2 and lo in fn and hi in fn and np.all(np.diff(fn) > 0)
    inside = f[(f >= lo) & (f <= hi)]
    assert band(err, 0 * f)[0] > 0.1 * math.log10(inside[-1] / 1e5) + 1e-4
    # ends on a sweep point or outside the sweep add nothing; the points themselves are kept
    fn, (same,) = with_band_ends(f, [err], f[3], f[-1] * 1.001)
    assert len(fn) == len(f) and np.array_equal(same, err)
    # the largest inside wins over smaller ends
    bump = np.where(np.isclose(f, inside[len(inside) // 2]), 5.0, 0.0)
    assert band(bump, 0 * f)[0] == 5.0
