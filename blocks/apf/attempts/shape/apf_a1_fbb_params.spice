* Attempt 1: M2 in its own p-well at BP = 0.36 V (divider 3:2 of res_high_po_0p35 units from VDD),
* M1 = M2 = 350/0.35 um, C = 0.5 pF, m = 24/4 = 6, VCR 1.6/0.9 um.
.param apf_wb=350
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=1.6
.param apf_lr=0.9
.param apf_cw=15.69
.param apf_ru=8.5
.param apf_rbl=8
