* Large-signal transfer of the amplifier: a sine far above its limiting level at INP; the
* output's fundamental (the limiter's level) and DC, for the Verilog-A view's vlim and vout;
* the input gate GA against its bias VB shows when the power-on reset lets go (tpor).
.control
tran $tstep $tstop 0 $tstep
linearize v(ob) v(xb.ga) v(xb.vb)
set wr_singlescale
set wr_vecnames
wrdata amp_sat v(ob) v(xb.ga) v(xb.vb)
echo "RES file=amp_sat"
.endc
