* osc small-signal loop gain: loop broken at S1's input (1 kH closes it at DC, 1 F injects),
* G's output loaded by a third section as S1 loads it; prints each 0-deg crossing (up to four: the
* coupling corners' slow mode, the main mode, a parasitic mode above the band) with the loop gain
* and each element's phase there. The main mode is where B and G lag least.
* Run in a run folder of its own by `make -C blocks/osc loopgain CORNER=ss VC=0.7` (MODELS and ROOT
* are put in by the Makefile: the trimmed model include and the repository).
.include "MODELS"
.include "ROOT/blocks/apf/apf_params.spice"
.include "ROOT/blocks/osc/osc.spice"
VDD vdd 0 0.9
VSS vss 0 0
VC vc 0 VCV
XS1 vdd vss a1 vc outi apf
XB vdd vss outi rb b1 rb vc agc osc_amp
XS2 vdd vss b1 vc outq apf
XG vdd vss rg outq a1x rg vc agc osc_amp
XSD vdd vss a1x vc dum apf
CLI outi 0 50f
CLQ outq 0 50f
LB a1x a1 1e3
CI a1 inj 1
VI inj 0 dc 0 ac 1
* the limiter loads' non-physical DC solution (tb_loop.spice): start from their real level
.nodeset v(xb.dla)=0.85 v(xb.dlb)=0.85 v(xg.dla)=0.85 v(xg.dlb)=0.85
.control
op
ac dec 200 1e5 1e9
let lg = v(a1x)/v(a1)
let lgi = imag(lg)
let lgm = mag(lg)
let s1 = 180/pi*ph(v(outi)/v(a1))
let b = 180/pi*ph(v(b1)/v(outi))
let s2 = 180/pi*ph(v(outq)/v(b1))
let g = 180/pi*ph(v(a1x)/v(outq))
foreach n 1 2 3 4
  meas ac f0 when lgi=0 fall=$n
  meas ac loop_gain find lgm at=f0
  meas ac s1_deg find s1 at=f0
  meas ac b_deg find b at=f0
  meas ac s2_deg find s2 at=f0
  meas ac g_deg find g at=f0
end
.endc
.end
