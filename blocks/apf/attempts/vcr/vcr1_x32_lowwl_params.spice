* apf design attempt sizes (VCR study). attempt 1: VCR area x28, W/L 0.88x (band at higher VC)
.param apf_wb=900
.param apf_lb=0.35
.param apf_nfb=18
.param apf_wr=16.2
.param apf_lr=0.85
.param apf_nfr=1
.param apf_cw=24.2
.param apf_ru=8.5
