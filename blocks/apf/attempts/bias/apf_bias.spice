** apf with a well-bias generator on the isolated p-well BP (deep n-well) of M2.
** Made by make_netlist.py from blocks/apf/apf.spice: XM1 has its own width apf_w1,
** XM2's bulk is BP, R1 has 13 units, the bias devices follow XRD_2.
.subckt apf VDD VSS IN VC OUT
*.iopin VDD
*.iopin VSS
*.ipin IN
*.ipin VC
*.opin OUT
XM1 VDD VDD X X sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_w1' nf='apf_nf1' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XM2 X Y VSS BP sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='apf_wb' nf='apf_nfb' ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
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
XR1_13 OUT r1n12 VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XRD_1 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
XRD_2 VSS VSS VSS sky130_fd_pr__res_high_po_1p41 L='apf_ru' mult=1 m=1
* ---- well-bias generator of BP ----
* replica of the buffer at 1/N: XMR1 (load) and XMR2 (in well BP, gate = drain as the VCR makes Y = X)
XMR1 VDD VDD XR XR sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='bw_r1' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMR2 XR XR VSS BP sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='bw_r2' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* sense device: copies the replica current (same well BP) and draws it from BP
XMN BP XR VSS BP sky130_fd_pr__nfet_01v8_lvt L='apf_lb' W='bw_n' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
* reference current (VDD - Vsg)/R in a PMOS diode, mirrored into BP by XMPO
XMPR G G VDD VDD sky130_fd_pr__pfet_01v8_lvt L='bl_p' W='bw_pr' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMPO BP G VDD VDD sky130_fd_pr__pfet_01v8_lvt L='bl_p' W='bw_po' nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XRB_1 G rbn1 VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1
XRB_2 rbn1 rbn2 VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1
XRB_3 rbn2 rbn3 VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1
XRB_4 rbn3 rbn4 VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1
XRB_5 rbn4 rbn5 VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1
XRB_6 rbn5 rbn6 VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1
XRB_7 rbn6 rbn7 VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1
XRB_8 rbn7 VSS VSS sky130_fd_pr__res_high_po_0p35 L='bl_r' mult=1 m=1
* dominant pole of the loop and AC ground of the well
XCB BP VSS sky130_fd_pr__cap_mim_m3_1 W='bc_w' L='bc_w' MF=1 m=1
.ends
