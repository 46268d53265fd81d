* osc fixture: the supply ramps from 0 to vdd_v in t_ramp (start-up from power-on; the
* ramp is the only kick); VC from napto; each output loaded by cl (a slave's input, a probe).
VDD vdd 0 pwl(0 0 {t_ramp} {vdd_v})
VSS vss 0 0
VC vc 0 {vc_v}
XOSC vdd vss vc outi outq osc
CLI outi 0 {cl}
CLQ outq 0 {cl}
