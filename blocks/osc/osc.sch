v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {napto osc: quadrature oscillator. Loop S1 -> B (osc_amp at INP, +) -> S2 -> G (osc_amp at INN, -) -> S1. I = S1 out, Q = S2 out; the sections are the signed-off apf cell, their VC the master VC. AGC joins the two amplifiers' amplitude detectors: the sum of I and Q squared sets both gains} 0 -900 0 0 0.3 0.3 {}
C {apf/apf.sym} 0 -400 0 0 {name=XS1}
C {lab_pin.sym} 0 -470 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 0 -330 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -100 -420 0 0 {name=l3 sig_type=std_logic lab=A1}
C {lab_pin.sym} -100 -380 0 0 {name=l4 sig_type=std_logic lab=VC}
C {lab_pin.sym} 100 -400 0 0 {name=l5 sig_type=std_logic lab=OUTI}
C {osc/osc_amp.sym} 300 -400 0 0 {name=XB}
C {lab_pin.sym} 300 -480 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -320 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 200 -430 0 0 {name=l8 sig_type=std_logic lab=OUTI}
C {lab_pin.sym} 200 -400 0 0 {name=l9 sig_type=std_logic lab=RB}
C {lab_pin.sym} 400 -430 0 0 {name=l10 sig_type=std_logic lab=B1}
C {lab_pin.sym} 400 -400 0 0 {name=l11 sig_type=std_logic lab=RB}
C {apf/apf.sym} 600 -400 0 0 {name=XS2}
C {lab_pin.sym} 600 -470 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 -330 0 0 {name=l13 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 500 -420 0 0 {name=l14 sig_type=std_logic lab=B1}
C {lab_pin.sym} 500 -380 0 0 {name=l15 sig_type=std_logic lab=VC}
C {lab_pin.sym} 700 -400 0 0 {name=l16 sig_type=std_logic lab=OUTQ}
C {osc/osc_amp.sym} 900 -400 0 0 {name=XG}
C {lab_pin.sym} 900 -480 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 900 -320 0 0 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 800 -430 0 0 {name=l19 sig_type=std_logic lab=RG}
C {lab_pin.sym} 800 -400 0 0 {name=l20 sig_type=std_logic lab=OUTQ}
C {lab_pin.sym} 1000 -430 0 0 {name=l21 sig_type=std_logic lab=A1}
C {lab_pin.sym} 1000 -400 0 0 {name=l22 sig_type=std_logic lab=RG}
C {iopin.sym} -300 -850 0 0 {name=p23 lab=VDD}
C {iopin.sym} -300 -810 0 0 {name=p24 lab=VSS}
C {ipin.sym} -300 -770 0 0 {name=p25 lab=VC}
C {opin.sym} -300 -730 0 0 {name=p26 lab=OUTI}
C {opin.sym} -300 -690 0 0 {name=p27 lab=OUTQ}
C {lab_pin.sym} 200 -370 0 0 {name=l40 sig_type=std_logic lab=VC}
C {lab_pin.sym} 800 -370 0 0 {name=l41 sig_type=std_logic lab=VC}
C {lab_pin.sym} 400 -370 0 0 {name=l42 sig_type=std_logic lab=AGC}
C {lab_pin.sym} 1000 -370 0 0 {name=l43 sig_type=std_logic lab=AGC}
