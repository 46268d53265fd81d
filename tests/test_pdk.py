"""The trimmed model include gives the same operating point as the kit's full library."""
import re

import pytest

from napto.blocks import apf
from napto.ngspice import run_many
from napto.pdk import full_library, trimmed_include
from conftest import needs_ngspice

PROBES = ["v(xdut.x)", "v(xdut.y)", "i(vdd)",
          "@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]",
          "@m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]",
          "@m.xdut.xm3.msky130_fd_pr__nfet_03v3_nvt[gds]",
          "@m.xdut.xm3.msky130_fd_pr__nfet_03v3_nvt[vth]"]


def deck(models_line, corner):
    fixture = (apf.BENCH / "tb_apf.spice").read_text()
    lines = [f"* trimmed vs full, {corner}", models_line, f'.include "{apf.PARAMS}"',
             f'.include "{apf.NETLIST}"',
             ".param vdd_v=0.9 vcm=0.45 cl=50f vamp=0.06 fin=5e6", fixture,
             "VR rr 0 1", "XR rr 0 0 sky130_fd_pr__res_high_po_1p41 L=10",
             ".control", "set numdgt=12", "alter vc dc=0.8", "op"]
    for i, p in enumerate(PROBES):
        lines.append(f"let p{i} = {p}")
    lines.append("let pr = i(vr)")
    lines.append("print " + " ".join(f"p{i}" for i in range(len(PROBES))) + " pr")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def printed(log):
    """Values of `print` lines (12 digits with numdgt=12)."""
    return {m.group(1): float(m.group(2))
            for m in re.finditer(r"^(p\w*) = (\S+)$", log, re.M)}


@needs_ngspice
@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_trimmed_equals_full(corner):
    trimmed = deck(f'.include "{trimmed_include(corner)}"', corner)
    full = deck(f'.lib "{full_library()}" {corner}', corner)
    a, b = run_many([(f"pdk_trimmed_{corner}", trimmed),
                     (f"pdk_full_{corner}", full)])
    a, b = printed(a.log), printed(b.log)
    assert set(a) == set(b) and len(a) == len(PROBES) + 1
    for k in a:
        x, y = float(a[k]), float(b[k])
        assert x == pytest.approx(y, rel=1e-9), (k, x, y)
