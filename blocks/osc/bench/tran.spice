* Start-up and steady oscillation: outputs and supply current on a uniform time grid.
.control
tran $tstep $tstop 0 $tstep
linearize v(outi) v(outq) i(vdd)
set wr_singlescale
set wr_vecnames
wrdata osc_tran v(outi) v(outq) i(vdd)
echo "RES file=osc_tran"
.endc
