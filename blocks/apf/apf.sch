v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {napto apf: MOSFET-C first-order all-pass section, 0.9 V. M1 bulk = X: isolated p-well in deep n-well (see docs/hand-analysis.md). Sizes: parameters apf_* from apf_params.spice} 0 -520 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W='apf_wb' L='apf_lb' nf='apf_nfb' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -270 0 0 {name=l3 sig_type=std_logic lab=X}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=X}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=M2 W='apf_wb' L='apf_lb' nf='apf_nfb' mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -130 0 0 {name=l5 sig_type=std_logic lab=X}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=Y}
C {lab_pin.sym} 20 -70 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 250 -200 0 0 {name=M3 W='apf_wr' L='apf_lr' nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 270 -230 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} 230 -200 0 0 {name=l10 sig_type=std_logic lab=VC}
C {lab_pin.sym} 270 -170 0 0 {name=l11 sig_type=std_logic lab=X}
C {lab_pin.sym} 270 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -200 0 0 {name=C1 model=cap_mim_m3_1 W='apf_cw' L='apf_cw' MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -230 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -170 0 0 {name=l14 sig_type=std_logic lab=IN}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 100 0 0 {name=R2_1 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 70 0 0 {name=l15 sig_type=std_logic lab=X}
C {lab_pin.sym} 0 130 0 0 {name=l16 sig_type=std_logic lab=r2n1}
C {lab_pin.sym} -20 100 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 100 0 0 {name=R2_2 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 70 0 0 {name=l18 sig_type=std_logic lab=r2n1}
C {lab_pin.sym} 80 130 0 0 {name=l19 sig_type=std_logic lab=r2n2}
C {lab_pin.sym} 60 100 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 100 0 0 {name=R2_3 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 160 70 0 0 {name=l21 sig_type=std_logic lab=r2n2}
C {lab_pin.sym} 160 130 0 0 {name=l22 sig_type=std_logic lab=r2n3}
C {lab_pin.sym} 140 100 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 100 0 0 {name=R2_4 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 240 70 0 0 {name=l24 sig_type=std_logic lab=r2n3}
C {lab_pin.sym} 240 130 0 0 {name=l25 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 220 100 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 250 0 0 {name=R1_1 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 220 0 0 {name=l27 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 280 0 0 {name=l28 sig_type=std_logic lab=r1n1}
C {lab_pin.sym} -20 250 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 80 250 0 0 {name=R1_2 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 80 220 0 0 {name=l30 sig_type=std_logic lab=r1n1}
C {lab_pin.sym} 80 280 0 0 {name=l31 sig_type=std_logic lab=r1n2}
C {lab_pin.sym} 60 250 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 160 250 0 0 {name=R1_3 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 160 220 0 0 {name=l33 sig_type=std_logic lab=r1n2}
C {lab_pin.sym} 160 280 0 0 {name=l34 sig_type=std_logic lab=r1n3}
C {lab_pin.sym} 140 250 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 240 250 0 0 {name=R1_4 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 240 220 0 0 {name=l36 sig_type=std_logic lab=r1n3}
C {lab_pin.sym} 240 280 0 0 {name=l37 sig_type=std_logic lab=r1n4}
C {lab_pin.sym} 220 250 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 320 250 0 0 {name=R1_5 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 320 220 0 0 {name=l39 sig_type=std_logic lab=r1n4}
C {lab_pin.sym} 320 280 0 0 {name=l40 sig_type=std_logic lab=r1n5}
C {lab_pin.sym} 300 250 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 250 0 0 {name=R1_6 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l42 sig_type=std_logic lab=r1n5}
C {lab_pin.sym} 400 280 0 0 {name=l43 sig_type=std_logic lab=r1n6}
C {lab_pin.sym} 380 250 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 250 0 0 {name=R1_7 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 480 220 0 0 {name=l45 sig_type=std_logic lab=r1n6}
C {lab_pin.sym} 480 280 0 0 {name=l46 sig_type=std_logic lab=r1n7}
C {lab_pin.sym} 460 250 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 560 250 0 0 {name=R1_8 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 560 220 0 0 {name=l48 sig_type=std_logic lab=r1n7}
C {lab_pin.sym} 560 280 0 0 {name=l49 sig_type=std_logic lab=r1n8}
C {lab_pin.sym} 540 250 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 640 250 0 0 {name=R1_9 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 640 220 0 0 {name=l51 sig_type=std_logic lab=r1n8}
C {lab_pin.sym} 640 280 0 0 {name=l52 sig_type=std_logic lab=r1n9}
C {lab_pin.sym} 620 250 0 0 {name=l53 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 720 250 0 0 {name=R1_10 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 720 220 0 0 {name=l54 sig_type=std_logic lab=r1n9}
C {lab_pin.sym} 720 280 0 0 {name=l55 sig_type=std_logic lab=r1n10}
C {lab_pin.sym} 700 250 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 800 250 0 0 {name=R1_11 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l57 sig_type=std_logic lab=r1n10}
C {lab_pin.sym} 800 280 0 0 {name=l58 sig_type=std_logic lab=r1n11}
C {lab_pin.sym} 780 250 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 880 250 0 0 {name=R1_12 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 880 220 0 0 {name=l60 sig_type=std_logic lab=r1n11}
C {lab_pin.sym} 880 280 0 0 {name=l61 sig_type=std_logic lab=r1n12}
C {lab_pin.sym} 860 250 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 960 250 0 0 {name=R1_13 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 960 220 0 0 {name=l63 sig_type=std_logic lab=r1n12}
C {lab_pin.sym} 960 280 0 0 {name=l64 sig_type=std_logic lab=r1n13}
C {lab_pin.sym} 940 250 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1040 250 0 0 {name=R1_14 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1040 220 0 0 {name=l66 sig_type=std_logic lab=r1n13}
C {lab_pin.sym} 1040 280 0 0 {name=l67 sig_type=std_logic lab=r1n14}
C {lab_pin.sym} 1020 250 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1120 250 0 0 {name=R1_15 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1120 220 0 0 {name=l69 sig_type=std_logic lab=r1n14}
C {lab_pin.sym} 1120 280 0 0 {name=l70 sig_type=std_logic lab=r1n15}
C {lab_pin.sym} 1100 250 0 0 {name=l71 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1200 250 0 0 {name=R1_16 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 0 {name=l72 sig_type=std_logic lab=r1n15}
C {lab_pin.sym} 1200 280 0 0 {name=l73 sig_type=std_logic lab=r1n16}
C {lab_pin.sym} 1180 250 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1280 250 0 0 {name=R1_17 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1280 220 0 0 {name=l75 sig_type=std_logic lab=r1n16}
C {lab_pin.sym} 1280 280 0 0 {name=l76 sig_type=std_logic lab=r1n17}
C {lab_pin.sym} 1260 250 0 0 {name=l77 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1360 250 0 0 {name=R1_18 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1360 220 0 0 {name=l78 sig_type=std_logic lab=r1n17}
C {lab_pin.sym} 1360 280 0 0 {name=l79 sig_type=std_logic lab=r1n18}
C {lab_pin.sym} 1340 250 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1440 250 0 0 {name=R1_19 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1440 220 0 0 {name=l81 sig_type=std_logic lab=r1n18}
C {lab_pin.sym} 1440 280 0 0 {name=l82 sig_type=std_logic lab=r1n19}
C {lab_pin.sym} 1420 250 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1520 250 0 0 {name=R1_20 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1520 220 0 0 {name=l84 sig_type=std_logic lab=r1n19}
C {lab_pin.sym} 1520 280 0 0 {name=l85 sig_type=std_logic lab=r1n20}
C {lab_pin.sym} 1500 250 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1600 250 0 0 {name=R1_21 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 220 0 0 {name=l87 sig_type=std_logic lab=r1n20}
C {lab_pin.sym} 1600 280 0 0 {name=l88 sig_type=std_logic lab=r1n21}
C {lab_pin.sym} 1580 250 0 0 {name=l89 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1680 250 0 0 {name=R1_22 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1680 220 0 0 {name=l90 sig_type=std_logic lab=r1n21}
C {lab_pin.sym} 1680 280 0 0 {name=l91 sig_type=std_logic lab=r1n22}
C {lab_pin.sym} 1660 250 0 0 {name=l92 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1760 250 0 0 {name=R1_23 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1760 220 0 0 {name=l93 sig_type=std_logic lab=r1n22}
C {lab_pin.sym} 1760 280 0 0 {name=l94 sig_type=std_logic lab=r1n23}
C {lab_pin.sym} 1740 250 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 1840 250 0 0 {name=R1_24 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 1840 220 0 0 {name=l96 sig_type=std_logic lab=r1n23}
C {lab_pin.sym} 1840 280 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1820 250 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 400 100 0 0 {name=RD_1 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 0 0 {name=l99 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 400 130 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 100 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po_1p41.sym} 480 100 0 0 {name=RD_2 L='apf_ru' model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 480 70 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 130 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 460 100 0 0 {name=l104 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -320 0 0 {name=p3 lab=IN}
C {ipin.sym} -300 -280 0 0 {name=p4 lab=VC}
C {opin.sym} -300 -240 0 0 {name=p5 lab=OUT}
