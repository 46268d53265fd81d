// apf: behavioural view of the MOSFET-C first-order all-pass section (napto).
// Small-signal structure of blocks/apf/apf.spice around its bias point:
//   C from IN to Y; input capacitance Cin at YG, behind the gates' resistance Rg from Y; VCR conductance g(VC) and the Miller
//   capacitance Cyx between Y and X;
//   inverting buffer X - vcm = -k (Z - vcm) behind RO, with Cx at X, where Z is Y
//   delayed by the buffer's own tau (Z + tau dZ/dt = Y: the beta(s) of the paper's eq. 10);
//   R2 from X to OUT, R1 = m R2 from IN to OUT, each a ladder (R1: 4 sections, R2: 2)
//   carrying the chains' substrate capacitance CR1, CR2 (the layout's units are pi
//   sections; 4 and 2 sections reproduce the unit ladder within 0.05 dB up to 3 fp).
//   Cout and Cio: OUT's wiring capacitance to ground and to IN.
//   vcm = V(vdd, vss)/2 (the self-biased trip point).
// VCR law (EKV, fitted per corner to the op bench's 1/Rmos): the drain current
//   I(y, x) = is [F(zx) - F(zy)], F(z) = ln(1 + e^z)^2,
//   z_end = ((V(vc) - vt + eta |V(y, x)|)/n - (V(end) - vcm)) / (2 Ut)
// (eta: the threshold's fall with |Vds|, from napto's VCR bench; |v| smoothed over 0.1 mV)
// so the small-signal conductance is the fitted g(VC), and a large swing across the VCR
// (the oscillator's) sees its weak-inversion sinh growth.
// No laplace_nd (see docs): internal nodes and ddt() only.
`include "disciplines.vams"

module apf_va(vdd, vss, in, out, vc);
  inout vdd, vss, in, out, vc;
  electrical vdd, vss, in, out, vc, y, x, z, yg;
  electrical r1a, r1b, r1c, r2a;

  parameter real c    = 1.0e-12 from (0:inf);
  parameter real r2   = 10.0e3  from (0:inf);
  parameter real m    = 6.0     from (0:inf);
  parameter real ro   = 350.0   from (0:inf);
  parameter real k    = 0.96    from (0:inf);
  parameter real cin  = 1.7e-12 from [0:inf);
  parameter real rg   = 1.0e-3  from (0:inf);
  parameter real cyx  = 0.0     from [0:inf);
  parameter real cx   = 2.2e-12 from [0:inf);
  parameter real tau  = 0.0     from [0:inf);
  parameter real cout = 0.0;
  parameter real cio  = 0.0;
  parameter real cr1  = 0.0     from [0:inf);
  parameter real cr2  = 0.0     from [0:inf);
  parameter real is   = 1.0e-6  from (0:inf);
  parameter real vt   = 0.56;
  parameter real n    = 1.3     from (0:inf);
  parameter real eta  = 0.0;

  real vcm, vp, qx, qy;

  analog begin
    vcm = V(vdd, vss) / 2;
    vp = (V(vc, vss) - vt + eta * sqrt(V(y, x) * V(y, x) + 1e-8)) / n;
    qx = ln(1 + limexp((vp - (V(x, vss) - vcm)) / (2 * $vt)));
    qy = ln(1 + limexp((vp - (V(y, vss) - vcm)) / (2 * $vt)));

    I(in, y)   <+ c * ddt(V(in, y));
    I(y, yg)   <+ V(y, yg) / rg;
    I(yg, vss) <+ cin * ddt(V(yg, vss));
    I(y, x)    <+ is * (qx * qx - qy * qy) + 1e-12 * V(y, x);
    I(y, x)    <+ cyx * ddt(V(y, x));
    // buffer delay: z follows y through a first-order lag (a 1 S node)
    I(z, vss)  <+ V(z, vss) - V(y, vss);
    I(z, vss)  <+ tau * ddt(V(z, vss));
    // buffer: Norton form of x - vcm = -k (z - vcm) behind ro
    I(x, vss)  <+ (V(x, vss) - vcm + k * (V(z, vss) - vcm)) / ro;
    I(x, vss)  <+ cx * ddt(V(x, vss));
    // R2: two pi sections X - r2a - OUT
    I(x, r2a)   <+ V(x, r2a) / (r2 / 2);
    I(r2a, out) <+ V(r2a, out) / (r2 / 2);
    I(x, vss)   <+ cr2 / 4 * ddt(V(x, vss));
    I(r2a, vss) <+ cr2 / 2 * ddt(V(r2a, vss));
    // R1: four pi sections IN - r1a - r1b - r1c - OUT
    I(in, r1a)  <+ V(in, r1a) / (m * r2 / 4);
    I(r1a, r1b) <+ V(r1a, r1b) / (m * r2 / 4);
    I(r1b, r1c) <+ V(r1b, r1c) / (m * r2 / 4);
    I(r1c, out) <+ V(r1c, out) / (m * r2 / 4);
    I(in, vss)  <+ cr1 / 8 * ddt(V(in, vss));
    I(r1a, vss) <+ cr1 / 4 * ddt(V(r1a, vss));
    I(r1b, vss) <+ cr1 / 4 * ddt(V(r1b, vss));
    I(r1c, vss) <+ cr1 / 4 * ddt(V(r1c, vss));
    I(out, vss) <+ (cr1 / 8 + cr2 / 4) * ddt(V(out, vss));
    // OUT's wiring: to ground and to IN (fitted; may come out slightly negative, as an
    // effective value, when the extracted view has none)
    I(out, vss) <+ cout * ddt(V(out, vss));
    I(in, out)  <+ cio * ddt(V(in, out));
  end
endmodule
