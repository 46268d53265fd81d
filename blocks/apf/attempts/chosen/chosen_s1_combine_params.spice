* Step 1: apf_l2_beta's well bias (native beta multiplier, replica loop, native follower XMF on BP) with apf_match's
* VCR (14 x 16.5/0.9 um nvt in series + XRP 8 x 80 um res_high_po_0p69 across), C 16.6 um (0.56 pF), CL 6.5 um, W 375 um.
.param apf_wb=375
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=16.5
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=16.6
.param apf_ru=8.5
.param apf_cl=6.5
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
.param apf_bwf=40
.param apf_bnff=4
.param apf_bws=8
.param apf_bcg=15
.param apf_bln2=1
.param apf_bnfs=2
