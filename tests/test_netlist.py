"""The committed netlist is what xschem makes of the schematic, and holds only kit devices."""
import re
import subprocess

import pytest

from napto.blocks import apf
from napto.netlist import read_subckt
from napto.pdk import REPO

KIT = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt",
       "sky130_fd_pr__res_high_po_1p41", "sky130_fd_pr__cap_mim_m3_1")


@pytest.mark.parametrize("block", ["apf", "osc"])
def test_netlist_is_xschem_output(tmp_path, block):
    """The committed netlist is what `make netlist` makes of the schematic (with an empty HOME of
    its own), and it holds no absolute path."""
    folder = apf.BLOCK.parent / block
    netlist = folder / f"{block}.spice"
    subprocess.run(["make", "-s", "-C", str(folder), "-B", "netlist", f"OUT={tmp_path}",
                    "--no-print-directory"], check=True, capture_output=True, stdin=subprocess.DEVNULL)
    # make -B rewrote the netlist in place: git must see no change
    diff = subprocess.run(["git", "diff", "--exit-code", "--", str(netlist)],
                          cwd=folder, capture_output=True, text=True)
    assert diff.returncode == 0, diff.stdout
    text = netlist.read_text()
    assert str(REPO) not in text and not re.search(r"^\*\* sym_path: /", text, re.M)


def test_only_real_kit_devices():
    ports, devs = read_subckt(apf.NETLIST, "apf")
    assert ports == ["VDD", "VSS", "IN", "VC", "OUT"]
    assert all(d.name.upper().startswith("X") and d.model in KIT for d in devs)
    kinds = {d.model for d in devs}
    assert kinds == set(KIT)


def test_topology():
    _, devs = read_subckt(apf.NETLIST, "apf")
    by = {d.name: d for d in devs}
    assert by["XM1"].nodes == ["VDD", "VDD", "X", "X"]  # load: bulk tied to its source X
    assert by["XM2"].nodes == ["X", "Y", "VSS", "VSS"]
    assert by["XM3"].nodes[1] == "VC" and set(by["XM3"].nodes[::2]) == {"Y", "X"}
    d = apf.read_design()
    assert d.m == d.n1 / d.n2 and d.n2 >= 2
    dummies = [x for x in devs if x.name.startswith("XRD")]
    assert dummies and all(set(x.nodes) == {"VSS"} for x in dummies)
