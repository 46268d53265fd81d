** generated from chosen/apf_chosen.sch by `make chosen-netlist` (xschem): do not edit
.subckt apf VDD VSS IN VC OUT
*.iopin VDD
*.iopin VSS
*.ipin IN
*.ipin VC
*.opin OUT
XM1 VDD VDD X X sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_wb' nf='apf_nfb' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 X Y VSS BP sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_wb' nf='apf_nfb' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3 Y VC y3s1 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3B y3s1 VC y3s2 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3C y3s2 VC y3s3 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3D y3s3 VC y3s4 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3E y3s4 VC y3s5 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3F y3s5 VC y3s6 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3G y3s6 VC y3s7 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3H y3s7 VC y3s8 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3I y3s8 VC y3s9 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3J y3s9 VC y3s10 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3K y3s10 VC y3s11 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3L y3s11 VC y3s12 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3M y3s12 VC y3s13 VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM3N y3s13 VC X VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 Y IN sky130_fd_pr__cap_mim_m3_1 W='apf_cw' L='apf_cw' MF=1 m=1
XC2 X OUT sky130_fd_pr__cap_mim_m3_1 W='apf_cl' L='apf_cl' MF=1 m=1
XRD_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XRD_2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR2_1 r2n1 X VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR2_2 r2n2 r2n1 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR2_3 r2n3 r2n2 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XR2_4 OUT r2n3 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XRP_1 Y xrpn1 VSS sky130_fd_pr__res_high_po_0p69 L='apf_rpl' mult=1 m=1
XRP_2 xrpn1 xrpn2 VSS sky130_fd_pr__res_high_po_0p69 L='apf_rpl' mult=1 m=1
XRP_3 xrpn2 xrpn3 VSS sky130_fd_pr__res_high_po_0p69 L='apf_rpl' mult=1 m=1
XRP_4 xrpn3 xrpn4 VSS sky130_fd_pr__res_high_po_0p69 L='apf_rpl' mult=1 m=1
XRP_5 xrpn4 xrpn5 VSS sky130_fd_pr__res_high_po_0p69 L='apf_rpl' mult=1 m=1
XRP_6 xrpn5 xrpn6 VSS sky130_fd_pr__res_high_po_0p69 L='apf_rpl' mult=1 m=1
XRP_7 xrpn6 xrpn7 VSS sky130_fd_pr__res_high_po_0p69 L='apf_rpl' mult=1 m=1
XRP_8 xrpn7 X VSS sky130_fd_pr__res_high_po_0p69 L='apf_rpl' mult=1 m=1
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
XMPR PG PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L='apf_blp' W='apf_bwpr' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPB NR PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L='apf_blp' W='apf_bwpr' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNR NR NR VSS VSS sky130_fd_pr__nfet_03v3_nvt L='apf_bln' W='apf_bwnr' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNK PG NR RS VSS sky130_fd_pr__nfet_03v3_nvt L='apf_bln' W='apf_bwnk' nf='apf_bnfk' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRR_1 RS xrrn1 VSS sky130_fd_pr__res_high_po_0p35 L='apf_brl' mult=1 m=1
XRR_2 xrrn1 xrrn2 VSS sky130_fd_pr__res_high_po_0p35 L='apf_brl' mult=1 m=1
XRR_3 xrrn2 xrrn3 VSS sky130_fd_pr__res_high_po_0p35 L='apf_brl' mult=1 m=1
XRR_4 xrrn3 VSS VSS sky130_fd_pr__res_high_po_0p35 L='apf_brl' mult=1 m=1
XMR1 VDD VDD XR XR sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_bwr' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPO GF PG VDD VDD sky130_fd_pr__pfet_01v8_lvt L='apf_blp' W='apf_bwpo' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR2 XR XR VSS BP sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_bwr' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN GF XR xmns1 BP sky130_fd_pr__nfet_01v8_lvt L='apf_bln2' W='apf_bwn' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMN2 xmns1 XR VSS BP sky130_fd_pr__nfet_01v8_lvt L='apf_bln2' W='apf_bwn' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XCG GF VSS sky130_fd_pr__cap_mim_m3_1 W='apf_bcg' L='apf_bcg' MF=1 m=1
XMF VDD GF BP VSS sky130_fd_pr__nfet_03v3_nvt L='apf_bln' W='apf_bwf' nf='apf_bnff' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPL PS PS VDD VDD sky130_fd_pr__pfet_01v8_lvt L='apf_blpi' W='apf_bwpi' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMS BP NR VSS VSS sky130_fd_pr__nfet_03v3_nvt L='apf_bln' W='apf_bws' nf='apf_bnfs' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPI PI GF PS VDD sky130_fd_pr__pfet_01v8_lvt L='apf_blpi' W='apf_bwpi' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMNI PI PI VSS VSS sky130_fd_pr__nfet_01v8_lvt L='apf_blni' W='apf_bwni' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD BP PI VSS VSS sky130_fd_pr__nfet_01v8_lvt L='apf_blni' W='apf_bwd' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
.ends
