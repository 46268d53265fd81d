"""Every worst, least or greatest figure the tool judges or reports, taken on unequal inputs given
in both orders: the figure is the one furthest past its limit (or, where all are inside, nearest
to it), whatever its place in the list, for a max limit, a min limit and each side of a two-sided
limit; the ends of a tuning range are its lowest and highest values. Synthetic inputs, no
simulation: each test fails when min and max (or the sense of a margin) change places in the
code that takes that figure."""
import math

import pytest

from napto import agree, osc_agree, unmet
from napto.blocks import apf, osc
from napto.errors import NoFigure
from napto.measure import extreme, flatness
from napto.montecarlo import judge_across, row_stats
from napto.spec import PerVC, judge, table, vc_key
from synthetic import (agree_limits, grid, inside, match_row, mc_rows, row, sides, write_agree, write_layout,
                       write_mc)

MAX_ROW = {"id": "idd", "name": "idd", "brief": "<= 250 uA", "measure": "idd", "unit": "uA",
           "limit": {"max": 250.0}, "bench": "op", "corners": "all"}
MIN_ROW = {"id": "fp_high", "name": "fp high", "brief": ">= 20 MHz", "measure": "fp_max", "unit": "MHz",
           "limit": {"min": 20.0}, "bench": "ac", "corners": "all"}
TWO_ROW = {"id": "gain_level", "name": "gain", "brief": "-9.5 +- 0.5 dB", "measure": "gain_dc", "unit": "dB",
           "limit": {"min": -10.0, "max": -9.0}, "bench": "ac", "corners": "all"}

# (row, unequal values, the worst of them): past a max, past a min, and a two-sided limit with one
# value past each side (once the low side further, once the high side further); values all
# inside: the one nearest the limit
WORST = [
    pytest.param(MAX_ROW, [316.2, 339.1, 560.7], 560.7, id="max-past"),
    pytest.param(MAX_ROW, [120.0, 245.0, 200.0], 245.0, id="max-inside"),
    pytest.param(MIN_ROW, [15.0, 3.0, 18.0], 3.0, id="min-past"),
    pytest.param(MIN_ROW, [25.0, 21.0, 40.0], 21.0, id="min-inside"),
    pytest.param(TWO_ROW, [-8.5, -11.0], -11.0, id="two-sided-low-side-further"),
    pytest.param(TWO_ROW, [-8.0, -10.3], -8.0, id="two-sided-high-side-further"),
    pytest.param(TWO_ROW, [-9.9, -9.05, -9.5], -9.05, id="two-sided-inside"),
]


def margin(r, v):
    """How far inside the limit v lies (negative: past it), by plain arithmetic."""
    lim = r["limit"]
    if "min" in lim and "max" in lim:
        return v - lim["min"] if v - lim["min"] < lim["max"] - v else lim["max"] - v
    return v - lim["min"] if "min" in lim else lim["max"] - v


def orders(items):
    """The inputs as given and reversed."""
    return [list(items), list(reversed(items))]


# ------------------------------------------------------------------ the spec's judge and table

@pytest.mark.parametrize("r,vals,worst", WORST)
def test_judge_takes_the_value_of_least_margin_in_either_order(r, vals, worst):
    for vs in orders(vals):
        v = judge(r, vs)
        assert v.value == worst and v.margin == pytest.approx(margin(r, worst)), vs
        assert v.ok == (margin(r, worst) >= 0)


def test_per_vc_ends_and_worst_in_either_order():
    """over_vc min / max: the lowest / highest value over the grid (a tuning range's ends);
    every: the worst; band: the worst of the judged VCs. fp rising with VC and falling."""
    vcs = [0.5, 0.7, 0.9]
    lo = {**MAX_ROW, "limit": {"max": 2.0}, "over_vc": "min"}      # f_low / fp_low: the range's low end
    hi = {**MIN_ROW, "over_vc": "max"}                              # f_high / fp_high: its high end
    every = {**MAX_ROW, "over_vc": "every"}
    band = {**TWO_ROW, "over_vc": "band"}
    for fs in orders([2.5, 9.0, 16.0]):
        pv = PerVC(zip(vcs, fs))
        assert judge(lo, pv).value == 2.5 and not judge(lo, pv).ok
        assert judge(hi, pv).value == 16.0 and not judge(hi, pv).ok
    for fs in orders([1.5, 9.0, 25.0]):
        pv = PerVC(zip(vcs, fs))
        assert judge(lo, pv).value == 1.5 and judge(lo, pv).ok
        assert judge(hi, pv).value == 25.0 and judge(hi, pv).ok
    for ids in orders([316.2, 560.7, 339.1]):
        assert judge(every, PerVC(zip(vcs, ids))).value == 560.7
    for g in orders([-8.5, -11.0, None]):
        assert judge(band, PerVC(zip(vcs, g))).value == -11.0


def table_margins(spec, results, labels):
    """{row id: the margin column's text} of the spec table."""
    text, _ = table(spec, results, labels)
    ids = {r["id"] for r in spec["rows"]}
    return {ln.split()[0]: ln.split()[-2] for ln in text.splitlines() if ln.split() and ln.split()[0] in ids}


@pytest.mark.parametrize("r,vals,worst", WORST)
def test_spec_table_margin_column_is_the_least_margin_over_the_conditions(r, vals, worst):
    """The table's margin column: the smallest margin over the conditions, the conditions'
    values given in both orders."""
    spec = {"conditions": {}, "rows": [r]}
    for vs in orders(vals):
        labels = [f"c{i}" for i in range(len(vs))]
        res = {lab: {r["measure"]: v} for lab, v in zip(labels, vs)}
        assert table_margins(spec, res, labels) == {r["id"]: f"{margin(r, worst):+.3g}"}, vs


# ------------------------------------------------------------------ the unmet list

@pytest.mark.parametrize("r,vals,worst", [p for p in WORST if "inside" not in p.id])
def test_unmet_worst_failing_figure_is_the_one_furthest_past(r, vals, worst):
    """The list's worst of a row's failing figures, in either order, with a condition that has
    no number among them."""
    for vs in orders(vals):
        bad = [(f"c{i}", f"{v:.4g}") for i, v in enumerate(vs)]
        lab = bad[vs.index(worst)][0]
        assert unmet._worst(r, bad) == f"{worst:.4g} ({lab})", vs
        bad.insert(1, ("fs", "no number (VC 0.9: not an all-pass)"))
        assert unmet._worst(r, bad) == f"{worst:.4g} ({lab}); no number at fs", vs


def test_unmet_worst_of_the_case_rows():
    """The failing figures of the full corner set (apf idd, gain flatness, osc idd) in the
    order the list prints them and reversed: the worst is the one furthest past the limit."""
    cases = [({"limit": {"max": 250.0}}, [("sf", 316.2), ("tt@85C", 339.1), ("ff@85C", 560.7)], "560.7 (ff@85C)"),
             ({"limit": {"max": 0.5}}, [("tt", 1.352), ("ss", 3.741), ("ff", 0.7439), ("sf", 0.8228),
                                        ("ll", 2.539), ("ff@85C", 0.6842)], "3.741 (ss)"),
             ({"limit": {"max": 600.0}}, [("ff", 639), ("sf", 790.6), ("tt@85C", 839.3), ("tt@0.945V", 614.3)],
              "839.3 (tt@85C)")]
    for r, figs, want in cases:
        for fs in orders(figs):
            assert unmet._worst(r, [(lab, f"{v:.4g}") for lab, v in fs]) == want


def test_unmet_oscillator_range_with_extracted_sections_worst_corner():
    """The list's entry for the oscillator's range (f_low: the lowest frequency over VC, past its
    max at two corners; f_high: the highest, short of its min at two): the worst corner is the
    one furthest past, in either order of the corners and of the VCs."""
    lo_lim = row("osc", "f_low")["limit"]["max"]
    hi_lim = row("osc", "f_high")["limit"]["min"]
    g = grid("osc", False)
    fs = {"ss": (lo_lim + 0.5, hi_lim - 3.0), "ff": (lo_lim + 2.0, hi_lim - 1.0)}
    for corners in orders(list(fs)):
        for rising in (True, False):
            data = {"short": False, "rows": {}}
            for lab in corners:
                a, b = fs[lab]
                f = [a + (b - a) * i / (len(g) - 1) for i in range(len(g))]
                f = f if rising else f[::-1]
                data["rows"][lab] = [{"vc": v, "f_tr": x * 1e6} for v, x in zip(g, f)]
            e = {x.row: x for x in unmet.osc_sections_entries([(None, "full", data, False)], "pex")}
            assert e["f_low"].worst == f"{lo_lim + 2.0:.4g} (ff [full])", (corners, rising)
            assert e["f_high"].worst == f"{hi_lim - 3.0:.4g} (ss [full])", (corners, rising)


@pytest.mark.parametrize("hi_at", ["ss", "ff"])
def test_unmet_agreement_worst_is_the_largest_error(tmp_path, hi_at):
    """An agreement quantity past its limit at two corners: the list's worst is the larger error,
    whichever corner has it (and so whichever comes first in the list)."""
    lim = agree_limits()
    build, reports = tmp_path / "build", tmp_path / "reports"
    lo_at = "ff" if hi_at == "ss" else "ss"
    worst = {}
    for q, L in lim.items():
        worst[(q, hi_at)], worst[(q, lo_at)] = 3 * L["max"], 1.5 * L["max"]
    osc_worst = {lab: worst[("osc_freq_error", lab)] for lab in (hi_at, lo_at)}
    write_agree(build, corners=["tt"])
    write_agree(reports, short=False, committed=True, worst=worst, osc_worst=osc_worst)
    unmet._KEYS.clear()
    got = [e for e in unmet.agree_entries(build, reports) if not e.missing]
    judged = [(q, L) for q, L in lim.items() if L["corners"] == "all" or {"ss", "ff"} <= set(L["corners"])]
    assert judged and len(got) == 2 * len(judged)        # both views
    for e in got:
        L = lim[e.row]
        assert [lab for lab, _ in e.fails] == ["ss [full]", "ff [full]"]
        assert e.worst == f"{3 * L['max']:.3g} ({hi_at} [full])", e


@pytest.mark.parametrize("counts", [(2, 5), (5, 2)])
def test_unmet_drc_worst_is_the_deck_with_most_errors(tmp_path, counts):
    magic, klayout = counts
    build = tmp_path / "build"
    write_layout(build, drc={"magic": {"capm.11": magic}, "magic_total": magic,
                             "klayout": {"m1.1": klayout}, "klayout_total": klayout, "clean": False})
    unmet._KEYS.clear()
    e, = [x for x in unmet.layout_entries(build) if x.row == "DRC"]
    assert [deck for deck, _ in e.fails] == ["magic", "klayout"]
    assert e.worst.startswith(f"{max(counts)} error(s): ")


# ------------------------------------------------------------------ the Monte Carlo

@pytest.mark.parametrize("r,vals,worst", WORST)
def test_monte_carlo_worst_run_in_either_order(r, vals, worst):
    n_in = sum(margin(r, v) >= 0 for v in vals)
    for vs in orders(vals):
        st = row_stats(r, [{r["measure"]: v} for v in vs])
        assert st["worst"] == worst and st["yield"] == n_in / len(vs), vs


@pytest.mark.parametrize("rid", ["gain_level", "gain_flatness"])
def test_unmet_monte_carlo_row_names_its_worst_run(tmp_path, rid):
    """Two runs past the limit of the spec's row (for the level, one past each side), the rest
    inside, the two in either order: the list's worst is the run furthest past."""
    r = row("apf", rid)
    n = apf.load_spec()["conditions"]["mc"]["runs"]
    lim = r["limit"]
    pair = [lim["max"] + 0.3, lim["min"] - 0.4] if "min" in lim else [lim["max"] + 0.2, lim["max"] + 0.4]
    want = pair[1]
    build = tmp_path / "build"
    for p in orders(pair):
        write_mc(build, mc_rows({rid: [inside(r)] * (n - 2) + p}))
        unmet._KEYS.clear()
        e, = [x for x in unmet.mc_entries(build) if not x.missing]
        assert e.row == rid and e.worst == f"yield {(n - 2) / n * 100:.0f} %, worst {want:.4g}", p


def test_fp_match_worst_vc_in_either_order(tmp_path):
    """fp_match judged from the runs' fp: two in-band VCs past the limit by unequal amounts, in
    either order over the grid: the figure is the larger spread; the list names it and the runs
    its report holds (the most any VC holds)."""
    r = row("apf", "fp_match")
    band = apf.load_spec()["conditions"]["fp_band"]
    (_, _, past), = sides(r)
    g = grid("apf", True)
    a, b = g[1], g[-2]                              # in the band (synthetic.match_row's nominal fp)
    build = tmp_path / "build"
    n = apf.load_spec()["conditions"]["mc"]["runs"]
    for spread in ({a: 2 * past, b: 1.2 * past}, {a: 1.2 * past, b: 2 * past}):
        m = match_row(spread)
        v = judge_across(r, m, band)
        assert v.value == pytest.approx(2 * past) and not v.ok
        short = b if spread[a] > spread[b] else a  # the VC of the smaller spread holds one run less
        m["fp_runs"][vc_key(short)] = m["fp_runs"][vc_key(short)][:-1]
        write_mc(build, mc_rows({"fp_match": m}))
        unmet._KEYS.clear()
        e, = [x for x in unmet.mc_entries(build) if not x.missing]
        assert e.worst == f"{2 * past:.4g}" and e.fails[0][0].startswith(f"tt_mm x{n} ")


# ------------------------------------------------------------------ the oscillator over VC

def osc_entries(f0s, idds):
    """Per-VC entries as characterise leaves them, with the given frequency and current at each VC."""
    out = {}
    for v, f, i in zip([0.5, 0.6, 0.7, 0.8, 0.9], f0s, idds):
        m = {"f0": f, "amp_i": 4e-3, "amp_q": 4e-3, "qerr": 0.1, "t_start": 1e-6, "thd_i": 5.0, "idd": i}
        out[v] = {"fp_slave": 1.2 * f, "fp_slave_why": "", "pred": {"f0": 1.01 * f}, "m": m}
    return out


def test_oscillator_rows_over_vc_in_either_order():
    """The oscillator's rows from its per-VC figures: f_low the lowest frequency over VC, f_high
    the highest, idd the largest current; frequency rising with VC and falling."""
    spec = osc.load_spec()
    rows = {r["id"]: r for r in spec["rows"]}
    for f0s in orders([2.6e6, 4e6, 9e6, 12.5e6, 14e6]):        # both ends short of the range
        for idds in orders([400e-6, 639e-6, 839.3e-6, 500e-6, 614.3e-6]):
            res = osc._summarise(osc_entries(f0s, idds), osc_entries(f0s, idds))
            lo, hi, idd = (judge(rows[k], res[rows[k]["measure"]]) for k in ("f_low", "f_high", "idd"))
            assert lo.value == pytest.approx(2.6) and not lo.ok
            assert hi.value == pytest.approx(14.0) and not hi.ok
            assert idd.value == pytest.approx(839.3) and not idd.ok


# ------------------------------------------------------------------ the agreement over the band

def test_agreement_worst_over_the_band_in_either_order():
    vals = [0.3, 2.1, 0.9]
    for vs in orders(vals):
        assert agree.worst_error(vs) == 2.1
    assert agree.worst_error([0.3, math.nan, 0.1]) == math.inf and agree.worst_error([]) == math.inf
    lim = {"limits": {q: {"max": 1.0, "corners": "all"} for q in ("fp_model_error", "va_gain_error",
                                                                    "va_phase_error")}}
    for vs in orders(vals):
        rows = [{"fp_model_error": x, "va_gain_error": x / 10, "va_phase_error": 3 * x} for x in vs]
        verdict, ok = agree.judge(lim, {"tt": rows})
        assert not ok
        assert verdict["fp_model_error"]["tt"] == (2.1, False)
        assert verdict["va_gain_error"]["tt"] == (pytest.approx(0.21), True)
        assert verdict["va_phase_error"]["tt"][0] == pytest.approx(6.3)


def test_oscillator_agreement_worst_in_either_order():
    limit = {"max": 5.0, "corners": "all"}
    pairs = [(1.0, 2.0), (6.5, 0.5), (3.0, 4.0)]
    for ps in orders(pairs):
        for swap in (False, True):
            rows = [{"model_error": b if swap else a, "va_error": a if swap else b} for a, b in ps]
            verdict, ok = osc_agree.judge(limit, {"tt": rows})
            assert verdict == {"tt": (6.5, False)} and not ok


# ------------------------------------------------------------------ measured curves, faults, datasheet

def test_flatness_is_the_largest_deviation_in_either_order():
    f = [1e5, 1e6, 2e6, 5e6, 1e7]
    for dev in orders([0.0, -0.2, 0.7, 0.1, -3.0]):
        g = [-9.5 + d for d in dev[:-1]] + [-30.0]
        g0, flat = flatness(f, g, 5e6)       # the last point lies above the band
        assert g0 == -9.5 + dev[0] and flat == pytest.approx(max(abs(d - dev[0]) for d in dev[:-1]))
    for vs in orders([3.0, 1.0, 2.0]):
        assert extreme(vs) == 3.0 and extreme(vs, min) == 1.0


def test_fault_margin_is_taken_on_the_worst_value_in_either_order():
    """A row the good design fails, measured as a list: the fault's margin is between the two
    worst values (good 1.12, faulty 2.2: worse by 1.08), whichever place they take."""
    from napto.faults import _row_check, _rows_blind
    flat = {"id": "gain_flatness", "measure": "flat_dev", "unit": "dB", "limit": {"max": 0.5}}
    for good in orders([0.6, 1.12]):
        for bad in orders([2.2, 0.6]):
            c = _row_check(flat, {"flat_dev": good}, {"flat_dev": bad}, 1.0, 0.24)
            assert c.caught and "worse by 1.08" in c.why, (good, bad)
            c = _row_check(flat, {"flat_dev": good}, {"flat_dev": [b - 0.1 for b in bad]}, 1.0, 0.24)
            assert not c.caught, (good, bad)
        for bad in orders([1.12, 0.9]):      # no worse: the blind statement holds
            assert _rows_blind({"f": flat}, {"flat_dev": good}, {"flat_dev": bad}).caught
        for bad in orders([1.3, 0.6]):       # worse: a row sees it
            assert not _rows_blind({"f": flat}, {"flat_dev": good}, {"flat_dev": bad}).caught


def test_datasheet_cells_are_the_worst_in_either_order():
    from napto.datasheet import _side_by_side
    spec = {"conditions": {}, "rows": [MAX_ROW, TWO_ROW]}
    for ids in orders([316.2, 120.0, 560.7]):
        for lv in orders([-8.5, -11.0]):
            sch = {"tt": {"idd": ids, "gain_dc": lv}}
            lines = _side_by_side(spec, ["tt"], sch, None)
            cells = {ln.split(" | ")[0].strip("| "): ln.split(" | ")[3] for ln in lines[2:]}
            assert cells == {"idd": "560.7 **FAIL**", "gain_level": "-11 **FAIL**"}


def test_engine_benchmark_takes_the_largest_difference_and_the_range_ends():
    from napto.benchmark import KEYS, _metrics, same
    base = {k: 1.0 for k in KEYS}
    for diffs in orders([1e-9, 3e-6, 2e-7]):
        a = [{**base, "idd": 1.0 + d} for d in diffs]
        assert same(a, [base] * len(a)) == pytest.approx(3e-6)
    for fp in orders([2.5, 9.0, 16.0]):
        pv = PerVC(zip([0.5, 0.7, 0.9], fp))
        got = _metrics({"fp_min": pv, "fp_max": pv, "idd": PerVC(zip([0.5, 0.7, 0.9], fp))})
        assert got == {"fp_min": 2.5, "fp_max": 16.0, "idd": 16.0}


def test_sizing_worst_per_row_and_least_margin_in_either_order():
    from napto.size import violations
    for vs in orders([300.0, 560.0, 100.0]):
        res = {f"c{i}": {"idd": v} for i, v in enumerate(vs)}
        total, least, worst = violations([MAX_ROW], res)
        assert worst == {"idd": (560.0, -310.0)}
        assert least == pytest.approx(-310.0 / 250.0)
        assert total == pytest.approx((50.0 + 310.0) / 250.0)


def test_sizing_objective_best_trial_and_best_margin_in_either_order():
    """The sizing's objective of a max row over the conditions is its largest value; the best
    trial is the one of least score; a row no trial met is reported with the largest of the
    trials' worst margins."""
    from napto.size import best_of, best_margin, objective
    for vs in orders([300.0, 560.0, 100.0]):
        assert objective(MAX_ROW, {f"c{i}": {"idd": v} for i, v in enumerate(vs)}) == 560.0
    trials = [{"score": 2.5, "worst": {"idd": (560.0, -310.0)}}, {"score": 0.4, "worst": {"idd": (260.0, -10.0)}},
              {"score": 1.1, "worst": {"idd": (300.0, -50.0)}}]
    for hist in orders(trials):
        assert best_of(hist)["score"] == 0.4
        assert best_margin("idd", hist) == -10.0


def test_no_figure_at_a_vc_is_never_a_worst():
    """A VC with no figure fails the row whichever side of the others it stands."""
    r = {**MAX_ROW, "over_vc": "every"}
    for vals in orders([100.0, NoFigure("no oscillation"), 560.7]):
        v = judge(r, PerVC(zip([0.5, 0.7, 0.9], vals)))
        assert not v.ok and v.error.startswith("VC 0.7") and v.value is None
