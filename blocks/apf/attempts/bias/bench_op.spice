* DC operating point of apf with its well bias, one process corner per run:
*   sed "s/CORNER/tt/; s#NETLIST#apf_bias.spice#; s#PARAMS#apf_bias_params.spice#" bench_op.spice > run.spice
* prints one "OP" line per (temperature, VDD): supply current, buffer current, V(BP), V(X), gm, gds, k, RO,
* the well's junction current, and the shift of V(BP) and of the buffer current when a current equal to
* the junction current is added at BP (the junction current doubled).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.include NETLIST
.include PARAMS
.param ijx=0
VDD vdd 0 0.9
VSS vss 0 0
VC vc 0 0.7
VIN in 0 0.45
XDUT vdd vss in vc out apf
CL out 0 50f
.control
foreach cond -40:0.9 27:0.9 85:0.9 27:0.855 27:0.945
  let dummy = 0
  strcmp x $cond "-40:0.9"
  if $x = 0
    option temp=-40
    alter vdd dc=0.9
  end
  strcmp x $cond "27:0.9"
  if $x = 0
    option temp=27
    alter vdd dc=0.9
  end
  strcmp x $cond "85:0.9"
  if $x = 0
    option temp=85
    alter vdd dc=0.9
  end
  strcmp x $cond "27:0.855"
  if $x = 0
    option temp=27
    alter vdd dc=0.855
  end
  strcmp x $cond "27:0.945"
  if $x = 0
    option temp=27
    alter vdd dc=0.945
  end
  alter vin dc=0.45
  alter @i.xdut.ijx[dc]=0
  op
  let idd = -i(vdd)*1e6
  let ib = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let vbp = v(xdut.bp)
  let vx = v(xdut.x)
  let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
  let gm2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
  let gds1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]*1e3
  let gds2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]*1e3
  let kk = gm2/gm1
  let ro = 1e3/(gm1+gds1+gds2)
  let ipo = abs(@m.xdut.xmpo.msky130_fd_pr__pfet_01v8_lvt[id])*1e9
  let imn = @m.xdut.xmn.msky130_fd_pr__nfet_01v8_lvt[id]*1e9
  let ij = ipo - imn
  let ir = @m.xdut.xmr2.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  echo "OP CORNER T,VDD=$cond ipo_nA=$&ipo idd=$&idd ibuf=$&ib vbp=$&vbp vx=$&vx gm2=$&gm2 gm1=$&gm1 k=$&kk ro=$&ro gds1=$&gds1 gds2=$&gds2 ij_nA=$&ij irep=$&ir"
  let ijd = ij*1e-9
  set s_vbp = $&vbp
  set s_ib = $&ib
  alter @i.xdut.ijx[dc]=$&ijd
  op
  let dvbp = (v(xdut.bp) - $s_vbp)*1e3
  let dib = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6/$s_ib - 1)*100
  echo "SENS CORNER T,VDD=$cond dvbp_mV=$&dvbp dibuf_pct=$&dib"
end
.endc
.end
