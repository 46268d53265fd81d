* apf design attempt sizes (VCR study). attempt 3: VCR area x64 plus poly resistor XRP across it
.param apf_wb=900
.param apf_lb=0.35
.param apf_nfb=18
.param apf_wr=23.4
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=24.2
.param apf_ru=8.5
.param apf_rpl=45
