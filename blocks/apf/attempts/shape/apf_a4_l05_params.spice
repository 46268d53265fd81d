* Attempt 4: the buffer at L = 0.5 um (M1 = M2 = 300/0.5 um), C = 0.55 pF, lead MiM 4.5 um, m = 6, BP = 0.36 V.
.param apf_wb=300
.param apf_lb=0.5
.param apf_nfb=7
.param apf_wr=1.6
.param apf_lr=0.9
.param apf_cw=16.46
.param apf_ru=8.5
.param apf_rbl=8
.param apf_cl=4.5
