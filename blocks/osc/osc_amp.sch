v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_amp: AC-coupled lvt differential amplifier (coupled at its input and again before stage 3), three gain stages, a small-swing limiter pair and a flipped voltage follower (MF, MFS, RFX: low output resistance into the section's input). Each input passes a replica of the section's VCR (VRA/VRB, gate on VC) into the coupling capacitor; MSYA/MSYB bypass the replicas during the power-on reset. Amplitude control (right): stage 1's tail MT1 sits on NB1, which the shared I/Q detector pulls down. Driven at INP it is non-inverting (B), at INN inverting (G): one cell for both, so their excess phases cancel in the quadrature. REF: a divider at the section-output DC for the unused input, so both gates step alike at power-up} 0 -900 0 0 0.3 0.3 {}
C {osc/osc_bias.sym} 0 -700 0 0 {name=XBIAS}
C {lab_pin.sym} 0 -780 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -620 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 100 -730 0 0 {name=l3 sig_type=std_logic lab=NB}
C {lab_pin.sym} 100 -700 0 0 {name=l4 sig_type=std_logic lab=VB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 -700 0 0 {name=RM1 L=24 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -730 0 0 {name=l5 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2300 -670 0 0 {name=l6 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2280 -700 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 2300 -550 0 0 {name=RM2 L=20 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -580 0 0 {name=l8 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2300 -520 0 0 {name=l9 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2280 -550 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 -700 0 0 {name=CM model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 -730 0 0 {name=l11 sig_type=std_logic lab=REF}
C {lab_pin.sym} 2400 -670 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CCA model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l13 sig_type=std_logic lab=YA}
C {lab_pin.sym} 0 -370 0 0 {name=l14 sig_type=std_logic lab=GA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=CCB model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l15 sig_type=std_logic lab=YB}
C {lab_pin.sym} 0 -220 0 0 {name=l16 sig_type=std_logic lab=GB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -400 0 0 {name=RGA L=150 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -430 0 0 {name=l17 sig_type=std_logic lab=VB}
C {lab_pin.sym} 100 -370 0 0 {name=l18 sig_type=std_logic lab=GA}
C {lab_pin.sym} 80 -400 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 100 -250 0 0 {name=RGB L=150 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -280 0 0 {name=l20 sig_type=std_logic lab=VB}
C {lab_pin.sym} 100 -220 0 0 {name=l21 sig_type=std_logic lab=GB}
C {lab_pin.sym} 80 -250 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 250 -550 0 0 {name=RL1A L=4.33 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 250 -580 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 -520 0 0 {name=l24 sig_type=std_logic lab=D1A}
C {lab_pin.sym} 230 -550 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 -550 0 0 {name=RL1B L=4.33 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -580 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 400 -520 0 0 {name=l27 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 380 -550 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -400 0 0 {name=M1A W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -430 0 0 {name=l29 sig_type=std_logic lab=D1A}
C {lab_pin.sym} 230 -400 0 0 {name=l30 sig_type=std_logic lab=GA}
C {lab_pin.sym} 270 -370 0 0 {name=l31 sig_type=std_logic lab=T1}
C {lab_pin.sym} 270 -400 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -400 0 0 {name=M1B W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -430 0 0 {name=l33 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 380 -400 0 0 {name=l34 sig_type=std_logic lab=GB}
C {lab_pin.sym} 420 -370 0 0 {name=l35 sig_type=std_logic lab=T1}
C {lab_pin.sym} 420 -400 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 325 -250 0 0 {name=MT1 W=4 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 345 -280 0 0 {name=l37 sig_type=std_logic lab=T1}
C {lab_pin.sym} 305 -250 0 0 {name=l38 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 345 -220 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 345 -250 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 -550 0 0 {name=RL2A L=4.33 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -580 0 0 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -520 0 0 {name=l42 sig_type=std_logic lab=D2A}
C {lab_pin.sym} 580 -550 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 750 -550 0 0 {name=RL2B L=4.33 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 750 -580 0 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 750 -520 0 0 {name=l45 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 730 -550 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -400 0 0 {name=M2A W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -430 0 0 {name=l47 sig_type=std_logic lab=D2A}
C {lab_pin.sym} 580 -400 0 0 {name=l48 sig_type=std_logic lab=D1A}
C {lab_pin.sym} 620 -370 0 0 {name=l49 sig_type=std_logic lab=T2}
C {lab_pin.sym} 620 -400 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -400 0 0 {name=M2B W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 770 -430 0 0 {name=l51 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 730 -400 0 0 {name=l52 sig_type=std_logic lab=D1B}
C {lab_pin.sym} 770 -370 0 0 {name=l53 sig_type=std_logic lab=T2}
C {lab_pin.sym} 770 -400 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 675 -250 0 0 {name=MT2 W=4 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 695 -280 0 0 {name=l55 sig_type=std_logic lab=T2}
C {lab_pin.sym} 655 -250 0 0 {name=l56 sig_type=std_logic lab=NB}
C {lab_pin.sym} 695 -220 0 0 {name=l57 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 695 -250 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 950 -550 0 0 {name=RL3A L=2.33 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 950 -580 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 950 -520 0 0 {name=l60 sig_type=std_logic lab=D3A}
C {lab_pin.sym} 930 -550 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1100 -550 0 0 {name=RL3B L=2.33 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -580 0 0 {name=l62 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -520 0 0 {name=l63 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 1080 -550 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 950 -400 0 0 {name=M3A W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 970 -430 0 0 {name=l65 sig_type=std_logic lab=D3A}
C {lab_pin.sym} 930 -400 0 0 {name=l66 sig_type=std_logic lab=G3A}
C {lab_pin.sym} 970 -370 0 0 {name=l67 sig_type=std_logic lab=T3}
C {lab_pin.sym} 970 -400 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 -400 0 0 {name=M3B W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 -430 0 0 {name=l69 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 1080 -400 0 0 {name=l70 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 1120 -370 0 0 {name=l71 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1120 -400 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1025 -250 0 0 {name=MT3 W=4 L=1 nf=1 mult=3 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1045 -280 0 0 {name=l73 sig_type=std_logic lab=T3}
C {lab_pin.sym} 1005 -250 0 0 {name=l74 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1045 -220 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1045 -250 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1300 -550 0 0 {name=RLLA L=2.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -580 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -520 0 0 {name=l78 sig_type=std_logic lab=DLA}
C {lab_pin.sym} 1280 -550 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1450 -550 0 0 {name=RLLB L=2.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1450 -580 0 0 {name=l80 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 -520 0 0 {name=l81 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1430 -550 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1300 -400 0 0 {name=MLA W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1320 -430 0 0 {name=l83 sig_type=std_logic lab=DLA}
C {lab_pin.sym} 1280 -400 0 0 {name=l84 sig_type=std_logic lab=D3A}
C {lab_pin.sym} 1320 -370 0 0 {name=l85 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1320 -400 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -400 0 0 {name=MLB W=20 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -430 0 0 {name=l87 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1430 -400 0 0 {name=l88 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 1470 -370 0 0 {name=l89 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1470 -400 0 0 {name=l90 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1375 -250 0 0 {name=MTL W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1395 -280 0 0 {name=l91 sig_type=std_logic lab=TL}
C {lab_pin.sym} 1355 -250 0 0 {name=l92 sig_type=std_logic lab=NB}
C {lab_pin.sym} 1395 -220 0 0 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1395 -250 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -400 0 0 {name=MF W=10 L=0.15 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 -430 0 0 {name=l95 sig_type=std_logic lab=X}
C {lab_pin.sym} 1630 -400 0 0 {name=l96 sig_type=std_logic lab=DLB}
C {lab_pin.sym} 1670 -370 0 0 {name=l97 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1670 -400 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -250 0 0 {name=MFS W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 -280 0 0 {name=l99 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1630 -250 0 0 {name=l100 sig_type=std_logic lab=X}
C {lab_pin.sym} 1670 -220 0 0 {name=l101 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 -250 0 0 {name=l102 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -850 0 0 {name=p103 lab=VDD}
C {iopin.sym} -300 -810 0 0 {name=p104 lab=VSS}
C {ipin.sym} -300 -770 0 0 {name=p105 lab=INP}
C {ipin.sym} -300 -730 0 0 {name=p106 lab=INN}
C {opin.sym} -300 -690 0 0 {name=p107 lab=OUT}
C {opin.sym} -300 -650 0 0 {name=p108 lab=REF}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=CC3A model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -130 0 0 {name=l201 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 900 -70 0 0 {name=l202 sig_type=std_logic lab=G3A}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -100 0 0 {name=CC3B model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -130 0 0 {name=l203 sig_type=std_logic lab=D2A}
C {lab_pin.sym} 1050 -70 0 0 {name=l204 sig_type=std_logic lab=G3B}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 900 50 0 0 {name=RG3A L=220 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 900 20 0 0 {name=l205 sig_type=std_logic lab=CM2}
C {lab_pin.sym} 900 80 0 0 {name=l206 sig_type=std_logic lab=G3A}
C {lab_pin.sym} 880 50 0 0 {name=l207 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1050 50 0 0 {name=RG3B L=220 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1050 20 0 0 {name=l208 sig_type=std_logic lab=CM2}
C {lab_pin.sym} 1050 80 0 0 {name=l209 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 1030 50 0 0 {name=l210 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1200 -100 0 0 {name=RCMA L=140 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -130 0 0 {name=l211 sig_type=std_logic lab=D2A}
C {lab_pin.sym} 1200 -70 0 0 {name=l212 sig_type=std_logic lab=CM2}
C {lab_pin.sym} 1180 -100 0 0 {name=l213 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1350 -100 0 0 {name=RCMB L=140 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -130 0 0 {name=l214 sig_type=std_logic lab=D2B}
C {lab_pin.sym} 1350 -70 0 0 {name=l215 sig_type=std_logic lab=CM2}
C {lab_pin.sym} 1330 -100 0 0 {name=l216 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 -100 0 0 {name=CPOR model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 -130 0 0 {name=l217 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1600 -70 0 0 {name=l218 sig_type=std_logic lab=P}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1600 50 0 0 {name=RPOR L=350 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 20 0 0 {name=l219 sig_type=std_logic lab=P}
C {lab_pin.sym} 1600 80 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 50 0 0 {name=l221 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1800 -100 0 0 {name=MSA W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1820 -130 0 0 {name=l222 sig_type=std_logic lab=GA}
C {lab_pin.sym} 1780 -100 0 0 {name=l223 sig_type=std_logic lab=PS}
C {lab_pin.sym} 1820 -70 0 0 {name=l224 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1820 -100 0 0 {name=l225 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 1950 -100 0 0 {name=MSB W=8 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 1970 -130 0 0 {name=l226 sig_type=std_logic lab=GB}
C {lab_pin.sym} 1930 -100 0 0 {name=l227 sig_type=std_logic lab=PS}
C {lab_pin.sym} 1970 -70 0 0 {name=l228 sig_type=std_logic lab=VB}
C {lab_pin.sym} 1970 -100 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 2100 -100 0 0 {name=MS3 W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 2120 -130 0 0 {name=l230 sig_type=std_logic lab=G3A}
C {lab_pin.sym} 2080 -100 0 0 {name=l231 sig_type=std_logic lab=PS}
C {lab_pin.sym} 2120 -70 0 0 {name=l232 sig_type=std_logic lab=G3B}
C {lab_pin.sym} 2120 -100 0 0 {name=l233 sig_type=std_logic lab=VSS}
T {second coupling (CC3, RG3 to the stage-2 common mode CM2): a stage's offset is amplified by two stages at most, not by the whole chain (mismatch). Power-on reset (CPOR, RPOR, MSA/MSB/MS3): for about 0.7 us after the supply ramp the coupling nodes are held at their bias, so the couplings start settled} 900 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -200 -400 0 0 {name=VRA W=3.25 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -180 -430 0 0 {name=l300 sig_type=std_logic lab=INP}
C {lab_pin.sym} -220 -400 0 0 {name=l301 sig_type=std_logic lab=VC}
C {lab_pin.sym} -180 -370 0 0 {name=l302 sig_type=std_logic lab=YA}
C {lab_pin.sym} -180 -400 0 0 {name=l303 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -200 -250 0 0 {name=VRB W=3.25 L=0.9 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -180 -280 0 0 {name=l304 sig_type=std_logic lab=INN}
C {lab_pin.sym} -220 -250 0 0 {name=l305 sig_type=std_logic lab=VC}
C {lab_pin.sym} -180 -220 0 0 {name=l306 sig_type=std_logic lab=YB}
C {lab_pin.sym} -180 -250 0 0 {name=l307 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -350 -400 0 0 {name=MSYA W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -330 -430 0 0 {name=l312 sig_type=std_logic lab=INP}
C {lab_pin.sym} -370 -400 0 0 {name=l313 sig_type=std_logic lab=PS}
C {lab_pin.sym} -330 -370 0 0 {name=l314 sig_type=std_logic lab=YA}
C {lab_pin.sym} -330 -400 0 0 {name=l315 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} -350 -250 0 0 {name=MSYB W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} -330 -280 0 0 {name=l316 sig_type=std_logic lab=INN}
C {lab_pin.sym} -370 -250 0 0 {name=l317 sig_type=std_logic lab=PS}
C {lab_pin.sym} -330 -220 0 0 {name=l318 sig_type=std_logic lab=YB}
C {lab_pin.sym} -330 -250 0 0 {name=l319 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1800 -400 0 0 {name=RFX L=4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -430 0 0 {name=l320 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1800 -370 0 0 {name=l321 sig_type=std_logic lab=X}
C {lab_pin.sym} 1780 -400 0 0 {name=l322 sig_type=std_logic lab=VSS}
C {ipin.sym} -300 -610 0 0 {name=p109 lab=VC}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -700 0 0 {name=MN1 W=1 L=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -730 0 0 {name=l401 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2680 -700 0 0 {name=l402 sig_type=std_logic lab=NB}
C {lab_pin.sym} 2720 -670 0 0 {name=l403 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -700 0 0 {name=l404 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2850 -700 0 0 {name=MPR W=10 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 -730 0 0 {name=l405 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2830 -700 0 0 {name=l406 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2870 -670 0 0 {name=l407 sig_type=std_logic lab=PR}
C {lab_pin.sym} 2870 -700 0 0 {name=l408 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -700 0 0 {name=MPD W=40 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -730 0 0 {name=l409 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -700 0 0 {name=l410 sig_type=std_logic lab=PR}
C {lab_pin.sym} 3020 -670 0 0 {name=l411 sig_type=std_logic lab=VD}
C {lab_pin.sym} 3020 -700 0 0 {name=l412 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3150 -700 0 0 {name=MDD W=8 L=1 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 -730 0 0 {name=l413 sig_type=std_logic lab=VD}
C {lab_pin.sym} 3130 -700 0 0 {name=l414 sig_type=std_logic lab=VD}
C {lab_pin.sym} 3170 -670 0 0 {name=l415 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3170 -700 0 0 {name=l416 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 -700 0 0 {name=MPA W=23 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -730 0 0 {name=l417 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3280 -700 0 0 {name=l418 sig_type=std_logic lab=PR}
C {lab_pin.sym} 3320 -670 0 0 {name=l419 sig_type=std_logic lab=AGC}
C {lab_pin.sym} 3320 -700 0 0 {name=l420 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2700 -500 0 0 {name=CDA model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2700 -530 0 0 {name=l421 sig_type=std_logic lab=D3A}
C {lab_pin.sym} 2700 -470 0 0 {name=l422 sig_type=std_logic lab=GDA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2850 -500 0 0 {name=CDB model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {lab_pin.sym} 2850 -530 0 0 {name=l423 sig_type=std_logic lab=D3B}
C {lab_pin.sym} 2850 -470 0 0 {name=l424 sig_type=std_logic lab=GDB}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3000 -500 0 0 {name=RDA L=600 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3000 -530 0 0 {name=l425 sig_type=std_logic lab=VD}
C {lab_pin.sym} 3000 -470 0 0 {name=l426 sig_type=std_logic lab=GDA}
C {lab_pin.sym} 2980 -500 0 0 {name=l427 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3150 -500 0 0 {name=RDB L=600 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3150 -530 0 0 {name=l428 sig_type=std_logic lab=VD}
C {lab_pin.sym} 3150 -470 0 0 {name=l429 sig_type=std_logic lab=GDB}
C {lab_pin.sym} 3130 -500 0 0 {name=l430 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3300 -500 0 0 {name=MSDA W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3320 -530 0 0 {name=l431 sig_type=std_logic lab=GDA}
C {lab_pin.sym} 3280 -500 0 0 {name=l432 sig_type=std_logic lab=PS}
C {lab_pin.sym} 3320 -470 0 0 {name=l433 sig_type=std_logic lab=VD}
C {lab_pin.sym} 3320 -500 0 0 {name=l434 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_03v3_nvt.sym} 3450 -500 0 0 {name=MSDB W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_03v3_nvt spiceprefix=X}
C {lab_pin.sym} 3470 -530 0 0 {name=l435 sig_type=std_logic lab=GDB}
C {lab_pin.sym} 3430 -500 0 0 {name=l436 sig_type=std_logic lab=PS}
C {lab_pin.sym} 3470 -470 0 0 {name=l437 sig_type=std_logic lab=VD}
C {lab_pin.sym} 3470 -500 0 0 {name=l438 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 -300 0 0 {name=MDA W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2720 -330 0 0 {name=l439 sig_type=std_logic lab=AGC}
C {lab_pin.sym} 2680 -300 0 0 {name=l440 sig_type=std_logic lab=GDA}
C {lab_pin.sym} 2720 -270 0 0 {name=l441 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2720 -300 0 0 {name=l442 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2850 -300 0 0 {name=MDB W=8 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2870 -330 0 0 {name=l443 sig_type=std_logic lab=AGC}
C {lab_pin.sym} 2830 -300 0 0 {name=l444 sig_type=std_logic lab=GDB}
C {lab_pin.sym} 2870 -270 0 0 {name=l445 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2870 -300 0 0 {name=l446 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -300 0 0 {name=MPC W=1 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -330 0 0 {name=l447 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2980 -300 0 0 {name=l448 sig_type=std_logic lab=AGC}
C {lab_pin.sym} 3020 -270 0 0 {name=l449 sig_type=std_logic lab=AGC}
C {lab_pin.sym} 3020 -300 0 0 {name=l450 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3150 -300 0 0 {name=MPX W=7 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3170 -330 0 0 {name=l451 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3130 -300 0 0 {name=l452 sig_type=std_logic lab=AGC}
C {lab_pin.sym} 3170 -270 0 0 {name=l453 sig_type=std_logic lab=NY}
C {lab_pin.sym} 3170 -300 0 0 {name=l454 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 -300 0 0 {name=MNY W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 -330 0 0 {name=l455 sig_type=std_logic lab=NY}
C {lab_pin.sym} 3280 -300 0 0 {name=l456 sig_type=std_logic lab=NY}
C {lab_pin.sym} 3320 -270 0 0 {name=l457 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3320 -300 0 0 {name=l458 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3450 -300 0 0 {name=MNX W=2 L=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3470 -330 0 0 {name=l459 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 3430 -300 0 0 {name=l460 sig_type=std_logic lab=NY}
C {lab_pin.sym} 3470 -270 0 0 {name=l461 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3470 -300 0 0 {name=l462 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 3600 -300 0 0 {name=RB1 L=35 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -330 0 0 {name=l463 sig_type=std_logic lab=NB}
C {lab_pin.sym} 3600 -270 0 0 {name=l464 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 3580 -300 0 0 {name=l465 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -570 0 0 {name=p110 lab=AGC}
T {I/Q amplitude control. Detectors MDA/MDB (weak inversion) take the limiter input D3A/D3B through CDA/CDB, biased at VD (the diode MDD, four copies of a detector, fed with four times MN1's share of NB through MPR/MPD: its own offset is halved). Their current, 2 I0 cosh(v/nUT), meets the other amplifier's on the shared pin AGC, so the sum (I^2 + Q^2) has no ripple at 2f. MPA sources 2.3 I0: the excess above it flows in MPC, is mirrored (MPX, MNY, MNX) and pulled from NB1, the gate of stage 1's tail MT1 behind RB1; CNB1 with RB1 (about 160 ns) filters what is left of the 2f ripple when the two cells' detectors are mismatched. The loop gain is held at one by stage 1's gain rather than by the limiter, so the outputs stay near sine. MSDA/MSDB hold the detector gates at VD during the power-on reset} 2600 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 200 0 0 {name=MI1P W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l501 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 200 0 0 {name=l502 sig_type=std_logic lab=P}
C {lab_pin.sym} 1620 230 0 0 {name=l503 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1620 200 0 0 {name=l504 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 350 0 0 {name=MI1N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 320 0 0 {name=l505 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1580 350 0 0 {name=l506 sig_type=std_logic lab=P}
C {lab_pin.sym} 1620 380 0 0 {name=l507 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1620 350 0 0 {name=l508 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1750 200 0 0 {name=MI2P W=2 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 170 0 0 {name=l509 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1730 200 0 0 {name=l510 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1770 230 0 0 {name=l511 sig_type=std_logic lab=PS}
C {lab_pin.sym} 1770 200 0 0 {name=l512 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 350 0 0 {name=MI2N W=1 L=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1770 320 0 0 {name=l513 sig_type=std_logic lab=PS}
C {lab_pin.sym} 1730 350 0 0 {name=l514 sig_type=std_logic lab=PN}
C {lab_pin.sym} 1770 380 0 0 {name=l515 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1770 350 0 0 {name=l516 sig_type=std_logic lab=VSS}
T {reset edge: two inverters square P (the CPOR-RPOR decay) into PS, which drives every reset switch: full gate drive while it holds, a clean release about 0.7 us after the supply ramp (RPOR 350 um: long enough at ss, VC 0.5 for the sections' own DC to settle)} 1550 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3750 -300 0 0 {name=CNB1 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 3750 -330 0 0 {name=l601 sig_type=std_logic lab=NB1}
C {lab_pin.sym} 3750 -270 0 0 {name=l602 sig_type=std_logic lab=VSS}
