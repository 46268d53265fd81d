* Step 4 (chosen): step 3 with the loop's two largest mismatch terms enlarged: sense XMN as a 2 x 2 array (XMN, XMN2
* in series, each 7.6/1.0 um: W/L and segment length of step 3's 3.75/1.0 um, area x4) and replica XMR1/XMR2 7.5/0.35 um (x2).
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
.param apf_bwr=7.5
.param apf_bwn=7.6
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
