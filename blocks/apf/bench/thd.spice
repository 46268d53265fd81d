* Transient for THD: sine at fin, amplitude vamp, at one VC. The output is
* resampled on a uniform grid (linearize) and written as tran_out; napto takes
* the last n_cycles (a prime number) for a coherent, unwindowed FFT. The supply applied
* across the block's supply pins (V(VDD) - V(VSS)) is reported at its lowest and highest
* over the transient (vsup).
.control
alter vc dc=$vc_thd
tran $tstep $tstop 0 $tstep
let sup = v(vdd) - v(vss)
let slo = vecmin(sup)
let shi = vecmax(sup)
echo "RES vsup=$&slo"
echo "RES vsup=$&shi"
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata tran_out v(out)
echo "RES vc=$vc_thd file=tran_out"
.endc
