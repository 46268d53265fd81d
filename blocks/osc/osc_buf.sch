v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {osc_buf: inverting voltage buffer between the sections (two nfet_01v8_lvt, load bulk tied to its source X in an isolated p-well), as in apf} 0 -700 0 0 0.35 0.35 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -400 0 0 {name=M1L W=150 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -430 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -370 0 0 {name=l3 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 20 -400 0 0 {name=l4 sig_type=std_logic lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -300 0 0 {name=M1D W=150 L=0.35 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 0 {name=l5 sig_type=std_logic lab=OUT}
C {lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=IN}
C {lab_pin.sym} 20 -270 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -300 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {iopin.sym} -300 -650 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 -610 0 0 {name=p2 lab=VSS}
C {ipin.sym} -300 -570 0 0 {name=p3 lab=IN}
C {opin.sym} -300 -530 0 0 {name=p4 lab=OUT}
