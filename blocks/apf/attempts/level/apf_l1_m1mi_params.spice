* Attempt 1: M1 narrow and long (40/1.0 um, moderate inversion) against M2 750/0.35 um (k ~1.6),
* m = 8/4 = 2, C = 4.0 pF, lead MiM 6 um, BP = 0.45 V from a 1:1 divider (2 x 10 um 0p35 units).
.param apf_wb=750
.param apf_lb=0.35
.param apf_nfb=14
.param apf_wr=1.6
.param apf_lr=0.9
.param apf_cw=44.39
.param apf_ru=8.5
.param apf_rbl=10
.param apf_cl=6
.param apf_wb1=40
.param apf_lb1=1
.param apf_nfb1=2
