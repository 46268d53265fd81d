* Attempt 2: VCR W/L lowered 1.78 -> 1.36 at about the same area: 9 x 11.0/0.9 um (89 um2), band at higher VC
.param apf_wb=375
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=11
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=15.8
.param apf_ru=8.5
.param apf_rbl=10
.param apf_cl=6
