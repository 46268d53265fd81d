* Independent measurement of the all-pass section's figures (tests/test_figures_apf.py).
* Written apart from the section's own benches: the kit's full model library (the test puts
* `.lib sky130.lib.spice <corner>` above this), its own bench, its own analyses and readings.
* The test sets above this: vdd_v, vcm, vamp, fin, cl (.param) and the control variables
* vcs (the VC grid), ppd (AC points per decade), fnoise, fnoise2 (two noise frequencies, the
* first is read), vscan (a fine VC grid for the THD tuning), tstep, tstop (transient).
*
* Per VC:   .op          supply current -i(VDD) and the supply node's voltage
*           .tf          small-signal DC gain v(out)/v(in) (no frequency sweep)
*           .ac          gain (dB) and continuous phase (deg), written as ind_ac_<VC>
*           .noise       output noise density at fnoise
*           .pz          the poles of IN -> OUT (the dominant one: where the phase row reads)
* Then:     the VC where the phase at fin crosses -90 degrees (that VC's -90 degree frequency
*           is fin), by linear interpolation on vscan; a transient there (vamp at fin) and
*           ngspice's own Fourier analysis of its last period (harmonics 2-9).
VDD vdd 0 {vdd_v}
VC vc 0 0.45
VIN in 0 dc {vcm} ac 1 sin({vcm} {vamp} {fin})
XSEC vdd 0 in vc out apf
CLOAD out 0 {cl}
.control
set wr_singlescale
set wr_vecnames
foreach v $vcs
  alter vc dc=$v
  op
  let iv = -i(vdd)
  let vs = v(vdd)
  echo "IND op vc=$v idd=$&iv vdd=$&vs"
  tf v(out) vin
  let g = transfer_function
  echo "IND tf vc=$v gain=$&g"
  ac dec $ppd 1e3 1e9
  let gdb = db(v(out))
  let phd = 180/pi*cph(v(out))
  wrdata ind_ac_$v gdb phd
  echo "IND ac vc=$v file=ind_ac_$v"
  noise v(out) vin lin 2 $fnoise $fnoise2
  setplot previous
  let nf = frequency[0]
  let nv = onoise_spectrum[0]
  echo "IND noise vc=$v f=$&nf onoise=$&nv"
  op
  pz in 0 out 0 vol pol
  echo "IND pz vc=$v"
  print all
  echo "IND pzend vc=$v"
  destroy all
end
* the THD bias: on vscan (rising VC), the first step over which the phase at fin rises from
* -90 degrees or below (and above -180: a wrapped phase is no crossing) to above -90 degrees,
* interpolated linearly in VC
set found = 0
set vprev = 0
set pprev = 0
set vthd = 0
foreach v $vscan
  alter vc dc=$v
  ac lin 1 $fin_v $fin_v
  let ph = 180/pi*cph(v(out))
  if $found = 0
    if $&ph gt -90
      if $pprev le -90
        if $pprev gt -180
          let vx = $vprev + ($v - $vprev) * (-90 - $pprev) / ($&ph - $pprev)
          set vthd = "$&vx"
          set found = 1
        end
      end
    end
  end
  set vprev = $v
  set pprev = "$&ph"
  destroy all
end
echo "IND vthd found=$found vc=$vthd"
alter vc dc=$vthd
set fourgridsize = 1024
set nfreqs = 10
tran $tstep $tstop 0 $tstep
fourier $fin_v v(out)
echo "IND done"
.endc
