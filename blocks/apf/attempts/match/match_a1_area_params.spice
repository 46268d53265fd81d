* Attempt 1: VCR area x64 at apf_best's W/L: XM3..XM3G, 8 x 12.8/0.9 um in series (92 um2); C 15.8 um cell, CL 6.0 um
.param apf_wb=375
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=12.8
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=15.8
.param apf_ru=8.5
.param apf_rbl=10
.param apf_cl=6
