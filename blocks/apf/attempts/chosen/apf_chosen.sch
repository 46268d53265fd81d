v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {apf_chosen: MOSFET-C first-order all-pass section, 0.9 V, sky130_fd_pr devices only (the chosen design attempt, step 4 of FINDINGS.md).
Sizes: parameters apf_* from apf_chosen_params.spice} -300 -1330 0 0 0.7 0.7 {}
T {Added to the paper's topology (M1, M2, one VCR M3, C1, R1, R2):
  - the well bias loop of M2's isolated p-well BP: reference MPR/MPB/MNR/MNK/RR_1..4 (native beta multiplier),
    replica MR1/MR2 (the buffer at 1/42), sense MN + MN2 in series (2 x 2 array), target MPO, loop MiM CG on GF,
    native follower MF (VDD to BP, gate GF), native sink MS, pull-down MPL/MPI/MNI/MD (on when GF nears its floor);
  - the VCR as 14 nfet_03v3_nvt in series (M3, M3B .. M3N, gate VC) with the poly resistor RP_1..8 (res_high_po_0p69) across it, Y to X;
  - the lead MiM C2 (X to OUT).
M1 bulk = X, M2 bulk = BP (isolated p-wells in deep n-well). R1 = 24 and R2 = 4 units apf_ru (res_high_po_1p41, m = 6); RD_1/2 dummies.} -300 -1200 0 0 0.45 0.45 {}
T {Buffer M1/M2 and VCR (14 in series, gate VC)} -60 -880 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -760 0 0 {name=M1 W='apf_wb' L='apf_lb' nf='apf_nfb' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -790 20 -810 {}
C {lab_pin.sym} 20 -810 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -730 0 0 {name=l2 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -760 0 0 {name=l3 sig_type=std_logic lab=VDD}
N 20 -760 180 -760 {}
C {lab_pin.sym} 180 -760 0 1 {name=l4 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -590 0 0 {name=M2 W='apf_wb' L='apf_lb' nf='apf_nfb' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 20 -620 20 -640 {}
C {lab_pin.sym} 20 -640 0 1 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -560 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -590 0 0 {name=l7 sig_type=std_logic lab=Y}
N 20 -590 180 -590 {}
C {lab_pin.sym} 180 -590 0 1 {name=l8 sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 330 -760 0 0 {name=M3 W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 350 -790 350 -810 {}
C {lab_pin.sym} 350 -810 0 1 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 350 -730 0 0 {name=l10 sig_type=std_logic lab=y3s1}
C {lab_pin.sym} 310 -760 0 0 {name=l11 sig_type=std_logic lab=VC}
N 350 -760 510 -760 {}
C {lab_pin.sym} 510 -760 0 1 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 650 -760 0 0 {name=M3B W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 670 -790 670 -810 {}
C {lab_pin.sym} 670 -810 0 1 {name=l13 sig_type=std_logic lab=y3s1}
C {lab_pin.sym} 670 -730 0 0 {name=l14 sig_type=std_logic lab=y3s2}
C {lab_pin.sym} 630 -760 0 0 {name=l15 sig_type=std_logic lab=VC}
N 670 -760 830 -760 {}
C {lab_pin.sym} 830 -760 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 970 -760 0 0 {name=M3C W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 990 -790 990 -810 {}
C {lab_pin.sym} 990 -810 0 1 {name=l17 sig_type=std_logic lab=y3s2}
C {lab_pin.sym} 990 -730 0 0 {name=l18 sig_type=std_logic lab=y3s3}
C {lab_pin.sym} 950 -760 0 0 {name=l19 sig_type=std_logic lab=VC}
N 990 -760 1150 -760 {}
C {lab_pin.sym} 1150 -760 0 1 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1290 -760 0 0 {name=M3D W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 1310 -790 1310 -810 {}
C {lab_pin.sym} 1310 -810 0 1 {name=l21 sig_type=std_logic lab=y3s3}
C {lab_pin.sym} 1310 -730 0 0 {name=l22 sig_type=std_logic lab=y3s4}
C {lab_pin.sym} 1270 -760 0 0 {name=l23 sig_type=std_logic lab=VC}
N 1310 -760 1470 -760 {}
C {lab_pin.sym} 1470 -760 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1610 -760 0 0 {name=M3E W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 1630 -790 1630 -810 {}
C {lab_pin.sym} 1630 -810 0 1 {name=l25 sig_type=std_logic lab=y3s4}
C {lab_pin.sym} 1630 -730 0 0 {name=l26 sig_type=std_logic lab=y3s5}
C {lab_pin.sym} 1590 -760 0 0 {name=l27 sig_type=std_logic lab=VC}
N 1630 -760 1790 -760 {}
C {lab_pin.sym} 1790 -760 0 1 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1930 -760 0 0 {name=M3F W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 1950 -790 1950 -810 {}
C {lab_pin.sym} 1950 -810 0 1 {name=l29 sig_type=std_logic lab=y3s5}
C {lab_pin.sym} 1950 -730 0 0 {name=l30 sig_type=std_logic lab=y3s6}
C {lab_pin.sym} 1910 -760 0 0 {name=l31 sig_type=std_logic lab=VC}
N 1950 -760 2110 -760 {}
C {lab_pin.sym} 2110 -760 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2250 -760 0 0 {name=M3G W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 2270 -790 2270 -810 {}
C {lab_pin.sym} 2270 -810 0 1 {name=l33 sig_type=std_logic lab=y3s6}
C {lab_pin.sym} 2270 -730 0 0 {name=l34 sig_type=std_logic lab=y3s7}
C {lab_pin.sym} 2230 -760 0 0 {name=l35 sig_type=std_logic lab=VC}
N 2270 -760 2430 -760 {}
C {lab_pin.sym} 2430 -760 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 330 -590 0 0 {name=M3H W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 350 -620 350 -640 {}
C {lab_pin.sym} 350 -640 0 1 {name=l37 sig_type=std_logic lab=y3s7}
C {lab_pin.sym} 350 -560 0 0 {name=l38 sig_type=std_logic lab=y3s8}
C {lab_pin.sym} 310 -590 0 0 {name=l39 sig_type=std_logic lab=VC}
N 350 -590 510 -590 {}
C {lab_pin.sym} 510 -590 0 1 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 650 -590 0 0 {name=M3I W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 670 -620 670 -640 {}
C {lab_pin.sym} 670 -640 0 1 {name=l41 sig_type=std_logic lab=y3s8}
C {lab_pin.sym} 670 -560 0 0 {name=l42 sig_type=std_logic lab=y3s9}
C {lab_pin.sym} 630 -590 0 0 {name=l43 sig_type=std_logic lab=VC}
N 670 -590 830 -590 {}
C {lab_pin.sym} 830 -590 0 1 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 970 -590 0 0 {name=M3J W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 990 -620 990 -640 {}
C {lab_pin.sym} 990 -640 0 1 {name=l45 sig_type=std_logic lab=y3s9}
C {lab_pin.sym} 990 -560 0 0 {name=l46 sig_type=std_logic lab=y3s10}
C {lab_pin.sym} 950 -590 0 0 {name=l47 sig_type=std_logic lab=VC}
N 990 -590 1150 -590 {}
C {lab_pin.sym} 1150 -590 0 1 {name=l48 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1290 -590 0 0 {name=M3K W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 1310 -620 1310 -640 {}
C {lab_pin.sym} 1310 -640 0 1 {name=l49 sig_type=std_logic lab=y3s10}
C {lab_pin.sym} 1310 -560 0 0 {name=l50 sig_type=std_logic lab=y3s11}
C {lab_pin.sym} 1270 -590 0 0 {name=l51 sig_type=std_logic lab=VC}
N 1310 -590 1470 -590 {}
C {lab_pin.sym} 1470 -590 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1610 -590 0 0 {name=M3L W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 1630 -620 1630 -640 {}
C {lab_pin.sym} 1630 -640 0 1 {name=l53 sig_type=std_logic lab=y3s11}
C {lab_pin.sym} 1630 -560 0 0 {name=l54 sig_type=std_logic lab=y3s12}
C {lab_pin.sym} 1590 -590 0 0 {name=l55 sig_type=std_logic lab=VC}
N 1630 -590 1790 -590 {}
C {lab_pin.sym} 1790 -590 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1930 -590 0 0 {name=M3M W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 1950 -620 1950 -640 {}
C {lab_pin.sym} 1950 -640 0 1 {name=l57 sig_type=std_logic lab=y3s12}
C {lab_pin.sym} 1950 -560 0 0 {name=l58 sig_type=std_logic lab=y3s13}
C {lab_pin.sym} 1910 -590 0 0 {name=l59 sig_type=std_logic lab=VC}
N 1950 -590 2110 -590 {}
C {lab_pin.sym} 2110 -590 0 1 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2250 -590 0 0 {name=M3N W='apf_wr' L='apf_lr' nf='apf_nfr' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 2270 -620 2270 -640 {}
C {lab_pin.sym} 2270 -640 0 1 {name=l61 sig_type=std_logic lab=y3s13}
C {lab_pin.sym} 2270 -560 0 0 {name=l62 sig_type=std_logic lab=X}
C {lab_pin.sym} 2230 -590 0 0 {name=l63 sig_type=std_logic lab=VC}
N 2270 -590 2430 -590 {}
C {lab_pin.sym} 2430 -590 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {C1 (IN to Y), lead MiM C2 (X to OUT), dummies} 2490 -880 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3050 -760 0 0 {name=C1 model=cap_mim_m3_1 W='apf_cw' L='apf_cw' MF=1 spiceprefix=X}
C {lab_pin.sym} 3050 -790 0 0 {name=l65 sig_type=std_logic lab=Y}
C {lab_pin.sym} 3050 -730 0 0 {name=l66 sig_type=std_logic lab=IN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3650 -760 0 0 {name=C2 model=cap_mim_m3_1 W='apf_cl' L='apf_cl' MF=1 spiceprefix=X}
C {lab_pin.sym} 3650 -790 0 0 {name=l67 sig_type=std_logic lab=X}
C {lab_pin.sym} 3650 -730 0 0 {name=l68 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/res_high_po_1p41.sym} 3050 -590 0 0 {name=RD_1 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3050 -620 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3050 -560 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3030 -590 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 3650 -590 0 0 {name=RD_2 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 3650 -620 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3650 -560 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3630 -590 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {R chains: R2 (X to OUT), RP across the VCR (Y to X), R1 (IN to OUT)} -60 -440 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -330 0 0 {name=R2_1 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -360 0 0 {name=l75 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 -300 0 0 {name=l76 sig_type=std_logic lab=r2n1}
C {lab_pin.sym} -20 -330 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -330 0 0 {name=R2_2 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -360 0 0 {name=l78 sig_type=std_logic lab=r2n1}
C {lab_pin.sym} 300 -300 0 0 {name=l79 sig_type=std_logic lab=r2n2}
C {lab_pin.sym} 280 -330 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -330 0 0 {name=R2_3 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -360 0 0 {name=l81 sig_type=std_logic lab=r2n2}
C {lab_pin.sym} 600 -300 0 0 {name=l82 sig_type=std_logic lab=r2n3}
C {lab_pin.sym} 580 -330 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -330 0 0 {name=R2_4 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -360 0 0 {name=l84 sig_type=std_logic lab=r2n3}
C {lab_pin.sym} 900 -300 0 0 {name=l85 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 -330 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 -180 0 0 {name=RP_1 L='apf_rpl' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -210 0 0 {name=l87 sig_type=std_logic lab=xrpn1}
C {lab_pin.sym} 0 -150 0 0 {name=l88 sig_type=std_logic lab=Y}
C {lab_pin.sym} -20 -180 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 300 -180 0 0 {name=RP_2 L='apf_rpl' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -210 0 0 {name=l90 sig_type=std_logic lab=xrpn2}
C {lab_pin.sym} 300 -150 0 0 {name=l91 sig_type=std_logic lab=xrpn1}
C {lab_pin.sym} 280 -180 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 -180 0 0 {name=RP_3 L='apf_rpl' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -210 0 0 {name=l93 sig_type=std_logic lab=xrpn3}
C {lab_pin.sym} 600 -150 0 0 {name=l94 sig_type=std_logic lab=xrpn2}
C {lab_pin.sym} 580 -180 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 900 -180 0 0 {name=RP_4 L='apf_rpl' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -210 0 0 {name=l96 sig_type=std_logic lab=xrpn4}
C {lab_pin.sym} 900 -150 0 0 {name=l97 sig_type=std_logic lab=xrpn3}
C {lab_pin.sym} 880 -180 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1200 -180 0 0 {name=RP_5 L='apf_rpl' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -210 0 0 {name=l99 sig_type=std_logic lab=xrpn5}
C {lab_pin.sym} 1200 -150 0 0 {name=l100 sig_type=std_logic lab=xrpn4}
C {lab_pin.sym} 1180 -180 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1500 -180 0 0 {name=RP_6 L='apf_rpl' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -210 0 0 {name=l102 sig_type=std_logic lab=xrpn6}
C {lab_pin.sym} 1500 -150 0 0 {name=l103 sig_type=std_logic lab=xrpn5}
C {lab_pin.sym} 1480 -180 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 1800 -180 0 0 {name=RP_7 L='apf_rpl' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -210 0 0 {name=l105 sig_type=std_logic lab=xrpn7}
C {lab_pin.sym} 1800 -150 0 0 {name=l106 sig_type=std_logic lab=xrpn6}
C {lab_pin.sym} 1780 -180 0 0 {name=l107 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p69.sym} 2100 -180 0 0 {name=RP_8 L='apf_rpl' model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -210 0 0 {name=l108 sig_type=std_logic lab=X}
C {lab_pin.sym} 2100 -150 0 0 {name=l109 sig_type=std_logic lab=xrpn7}
C {lab_pin.sym} 2080 -180 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -30 0 0 {name=R1_1 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -60 0 0 {name=l111 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 0 0 0 {name=l112 sig_type=std_logic lab=r1n1}
C {lab_pin.sym} -20 -30 0 0 {name=l113 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -30 0 0 {name=R1_2 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -60 0 0 {name=l114 sig_type=std_logic lab=r1n1}
C {lab_pin.sym} 300 0 0 0 {name=l115 sig_type=std_logic lab=r1n2}
C {lab_pin.sym} 280 -30 0 0 {name=l116 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 -30 0 0 {name=R1_3 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -60 0 0 {name=l117 sig_type=std_logic lab=r1n2}
C {lab_pin.sym} 600 0 0 0 {name=l118 sig_type=std_logic lab=r1n3}
C {lab_pin.sym} 580 -30 0 0 {name=l119 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 -30 0 0 {name=R1_4 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 -60 0 0 {name=l120 sig_type=std_logic lab=r1n3}
C {lab_pin.sym} 900 0 0 0 {name=l121 sig_type=std_logic lab=r1n4}
C {lab_pin.sym} 880 -30 0 0 {name=l122 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 -30 0 0 {name=R1_5 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -60 0 0 {name=l123 sig_type=std_logic lab=r1n4}
C {lab_pin.sym} 1200 0 0 0 {name=l124 sig_type=std_logic lab=r1n5}
C {lab_pin.sym} 1180 -30 0 0 {name=l125 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 -30 0 0 {name=R1_6 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -60 0 0 {name=l126 sig_type=std_logic lab=r1n5}
C {lab_pin.sym} 1500 0 0 0 {name=l127 sig_type=std_logic lab=r1n6}
C {lab_pin.sym} 1480 -30 0 0 {name=l128 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 -30 0 0 {name=R1_7 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -60 0 0 {name=l129 sig_type=std_logic lab=r1n6}
C {lab_pin.sym} 1800 0 0 0 {name=l130 sig_type=std_logic lab=r1n7}
C {lab_pin.sym} 1780 -30 0 0 {name=l131 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 -30 0 0 {name=R1_8 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 -60 0 0 {name=l132 sig_type=std_logic lab=r1n7}
C {lab_pin.sym} 2100 0 0 0 {name=l133 sig_type=std_logic lab=r1n8}
C {lab_pin.sym} 2080 -30 0 0 {name=l134 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 120 0 0 {name=R1_9 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 90 0 0 {name=l135 sig_type=std_logic lab=r1n8}
C {lab_pin.sym} 0 150 0 0 {name=l136 sig_type=std_logic lab=r1n9}
C {lab_pin.sym} -20 120 0 0 {name=l137 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 120 0 0 {name=R1_10 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 90 0 0 {name=l138 sig_type=std_logic lab=r1n9}
C {lab_pin.sym} 300 150 0 0 {name=l139 sig_type=std_logic lab=r1n10}
C {lab_pin.sym} 280 120 0 0 {name=l140 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 120 0 0 {name=R1_11 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 90 0 0 {name=l141 sig_type=std_logic lab=r1n10}
C {lab_pin.sym} 600 150 0 0 {name=l142 sig_type=std_logic lab=r1n11}
C {lab_pin.sym} 580 120 0 0 {name=l143 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 120 0 0 {name=R1_12 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 90 0 0 {name=l144 sig_type=std_logic lab=r1n11}
C {lab_pin.sym} 900 150 0 0 {name=l145 sig_type=std_logic lab=r1n12}
C {lab_pin.sym} 880 120 0 0 {name=l146 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 120 0 0 {name=R1_13 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 90 0 0 {name=l147 sig_type=std_logic lab=r1n12}
C {lab_pin.sym} 1200 150 0 0 {name=l148 sig_type=std_logic lab=r1n13}
C {lab_pin.sym} 1180 120 0 0 {name=l149 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 120 0 0 {name=R1_14 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 90 0 0 {name=l150 sig_type=std_logic lab=r1n13}
C {lab_pin.sym} 1500 150 0 0 {name=l151 sig_type=std_logic lab=r1n14}
C {lab_pin.sym} 1480 120 0 0 {name=l152 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 120 0 0 {name=R1_15 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 90 0 0 {name=l153 sig_type=std_logic lab=r1n14}
C {lab_pin.sym} 1800 150 0 0 {name=l154 sig_type=std_logic lab=r1n15}
C {lab_pin.sym} 1780 120 0 0 {name=l155 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 120 0 0 {name=R1_16 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 90 0 0 {name=l156 sig_type=std_logic lab=r1n15}
C {lab_pin.sym} 2100 150 0 0 {name=l157 sig_type=std_logic lab=r1n16}
C {lab_pin.sym} 2080 120 0 0 {name=l158 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 270 0 0 {name=R1_17 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 240 0 0 {name=l159 sig_type=std_logic lab=r1n16}
C {lab_pin.sym} 0 300 0 0 {name=l160 sig_type=std_logic lab=r1n17}
C {lab_pin.sym} -20 270 0 0 {name=l161 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 270 0 0 {name=R1_18 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 240 0 0 {name=l162 sig_type=std_logic lab=r1n17}
C {lab_pin.sym} 300 300 0 0 {name=l163 sig_type=std_logic lab=r1n18}
C {lab_pin.sym} 280 270 0 0 {name=l164 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 600 270 0 0 {name=R1_19 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 600 240 0 0 {name=l165 sig_type=std_logic lab=r1n18}
C {lab_pin.sym} 600 300 0 0 {name=l166 sig_type=std_logic lab=r1n19}
C {lab_pin.sym} 580 270 0 0 {name=l167 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 900 270 0 0 {name=R1_20 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 900 240 0 0 {name=l168 sig_type=std_logic lab=r1n19}
C {lab_pin.sym} 900 300 0 0 {name=l169 sig_type=std_logic lab=r1n20}
C {lab_pin.sym} 880 270 0 0 {name=l170 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 270 0 0 {name=R1_21 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 240 0 0 {name=l171 sig_type=std_logic lab=r1n20}
C {lab_pin.sym} 1200 300 0 0 {name=l172 sig_type=std_logic lab=r1n21}
C {lab_pin.sym} 1180 270 0 0 {name=l173 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1500 270 0 0 {name=R1_22 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1500 240 0 0 {name=l174 sig_type=std_logic lab=r1n21}
C {lab_pin.sym} 1500 300 0 0 {name=l175 sig_type=std_logic lab=r1n22}
C {lab_pin.sym} 1480 270 0 0 {name=l176 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1800 270 0 0 {name=R1_23 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 240 0 0 {name=l177 sig_type=std_logic lab=r1n22}
C {lab_pin.sym} 1800 300 0 0 {name=l178 sig_type=std_logic lab=r1n23}
C {lab_pin.sym} 1780 270 0 0 {name=l179 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 2100 270 0 0 {name=R1_24 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 2100 240 0 0 {name=l180 sig_type=std_logic lab=r1n23}
C {lab_pin.sym} 2100 300 0 0 {name=l181 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 2080 270 0 0 {name=l182 sig_type=std_logic lab=VSS}
T {Reference: native beta multiplier,
I = n Ut ln(K) / R, K = 8} -60 410 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 560 0 0 {name=MPR W='apf_bwpr' L='apf_blp' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 20 530 20 510 {}
C {lab_pin.sym} 20 510 0 1 {name=l183 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 590 0 0 {name=l184 sig_type=std_logic lab=PG}
C {lab_pin.sym} -20 560 0 0 {name=l185 sig_type=std_logic lab=PG}
N 20 560 180 560 {}
C {lab_pin.sym} 180 560 0 1 {name=l186 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 320 560 0 0 {name=MPB W='apf_bwpr' L='apf_blp' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 340 530 340 510 {}
C {lab_pin.sym} 340 510 0 1 {name=l187 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 590 0 0 {name=l188 sig_type=std_logic lab=NR}
C {lab_pin.sym} 300 560 0 0 {name=l189 sig_type=std_logic lab=PG}
N 340 560 500 560 {}
C {lab_pin.sym} 500 560 0 1 {name=l190 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 0 730 0 0 {name=MNR W='apf_bwnr' L='apf_bln' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 20 700 20 680 {}
C {lab_pin.sym} 20 680 0 1 {name=l191 sig_type=std_logic lab=NR}
C {lab_pin.sym} 20 760 0 0 {name=l192 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 730 0 0 {name=l193 sig_type=std_logic lab=NR}
N 20 730 180 730 {}
C {lab_pin.sym} 180 730 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 320 730 0 0 {name=MNK W='apf_bwnk' L='apf_bln' nf='apf_bnfk' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 340 700 340 680 {}
C {lab_pin.sym} 340 680 0 1 {name=l195 sig_type=std_logic lab=PG}
C {lab_pin.sym} 340 760 0 0 {name=l196 sig_type=std_logic lab=RS}
C {lab_pin.sym} 300 730 0 0 {name=l197 sig_type=std_logic lab=NR}
N 340 730 500 730 {}
C {lab_pin.sym} 500 730 0 1 {name=l198 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 900 0 0 {name=RR_1 L='apf_brl' model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l199 sig_type=std_logic lab=xrrn1}
C {lab_pin.sym} 0 930 0 0 {name=l200 sig_type=std_logic lab=RS}
C {lab_pin.sym} -20 900 0 0 {name=l201 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 900 0 0 {name=RR_2 L='apf_brl' model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 870 0 0 {name=l202 sig_type=std_logic lab=xrrn2}
C {lab_pin.sym} 300 930 0 0 {name=l203 sig_type=std_logic lab=xrrn1}
C {lab_pin.sym} 280 900 0 0 {name=l204 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1050 0 0 {name=RR_3 L='apf_brl' model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 1020 0 0 {name=l205 sig_type=std_logic lab=xrrn3}
C {lab_pin.sym} 0 1080 0 0 {name=l206 sig_type=std_logic lab=xrrn2}
C {lab_pin.sym} -20 1050 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_0p35.sym} 300 1050 0 0 {name=RR_4 L='apf_brl' model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 1020 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 1080 0 0 {name=l209 sig_type=std_logic lab=xrrn3}
C {lab_pin.sym} 280 1050 0 0 {name=l210 sig_type=std_logic lab=VSS}
T {Replica loop: replica MR1/MR2 (MR2 in BP),
sense MN + MN2 (in BP), target MPO, MiM CG on GF} 800 410 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 560 0 0 {name=MR1 W='apf_bwr' L='apf_lb' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 530 880 510 {}
C {lab_pin.sym} 880 510 0 1 {name=l211 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 590 0 0 {name=l212 sig_type=std_logic lab=XR}
C {lab_pin.sym} 840 560 0 0 {name=l213 sig_type=std_logic lab=VDD}
N 880 560 1040 560 {}
C {lab_pin.sym} 1040 560 0 1 {name=l214 sig_type=std_logic lab=XR}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1180 560 0 0 {name=MPO W='apf_bwpo' L='apf_blp' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 1200 530 1200 510 {}
C {lab_pin.sym} 1200 510 0 1 {name=l215 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 590 0 0 {name=l216 sig_type=std_logic lab=GF}
C {lab_pin.sym} 1160 560 0 0 {name=l217 sig_type=std_logic lab=PG}
N 1200 560 1360 560 {}
C {lab_pin.sym} 1360 560 0 1 {name=l218 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 860 730 0 0 {name=MR2 W='apf_bwr' L='apf_lb' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 880 700 880 680 {}
C {lab_pin.sym} 880 680 0 1 {name=l219 sig_type=std_logic lab=XR}
C {lab_pin.sym} 880 760 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 840 730 0 0 {name=l221 sig_type=std_logic lab=XR}
N 880 730 1040 730 {}
C {lab_pin.sym} 1040 730 0 1 {name=l222 sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 730 0 0 {name=MN W='apf_bwn' L='apf_bln2' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1200 700 1200 680 {}
C {lab_pin.sym} 1200 680 0 1 {name=l223 sig_type=std_logic lab=GF}
C {lab_pin.sym} 1200 760 0 0 {name=l224 sig_type=std_logic lab=xmns1}
C {lab_pin.sym} 1160 730 0 0 {name=l225 sig_type=std_logic lab=XR}
N 1200 730 1360 730 {}
C {lab_pin.sym} 1360 730 0 1 {name=l226 sig_type=std_logic lab=BP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1180 900 0 0 {name=MN2 W='apf_bwn' L='apf_bln2' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 1200 870 1200 850 {}
C {lab_pin.sym} 1200 850 0 1 {name=l227 sig_type=std_logic lab=xmns1}
C {lab_pin.sym} 1200 930 0 0 {name=l228 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1160 900 0 0 {name=l229 sig_type=std_logic lab=XR}
N 1200 900 1360 900 {}
C {lab_pin.sym} 1360 900 0 1 {name=l230 sig_type=std_logic lab=BP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1940 730 0 0 {name=CG model=cap_mim_m3_1 W='apf_bcg' L='apf_bcg' MF=1 spiceprefix=X}
C {lab_pin.sym} 1940 700 0 0 {name=l231 sig_type=std_logic lab=GF}
C {lab_pin.sym} 1940 760 0 0 {name=l232 sig_type=std_logic lab=VSS}
T {Native follower MF, sink MS on BP;
pull-down of BP: MPL/MPI into MNI, mirrored by MD} 2240 410 0 0 0.55 0.55 {layer=4}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2300 560 0 0 {name=MF W='apf_bwf' L='apf_bln' nf='apf_bnff' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 2320 530 2320 510 {}
C {lab_pin.sym} 2320 510 0 1 {name=l233 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2320 590 0 0 {name=l234 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2280 560 0 0 {name=l235 sig_type=std_logic lab=GF}
N 2320 560 2480 560 {}
C {lab_pin.sym} 2480 560 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 560 0 0 {name=MPL W='apf_bwpi' L='apf_blpi' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2640 530 2640 510 {}
C {lab_pin.sym} 2640 510 0 1 {name=l237 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2640 590 0 0 {name=l238 sig_type=std_logic lab=PS}
C {lab_pin.sym} 2600 560 0 0 {name=l239 sig_type=std_logic lab=PS}
N 2640 560 2800 560 {}
C {lab_pin.sym} 2800 560 0 1 {name=l240 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2300 730 0 0 {name=MS W='apf_bws' L='apf_bln' nf='apf_bnfs' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
N 2320 700 2320 680 {}
C {lab_pin.sym} 2320 680 0 1 {name=l241 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2320 760 0 0 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 730 0 0 {name=l243 sig_type=std_logic lab=NR}
N 2320 730 2480 730 {}
C {lab_pin.sym} 2480 730 0 1 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2620 730 0 0 {name=MPI W='apf_bwpi' L='apf_blpi' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 2640 700 2640 680 {}
C {lab_pin.sym} 2640 680 0 1 {name=l245 sig_type=std_logic lab=PS}
C {lab_pin.sym} 2640 760 0 0 {name=l246 sig_type=std_logic lab=PI}
C {lab_pin.sym} 2600 730 0 0 {name=l247 sig_type=std_logic lab=GF}
N 2640 730 2800 730 {}
C {lab_pin.sym} 2800 730 0 1 {name=l248 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 900 0 0 {name=MNI W='apf_bwni' L='apf_blni' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2640 870 2640 850 {}
C {lab_pin.sym} 2640 850 0 1 {name=l249 sig_type=std_logic lab=PI}
C {lab_pin.sym} 2640 930 0 0 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2600 900 0 0 {name=l251 sig_type=std_logic lab=PI}
N 2640 900 2800 900 {}
C {lab_pin.sym} 2800 900 0 1 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2940 900 0 0 {name=MD W='apf_bwd' L='apf_blni' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 2960 870 2960 850 {}
C {lab_pin.sym} 2960 850 0 1 {name=l253 sig_type=std_logic lab=BP}
C {lab_pin.sym} 2960 930 0 0 {name=l254 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2920 900 0 0 {name=l255 sig_type=std_logic lab=PI}
N 2960 900 3120 900 {}
C {lab_pin.sym} 3120 900 0 1 {name=l256 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -940 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -900 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -860 0 0 {name=p3 lab=IN}
C {ipin.sym} -300 -820 0 0 {name=p4 lab=VC}
C {opin.sym} -300 -780 0 0 {name=p5 lab=OUT}
