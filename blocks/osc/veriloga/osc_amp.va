// osc_amp: behavioural view of the oscillator's loop amplifier (napto).
// Structure of blocks/osc/osc_amp.sch around its bias point:
//   each input through the coupling capacitor cc to a gate node (ga, gb) carrying the pair's
//   gate capacitance cg and the bias resistor rg (the high-pass corner);
//   the second coupling (stage 2 to stage 3) is a first-order high-pass of time constant t3 on
//   V(ga, gb) (node lo carries its low-pass part); the cell's gain a0 acts on what it passes,
//   limited to +-vlim (tanh: the last differential pair is the limiter), then two real poles
//   t1, t2 (the stages and the follower); the power-on reset holds ga, gb at their bias and
//   the second coupling's output at zero until tpor (the time its switches let go, measured);
//   OUT is a source at the follower's DC level vout; REF a source at vref behind rref.
// The cell's I/Q amplitude control (its AGC pin) is not modelled here: the view is fitted at the
// control level where the cell runs (its loop gain a little above one), so its limiter is only
// just engaged, as the cell's is, and its phase is the running cell's (docs/osc-analysis.md s.13).
// Every parameter comes from napto's fit of the transistor cell (AC bench and a large-signal
// bench), not typed in.  No laplace_nd: internal nodes and ddt() only.
`include "disciplines.vams"

module osc_amp_va(vdd, vss, inp, inn, out, ref);
  inout vdd, vss, inp, inn, out, ref;
  electrical vdd, vss, inp, inn, out, ref, ga, gb, lo, p1, p2;

  parameter real cc   = 200e-15 from (0:inf);
  parameter real cg   = 30e-15  from [0:inf);
  parameter real rg   = 1.0e6   from (0:inf);
  parameter real a0   = 100.0   from (0:inf);
  parameter real vlim = 0.1     from (0:inf);
  parameter real t1   = 1.0e-9  from [0:inf);
  parameter real t2   = 1.0e-9  from [0:inf);
  parameter real t3   = 1.0e-6  from (0:inf);
  parameter real tpor = 0.0     from [0:inf);
  parameter real vout = 0.25;
  parameter real vref = 0.41;
  parameter real rref = 1.0e4   from (0:inf);

  real u, k;

  analog begin
    // coupling networks
    I(inp, ga) <+ cc * ddt(V(inp, ga));
    I(ga, vss) <+ cg * ddt(V(ga, vss)) + V(ga, vss) / rg;
    I(inn, gb) <+ cc * ddt(V(inn, gb));
    I(gb, vss) <+ cg * ddt(V(gb, vss)) + V(gb, vss) / rg;
    // power-on reset: a hold (1 mS on the gates, 1 kS on the 1 S node lo) that lets go
    // smoothly (20 ns) at tpor
    k = 1.0 / (1.0 + exp(min(($abstime - tpor) / 20e-9, 50.0)));
    I(ga, vss) <+ k * 1e-3 * V(ga, vss);
    I(gb, vss) <+ k * 1e-3 * V(gb, vss);
    I(lo, vss) <+ k * 1e3 * (V(lo, vss) - V(ga, gb));
    // second coupling: lo is V(ga, gb) low-passed with t3 (1 S node); the high-pass is the rest
    I(lo, vss) <+ V(lo, vss) - V(ga, gb) + t3 * ddt(V(lo, vss));
    // gain and limiting, then two poles (1 S nodes)
    u = vlim * tanh(a0 * (V(ga, gb) - V(lo, vss)) / vlim);
    I(p1, vss) <+ V(p1, vss) - u + t1 * ddt(V(p1, vss));
    I(p2, vss) <+ V(p2, vss) - V(p1, vss) + t2 * ddt(V(p2, vss));
    V(out, vss) <+ vout + V(p2, vss);
    I(ref, vss) <+ (V(ref, vss) - vref) / rref;
  end
endmodule
