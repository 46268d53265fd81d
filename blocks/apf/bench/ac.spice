* Small-signal gain and phase per VC, written as curves ac_vc<VC> (freq, dB, degrees).
.control
set wr_singlescale
set wr_vecnames
foreach v $vcs
  alter vc dc=$v
  ac dec $ppd $fstart $fstop
  let gdb = db(v(out))
  let phdeg = 180/pi*cph(v(out))
  wrdata ac_vc$v gdb phdeg
  echo "RES vc=$v file=ac_vc$v"
  destroy
end
.endc
