** generated from osc.sch by `make netlist` (xschem): do not edit
.subckt osc VDD VSS VC OUTI OUTQ
*.iopin VDD
*.iopin VSS
*.ipin VC
*.opin OUTI
*.opin OUTQ
XS1 VDD VSS A1 VC OUTI apf
XB VDD VSS OUTI RB B1 RB VC AGC osc_amp
XS2 VDD VSS B1 VC OUTQ apf
XG VDD VSS RG OUTQ A1 RG VC AGC osc_amp
.ends

* expanding   symbol:  apf/apf.sym # of pins=5
** sym_path: blocks/apf/apf.sym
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


* expanding   symbol:  osc/osc_amp.sym # of pins=8
** sym_path: blocks/osc/osc_amp.sym
** generated from osc.sch by `make netlist` (xschem): do not edit
.subckt osc_amp VDD VSS INP INN OUT REF VC AGC
*.iopin VDD
*.iopin VSS
*.ipin INP
*.ipin INN
*.opin OUT
*.opin REF
*.ipin VC
*.iopin AGC
XBIAS VDD VSS NB VB osc_bias
XRM1 REF VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=24 mult=1 m=1
XRM2 VSS REF VSS sky130_fd_pr__res_xhigh_po_0p35 L=20 mult=1 m=1
XCM REF VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCCA YA GA sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XCCB YB GB sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XRGA GA VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=150 mult=1 m=1
XRGB GB VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=150 mult=1 m=1
XRL1A D1A VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=4.33 mult=1 m=1
XRL1B D1B VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=4.33 mult=1 m=1
XM1A D1A GA T1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM1B D1B GB T1 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT1 T1 NB1 VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
XRL2A D2A VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=4.33 mult=1 m=1
XRL2B D2B VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=4.33 mult=1 m=1
XM2A D2A D1A T2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2B D2B D1B T2 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT2 T2 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
XRL3A D3A VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.33 mult=1 m=1
XRL3B D3B VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.33 mult=1 m=1
XM3A D3A G3A T3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3B D3B G3B T3 VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMT3 T3 NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=3 m=3
XRLLA DLA VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.4 mult=1 m=1
XRLLB DLB VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=2.4 mult=1 m=1
XMLA DLA D3A TL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMLB DLB D3B TL VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=20 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMTL TL NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMF X DLB OUT VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMFS OUT X VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCC3A D2B G3A sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XCC3B D2A G3B sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
XRG3A G3A CM2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=220 mult=1 m=1
XRG3B G3B CM2 VSS sky130_fd_pr__res_xhigh_po_0p35 L=220 mult=1 m=1
XRCMA CM2 D2A VSS sky130_fd_pr__res_xhigh_po_0p35 L=140 mult=1 m=1
XRCMB CM2 D2B VSS sky130_fd_pr__res_xhigh_po_0p35 L=140 mult=1 m=1
XCPOR VDD P sky130_fd_pr__cap_mim_m3_1 W=16 L=16 MF=1 m=1
XRPOR VSS P VSS sky130_fd_pr__res_xhigh_po_0p35 L=350 mult=1 m=1
XMSA GA PS VB VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSB GB PS VB VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS3 G3A PS G3B VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XVRA INP VC YA VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=3.25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XVRB INN VC YB VSS sky130_fd_pr__nfet_03v3_nvt L=0.9 W=3.25 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSYA INP PS YA VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSYB INN PS YB VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRFX X VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=4 mult=1 m=1
XMN1 PR NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=4 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPR PR PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=10 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPD VD PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=40 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDD VD VD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=4 m=4
XMPA AGC PR VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=23 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCDA D3A GDA sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
XCDB D3B GDB sky130_fd_pr__cap_mim_m3_1 W=6 L=6 MF=1 m=1
XRDA GDA VD VSS sky130_fd_pr__res_xhigh_po_0p35 L=600 mult=1 m=1
XRDB GDB VD VSS sky130_fd_pr__res_xhigh_po_0p35 L=600 mult=1 m=1
XMSDA GDA PS VD VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMSDB GDB PS VD VSS sky130_fd_pr__nfet_03v3_nvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDA AGC GDA VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMDB AGC GDB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=8 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPC AGC AGC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPX NY AGC VDD VDD sky130_fd_pr__pfet_01v8_lvt L=2 W=7 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNY NY NY VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNX NB1 NY VSS VSS sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRB1 NB1 NB VSS sky130_fd_pr__res_xhigh_po_0p35 L=35 mult=1 m=1
XMI1P PN P VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI1N PN P VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI2P PS PN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMI2N PS PN VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCNB1 NB1 VSS sky130_fd_pr__cap_mim_m3_1 W=20 L=20 MF=1 m=1
.ends


* expanding   symbol:  osc/osc_bias.sym # of pins=4
** sym_path: blocks/osc/osc_bias.sym
** generated from osc.sch by `make netlist` (xschem): do not edit
.subckt osc_bias VDD VSS NB VB
*.iopin VDD
*.iopin VSS
*.opin NB
*.opin VB
XRREF NB VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=8 mult=1 m=1
XMREF NB NB VSS VSS sky130_fd_pr__nfet_01v8_lvt L=1 W=4 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29' pd='2*int((nf+1)/2) * (W/nf + 0.29)'
+ ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRV1 VB VDD VSS sky130_fd_pr__res_xhigh_po_0p35 L=12 mult=1 m=1
XRV2 VSS VB VSS sky130_fd_pr__res_xhigh_po_0p35 L=28 mult=1 m=1
XCVB VB VSS sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XCNB NB VSS sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
.ends

