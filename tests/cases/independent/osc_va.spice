* The oscillator's Verilog-A view as the test writes it (tests/test_figures_agree.py): the wiring of
* osc.sch with behavioural cells in place of the transistor ones. Two all-pass sections (OSDI
* model apf_va_ind, ports VDD VSS IN OUT VC) and two loop amplifiers (OSDI model osc_amp_va_ind,
* ports VDD VSS INP INN OUT REF: the cell's VC and AGC pins have no counterpart in the view). The
* test puts the two .model cards above this (the parameters the agreement fitted) and holds this
* wiring to the committed osc.spice.
.subckt osc VDD VSS VC OUTI OUTQ
NS1 VDD VSS A1 OUTI VC apf_va_ind
NB VDD VSS OUTI RB B1 RB osc_amp_va_ind
NS2 VDD VSS B1 OUTQ VC apf_va_ind
NG VDD VSS RG OUTQ A1 RG osc_amp_va_ind
.ends osc
