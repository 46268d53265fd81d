* Transient for THD: sine at fin, amplitude vamp, at one VC. The output is
* resampled on a uniform grid (linearize) and written as tran_out; napto takes
* the last n_cycles (a prime number) for a coherent, unwindowed FFT.
.control
alter vc dc=$vc_thd
tran $tstep $tstop 0 $tstep
linearize v(out)
set wr_singlescale
set wr_vecnames
wrdata tran_out v(out)
echo "RES vc=$vc_thd file=tran_out"
.endc
