* apf sizes, read by apf.spice through its parameters (and by the layout script).
* Chosen by `napto size --trials 240 --seed 3` (Optuna TPE, full VC grid, tt/ss/ff);
* `napto check --params FILE` checks another file of this form.
.param apf_wb=900
.param apf_lb=0.35
.param apf_nfb=18
.param apf_wr=3.25
.param apf_lr=0.9
.param apf_cw=24.2
.param apf_ru=8.5
