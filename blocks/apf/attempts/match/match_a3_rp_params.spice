* Attempt 3: attempt 2 (9 x 10.3/0.9 um) + fixed poly XRP_1..8 (res_high_po_0p69, 8 x 80 um, ~0.3 Mohm) across the VCR
.param apf_wb=375
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=10.3
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=15.8
.param apf_ru=8.5
.param apf_rbl=10
.param apf_cl=6
.param apf_rpl=80
