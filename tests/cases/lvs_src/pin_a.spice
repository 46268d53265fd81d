* lvs_pin_mismatch, side A: an inverter-like pair of kit nfets with ports A Y VDD VSS
.subckt TOP A Y VDD VSS
XM1 Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
XM2 VDD VDD Y Y sky130_fd_pr__nfet_01v8_lvt L=0.35 W=1 nf=1
.ends
