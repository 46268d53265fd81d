"""Every planted fault is caught by the row named for it, and a wrong edit is refused."""
import pytest
import yaml

from conftest import needs_ngspice
from napto.blocks import apf
from napto.errors import NaptoError
from napto.faults import run_faults


@needs_ngspice
def test_every_fault_caught(tmp_path):
    report = tmp_path / "faults.md"
    assert run_faults("apf", report) == 0
    text = report.read_text()
    n = len(yaml.safe_load((apf.BLOCK / "faults.yaml").read_text())["faults"])
    assert text.count("| caught |") == n and "MISSED" not in text


@needs_ngspice
def test_a_harmless_netlist_edit_is_reported_missed():
    """An edit that changes nothing is not a fault: the row it names must report it missed,
    even when the good design already fails that row."""
    from napto.conditions import parse_list
    from napto.faults import _netlist_fault
    spec = apf.load_spec()
    rows = {r["id"]: r for r in spec["rows"]}
    conds = parse_list("tt", spec["conditions"]["vdd"])
    nominal = apf.characterise(conds, spec, short=True)["tt"]
    for rid in ("gain_flatness", "fp_high"):
        f = {"id": f"harmless_{rid}", "edits": [["XM2 X Y VSS VSS", "XM2 X Y VSS VSS"]],
             "caught_by": rid, "worse_by": 0.0}
        (caught, figure), = _netlist_fault(f, apf.NETLIST.read_text(), conds, spec, rows, nominal)
        assert caught is False, figure


def test_unknown_block():
    with pytest.raises(NaptoError, match="no planted faults"):
        run_faults("osc")


@needs_ngspice
def test_a_harmless_layout_edit_is_not_reported_caught():
    """The layout fault frame must not call a clean layout caught: an edit that changes
    nothing passes DRC and LVS, so both checks report 'missed'."""
    from napto.faults import _layout_fault
    spec = apf.load_spec()
    f = {"id": "harmless_edit", "tcl": "# nothing drawn\n", "caught_by": ["lvs", "drc:.*"]}
    results = _layout_fault(f, None, spec, {r["id"]: r for r in spec["rows"]}, None)
    assert [c for c, _ in results] == [False, False]
