* Buffer stack alone (M1 = M2 = WB/0.35 um, M1 bulk on X, M2 bulk on a fixed BP) against BP 0..0.65 V,
* at -40/27/85 C. Make a deck per corner: sed "s/CORNER/tt/g" bench_stack.spice > run.spice; ngspice -b run.spice
* prints: T, BP, I(stack) [uA], V(X), junction current out of BP [nA].
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice CORNER
.param wb=375
.subckt nl d g s b w=1 l=0.35 nf=1
XM d g s b sky130_fd_pr__nfet_01v8_lvt L=l W=w nf=nf ad='int((nf+1)/2) * w/nf * 0.29' as='int((nf+2)/2) * w/nf * 0.29'
+ pd='2*int((nf+1)/2) * (w/nf + 0.29)' ps='2*int((nf+2)/2) * (w/nf + 0.29)' nrd='0.29 / w' nrs='0.29 / w' sa=0 sb=0 sd=0 mult=1 m=1
.ends
VDD vdd 0 0.9
VBP bp 0 0
VA vdd va 0
XA1 va va xa xa nl w=wb nf=7
XA2 xa xa 0 bp nl w=wb nf=7
.control
set wr_singlescale
set wr_vecnames
foreach t -40 27 85
  set temp = $t
  dc vbp 0 0.65 0.05
  let ia = i(va)*1e6
  let ij = -i(vbp)*1e9
  wrdata /work/main/build/attempts_loop/stack_CORNER_{$t}.dat ia v(xa) ij
  destroy all
end
.endc
.end
