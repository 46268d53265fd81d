* lvs_device_mismatch, side B: the same two nfets and one extra, M3 (gate on VDD: not parallel to M1)
.subckt TOP A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM2 VDD VDD Y Y sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM3 Y VDD VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
.ends
