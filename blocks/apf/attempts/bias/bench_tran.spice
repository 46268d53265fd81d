* Start-up and loop settling of apf's well bias (idea C netlist by default; edit the .include lines):
*   VDD ramps 0 -> 0.9 V in 1 us, then steps 0.9 -> 0.945 V at 40 us and back at 70 us.
*   Printed: V(BP), V(X) and the buffer current at the end of each phase; the waveforms are written to tran.dat.
*   run: taskset -c 6,7 ngspice -b bench_tran.spice   (corner/temperature: edit the .lib line and .temp)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include apf_bias_m1bp.spice
.include apf_bias_params_m1bp.spice
VDD vdd 0 pwl(0 0 1u 0.9 40u 0.9 40.01u 0.945 70u 0.945 70.01u 0.9 100u 0.9)
VSS vss 0 0
VC vc 0 0.7
VIN in 0 dc 0 pwl(0 0 1u 0.45)
XDUT vdd vss in vc out apf
CL out 0 50f
.control
set wr_singlescale
set wr_vecnames
tran 20n 100u 0 20n uic
let ibuf = -i(vdd)
wrdata tran.dat v(vdd) v(xdut.bp) v(xdut.x) ibuf
meas tran bp_10u find v(xdut.bp) at=10u
meas tran bp_39u find v(xdut.bp) at=39u
meas tran bp_69u find v(xdut.bp) at=69u
meas tran bp_99u find v(xdut.bp) at=99u
meas tran idd_39u find ibuf at=39u
meas tran idd_69u find ibuf at=69u
meas tran idd_99u find ibuf at=99u
meas tran bp_max max v(xdut.bp) from=1u to=100u
meas tran t_settle when v(xdut.bp)=bp_39u cross=1
.endc
.end
