"""The layout gates' verdicts on boundary cases: what must fail fails, what must pass passes.

LVS: judge_lvs on netgen output. lvs_pin_mismatch.log and lvs_device_mismatch.log are real
netgen runs on the tiny netlists in tests/cases/lvs_src/ (pin_a/pin_b: pin_b has one extra
port; dev_a/dev_b: dev_b has one extra nfet). Each fixture is what napto.layout.lvs() hands
judge_lvs, stored as one text: stdout, stderr, a newline, the report. To remake one
(here the pin case; `dev` likewise, into lvs_device_mismatch.log):

    cd tests/cases/lvs_src && netgen -batch lvs "pin_a.spice TOP" "pin_b.spice TOP" \\
        $PDK_ROOT/sky130A/libs.tech/netgen/sky130A_setup.tcl pin.rpt >pin.out 2>pin.err
    { cat pin.out pin.err; echo; cat pin.rpt; } > ../lvs_pin_mismatch.log; rm pin.out pin.err pin.rpt

The other fixtures are excerpts (lvs_symmetries.log: a match that is not unique;
lvs_port_errors.log: a unique match with port errors), each holding netgen's final result.
judge_lvs also compares the ports in order (netgen matches them by name): the extracted
subcircuit's against the reference netlist's.

LVS of the drawn layout (a copy, not redrawn) against the schematic netlist with one device's W
just past the kit setup's 1 % tolerance (2 %: fails on properties), just inside it (0.5 %:
passes), and with two ports swapped on the `.subckt apf` line (fails on pins).

DRC: judge_drc on counts per rule, and klayout_counts on real KLayout reports of the kit's
deck (drc_one_error.lyrdb: one met1 rectangle 0.10 um wide, one m1.1 error; drc_clean.lyrdb:
1 x 1 um), remade by tests/cases/drc_src/make_drc_cases.py.
"""
import pytest

from napto import layout
from napto.errors import NaptoError
from napto.pdk import REPO

CASES = REPO / "tests" / "cases"
SAME = (layout.PORTS, layout.PORTS)       # the extracted ports and the reference's, in the same order


# ---------------------------------------------------------------------- LVS

@pytest.mark.parametrize("case,clean,flag", [
    ("lvs_clean.log", True, None),
    ("lvs_pin_mismatch.log", False, "pin_mismatch"),
    ("lvs_device_mismatch.log", False, "mismatch"),
    ("lvs_property_errors.log", False, "property_errors"),
    ("lvs_own_black_box.log", False, "black_boxes"),
])
def test_lvs_gate(case, clean, flag):
    res = layout.judge_lvs("", (CASES / case).read_text(), SAME)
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


TERMS = ("match", "property_errors", "pin_mismatch", "black_boxes", "mismatch")
BAD = {"match": False, "property_errors": True, "pin_mismatch": True, "black_boxes": ["apf_unit"], "mismatch": True}
SWAPPED = ["VDD", "VSS", "VC", "IN", "OUT"]


@pytest.mark.parametrize("case,ports,term", [
    ("lvs_symmetries.log", SAME, "match"),                      # a match, but not a unique one
    ("lvs_property_errors.log", SAME, "property_errors"),
    ("lvs_clean.log", (layout.PORTS, SWAPPED), "pin_mismatch"),   # same pins by name, another order
    ("lvs_port_errors.log", SAME, "pin_mismatch"),              # netgen: unique match with port errors
    ("lvs_own_black_box.log", SAME, "black_boxes"),
])
def test_each_lvs_term_alone_fails_the_verdict(case, ports, term):
    res = layout.judge_lvs("", (CASES / case).read_text(), ports)
    assert [t for t in TERMS if res[t] == BAD[t]] == [term], res
    assert res["clean"] is False and res["detail"]


def test_lvs_compares_the_ports_in_order():
    """netgen matches pins by name: the verdict compares the extracted subcircuit's ports with
    the reference's in order, and says how they differ."""
    clean = (CASES / "lvs_clean.log").read_text()
    assert layout.judge_lvs("", clean, SAME)["clean"] is True
    for lay, ref in ((layout.PORTS, SWAPPED), (SWAPPED, layout.PORTS), (layout.PORTS, layout.PORTS[:-1]),
                     (None, layout.PORTS)):
        res = layout.judge_lvs("", clean, (lay, ref))
        assert res["clean"] is False and res["pin_mismatch"] and res["match"]
        assert res["detail"][0].startswith("pin order differs: layout ")
        assert res["ports"] == {"layout": lay, "schematic": ref}
    res = layout.judge_lvs("", clean, (layout.PORTS, SWAPPED))
    assert res["detail"][0] == "pin order differs: layout VDD VSS IN VC OUT, schematic VDD VSS VC IN OUT"


@pytest.mark.parametrize("report", [
    "",                                                          # no report at all
    "Subcircuit summary:\nNetlists match uniquely.\n",           # cut short before its final result
    "Cell pin lists are equivalent.\n\nFinal result: \n\n",       # the final result, empty
])
def test_lvs_without_a_final_result_did_not_run(report):
    """The verdict is read from this run's report, which must hold netgen's final result: a
    match printed elsewhere (stdout) is no evidence."""
    with pytest.raises(NaptoError, match="LVS did not run") as e:
        layout.judge_lvs("Final result: Circuits match uniquely.\n", report, SAME)
    assert "\n" not in str(e.value)


def test_subcircuit_ports_in_order():
    text = "* x\n.subckt sub a b\n.ends\n.subckt apf VDD VSS\n+ IN VC\n+ OUT\nR1 IN OUT 1\n.ends apf\n"
    assert layout.subckt_ports(text, "apf") == ["VDD", "VSS", "IN", "VC", "OUT"]
    assert layout.subckt_ports(text, "sub") == ["a", "b"]
    assert layout.subckt_ports(text, "ap") is None
    assert layout.subckt_ports(".subckt apf VDD VSS IN VC OUT\nR1 IN OUT 1\n", "apf") is None   # no .ends
    assert layout.subckt_ports(layout.NETLIST.read_text(), "apf") == layout.PORTS    # the interface


def _lvs_of_edit(work, find, replace):
    text = layout.NETLIST.read_text()
    assert text.count(find) == 1
    (work / "edited.spice").write_text(text.replace(find, replace))
    return layout.lvs(work, netlist=work / "edited.spice")


VCR = "XM3 Y VC X VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr'"


@pytest.mark.parametrize("find,replace,clean,term", [
    (VCR, VCR.replace("W='apf_wr'", "W='1.02*apf_wr'"), False, "property_errors"),   # just past 1 %
    (VCR, VCR.replace("W='apf_wr'", "W='1.005*apf_wr'"), True, None),               # just inside
    (".subckt apf VDD VSS IN VC OUT", ".subckt apf VDD VSS VC IN OUT", False, "pin_mismatch"),
])
def test_lvs_of_the_drawn_layout_against_an_edited_netlist(layout_work, find, replace, clean, term):
    res = _lvs_of_edit(layout_work, find, replace)
    assert res["clean"] is clean, res
    if term:
        assert [t for t in TERMS if res[t] == BAD[t]] == [term], res
    if term == "property_errors":
        assert any("cutoff=1%" in ln for ln in res["detail"])
    if term == "pin_mismatch":
        assert res["ports"] == {"layout": layout.PORTS, "schematic": SWAPPED}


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


# ---------------------------------------------------------------------- LVS reference netlist

PRM = {"apf_wr": 3.25, "apf_wb": 900.0, "apf_lr": 0.9}


@pytest.mark.parametrize("expr,value", [
    ("apf_wr", 3.25), ("APF_WR", 3.25), ("2*apf_wr", 6.5), ("1.5 * apf_wr", 4.875),
    ("(apf_wb - 100)/2", 400.0), ("-apf_lr + 1", 0.1), ("apf_wb/apf_wr/2", 900.0 / 3.25 / 2), ("18", 18.0),
])
def test_size_expressions_resolve(expr, value):
    assert layout.size_expression(expr, PRM) == pytest.approx(value)


@pytest.mark.parametrize("expr,match", [
    ("apf_xx", "no size parameter"),
    ("__import__('os').system('true')", "only numbers"),
    ("apf_wr.real", "only numbers"),
    ("apf_wr**2", "only numbers"),
    ("int(apf_wr)", "only numbers"),
    ("apf_wr if 1 else 2", "only numbers"),
    ("2*(apf_wr", "not arithmetic"),
    ("1u", "not arithmetic"),
    ("apf_wr/0", "divides by zero"),
    ("1e308*1e308", "not a finite number"),
    ("", "empty"),
    ("+".join(["1"] * 150), "longer than"),
])
def test_an_unresolvable_size_expression_is_one_line(expr, match):
    from napto.errors import NaptoError
    with pytest.raises(NaptoError, match=match) as e:
        layout.size_expression(expr, PRM)
    assert "\n" not in str(e.value)


def test_reference_netlist_resolves_arithmetic(tmp_path):
    """netgen gets numbers: W='2*apf_wr' becomes 6.5; the committed netlist is resolved whole
    and the simulation-only geometry parameters are dropped."""
    from napto.params import read
    prm = read(layout.PARAMS)
    ref = layout.reference_netlist(tmp_path / "ref.spice").read_text()
    body = [ln for ln in ref.splitlines() if not ln.startswith("*")]
    assert not any("'" in ln for ln in body)
    assert not any(k in ref for k in (" ad=", " as=", " pd=", " ps=", " nrd=", " nrs=", " mult="))
    m3 = next(ln for ln in body if ln.startswith("XM3 "))
    assert f"W={prm['apf_wr']:.12g}" in m3 and f"L={prm['apf_lr']:.12g}" in m3
    text = layout.NETLIST.read_text().replace("W='apf_wr' nf=1", "W='2*apf_wr' nf=1")
    assert text != layout.NETLIST.read_text()
    (tmp_path / "f.spice").write_text(text)
    ref = layout.reference_netlist(tmp_path / "ref2.spice", tmp_path / "f.spice").read_text()
    m3 = next(ln for ln in ref.splitlines() if ln.startswith("XM3 "))
    assert f"W={2 * prm['apf_wr']:.12g}" in m3


def test_reference_netlist_refuses_an_expression_it_cannot_resolve(tmp_path):
    from napto.errors import NaptoError
    for bad in ("W='apf_wr*apf_nope'", "W='open(1)'"):
        (tmp_path / "f.spice").write_text(layout.NETLIST.read_text().replace("W='apf_wr'", bad))
        with pytest.raises(NaptoError, match="unresolved parameter expression left for LVS") as e:
            layout.reference_netlist(tmp_path / "ref.spice", tmp_path / "f.spice")
        assert "\n" not in str(e.value)


# ---------------------------------------------------------------------- verdict JSON

def test_verdicts_carry_the_block_and_the_layout_design_key(tmp_path):
    import json
    from napto.keys import design_key
    res = layout.judge_lvs("", (CASES / "lvs_clean.log").read_text(), SAME, tmp_path)
    data = json.loads((tmp_path / "lvs.json").read_text())
    assert data["block"] == "apf" and data["design"] == design_key("layout")
    assert {k: v for k, v in data.items() if k not in ("block", "design")} == res
    drc = layout.judge_drc({"m1.1": 1}, {})
    layout._write_verdict(tmp_path / "drc.json", drc)
    data = json.loads((tmp_path / "drc.json").read_text())
    assert data["block"] == "apf" and data["design"] == design_key("layout") and data["clean"] is False
    assert [p.name for p in tmp_path.iterdir() if p.name.startswith(".")] == []
