* APF test fixture (bench side: ideal sources and load are allowed here).
* Parameters come from napto: vdd_v (supply), vcm (input bias), vamp/fin (tran stimulus), cl (load).
VDD vdd 0 {vdd_v}
VSS vss 0 0
VC vc 0 0.7
VIN in 0 dc {vcm} ac 1 sin({vcm} {vamp} {fin})
XDUT vdd vss in vc out apf
CL out 0 {cl}
