* Attempt 2 (best): attempt 1 plus a lead MiM XC2 (5.5 x 5.5 um, about 61 fF) across R2 (X to OUT);
* M1 = M2 = 375/0.35 um, C = 0.48 pF, m = 6, BP = 0.36 V from a 3:2 divider (5 x 10 um 0p35 units).
.param apf_wb=375
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=1.6
.param apf_lr=0.9
.param apf_cw=15.38
.param apf_ru=8.5
.param apf_rbl=10
.param apf_cl=5.5
