* Step 3: step 2 with buffer W 315 um, C 16.2 um (0.53 pF), CL 7.0 um (99 fF), follower sink XMS 4/0.9 um.
.param apf_wb=315
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=16.5
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=16.2
.param apf_ru=8.5
.param apf_cl=7
.param apf_rpl=80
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
.param apf_bwf=5
.param apf_bnff=1
.param apf_bws=4
.param apf_bcg=15
.param apf_bln2=1
.param apf_bnfs=1
.param apf_bwpi=1
.param apf_blpi=1
.param apf_bwni=1
.param apf_blni=0.5
.param apf_bwd=40
