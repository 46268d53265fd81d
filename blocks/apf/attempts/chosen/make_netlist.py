#!/usr/bin/env python3
"""Write the chosen attempt's netlists and parameter files (kit devices only). Run from this folder:
    python3 make_netlist.py
It writes the netlists of steps 1-3 and the parameter files of all four steps. Step 4's netlist,
apf_chosen.spice, is generated from the schematic apf_chosen.sch by xschem
(`make -C blocks/apf/attempts chosen-netlist`); netlist(pulldown="pp2", **NETKW["apf_chosen"]) here is
the same circuit (kept for sweeps of the structural options).
Steps (netlist: what changes):
  chosen_s1_combine.spice   apf_l2_beta's well bias (native beta multiplier, replica loop, native follower on BP)
                            + apf_match's VCR (14 x XM3.., XRP across), C 16.6 um, CL 6.5 um, W 375 um
  chosen_s2_pulldown.spice  + BP pull-down (XMPL/XMPI/XMNI/XMD) that conducts when GF nears its floor,
                            follower 5 um, buffer W 340 um
  chosen_s3_w315.spice      (step 3) buffer W 315 um, C 16.2 um, CL 7.0 um, follower sink 4 um
  apf_chosen.spice          (step 4) sense XMN a 2 x 2 array (two 7.6/1.0 um in series), replica XMR1/XMR2 7.5/0.35 um
                            (netlist from apf_chosen.sch; only its parameter file is written here)
"""
import io, re, sys, subprocess, contextlib
from pathlib import Path
REPO = Path("/work/main")
sys.path.insert(0, str(REPO))
HERE = Path(__file__).resolve().parent
GEOM = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
        "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
LVT, PLVT, NVT = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__nfet_03v3_nvt")
SUF = "BCDEFGHIJKLMNOPQRSTUVWXYZ"

def fet(name, d, g, s, b, model, w, l, nf="1"):
    return f"{name} {d} {g} {s} {b} {model} L='{l}' W='{w}' nf='{nf}' {GEOM}"

def rchain(prefix, a, b, n, model, length):
    nodes = [a] + [f"{prefix.lower()}n{i}" for i in range(1, n)] + [b]
    return [f"{prefix}_{i+1} {nodes[i]} {nodes[i+1]} VSS sky130_fd_pr__{model} L='{length}' mult=1 m=1" for i in range(n)]

def core(ns=14, rp=8, n1=24, n2=4):
    L = [fet("XM1", "VDD", "VDD", "X", "X", LVT, "apf_wb", "apf_lb", "apf_nfb"),
         fet("XM2", "X", "Y", "VSS", "BP", LVT, "apf_wb", "apf_lb", "apf_nfb")]
    nodes = ["Y"] + [f"y3s{i}" for i in range(1, ns)] + ["X"]
    for i in range(ns):
        L.append(fet("XM3" if i == 0 else "XM3" + SUF[i-1], nodes[i], "VC", nodes[i+1], "VSS", NVT, "apf_wr", "apf_lr", "apf_nfr"))
    L.append("XC1 Y IN sky130_fd_pr__cap_mim_m3_1 W='apf_cw' L='apf_cw' MF=1 m=1")
    L.append("XC2 X OUT sky130_fd_pr__cap_mim_m3_1 W='apf_cl' L='apf_cl' MF=1 m=1")
    for i in range(1, n2+1):
        a = "X" if i == 1 else f"r2n{i-1}"; b = "OUT" if i == n2 else f"r2n{i}"
        L.append(f"XR2_{i} {b} {a} VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1")
    for i in range(1, n1+1):
        a = "IN" if i == 1 else f"r1n{i-1}"; b = "OUT" if i == n1 else f"r1n{i}"
        L.append(f"XR1_{i} {b} {a} VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1")
    L.append("XRD_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1")
    L.append("XRD_2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1")
    if rp:
        L += rchain("XRP", "Y", "X", rp, "res_high_po_0p69", "apf_rpl")
    return L

def ref_beta(nrr=4, nfr=False):
    res = rchain("XRR", "RS", "VSS", nrr, "res_high_po_0p35", "apf_brl")
    return ["* reference: weak-inversion beta multiplier of natives, I = n Ut ln(K) / R",
            fet("XMPR", "PG", "PG", "VDD", "VDD", PLVT, "apf_bwpr", "apf_blp"),
            fet("XMPB", "NR", "PG", "VDD", "VDD", PLVT, "apf_bwpr", "apf_blp"),
            fet("XMNR", "NR", "NR", "VSS", "VSS", NVT, "apf_bwnr", "apf_bln", "apf_bnfr" if nfr else "1"),
            fet("XMNK", "PG", "NR", "RS", "VSS", NVT, "apf_bwnk", "apf_bln", "apf_bnfk"),
            *res]

def loop(pulldown=None, nsn=1, nsr=1):
    L = ["* replica of the buffer at 1/N (XMR2 in the well BP, gate = drain)"]
    if nsr == 1:
        L += [fet("XMR1", "VDD", "VDD", "XR", "XR", LVT, "apf_bwr", "apf_lb"),
              fet("XMR2", "XR", "XR", "VSS", "BP", LVT, "apf_bwr", "apf_lb")]
    else:   # step 4: each replica device an array of nsr segments in series, each nsr x apf_bwr wide (area x nsr^2)
        a = ["VDD"] + [f"xr1s{i}" for i in range(1, nsr)] + ["XR"]
        b = ["XR"] + [f"xr2s{i}" for i in range(1, nsr)] + ["VSS"]
        L += [fet("XMR1" + ("" if i == 0 else SUF[i-1]), a[i], "VDD", a[i+1], "XR", LVT, "apf_bwr", "apf_lb") for i in range(nsr)]
        L += [fet("XMR2" + ("" if i == 0 else SUF[i-1]), b[i], "XR", b[i+1], "BP", LVT, "apf_bwr", "apf_lb") for i in range(nsr)]
    # sense device: nsn segments in series (each apf_bwn x apf_bln2, gate XR, bulk BP); nsn > 1 (step 4) is the
    # matched array: nsn in series of nsn-times the width keeps W/L and the segment length, area x nsn^2
    sn = ["GF"] + [f"xmns{i}" for i in range(1, nsn)] + ["VSS"]
    L += [fet("XMN" if i == 0 else f"XMN{i+1}", sn[i], "XR", sn[i+1], "BP", LVT, "apf_bwn", "apf_bln2") for i in range(nsn)]
    L += [
         fet("XMPO", "GF", "PG", "VDD", "VDD", PLVT, "apf_bwpo", "apf_blp"),
         "XCG GF VSS sky130_fd_pr__cap_mim_m3_1 W='apf_bcg' L='apf_bcg' MF=1 m=1",
         fet("XMF", "VDD", "GF", "BP", "VSS", NVT, "apf_bwf", "apf_bln", "apf_bnff"),
         fet("XMS", "BP", "NR", "VSS", "VSS", NVT, "apf_bws", "apf_bln", "apf_bnfs")]
    if pulldown == "pp2":   # two-PMOS stack: on only when GF nears its floor, mirrored into an lvt pull-down on BP
        L += ["* pull-down of BP: conducts only when GF nears its floor (hot, fast corners)",
              fet("XMPL", "PS", "PS", "VDD", "VDD", PLVT, "apf_bwpi", "apf_blpi"),
              fet("XMPI", "PI", "GF", "PS", "VDD", PLVT, "apf_bwpi", "apf_blpi"),
              fet("XMNI", "PI", "PI", "VSS", "VSS", LVT, "apf_bwni", "apf_blni"),
              fet("XMD", "BP", "PI", "VSS", "VSS", LVT, "apf_bwd", "apf_blni")]
    return L

def netlist(ns=14, rp=8, pulldown=None, nsn=1, nsr=1, nfr=False, header="", extra=()):
    L = [f"* {h}" for h in header.splitlines()] if header else []
    L += [".subckt apf VDD VSS IN VC OUT", "*.iopin VDD", "*.iopin VSS", "*.ipin IN", "*.ipin VC", "*.opin OUT"]
    L += core(ns, rp) + ref_beta(nfr=nfr) + loop(pulldown, nsn, nsr) + list(extra) + [".ends"]
    return "\n".join(L) + "\n"

BASE = dict(apf_wb=375, apf_lb=0.35, apf_nfb=7, apf_wr=16.5, apf_lr=0.9, apf_nfr=1, apf_cw=16.6,
            apf_ru=8.5, apf_cl=6.5, apf_rpl=80,
            apf_bwr=3.75, apf_bwn=3.75, apf_blp=2, apf_bwpr=2, apf_bwpo=1.9, apf_bln=0.9, apf_bwnr=4,
            apf_bwnk=32, apf_bnfk=8, apf_brl=18, apf_bwf=40, apf_bnff=4, apf_bws=8, apf_bcg=15,
            apf_bln2=1.0, apf_bnfs=2)

def params_text(p, header=""):
    out = [f"* {h}" for h in header.splitlines()] if header else []
    out += [f".param {k}={v:.6g}" if isinstance(v, float) else f".param {k}={v}" for k, v in p.items()]
    return "\n".join(out) + "\n"


PP = dict(apf_bwpi=1, apf_blpi=1, apf_bwni=1, apf_blni=0.5)
STEPS = [
    ("chosen_s1_combine", None, {},
     "Step 1: apf_l2_beta's well bias (native beta multiplier, replica loop, native follower XMF on BP) with apf_match's\n"
     "VCR (14 x 16.5/0.9 um nvt in series + XRP 8 x 80 um res_high_po_0p69 across), C 16.6 um (0.56 pF), CL 6.5 um, W 375 um."),
    ("chosen_s2_pulldown", "pp2", dict(PP, apf_wb=340, apf_bwf=5, apf_bnff=1, apf_bwd=40),
     "Step 2: step 1 + a BP pull-down (two-PMOS stack XMPL/XMPI from VDD, gate GF, into lvt diode XMNI, mirrored by XMD\n"
     "from BP to VSS) that conducts only when GF nears its floor; follower XMF 5/0.9 um; buffer W 340 um."),
    ("chosen_s3_w315", "pp2", dict(PP, apf_wb=315, apf_cw=16.2, apf_cl=7.0, apf_bwf=5, apf_bnff=1, apf_bwd=40, apf_bws=4, apf_bnfs=1),
     "Step 3: step 2 with buffer W 315 um, C 16.2 um (0.53 pF), CL 7.0 um (99 fF), follower sink XMS 4/0.9 um."),
    ("apf_chosen", "pp2", dict(PP, apf_wb=315, apf_cw=16.2, apf_cl=7.0, apf_bwf=5, apf_bnff=1, apf_bwd=40, apf_bws=4, apf_bnfs=1,
                               apf_bwn=7.6, apf_bwr=7.5),
     "Step 4 (chosen): step 3 with the loop's two largest mismatch terms enlarged: sense XMN as a 2 x 2 array (XMN, XMN2\n"
     "in series, each 7.6/1.0 um: W/L and segment length of step 3's 3.75/1.0 um, area x4) and replica XMR1/XMR2 7.5/0.35 um (x2)."),
]
NETKW = {"apf_chosen": dict(nsn=2)}

FROM_SCHEMATIC = {"apf_chosen"}   # netlist generated from NAME.sch by xschem, not written here

if __name__ == "__main__":
    for name, pdn, kw, head in STEPS:
        if name not in FROM_SCHEMATIC:
            (HERE / f"{name}.spice").write_text(netlist(pulldown=pdn, header=head + " Written by make_netlist.py.", **NETKW.get(name, {})))
        (HERE / f"{name}_params.spice").write_text(params_text(dict(BASE, **kw), head))
        print("wrote", name)
