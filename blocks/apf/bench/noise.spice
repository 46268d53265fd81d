* Output noise density at f_noise per VC (.noise, input source VIN), with the supply applied
* across the block's supply pins at that VC's operating point (vsup).
.control
foreach v $vcs
  alter vc dc=$v
  op
  let vs = v(vdd) - v(vss)
  set vsup_op = "$&vs"
  destroy all
  noise v(out) vin dec 10 $f_noise $f_noise_hi
  setplot previous
  let onv = onoise_spectrum[0]
  let fn = frequency[0]
  echo "RES vc=$v f=$&fn vsup=$vsup_op onoise=$&onv"
  unset vsup_op
  destroy all
end
.endc
