"""Every planted fault is caught by the row named for it, and a wrong edit is refused."""
import pytest
import yaml

from conftest import needs_ngspice
from napto.blocks import apf
from napto.errors import NaptoError
from napto.faults import run_faults
from napto.pdk import BUILD


@needs_ngspice
def test_every_fault_caught(tmp_path):
    report = tmp_path / "faults.md"
    assert run_faults("apf", report) == 0
    text = report.read_text()
    n = len(yaml.safe_load((apf.BLOCK / "faults.yaml").read_text())["faults"])
    assert text.count("| caught |") == n and "MISSED" not in text
    assert (BUILD / "faults" / "apf_m2_width_halved.spice").is_file()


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
