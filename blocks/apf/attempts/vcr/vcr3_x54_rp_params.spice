* apf design attempt sizes (VCR study). attempt 3 (kept): VCR 21.8 x (8 x 0.9) um (area x54) plus poly resistor XRP across it
.param apf_wb=900
.param apf_lb=0.35
.param apf_nfb=18
.param apf_wr=21.8
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=24.2
.param apf_ru=8.5
.param apf_rpl=45
