* Small-signal pieces of the loop for the model: the amplifier as B (driven at INP) and as G
* (driven at INN), each driving what it drives in the oscillator (an apf section input), from
* an AC source at the section output's DC; the unused input tied to the cell's own REF.
VDD vdd 0 {vdd_v}
VSS vss 0 0
VC vc 0 {vc_v}
VB ib 0 dc {vcm} ac 1
XB vdd vss ib rb ob rb osc_amp
XLB vdd vss ob vc lob apf
VG ig 0 dc {vcm} ac 1
XG vdd vss rg ig og rg osc_amp
XLG vdd vss og vc log apf
