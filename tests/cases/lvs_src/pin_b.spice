* lvs_pin_mismatch, side B: the same devices, one extra port EN (unconnected)
.subckt TOP A Y VDD VSS EN
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM2 VDD VDD Y Y sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
.ends
