* Output noise density at f_noise per VC (.noise, input source VIN).
.control
foreach v $vcs
  alter vc dc=$v
  noise v(out) vin dec 10 $f_noise $f_noise_hi
  setplot previous
  let onv = onoise_spectrum[0]
  let fn = frequency[0]
  echo "RES vc=$v f=$&fn onoise=$&onv"
  destroy all
end
.endc
