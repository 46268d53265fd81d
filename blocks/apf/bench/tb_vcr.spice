* Fixture for vcr.spice: the section's VCR device alone (its sizes from the sizes file),
* bulk on VSS as in the cell, channel centred on vcm (the buffer's trip point).
VVD vd 0 {vcm}
VVS vs 0 {vcm}
VVC vcg 0 {vcm}
XVCR vd vcg vs 0 sky130_fd_pr__nfet_03v3_nvt W={apf_wr} L={apf_lr} nf=1
