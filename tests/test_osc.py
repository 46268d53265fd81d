"""The oscillator: `napto osc` runs and reports, bad input is refused, the check prints every row."""
import re
import subprocess
import sys

import pytest

from conftest import needs_ngspice
from napto.blocks import osc
from napto.files import results_folder
from napto.pdk import REPO


def napto(*args):
    return subprocess.run([sys.executable, "-m", "napto", *args], capture_output=True, text=True,
                          cwd=REPO)


@needs_ngspice
def test_osc_runs_and_model_is_close():
    p = napto("osc", "--vc", "0.7", "--cycles", "20")
    assert p.returncode == 0, p.stderr
    assert "frequency" in p.stdout and "quadrature error" in p.stdout
    f = float(p.stdout.split("frequency")[1].split("MHz")[0])
    model = float(p.stdout.split("model predicts")[1].split("MHz")[0])
    assert 1.0 < f < 20.0
    assert abs(model / f - 1) < 0.05  # issue 6: the model within 5 % (at VC 0.7; see the spec's model row)
    q = float(p.stdout.split("quadrature error")[1].split("deg")[0])
    assert q < 3.0  # B and G are one cell driven at opposite inputs: their excess phases cancel
    thd = float(p.stdout.split("THD I / Q")[1].split("/")[0])
    assert thd < 10.0  # the spec's THD row: the I/Q amplitude control holds the limiter near linear
    assert (results_folder() / "osc" / "osc_tt_vc0.7.png").stat().st_size > 1000


@pytest.mark.parametrize("args,words", [
    (["--vc", "2.5"], "outside 0..1.8"),
    (["--cycles", "0"], "at least 5 settled cycles"),
    (["--cycles", "3"], "at least 5 settled cycles"),
    (["--vc", "abc"], "invalid float value"),
])
def test_bad_input(args, words):
    p = napto("osc", *args)
    assert p.returncode == 2 and words in p.stderr and "Traceback" not in p.stderr


def test_no_start_is_reported_not_measured(tmp_path):
    import numpy as np
    from napto.errors import SimulationError
    from napto.ngspice import Run
    t = np.arange(0, 5e-6, 1e-9)
    quiet = 0.45 + 1e-6 * np.sin(2 * np.pi * 5e6 * t)  # microvolts: noise, not an oscillation
    np.savetxt(tmp_path / "osc_tran", np.c_[t, quiet, quiet, -1e-4 + 0 * t], header="t i q idd")
    with pytest.raises(SimulationError, match="did not start"):
        osc.measure(Run("quiet", tmp_path), osc.load_spec(), 5)


@needs_ngspice
def test_check_prints_every_row_at_three_corners():
    p = napto("check", "--block", "osc", "--corners", "tt,ss,ff", "--short")
    assert p.returncode in (0, 1), p.stderr
    for row in osc.load_spec()["rows"]:
        assert any(ln.startswith(row["id"] + " ") for ln in p.stdout.splitlines()), row["id"]


def test_startup_ignores_the_power_up_transient(tmp_path):
    """A large supply-ramp transient that dies away must not count as the oscillation's start."""
    import numpy as np
    from napto.ngspice import Run
    spec = osc.load_spec()
    f = 10e6
    t = np.arange(0, 6e-6, 1 / (f * 100))
    env = np.where(t < 0.3e-6, 50e-3 * np.exp(-t / 0.1e-6), 0) + 5e-3 / (1 + np.exp(-(t - 3e-6) / 0.2e-6))
    vi = 0.4 + env * np.sin(2 * np.pi * f * t)
    vq = 0.4 + env * np.sin(2 * np.pi * f * t - np.pi / 2)
    np.savetxt(tmp_path / "osc_tran", np.c_[t, vi, vq, -4e-4 + 0 * t], header="t i q idd")
    m = osc.measure(Run("bump", tmp_path), spec, 10)
    assert 2.8e-6 < m["t_start"] + spec["conditions"]["supply_ramp"] < 3.6e-6
    assert abs(m["qerr"]) < 0.5 and abs(m["f0"] / f - 1) < 1e-3


def test_mismatch_sample_deck():
    """A mismatch sample runs on the corner's _mm models, re-read with its own seed before the
    bench; the nominal deck has neither."""
    from napto.conditions import parse
    spec = osc.load_spec()
    cond = parse("ss", 0.9)
    deck = osc.tran_deck(cond, spec, 0.7, 5e-6, 1e-9, mismatch_seed=7)
    assert re.search(r"sky130_ss_mm_[0-9a-f]{12}\.spice", deck)
    assert deck.index("setseed 7\nmc_source\n") < deck.index("\ntran ")
    plain = osc.tran_deck(cond, spec, 0.7, 5e-6, 1e-9)
    assert "_mm" not in plain and "mc_source" not in plain


def test_locked_tracking_compares_at_equal_frequency():
    import numpy as np
    from napto.errors import SimulationError
    r = lambda f: 0.63 + 0.4 * np.log(f / 1.4e6)  # noqa: E731  fp_slave / f_osc against f (the amplifiers' share)
    f_tt = {0.5: 1.4e6, 0.7: 9.1e6, 0.9: 15.5e6}
    f_ss = {0.5: 0.9e6, 0.6: 3.4e6, 0.7: 7.6e6, 0.8: 11.4e6, 0.9: 14.5e6}  # slower: same curve, other VCs
    tt = {v: (f, f * r(f)) for v, f in f_tt.items()}
    same = {v: (f, f * r(f)) for v, f in f_ss.items()}
    off = {v: (f, 1.03 * f * r(f)) for v, f in f_ss.items()}
    errs = osc.locked_tracking(same, tt)
    assert len(errs) == 2 and max(errs) < 0.01  # 15.5 MHz lies above the ss range: not compared
    assert all(abs(e - 3.0) < 0.01 for e in osc.locked_tracking(off, tt))
    assert isinstance(osc.locked_tracking({0.5: (2e6, 1e6), 0.7: (1e6, 1e6)}, tt), SimulationError)
    assert isinstance(osc.locked_tracking({0.5: (20e6, 1e7), 0.7: (30e6, 1e7)}, tt), SimulationError)


def test_per_vc_table_and_plot(tmp_path):
    """`napto check --block osc` prints each VC's figures beside the model's frequency; a VC that
    did not oscillate says why instead of showing a number."""
    from napto.errors import SimulationError
    m = {"f0": 9.0e6, "amp_i": 6.1e-3, "amp_q": 6.0e-3, "qerr": 0.12, "t_start": 0.8e-6, "thd_i": 12.5,
         "idd": 430e-6}
    per_vc = {"tt": {0.7: {"fp_slave": 11.0e6, "pred": {"f0": 8.73e6}, "m": m},
                     0.5: {"fp_slave": 0.9e6, "pred": {"f0": 1.2e6},
                           "error": SimulationError("osc_tran_tt_0.5: the oscillator did not start")}}}
    text = osc.per_vc_table(per_vc)
    rows = {ln.split()[0]: ln for ln in text.splitlines() if ln[:5].strip().replace(".", "").isdigit()}
    r = rows["0.70"].split()
    assert r[1:7] == ["9.000", "8.730", "-3.00", "11.000", "1.222", "6.10"] and r[-1] == "430"
    assert "the oscillator did not start" in rows["0.50"] and "9.000" not in rows["0.50"]
    assert text.index("0.50") < text.index("0.70")  # VC order
    assert osc.per_vc_plot(per_vc, tmp_path / "vc.png").stat().st_size > 1000


def _entries(fails=None, no_pred=None, no_fp=None):
    """Per-VC entries as characterise leaves them: every VC oscillating at fp_slave / 1.2, the
    model within 1 %, unless a VC is named to fail its transient, its model or its slave's fp."""
    from napto.errors import NoFigure, SimulationError
    out = {}
    for v, f in {0.5: 1.5e6, 0.6: 4e6, 0.7: 9e6, 0.8: 12.5e6, 0.9: 16e6}.items():
        e = {"fp_slave": 1.2 * f, "fp_slave_why": "", "pred": {"f0": 1.01 * f}}
        m = {"f0": f, "amp_i": 4e-3, "amp_q": 4e-3, "qerr": 0.1, "t_start": 1e-6, "thd_i": 5.0, "idd": 400e-6}
        if v == fails:
            e["error"] = NoFigure(f"osc_tran_ss_{v:g}: the oscillator did not start (output swing 0.1 mV)")
        else:
            e["m"] = m
        if v == no_pred:
            del e["pred"]
            e["pred_error"] = SimulationError("the loop gain never reaches one")
        if v == no_fp:
            e["fp_slave"], e["fp_slave_why"] = None, "not an all-pass: the phase turns back up"
        out[v] = e
    return out


def test_a_vc_that_does_not_start_fails_every_row_judged_there():
    from napto.spec import judge
    spec = osc.load_spec()
    per_vc_rows = [r for r in spec["rows"] if "over_vc" in r]
    good = osc._summarise(_entries(), _entries())
    for r in per_vc_rows + [next(r for r in spec["rows"] if r["id"] == "tracking_locked")]:
        assert judge(r, good[r["measure"]]).ok, r["id"]
    res = osc._summarise(_entries(fails=0.9), _entries())
    for r in per_vc_rows:
        v = judge(r, res[r["measure"]])
        assert not v.ok and v.error.startswith("VC 0.9:") and "did not start" in v.error, (r["id"], v.error)
    assert isinstance(res["track_lock_err"], Exception) and "did not start" in str(res["track_lock_err"])
    # the model alone fails where it has no prediction; the transistor oscillator still ran there
    res = osc._summarise(_entries(no_pred=0.6), _entries())
    bad = {r["id"] for r in per_vc_rows if not judge(r, res[r["measure"]]).ok}
    assert bad == {"model"} and "loop gain never reaches one" in judge(
        next(r for r in spec["rows"] if r["id"] == "model"), res["model_err"]).error
    # a slave section that is not an all-pass at a VC fails both tracking rows
    res = osc._summarise(_entries(no_fp=0.7), _entries())
    bad = {r["id"] for r in per_vc_rows if not judge(r, res[r["measure"]]).ok}
    assert bad == {"tracking"} and isinstance(res["track_lock_err"], Exception)
    # and at tt: the reference has no oscillation at one VC
    res = osc._summarise(_entries(), _entries(fails=0.5))
    assert "at tt" in judge(next(r for r in spec["rows"] if r["id"] == "tracking"), res["track_err"]).error


def test_transient_length_where_the_model_has_no_prediction():
    """The transient runs at every VC: sized by the model, else the slave's fp, else the band."""
    e = _entries(no_pred=0.6, no_fp=0.5)
    del e[0.5]["pred"]
    assert osc._f_guess(e, 0.7, (2e6, 20e6)) == (e[0.7]["pred"]["f0"],) * 2
    assert osc._f_guess(e, 0.6, (2e6, 20e6)) == (e[0.6]["fp_slave"],) * 2
    assert osc._f_guess(e, 0.5, (2e6, 20e6)) == (2e6, 20e6)
