* Start-up and supply step of apf_chosen's well bias, tt, 27 C.
*   VDD ramps 0 -> 0.9 V in tramp, steps to 0.945 V at 40 us and back to 0.9 V at 70 us.
*   run from this folder:  taskset -c 2,3,4,5 ngspice -b bench_tran.spice   (tramp = 1 us and 10 us)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include apf_chosen.spice
.include apf_chosen_params.spice
.param tramp=1u
VDD vdd 0 pwl(0 0 'tramp' 0.9 40u 0.9 40.01u 0.945 70u 0.945 70.01u 0.9 100u 0.9)
VSS vss 0 0
VC vc 0 0.7
VIN in 0 pwl(0 0 'tramp' 0.45)
XDUT vdd vss in vc out apf
CL out 0 50f
.control
foreach tr 1u 10u
  alterparam tramp = $tr
  reset
  tran 20n 100u 0 20n uic
  let idd = -i(vdd)*1e6
  echo "tramp = $tr"
  meas tran bp_39u find v(xdut.bp) at=39u
  meas tran bp_69u find v(xdut.bp) at=69u
  meas tran bp_99u find v(xdut.bp) at=99u
  meas tran idd_39u find idd at=39u
  meas tran idd_69u find idd at=69u
  meas tran idd_99u find idd at=99u
  meas tran bp_max max v(xdut.bp) from=0 to=40u
  meas tran t_bpmax when v(xdut.bp)=bp_max cross=1
  meas tran t_in when v(xdut.bp)=bp_39u cross=1
  meas tran idd_max max idd from=1n to=40u
end
.endc
.end
