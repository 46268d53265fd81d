"""Every limit is held against its source, and every condition the code uses against the spec.

The brief's figures are written here, from the brief's table; a project row and an agreement
limit are held against the figure they were first given (tests/cases/first_limits.yaml, read
from the commits that added them). A limit never changes, and a spec file cannot ease one
('revised' is refused)."""
import re

import pytest
import yaml

from napto import check, montecarlo, pdk
from napto.agree import load_limits
from napto.blocks import apf, osc
from napto.conditions import parse, parse_list
from napto.errors import NaptoError
from napto.ngspice import deck_params
from napto.spec import load

CASES = pdk.REPO / "tests" / "cases"

# the brief's table, as limits on the measured quantity (units of the spec's rows)
BRIEF_APF = {
    "supply": {"min": 0.9, "max": 0.9},          # 0.9 V
    "fp_low": {"max": 2.0},                      # fp 2 .. 20 MHz
    "fp_high": {"min": 20.0},
    "gain_level": {"min": -10.0, "max": -9.0},   # -9.5 dB +- 0.5 dB
    "gain_flatness": {"max": 0.5},               # +-0.5 dB up to 3 fp
    "phase_fp": {"max": 5.0},                    # -90 deg +- 5 deg at fp
    "thd": {"max": 3.0},                         # 3 % at 60 mV, 5 MHz
    "noise": {"max": 40.0},                      # 40 nV/rtHz at 1 MHz
    "idd": {"max": 250.0},                       # 250 uA
    "area": {"max": 0.02},                       # 0.02 mm2
}
BRIEF_OSC = {"f_low": {"max": 2.0}, "f_high": {"min": 15.0}, "quadrature": {"max": 3.0}}
FIRST = yaml.safe_load((CASES / "first_limits.yaml").read_text())


def rows(spec):
    return {r["id"]: r for r in spec["rows"]}


def test_apf_rows_are_the_specification_and_first_limits_and_nothing_else():
    r = rows(apf.load_spec())
    want = {**BRIEF_APF, **FIRST["apf"]}
    assert sorted(r) == sorted(want) and len(apf.load_spec()["rows"]) == len(want)
    for rid, lim in want.items():
        assert r[rid]["limit"] == lim, rid
        assert "revised" not in r[rid]
    assert r["fp_match"]["corners"] == "mc" and r["fp_match"]["over_vc"] == "band"


def test_osc_rows_brief_and_first_limits():
    r = rows(osc.load_spec())
    assert sorted(r) == sorted(list(BRIEF_OSC) + list(FIRST["osc"]))
    for rid, lim in {**BRIEF_OSC, **FIRST["osc"]}.items():
        assert r[rid]["limit"] == lim, rid


def test_agreement_limits_are_their_first_values():
    lim = load_limits(apf.BLOCK)
    assert lim["limits"] == FIRST["agree"]["limits"]
    assert (lim["band_low"], lim["band_high"]) == (FIRST["agree"]["band_low"], FIRST["agree"]["band_high"])


def test_a_revised_limit_is_refused(tmp_path):
    text = apf.SPEC.read_text().replace("    limit: {min: -10.0, max: -9.0}\n",
                                        "    limit: {min: -17.4, max: -16.4}\n    revised: {from: x}\n")
    p = tmp_path / "spec.yaml"
    p.write_text(text)
    with pytest.raises(NaptoError, match="a limit never changes"):
        load(p)


# ------------------------------------------------------------------ conditions

def test_apf_conditions_are_the_brief_and_reach_the_decks():
    spec = apf.load_spec()
    c = spec["conditions"]
    assert c["vdd"] == 0.9
    assert c["fp_band"] == [2.0e6, 20.0e6] and c["flatness_band"] == 3
    assert c["allpass_window_db"] == 6
    assert c["thd_amplitude"] == 0.06 and c["thd_frequency"] == 5.0e6
    assert c["noise_frequency"] == 1.0e6
    assert c["load_cap"] == 50e-15
    design = apf.read_design()
    cond = parse("tt", c["vdd"])
    vcs = apf.vc_grid(spec, True)
    for text in (apf.op_deck(cond, spec, vcs, design), apf.ac_deck(cond, spec, vcs, design),
                 apf.noise_deck(cond, spec, vcs, design), apf.passives_deck(cond, spec, design),
                 apf.thd_deck(cond, spec, 0.7, True, design)):
        p = deck_params(text)
        assert p["vdd_v"] == 0.9 and p["vcm"] == 0.45 and p["cl"] == c["load_cap"]
        assert p["vamp"] == c["thd_amplitude"] and p["fin"] == c["thd_frequency"]
    noise = apf.noise_deck(cond, spec, vcs, design)
    assert re.search(r"^set f_noise = 1e\+06$", noise, re.M)
    assert "noise v(out) vin dec 10 $f_noise $f_noise_hi" in noise


def test_supply_corners_are_plus_minus_five_percent_and_keyed_apart():
    for mod in (apf, osc):
        spec = mod.load_spec()
        c = spec["conditions"]
        conds = parse_list(",".join(c["corners_full"]), c["vdd"])
        supplies = {k.vdd for k in conds}
        assert supplies <= {0.9, 0.855, 0.945} and {0.855, 0.945} <= supplies
        labels = [k.label for k in conds]   # the key of every result and run
        assert len(set(labels)) == len(labels)


def test_ci_and_full_corner_sets():
    for mod in (apf, osc):
        c = mod.load_spec()["conditions"]
        assert c["corners_ci"] == ["tt", "ss", "ff"]           # tt and the two extremes
        full = c["corners_full"]
        assert {"tt", "ss", "ff", "sf", "fs"} <= set(full)
        assert any("@-40C" in x for x in full) and any("@85C" in x for x in full)
    full_apf = set(apf.load_spec()["conditions"]["corners_full"])
    assert {"ll", "hh", "hl", "lh"} <= full_apf                # the kit's R/C corners


def test_monte_carlo_defaults_are_the_spec_and_ci_uses_them():
    c = apf.load_spec()["conditions"]["mc"]
    assert c == {"runs": 30, "seed": 1, "corner": "tt_mm",
                 "rows": ["gain_level", "gain_flatness", "phase_fp", "fp_match"]}
    assert montecarlo.defaults() == c
    ci = (pdk.REPO / ".ci" / "run").read_text()
    assert re.search(r"\$N mc\s*$", ci, re.M), "CI runs the Monte Carlo with the spec's runs and seed"


def test_ci_runs_the_spec_ci_corners():
    """.ci/run names no corner list of its own: check takes the spec's corners_ci."""
    ci = (pdk.REPO / ".ci" / "run").read_text()
    assert "--corners tt,ss,ff" not in ci and "$N check --block apf --short" in ci


def _kit_sections():
    text = pdk.full_library().read_text()
    out = {}
    for m in re.finditer(r"^\.lib (\S+)\s*$(.*?)^\.endl \1\s*$", text, re.M | re.S):
        body = m.group(2)
        sets = [re.search(rf"parameters_{kind}_(\w+)\.spice", body) for kind in ("fet", "res", "cap")]
        if all(sets):
            out[m.group(1)] = tuple(s.group(1) for s in sets)
    return out


def test_each_condition_label_runs_the_kit_section_it_names():
    """What tt, ss, ..., hh, ll, hl, lh mean: the FET, resistor and capacitor parameter sets of
    the kit's section of that name (hh: resistors and capacitors high, FETs typical)."""
    kit = _kit_sections()
    assert set(pdk.CORNERS) == set(pdk.CORNER_MEANING)
    for label, meaning in pdk.CORNER_MEANING.items():
        assert kit[label] == meaning, label
        assert kit[label + "_mm"] == meaning, label
    assert pdk.CORNER_MEANING["hh"] == ("tt", "high", "high")
    assert pdk.CORNER_MEANING["hl"] == ("tt", "high", "low")


@pytest.mark.parametrize("corner", ["tt", "ss", "hh", "lh"])
def test_trimmed_include_carries_the_section_parameter_sets(corner):
    text = pdk.trimmed_include(corner).read_text()
    fet, res, cap = pdk.CORNER_MEANING[corner]
    assert f"parameters_fet_{fet}.spice" in text
    assert f"parameters_res_{res}.spice" in text and f"parameters_cap_{cap}.spice" in text


def test_views_each_block_is_judged_in():
    assert check.VIEWS == {"apf": ("sch", "pex"), "osc": ("sch",)}


# how each row reads a figure measured per VC: the tuning range's ends, the worst over the grid,
# or the worst over the VCs whose fp is in the band (the spec's wording of each row)
OVER_VC = {"apf": {"fp_low": "min", "fp_high": "max", "gain_level": "band", "gain_flatness": "band",
                   "phase_fp": "band", "noise": "band", "idd": "every", "fp_match": "band"},
           "osc": {"f_low": "min", "f_high": "max", "quadrature": "every", "startup": "every",
                   "amplitude": "every", "idd": "every", "thd": "every", "tracking": "every", "model": "every"}}


def test_rows_read_per_vc_figures_as_the_spec_says():
    for mod in (apf, osc):
        spec = mod.load_spec()
        got = {r["id"]: r["over_vc"] for r in spec["rows"] if "over_vc" in r}
        assert got == OVER_VC[spec["block"]]


def test_the_all_pass_reading_takes_the_spec_window(monkeypatch):
    """The AC points read fp with the spec's flatness band and all-pass window."""
    seen = []
    monkeypatch.setattr(apf, "allpass_fp", lambda f, g, ph, mult, win: seen.append((mult, win)) or (None, "x"))

    class _Run:
        name = "ac"

        def data(self, _):
            import numpy as np
            return np.array([[1e3, 0.0, 0.0], [1e4, 0.0, -1.0]])
    apf.ac_points(_Run(), [0.5], apf.load_spec())
    c = apf.load_spec()["conditions"]
    assert seen == [(c["flatness_band"], c["allpass_window_db"])]
