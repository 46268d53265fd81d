"""The apf layout: drawn from the netlist's sizes, DRC and LVS clean, extracted for the benches;
and the glue's judgements (LVS verdicts, probes, junction law) on cases of our own."""
import re
import subprocess
import sys

import pytest

from napto import layout
from napto.errors import NaptoError
from napto.pdk import REPO
from conftest import needs_ngspice

CASES = REPO / "tests" / "cases"


@pytest.mark.parametrize("case,clean", [("lvs_clean.log", True), ("lvs_property_errors.log", False),
                                        ("lvs_own_black_box.log", False)])
def test_lvs_verdict(case, clean):
    res = layout.judge_lvs("", (CASES / case).read_text(), (layout.PORTS, layout.PORTS))
    assert res["clean"] is clean
    if case == "lvs_property_errors.log":
        assert res["match"] and res["property_errors"]      # "match uniquely" is not enough
    if case == "lvs_own_black_box.log":
        assert res["black_boxes"] == ["apf_unit"]            # the kit's own devices are allowed


def test_probes_retargeted_to_fingers():
    bench = ("let gm2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]\n"
             "let vth2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vth]\n")
    out = layout.retarget_probes(bench, {"M2": ["x3", "x7"]})
    assert "(@m.xdut.x3.msky130_fd_pr__nfet_01v8_lvt[gm] + @m.xdut.x7.msky130_fd_pr__nfet_01v8_lvt[gm])" in out
    assert "(@m.xdut.x3.msky130_fd_pr__nfet_01v8_lvt[vth])" in out   # not a sum
    with pytest.raises(NaptoError, match="does not name"):
        layout.retarget_probes(bench, {"M1": ["x1"]})


def test_reference_netlist_has_numbers(tmp_path):
    text = layout.reference_netlist(tmp_path / "ref.spice").read_text()
    assert "'" not in text.split(".subckt", 1)[1]
    assert re.search(r"XM1 VDD VDD X X sky130_fd_pr__nfet_01v8_lvt L=0\.35 W=900 nf=18", text)


def test_missing_extraction_is_a_clear_error(tmp_path):
    with pytest.raises(NaptoError, match="make pex"):
        layout.extracted_view(tmp_path)


@needs_ngspice
def test_pw2dn_law_matches_kit_model(tmp_path):
    """The junction capacitance used in the extracted view equals the kit diode model's
    small-signal capacitance (AC) at the same reverse bias."""
    from napto.ngspice import run_deck
    from napto.pdk import trimmed_include
    run = run_deck("pw2dn_law", f'* pw2dn\n.include "{trimmed_include("tt")}"\nV1 nc 0 dc 0.45 ac 1\n'
                   "XD 0 nc sky130_fd_pr__model__parasitic__diode_pw2dn area=800 perim=140\n"
                   ".control\nac lin 1 1e6 1e6\nlet c = imag(-i(V1))/(2*pi*1e6)\necho \"RES c=$&c\"\n.endc\n.end\n")
    c = float(run.records[0]["c"])
    assert layout.pw2dn_capacitance(800, 140) == pytest.approx(c, rel=0.01)


@needs_ngspice
def test_layout_drc_lvs_clean_and_extracts(tmp_path):
    info = layout.gds(tmp_path)
    assert 0 < info["area_mm2"] < 0.02 and info["pwell_area_um2"] > 100
    drc = layout.drc(tmp_path)
    assert drc["clean"], drc
    lvs = layout.lvs(tmp_path)
    assert lvs["clean"], lvs
    pex = layout.pex(tmp_path)
    text = (tmp_path / "apf.pex.sim.spice").read_text()
    assert ".subckt apf VDD VSS IN VC OUT" in text and "CDPW X VDD" in text
    assert pex["fingers_m1"] == 18 and pex["fingers_m2"] == 18 and pex["parasitic_r"] > 100
    assert 1e-15 < pex["c_in_y"] < 0.1 * 1.2e-12     # wiring beside the MiM: small, not a second MiM
    # one MiM device: its plates are not extracted again as a plate-sized coupling
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 1


def test_check_rejects_unknown_view():
    p = subprocess.run([sys.executable, "-m", "napto", "check", "--view", "gds"], capture_output=True,
                       text=True, cwd=REPO)
    assert p.returncode == 2 and "unknown view" in p.stderr and "Traceback" not in p.stderr
