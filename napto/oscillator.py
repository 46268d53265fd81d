"""`napto osc`: run the transistor-level oscillator at one VC and report it."""
from __future__ import annotations

import time


from .conditions import parse
from .errors import NaptoError
from .files import results_folder
from .pdk import pdk_root


def run_osc(vc: float, cycles: int, corner: str = "tt") -> int:
    from .blocks import osc
    osc.check_vc(vc)
    if cycles < osc.MIN_CYCLES:
        raise NaptoError(f"--cycles {cycles}: at least {osc.MIN_CYCLES} settled cycles are needed to measure "
                         "frequency, quadrature and THD")
    pdk_root()
    spec = osc.load_spec()
    cond = parse(corner, spec["conditions"]["vdd"])
    t0 = time.time()
    pred, _ = osc.model_run(cond, spec, vc)
    print(f"napto osc @ {cond.label}, VC = {vc:g} V: model predicts {pred['f0'] / 1e6:.4g} MHz, "
          f"small-signal loop gain {pred['loop_gain']:.3g} there ({'starts' if pred['starts'] else 'does NOT start'})")
    for par in pred["parasitic"]:
        print(f"  note: the model's loop also reaches 360 deg at {par['f0'] / 1e6:.4g} MHz with loop gain "
              f"{par['loop_gain']:.3g} (a possible parasitic mode)")
    run = osc.simulate(cond, spec, vc, cycles, pred["f0"])
    m = osc.measure(run, spec, cycles)
    err = (pred["f0"] / m["f0"] - 1) * 100
    rows = [("frequency", f"{m['f0'] / 1e6:.4g} MHz", f"model {pred['f0'] / 1e6:.4g} MHz ({err:+.1f} %)"),
            ("amplitude I / Q", f"{m['amp_i'] * 1e3:.3g} / {m['amp_q'] * 1e3:.3g} mV", "peak"),
            ("quadrature error", f"{m['qerr']:.2f} deg", f"phase(Q) - phase(I) = {m['dphi']:.2f} deg"),
            ("start-up (90 %)", f"{m['t_start'] * 1e6:.3g} us", "after the supply ramp"),
            ("supply current", f"{m['idd'] * 1e6:.4g} uA", "mean over the counted cycles"),
            ("THD I / Q", f"{m['thd_i']:.3g} / {m['thd_q']:.3g} %", "harmonics 2-9"),
            ("cycles counted", f"{m['cycles']}", "")]
    for a, b, c in rows:
        print(f"  {a:18s} {b:>22s}   {c}")
    png = _plot(m, vc, cond.label, results_folder() / "osc" / f"osc_{cond.label}_vc{vc:g}.png")
    print(f"wrote {png} ({time.time() - t0:.1f} s)")
    return 0


def _plot(m, vc, lab, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t, vi, vq = m["t"], m["vi"], m["vq"]
    fig, (a1, a2) = plt.subplots(1, 2, figsize=(9, 3.4), gridspec_kw={"width_ratios": [2, 1]})
    n = t > t[-1] - 4 / m["f0"]
    a1.plot(t[n] * 1e6, (vi[n] - vi[n].mean()) * 1e3, label="I (S1 out)")
    a1.plot(t[n] * 1e6, (vq[n] - vq[n].mean()) * 1e3, label="Q (S2 out)")
    a1.set_xlabel("t [us]"); a1.set_ylabel("mV (mean removed)"); a1.legend(fontsize=7); a1.grid(alpha=.3)
    k = t > t[-1] - 8 / m["f0"]
    a2.plot((vi[k] - vi[k].mean()) / m["amp_i"], (vq[k] - vq[k].mean()) / max(m["amp_q"], 1e-12), lw=.8)
    a2.set_aspect("equal"); a2.set_xlabel("I (norm.)"); a2.set_ylabel("Q (norm.)"); a2.grid(alpha=.3)
    fig.suptitle(f"osc @ {lab}, VC = {vc:g} V: {m['f0'] / 1e6:.3g} MHz, quadrature error {m['qerr']:.1f} deg",
                 fontsize=9)
    fig.tight_layout()
    from .plots import _save
    return _save(fig, path, dpi=80)
