"""Every figure of the oscillator's spec table against an independent simulation.

The product's figures come from its own path (`characterise`, then each row judged as `napto
check` prints it) on a short grid: the tuning range's ends (VC 0.5 and 0.9, where f_low and
f_high come from) at tt, ss and ff. Beside them this module writes its own decks of the same
oscillator and section (the kit's full sky130.lib.spice, the committed netlists, its own supply
ramp, tuning source, loads and transient settings) and reads its own waveforms by other methods:

  frequency      the peak of the record's periodogram over its last whole cycles (the product
                 counts rising mid-level crossings)
  amplitude      half the peak-to-peak of one period rebuilt from a least-squares fit of the
                 fundamental and harmonics 2-9 (the product: the raw samples' peak-to-peak)
  quadrature     the fundamentals' phases from that least-squares fit on the raw time points
                 (the product: a DFT projection on a resampled record)
  start-up       the last time the OUTI envelope (mixed down by the settled frequency and
                 averaged over a period) is below 90 % of its settled level, after the supply
                 ramp (the product: the start of the first cycle from which every cycle's half
                 peak-to-peak holds 90 % of the final one)
  current        the supply current integrated over whole cycles (the product: the mean of a
                 resampled record)
  THD            harmonics 2-9 of that least-squares fit (the product: an FFT of a resampled
                 record)
  tracking       the section's fp where the real part of its AC response changes sign, on its
                 own sweep (the product: the -90 degree crossing of the phase), over the
                 independent frequency; locked tracking from these by the row's definition
  model          the product's prediction (the row's other operand) against the independent
                 frequency
  mismatch       the same seeded sample on the full library's _mm section, oscillating when its
                 fundamental ends above the spec's least amplitude

Tolerances are set from what the two simulations and readings of the same circuit differ by, and
each lies well inside a factor of 2 (and of 1/2) of the figure it holds: a figure doubled or
halved, Q's sign read as I's, or the lowest value over VC reported for the highest fails here.
Where a figure is near zero (the quadrature error of the committed design, tracking at tt) its
factor is held on a case where it is not: a capacitor planted at OUTQ (about 3 degrees), and the
ss and ff corners. Start-up is held to a period either way (both readings work a cycle at a
time), so its factor is told at VC 0.9, where a period is 63 ns; a crossing read on the other
edge moves it by half a period and the other figures far less than their tolerances.
"""
import copy
import math
import re
import threading

import numpy as np
import pytest

from conftest import needs_ngspice
from independent import fp_by_real_part, kit_header, osc_bench, peak_frequency, trapz
from napto.blocks import apf, osc
from napto.conditions import parse_list
from napto.ngspice import run_many
from napto.spec import row_verdicts

CORNERS = ("tt", "ss", "ff")
VCS = (0.5, 0.9)           # the tuning range's ends: f_low comes from 0.5, f_high from 0.9
# the product's start-up allowance for this module: its figures are read on the record's last
# cycles, long after start-up (under 1.6 us at every CI corner), so 4 us instead of 20 us keeps
# them (measured: frequency, current and start-up equal to 0.02 %, amplitude and THD within 0.7 %)
ALLOWANCE = 4.0e-6
MM_VC = 0.5                # the local-mismatch sample runs at a VC of the grid (the cheapest)
SKEW_C = 2.0e-12           # F added at OUTQ inside the oscillator: a real quadrature error
SETTLE = 5.0e-6            # s after the ramp before the independent record's counted cycles
CYCLES = 12                # whole cycles counted by the independent reading (at least)
SPC = 64                   # the independent transient's largest step: a period / SPC

# tolerances, product against independent (each well inside x2 and x0.5 of its figure)
TOL_F = 0.005              # frequency, relative: the two benches agree to 0.2 %
TOL_AMP = 0.05             # amplitude, relative: the limiter's level settles with a slow ringing
TOL_THD = 0.05             # THD, relative: the same ringing moves THD by a few % of itself
TOL_IDD = 0.01             # supply current, relative
TOL_QERR = 0.5             # deg, absolute, where the true error is ~0: the benches' numerical floor
TOL_QERR_SKEW = 0.10       # relative, on the planted few-degree error
TOL_START = 0.05e-6        # s, plus a period: the product reads start-up at a cycle's start, this
                           # module's envelope is a one-period average
START_BAND = 0.02          # the 90 % line read 2 % low and high: a cycle's half peak-to-peak (the
                           # product) against the fundamental's envelope (here) differ by that
TOL_TRACK = 0.3            # percentage points (figures of 1.2 to 20 %; the benches agree to 0.1)
TOL_MODEL = 0.3            # percentage points: the same prediction against frequencies 0.2 % apart


# ----------------------------------------------------------------------------------
# the independent benches

def _header(corner, temp, netlists):
    return kit_header(corner, temp, [apf.PARAMS, *netlists])


def osc_deck(cond, vc, fp, spec, netlist=osc.NETLIST, seed=None) -> str:
    """The oscillator from a supply ramp (the spec's), its outputs loaded as the spec says;
    raw time points of OUTI, OUTQ and the supply current. Sized from the section's fp."""
    mc = f"setseed {seed}\nmc_source\n" if seed is not None else ""
    proc = cond.proc + ("_mm" if seed is not None else "")
    return osc_bench(_header(proc, cond.temp, [netlist]), cond, vc, fp, spec, SETTLE, CYCLES, SPC, pre=mc)


def section_deck(cond, vcs) -> str:
    """One section at each VC, driven at its input (the apf spec's bias and load): real and
    imaginary parts of its response, 100 points a decade."""
    a = apf.load_spec()["conditions"]
    loop = "\n".join(f"alter vtune dc={v:g}\nac dec 100 1e4 1e9\nlet hre = real(v(out))\n"
                     f"let him = imag(v(out))\nwrdata sec_{v:g} hre him\ndestroy" for v in vcs)
    return (_header(cond.proc, cond.temp, [apf.NETLIST]) +
            f"Vsup vdd 0 {cond.vdd:.6g}\nVin in 0 dc {cond.vdd / 2:.6g} ac 1\nVtune vc 0 dc {vcs[0]:g}\n"
            f"Xs vdd 0 in vc out apf\nCl out 0 {a['load_cap']:.6g}\n"
            f".control\nset wr_singlescale\nset wr_vecnames\n{loop}\n.endc\n.end\n")


def skewed_netlist(path):
    """osc.spice with SKEW_C from OUTQ to VSS inside the oscillator: Q lags by a few degrees."""
    text = osc.NETLIST.read_text()
    text, n = re.subn(r"^(XS2 .*OUTQ apf)$", rf"\1\nCSKEW OUTQ VSS {SKEW_C:g}", text, flags=re.M)
    assert n == 1
    path.write_text(text)
    return path


# ----------------------------------------------------------------------------------
# the independent reading

def _boxcar(y):
    """The mean of each SPC consecutive samples (one period): len(y) - SPC + 1 values, the k-th
    centred half a sample before y[k + SPC // 2] (taken as at it: 1/128 of a period)."""
    c = np.cumsum(np.concatenate([[0], y]))
    return (c[SPC:] - c[:-SPC]) / SPC


def read_osc(run, ramp) -> dict:
    """Figures of one independent transient (raw, non-uniform time points)."""
    d = run.data("wave")
    t, vi, vq, idd = d[:, 0], d[:, 1], d[:, 2], -d[:, 3]
    late = t >= ramp + SETTLE
    tl = t[late]
    f0 = peak_frequency(tl, vi[late])      # the periodogram's peak
    n = int((tl[-1] - tl[0]) * f0)
    tb = tl[-1]
    ta = tb - n / f0
    w = (t >= ta) & (t <= tb)
    tw, sw = t[w], np.sqrt(np.gradient(t[w]))
    # least-squares fit of DC and harmonics 1-9 on the raw points (weights: each point's span)
    basis = [np.ones_like(tw)]
    for k in range(1, 10):
        basis += [np.cos(2 * math.pi * k * f0 * tw), np.sin(2 * math.pi * k * f0 * tw)]
    A = np.array(basis).T * sw[:, None]

    def fit(y):
        c = np.linalg.lstsq(A, y[w] * sw, rcond=None)[0]
        return c[1::2] + 1j * c[2::2]      # a_k cos + b_k sin  ->  a_k + j b_k

    hi, hq = fit(vi), fit(vq)
    thd_i = float(np.sqrt(np.sum(np.abs(hi[1:]) ** 2)) / abs(hi[0]) * 100)
    ph = np.linspace(0, 1, 4096, endpoint=False)
    period = sum(h.real * np.cos(2 * math.pi * k * ph) + h.imag * np.sin(2 * math.pi * k * ph)
                 for k, h in enumerate(hq, start=1))
    amp_q = float(np.ptp(period) / 2)
    # a cos(wt) + b sin(wt) = |h| cos(wt - arg h): phase = -arg(h)
    dphi = (math.degrees(-np.angle(hq[0]) + np.angle(hi[0])) + 180) % 360 - 180
    idd_mean = float(trapz(tw, idd[w])) / (tb - ta)
    # start-up: the OUTI envelope from the end of the ramp on a grid of SPC points a period: its
    # one-period mean removed, mixed down by the settled frequency and averaged over a period
    # (which takes out every harmonic); settled level: its mean over the counted cycles
    tu = np.arange(2 * ramp, tb, 1 / (f0 * SPC))
    u = np.interp(tu, t, vi)
    x, tx = u[SPC // 2:SPC // 2 + len(u) - SPC + 1] - _boxcar(u), tu[SPC // 2:SPC // 2 + len(u) - SPC + 1]
    env = 2 * np.abs(_boxcar(x * np.exp(-2j * math.pi * f0 * tx)))
    te = tx[SPC // 2:SPC // 2 + len(env)]
    level = float(env[te >= ta].mean())

    def last_rise(frac):
        j = int(np.nonzero(env < frac * level)[0][-1])
        return te[j] + (frac * level - env[j]) / (env[j + 1] - env[j]) * (te[j + 1] - te[j]) - ramp

    # the 90 % time, and where it would be if the amplitudes' ratio were read START_BAND off
    # (where the level rings back near 90 % after the first rise, the two differ by a ringing)
    t_start = [float(last_rise(0.9 * (1 + d))) for d in (-START_BAND, 0.0, START_BAND)]
    return {"f0": float(f0), "amp_q": amp_q, "amp_i_fund": float(abs(hi[0])), "thd_i": thd_i,
            "dphi": dphi, "qerr": abs(abs(dphi) - 90), "idd": idd_mean, "t_start": t_start[1],
            "t_start_band": (t_start[0], t_start[2]),
            "cycles": n}


def oscillates(run, ramp, min_amp) -> bool:
    """Whether a transient ends oscillating: the fundamental over the last quarter of the
    record (found by the periodogram as above) above the spec's least amplitude."""
    d = run.data("wave")
    t, vi = d[:, 0], d[:, 1]
    last = t >= t[-1] - (t[-1] - ramp) / 4
    tl, yl = t[last], vi[last] - vi[last].mean()
    fs = np.linspace(0.2e6, 40e6, 800)
    amps = [2 * abs(trapz(tl, yl * np.exp(-2j * math.pi * f * tl))) / (tl[-1] - tl[0]) for f in fs]
    return max(amps) >= min_amp


# ----------------------------------------------------------------------------------
# the two sides

def _spec():
    spec = copy.deepcopy(osc.load_spec())
    c = spec["conditions"]
    c["vc_points_short"] = list(VCS)
    c["startup_allowance"] = ALLOWANCE
    c["mismatch_vc"] = MM_VC
    c["mismatch_samples_short"] = 1
    return spec


@pytest.fixture(scope="module")
def sides(tmp_path_factory):
    return collect(tmp_path_factory.mktemp("skew"))


def collect(folder) -> dict:
    """Both sides' figures: the product's (results and reported rows), the independent ones. The
    independent benches run in a thread of their own beside the product's characterisation."""
    spec = _spec()
    c = spec["conditions"]
    conds = parse_list(",".join(CORNERS), c["vdd"])
    ramp = c["supply_ramp"]
    skew = skewed_netlist(folder / "osc_skew.spice")
    box = {}

    def independent():
        try:   # the section first (it sizes the transients), then every transient, longest first
            secs = run_many([(f"ind_sec_{k.label}", section_deck(k, VCS)) for k in conds])
            for r in secs:
                if isinstance(r, Exception):
                    raise r
            fp = {k.label: {v: fp_by_real_part(r.data(f"sec_{v:g}")) for v in VCS} for k, r in zip(conds, secs)}
            jobs = [(f"ind_osc_{k.label}_{v:g}", osc_deck(k, v, fp[k.label][v], spec))
                    for v in sorted(VCS, reverse=True) for k in conds]
            jobs += [(f"ind_mm_{k.label}", osc_deck(k, MM_VC, fp[k.label][MM_VC], spec, seed=c["mm_seed"]))
                     for k in conds]
            jobs.append(("ind_skew", osc_deck(conds[0], VCS[0], fp["tt"][VCS[0]], spec, netlist=skew)))
            runs = dict(zip([j[0] for j in jobs], run_many(jobs)))
            for r in runs.values():
                if isinstance(r, Exception):
                    raise r
            box["ind"] = {k.label: {v: {**read_osc(runs[f"ind_osc_{k.label}_{v:g}"], ramp), "fp": fp[k.label][v]}
                                    for v in VCS} for k in conds}
            box["mm"] = {k.label: oscillates(runs[f"ind_mm_{k.label}"], ramp, c["min_amplitude"]) for k in conds}
            box["skew"] = read_osc(runs["ind_skew"], ramp)
        except Exception as e:   # noqa: BLE001  (raised again below, in the test's own thread)
            box["error"] = e

    side = threading.Thread(target=independent)
    side.start()
    # the product: its check's own path on the short grid, and its per-VC bench on the skewed netlist
    res = osc.characterise(conds, spec, short=True)
    f_tt = res["_per_vc"]["tt"][VCS[0]]["m"]["f0"]
    prod_skew = run_many([("prod_skew", osc.tran_deck(conds[0], spec, VCS[0],
                                                       *osc.tran_times(spec, c["cycles_short"], f_tt), netlist=skew))])[0]
    side.join()
    if "error" in box:
        raise box["error"]
    if isinstance(prod_skew, Exception):
        raise prod_skew
    reported = {row["id"]: row_verdicts(row, res, list(CORNERS)) for row in spec["rows"]}
    return {"spec": spec, "res": res, "reported": reported, "ind": box["ind"], "mm": box["mm"],
            "skew": (osc.measure(prod_skew, spec, c["cycles_short"]), box["skew"])}


def _per_vc(sides, measure, lab):
    return dict(sides["res"][lab][measure])


def _row(spec, rid):
    return next(r for r in spec["rows"] if r["id"] == rid)


def _worst(row, values):
    """The worst of *values* for *row* as the specification reads it (its limit's side)."""
    return min(values) if "min" in row["limit"] else max(values)


def _pairs(sides, rid, measure, ind_key, scale):
    """[(corner, VC, product, independent)] of a per-VC figure."""
    out = []
    for lab in CORNERS:
        pv = _per_vc(sides, measure, lab)
        for v in VCS:
            out.append((lab, v, float(pv[v]), sides["ind"][lab][v][ind_key] * scale))
    return out


def _check(pairs, ok, what):
    bad = [p for p in pairs if not ok(p[2], p[3])]
    text = "; ".join(f"{lab} VC {v:g}: product {a:.5g}, independent {b:.5g}" for lab, v, a, b in pairs)
    assert not bad, f"{what}: product and independent differ at {[(p[0], p[1]) for p in bad]} ({text})"


def _check_reported(sides, rid, ind_key, scale, ok):
    """The row's reported figure at each corner (what the check prints) against the worst of the
    independent figures over the same VCs."""
    row = _row(sides["spec"], rid)
    for lab in CORNERS:
        v = sides["reported"][rid][lab]
        assert v is not None and not v.error, (rid, lab, v)
        ind = _worst(row, [sides["ind"][lab][x][ind_key] * scale for x in VCS])
        assert ok(v.value, ind), f"{rid} @ {lab}: reported {v.value:.5g}, independent worst {ind:.5g}"


rel = lambda tol: (lambda a, b: abs(a / b - 1) <= tol)  # noqa: E731


# ----------------------------------------------------------------------------------
# the rows

@needs_ngspice
def test_frequency_range_ends(sides):
    """f at each VC; f_low is the lowest over the VCs and comes from VC 0.5, f_high the highest
    from VC 0.9, each equal to the independent figure there."""
    _check(_pairs(sides, "f_low", "f_min", "f0", 1e-6), rel(TOL_F), "frequency [MHz]")
    for rid, vc, pick in (("f_low", VCS[0], min), ("f_high", VCS[-1], max)):
        for lab in CORNERS:
            got = sides["reported"][rid][lab].value
            ind = {v: sides["ind"][lab][v]["f0"] / 1e6 for v in VCS}
            assert pick(ind.values()) == ind[vc], (rid, lab, ind)      # the end is where it should be
            assert rel(TOL_F)(got, ind[vc]), f"{rid} @ {lab}: reported {got:.5g} MHz, independent {ind[vc]:.5g} MHz"


@needs_ngspice
def test_amplitude(sides):
    _check(_pairs(sides, "amplitude", "amp_q_mv", "amp_q", 1e3), rel(TOL_AMP), "amplitude at OUTQ [mV]")
    _check_reported(sides, "amplitude", "amp_q", 1e3, rel(TOL_AMP))


@needs_ngspice
def test_supply_current(sides):
    _check(_pairs(sides, "idd", "idd_ua", "idd", 1e6), rel(TOL_IDD), "supply current [uA]")
    _check_reported(sides, "idd", "idd", 1e6, rel(TOL_IDD))


@needs_ngspice
def test_thd(sides):
    _check(_pairs(sides, "thd", "thd_i", "thd_i", 1.0), rel(TOL_THD), "THD of OUTI [%]")
    _check_reported(sides, "thd", "thd_i", 1.0, rel(TOL_THD))


@needs_ngspice
def test_startup(sides):
    """Start-up after the ramp. The product reads it at the start of a whole cycle and this
    module on a one-period average (a period either way, plus TOL_START), the product on a
    cycle's peaks and this module on the fundamental (the 90 % line read START_BAND low and
    high): the product's figure must lie in that band of the independent one."""
    ind = sides["ind"]

    def band(lab, v):
        e = ind[lab][v]
        pad = 1 / e["f0"] + TOL_START
        return ((min(e["t_start_band"]) - pad) * 1e6, (max(e["t_start_band"]) + pad) * 1e6)

    pairs = _pairs(sides, "startup", "t_start_us", "t_start", 1e6)
    bad = [p for p in pairs if not band(*p[:2])[0] <= p[2] <= band(*p[:2])[1]]
    assert not bad, "start-up [us], product outside the independent band: " + "; ".join(
        f"{lab} VC {v:g}: {a:.4g} not in {band(lab, v)[0]:.4g}..{band(lab, v)[1]:.4g}" for lab, v, a, _ in bad)
    for lab in CORNERS:
        got = sides["reported"]["startup"][lab].value
        lo = max(band(lab, v)[0] for v in VCS)
        hi = max(band(lab, v)[1] for v in VCS)
        assert lo <= got <= hi, f"start-up @ {lab}: reported {got:.4g} us, independent worst {lo:.4g}..{hi:.4g} us"
        # and it is the worst of the per-VC figures just held (the bands overlap between VCs)
        assert got == max(p[2] for p in pairs if p[0] == lab), (lab, got, pairs)
    # the band is narrow enough somewhere at every corner to tell x2 and x0.5 from x1
    for lab in CORNERS:
        assert any(band(lab, v)[1] < 2 * band(lab, v)[0] - 1e-9 and band(lab, v)[1] < 1.5 * ind[lab][v]["t_start"] * 1e6
                   for v in VCS), lab


@needs_ngspice
def test_quadrature(sides):
    """At the committed design the error is at the numerical floor (both benches under TOL_QERR,
    Q lagging I in both); with a capacitor planted at OUTQ it is a few degrees, and the product's
    figure and sign hold against the independent reading."""
    pairs = _pairs(sides, "quadrature", "qerr", "qerr", 1.0)
    _check(pairs, lambda a, b: a < TOL_QERR and b < TOL_QERR, "quadrature error [deg]")
    for lab in CORNERS:
        for v in VCS:
            p, i = sides["res"]["_per_vc"][lab][v]["m"]["dphi"], sides["ind"][lab][v]["dphi"]
            assert abs(p - i) < TOL_QERR, (lab, v, p, i)     # phase(Q) - phase(I), sign included
    for lab in CORNERS:
        got = sides["reported"]["quadrature"][lab].value
        assert got == max(p[2] for p in pairs if p[0] == lab) and got < TOL_QERR, (lab, got)
    prod, ind = sides["skew"]
    assert ind["qerr"] > 1.0, ind                            # the plant makes a real error
    assert abs(prod["dphi"] - ind["dphi"]) <= TOL_QERR_SKEW * ind["qerr"], (prod["dphi"], ind["dphi"])
    assert rel(TOL_QERR_SKEW)(prod["qerr"], ind["qerr"]), (prod["qerr"], ind["qerr"])


def _ratio(fp, f):
    return fp / f


@needs_ngspice
def test_tracking(sides):
    """|(fp/f) / (fp/f at tt) - 1| at each VC, the slave's fp and the frequency both independent."""
    ind = sides["ind"]
    pairs = []
    for lab in CORNERS:
        pv = _per_vc(sides, "track_err", lab)
        for v in VCS:
            r = _ratio(ind[lab][v]["fp"], ind[lab][v]["f0"]) / _ratio(ind["tt"][v]["fp"], ind["tt"][v]["f0"])
            pairs.append((lab, v, float(pv[v]), abs(r - 1) * 100))
    _check(pairs, lambda a, b: abs(a - b) <= TOL_TRACK, "tracking [%]")
    for lab in CORNERS:
        got = sides["reported"]["tracking"][lab].value
        ind_w = max(p[3] for p in pairs if p[0] == lab)
        assert abs(got - ind_w) <= TOL_TRACK, f"tracking @ {lab}: reported {got:.4g}, independent worst {ind_w:.4g}"
    assert max(p[3] for p in pairs) > 4 * TOL_TRACK      # figures large enough to tell x2 from x1


@needs_ngspice
def test_locked_tracking(sides):
    """At each tt frequency inside a corner's range, that corner's fp/f (interpolated over log f
    between its VCs: on a grid of two VCs the product's PCHIP is this straight line) against tt's."""
    ind = sides["ind"]
    for lab in CORNERS:
        fs = [ind[lab][v]["f0"] for v in VCS]
        rs = [_ratio(ind[lab][v]["fp"], ind[lab][v]["f0"]) for v in VCS]
        errs = []
        for v in VCS:
            ft, rt = ind["tt"][v]["f0"], _ratio(ind["tt"][v]["fp"], ind["tt"][v]["f0"])
            if fs[0] <= ft <= fs[-1]:
                errs.append(abs(float(np.interp(math.log(ft), np.log(fs), rs)) / rt - 1) * 100)
        got = sides["reported"]["tracking_locked"][lab]
        assert errs and not got.error, (lab, errs, got)
        assert abs(got.value - max(errs)) <= TOL_TRACK, f"locked tracking @ {lab}: reported {got.value:.4g}, independent {max(errs):.4g}"


@needs_ngspice
def test_model_error_against_an_independent_frequency(sides):
    """The model row: the product's prediction (the row's other operand, not a measurement)
    against the independent transistor frequency."""
    pairs = []
    for lab in CORNERS:
        pv = _per_vc(sides, "model_err", lab)
        for v in VCS:
            pred = sides["res"]["_per_vc"][lab][v]["pred"]["f0"]
            pairs.append((lab, v, float(pv[v]), abs(pred / sides["ind"][lab][v]["f0"] - 1) * 100))
    _check(pairs, lambda a, b: abs(a - b) <= TOL_MODEL, "model error [%]")
    for lab in CORNERS:
        got = sides["reported"]["model"][lab].value
        ind = max(p[3] for p in pairs if p[0] == lab)
        assert abs(got - ind) <= TOL_MODEL, f"model @ {lab}: reported {got:.4g} %, independent worst {ind:.4g} %"


@needs_ngspice
def test_mismatch_share(sides):
    """The share of local-mismatch samples that oscillate (one seeded sample a corner here)."""
    for lab in CORNERS:
        got = sides["reported"]["mismatch"][lab].value
        assert got == (100.0 if sides["mm"][lab] else 0.0), (lab, got, sides["mm"][lab])
