"""Write the apf-with-well-bias netlists of this folder from blocks/apf/apf.spice.

  python3 make_netlist.py            -> apf_bias.spice (idea A/B: M2 in well BP) and
                                        apf_bias_m1bp.spice (idea C: M1 and M2 both in well BP)
R1 is cut to N1 units (R2 keeps 4) because the narrower buffer's smaller input capacitance
raises x = C/(C + Cin) (see FINDINGS.md)."""
from pathlib import Path
import re

HERE = Path(__file__).resolve().parent
SRC = HERE.parents[2] / "apf" / "apf.spice"
N1 = 13          # idea A/B
N1_M1BP = 16     # idea C: k = gm2/(gm1 + gmb1) is lower, so m = N1/4 is higher
FET = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
       "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
       "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")


def build(m1_bulk_bp: bool) -> str:
    n1 = N1_M1BP if m1_bulk_bp else N1
    src = SRC.read_text()
    head = ("** apf with a well-bias generator on the isolated p-well BP (deep n-well) of "
            + ("M1 and M2" if m1_bulk_bp else "M2") + ".\n"
            "** Made by make_netlist.py from blocks/apf/apf.spice: XM1 has its own width apf_w1,\n"
            f"** XM2's bulk is BP, R1 has {n1} units, the bias devices follow XRD_2.\n")
    src = re.sub(r"^\*\* generated.*\n", head, src)
    old1 = "XM1 VDD VDD X X sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_wb' nf='apf_nfb'"
    b1 = "BP" if m1_bulk_bp else "X"
    src = src.replace(old1, f"XM1 VDD VDD X {b1} sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_w1' nf='apf_nf1'")
    src = src.replace("XM2 X Y VSS VSS sky130_fd_pr__nfet_01v8_lvt", "XM2 X Y VSS BP sky130_fd_pr__nfet_01v8_lvt")
    # R1 chain: N1 units from IN to OUT
    lines = [l for l in src.splitlines() if not re.match(r"XR1_\d+ ", l)]
    r1 = []
    nodes = ["IN"] + [f"r1n{i}" for i in range(1, n1)] + ["OUT"]
    for i in range(n1):
        r1.append(f"XR1_{i+1} {nodes[i+1]} {nodes[i]} VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1")
    k = next(i for i, l in enumerate(lines) if l.startswith("XRD_1"))
    lines[k:k] = r1
    rb = "XR" if m1_bulk_bp else "XR"
    bias = [
        "* ---- well-bias generator of BP ----",
        "* replica of the buffer at 1/N: XMR1 (load) and XMR2 (in well BP, gate = drain as the VCR makes Y = X)",
        f"XMR1 VDD VDD XR {'BP' if m1_bulk_bp else 'XR'} sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='bw_r1' nf=1 {FET}",
        f"XMR2 XR XR VSS BP sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='bw_r2' nf=1 {FET}",
        "* sense device: copies the replica current (same well BP) and draws it from BP",
        f"XMN BP XR VSS BP sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='bw_n' nf=1 {FET}",
        "* reference current (VDD - Vsg)/R in a PMOS diode, mirrored into BP by XMPO",
        f"XMPR G G VDD VDD sky130_fd_pr__pfet_01v8_lvt L='bl_p' W='bw_pr' nf=1 {FET}",
        f"XMPO BP G VDD VDD sky130_fd_pr__pfet_01v8_lvt L='bl_p' W='bw_po' nf=1 {FET}",
    ]
    n = 8
    nodes = ["G"] + [f"rbn{i}" for i in range(1, n)] + ["VSS"]
    bias += [f"XRB_{i+1} {nodes[i]} {nodes[i+1]} VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1" for i in range(n)]
    bias += ["* dominant pole of the loop and AC ground of the well",
             "XCB BP VSS sky130_fd_pr__cap_mim_m3_1 W='bc_w' L='bc_w' MF=1 m=1"]
    k = lines.index(".ends")
    lines[k:k] = bias
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    (HERE / "apf_bias.spice").write_text(build(False))
    (HERE / "apf_bias_m1bp.spice").write_text(build(True))
