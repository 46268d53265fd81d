* Start-up and supply step of apf with its well bias (apf_l2_beta by default), tt, 27 C.
*   VDD ramps 0 -> 0.9 V in tramp (1 us; 10 us: edit .param tramp), steps to 0.945 V at 40 us, back at 70 us.
*   run from this folder: taskset -c 2,3 ngspice -b bench_tran.spice   (prints V(BP), Idd at each phase)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include apf_l2_beta.spice
.include apf_l2_beta_params.spice
.param tramp=1u
VDD vdd 0 pwl(0 0 'tramp' 0.9 40u 0.9 40.01u 0.945 70u 0.945 70.01u 0.9 100u 0.9)
VSS vss 0 0
VC vc 0 0.7
VIN in 0 pwl(0 0 'tramp' 0.45)
XDUT vdd vss in vc out apf
CL out 0 50f
.control
tran 20n 100u 0 20n uic
let idd = -i(vdd)*1e6
meas tran bp_5u find v(xdut.bp) at=5u
meas tran bp_15u find v(xdut.bp) at=15u
meas tran bp_39u find v(xdut.bp) at=39u
meas tran bp_69u find v(xdut.bp) at=69u
meas tran bp_99u find v(xdut.bp) at=99u
meas tran idd_39u find idd at=39u
meas tran idd_69u find idd at=69u
meas tran idd_99u find idd at=99u
meas tran bp_max max v(xdut.bp) from=0 to=100u
meas tran t_in when v(xdut.bp)=0.95*bp_39u cross=1
.endc
.end
