* The all-pass section on a bench of its own (tests/test_figures_agree.py), the same for each view
* of it: the test puts above this the subcircuit apf (VDD VSS IN VC OUT): the committed netlist or
* the layout's extraction on the kit's full model library, or one OSDI instance of the section's
* Verilog-A view compiled by the test; the parameters vdd_v, vcm, cl and the control variables
* vcs (the VC grid), ppd (points per decade), fstart, fstop.
* Per VC: an AC sweep with a unit input at IN; the real and imaginary parts of OUT written as
* ac_<VC>, named in a line "RES vc=<VC> file=ac_<VC>".
VDD vdd 0 {vdd_v}
VC vc 0 0.45
VIN in 0 dc {vcm} ac 1
XSEC vdd 0 in vc out apf
CLOAD out 0 {cl}
.control
set wr_singlescale
set wr_vecnames
foreach v $vcs
  alter vc dc=$v
  ac dec $ppd $fstart $fstop
  let hre = real(v(out))
  let him = imag(v(out))
  wrdata ac_$v hre him
  echo "RES vc=$v file=ac_$v"
  destroy all
end
.endc
