* Small-signal gain and phase per VC, written as curves ac_vc<VC> (freq, dB, degrees), with
* the supply applied across the block's supply pins at that VC's operating point (vsup).
.control
set wr_singlescale
set wr_vecnames
foreach v $vcs
  alter vc dc=$v
  op
  let vs = v(vdd) - v(vss)
  set vsup_op = "$&vs"
  destroy all
  ac dec $ppd $fstart $fstop
  let gdb = db(v(out))
  let phdeg = 180/pi*cph(v(out))
  wrdata ac_vc$v gdb phdeg
  echo "RES vc=$v vsup=$vsup_op file=ac_vc$v"
  unset vsup_op
  destroy
end
.endc
