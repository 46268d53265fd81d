* apf design attempt sizes (VCR study). attempt 3: x64 VCR + XRP + XM4 across R2 (6 in series), m = 22/4
.param apf_wb=900
.param apf_lb=0.35
.param apf_nfb=18
.param apf_wr=23.4
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=24.2
.param apf_ru=8.5
.param apf_rpl=45
.param apf_w4=1.8
.param apf_l4=0.9
.param apf_nf4=1
