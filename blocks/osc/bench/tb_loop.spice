* Small-signal pieces of the loop for the model: the inter-section buffer and the gain path,
* each driving what it drives in the oscillator (an apf section input), each from an AC source
* at mid-rail; the sections' own transfer comes from the apf fit.
VDD vdd 0 {vdd_v}
VSS vss 0 0
VC vc 0 {vc_v}
VB ib 0 dc {vcm} ac 1
XB1 vdd vss ib ob osc_buf
XLB vdd vss ob vc lob apf
VG ig 0 dc {vcm} ac 1
XG vdd vss ig og osc_gain
XLG vdd vss og vc log apf
