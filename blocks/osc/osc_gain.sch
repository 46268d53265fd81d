v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_gain: AC coupling (CC1, RB1 to the replica trip point VT), three CMOS inverters (hard limiting), capacitive attenuator CC2:CS2 biased at VM (replica IVB), IVB driver B2} 0 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -400 0 0 {name=CC1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=IN}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=G1}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -400 0 0 {name=RB1 L=400 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -430 0 0 {name=l3 sig_type=std_logic lab=G1}
C {lab_pin.sym} 100 -370 0 0 {name=l4 sig_type=std_logic lab=VT}
C {lab_pin.sym} 80 -400 0 0 {name=l5 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 250 -450 0 0 {name=MREFP W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -480 0 0 {name=l6 sig_type=std_logic lab=VT}
C {lab_pin.sym} 230 -450 0 0 {name=l7 sig_type=std_logic lab=VT}
C {lab_pin.sym} 270 -420 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 270 -450 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 250 -350 0 0 {name=MREFN W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 270 -380 0 0 {name=l10 sig_type=std_logic lab=VT}
C {lab_pin.sym} 230 -350 0 0 {name=l11 sig_type=std_logic lab=VT}
C {lab_pin.sym} 270 -320 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 270 -350 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 450 -450 0 0 {name=MI1P W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -480 0 0 {name=l14 sig_type=std_logic lab=G2}
C {lab_pin.sym} 430 -450 0 0 {name=l15 sig_type=std_logic lab=G1}
C {lab_pin.sym} 470 -420 0 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 470 -450 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 450 -350 0 0 {name=MI1N W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 470 -380 0 0 {name=l18 sig_type=std_logic lab=G2}
C {lab_pin.sym} 430 -350 0 0 {name=l19 sig_type=std_logic lab=G1}
C {lab_pin.sym} 470 -320 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 470 -350 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 650 -450 0 0 {name=MI2P W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -480 0 0 {name=l22 sig_type=std_logic lab=G3}
C {lab_pin.sym} 630 -450 0 0 {name=l23 sig_type=std_logic lab=G2}
C {lab_pin.sym} 670 -420 0 0 {name=l24 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 670 -450 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 650 -350 0 0 {name=MI2N W=4 L=0.5 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 670 -380 0 0 {name=l26 sig_type=std_logic lab=G3}
C {lab_pin.sym} 630 -350 0 0 {name=l27 sig_type=std_logic lab=G2}
C {lab_pin.sym} 670 -320 0 0 {name=l28 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 670 -350 0 0 {name=l29 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 -450 0 0 {name=MI3P W=4 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 -480 0 0 {name=l30 sig_type=std_logic lab=G4}
C {lab_pin.sym} 830 -450 0 0 {name=l31 sig_type=std_logic lab=G3}
C {lab_pin.sym} 870 -420 0 0 {name=l32 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 870 -450 0 0 {name=l33 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 -350 0 0 {name=MI3N W=4 L=0.5 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 -380 0 0 {name=l34 sig_type=std_logic lab=G4}
C {lab_pin.sym} 830 -350 0 0 {name=l35 sig_type=std_logic lab=G3}
C {lab_pin.sym} 870 -320 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 870 -350 0 0 {name=l37 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 -400 0 0 {name=CC2 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 1050 -430 0 0 {name=l38 sig_type=std_logic lab=G4}
C {lab_pin.sym} 1050 -370 0 0 {name=l39 sig_type=std_logic lab=H1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1150 -400 0 0 {name=CS2 model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1150 -430 0 0 {name=l40 sig_type=std_logic lab=H1}
C {lab_pin.sym} 1150 -370 0 0 {name=l41 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 1250 -400 0 0 {name=RB2 L=70 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 1250 -430 0 0 {name=l42 sig_type=std_logic lab=H1}
C {lab_pin.sym} 1250 -370 0 0 {name=l43 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1230 -400 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -450 0 0 {name=MBRL W=300 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -480 0 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1430 -450 0 0 {name=l46 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1470 -420 0 0 {name=l47 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1470 -450 0 0 {name=l48 sig_type=std_logic lab=VM}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1450 -350 0 0 {name=MBRD W=300 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1470 -380 0 0 {name=l49 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1430 -350 0 0 {name=l50 sig_type=std_logic lab=VM}
C {lab_pin.sym} 1470 -320 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1470 -350 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -450 0 0 {name=MB2L W=300 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 -480 0 0 {name=l53 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1630 -450 0 0 {name=l54 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1670 -420 0 0 {name=l55 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1670 -450 0 0 {name=l56 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1650 -350 0 0 {name=MB2D W=300 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1670 -380 0 0 {name=l57 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 1630 -350 0 0 {name=l58 sig_type=std_logic lab=H1}
C {lab_pin.sym} 1670 -320 0 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1670 -350 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -650 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -570 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -530 0 0 {name=p4 lab=OUT}
