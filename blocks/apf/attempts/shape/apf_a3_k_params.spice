* Attempt 3: k > 1 for the gain level: M1 250/0.35 um narrower than M2 375/0.35 um, m = 12/4 = 3,
* C = 2.2 pF, lead MiM 5.5 um, BP = 0.36 V.
.param apf_wb=375
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=2.4
.param apf_lr=0.9
.param apf_cw=32.92
.param apf_ru=8.5
.param apf_wb1=250
.param apf_lb1=0.35
.param apf_nfb1=5
.param apf_rbl=8
.param apf_cl=5.5
