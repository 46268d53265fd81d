* Amplifier fixture for its large-signal bench: the cell as B (driven at INP by a sine of
* amp_v at amp_f around the section output's DC, INN on its own REF) driving an apf section.
* The supply ramps as in the oscillator's bench, so the cell's power-on reset acts as it does there.
* The amplitude control is held off (AGC at VDD: MPC cannot conduct): alone, one cell's detector
* sees I without Q and would regulate with ripple; this bench measures the limiter's level, the
* swing scale the model and the Verilog-A view take.
VDD vdd 0 pwl(0 0 {t_ramp} {vdd_v})
VSS vss 0 0
VC vc 0 {vc_v}
VIN in 0 dc {vcm} sin({vcm} {amp_v} {amp_f})
XB vdd vss in rb ob rb vc vdd osc_amp
XLB vdd vss ob vc lob apf
