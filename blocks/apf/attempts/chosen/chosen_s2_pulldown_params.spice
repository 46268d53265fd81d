* Step 2: step 1 + a BP pull-down (two-PMOS stack XMPL/XMPI from VDD, gate GF, into lvt diode XMNI, mirrored by XMD
* from BP to VSS) that conducts only when GF nears its floor; follower XMF 5/0.9 um; buffer W 340 um.
.param apf_wb=340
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
.param apf_bwf=5
.param apf_bnff=1
.param apf_bws=8
.param apf_bcg=15
.param apf_bln2=1
.param apf_bnfs=2
.param apf_bwpi=1
.param apf_blpi=1
.param apf_bwni=1
.param apf_blni=0.5
.param apf_bwd=40
