* apf sizes, read by apf.spice through its parameters (and by the layout script).
* `napto size` writes a file of this form; `napto check --params FILE` uses another one.
.param apf_wb=800 apf_lb=0.35 apf_nfb=16
.param apf_wr=2.2 apf_lr=0.8
.param apf_cw=22.4
.param apf_ru=10
