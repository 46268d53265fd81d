* Attempt 2: small buffer (M2 190/0.35 um), M1 30/0.35 um (k ~1.1), m = 8/4 = 2, C = 2.0 pF (x -> 0.8),
* lead MiM 5.5 um, BP = 0.36 V from the 3:2 divider of apf_best.
.param apf_wb=190
.param apf_lb=0.35
.param apf_nfb=4
.param apf_wr=1.2
.param apf_lr=0.9
.param apf_cw=31.39
.param apf_ru=8.5
.param apf_rbl=10
.param apf_cl=5.5
.param apf_wb1=30
.param apf_lb1=0.35
.param apf_nfb1=1
