* apf design attempt sizes (VCR study). attempt 1: VCR area x32 at the same W/L (6 devices in series)
.param apf_wb=900
.param apf_lb=0.35
.param apf_nfb=18
.param apf_wr=18.38
.param apf_lr=0.85
.param apf_nfr=1
.param apf_cw=24.2
.param apf_ru=8.5
