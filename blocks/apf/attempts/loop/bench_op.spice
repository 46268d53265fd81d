* DC operating point of apf with its well bias, one process corner per deck (run_op.py fills CORNER,
* NETLIST, PARAMS). One "OP" line per (T, VDD): T VDD Idd Ibuf V(BP) V(X) V(GF) Ifollower Isink Ij(BP) k
* Idd: the section's supply current [uA]; Ibuf: XM1's current [uA]; Ij: the net current the bias drives
* into BP, which is the well's junction current [nA]; k = gm2/gm1.
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include NETLIST
.include PARAMS
VDD vdd 0 0.9
VSS vss 0 0
VC vc 0 0.7
VIN in 0 0.45
XDUT vdd vss in vc out apf
CL out 0 50f
.control
* (run_op.py repeats this block for each (T, VDD) of the list, filling TEMP and VSUP)
BLOCK
.endc
.end
