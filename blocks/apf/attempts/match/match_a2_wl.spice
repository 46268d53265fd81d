* Attempt 2: VCR W/L lowered 1.78 -> 1.36 at about the same area: 9 x 11.0/0.9 um (89 um2), band at higher VC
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
XM3I y3s8 VC X VSS sky130_fd_pr__nfet_03v3_nvt L='apf_lr' W='apf_wr' nf='apf_nfr' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XC1 Y IN sky130_fd_pr__cap_mim_m3_1 W='apf_cw' L='apf_cw' MF=1 m=1
XC2 X OUT sky130_fd_pr__cap_mim_m3_1 W='apf_cl' L='apf_cl' MF=1 m=1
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
XRB_1 VDD bt1 VSS sky130_fd_pr__res_high_po_0p35 L='apf_rbl' mult=1 m=1
XRB_2 bt1 bt2 VSS sky130_fd_pr__res_high_po_0p35 L='apf_rbl' mult=1 m=1
XRB_3 bt2 BP VSS sky130_fd_pr__res_high_po_0p35 L='apf_rbl' mult=1 m=1
XRB_4 BP bb1 VSS sky130_fd_pr__res_high_po_0p35 L='apf_rbl' mult=1 m=1
XRB_5 bb1 VSS VSS sky130_fd_pr__res_high_po_0p35 L='apf_rbl' mult=1 m=1
.ends
