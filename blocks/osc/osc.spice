** generated from osc.sch by `make netlist` (xschem): do not edit
.subckt osc VDD VSS VC OUTI OUTQ
*.iopin VDD
*.iopin VSS
*.ipin VC
*.opin OUTI
*.opin OUTQ
XS1 VDD VSS A1 VC OUTI apf
XB1 VDD VSS OUTI B1 osc_buf
XS2 VDD VSS B1 VC OUTQ apf
XG VDD VSS OUTQ A1 osc_gain
.ends

* expanding   symbol:  apf/apf.sym # of pins=5
** sym_path: /work/main/blocks/apf/apf.sym
** generated from osc.sch by `make netlist` (xschem): do not edit
.subckt apf VDD VSS IN VC OUT
*.iopin VDD
*.iopin VSS
*.ipin IN
*.ipin VC
*.opin OUT
XM1 VDD VDD X X sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_wb' nf='apf_nfb' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 X Y VSS VSS sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_wb' nf='apf_nfb' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 Y VC X VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 Y IN sky130_fd_pr__cap_mim_m3_1 W='apf_cw' L='apf_cw' MF=1 m=1
XR2_1 r2n1 X VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR2_2 r2n2 r2n1 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR2_3 r2n3 r2n2 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR2_4 OUT r2n3 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_1 r1n1 IN VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_2 r1n2 r1n1 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_3 r1n3 r1n2 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_4 r1n4 r1n3 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_5 r1n5 r1n4 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_6 r1n6 r1n5 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_7 r1n7 r1n6 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_8 r1n8 r1n7 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_9 r1n9 r1n8 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_10 r1n10 r1n9 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_11 r1n11 r1n10 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_12 r1n12 r1n11 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_13 r1n13 r1n12 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_14 r1n14 r1n13 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_15 r1n15 r1n14 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_16 r1n16 r1n15 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_17 r1n17 r1n16 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_18 r1n18 r1n17 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_19 r1n19 r1n18 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_20 r1n20 r1n19 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_21 r1n21 r1n20 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_22 r1n22 r1n21 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_23 r1n23 r1n22 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR1_24 OUT r1n23 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XRD_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XRD_2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
.ends


* expanding   symbol:  osc/osc_buf.sym # of pins=4
** sym_path: /work/main/blocks/osc/osc_buf.sym
** generated from osc.sch by `make netlist` (xschem): do not edit
.subckt osc_buf VDD VSS IN OUT
*.iopin VDD
*.iopin VSS
*.ipin IN
*.opin OUT
XM1L VDD VDD OUT OUT sky130_fd_pr__nfet_01v8_lvt L=0.35 W=150 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1D OUT IN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=150 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends


* expanding   symbol:  osc/osc_gain.sym # of pins=4
** sym_path: /work/main/blocks/osc/osc_gain.sym
** generated from osc.sch by `make netlist` (xschem): do not edit
.subckt osc_gain VDD VSS IN OUT
*.iopin VDD
*.iopin VSS
*.ipin IN
*.opin OUT
XCC1 IN G1 sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XRB1 VT G1 VSS sky130_fd_pr__res_high_po_1p41 L=400 mult=1 m=1
XMREFP VDD VT VT VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMREFN VT VT VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMI1P VDD G1 G2 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMI1N G2 G1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMI2P VDD G2 G3 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMI2N G3 G2 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMI3P VDD G3 G4 VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XMI3N G4 G3 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=8 m=8
XCC2 G4 H1 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
XCS2 H1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
XRB2 VM H1 VSS sky130_fd_pr__res_xhigh_po_0p35 L=70 mult=1 m=1
XMBRL VDD VDD VM VM sky130_fd_pr__nfet_01v8_lvt L=0.35 W=300 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMBRD VM VM VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=300 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB2L VDD VDD OUT OUT sky130_fd_pr__nfet_01v8_lvt L=0.35 W=300 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMB2D OUT H1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=300 nf=2 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends

