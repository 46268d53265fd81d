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
XB vdd vss ib rb ob rb vc agcb osc_amp
XLB vdd vss ob vc lob apf
VG ig xg dc 0 ac 1
EG xg 0 logf 0 1
RFG log logf 1e9
CFG logf 0 1
XG vdd vss rg ig og rg vc agcg osc_amp
* each cell's amplitude-control pin on its own: a current drawn from it stands for the detectors'
* excess in the oscillator (0 at rest; loop.spice steps it)
IAGB agcb 0 dc 0
IAGG agcg 0 dc 0
XLG vdd vss og vc log apf
* The limiter loads (xhigh-po, 2.4 um) have a second, non-physical DC solution through the kit
* model's voltage coefficient (DLA at 26 V, seen with the amplitude control in the cell): start
* the operating point from the limiter outputs' real level.
.nodeset v(xb.dla)=0.85 v(xb.dlb)=0.85 v(xg.dla)=0.85 v(xg.dlb)=0.85
