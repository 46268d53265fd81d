* Operating point per VC: supply current, the supply applied across the block's
* supply pins (V(VDD) - V(VSS)), node voltages, and the small-signal
* values `napto fit` turns into Rmos, RO and k; then AC points at f_probes
* with the internal nodes Y and X probed, from which napto solves the nodal
* equations (least squares over the probes) for the effective capacitances at
* Y and X and the buffer's own delay (overlap and Miller included: the BSIM
* operating-point capacitances leave the overlaps out).
.control
foreach v $vcs
  alter vc dc=$v
  op
  let idd = -i(vdd)
  let vsup = v(vdd) - v(vss)
  let vx = v(xdut.x)
  let vy = v(xdut.y)
  let vo = v(out)
  let gds3 = @m.xdut.xm3.msky130_fd_pr__nfet_03v3_nvt[gds]
  let vth3 = @m.xdut.xm3.msky130_fd_pr__nfet_03v3_nvt[vth]
  let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let gm2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
  let vth2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vth]
  echo "RES vc=$v idd=$&idd vsup=$&vsup vx=$&vx vy=$&vy vout=$&vo gds3=$&gds3 vth3=$&vth3 gm1=$&gm1 gds1=$&gds1 gm2=$&gm2 gds2=$&gds2 vth2=$&vth2"
  foreach fq $f_probes
  ac lin 1 $fq $fq
  let yr = real(v(xdut.y))
  let yi = imag(v(xdut.y))
  let xr = real(v(xdut.x))
  let xi = imag(v(xdut.x))
  let or = real(v(out))
  let oi = imag(v(out))
  echo "RES vc=$v f=$fq yr=$&yr yi=$&yi xr=$&xr xi=$&xi or=$&or oi=$&oi"
  end
  destroy all
end
.endc
