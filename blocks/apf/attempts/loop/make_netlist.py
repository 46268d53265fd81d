#!/usr/bin/env python3
"""Write the loop attempts' netlists from ../shape/apf_best.spice: the BP divider XRB_1..5 is
removed and a current-holding well bias is appended (kit devices only). Run from this folder:
    python3 make_netlist.py
Variants (netlist: bias):
  apf_l2_beta.spice     replica loop -> native source follower on BP; supply-independent
                        weak-inversion beta-multiplier reference (natives + res_high_po)
  apf_l3_rw.spice       replica loop -> PMOS current into a 15 kohm resistor BP-VSS
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent
BEST = HERE.parent / "shape" / "apf_best.spice"
GEOM = ("ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'\n"
        "+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' "
        "nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1")
LVT, PLVT, NVT = ("sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt",
                  "sky130_fd_pr__nfet_03v3_nvt")


def fet(name, d, g, s, b, model, w, l, nf="1"):
    return f"{name} {d} {g} {s} {b} {model} L='{l}' W='{w}' nf={nf} {GEOM}"


def rchain(prefix, a, b, n, model, length):
    nodes = [a] + [f"{prefix.lower()}n{i}" for i in range(1, n)] + [b]
    return [f"{prefix}_{i + 1} {nodes[i]} {nodes[i + 1]} VSS sky130_fd_pr__{model} L='{length}' mult=1 m=1"
            for i in range(n)]


# the buffer's replica at 1/N, XMR2 in the well BP with its gate on its drain (as the VCR makes
# Y = X at DC): the part both loops share
REPLICA = [
    "* replica of the buffer at 1/N (XMR2 in the well BP, gate = drain)",
    fet("XMR1", "VDD", "VDD", "XR", "XR", LVT, "apf_bwr", "apf_lb"),
    fet("XMR2", "XR", "XR", "VSS", "BP", LVT, "apf_bwr", "apf_lb"),
]


def replica_loop(out):
    """Replica of the buffer at 1/N (XMR1 over XMR2, XMR2 in the well BP, gate = drain as the
    VCR makes Y = X at DC); XMN copies the replica current and sinks it from the loop node OUT,
    XMPO sources the reference mirror current into it."""
    return [
        *REPLICA,
        "* sense: copies the replica current (same well) and sinks it from the loop node",
        fet("XMN", out, "XR", "VSS", "BP", LVT, "apf_bwn", "apf_bln2"),
        "* reference mirror output into the loop node",
        fet("XMPO", out, "PG", "VDD", "VDD", PLVT, "apf_bwpo", "apf_blp"),
    ]


def follower():
    return [
        "* loop node GF: its MiM sets the loop's dominant pole",
        "XCG GF VSS sky130_fd_pr__cap_mim_m3_1 W='apf_bcg' L='apf_bcg' MF=1 m=1",
        "* native source follower drives the well BP (low impedance 1/(gm+gmb) at all frequencies)",
        fet("XMF", "VDD", "GF", "BP", "VSS", NVT, "apf_bwf", "apf_bln", "apf_bnff"),
        "* follower sink: native mirror of the reference",
        fet("XMS", "BP", "NR", "VSS", "VSS", NVT, "apf_bws", "apf_bln", "apf_bnfs"),
    ]


def ref_res():
    return ["* reference: Iref = (VDD - Vsg(XMPR) - Vgs(XMNR)) / R",
            fet("XMPR", "PG", "PG", "VDD", "VDD", PLVT, "apf_bwpr", "apf_blp"),
            *rchain("XRR", "PG", "NR", 8, "res_high_po_0p35", "apf_brl"),
            fet("XMNR", "NR", "NR", "VSS", "VSS", NVT, "apf_bwnr", "apf_bln")]


def ref_beta():
    return ["* reference: weak-inversion beta multiplier, I = n Ut ln(K) / R (natives, no start-up needed:",
            "* a native conducts at Vgs = 0, so the zero-current state does not exist)",
            fet("XMPR", "PG", "PG", "VDD", "VDD", PLVT, "apf_bwpr", "apf_blp"),
            fet("XMPB", "NR", "PG", "VDD", "VDD", PLVT, "apf_bwpr", "apf_blp"),
            fet("XMNR", "NR", "NR", "VSS", "VSS", NVT, "apf_bwnr", "apf_bln"),
            fet("XMNK", "PG", "NR", "RS", "VSS", NVT, "apf_bwnk", "apf_bln", "apf_bnfk"),
            *rchain("XRR", "RS", "VSS", 4, "res_high_po_0p35", "apf_brl")]


def loop_res():
    """Replica loop whose output is a PMOS current XMPW into a low resistance XRW from BP to VSS: BP's
    impedance at every frequency is that resistance (as the divider of apf_best), the loop only sets
    the current that flows in it. The sense copy XMN works into a PMOS diode (its drain near the
    replica's XR, so its drain-voltage error stays fixed); XMPC mirrors it into the error node GE,
    the native XMS sinks the reference from GE."""
    return [
        *REPLICA,
        "* sense: copies the replica current (same well) into a PMOS diode, mirrored into the error node GE",
        fet("XMN", "PD", "XR", "VSS", "BP", LVT, "apf_bwn", "apf_lb"),
        fet("XMPD", "PD", "PD", "VDD", "VDD", PLVT, "apf_bwpd", "apf_blp"),
        fet("XMPC", "GE", "PD", "VDD", "VDD", PLVT, "apf_bwpd", "apf_blp"),
        "* reference copy: PMOS mirror of the reference into an lvt diode NB, mirrored by XMS as the sink of GE",
        fet("XMPB2", "NB", "PG", "VDD", "VDD", PLVT, "apf_bwpr", "apf_blp"),
        fet("XMNB", "NB", "NB", "VSS", "VSS", LVT, "apf_bwnb", "apf_bls"),
        fet("XMS", "GE", "NB", "VSS", "VSS", LVT, "apf_bws", "apf_bls"),
        "* error node GE: its MiM sets the loop's dominant pole",
        "XCG GE VSS sky130_fd_pr__cap_mim_m3_1 W='apf_bcg' L='apf_bcg' MF=1 m=1",
        "* output: PMOS current into the well resistor XRW (BP to VSS)",
        fet("XMPW", "BP", "GE", "VDD", "VDD", PLVT, "apf_bwpw", "apf_blpw"),
        *rchain("XRW", "BP", "VSS", 3, "res_high_po_0p35", "apf_brw"),
    ]


def write(name, header, bias):
    lines = BEST.read_text().splitlines()
    body = [l for l in lines if not l.startswith("XRB_") and not l.startswith("*")]
    end = body.index(".ends")
    out = [f"* {h}" for h in header] + body[:end] + bias + [".ends"]
    # keep the port comments of the block
    text = "\n".join(out) + "\n"
    text = text.replace(".subckt apf VDD VSS IN VC OUT\n",
                        ".subckt apf VDD VSS IN VC OUT\n*.iopin VDD\n*.iopin VSS\n*.ipin IN\n*.ipin VC\n*.opin OUT\n")
    (HERE / name).write_text(text)


write("apf_l3_rw.spice",
      ["Loop attempt 3: apf_best with its divider replaced by a replica loop that drives a PMOS current into a",
       "low resistance XRW from BP to VSS (BP's impedance = that resistance at all frequencies);",
       "reference: the weak-inversion beta multiplier of attempt 2. Written by make_netlist.py."],
      ref_beta() + loop_res())
write("apf_l2_beta.spice",
      ["Loop attempt 2: as attempt 1 with a supply-independent reference: a weak-inversion beta multiplier",
       "of natives, I = n Ut ln(K)/R (PTAT / R). Written by make_netlist.py."],
      ref_beta() + replica_loop("GF") + follower())
