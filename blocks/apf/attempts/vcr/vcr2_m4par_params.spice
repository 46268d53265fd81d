* apf design attempt sizes (VCR study). attempt 2: second VCR XM4/XM4B across R2, m = 22/4
.param apf_wb=900
.param apf_lb=0.35
.param apf_nfb=18
.param apf_wr=3.25
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=24.2
.param apf_ru=8.5
.param apf_w4=0.6
.param apf_l4=0.9
.param apf_nf4=1
