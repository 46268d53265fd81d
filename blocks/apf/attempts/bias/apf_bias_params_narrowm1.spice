* idea B: M1 narrower than M2 (150 vs 600 um), same bias generator (replica at the same ratio).
.param apf_wb=600
.param apf_lb=0.35
.param apf_nfb=12
.param apf_w1=150
.param apf_nf1=3
.param apf_wr=3.25
.param apf_lr=0.9
.param apf_cw=34.7
.param apf_ru=8.5
* bias generator
.param bw_r1=1.5
.param bw_r2=6
.param bw_n=6
.param bw_pr=2
.param bw_po=2
.param bl_p=2
.param bl_r=40
.param bc_w=40
