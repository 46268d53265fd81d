* Operating point per VC: supply current, node voltages, and the small-signal
* values `napto fit` turns into Rmos, RO, k and the parasitic capacitances.
.control
foreach v $vcs
  alter vc dc=$v
  op
  let idd = -i(vdd)
  let vsup = v(vdd)
  let vx = v(xdut.x)
  let vy = v(xdut.y)
  let vo = v(out)
  let gds3 = @m.xdut.xm3.msky130_fd_pr__nfet_03v3_nvt[gds]
  let cgd3 = @m.xdut.xm3.msky130_fd_pr__nfet_03v3_nvt[cgd]
  let cgs3 = @m.xdut.xm3.msky130_fd_pr__nfet_03v3_nvt[cgs]
  let vth3 = @m.xdut.xm3.msky130_fd_pr__nfet_03v3_nvt[vth]
  let gm1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[gds]
  let cgg1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let cgd1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[cgd]
  let cbd1 = @m.xdut.xm1.msky130_fd_pr__nfet_01v8_lvt[capbd]
  let gm2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gds2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[gds]
  let cgg2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[cgg]
  let cgd2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[cgd]
  let cbd2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[capbd]
  let vth2 = @m.xdut.xm2.msky130_fd_pr__nfet_01v8_lvt[vth]
  echo "RES vc=$v idd=$&idd vdd=$&vsup vx=$&vx vy=$&vy vout=$&vo gds3=$&gds3 cgd3=$&cgd3 cgs3=$&cgs3 vth3=$&vth3 gm1=$&gm1 gds1=$&gds1 cgg1=$&cgg1 cgd1=$&cgd1 cbd1=$&cbd1 gm2=$&gm2 gds2=$&gds2 cgg2=$&cgg2 cgd2=$&cgd2 cbd2=$&cbd2 vth2=$&vth2"
end
.endc
