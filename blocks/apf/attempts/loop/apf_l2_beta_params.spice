* Loop attempt 2: apf_best shape; replica N = 100 (sense XMN at L = 1 um); beta multiplier K = 8; native follower 40 um, sink 8 um.
.param apf_wb=375
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=1.6
.param apf_lr=0.9
.param apf_cw=15.38
.param apf_ru=8.5
.param apf_cl=5.5
* bias
.param apf_bwr=3.75
.param apf_bwn=3.75
.param apf_blp=2
.param apf_bwpr=2
.param apf_bwpo=1.9
.param apf_bln=0.9
.param apf_bwnr=4
.param apf_bwnk=32
.param apf_bnfk=8
.param apf_brl=18
.param apf_bwf=40
.param apf_bnff=4
.param apf_bws=8
.param apf_bcg=15
.param apf_bln2=1.0
.param apf_bnfs=2
