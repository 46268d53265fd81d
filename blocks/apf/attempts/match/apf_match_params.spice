* Best (apf_match): VCR 14 x 16.5/0.9 um in series (208 um2, W/L 1.31) + XRP 8 x 80 um res_high_po_0p69 across it;
* C 16.6 um cell (0.56 pF), CL 6.5 um (86 fF); rest as apf_best (M1 = M2 = 375/0.35, BP 0.36 V, m = 6)
.param apf_wb=375
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=16.5
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=16.6
.param apf_ru=8.5
.param apf_rbl=10
.param apf_cl=6.5
.param apf_rpl=80
