* apf sizes chosen by napto size (Optuna TPE, seed 3, 240 trials)
* use: napto check --netlist blocks/apf/attempts/chosen/apf_chosen.spice --params blocks/apf/attempts/chosen/apf_sized_params.spice
.param apf_wb=330
.param apf_lb=0.35
.param apf_nfb=7
.param apf_wr=16.75
.param apf_lr=0.9
.param apf_nfr=1
.param apf_cw=15.7
.param apf_ru=11.5
.param apf_cl=5.9
.param apf_rpl=120
.param apf_bwr=7.5
.param apf_bwn=7.6
.param apf_blp=2
.param apf_bwpr=2
.param apf_bwpo=1.9
.param apf_bln=0.9
.param apf_bwnr=4
.param apf_bwnk=32
.param apf_bnfk=8
.param apf_brl=21.5
.param apf_bwf=9.5
.param apf_bnff=1
.param apf_bws=5
.param apf_bcg=15
.param apf_bln2=1
.param apf_bnfs=1
.param apf_bwpi=1
.param apf_blpi=1
.param apf_bwni=1
.param apf_blni=0.5
.param apf_bwd=35
