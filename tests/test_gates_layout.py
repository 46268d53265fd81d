"""The layout gates' verdicts on boundary cases: what must fail fails, what must pass passes.

LVS: judge_lvs on netgen output. lvs_pin_mismatch.log and lvs_device_mismatch.log are real
netgen runs on the tiny netlists in tests/cases/lvs_src/ (pin_a/pin_b: pin_b has one extra
port; dev_a/dev_b: dev_b has one extra nfet). Each fixture is what napto.layout.lvs() hands
judge_lvs, stored as one text: stdout, stderr, a newline, the report. To remake one
(here the pin case; `dev` likewise, into lvs_device_mismatch.log):

    cd tests/cases/lvs_src && netgen -batch lvs "pin_a.spice TOP" "pin_b.spice TOP" \\
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl pin.rpt >pin.out 2>pin.err
    { cat pin.out pin.err; echo; cat pin.rpt; } > ../lvs_pin_mismatch.log; rm pin.out pin.err pin.rpt

The other three fixtures are excerpts.

DRC: judge_drc on counts per rule, and klayout_counts on real KLayout reports of the kit's
deck (drc_one_error.lyrdb: one met1 rectangle 0.10 um wide, one m1.1 error; drc_clean.lyrdb:
1 x 1 um), remade by tests/cases/drc_src/make_drc_cases.py.
"""
import pytest

from napto import layout
from napto.pdk import REPO

CASES = REPO / "tests" / "cases"


# ---------------------------------------------------------------------- LVS

@pytest.mark.parametrize("case,clean,flag", [
    ("lvs_clean.log", True, None),
    ("lvs_pin_mismatch.log", False, "pin_mismatch"),
    ("lvs_device_mismatch.log", False, "mismatch"),
    ("lvs_property_errors.log", False, "property_errors"),
    ("lvs_own_black_box.log", False, "black_boxes"),
])
def test_lvs_gate(case, clean, flag):
    res = layout.judge_lvs((CASES / case).read_text(), "")
    assert res["clean"] is clean
    if clean:
        assert res["match"] and not res["pin_mismatch"] and not res["mismatch"]
        assert not res["property_errors"] and res["black_boxes"] == []
        assert "detail" not in res
    else:
        assert res[flag], res
        assert "detail" in res
    if flag == "pin_mismatch":
        assert not res["match"] and not res["mismatch"]          # same devices, one extra port
        assert any("failed pin matching" in ln for ln in res["detail"])
    if flag == "mismatch":
        assert not res["match"]                                  # 2 devices against 3
        assert any("Mismatch" in ln or "do not match" in ln for ln in res["detail"])
    if flag == "property_errors":
        assert res["match"]                                      # "match uniquely" is not enough
    if flag == "black_boxes":
        assert res["black_boxes"] == ["apf_unit"]                # the kit's own devices are allowed


def test_lvs_fixtures_are_real_netgen_runs():
    for case in ("lvs_pin_mismatch.log", "lvs_device_mismatch.log"):
        text = (CASES / case).read_text()
        assert text.startswith("Netgen ") and "LVS Done." in text and "Final result:" in text
        assert len(text) < 20_000
    for name in ("pin_a", "pin_b", "dev_a", "dev_b"):
        assert (CASES / "lvs_src" / f"{name}.spice").is_file()


# ---------------------------------------------------------------------- DRC

@pytest.mark.parametrize("magic,klayout,clean", [
    ({"m1.1": 1}, {}, False),                    # one error on Magic alone
    ({}, {"m1.1": 1}, False),                    # one error on KLayout alone
    ({"m1.1": 0}, {"m1.1": 1}, False),
    ({}, {}, True),
    ({"m1.1": 0}, {"m1.1": 0, "li.1": 0}, True),  # rules listed with no error
])
def test_drc_gate(magic, klayout, clean):
    res = layout.judge_drc(magic, klayout)
    assert res["clean"] is clean
    assert res["magic_total"] == sum(magic.values()) and res["klayout_total"] == sum(klayout.values())
    assert res["magic"] == magic and res["klayout"] == klayout


def test_klayout_report_one_error():
    counts = layout.klayout_counts(CASES / "drc_one_error.lyrdb")
    assert counts == {"m1.1": 1}
    assert sum(counts.values()) == 1
    res = layout.judge_drc({}, counts)
    assert res["clean"] is False and res["klayout_total"] == 1


def test_klayout_report_clean():
    counts = layout.klayout_counts(CASES / "drc_clean.lyrdb")
    assert sum(counts.values()) == 0
    res = layout.judge_drc({}, counts)
    assert res["clean"] is True and res["klayout_total"] == 0
