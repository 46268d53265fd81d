* apf with well bias, idea A (best): M1 = M2 = 300/0.35, replica + resistor reference, one-stage loop into BP.
.param apf_wb=300
.param apf_lb=0.35
.param apf_nfb=6
.param apf_w1=300
.param apf_nf1=6
.param apf_wr=3.25
.param apf_lr=0.9
.param apf_cw=34.7
.param apf_ru=8.5
* bias generator
.param bw_r1=3
.param bw_r2=3
.param bw_n=3
.param bw_pr=2
.param bw_po=2
.param bl_p=2
.param bl_r=40
.param bc_w=40
