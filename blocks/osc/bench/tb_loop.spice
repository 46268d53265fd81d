* Small-signal pieces of the loop for the model: the amplifier as B (driven at INP) and as G
* (driven at INN), each driving what it drives in the oscillator (an apf section input), from
* an AC source at the section output's DC: the DC of the section it drives (lob, log), copied by
* an ideal VCVS behind a 1e9 s low-pass (DC only; the input's replica VCR sees the oscillator's
* bias); the unused input tied to the cell's own REF.
VDD vdd 0 {vdd_v}
VSS vss 0 0
VC vc 0 {vc_v}
VB ib xb dc 0 ac 1
EB xb 0 lobf 0 1
RFB lob lobf 1e9
CFB lobf 0 1
XB vdd vss ib rb ob rb vc osc_amp
XLB vdd vss ob vc lob apf
VG ig xg dc 0 ac 1
EG xg 0 logf 0 1
RFG log logf 1e9
CFG logf 0 1
XG vdd vss rg ig og rg vc osc_amp
XLG vdd vss og vc log apf
