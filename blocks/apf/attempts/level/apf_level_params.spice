* Attempt 3 (apf_level): M2's body AC-coupled to its gate: MiM XCB (30 um, ~1.9 pF) from Y to BP, BP biased
* at ~0.40 V by a high-resistance divider (4 x 350 um res_xhigh_po_0p35, Rth ~1 Mohm); matched M1 = M2 = 190/0.35 um,
* k = (gm2 + r gmb2)/gm1 ~1.13 (0.92 at DC), m = 8/4 = 2, C = 6.0 pF, lead MiM 5.5 um, VCR 1.6/0.9 um.
.param apf_wb=190
.param apf_lb=0.35
.param apf_nfb=4
.param apf_wr=1.6
.param apf_lr=0.9
.param apf_cw=54.37
.param apf_ru=8.5
.param apf_rbl=350
.param apf_cl=5.5
.param apf_wb1=190
.param apf_lb1=0.35
.param apf_nfb1=4
.param apf_cb=30
