* Poles of the section's transfer IN -> OUT per VC (ngspice pole-zero analysis on the
* linearised circuit): an independent reading of the dominant pole that the AC rows fit.
.control
foreach v $vcs
  alter vc dc=$v
  op
  pz in 0 out 0 vol pol
  echo "RES vc=$v pz=done"
  print all
  destroy
end
.endc
