v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_bias: tail reference NB (xhigh-po resistor into a diode-connected lvt nfet) and the input-pair gate bias VB (divider, 2/3 VDD... 0.63 V); both bypassed by MiM caps. One per amplifier: a shared bias couples the two amplifiers (measured: 3 deg quadrature error at 16 MHz)} 0 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 0 -400 0 0 {name=RREF L=8 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -370 0 0 {name=l2 sig_type=std_logic lab=NB}
C {lab_pin.sym} -20 -400 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 150 -400 0 0 {name=MREF W=4 L=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 170 -430 0 0 {name=l4 sig_type=std_logic lab=NB}
C {lab_pin.sym} 130 -400 0 0 {name=l5 sig_type=std_logic lab=NB}
C {lab_pin.sym} 170 -370 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 -400 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -400 0 0 {name=RV1 L=12 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -430 0 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -370 0 0 {name=l9 sig_type=std_logic lab=VB}
C {lab_pin.sym} 280 -400 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 300 -250 0 0 {name=RV2 L=28 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -280 0 0 {name=l11 sig_type=std_logic lab=VB}
C {lab_pin.sym} 300 -220 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 -250 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 450 -400 0 0 {name=CVB model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 450 -430 0 0 {name=l14 sig_type=std_logic lab=VB}
C {lab_pin.sym} 450 -370 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 550 -400 0 0 {name=CNB model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} 550 -430 0 0 {name=l16 sig_type=std_logic lab=NB}
C {lab_pin.sym} 550 -370 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -850 0 0 {name=p18 lab=VDD}
C {iopin.sym} -300 -810 0 0 {name=p19 lab=VSS}
C {opin.sym} -300 -770 0 0 {name=p20 lab=NB}
C {opin.sym} -300 -730 0 0 {name=p21 lab=VB}
