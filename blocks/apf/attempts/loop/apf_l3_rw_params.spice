* Loop attempt 3: apf_best shape (W 375, C 15.38 um, m 6, CL 5.5 um, VCR 1.6 um); replica N = 100;
* beta multiplier K = 8; well resistor 3 x 4.6 um of res_high_po_0p35 (about 15 kohm).
.param apf_wb=360
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=1.6
.param apf_lr=0.9
.param apf_cw=15.38
.param apf_ru=8.5
.param apf_cl=5.5
* bias
.param apf_bwr=1.875
.param apf_bwn=1.875
.param apf_blp=1
.param apf_bwpr=8
.param apf_bwpd=8
.param apf_bln=0.9
.param apf_bwnr=4
.param apf_bwnk=32
.param apf_bnfk=8
.param apf_brl=44
.param apf_bws=4
.param apf_bwnb=4
.param apf_bls=1
.param apf_bcg=27
.param apf_bwpw=20
.param apf_blpw=0.35
.param apf_brw=4.6
