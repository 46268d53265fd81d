* Large-signal transfer of the amplifier: a sine far above its limiting level at INP; the
* output's fundamental (the limiter's level) and DC, for the Verilog-A view's vlim and vout.
.control
tran $tstep $tstop 0 $tstep
linearize v(ob)
set wr_singlescale
set wr_vecnames
wrdata amp_sat v(ob)
echo "RES file=amp_sat"
.endc
