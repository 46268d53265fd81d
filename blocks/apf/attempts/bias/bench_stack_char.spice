* Stack alone against a fixed well bias BP (0..0.5 V), three stacks: A W1=W2=400, B W1=100 W2=400, C W1=40 W2=400 (L=0.35);
* XJ: the junction of a 400 um device alone. Make a deck per corner: sed "s/CORNER/tt/g" bench_stack_char.spice > run.spice
* and run it with taskset -c 6,7 ngspice -b run.spice (writes char_<corner>_<T>.dat: BP, I(A), I(B), I(C), V(X) of each, Ij in nA).
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.subckt nl d g s b w=1 l=0.35 nf=1
XM d g s b sky130_fd_pr__nfet_01v8_lvt L=l W=w nf=nf ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29'
+ pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0 mult=1 m=1
.ends
VDD vdd 0 0.9
VBP bp 0 0
VA vdd va 0
VB vdd vb 0
VC vdd vc 0
VJ bpj 0 0
XA1 va va xa xa nl w=400 nf=8
XA2 xa xa 0 bp nl w=400 nf=8
XB1 vb vb xb xb nl w=100 nf=2
XB2 xb xb 0 bp nl w=400 nf=8
XC1 vc vc xc xc nl w=40 nf=1
XC2 xc xc 0 bp nl w=400 nf=8
* junction only: device off, drain/source 0
XJ 0 0 0 bpj nl w=400 nf=8
.control
set wr_singlescale
set wr_vecnames
foreach t -40 27 85
  set temp = $t
  dc vbp 0 0.5 0.05
  let ia = i(va)*1e6
  let ib = i(vb)*1e6
  let ic = i(vc)*1e6
  let ij = -i(vbp)*1e9
  echo "T=$t CORNER"
  wrdata char_CORNER_{$t}.dat ia ib ic v(xa) v(xb) v(xc) ij
  destroy all
end
.endc
.end
