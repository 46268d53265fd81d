* DC operating point of apf_chosen's well bias: the conditions of the full set's process/temperature/supply
* (VC 0.7 V). Per line: Idd, buffer current, V(BP), V(X), V(GF), follower / sink / pull-down current, junction
* current the bias drives into the well BP (Ij = Ifollower - Isink - Ipulldown), reference, replica.
*   run from this folder:  taskset -c 2,3,4,5 ngspice -b bench_op.spice
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include apf_chosen.spice
.include apf_chosen_params.spice
VDD vdd 0 0.9
VSS vss 0 0
VC vc 0 0.7
VIN in 0 0.45
XDUT vdd vss in vc out apf
CL out 0 50f
.control
foreach t -40 27 85
  option temp=$t
  op
  let idd=-i(vdd)*1e6
  let ib=@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let ifo=@m.xdut.xmf.msky130_fd_pr__nfet_03v3_nvt[id]*1e6
  let isk=@m.xdut.xms.msky130_fd_pr__nfet_03v3_nvt[id]*1e6
  let ipd=@m.xdut.xmd.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let ij=(ifo-isk-ipd)*1e3
  echo "OP T=$t idd=$&idd ib=$&ib bp=$&v(xdut.bp) x=$&v(xdut.x) gf=$&v(xdut.gf) ifol=$&ifo isink=$&isk ipd=$&ipd ij_nA=$&ij"
  destroy all
end
.endc
.end
